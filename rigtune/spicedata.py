import argparse
import math
import os
import re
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


def read_raw(path):
    """Read an ngspice ASCII raw file into (name, values) pairs.

    Names may hold spaces, and a model with two noise sources of one name
    repeats it, so the pairs keep the file's order and duplicates.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    lines = path.read_text(errors="replace").splitlines()
    header = {}
    number = 0
    while number < len(lines) and lines[number].strip() not in ("Variables:", "Values:"):
        key, _, value = lines[number].partition(":")
        header[key.strip()] = value.strip()
        number += 1
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise MeasurementError(f"{path}: not an ngspice raw file") from None
    complex_data = "complex" in header.get("Flags", "")
    if number >= len(lines) or lines[number].strip() != "Variables:":
        raise MeasurementError(f"{path}: no variable list")

    names = []
    for line in lines[number + 1:number + 1 + count]:
        fields = line.strip().split("\t")
        if len(fields) < 3 or not fields[0].isdigit() or int(fields[0]) != len(names):
            raise MeasurementError(f"{path}: garbled variable line {line!r}")
        names.append(fields[1])
    if len(names) != count:
        raise MeasurementError(f"{path}: {len(names)} variables, header has {count}")
    number += 1 + count
    if number >= len(lines) or lines[number].strip() != "Values:":
        raise MeasurementError(f"{path}: no values")

    fields = " ".join(lines[number + 1:]).split()
    if len(fields) != points * (count + 1):
        raise MeasurementError(f"{path}: {len(fields)} values, header wants {points * (count + 1)}")
    data = np.empty((points, count), dtype=complex if complex_data else float)
    try:
        for point in range(points):
            row = fields[point * (count + 1):(point + 1) * (count + 1)]
            if int(row[0]) != point:
                raise MeasurementError(f"{path}: point {row[0]} out of order")
            for index, field in enumerate(row[1:]):
                if complex_data:
                    real, _, imaginary = field.partition(",")
                    data[point, index] = complex(float(real), float(imaginary))
                else:
                    data[point, index] = float(field)
    except ValueError:
        raise MeasurementError(f"{path}: not a number in point {point}") from None
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: NaN or infinity")
    return [(name, data[:, index]) for index, name in enumerate(names)]


SPICE_NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?", re.IGNORECASE)
SPICE_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


def joined_lines(text):
    """Lines of a SPICE netlist with continuation lines joined to the line they continue."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def spice_number(text):
    match = SPICE_NUMBER.fullmatch(text.strip())
    if not match:
        raise MeasurementError(f"{text!r} is not a SPICE number")
    value = float(match.group(1))
    if match.group(2):
        value *= SPICE_SCALE[match.group(2).lower()]
    return value


def deck_param(path, name):
    """The value of one .param line of a deck, which must set name exactly once."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    values = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        match = re.match(rf"\s*\.param\s+{re.escape(name)}\s*=(.*)$", line, re.IGNORECASE)
        if match:
            try:
                values.append(spice_number(match.group(1)))
            except MeasurementError as error:
                raise MeasurementError(f"{path}:{number}: {error}") from None
    if len(values) != 1:
        raise MeasurementError(f"{path}: {len(values)} .param lines set {name}, not one")
    return values[0]


def sweep_parser(description, default_file):
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--file", default=default_file)
    return parser


def read_sweep(args):
    """The wrdata sweep named by --file, with its scale as real numbers."""
    return read_sweep_file(args.file)


def read_sweep_file(name):
    """A wrdata sweep in the run's folder, with its scale as real numbers."""
    path = run_dir() / name
    vectors = read_wrdata(path)
    values = np.real(scale(vectors))
    if np.any(np.diff(values) <= 0):
        raise MeasurementError(f"{path}: the scale does not rise from row to row")
    return path, vectors, values


def column(vectors, name, path="data"):
    if name not in vectors:
        raise MeasurementError(f"{path}: no vector {name} (has {', '.join(vectors)})")
    return vectors[name]


def complex_column(vectors, name, path="data"):
    values = column(vectors, name, path)
    if not np.iscomplexobj(values):
        raise MeasurementError(f"{path}: vector {name} must be complex")
    return values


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
