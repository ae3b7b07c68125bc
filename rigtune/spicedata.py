import math
import os
import sys
from pathlib import Path

import numpy as np


class MeasurementError(Exception):
    pass


def run_dir():
    return Path(os.environ.get("SIGNOFF_DIR", "."))


def env_float(name):
    value = os.environ.get(name)
    if value is None:
        raise MeasurementError(f"{name} is not set")
    try:
        return float(value)
    except ValueError:
        raise MeasurementError(f"{name} is not a number: {value!r}") from None


def read_wrdata(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns the scale under its own name and every vector by name; a name that
    appears twice in a row is a complex vector (real, imaginary).
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 2:
        raise MeasurementError(f"{path}: no data rows")
    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasurementError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasurementError(f"{path}:{number}: NaN or infinity")
        rows.append(values)
    if len(rows) < 1:
        raise MeasurementError(f"{path}: no data rows")
    data = np.array(rows)

    vectors = {names[0]: data[:, 0]}
    column = 1
    while column < len(names):
        name = names[column]
        if name in vectors:
            raise MeasurementError(f"{path}: vector {name} appears twice")
        if column + 1 < len(names) and names[column + 1] == name:
            vectors[name] = data[:, column] + 1j * data[:, column + 1]
            column += 2
        else:
            vectors[name] = data[:, column]
            column += 1
    return vectors


def column(vectors, name, path="data"):
    if name not in vectors:
        raise MeasurementError(f"{path}: no vector {name} (has {', '.join(vectors)})")
    return vectors[name]


def scale(vectors):
    return next(iter(vectors.values()))


def print_figures(figures):
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasurementError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")


def main_guard(main):
    try:
        main()
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(2)
