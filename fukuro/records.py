"""Simulation output files."""

import math
import re
from pathlib import Path

import numpy as np


class MeasurementError(Exception):
    """A record that cannot give a figure."""


NAME_PATTERN = re.compile(r"[A-Za-z_][A-Za-z0-9_]*$")


def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise MeasurementError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise MeasurementError(f"{where}: value is {text}")
    return value


def finite(value, name):
    """Return value as a float, refusing what is not a finite real number."""
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise MeasurementError(f"{name} {value!r} is not a real number") from None
    if not math.isfinite(value):
        raise MeasurementError(f"{name} is {value}")
    return value


def positive(value, name):
    """Return value as a float, refusing what is not finite and positive."""
    value = finite(value, name)
    if not value > 0:
        raise MeasurementError(f"{name} {value:.6g} is not positive")
    return value


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _lines(path):
    path = Path(path)
    try:
        return path.read_text().splitlines()
    except FileNotFoundError:
        raise MeasurementError(f"missing file {path}") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"cannot read {path} ({error})") from None


def read_params(path):
    """Read 'name value' lines into a dict of floats."""
    params = {}
    for number, line in enumerate(_lines(path), start=1):
        fields = line.split()
        if not fields:
            continue
        where = f"{Path(path).name} line {number}"
        if len(fields) != 2 or not NAME_PATTERN.match(fields[0]):
            raise MeasurementError(f"{where}: expected 'name value', got '{line.strip()}'")
        name, text = fields

        # Reject repeats, which mean a stale file that was appended to
        if name in params:
            raise MeasurementError(f"{where}: {name} is given twice")
        params[name] = _number(text, where)
    if not params:
        raise MeasurementError(f"{Path(path).name} holds no values")
    return params


def require(params, names, source):
    """Return the named values, failing on any that is missing."""
    missing = [name for name in names if name not in params]
    if missing:
        raise MeasurementError(f"{source} lacks {', '.join(missing)}")
    return [params[name] for name in names]


def _parse_rows(name, lines, width):
    # Try the fast reader, and read line by line to name a fault
    try:
        data = np.loadtxt([line for _, line in lines], comments=None, ndmin=2)
        if data.shape[1] == width and np.all(np.isfinite(data)):
            return data
    except ValueError:
        pass
    for number, line in lines:
        fields = line.split()
        where = f"{name} line {number}"
        if len(fields) != width:
            raise MeasurementError(f"{where}: {len(fields)} fields for {width} columns")
        for text in fields:
            _number(text, where)
    raise MeasurementError(f"{name} cannot be read as a table")


def read_table(path):
    """Read a wrdata file with a header line into named columns.

    A name that heads two adjacent columns is a complex vector (real,
    imaginary). Every other name heads one real column.
    """
    name = Path(path).name
    lines = [(number, line) for number, line in enumerate(_lines(path), start=1) if line.strip()]
    if not lines:
        raise MeasurementError(f"{name} is empty")

    # Group header columns
    header = lines[0][1].split()
    if any(_is_number(label) for label in header):
        raise MeasurementError(f"{name} has no header line of vector names")
    groups = []
    index = 0
    while index < len(header):
        label = header[index]
        width = 2 if index + 1 < len(header) and header[index + 1] == label else 1
        groups.append((label, index, width))
        index += width
    labels = [label for label, _, _ in groups]
    repeated = sorted({label for label in labels if labels.count(label) > 1})
    if repeated:
        raise MeasurementError(f"{name} header repeats {', '.join(repeated)}")

    if len(lines) < 2:
        raise MeasurementError(f"{name} has a header but no data")
    data = _parse_rows(name, lines[1:], len(header))

    columns = {}
    for label, start, width in groups:
        if width == 2:
            columns[label] = data[:, start] + 1j * data[:, start + 1]
        else:
            columns[label] = data[:, start]
    return columns


def column(table, label, source):
    """Return one named column, failing if it is missing."""
    if label not in table:
        raise MeasurementError(f"{source} has no column {label}")
    return table[label]


def real_column(table, label, source):
    """Return a named column that must hold real numbers."""
    values = column(table, label, source)
    if np.iscomplexobj(values):
        raise MeasurementError(f"{source} column {label} is complex where a real one is needed")
    return values


def complex_column(table, label, source):
    """Return a named column that must hold complex numbers."""
    values = column(table, label, source)
    if not np.iscomplexobj(values):
        raise MeasurementError(f"{source} column {label} is real where a complex one is needed")
    return values
