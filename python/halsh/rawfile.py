"""Reader of ngspice raw files"""
from dataclasses import dataclass, field

import numpy as np


class RawFileError(ValueError):
    pass


@dataclass
class Plot:
    title: str
    name: str
    complex: bool
    names: list
    data: dict = field(default_factory=dict)

    def __getitem__(self, name):
        key = name.lower()
        if key not in self.data:
            raise RawFileError(f"no vector {name!r} in plot {self.name!r}; has {', '.join(self.names)}")
        return self.data[key]


_HEADER_KEYS = ("title", "date", "plotname", "flags", "no. variables", "no. points")


def _read_filled_line(blob, position):
    while True:
        line, position = _read_line(blob, position)
        if line.strip():
            return line, position


def _read_line(blob, position):
    end = blob.find(b"\n", position)
    if end < 0:
        raise RawFileError("file ends in the middle of a line")
    return blob[position:end].decode("ascii", "strict").rstrip("\r"), end + 1


def _parse_plot(blob, position):
    header = {}
    while True:
        try:
            line, position = _read_line(blob, position)
        except UnicodeDecodeError as error:
            raise RawFileError(f"garbled header: {error}") from None
        if not line.strip():
            continue
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key == "variables":
            break
        if key in ("command", "option"):
            continue
        if key not in _HEADER_KEYS:
            raise RawFileError(f"unexpected header line {line!r}")
        header[key] = value.strip()
    for key in ("plotname", "flags", "no. variables", "no. points"):
        if key not in header:
            raise RawFileError(f"header has no {key!r} line")
    try:
        variables = int(header["no. variables"])
        points = int(header["no. points"])
    except ValueError:
        raise RawFileError("variable or point count is not a number") from None
    if variables < 1 or points < 0:
        raise RawFileError("impossible variable or point count")
    is_complex = "complex" in header["flags"].lower()

    names = []
    for index in range(variables):
        line, position = _read_line(blob, position)
        fields = line.split()
        if len(fields) < 3 or fields[0] != str(index):
            raise RawFileError(f"bad variable line {line!r}")
        names.append(fields[1].lower())

    marker, position = _read_line(blob, position)
    width = 2 if is_complex else 1
    if marker.strip().lower() == "binary:":
        size = points * variables * width * 8
        chunk = blob[position:position + size]
        if len(chunk) < size:
            raise RawFileError(f"binary data truncated: {len(chunk)} of {size} bytes")
        values = np.frombuffer(chunk, dtype="<f8").reshape(points, variables * width)
        position += size
    elif marker.strip().lower() == "values:":
        values = np.empty((points, variables * width))
        for point in range(points):
            for index in range(variables):
                line, position = _read_filled_line(blob, position)
                fields = line.split()
                if index == 0:
                    if len(fields) != 2 or fields[0] != str(point):
                        raise RawFileError(f"bad value line {line!r} at point {point}")
                    text = fields[1]
                else:
                    if len(fields) != 1:
                        raise RawFileError(f"bad value line {line!r} at point {point}")
                    text = fields[0]
                try:
                    parts = [float(part) for part in text.split(",")]
                except ValueError:
                    raise RawFileError(f"value {text!r} is not a number") from None
                if len(parts) != width:
                    raise RawFileError(f"value {text!r} has {len(parts)} parts, expected {width}")
                values[point, index * width:(index + 1) * width] = parts
    else:
        raise RawFileError(f"expected Binary: or Values:, got {marker!r}")

    if not np.all(np.isfinite(values)):
        raise RawFileError("data holds a value that is not finite")
    plot = Plot(header.get("title", ""), header["plotname"], is_complex, names)
    for index, name in enumerate(names):
        if is_complex:
            plot.data[name] = values[:, 2 * index] + 1j * values[:, 2 * index + 1]
        else:
            plot.data[name] = values[:, index].copy()
    return plot, position


def read_raw(path):
    """Every plot of an ngspice raw file; raises RawFileError on a short or garbled file."""
    with open(path, "rb") as handle:
        blob = handle.read()
    if not blob.strip():
        raise RawFileError(f"{path} is empty")
    plots = []
    position = 0
    while position < len(blob):
        if not blob[position:].strip():
            break
        plot, position = _parse_plot(blob, position)
        plots.append(plot)
    return plots


def read_single(path):
    plots = read_raw(path)
    if len(plots) != 1:
        raise RawFileError(f"{path} holds {len(plots)} plots, expected one")
    return plots[0]
