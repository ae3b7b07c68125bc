import argparse

import numpy as np

from .bands import in_band
from .noise import BAND as NOISE_BAND
from .noise import noise_factor
from .sparam import BAND, check_op_file, main_path
from .spicedata import MeasurementError, column, complex_column, main_guard, print_figures, read_sweep_file


def ratio_db(numerator, denominator):
    return 20 * np.log10(np.abs(numerator) / np.abs(denominator))


def nf_db(name):
    path, vectors, frequency = read_sweep_file(name)
    spectrum = np.real(column(vectors, "inoise_spectrum", path))
    return float(in_band(frequency, 10 * np.log10(noise_factor(spectrum)), *NOISE_BAND).max())


def gain_change_db(frequency_high, gain_high_db, frequency_low, gain_low_db):
    """Largest difference of the main gain between lten high and low over the band, either sign."""
    if frequency_high.shape != frequency_low.shape or np.any(frequency_high != frequency_low):
        raise MeasurementError("the two states of lten were swept at different frequencies")
    difference = in_band(frequency_high, gain_high_db - gain_low_db, *BAND)
    return float(np.abs(difference).max())


def main():
    parser = argparse.ArgumentParser(description="loop-through and main path with lten high")
    parser.add_argument("--vcm-ratio", type=float, default=0.35)
    args = parser.parse_args()

    check_op_file("through_op.txt", args.vcm_ratio)
    frequency, gain_db, s11_db, k_min, k_min_frequency = main_path("through_sp.txt")

    # pins to both outputs
    path_high, high, frequency_high = read_sweep_file("through_high.txt")
    vin = complex_column(high, "vin", path_high)
    lt_gain_db = ratio_db(complex_column(high, "vlt", path_high), vin)
    main_high_db = ratio_db(complex_column(high, "vout", path_high), vin)
    path_low, low, frequency_low = read_sweep_file("through_low.txt")
    main_low_db = ratio_db(complex_column(low, "vout", path_low), complex_column(low, "vin", path_low))

    path_iso, iso, frequency_iso = read_sweep_file("through_iso.txt")
    isolation_db = ratio_db(complex_column(iso, "vout", path_iso), complex_column(iso, "vlt", path_iso))

    lt_band = in_band(frequency_high, lt_gain_db, *BAND)
    print_figures({
        "lt_gain_min_db": float(lt_band.min()),
        "lt_gain_max_db": float(lt_band.max()),
        "lt_nf_max_db": nf_db("through_noise_lt.txt"),
        "isolation_min_db": float(in_band(frequency_iso, isolation_db, *BAND).min()),
        "main_gain_change_db": gain_change_db(frequency_high, main_high_db, frequency_low, main_low_db),
        "main_gain_min_db": float(in_band(frequency, gain_db, *BAND).min()),
        "main_s11_max_db": float(in_band(frequency, s11_db, *BAND).max()),
        "main_k_min": k_min,
        "main_k_min_mhz": k_min_frequency / 1e6,
        "main_nf_max_db": nf_db("through_noise_main.txt"),
    })


if __name__ == "__main__":
    main_guard(main)
