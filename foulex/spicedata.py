"""Reading ngspice output"""

import re
from pathlib import Path

import numpy as np

NUMBER = re.compile(r"^[+-]?\d\.(\d+)e[+-]\d{2,3}$")


def _layout_widths(kinds):
    per_vector = sum(1 + width for width in kinds)
    single_scale = 1 + sum(kinds)
    return per_vector, single_scale


def read_wrdata(path, vectors=1, complex_values=False, rows=None):
    """Read a wrdata file into (scale, [vector, ...]) as numpy arrays.

    complex_values is one flag for every vector or a sequence of flags, one per
    vector, because the file itself does not say which columns are imaginary
    parts. Both the default layout (a scale column before every vector) and
    wr_singlescale are accepted, and a wr_vecnames header line is skipped.
    Anything short, cut or unreadable raises ValueError.
    """
    path = Path(path)
    text = path.read_text()

    # Work out the expected row width
    if isinstance(complex_values, bool):
        flags = [complex_values] * vectors
    else:
        flags = [bool(flag) for flag in complex_values]
        if len(flags) != vectors:
            raise ValueError(f"{path}: {len(flags)} complex flags for {vectors} vectors")
    kinds = [2 if flag else 1 for flag in flags]
    per_vector, single_scale = _layout_widths(kinds)

    # Split into rows
    if not text.strip():
        raise ValueError(f"{path}: empty file")
    if not text.endswith("\n"):
        raise ValueError(f"{path}: last row is cut short (no line end)")
    lines = [line for line in text.splitlines() if line.strip()]
    fields = [line.split() for line in lines]
    if not NUMBER.match(fields[0][0]):
        header = fields.pop(0)
        if len(header) not in (per_vector, single_scale):
            raise ValueError(f"{path}: header names {len(header)} columns")
    if not fields:
        raise ValueError(f"{path}: no data rows")

    # Check every field before converting any
    width = len(fields[0])
    if width not in (per_vector, single_scale):
        raise ValueError(f"{path}: {width} columns, expected {per_vector} or {single_scale}")
    digits = None
    for number, row in enumerate(fields, start=1):
        if len(row) != width:
            raise ValueError(f"{path}: row {number} has {len(row)} columns, expected {width}")
        for item in row:
            match = NUMBER.match(item)
            if not match:
                raise ValueError(f"{path}: row {number} holds '{item}', not a number")
            if digits is None:
                digits = len(match.group(1))
            elif len(match.group(1)) != digits:
                raise ValueError(f"{path}: row {number} holds '{item}', cut or garbled")
    if rows is not None and len(fields) != rows:
        raise ValueError(f"{path}: {len(fields)} rows, expected {rows}")

    table = np.array(fields, dtype=float)
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: value out of range")

    # Refuse subnormal values. wrdata prints whatever lies past the end of a
    # vector that is shorter than its scale, and that is often a subnormal number.
    if np.any((table != 0) & (np.abs(table) < 1e-300)):
        raise ValueError(f"{path}: subnormal value, a vector is shorter than its scale")

    # Split columns into vectors
    scale = table[:, 0]
    values = []
    column = 1
    for kind in kinds:
        if width == per_vector and column > 1:
            if not np.array_equal(table[:, column], scale):
                raise ValueError(f"{path}: vectors do not share one scale")
            column += 1
        if kind == 2:
            values.append(table[:, column] + 1j * table[:, column + 1])
        else:
            values.append(table[:, column].copy())
        column += kind
    return scale, values
