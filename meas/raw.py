"""Reader for ngspice raw files, binary or ASCII, real or complex."""

from pathlib import Path

import numpy as np


class RawError(ValueError):
    pass


HEADER_KEYS = ("title", "date", "plotname", "flags", "no. variables", "no. points")


def _header(lines):
    fields = {}
    variables = []
    index = 0
    while index < len(lines):
        line = lines[index]
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key == "variables":
            count = int(fields.get("no. variables", "-1"))
            if count <= 0:
                raise RawError("variables listed before their count")
            for row in lines[index + 1:index + 1 + count]:
                parts = row.split()
                if len(parts) < 3 or not parts[0].isdigit():
                    raise RawError(f"garbled variable line '{row.strip()}'")
                variables.append(parts[1])
            if len(variables) != count:
                raise RawError(f"{count} variables announced, {len(variables)} listed")
            return fields, variables, index + 1 + count
        if key in HEADER_KEYS or key in ("command", "option"):
            fields[key] = value.strip()
        elif line.strip():
            raise RawError(f"unexpected header line '{line.strip()}'")
        index += 1
    raise RawError("no variables section")


def read(path):
    """Return {name: array} for the first plot of a raw file."""
    data = Path(path).read_bytes()
    if not data:
        raise RawError(f"{path}: empty file")
    for marker, binary in ((b"Binary:\n", True), (b"Values:\n", False)):
        at = data.find(marker)
        if at >= 0:
            break
    else:
        raise RawError(f"{path}: no Binary: or Values: section")
    try:
        lines = data[:at].decode("ascii").splitlines()
    except UnicodeDecodeError as error:
        raise RawError(f"{path}: header is not text") from error
    fields, variables, _ = _header(lines)
    for key in ("flags", "no. points"):
        if key not in fields:
            raise RawError(f"{path}: header has no '{key}'")
    try:
        points = int(fields["no. points"])
    except ValueError as error:
        raise RawError(f"{path}: point count '{fields['no. points']}'") from error
    complex_values = "complex" in fields["flags"].lower()
    width = len(variables)
    body = data[at + len(marker):]

    if binary:
        kind = np.complex128 if complex_values else np.float64
        expected = points * width * np.dtype(kind).itemsize
        if len(body) < expected:
            raise RawError(f"{path}: truncated, {len(body)} of {expected} bytes")
        values = np.frombuffer(body[:expected], dtype=kind).reshape(points, width)
    else:
        values = _ascii_values(body.decode("ascii", "replace"), points, width, complex_values, path)

    if not complex_values and not np.all(np.isfinite(values)):
        raise RawError(f"{path}: values that are not finite")
    table = {name: values[:, column].copy() for column, name in enumerate(variables)}
    scale = table[variables[0]]
    if not complex_values and points > 1 and np.any(np.diff(scale) < 0):
        raise RawError(f"{path}: scale '{variables[0]}' does not increase")
    return table


def _ascii_values(text, points, width, complex_values, path):
    tokens = text.split()
    values = np.zeros((points, width), dtype=np.complex128 if complex_values else np.float64)
    position = 0
    for point in range(points):
        if position >= len(tokens):
            raise RawError(f"{path}: truncated at point {point} of {points}")
        if tokens[position] != str(point):
            raise RawError(f"{path}: garbled at point {point} ('{tokens[position]}')")
        position += 1
        for column in range(width):
            if position >= len(tokens):
                raise RawError(f"{path}: truncated at point {point} of {points}")
            token = tokens[position]
            position += 1
            try:
                if complex_values:
                    real, imaginary = token.split(",")
                    values[point, column] = complex(float(real), float(imaginary))
                else:
                    values[point, column] = float(token)
            except ValueError as error:
                raise RawError(f"{path}: garbled value '{token}' at point {point}") from error
    if position != len(tokens):
        raise RawError(f"{path}: {len(tokens) - position} values past the last point")
    return values


def trace(table, name):
    """One vector by name, matched without case, as ngspice lower-cases names."""
    wanted = name.lower()
    for key, values in table.items():
        if key.lower() == wanted:
            return values
    raise RawError(f"no vector '{name}' among {', '.join(table)}")
