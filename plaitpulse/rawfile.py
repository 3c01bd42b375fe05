import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np


class RawFileError(Exception):
    pass


class MissingSignalError(RawFileError):
    pass


_VOLTAGE = re.compile(r"^v\((.+)\)$")


def normalise(name):
    name = name.strip().lower()
    match = _VOLTAGE.match(name)
    return match.group(1) if match else name


@dataclass
class Plot:
    title: str
    name: str
    complex: bool
    vectors: dict
    kinds: dict

    @property
    def names(self):
        return list(self.vectors)

    @property
    def scale(self):
        return next(iter(self.vectors.values()))

    def __contains__(self, name):
        return normalise(name) in self.vectors

    def __getitem__(self, name):
        key = normalise(name)
        if key not in self.vectors:
            raise MissingSignalError(
                f"plot '{self.name}' has no vector '{key}' (it has {', '.join(self.vectors)})")
        return self.vectors[key]


def read(path):
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise RawFileError(f"{path}: cannot read rawfile ({error.strerror})") from None
    if not data.strip():
        raise RawFileError(f"{path}: empty rawfile")

    plots = []
    position = 0
    while True:
        while position < len(data) and data[position:position + 1] in b" \t\r\n":
            position += 1
        if position >= len(data):
            break
        try:
            plot, position = _read_plot(data, position)
        except RawFileError as error:
            raise RawFileError(f"{path}: {error}") from None
        plots.append(plot)
    return plots


def select(plots, names):
    """First plot that holds every vector in names."""
    wanted = [normalise(name) for name in names]
    for plot in plots:
        if all(name in plot.vectors for name in wanted):
            return plot
    best = max(plots, key=lambda plot: sum(name in plot.vectors for name in wanted))
    missing = [name for name in wanted if name not in best.vectors]
    raise MissingSignalError(
        f"no plot holds {', '.join(missing)} (plot '{best.name}' has {', '.join(best.vectors)})")


def read_signals(path, names):
    plot = select(read(path), names)
    return {normalise(name): plot[name] for name in names}


def _line(data, position):
    end = data.find(b"\n", position)
    if end < 0:
        raise RawFileError("truncated header")
    try:
        text = data[position:end].decode("ascii")
    except UnicodeDecodeError:
        raise RawFileError(f"garbled header at byte {position}") from None
    return text.rstrip("\r"), end + 1


def _read_plot(data, position):
    header = {}
    variables = []
    while True:
        text, position = _line(data, position)
        key, colon, rest = text.partition(":")
        key = key.strip().lower()
        if not colon or (not header and key not in ("title", "plotname")):
            if not header:
                raise RawFileError(f"not an ngspice rawfile (line '{text[:40]}')")
            raise RawFileError(f"garbled header line '{text[:40]}'")
        if key == "variables":
            count = _count(header, "no. variables")
            lines = [rest] if rest.strip() else []
            while len(lines) < count:
                text, position = _line(data, position)
                lines.append(text)
            variables = [_variable(line, index) for index, line in enumerate(lines)]
            header[key] = True
            continue
        if key in ("binary", "values"):
            break
        header[key] = rest.strip()

    for required in ("plotname", "flags", "no. variables", "no. points"):
        if required not in header:
            raise RawFileError(f"header lacks '{required}'")
    if not variables:
        raise RawFileError("header lists no variables")
    flags = header["flags"].lower().split()
    if "complex" in flags:
        is_complex = True
    elif "real" in flags:
        is_complex = False
    else:
        raise RawFileError(f"unknown flags '{header['flags']}'")
    points = _count(header, "no. points")
    if points == 0:
        raise RawFileError(f"plot '{header['plotname']}' holds no points")

    if key == "binary":
        table, position = _binary(data, position, points, len(variables), is_complex)
    else:
        table, position = _ascii(data, position, points, len(variables), is_complex)
    if not np.all(np.isfinite(table)):
        raise RawFileError(f"plot '{header['plotname']}' holds non-finite values")

    vectors = {}
    kinds = {}
    for index, (name, kind) in enumerate(variables):
        if name in vectors:
            raise RawFileError(f"vector '{name}' appears twice")
        column = table[:, index]
        # the scale of an ac plot is written as complex with a zero imaginary part
        if index == 0 and is_complex and not np.any(column.imag):
            column = column.real
        vectors[name] = column.copy()
        kinds[name] = kind
    plot = Plot(header.get("title", ""), header["plotname"], is_complex, vectors, kinds)
    return plot, position


def _count(header, key):
    if key not in header:
        raise RawFileError(f"'{key}' missing before the variable list")
    try:
        value = int(header[key])
    except ValueError:
        raise RawFileError(f"garbled '{key}' value '{header[key]}'") from None
    if value < 0:
        raise RawFileError(f"negative '{key}'")
    return value


def _variable(line, index):
    fields = line.split()
    if len(fields) < 3 or fields[0] != str(index):
        raise RawFileError(f"garbled variable line '{line.strip()[:40]}'")
    return normalise(fields[1]), fields[2].lower()


def _binary(data, position, points, count, is_complex):
    width = 16 if is_complex else 8
    size = points * count * width
    available = len(data) - position
    if available < size:
        raise RawFileError(f"truncated binary data ({available} of {size} bytes)")
    kind = "<c16" if is_complex else "<f8"
    table = np.frombuffer(data, dtype=kind, count=points * count, offset=position)
    return table.reshape(points, count), position + size


def _ascii(data, position, points, count, is_complex):
    table = np.empty((points, count), dtype=complex if is_complex else float)
    lines = _lines_from(data, position)
    for point in range(points):
        for index in range(count):
            text, position = next(lines, (None, position))
            if text is None:
                raise RawFileError(f"truncated ascii data at point {point} of {points}")
            fields = text.split()
            if index == 0:
                if len(fields) != 2 or fields[0] != str(point):
                    raise RawFileError(f"garbled ascii data at point {point}: '{text.strip()[:40]}'")
                fields = fields[1:]
            if len(fields) != 1:
                raise RawFileError(f"garbled ascii data at point {point}: '{text.strip()[:40]}'")
            table[point, index] = _number(fields[0], is_complex, point)
    return table, position


def _lines_from(data, position):
    while position < len(data):
        end = data.find(b"\n", position)
        end = len(data) if end < 0 else end
        raw = data[position:end]
        position = end + 1
        if raw.strip():
            try:
                yield raw.decode("ascii"), position
            except UnicodeDecodeError:
                raise RawFileError("garbled ascii data") from None


def _number(text, is_complex, point):
    try:
        if is_complex:
            real, imaginary = text.split(",")
            return complex(float(real), float(imaginary))
        return float(text)
    except ValueError:
        raise RawFileError(f"garbled number '{text[:40]}' at point {point}") from None
