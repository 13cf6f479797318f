"""CSV tables of the model targets"""

import csv
import math
from pathlib import Path

from . import measure


def field(value, scale, digits):
    """A number scaled and rounded for a table, or an empty field for None."""
    return "" if value is None else f"{value / scale:.{digits}f}"


def number(text, scale):
    """A table field back in SI units, None for an empty field. A field that is not a finite number raises ValueError."""
    if text == "":
        return None
    value = float(text)
    if not math.isfinite(value):
        raise ValueError(f"{text} is not a finite number")
    return value * scale


def write(path, columns, rows, comments):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as file:
        for line in comments:
            file.write(f"# {line}\n")
        writer = csv.writer(file)
        writer.writerow(columns)
        writer.writerows(rows)


def read(path, columns, target):
    """(where, fields) for each row after the header, which must be columns. target names the make target that writes it."""
    path = Path(path)
    if not path.exists():
        raise measure.MeasureError(f"{path} does not exist; run make {target}")
    rows = list(csv.reader(line for line in path.read_text().splitlines() if line and not line.startswith("#")))
    if not rows or rows[0] != columns:
        raise measure.MeasureError(f"{path} does not start with the columns {','.join(columns)}")
    for index, row in enumerate(rows[1:], start=2):
        where = f"{path} line {index} of the table"
        if len(row) != len(columns):
            raise measure.MeasureError(f"{where} has {len(row)} fields, expected {len(columns)}")
        yield where, row
