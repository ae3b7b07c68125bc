import numpy as np

from .spicedata import MeasurementError, complex_column, main_guard, print_figures, read_sweep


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
    # a low-frequency doublet can turn the unwrapped phase by a whole cycle, so the
    # crossing phase is taken modulo 360 as a lag between 0 and 360 degrees
    lag = (-phase_at) % 360.0
    return 180.0 - lag, crossing


def main():
    path, vectors, frequency = read_sweep("phase margin of a broken loop", "loop.txt")
    gain = complex_column(vectors, "t", path)
    margin, crossing = phase_margin(frequency, gain)
    print_figures({
        "phase_margin_deg": margin,
        "unity_mhz": crossing / 1e6,
        "dc_gain_db": float(20 * np.log10(np.abs(gain[0]))),
    })


if __name__ == "__main__":
    main_guard(main)
