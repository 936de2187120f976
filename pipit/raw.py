import numpy as np


class RawError(Exception):
    pass


def read(path):
    """Vectors of an ngspice raw file (binary or ascii, real), keyed by lower-case name."""
    try:
        data = open(path, "rb").read()
    except OSError as error:
        raise RawError(f"cannot read {path}: {error}") from None
    header = {}
    position = 0
    names = []
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawError(f"{path}: header ends early")
        line = data[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key == "variables":
            count = int(header["no. variables"])
            for _ in range(count):
                end = data.find(b"\n", position)
                fields = data[position:end].decode("latin-1").split()
                position = end + 1
                names.append(fields[1].lower())
            continue
        if key in ("binary", "values"):
            break
        header[key] = value.strip()
    if "complex" in header.get("flags", "").lower():
        raise RawError(f"{path}: complex data is not read here")
    points = int(header["no. points"])
    if key == "binary":
        table = np.frombuffer(data, dtype="<f8", count=points * len(names), offset=position)
        table = table.reshape(points, len(names))
    else:
        numbers = data[position:].decode("latin-1").split()
        values = [float(word) for index, word in enumerate(numbers) if index % (len(names) + 1)]
        table = np.array(values).reshape(points, len(names))
    if points < 2:
        raise RawError(f"{path}: only {points} points")
    return {name: table[:, index].copy() for index, name in enumerate(names)}
