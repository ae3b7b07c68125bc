import argparse

import numpy as np

from .bands import at, in_band
from .noise import BAND as NOISE_BAND
from .noise import noise_factor
from .sparam import BAND, check_op_file, four_port, loaded_figures, main_path, mixed_mode
from .spicedata import column, main_guard, print_figures, read_sweep_file

STEP_POINTS = {"50mhz": 50e6, "100mhz": 100e6, "860mhz": 860e6}


def steps(frequency_low, gain_low_db, frequency_high, gain_high_db):
    """Gain with lg low less gain with lg high at the band's edges and at 100 MHz."""
    return {f"step_db_{label}": at(frequency_low, gain_low_db, hz) - at(frequency_high, gain_high_db, hz)
            for label, hz in STEP_POINTS.items()}


def main():
    parser = argparse.ArgumentParser(description="gain step, and S11, K and NF with lg high")
    parser.add_argument("--vcm-ratio", type=float, default=0.35)
    args = parser.parse_args()

    check_op_file("step_op.txt", args.vcm_ratio)

    path_low, vectors_low, frequency_low = read_sweep_file("step_low.txt")
    gain_low_db, _, _ = loaded_figures(mixed_mode(frequency_low, four_port(vectors_low, 1, path_low))[0])

    frequency_high, gain_high_db, s11_high_db, k_min, k_min_frequency = main_path("step_high.txt")

    path_noise, vectors_noise, frequency_noise = read_sweep_file("step_noise.txt")
    nf_db = 10 * np.log10(noise_factor(np.real(column(vectors_noise, "inoise_spectrum", path_noise))))

    figures = steps(frequency_low, gain_low_db, frequency_high, gain_high_db)
    figures.update({
        "gain_low_min_db": float(in_band(frequency_low, gain_low_db, *BAND).min()),
        "gain_high_min_db": float(in_band(frequency_high, gain_high_db, *BAND).min()),
        "s11_high_max_db": float(in_band(frequency_high, s11_high_db, *BAND).max()),
        "k_high_min": k_min,
        "k_high_min_mhz": k_min_frequency / 1e6,
        "nf_high_max_db": float(in_band(frequency_noise, nf_db, *NOISE_BAND).max()),
    })
    print_figures(figures)


if __name__ == "__main__":
    main_guard(main)
