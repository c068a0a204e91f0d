import math
import re
from pathlib import Path

import numpy as np

from hodxo import MeasurementError

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=(.*)$")


def _read_text(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    text = path.read_text()
    if not text.strip():
        raise MeasurementError(f"{path}: empty file")
    return text


def _number(token, where):
    try:
        value = float(token)
    except ValueError:
        raise MeasurementError(f"{where}: {token!r} is not a number") from None
    if not math.isfinite(value):
        raise MeasurementError(f"{where}: {token!r} is not a finite number")
    return value


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def read_wrdata(path, names):
    lines = _read_text(path).splitlines()
    header = [name.lower() for name in lines[0].split()]
    if not header or _is_number(header[0]):
        raise MeasurementError(f"{path}: no header of vector names (set wr_vecnames)")

    # DATA ROWS
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        tokens = line.split()
        if not tokens:
            continue
        where = f"{path}:{number}"
        if len(tokens) != len(header):
            raise MeasurementError(f"{where}: {len(tokens)} columns, header has {len(header)}")
        rows.append([_number(token, where) for token in tokens])
    if not rows:
        raise MeasurementError(f"{path}: no data rows")
    table = np.array(rows).T

    # VECTORS BY NAME
    # ngspice writes a complex vector as two adjacent columns of the same name, real part first.
    vectors = {}
    column = 0
    while column < len(header):
        name = header[column]
        if column + 1 < len(header) and header[column + 1] == name:
            vectors[name] = table[column] + 1j * table[column + 1]
            column += 2
        else:
            vectors[name] = table[column]
            column += 1

    missing = [name for name in names if name.lower() not in vectors]
    if missing:
        raise MeasurementError(f"{path}: no vector {', '.join(missing)} (has {', '.join(vectors)})")
    return {name: vectors[name.lower()] for name in names}


def read_figures(path_or_text, names=None):
    # A string that holds a newline is log text, anything else names a file.
    if isinstance(path_or_text, str) and "\n" in path_or_text:
        text, source = path_or_text, "figures"
    else:
        text, source = _read_text(path_or_text), str(path_or_text)

    figures = {}
    for number, line in enumerate(text.splitlines(), start=1):
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, tokens = match.group(1), match.group(2).split()

        # ngspice reports a meas under its own name before the deck echoes it. A report
        # with at=, from= or targ= after the value is skipped, and the last plain line wins.
        if len(tokens) > 1 and tokens[1].endswith("="):
            continue
        if names is not None and name not in names:
            continue
        where = f"{source}:{number}"
        if len(tokens) != 1:
            value = " ".join(tokens) or "nothing"
            raise MeasurementError(f"{where}: {name} holds {value}, not one number")
        figures[name] = _number(tokens[0], where)

    if names is not None:
        missing = [name for name in names if name not in figures]
        if missing:
            raise MeasurementError(f"{source}: no figure {', '.join(missing)}")
    if not figures:
        raise MeasurementError(f"{source}: no figures")
    return figures


def read_raw(path):
    lines = _read_text(path).splitlines()

    # HEADER
    fields = {}
    row = 0
    while row < len(lines) and lines[row].strip() != "Variables:":
        key, _, value = lines[row].partition(":")
        fields[key.strip().lower()] = value.strip()
        row += 1
    if row == len(lines):
        raise MeasurementError(f"{path}: no variables (not an ascii raw file?)")
    if "real" not in fields.get("flags", "").split():
        raise MeasurementError(f"{path}: flags {fields.get('flags')!r}, expected real data")
    try:
        count = int(fields["no. variables"])
        points = int(fields["no. points"])
    except (KeyError, ValueError):
        raise MeasurementError(f"{path}: no count of variables and points") from None

    # VARIABLES
    # Names may hold spaces, so the fields are split at tabs only.
    names = []
    for index in range(count):
        row += 1
        parts = lines[row].split("\t") if row < len(lines) else []
        if len(parts) < 3 or parts[1].strip() != str(index):
            raise MeasurementError(f"{path}:{row + 1}: expected variable {index}")
        names.append(parts[2])
    row += 1
    if row >= len(lines) or lines[row].strip() != "Values:":
        raise MeasurementError(f"{path}:{row + 1}: expected Values:")

    # VALUES
    # Each point starts with its index, then one value a line, one line per variable.
    table = np.empty((count, points))
    values = [line for line in lines[row + 1:] if line.strip()]
    if len(values) != count * points:
        raise MeasurementError(
            f"{path}: {len(values)} values, {points} points of {count} variables need "
            f"{count * points}")
    for position, line in enumerate(values):
        point, variable = divmod(position, count)
        parts = line.split("\t")
        if len(parts) != 2 or parts[0].strip() != (str(point) if variable == 0 else ""):
            raise MeasurementError(f"{path}: value {variable} of point {point} is {line!r}")
        table[variable, point] = _number(parts[1], f"{path}: {names[variable]} at point {point}")
    return names, table
