#-------------------------------------------------------------------------------
# noisefile.py          ngspice ASCII raw file reader
#-------------------------------------------------------------------------------
"""Read the plots of an ngspice ASCII raw file, such as a .noise run's output."""

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np


class RawFileError(ValueError):
    """The raw file is missing, truncated or not in the expected form."""


@dataclass
class Plot:
    name: str
    names: list
    columns: list = field(default_factory=list)

    def __getitem__(self, name):
        hits = [column for label, column in zip(self.names, self.columns) if label == name]
        if not hits:
            raise KeyError(f"{self.name}: no vector {name}")
        return hits[0]

    def matching(self, predicate):
        return [(label, column) for label, column in zip(self.names, self.columns)
                if predicate(label)]

    @property
    def points(self):
        return len(self.columns[0]) if self.columns else 0


def _header(lines, start):
    fields = {}
    index = start
    while index < len(lines):
        line = lines[index]
        index += 1
        if line.startswith("Variables:"):
            return fields, index
        key, sep, value = line.partition(":")
        if sep:
            fields[key.strip()] = value.strip()
    raise RawFileError("header ends before its variable list")


def _value(text, complex_data):
    if complex_data:
        real, sep, imag = text.partition(",")
        if not sep:
            raise RawFileError(f"complex value without imaginary part: {text!r}")
        return complex(float(real), float(imag))
    return float(text)


def read_raw(path):
    """Return every plot of the file, in order. Any gap or short plot raises RawFileError."""
    path = Path(path)
    if not path.is_file():
        raise RawFileError(f"{path}: no such file")
    lines = path.read_text(errors="replace").splitlines()
    plots = []
    index = 0
    while index < len(lines):
        if not lines[index].startswith("Title:"):
            index += 1
            continue
        fields, index = _header(lines, index)
        try:
            count = int(fields["No. Variables"])
            points = int(fields["No. Points"])
        except (KeyError, ValueError) as error:
            raise RawFileError(f"{path}: header without sizes ({error})") from None
        complex_data = "complex" in fields.get("Flags", "")

        names = []
        for _ in range(count):
            if index >= len(lines):
                raise RawFileError(f"{path}: variable list is cut short")
            parts = lines[index].strip("\n").split("\t")
            if len(parts) < 4:
                raise RawFileError(f"{path}: unreadable variable line {lines[index]!r}")
            names.append(parts[2])
            index += 1
        if index >= len(lines) or not lines[index].startswith("Values:"):
            raise RawFileError(f"{path}: no Values section")
        index += 1

        values = []
        for point in range(points):
            for variable in range(count):
                if index >= len(lines):
                    raise RawFileError(
                        f"{path}: plot {fields.get('Plotname')} is truncated at point {point}")
                while index < len(lines) and not lines[index].strip() and variable == 0:
                    index += 1
                if index >= len(lines):
                    raise RawFileError(
                        f"{path}: plot {fields.get('Plotname')} is truncated at point {point}")
                text = lines[index].split()
                index += 1
                if not text:
                    raise RawFileError(f"{path}: blank line inside point {point}")
                if variable == 0:
                    if len(text) != 2 or int(text[0]) != point:
                        raise RawFileError(f"{path}: point {point} is out of order")
                    text = text[1:]
                values.append(_value(text[0], complex_data))
        table = np.array(values).reshape(points, count)
        plots.append(Plot(fields.get("Plotname", ""), names, [table[:, k] for k in range(count)]))
    if not plots:
        raise RawFileError(f"{path}: no plot found")
    return plots


def noise_spectrum(path):
    """The noise density plot of a .noise run: frequency, output and input density (V/rtHz)."""
    plots = [plot for plot in read_raw(path) if plot.name.startswith("Noise Spectral Density")]
    if not plots:
        raise RawFileError(f"{path}: no noise spectral density plot")
    plot = plots[0]
    if plot.points < 2:
        raise RawFileError(f"{path}: noise plot has {plot.points} points")
    for name in ("frequency", "onoise_spectrum", "inoise_spectrum"):
        plot[name]
    return plot
