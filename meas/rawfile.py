"""Reader for ngspice raw files, binary or ASCII, real or complex."""

from pathlib import Path

import numpy as np


class RawError(ValueError):
    pass


class Plot:
    def __init__(self, title, name, names, data):
        self.title = title
        self.name = name
        self.names = names
        self.data = data

    def __contains__(self, name):
        return name.lower() in self.data

    def __getitem__(self, name):
        try:
            return self.data[name.lower()]
        except KeyError:
            raise RawError(f"no vector {name!r} in plot {self.name!r}") from None

    @property
    def scale(self):
        return self.data[self.names[0]]


def read(path):
    """Return the plots of a raw file, in file order."""
    path = Path(path)
    if not path.is_file():
        raise RawError(f"{path}: no such raw file")
    blob = path.read_bytes()
    if not blob:
        raise RawError(f"{path}: empty raw file")
    plots = []
    position = 0
    while position < len(blob):
        plot, position = _read_plot(blob, position, path)
        plots.append(plot)
    return plots


def read_one(path, plotname=None):
    """Return the last plot of a raw file, or the last one whose name starts with plotname."""
    plots = read(path)
    if plotname:
        plots = [p for p in plots if p.name.lower().startswith(plotname.lower())]
        if not plots:
            raise RawError(f"{path}: no plot named {plotname!r}")
    return plots[-1]


def _header_line(blob, position, path):
    end = blob.find(b"\n", position)
    if end < 0:
        raise RawError(f"{path}: header cut off")
    return blob[position:end].decode("latin-1"), end + 1


def _data_line(blob, position, path):
    end = blob.find(b"\n", position)
    if end < 0:
        raise RawError(f"{path}: data cut off")
    return blob[position:end].decode("latin-1"), end + 1


def _read_plot(blob, position, path):
    header = {}
    names = []
    while True:
        line, position = _header_line(blob, position, path)
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key == "variables":
            count = _count(header, "no. variables", path)
            for _ in range(count):
                line, position = _header_line(blob, position, path)
                # ngspice separates the fields with tabs, and noise vector names can hold spaces
                if "\t" in line:
                    fields = [field.strip() for field in line.strip().split("\t")]
                else:
                    fields = line.split()
                if len(fields) < 3:
                    raise RawError(f"{path}: garbled variable line {line!r}")
                names.append(fields[1].lower())
            continue
        if key in ("values", "binary"):
            kind = key
            break
        if not key:
            raise RawError(f"{path}: garbled header line {line!r}")
        header[key] = value.strip()

    count = _count(header, "no. variables", path)
    points = _count(header, "no. points", path)
    if len(names) != count or count == 0:
        raise RawError(f"{path}: expected {count} variables, found {len(names)}")
    complex_data = "complex" in header.get("flags", "").lower()

    if kind == "binary":
        width = 16 if complex_data else 8
        size = width * count * points
        chunk = blob[position:position + size]
        if len(chunk) != size:
            raise RawError(f"{path}: binary data cut off ({len(chunk)} of {size} bytes)")
        values = np.frombuffer(chunk, dtype="<f8")
        if complex_data:
            values = values.view("<c16")
        values = values.reshape(points, count)
        position += size
    else:
        values, position = _read_ascii(blob, position, count, points, complex_data, path)

    data = {name: values[:, index] for index, name in enumerate(names)}
    if complex_data and names:
        data[names[0]] = data[names[0]].real
    plot = Plot(header.get("title", ""), header.get("plotname", ""), names, data)
    return plot, position


def _read_ascii(blob, position, count, points, complex_data, path):
    dtype = complex if complex_data else float
    values = np.empty((points, count), dtype=dtype)
    for point in range(points):
        for index in range(count):
            line, position = _data_line(blob, position, path)
            while not line.strip():
                line, position = _data_line(blob, position, path)
            fields = line.split()
            if len(fields) != (2 if index == 0 else 1):
                raise RawError(f"{path}: garbled data line {line!r}")
            text = fields[-1]
            if index == 0 and fields[0] != str(point):
                raise RawError(f"{path}: point {point} out of order")
            try:
                if complex_data:
                    real, imag = text.split(",")
                    values[point, index] = complex(float(real), float(imag))
                else:
                    values[point, index] = float(text)
            except ValueError:
                raise RawError(f"{path}: garbled value {text!r}") from None
    while position < len(blob) and blob[position:position + 1] in (b"\n", b" ", b"\t"):
        position += 1
    return values, position


def _count(header, key, path):
    try:
        return int(header[key])
    except (KeyError, ValueError):
        raise RawError(f"{path}: header has no valid {key!r}") from None
