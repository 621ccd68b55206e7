# ---------------------------------------------------------------------------
# raw.py   ngspice raw file reader
# ---------------------------------------------------------------------------

import numpy as np


class RawError(ValueError):
    pass


def read(path):
    """Real vectors of the first plot in an ngspice raw file, by lower-case name."""
    try:
        with open(path, "rb") as handle:
            data = handle.read()
    except OSError as error:
        raise RawError(f"{path}: {error.strerror}") from error

    header = {}
    names = []
    position = 0
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawError(f"{path}: header ends before the data")
        line = data[position:end].decode("ascii", errors="replace")
        position = end + 1
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key == "variables":
            count = _count(header, path)
            for _ in range(count):
                end = data.find(b"\n", position)
                if end < 0:
                    raise RawError(f"{path}: variable list is cut off")
                words = data[position:end].decode("ascii", errors="replace").split()
                position = end + 1
                if len(words) < 3:
                    raise RawError(f"{path}: garbled variable line {words}")
                names.append(words[1].lower())
            continue
        if key in ("binary", "values"):
            break
        header[key] = value.strip()

    count = _count(header, path)
    points = _points(header, path)
    if "complex" in header.get("flags", "").lower():
        raise RawError(f"{path}: complex data is not read here")

    if key == "binary":
        size = count * points * 8
        block = data[position:position + size]
        if len(block) != size:
            raise RawError(f"{path}: {len(block)} bytes of data, {size} expected")
        table = np.frombuffer(block, dtype="<f8").reshape(points, count)
    else:
        words = data[position:].decode("ascii", errors="replace").split()
        table = np.empty((points, count))
        index = 0
        try:
            for point in range(points):
                index += 1                              # point number
                for column in range(count):
                    table[point, column] = float(words[index])
                    index += 1
        except (IndexError, ValueError) as error:
            raise RawError(f"{path}: ascii data is cut off or garbled at point {point}") from error

    return {name: table[:, column].copy() for column, name in enumerate(names)}


def _count(header, path):
    try:
        return int(header["no. variables"])
    except (KeyError, ValueError) as error:
        raise RawError(f"{path}: no variable count in the header") from error


def _points(header, path):
    try:
        return int(header["no. points"])
    except (KeyError, ValueError) as error:
        raise RawError(f"{path}: no point count in the header") from error


def vector(vectors, name):
    """One vector by name, failing clearly where the run did not save it."""
    key = name.lower()
    if key not in vectors:
        raise RawError(f"no vector {name}; the run saved {sorted(vectors)[:12]}")
    return vectors[key]
