# ngspice raw file reader

from pathlib import Path

import numpy


def read_raw(path):
    """Read a binary ngspice raw file with one real plot; return {name: array}."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"ngspice wrote no raw file {path}")
    data = path.read_bytes()
    marker = b"Binary:\n"
    at = data.find(marker)
    if at < 0:
        raise ValueError(f"{path}: not a binary raw file")
    header = data[:at].decode("ascii", "replace").splitlines()

    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            parts = line.split()
            if len(parts) >= 2 and parts[0].isdigit():
                names.append(parts[1].lower())
                continue
            in_variables = False
        if line.startswith("Variables:"):
            in_variables = True
            continue
        if ":" in line:
            key, value = line.split(":", 1)
            fields[key.strip()] = value.strip()

    # Check the header against the data
    if "complex" in fields.get("Flags", ""):
        raise ValueError(f"{path}: complex data is not supported")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError) as error:
        raise ValueError(f"{path}: header lacks variable or point count") from error
    if len(names) != count:
        raise ValueError(f"{path}: header lists {len(names)} of {count} variables")
    body = data[at + len(marker):]
    if len(body) < 8 * count * points:
        raise ValueError(f"{path}: truncated, {len(body)} bytes for {points} points of {count} variables")
    values = numpy.frombuffer(body[:8 * count * points], dtype="<f8").reshape(points, count)
    return {name: values[:, index].copy() for index, name in enumerate(names)}
