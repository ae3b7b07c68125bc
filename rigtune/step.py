import argparse

import numpy as np

from .bands import at, band_min, in_band
from .noise import noise_factor
from .sparam import BAND, STABILITY_BAND, check_output_dc, four_port, loaded_figures, mixed_mode
from .spicedata import column, env_float, main_guard, print_figures, read_sweep, read_wrdata, run_dir

NOISE_BAND = (100e6, 860e6)
STEP_POINTS = {"50mhz": 50e6, "100mhz": 100e6, "860mhz": 860e6}


def sweep(name):
    return read_sweep(argparse.Namespace(file=name))


def steps(frequency_low, gain_low_db, frequency_high, gain_high_db):
    """Gain with lg low less gain with lg high at the band's edges and at 100 MHz."""
    return {f"step_db_{label}": at(frequency_low, gain_low_db, hz) - at(frequency_high, gain_high_db, hz)
            for label, hz in STEP_POINTS.items()}


def main():
    parser = argparse.ArgumentParser(description="gain step, and S11, K and NF with lg high")
    parser.add_argument("--vcm-ratio", type=float, default=0.35)
    args = parser.parse_args()

    op_path = run_dir() / "step_op.txt"
    check_output_dc(read_wrdata(op_path), args.vcm_ratio, env_float("SIGNOFF_VDD"), op_path)

    path_low, vectors_low, frequency_low = sweep("step_low.txt")
    gain_low_db, _, _ = loaded_figures(mixed_mode(frequency_low, four_port(vectors_low, 1, path_low))[0])

    path_high, vectors_high, frequency_high = sweep("step_high.txt")
    gain_high_db, s11_high_db, _ = loaded_figures(mixed_mode(frequency_high, four_port(vectors_high, 1, path_high))[0])
    unloaded, _ = mixed_mode(frequency_high, four_port(vectors_high, 5, path_high))
    k_min, k_min_frequency = band_min(frequency_high, unloaded.stability, *STABILITY_BAND)

    path_noise, vectors_noise, frequency_noise = sweep("step_noise.txt")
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
