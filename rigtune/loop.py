import numpy as np

from .spicedata import (MeasurementError, column, complex_column, env_float, main_guard, print_figures, read_sweep,
                         read_wrdata, run_dir, sweep_parser)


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


def ota_reach(vdd, vota, error, tolerance=2e-3):
    """Closest approach of the OTA output to vdd while the loop still holds its error within tolerance."""
    regulated = np.abs(error) < tolerance
    if not regulated.any():
        raise MeasurementError("the loop holds its error at no point of the sweep")
    if regulated.all():
        raise MeasurementError("the sweep never takes the OTA output to its limit")
    return vdd - float(vota[regulated].max())


def main():
    parser = sweep_parser("phase margin of a broken loop", "loop.txt")
    parser.add_argument("--reach", help="DC sweep of the OTA output against its error, for ota_reach_v")
    args = parser.parse_args()
    path, vectors, frequency = read_sweep(args)
    gain = complex_column(vectors, "t", path)
    margin, crossing = phase_margin(frequency, gain)
    figures = {
        "phase_margin_deg": margin,
        "unity_mhz": crossing / 1e6,
        "dc_gain_db": float(20 * np.log10(np.abs(gain[0]))),
    }
    if args.reach:
        reach_path = run_dir() / args.reach
        sweep = read_wrdata(reach_path)
        figures["ota_reach_v"] = ota_reach(env_float("SIGNOFF_VDD"), np.real(column(sweep, "vota", reach_path)),
                                           np.real(column(sweep, "error", reach_path)))
    print_figures(figures)


if __name__ == "__main__":
    main_guard(main)
