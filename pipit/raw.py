import numpy as np


class RawError(Exception):
    pass


def _count(header, key, path):
    try:
        return int(header[key])
    except KeyError:
        raise RawError(f"{path}: the header has no '{key}' line") from None
    except ValueError:
        raise RawError(f"{path}: '{key}' is not a count: {header[key]!r}") from None


def read(path):
    """Vectors of an ngspice raw file (binary or ascii, real), keyed by lower-case name."""
    try:
        data = open(path, "rb").read()
    except OSError as error:
        raise RawError(f"cannot read {path}: {error.strerror}") from None
    header = {}
    position = 0
    names = []
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawError(f"{path}: the header ends before the data")
        line = data[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key == "variables":
            for _ in range(_count(header, "no. variables", path)):
                end = data.find(b"\n", position)
                fields = data[position:end].decode("latin-1").split()
                if end < 0 or len(fields) < 2:
                    raise RawError(f"{path}: the variable list ends after {len(names)} names")
                position = end + 1
                names.append(fields[1].lower())
            continue
        if key in ("binary", "values"):
            break
        header[key] = value.strip()
    if not names:
        raise RawError(f"{path}: the header lists no variables")
    if "complex" in header.get("flags", "").lower():
        raise RawError(f"{path}: complex data is not read here")
    points = _count(header, "no. points", path)

    # a run that stopped early leaves fewer points than the header promises
    if key == "binary":
        found = (len(data) - position) // (8 * len(names))
        if found < points:
            raise RawError(f"{path}: {found} of {points} points, the file is cut short")
        table = np.frombuffer(data, dtype="<f8", count=points * len(names), offset=position)
        table = table.reshape(points, len(names))
    else:
        words = data[position:].decode("latin-1").split()
        found = len(words) // (len(names) + 1)
        if found < points:
            raise RawError(f"{path}: {found} of {points} points, the file is cut short")
        try:
            values = [float(word) for index, word in enumerate(words[:points * (len(names) + 1)])
                      if index % (len(names) + 1)]
        except ValueError as error:
            raise RawError(f"{path}: unreadable value ({error})") from None
        table = np.array(values).reshape(points, len(names))
    if points < 2:
        raise RawError(f"{path}: only {points} points")
    return {name: table[:, index].copy() for index, name in enumerate(names)}
