# ============================================================================
# wrdata.py
# Reader for ngspice wrdata files with named columns
# ============================================================================

import math
from pathlib import Path

import numpy as np


class MeasurementError(Exception):
    """An input or a result that a figure cannot be computed from."""


def read_wrdata(path, columns=None):
    """Read a file written by wrdata with wr_singlescale and wr_vecnames.

    Returns a dict from column name to a float array, in file order. With
    columns given, each must be present and only those are returned.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")

    with path.open("r", encoding="ascii", errors="replace") as stream:
        header = stream.readline()
        names = header.split()
        if not names:
            raise MeasurementError(f"{path}: empty file or blank header line")
        if any(_is_number(name) for name in names):
            raise MeasurementError(
                f"{path}: line 1 holds numbers, not column names "
                "(write the file with 'set wr_vecnames')")
        duplicates = sorted({name for name in names if names.count(name) > 1})
        if duplicates:
            raise MeasurementError(
                f"{path}: repeated column {', '.join(duplicates)} "
                "(write the file with 'set wr_singlescale')")

        if columns is not None:
            missing = [name for name in columns if name not in names]
            if missing:
                raise MeasurementError(
                    f"{path}: missing column {', '.join(missing)} "
                    f"(header has {' '.join(names)})")

        rows = []
        for number, line in enumerate(stream, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(names):
                raise MeasurementError(
                    f"{path}: line {number} has {len(fields)} fields, "
                    f"the header has {len(names)}")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise MeasurementError(
                    f"{path}: line {number} is not numeric: {line.strip()[:80]}") from None
            if not all(math.isfinite(value) for value in values):
                raise MeasurementError(f"{path}: line {number} holds NaN or infinity")
            rows.append(values)

    if not rows:
        raise MeasurementError(f"{path}: header but no data")

    table = np.asarray(rows, dtype=float)
    wanted = names if columns is None else list(columns)
    return {name: table[:, names.index(name)] for name in wanted}


def finite_number(text, where):
    """The finite number written in text; where names it in the error."""
    try:
        value = float(text)
    except ValueError:
        raise MeasurementError(f"{where}: '{text.strip()[:40]}' is not a number") from None
    if not math.isfinite(value):
        raise MeasurementError(f"{where}: {text.strip()} is not finite")
    return value


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True
