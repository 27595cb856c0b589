# =============================================================================
# raw.py  ngspice binary raw file reader
# =============================================================================

import numpy as np


class RawError(ValueError):
    pass


class Plot:
    def __init__(self, name, names, data):
        self.name = name
        self.names = names
        self.data = data

    def __getitem__(self, name):
        key = name.lower()
        if key not in self.names:
            raise RawError(f"plot '{self.name}' has no vector '{name}'")
        return self.data[:, self.names.index(key)]

    def __contains__(self, name):
        return name.lower() in self.names


def read(path):
    """Every plot of an ngspice binary raw file, in file order."""
    try:
        with open(path, "rb") as handle:
            blob = handle.read()
    except OSError as error:
        raise RawError(f"cannot read {path}: {error.strerror}") from None
    plots, position = [], 0
    while position < len(blob):
        plot, position = _plot(blob, position, path)
        plots.append(plot)
    if not plots:
        raise RawError(f"{path} holds no plot")
    return plots


def _plot(blob, position, path):
    header = {}
    names = []

    # header lines up to "Binary:"
    while True:
        end = blob.find(b"\n", position)
        if end < 0:
            raise RawError(f"{path}: header ends without a Binary: line")
        line = blob[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        if line.startswith("Binary:"):
            break
        if line.startswith("Variables:"):
            count = int(header.get("no. variables", "0"))
            for _ in range(count):
                end = blob.find(b"\n", position)
                fields = blob[position:end].decode("latin-1").split()
                position = end + 1
                if len(fields) < 3:
                    raise RawError(f"{path}: bad variable line {fields}")
                names.append(fields[1].lower())
            continue
        if ":" in line:
            key, value = line.split(":", 1)
            header[key.strip().lower()] = value.strip()

    # data block
    if "complex" in header.get("flags", "").lower():
        raise RawError(f"{path}: complex plots are not read")
    try:
        variables = int(header["no. variables"])
        points = int(header["no. points"])
    except (KeyError, ValueError):
        raise RawError(f"{path}: header lacks the variable or point count") from None
    if variables != len(names) or variables == 0:
        raise RawError(f"{path}: {variables} variables announced, {len(names)} listed")
    size = variables * points * 8
    if position + size > len(blob):
        raise RawError(f"{path}: data cut short ({len(blob) - position} of {size} bytes)")
    data = np.frombuffer(blob, dtype="<f8", count=variables * points, offset=position)
    return Plot(header.get("plotname", ""), names, data.reshape(points, variables)), position + size
