"""Rows of numbers as ngspice's wrdata writes them, with an optional header line."""

import os

import numpy as np


def read_columns(path, columns, minimum_rows, error, meaning):
    if not os.path.isfile(path):
        raise error(f"{path}: no such file")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            try:
                values = [float(field) for field in fields]
            except ValueError:
                # only the first line may be the wrdata header
                if number == 1 and not rows:
                    continue
                raise error(f"{path}:{number}: not a number row: {line.strip()!r}")
            if len(values) != columns:
                raise error(f"{path}:{number}: expected {meaning}")
            rows.append(values)
    if len(rows) < minimum_rows:
        raise error(f"{path}: no data")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise error(f"{path}: non-finite values")
    return data
