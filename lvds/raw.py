"""Reader for ngspice raw files, binary and ASCII, real and complex."""

from pathlib import Path

import numpy as np


class RawError(ValueError):
    """A raw file that cannot be read in full."""


_HEADER_KEYS = ("title", "date", "plotname", "flags", "no. variables", "no. points")


def read(path):
    """The last plot of the file as {vector name in lower case: numpy array}."""
    path = Path(path)
    if not path.is_file():
        raise RawError(f"{path}: no such raw file")
    data = path.read_bytes()
    plots = []
    position = 0
    while position < len(data):
        plot, position = _plot(data, position, path)
        plots.append(plot)
    if not plots:
        raise RawError(f"{path}: empty raw file")
    return plots[-1]


def _line(data, position, path):
    end = data.find(b"\n", position)
    if end < 0:
        raise RawError(f"{path}: header cut off at byte {position}")
    return data[position:end].decode("latin-1").rstrip("\r"), end + 1


def _plot(data, position, path):
    header = {}
    names = []
    while True:
        line, position = _line(data, position, path)
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key == "variables":
            break
        if key not in _HEADER_KEYS and key not in ("command", "option"):
            raise RawError(f"{path}: unexpected header line {line!r}")
        header[key] = value.strip()
    try:
        count = int(header["no. variables"])
        points = int(header["no. points"])
    except (KeyError, ValueError):
        raise RawError(f"{path}: header lacks the variable or point count") from None
    if count < 1 or points < 0:
        raise RawError(f"{path}: {count} variables and {points} points make no plot")
    for index in range(count):
        line, position = _line(data, position, path)
        words = line.split()
        if len(words) < 3 or words[0] != str(index):
            raise RawError(f"{path}: variable line {index} is garbled: {line!r}")
        names.append(words[1].lower())
    line, position = _line(data, position, path)
    flags = header.get("flags", "real").lower()
    complex_ = "complex" in flags
    if line.strip().lower() == "binary:":
        width = count * (16 if complex_ else 8)
        end = position + width * points
        if end > len(data):
            raise RawError(f"{path}: binary data cut off ({len(data) - position} of {width * points} bytes)")
        values = np.frombuffer(data, dtype="<f8", count=width // 8 * points, offset=position)
        if complex_:
            values = values.reshape(points, count, 2)
            values = values[..., 0] + 1j * values[..., 1]
        else:
            values = values.reshape(points, count)
        position = end
    elif line.strip().lower() == "values:":
        values, position = _ascii(data, position, count, points, complex_, path)
    else:
        raise RawError(f"{path}: expected Binary: or Values:, found {line!r}")
    if not np.all(np.isfinite(values)):
        raise RawError(f"{path}: data holds NaN or infinite values")
    if points > 1 and not complex_ and np.any(np.diff(values[:, 0].real) < 0):
        raise RawError(f"{path}: the scale vector {names[0]} runs backwards, so the data is garbled")
    return {name: values[:, index] for index, name in enumerate(names)}, position


def _ascii(data, position, count, points, complex_, path):
    rows = np.empty((points, count), dtype=complex if complex_ else float)
    for point in range(points):
        for index in range(count):
            line, position = _line(data, position, path)
            while index == 0 and not line.strip():
                line, position = _line(data, position, path)
            words = line.split()
            if index == 0:
                if len(words) != 2 or words[0] != str(point):
                    raise RawError(f"{path}: point {point} is garbled: {line!r}")
                words = words[1:]
            try:
                if complex_:
                    real, imaginary = words[0].split(",")
                    rows[point, index] = complex(float(real), float(imaginary))
                else:
                    rows[point, index] = float(words[0])
            except (ValueError, IndexError):
                raise RawError(f"{path}: value {index} of point {point} is garbled: {line!r}") from None
    while position < len(data) and data[position:position + 1] in (b"\n", b"\r", b" "):
        position += 1
    return rows, position
