# ---------------------------------------------------------------------------
# raw.py    reader for ngspice binary raw files
# ---------------------------------------------------------------------------
"""Read the plots that ngspice's `write` command leaves in binary form."""

from dataclasses import dataclass
from pathlib import Path

import numpy as np


class RawError(ValueError):
    """A raw file that is missing, cut short or not understood."""


@dataclass
class Plot:
    name: str
    vectors: dict

    def __getitem__(self, key):
        try:
            return self.vectors[key.lower()]
        except KeyError:
            raise RawError(f"plot '{self.name}' has no vector '{key}'") from None

    @property
    def scale(self):
        return next(iter(self.vectors.values()))


def read(path):
    """Return every plot of a binary raw file, in file order."""
    path = Path(path)
    if not path.is_file():
        raise RawError(f"{path}: no such raw file")
    data = path.read_bytes()
    plots = []
    position = 0
    while position < len(data):
        plot, position = _read_plot(data, position, path)
        plots.append(plot)
    if not plots:
        raise RawError(f"{path}: empty raw file")
    return plots


def read_one(path, plotname=None):
    """Return the single plot of a file, or the first one named plotname."""
    plots = read(path)
    if plotname is None:
        return plots[0]
    for plot in plots:
        if plot.name.lower().startswith(plotname.lower()):
            return plot
    raise RawError(f"{path}: no plot named '{plotname}'")


def _read_plot(data, position, path):
    header = {}
    names = []
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawError(f"{path}: header cut short")
        line = data[position:end].decode("ascii", "replace").rstrip("\r")
        position = end + 1
        if line.startswith("Binary:"):
            break
        if line.startswith("Values:"):
            raise RawError(f"{path}: ASCII raw file, write it with filetype=binary")
        if line.startswith("\t") or line.startswith(" "):
            fields = line.split()
            if len(fields) < 2 or not fields[0].isdigit():
                raise RawError(f"{path}: unreadable variable line '{line}'")
            names.append(fields[1].lower())
            continue
        key, _, value = line.partition(":")
        header[key.strip().lower()] = value.strip()

    try:
        count = int(header["no. variables"])
        points = int(header["no. points"])
        flags = header["flags"].lower()
    except (KeyError, ValueError):
        raise RawError(f"{path}: header lacks its variable or point count") from None
    if len(names) != count:
        raise RawError(f"{path}: {count} variables announced, {len(names)} listed")

    complex_data = "complex" in flags
    width = 2 * count if complex_data else count
    size = 8 * width * points
    if position + size > len(data):
        raise RawError(f"{path}: data cut short ({len(data) - position} of {size} bytes)")
    values = np.frombuffer(data, dtype="<f8", count=width * points, offset=position)
    values = values.reshape(points, width)
    position += size
    if complex_data:
        values = values[:, 0::2] + 1j * values[:, 1::2]

    vectors = {name: values[:, index].copy() for index, name in enumerate(names)}
    if complex_data:
        vectors[names[0]] = vectors[names[0]].real
    return Plot(header.get("plotname", ""), vectors), position
