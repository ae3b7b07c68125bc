import numpy as np

from .spicedata import MeasurementError, column, main_guard, print_figures, read_sweep, sweep_parser

CM_BAND = 5e-3
GAIN_BAND_DB = 0.5
TONE_HZ = 100e6
FINAL = 0.5e-6
IDLE_WINDOW = (50e-9, 95e-9)
IDLE_SAMPLES = 20


def last_entry(time, inside):
    """Time at which a flag last turns true and stays true to the end, or None where it ends false."""
    if not inside[-1]:
        return None
    outside = np.flatnonzero(~inside)
    return time[0] if len(outside) == 0 else time[outside[-1] + 1]


def period_gain_db(time, vout, vin):
    """Gain at the tone over each whole period, with the time at each period's end."""
    step = np.diff(time)
    if len(step) < 8 or np.ptp(step) > 1e-6 * step.mean():
        raise MeasurementError("samples are not uniform; the deck must linearize")
    count = int(round(1 / (TONE_HZ * step.mean())))
    if abs(1 / (TONE_HZ * step.mean()) - count) > 1e-3:
        raise MeasurementError("a tone period is not a whole number of samples")
    periods = len(time) // count
    phasor = np.exp(-2j * np.pi * TONE_HZ * time[:periods * count]).reshape(periods, count)
    out = np.abs((vout[:periods * count].reshape(periods, count) * phasor).sum(axis=1))
    pins = np.abs((vin[:periods * count].reshape(periods, count) * phasor).sum(axis=1))
    if np.any(pins <= 0):
        raise MeasurementError("no tone at the pins")
    with np.errstate(divide="ignore"):
        gain = 20 * np.log10(out / pins)
    return time[count - 1:periods * count:count], gain


def settle_time(time, cm, vout, vin, event, end):
    """Time after event at which the output common mode and the tone's gain are both within their bands
    of the values that they hold over the last FINAL before end, and stay there until end; the span from
    event to end where either never is. The sample at end itself belongs to what follows, unless the run
    ends there."""
    if not time[0] <= event < end - 2 * FINAL or end > time[-1]:
        raise MeasurementError(f"an event at {event:g} s leaves no settled tail before {end:g} s "
                               f"in a run to {time[-1]:g} s")
    span = end - event
    before_end = time <= end if end == time[-1] else time < end
    tail = (time >= end - FINAL) & before_end
    cm_final = cm[tail].mean()
    after = (time >= event) & before_end
    cm_time = last_entry(time[after], np.abs(cm[after] - cm_final) <= CM_BAND)
    ends, gain = period_gain_db(time, vout, vin)
    ends_before = ends <= end if end == time[-1] else ends < end
    gain_final = gain[(ends >= end - FINAL) & ends_before].mean()
    if not np.isfinite(gain_final):
        return span, cm_final, gain_final
    later = (ends >= event) & ends_before
    gain_time = last_entry(ends[later], np.abs(gain[later] - gain_final) <= GAIN_BAND_DB)
    if cm_time is None or gain_time is None:
        return span, cm_final, gain_final
    return max(cm_time, gain_time) - event, cm_final, gain_final


def ready_time(time, cm, vout, vin, event):
    """settle_time after enable, with the run's end as the end of the settled tail."""
    return settle_time(time, cm, vout, vin, event, time[-1])


def idle_current(time, supply, event):
    """Mean supply current with enable low, over a window after the run's own start-up and before the edge."""
    start, end = IDLE_WINDOW
    if end >= event:
        raise MeasurementError(f"the idle window ends at {end:g} s, not before enable at {event:g} s")
    inside = (time >= start) & (time <= end)
    if inside.sum() < IDLE_SAMPLES:
        raise MeasurementError(f"the idle window {start:g} to {end:g} s holds {inside.sum()} samples, "
                               f"fewer than {IDLE_SAMPLES}")
    return float(supply[inside].mean())


def main():
    parser = sweep_parser("readiness after enable", "ready.txt")
    parser.add_argument("--event", type=float, required=True)
    args = parser.parse_args()
    path, vectors, time = read_sweep(args)
    ready, cm_final, gain_final = ready_time(time, np.real(column(vectors, "cm", path)),
                                             np.real(column(vectors, "vout", path)),
                                             np.real(column(vectors, "vin", path)), args.event)
    idle = idle_current(time, np.real(column(vectors, "idd", path)), args.event)
    print_figures({"ready_us": ready * 1e6, "ready_cm_v": cm_final, "ready_gain_db": gain_final,
                   "idle_ua": idle * 1e6})


if __name__ == "__main__":
    main_guard(main)
