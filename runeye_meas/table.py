from pathlib import Path

import numpy as np

from .errors import MeasurementError


def read_table(path, width):
    """Rows of `width` numbers from a text file written by a deck; lines starting with # are skipped."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        try:
            row = [float(field) for field in text.split()]
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a row of numbers: {text[:60]!r}") from None
        if len(row) != width:
            raise MeasurementError(f"{path}:{number}: {len(row)} numbers where {width} were expected")
        rows.append(row)
    if not rows:
        raise MeasurementError(f"{path}: no rows")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: holds a value that is not finite")
    return table


def read_figures(path):
    """Figures printed as `name = number`, one a line, as a dict; any other line is an error."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    figures = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        text = line.strip()
        if not text:
            continue
        name, equals, value = text.partition("=")
        name = name.strip()
        try:
            if not equals or not name.isidentifier():
                raise ValueError
            figures[name] = float(value)
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a figure: {text[:60]!r}") from None
        if not np.isfinite(figures[name]):
            raise MeasurementError(f"{path}:{number}: {name} is not finite")
    if not figures:
        raise MeasurementError(f"{path}: no figures")
    return figures
