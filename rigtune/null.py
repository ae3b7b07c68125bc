import numpy as np

from .bands import at, in_band
from .spicedata import complex_column, main_guard, print_figures, read_sweep, sweep_parser

BAND = (100e6, 860e6)


def main():
    args = sweep_parser("depth of the noise-cancelling null at the output", "null.txt").parse_args()
    path, vectors, frequency = read_sweep(args)
    null_db = 20 * np.log10(np.abs(complex_column(vectors, "null", path)))
    ratio = complex_column(vectors, "ratio", path)
    print_figures({
        "null_db_100mhz": at(frequency, null_db, 100e6),
        "null_db_860mhz": at(frequency, null_db, 860e6),
        "null_db_max": float(in_band(frequency, null_db, *BAND).max()),
        "y_over_x_100mhz": at(frequency, np.real(ratio), 100e6),
    })


if __name__ == "__main__":
    main_guard(main)
