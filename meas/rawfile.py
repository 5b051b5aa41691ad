"""Reader for ngspice raw files, binary and ASCII."""

import numpy as np


class RawFileError(Exception):
    pass


class Plot:
    def __init__(self, name, flags, variables, data):
        self.name = name
        self.flags = flags
        self.variables = variables
        self.data = data

    def __getitem__(self, key):
        # ngspice writes a vector made by let as v(name) or i(name), after its type
        wanted = key.lower()
        for candidate in (wanted, f"v({wanted})", f"i({wanted})"):
            for name, values in zip(self.variables, self.data):
                if name.lower() == candidate:
                    return values
        raise RawFileError(f"vector {key!r} is not in plot {self.name!r}; it has {', '.join(self.variables)}")

    def __contains__(self, key):
        try:
            self[key]
        except RawFileError:
            return False
        return True

    @property
    def points(self):
        return len(self.data[0]) if self.data else 0


def _header_value(fields, key, path):
    if key not in fields:
        raise RawFileError(f"{path}: header has no '{key}:' line")
    return fields[key]


def _parse_count(text, key, path):
    try:
        count = int(text)
    except ValueError:
        raise RawFileError(f"{path}: '{key}: {text}' is not a whole number") from None
    if count <= 0:
        raise RawFileError(f"{path}: '{key}: {count}' leaves nothing to read")
    return count


def _read_plot(blob, position, path):
    fields = {}
    variables = []
    while True:
        end = blob.find(b"\n", position)
        if end < 0:
            raise RawFileError(f"{path}: file ends inside a header")
        line = blob[position:end].decode("ascii", errors="replace").rstrip("\r")
        position = end + 1
        if not line.strip():
            continue
        key, _, value = line.partition(":")
        key = key.strip()
        if key == "Variables":
            count = _parse_count(_header_value(fields, "No. Variables", path), "No. Variables", path)
            first = value.strip()
            lines = [first] if first else []
            while len(lines) < count:
                end = blob.find(b"\n", position)
                if end < 0:
                    raise RawFileError(f"{path}: file ends inside the variable list")
                text = blob[position:end].decode("ascii", errors="replace").strip()
                position = end + 1
                if text:
                    lines.append(text)
            for text in lines:
                parts = text.split()
                if len(parts) < 3 or not parts[0].isdigit():
                    raise RawFileError(f"{path}: garbled variable line {text!r}")
                variables.append(parts[1])
            continue
        if key in ("Binary", "Values"):
            break
        if not _:
            raise RawFileError(f"{path}: garbled header line {line!r}")
        fields[key] = value.strip()

    name = _header_value(fields, "Plotname", path)
    flags = _header_value(fields, "Flags", path).lower()
    count = _parse_count(_header_value(fields, "No. Variables", path), "No. Variables", path)
    points = _parse_count(_header_value(fields, "No. Points", path), "No. Points", path)
    if len(variables) != count:
        raise RawFileError(f"{path}: {count} variables announced, {len(variables)} listed")
    is_complex = "complex" in flags
    width = 2 if is_complex else 1

    if key == "Binary":
        size = points * count * width * 8
        chunk = blob[position:position + size]
        if len(chunk) < size:
            raise RawFileError(f"{path}: truncated, {len(chunk)} of {size} data bytes present")
        values = np.frombuffer(chunk, dtype="<f8").reshape(points, count * width)
        position += size
    else:
        values, position = _read_ascii(blob, position, points, count, is_complex, path)

    if not np.all(np.isfinite(values)):
        raise RawFileError(f"{path}: data hold values that are not finite")
    if is_complex:
        data = [values[:, 2 * i] + 1j * values[:, 2 * i + 1] for i in range(count)]
    else:
        data = [values[:, i].copy() for i in range(count)]
    return Plot(name, flags, variables, data), position


def _read_ascii(blob, position, points, count, is_complex, path):
    rows = np.empty((points, count * (2 if is_complex else 1)))
    tokens = []
    point = 0
    while point < points:
        end = blob.find(b"\n", position)
        if end < 0:
            end = len(blob)
        line = blob[position:end].decode("ascii", errors="replace").split()
        if end >= len(blob) and not line:
            raise RawFileError(f"{path}: truncated, {point} of {points} points present")
        position = end + 1
        tokens.extend(line)
        if len(tokens) < count + 1:
            continue
        if tokens[0] != str(point):
            raise RawFileError(f"{path}: point {point} is garbled (starts with {tokens[0]!r})")
        for column, token in enumerate(tokens[1:count + 1]):
            try:
                if is_complex:
                    real, imag = token.split(",")
                    rows[point, 2 * column] = float(real)
                    rows[point, 2 * column + 1] = float(imag)
                else:
                    rows[point, column] = float(token)
            except ValueError:
                raise RawFileError(f"{path}: point {point} holds {token!r}, not a number") from None
        if len(tokens) > count + 1:
            raise RawFileError(f"{path}: point {point} has more than {count} values")
        tokens = []
        point += 1
    return rows, position


def read_raw(path):
    """Every plot of a raw file, in order."""
    try:
        with open(path, "rb") as handle:
            blob = handle.read()
    except OSError as error:
        raise RawFileError(f"{path}: cannot be read ({error.strerror})") from None
    if not blob.strip():
        raise RawFileError(f"{path}: file is empty")
    if not blob.lstrip().startswith(b"Title:"):
        raise RawFileError(f"{path}: not an ngspice raw file (no 'Title:' line)")
    plots = []
    position = 0
    while position < len(blob) and blob[position:].strip():
        plot, position = _read_plot(blob, position, path)
        plots.append(plot)
    return plots


def read_plot(path, index=0):
    plots = read_raw(path)
    if index >= len(plots):
        raise RawFileError(f"{path}: has {len(plots)} plots, plot {index} was asked for")
    return plots[index]
