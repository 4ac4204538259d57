"""Reader for ngspice's binary raw files."""

import numpy as np


class RawFileError(ValueError):
    pass


def read(path):
    """Return {vector name (lower case): numpy array} of the first plot of a binary raw file."""
    with open(path, "rb") as handle:
        data = handle.read()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise RawFileError(f"{path}: no binary section")
    header = data[:marker].decode("ascii", errors="replace").splitlines()
    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            parts = line.split()
            if len(parts) >= 3 and parts[0].isdigit():
                names.append(parts[1].lower())
                continue
            in_variables = False
        if line.startswith("Variables:"):
            in_variables = True
            continue
        if ":" in line:
            key, value = line.split(":", 1)
            fields[key.strip().lower()] = value.strip()
    try:
        count = int(fields["no. variables"])
        points = int(fields["no. points"])
    except (KeyError, ValueError) as error:
        raise RawFileError(f"{path}: header lacks variable or point counts") from error
    if len(names) != count or count == 0:
        raise RawFileError(f"{path}: {len(names)} variable names for {count} variables")
    complex_values = "complex" in fields.get("flags", "")
    width = 2 if complex_values else 1
    body = data[marker + len(b"Binary:\n"):]
    expected = points * count * width * 8
    if len(body) < expected or points == 0:
        raise RawFileError(f"{path}: {len(body)} data bytes for {points} points of {count} vectors")
    table = np.frombuffer(body[:expected], dtype="<f8").reshape(points, count * width)
    if complex_values:
        table = table[:, 0::2] + 1j * table[:, 1::2]
    return {name: table[:, index].copy() for index, name in enumerate(names)}
