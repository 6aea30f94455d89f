"""Figures that the benches print as 'name = value' lines."""

import math
import re

LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def parse(text):
    """Every 'name = value' line, the value as text; a later line wins."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if match:
            found[match.group(1)] = match.group(2)
    return found


def number(found, name, error, where=None):
    prefix = f"{where}: " if where else ""
    if name not in found:
        raise error(f"{prefix}no {name}")
    try:
        value = float(found[name])
    except ValueError:
        raise error(f"{prefix}{name} is not a number: {found[name]!r}") from None
    if not math.isfinite(value):
        raise error(f"{prefix}{name} is not finite")
    return value
