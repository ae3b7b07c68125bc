import argparse

import numpy as np

from .ready import settle_time
from .spicedata import MeasurementError, column, main_guard, print_figures, read_sweep


def event_list(text):
    try:
        events = [float(item) for item in text.split(",")]
    except ValueError:
        raise MeasurementError(f"bad event list {text!r}") from None
    if len(events) != 2 or events[1] <= events[0]:
        raise MeasurementError(f"lg must rise and then fall, got {text!r}")
    return events


def main():
    parser = argparse.ArgumentParser(description="settling after lg rises and after it falls")
    parser.add_argument("--file", default="mode.txt")
    parser.add_argument("--events", required=True, help="times at which lg rises and falls, s")
    args = parser.parse_args()
    rise, fall = event_list(args.events)
    path, vectors, time = read_sweep(args)
    cm, vout, vin = (np.real(column(vectors, name, path)) for name in ("cm", "vout", "vin"))

    up, cm_high, gain_high = settle_time(time, cm, vout, vin, rise, fall)
    down, cm_low, gain_low = settle_time(time, cm, vout, vin, fall, time[-1])
    print_figures({
        "mode_us": max(up, down) * 1e6,
        "mode_up_us": up * 1e6,
        "mode_down_us": down * 1e6,
        "mode_step_db": gain_low - gain_high,
        "mode_cm_shift_mv": (cm_high - cm_low) * 1e3,
    })


if __name__ == "__main__":
    main_guard(main)
