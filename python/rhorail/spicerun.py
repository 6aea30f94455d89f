"""Batch ngspice runs of generated decks, one thread each."""

import re
import subprocess

TROUBLE = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted", re.I | re.M)


def run(folder, stem, text, error):
    """Write stem.sp into folder, run it there and return its log; raise error on any trouble."""
    deck = folder / f"{stem}.sp"
    deck.write_text(text)
    log = folder / f"{stem}.log"
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    output = log.read_text(errors="replace")
    for line in output.splitlines():
        if line.startswith("error:"):
            print(line)
    trouble = TROUBLE.search(output)
    if done.returncode != 0 or trouble:
        reason = trouble.group(0).strip() if trouble else f"exit code {done.returncode}"
        raise error(f"{stem} failed in ngspice ({reason}); see {log}")
    return output


def node_voltages(path, error):
    """Node voltages that wrnodev wrote, less the devices' inner nodes."""
    if not path.is_file():
        raise error(f"{path}: no such file")
    voltages = {}
    for node, value in re.findall(r"(?m)^\.ic\s+v\(([^)#]+)\)\s*=\s*(\S+)\s*$", path.read_text()):
        try:
            voltages[node] = float(value)
        except ValueError:
            raise error(f"{path}: {node} is not a number: {value!r}") from None
    return voltages
