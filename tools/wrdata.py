"""Reader of the files that ngspice's wrdata writes with wr_vecnames and wr_singlescale."""

import os

import numpy as np


class NoFigure(RuntimeError):
    pass


def read_columns(path, count=None, minimum_rows=2, header=True):
    """Header names and data rows; any missing, garbled or ragged content is an error.

    A deck that leaves wr_vecnames unset writes no header, so header=False
    gives no names and count must then be given.
    """
    if not os.path.exists(path):
        raise NoFigure(f"no ngspice output at {path}")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    names = lines[0] if header and lines else []
    body = lines[1:] if header else lines
    if len(body) < minimum_rows:
        raise NoFigure(f"{path} holds too few rows")
    try:
        rows = [[float(value) for value in line] for line in body]
    except ValueError:
        raise NoFigure(f"{path}: unreadable number") from None
    width = count if count is not None else len(names)
    if any(len(row) != width for row in rows):
        raise NoFigure(f"{path}: expected {width} columns in every row")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise NoFigure(f"{path}: non-finite values")
    return names, data
