# ============================================================================
# rawfile.py  Reader for ngspice ASCII raw files
# ============================================================================
"""Reads the plots of an ngspice ASCII raw file into numpy arrays."""

from pathlib import Path

import numpy as np


class RawFileError(ValueError):
    """The file is missing, cut short or not an ASCII raw file."""


def read(path):
    """Return a list of plots, each a dict of name -> array (complex where flagged)."""
    path = Path(path)
    if not path.is_file():
        raise RawFileError(f"{path}: no such file")
    lines = path.read_text(errors="replace").splitlines()
    plots, position = [], 0
    while position < len(lines):
        if not lines[position].strip():
            position += 1
            continue
        plot, position = _plot(lines, position, path)
        plots.append(plot)
    if not plots:
        raise RawFileError(f"{path}: no plot in the file")
    return plots


def _plot(lines, position, path):
    header = {}
    while position < len(lines) and not lines[position].startswith("Variables:"):
        key, _, value = lines[position].partition(":")
        header[key.strip()] = value.strip()
        position += 1
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError) as error:
        raise RawFileError(f"{path}: header without variable or point count") from error
    is_complex = "complex" in header.get("Flags", "")
    names = []
    for line in lines[position + 1:position + 1 + count]:
        words = line.split()
        if len(words) < 2:
            raise RawFileError(f"{path}: unreadable variable line {line!r}")
        names.append(words[1])
    position += 1 + count
    if position >= len(lines) or not lines[position].startswith("Values:"):
        raise RawFileError(f"{path}: no Values section")
    position += 1
    values = np.zeros((points, count), dtype=complex if is_complex else float)
    for point in range(points):
        for variable in range(count):
            # ngspice separates the points by blank lines
            while position < len(lines) and not lines[position].strip():
                position += 1
            if position >= len(lines):
                raise RawFileError(f"{path}: cut short at point {point}")
            words = lines[position].split()
            position += 1
            text = words[-1]
            try:
                if is_complex:
                    real, imaginary = text.split(",")
                    values[point, variable] = complex(float(real), float(imaginary))
                else:
                    values[point, variable] = float(text)
            except ValueError as error:
                raise RawFileError(f"{path}: unreadable value {text!r}") from error
    return {name: values[:, index] for index, name in enumerate(names)}, position
