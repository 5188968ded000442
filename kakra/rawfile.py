# ============================================================================
# rawfile.py    ngspice rawfile reader, binary and ASCII
# ============================================================================

from pathlib import Path

import numpy as np

from kakra.errors import MeasurementError


def _header(data, path):
    """Header fields, variable names and the offset of the values."""
    fields = {}
    names = []
    position = 0
    in_variables = False
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise MeasurementError(f"{path}: no Binary: or Values: line")
        line = data[position:end].decode("latin-1").rstrip("\r")
        position = end + 1

        if line.strip() in ("Binary:", "Values:"):
            return fields, names, line.strip(), position
        if in_variables and line[:1] in ("\t", " "):
            parts = line.split()
            if len(parts) < 3 or parts[0] != str(len(names)):
                raise MeasurementError(f"{path}: bad variable line {line!r}")
            names.append(parts[1])
            continue

        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
        in_variables = key.strip() == "Variables"


def _count(fields, key, path):
    try:
        count = int(fields[key])
    except (KeyError, ValueError):
        raise MeasurementError(f"{path}: no usable '{key}' line") from None
    if count < 1:
        raise MeasurementError(f"{path}: {key} {count}")
    return count


def read_raw(path):
    """Vectors of the first plot of an ngspice rawfile, keyed by name."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise MeasurementError(f"{path}: cannot read ({error})") from None
    if not data:
        raise MeasurementError(f"{path}: empty file")

    # Header
    fields, names, kind, position = _header(data, path)
    flags = fields.get("Flags", "").lower().split()
    if "real" not in flags or "complex" in flags:
        raise MeasurementError(f"{path}: flags '{fields.get('Flags')}', need real data")
    variables = _count(fields, "No. Variables", path)
    points = _count(fields, "No. Points", path)
    if len(names) != variables:
        raise MeasurementError(
            f"{path}: {len(names)} variables listed, header says {variables}")
    if len(set(names)) != len(names):
        raise MeasurementError(f"{path}: repeated variable name")

    # Values
    if kind == "Binary:":
        size = points * variables * 8
        if len(data) - position < size:
            raise MeasurementError(
                f"{path}: truncated, {len(data) - position} of {size} data bytes")
        table = np.frombuffer(data, dtype="<f8", count=points * variables,
                              offset=position).reshape(points, variables)
    else:
        table = _ascii_values(data[position:], points, variables, path)
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: NaN or inf in data")

    return {name: table[:, index].copy() for index, name in enumerate(names)}


def _ascii_values(text, points, variables, path):
    # Each point is its index followed by one value per variable
    tokens = text.decode("latin-1").split()
    needed = points * (variables + 1)
    if len(tokens) < needed:
        raise MeasurementError(f"{path}: truncated, {len(tokens)} of {needed} values")
    table = np.empty((points, variables))
    for point in range(points):
        first = point * (variables + 1)
        if tokens[first] != str(point):
            raise MeasurementError(f"{path}: point {point} out of place")
        try:
            values = tokens[first + 1:first + variables + 1]
            table[point] = [float(token) for token in values]
        except ValueError:
            raise MeasurementError(f"{path}: non-numeric value at point {point}") from None
    return table
