import csv
import math
from pathlib import Path

import numpy as np

from .params import LINES, ParamsError, uniform_step

COLUMNS = 2 + (LINES - 1)   # time, the victim's own pulse, crosstalk from each other line


class CsvError(ValueError):
    pass


def read_pulse_csv(path):
    """Time axis and pulse rows (victim first) from a pulse-response CSV file."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise CsvError(f"{path}: no such file") from None
    except UnicodeDecodeError:
        raise CsvError(f"{path}: not a text file") from None
    rows = [row for row in csv.reader(text.splitlines()) if row and any(cell.strip() for cell in row)]
    if not rows:
        raise CsvError(f"{path}: empty")
    header = [cell.strip() for cell in rows[0]]
    if len(header) != COLUMNS:
        raise CsvError(f"{path}: header names {len(header)} columns, expected {COLUMNS} "
                       "(time, the victim, then each other line of the byte and DBI)")
    if any(_is_number(cell) for cell in header):
        raise CsvError(f"{path}: the first line must name the columns")
    values = []
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != COLUMNS:
            raise CsvError(f"{path}: line {number} has {len(row)} columns, expected {COLUMNS}")
        try:
            floats = [float(cell) for cell in row]
        except ValueError:
            raise CsvError(f"{path}: line {number} is not all numbers") from None
        if not all(math.isfinite(x) for x in floats):
            raise CsvError(f"{path}: line {number} holds NaN or an infinite value")
        values.append(floats)
    if len(values) < 3:
        raise CsvError(f"{path}: fewer than three rows of samples")
    data = np.array(values)
    try:
        uniform_step(data[:, 0], f"{path}: time")
    except ParamsError as err:
        raise CsvError(str(err)) from None
    return data[:, 0], data[:, 1:].T


def _is_number(cell):
    try:
        float(cell)
    except ValueError:
        return False
    return True
