import argparse

import numpy as np

from .spicedata import MeasurementError, column, main_guard, print_figures, read_wrdata, run_dir, scale


def phase_margin(frequency, gain):
    magnitude = np.abs(gain)
    if magnitude[0] < 1:
        raise MeasurementError(f"loop gain {magnitude[0]:.3g} below 1 at {frequency[0]:g} Hz")
    below = np.nonzero(magnitude < 1)[0]
    if len(below) == 0:
        raise MeasurementError("loop gain never falls to 1")
    index = below[0]
    phase = np.degrees(np.unwrap(np.angle(gain)))
    log_f = np.log10(frequency[index - 1:index + 1])
    log_m = np.log10(magnitude[index - 1:index + 1])
    fraction = (0 - log_m[0]) / (log_m[1] - log_m[0])
    crossing = 10 ** (log_f[0] + fraction * (log_f[1] - log_f[0]))
    phase_at = phase[index - 1] + fraction * (phase[index] - phase[index - 1])
    return 180.0 + phase_at, crossing


def main():
    parser = argparse.ArgumentParser(description="phase margin of a broken loop")
    parser.add_argument("--file", default="loop.txt")
    args = parser.parse_args()
    path = run_dir() / args.file
    vectors = read_wrdata(path)
    frequency = np.real(scale(vectors))
    gain = column(vectors, "t", path)
    if np.iscomplexobj(gain) is False:
        raise MeasurementError(f"{path}: loop gain t must be complex")
    margin, crossing = phase_margin(frequency, gain)
    print_figures({
        "phase_margin_deg": margin,
        "unity_mhz": crossing / 1e6,
        "dc_gain_db": float(20 * np.log10(np.abs(gain[0]))),
    })


if __name__ == "__main__":
    main_guard(main)
