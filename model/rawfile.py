import numpy as np


class RawFileError(Exception):
    pass


def read(path):
    """The first plot of an ngspice raw file as {vector name in lower case: numpy array}."""
    try:
        data = open(path, "rb").read()
    except OSError as error:
        raise RawFileError(f"{path}: {error.strerror}") from None
    header, names, flags, points, position = {}, [], "real", None, 0
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawFileError(f"{path}: the header ends before the data")
        line = data[position:end].decode("ascii", "replace")
        position = end + 1
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key == "flags":
            flags = value.strip().lower()
        elif key == "no. points":
            points = int(value)
        elif key == "variables":
            count = int(header.get("no. variables", 0))
            for _ in range(count):
                end = data.find(b"\n", position)
                if end < 0:
                    raise RawFileError(f"{path}: the variable list is cut off")
                words = data[position:end].decode("ascii", "replace").split()
                position = end + 1
                if len(words) < 2:
                    raise RawFileError(f"{path}: unreadable variable line {words}")
                names.append(words[1].lower())
        elif key in ("binary", "values"):
            break
        header[key] = value.strip()
    if not names or points is None:
        raise RawFileError(f"{path}: no variables or no point count")

    # data
    columns = len(names) * (2 if "complex" in flags else 1)
    if key == "binary":
        needed = points * columns * 8
        if len(data) - position < needed:
            raise RawFileError(f"{path}: {len(data) - position} bytes of data where {needed} are needed")
        table = np.frombuffer(data, dtype="<f8", count=points * columns, offset=position).reshape(points, columns)
    else:
        numbers = data[position:].decode("ascii", "replace").replace(",", " ").split()
        rows = [float(word) for index, word in enumerate(numbers) if index % (columns + 1) != 0]
        if len(rows) < points * columns:
            raise RawFileError(f"{path}: {len(rows)} values where {points * columns} are needed")
        table = np.array(rows[: points * columns]).reshape(points, columns)
    if "complex" in flags:
        table = table[:, 0::2] + 1j * table[:, 1::2]
    if not np.all(np.isfinite(table)):
        raise RawFileError(f"{path}: the data holds values that are not finite")
    return {name: table[:, index] for index, name in enumerate(names)}
