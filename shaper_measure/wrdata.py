import math
from pathlib import Path

import numpy as np

from .errors import MeasureError


def _parse_row(line, number, path):
    try:
        values = [float(token) for token in line.split()]
    except ValueError:
        raise MeasureError(f"{path}, line {number}: not a row of numbers: {line.strip()[:60]!r}") from None
    if any(not math.isfinite(value) for value in values):
        raise MeasureError(f"{path}, line {number}: value is not finite")
    return values


def _is_header(line):
    try:
        [float(token) for token in line.split()]
    except ValueError:
        return True
    return False


def _check_header(header, names, single_scale, path):
    tokens = [token.lower() for token in header.split()]
    if single_scale:
        found = tokens[1:]
    else:
        found = tokens[1::2]
    wanted = [name.lower() for name in names]
    if found != wanted:
        raise MeasureError(f"{path}: header names {found} where {wanted} were expected")


def read_wrdata(path, names):
    """Read an ngspice wrdata file into {"time": t, name: values, ...}.

    Both layouts are accepted: one time column per vector (the default) and
    one shared time column (set wr_singlescale). A header line written with
    wr_vecnames is checked against names.
    """
    path = Path(path)
    names = list(names)
    if not names:
        raise MeasureError("no vector names given")
    if len(set(names)) != len(names) or "time" in names:
        raise MeasureError(f"vector names must be distinct and not 'time': {names}")
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")

    lines = [(number, line) for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1)
             if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty file")

    header = None
    if _is_header(lines[0][1]):
        header = lines[0][1]
        lines = lines[1:]
    if len(lines) < 2:
        raise MeasureError(f"{path}: fewer than two rows of data")

    columns = len(lines[0][1].split())
    if columns == 2 * len(names):
        single_scale = False
    elif columns == len(names) + 1:
        single_scale = True
    else:
        raise MeasureError(f"{path}: {columns} columns for {len(names)} vectors "
                           f"(expected {2 * len(names)}, or {len(names) + 1} with one time column)")
    if header is not None:
        _check_header(header, names, single_scale, path)

    rows = []
    for number, line in lines:
        values = _parse_row(line, number, path)
        if len(values) != columns:
            raise MeasureError(f"{path}, line {number}: {len(values)} columns where {columns} were expected")
        rows.append(values)
    table = np.array(rows)

    time = table[:, 0]
    if single_scale:
        vectors = table[:, 1:]
        for index, name in enumerate(names):
            if np.array_equal(vectors[:, index], time):
                raise MeasureError(f"{path}: the column read as {name} repeats the time axis, "
                                   f"so the file holds a different number of vectors")
    else:
        for index in range(1, len(names)):
            if not np.array_equal(table[:, 2 * index], time):
                raise MeasureError(f"{path}: time column of {names[index]} differs from the first")
        vectors = table[:, 1::2]
    if np.any(np.diff(time) <= 0):
        row = int(np.argmax(np.diff(time) <= 0)) + 1
        raise MeasureError(f"{path}: time does not increase at data row {row + 1}")

    waves = {"time": time}
    for index, name in enumerate(names):
        waves[name] = vectors[:, index].copy()
    return waves
