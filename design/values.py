"""Reads the values that `signoff sim` and `signoff run` write into a run's spec/values.csv."""
import csv
import math
from pathlib import Path


class ValuesError(Exception):
    pass


def read_values(path):
    """The (row, where, value) triples of a run's spec/values.csv."""
    path = Path(path)
    if not path.is_file():
        raise ValuesError(f"no {path}")
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0][:3] != ["row", "where", "value"]:
        raise ValuesError(f"{path}: the header is not row,where,value")
    values = []
    for number, line in enumerate(lines[1:], 2):
        if len(line) < 3 or not line[0] or not line[1]:
            raise ValuesError(f"{path}:{number}: not a row, a place and a value: {line}")
        try:
            value = float(line[2])
        except ValueError:
            raise ValuesError(f"{path}:{number}: {line[2]!r} is not a number") from None
        if not math.isfinite(value):
            raise ValuesError(f"{path}:{number}: a value that is not finite")
        values.append((line[0], line[1], value))
    return values
