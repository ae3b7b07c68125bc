import numpy as np

from .spicedata import MeasurementError, column, main_guard, print_figures, read_sweep, sweep_parser

BAND = 0.1
SETTLED_RANGE = (0.5, 2.0)


def parse_times(text):
    try:
        return [float(item) for item in text.split(",")]
    except ValueError:
        raise MeasurementError(f"bad time list {text!r}") from None


def start_time(time, current, event, end, design):
    """Time after event at which current last enters the 10% band around its settled value."""
    run_length = time[-1]
    if time[0] > event or time[-1] < end * (1 - 1e-9):
        raise MeasurementError(f"window {event:g} to {end:g} s is not inside the run of {time[0]:g} to {time[-1]:g} s")
    inside = (time >= event) & (time <= end)
    if inside.sum() < 10:
        raise MeasurementError(f"window {event:g} to {end:g} s holds too few samples")
    window_time = time[inside]
    window_current = current[inside]
    tail = window_time >= end - 0.1 * (end - event)
    settled = float(window_current[tail].mean())
    if not SETTLED_RANGE[0] * design <= settled <= SETTLED_RANGE[1] * design:
        return run_length
    outside = np.abs(window_current - settled) > BAND * abs(settled)
    if outside[-1]:
        return run_length
    if not outside.any():
        return 0.0
    last = np.nonzero(outside)[0][-1]
    return float(window_time[last + 1] - event)


def main():
    parser = sweep_parser("reference start-up time after each event", "startup.txt")
    parser.add_argument("--events", required=True)
    parser.add_argument("--ends", required=True)
    parser.add_argument("--design", type=float, required=True)
    args = parser.parse_args()
    events = parse_times(args.events)
    ends = parse_times(args.ends)
    if len(events) != len(ends) or not events:
        raise MeasurementError("--events and --ends differ in length")

    path, vectors, time = read_sweep(args)
    current = np.real(column(vectors, "iref", path))

    figures = {}
    for number, (event, end) in enumerate(zip(events, ends), start=1):
        figures[f"start_us_{number}"] = start_time(time, current, event, end, args.design) * 1e6
    figures = {"start_us": max(figures.values()), **figures}
    print_figures(figures)


if __name__ == "__main__":
    main_guard(main)
