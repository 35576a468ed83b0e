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


# ngspice's notes when the operating point falls back to a transient one
FALLBACK_NOTES = ("transient op", "source stepping failed")
ANALYSIS_NOTE = "doing analysis at temp"


def fallback_line(text):
    """The first line of an ngspice log that shows a transient operating point, or None."""
    for line in text.splitlines():
        if any(note in line.lower() for note in FALLBACK_NOTES):
            return line.strip()
    return None


def check_log(text, run):
    """Raise RuntimeError naming the run when its log is empty, ran no analysis or fell back.

    ngspice falls back to a transient operating point when gmin and source
    stepping fail, and reports it only as notes, so the log is read for them.
    """
    if not text.strip():
        raise RuntimeError(f"{run}: the ngspice log is empty")
    if ANALYSIS_NOTE not in text.lower():
        raise RuntimeError(f"{run}: the ngspice log shows no analysis")
    line = fallback_line(text)
    if line:
        raise RuntimeError(f"{run}: ngspice fell back to a transient operating point ({line})")


def read_raw_last(path):
    """Last point of an ASCII rawfile of real vectors, as {vector name: value}.

    A header that disagrees with the values, a complex plot, or a value that is
    not a number raises ValueError.
    """
    path = Path(path)
    lines = path.read_text().splitlines()
    header = {}
    for number, line in enumerate(lines):
        if line == "Variables:":
            break
        key, _, value = line.partition(":")
        header[key.strip()] = value.strip()
    else:
        raise ValueError(f"{path}: no variable list")
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise ValueError(f"{path}: no variable or point count") from None
    if header.get("Flags") != "real":
        raise ValueError(f"{path}: flags '{header.get('Flags')}', only real plots are read")
    if points < 1 or number + count + 1 >= len(lines) or lines[number + count + 1] != "Values:":
        raise ValueError(f"{path}: variable list and values do not match the header")

    # Variable names, then one index and count values per point
    names = []
    for index, line in enumerate(lines[number + 1:number + count + 1]):
        fields = line.split()
        if len(fields) < 3 or fields[0] != str(index):
            raise ValueError(f"{path}: variable line '{line.strip()}'")
        names.append(fields[1])
    tokens = " ".join(lines[number + count + 2:]).split()
    if len(tokens) != points * (count + 1):
        raise ValueError(f"{path}: {len(tokens)} values for {points} points of {count} variables")
    last = tokens[-(count + 1):]
    if last[0] != str(points - 1):
        raise ValueError(f"{path}: last point is numbered '{last[0]}'")
    try:
        values = [float(item) for item in last[1:]]
    except ValueError:
        raise ValueError(f"{path}: a value of the last point is not a number") from None
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{path}: a value of the last point is not finite")
    return dict(zip(names, values))
