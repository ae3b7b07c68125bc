import math
import os

import numpy as np

from .spicedata import MeasurementError, column, main_guard, print_figures, read_sweep, sweep_parser

BAND = 0.1
SETTLED_RANGE = (0.5, 2.0)


def parse_times(text):
    try:
        return [float(item) for item in text.split(",")]
    except ValueError:
        raise MeasurementError(f"bad time list {text!r}") from None


def corner_value(text, corner):
    """The design current at corner, from NAME=AMPS pairs or from a bare number that holds at every corner."""
    try:
        values = {corner: float(text)}
    except ValueError:
        values = {}
        for item in text.split(","):
            name, separator, value = (part.strip() for part in item.partition("="))
            if not separator or not name or name in values:
                raise MeasurementError(f"bad design list {text!r}")
            try:
                values[name] = float(value)
            except ValueError:
                raise MeasurementError(f"bad design list {text!r}") from None
        if corner is None:
            raise MeasurementError(f"SIGNOFF_CORNER is not set, so {text!r} gives no design current")
    if not all(math.isfinite(value) and value > 0 for value in values.values()):
        raise MeasurementError(f"design currents must be positive: {text!r}")
    if corner not in values:
        raise MeasurementError(f"no design current for corner {corner} in {text!r}")
    return values[corner]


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
    parser = sweep_parser("start-up time of the reference and loop currents after each event", "startup.txt")
    parser.add_argument("--events", required=True)
    parser.add_argument("--ends", required=True)
    parser.add_argument("--design", required=True, metavar="CORNER=AMPS,...")
    parser.add_argument("--loop-design", required=True, metavar="CORNER=AMPS,...")
    args = parser.parse_args()
    corner = os.environ.get("SIGNOFF_CORNER")
    design = corner_value(args.design, corner)
    loop_design = corner_value(args.loop_design, corner)
    events = parse_times(args.events)
    ends = parse_times(args.ends)
    if len(events) != len(ends) or not events:
        raise MeasurementError("--events and --ends differ in length")

    path, vectors, time = read_sweep(args)
    reference = np.real(column(vectors, "iref", path))
    loop = np.real(column(vectors, "iloop", path))

    starts, loops = {}, {}
    for number, (event, end) in enumerate(zip(events, ends), start=1):
        starts[f"start_us_{number}"] = start_time(time, reference, event, end, design) * 1e6
        loops[f"loop_us_{number}"] = start_time(time, loop, event, end, loop_design) * 1e6
    print_figures({"start_us": max(*starts.values(), *loops.values()), **starts, **loops})


if __name__ == "__main__":
    main_guard(main)
