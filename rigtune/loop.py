import numpy as np

from .spicedata import (MeasurementError, column, complex_column, env_float, main_guard, print_figures, read_sweep,
                         read_wrdata, run_dir, sweep_parser)

CM_ERROR_MAX = 10e-3
REGULATED = 2e-3
DC_PHASE_MAX = 10.0
PHASE_STEP_MAX = 45.0


def phase_margin(frequency, gain):
    """Phase margin and unity-gain frequency, with the phase unwrapped from the sweep's first point."""
    magnitude = np.abs(gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if np.real(gain[0]) <= 0 or abs(phase[0]) > DC_PHASE_MAX:
        raise MeasurementError(f"loop gain at {frequency[0]:g} Hz is {gain[0]:.3g}, not a positive DC gain")
    if magnitude[0] < 1:
        raise MeasurementError(f"loop gain {magnitude[0]:.3g} below 1 at {frequency[0]:g} Hz")
    below = np.nonzero(magnitude < 1)[0]
    if len(below) == 0:
        raise MeasurementError("loop gain never falls to 1")
    index = below[0]

    # a step near 180 degrees could be unwrapped either way
    step = np.abs(np.diff(phase[:index + 1])).max()
    if step > PHASE_STEP_MAX:
        raise MeasurementError(f"phase moves {step:.0f} degrees between two points below the crossing; sweep finer")

    # a lead beyond half a cycle points to poles in the right half plane, where a phase margin says nothing
    if phase[:index + 1].max() > 180:
        raise MeasurementError("phase leads by more than 180 degrees below the crossing; the broken loop is unstable on its own")

    log_f = np.log10(frequency[index - 1:index + 1])
    log_m = np.log10(magnitude[index - 1:index + 1])
    fraction = (0 - log_m[0]) / (log_m[1] - log_m[0])
    crossing = 10 ** (log_f[0] + fraction * (log_f[1] - log_f[0]))
    phase_at = phase[index - 1] + fraction * (phase[index] - phase[index - 1])
    return 180.0 + phase_at, crossing


def ota_range(vota, error, tolerance=REGULATED):
    """Lowest and highest OTA output at which the loop still holds its error within tolerance."""
    regulated = np.abs(error) < tolerance
    if not regulated.any():
        raise MeasurementError("the loop holds its error at no point of the sweep")
    if regulated[0] or regulated[-1]:
        raise MeasurementError("the sweep does not take the OTA output to both ends of its range")
    return float(vota[regulated].min()), float(vota[regulated].max())


def check_common_mode(error):
    if abs(error) > CM_ERROR_MAX:
        raise MeasurementError(f"output common-mode error {error * 1e3:.2f} mV, more than {CM_ERROR_MAX * 1e3:g} mV")


def main():
    parser = sweep_parser("phase margin of a broken loop and the OTA's reach", "loop.txt")
    parser.add_argument("--reach", default="reach.txt", help="DC sweep of the OTA output against the loop error")
    parser.add_argument("--op", default="op.txt", help="operating point: vbp5_op and cm_error")
    args = parser.parse_args()

    op_path = run_dir() / args.op
    op = read_wrdata(op_path)
    check_common_mode(float(np.real(column(op, "cm_error", op_path)[0])))
    vbp5 = float(np.real(column(op, "vbp5_op", op_path)[0]))

    path, vectors, frequency = read_sweep(args)
    gain = complex_column(vectors, "t", path)
    margin, crossing = phase_margin(frequency, gain)

    reach_path = run_dir() / args.reach
    sweep = read_wrdata(reach_path)
    bottom, top = ota_range(np.real(column(sweep, "vota", reach_path)), np.real(column(sweep, "error", reach_path)))

    print_figures({
        "phase_margin_deg": margin,
        "unity_mhz": crossing / 1e6,
        "dc_gain_db": float(20 * np.log10(np.abs(gain[0]))),
        "ota_bottom_v": bottom,
        "ota_top_v": top,
        "ota_margin_v": min(vbp5 - bottom, top - vbp5),
    })


if __name__ == "__main__":
    main_guard(main)
