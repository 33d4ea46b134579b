import math
import os
from pathlib import Path


class BadData(Exception):
    pass


def locate(name):
    path = Path(name)
    if not path.is_absolute() and "SIGNOFF_DIR" in os.environ:
        path = Path(os.environ["SIGNOFF_DIR"]) / path
    return path


def read(name, columns):
    """Columns of a file written by ngspice's wrdata with wr_singlescale and wr_vecnames."""
    path = locate(name)
    if not path.is_file():
        raise BadData(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise BadData(f"{path} holds no data")
    header, rows = lines[0], lines[1:]
    if missing := [column for column in columns if column not in header]:
        raise BadData(f"{path} has no column {', '.join(missing)}")
    table = {column: [] for column in columns}
    for number, row in enumerate(rows, 2):
        if len(row) != len(header):
            raise BadData(f"{path}:{number} has {len(row)} fields, not {len(header)}")
        try:
            values = [float(word) for word in row]
        except ValueError:
            raise BadData(f"{path}:{number} is not numeric") from None
        if not all(map(math.isfinite, values)):
            raise BadData(f"{path}:{number} is not finite")
        for column in columns:
            table[column].append(values[header.index(column)])
    return table
