import argparse
import re

import numpy as np

from .bands import at, in_band
from .spicedata import MeasurementError, column, main_guard, print_figures, read_wrdata, run_dir, scale

BOLTZMANN = 1.380649e-23
T0 = 290.0
SOURCE_OHMS = 100.0
BAND = (100e6, 860e6)


def noise_factor(inoise):
    return 1.0 + inoise**2 / (4 * BOLTZMANN * T0 * SOURCE_OHMS)


def shares(vectors, units, count=6):
    powers = {}
    for name, value in vectors.items():
        if not name.startswith("onoise_") or name == "onoise_spectrum":
            continue
        power = float(np.real(value[0]))
        powers[name[len("onoise_"):]] = power**2 if units == "v" else power
    total = sum(powers.values())
    if not powers or total <= 0:
        raise MeasurementError("no noise contributions")
    ranked = sorted(powers.items(), key=lambda item: -item[1])[:count]
    return {"share_" + re.sub(r"\W+", "_", name).strip("_"): power / total for name, power in ranked}


def main():
    parser = argparse.ArgumentParser(description="noise figure from .noise, referred to 290 K")
    parser.add_argument("--file", default="noise.txt")
    parser.add_argument("--contrib", default=None)
    parser.add_argument("--contrib-units", choices=("v", "v2"), default="v")
    args = parser.parse_args()

    path = run_dir() / args.file
    vectors = read_wrdata(path)
    frequency = np.real(scale(vectors))
    inoise = np.real(column(vectors, "inoise_spectrum", path))
    nf_db = 10 * np.log10(noise_factor(inoise))
    figures = {
        "nf_max_db": float(in_band(frequency, nf_db, *BAND).max()),
        "nf_db_100mhz": at(frequency, nf_db, 100e6),
    }
    if args.contrib:
        figures.update(shares(read_wrdata(run_dir() / args.contrib), args.contrib_units))
    print_figures(figures)


if __name__ == "__main__":
    main_guard(main)
