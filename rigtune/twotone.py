import os
from pathlib import Path

import numpy as np

from .spicedata import MeasurementError, column, deck_param, read_sweep, scale, sweep_parser

SOURCE_OHMS = 100.0
SETTLED_DB = 0.1
TONES_DECK = Path(__file__).resolve().parents[1] / "benches" / "tones_main.spice"


def deck_step(path=None):
    """The time step of the two-tone benches, as their deck sets it."""
    path = TONES_DECK if path is None else path
    step = deck_param(path, "tstep")
    if not 1e-12 <= step <= 1e-9:
        raise MeasurementError(f"{path}: a step of {step:g} s is not a two-tone step")
    return step


def last_periods(time, period, number=2, shift=None):
    """Slices of number whole periods ending shift apart at the record's end, oldest first, and the
    samples in each. With shift at its default of one period they are the last periods end to end."""
    step = np.diff(time)
    if len(step) < 8 or np.ptp(step) > 1e-6 * step.mean():
        raise MeasurementError("samples are not uniform; the deck must linearize")
    samples = period / step.mean()
    count = int(round(samples))
    if abs(samples - count) > 1e-3:
        raise MeasurementError(f"{period:g} s is not a whole number of samples")
    if shift is None:
        offset = count
    else:
        offset = int(round(shift / step.mean()))
        if offset < 1 or abs(shift / step.mean() - offset) > 1e-3:
            raise MeasurementError(f"a shift of {shift:g} s is not a whole number of samples")
    if (number - 1) * offset + count > len(time) - 1:
        raise MeasurementError(f"record of {time[-1] - time[0]:g} s holds fewer than {number} whole periods of "
                               f"{period:g} s, {offset * step.mean():g} s apart")
    end = len(time)
    return [slice(end - k * offset - count, end - k * offset) for k in range(number - 1, -1, -1)], count


def phasors(signal, count, period, frequencies):
    spectrum = np.fft.rfft(signal) * 2.0 / count
    result = []
    for frequency in frequencies:
        bin_float = frequency * period
        index = int(round(bin_float))
        if abs(bin_float - index) > 1e-6 or index <= 0 or index >= len(spectrum):
            raise MeasurementError(f"{frequency:g} Hz is not on a bin of the {period:g} s record")
        result.append(spectrum[index])
    return np.array(result)


def dbm_available(emf_peak):
    """Available power per tone of a differential EMF of peak emf_peak behind 100 ohm."""
    return 10.0 * np.log10(emf_peak**2 / (8.0 * SOURCE_OHMS) / 1e-3)


def one_period(vectors, window, count, period, out, pins, emf, tones, path):
    low, high = sorted(tones)
    spacing = high - low
    if spacing <= 0:
        raise MeasurementError(f"two different tones needed, got {low:g} Hz twice")
    products = (low - spacing, high + spacing)

    source = np.abs(phasors(column(vectors, emf, path)[window], count, period, (low, high)))
    if min(source) <= 0 or abs(20 * np.log10(source[0] / source[1])) > 0.5:
        raise MeasurementError(f"source tones differ: {source[0]:.4g} and {source[1]:.4g} V")
    pin_dbm = float(dbm_available(source.mean()))

    output = np.abs(phasors(column(vectors, out, path)[window], count, period, (low, high) + products))
    at_pins = np.abs(phasors(column(vectors, pins, path)[window], count, period, (low, high)))
    if min(output) <= 0 or min(at_pins) <= 0:
        raise MeasurementError("a tone or product is exactly zero")

    # a resistive or capacitive input behind the 100 ohm source and its coupling capacitors always
    # takes less than the emf, so a larger tone at the pins means that the two columns are swapped
    if np.any(at_pins >= source):
        raise MeasurementError(f"{path}: {pins} is larger than {emf} ({at_pins.max():.4g} against "
                               f"{source.min():.4g} V); the columns are swapped")

    # 2f1-f2 is read against f1 and 2f2-f1 against f2
    im3_low = 20 * np.log10(output[2] / output[0])
    im3_high = 20 * np.log10(output[3] / output[1])
    iip3_low = pin_dbm - im3_low / 2
    iip3_high = pin_dbm - im3_high / 2
    gain = 20 * np.log10(output[:2] / at_pins)
    return {
        "iip3_dbm": float(min(iip3_low, iip3_high)),
        "gain_db": float(min(gain)),
        "pin_dbm": pin_dbm,
        "im3_low_dbc": float(im3_low),
        "im3_high_dbc": float(im3_high),
    }


def analyse(vectors, out="vout", pins="vin", emf="emf", tones=(95e6, 105e6), period=200e-9, path="data", shift=None):
    """Two-tone figures of the last whole period, after checking that IIP3 agrees with the period before
    (or with the whole period that ends shift earlier, where a period is long)."""
    windows, count = last_periods(scale(vectors), period, shift=shift)
    previous, last = (one_period(vectors, window, count, period, out, pins, emf, tones, path) for window in windows)
    drift = last["iip3_dbm"] - previous["iip3_dbm"]
    if abs(drift) > SETTLED_DB:
        raise MeasurementError(f"{out}: IIP3 moves {drift:+.3f} dB between the last two records "
                               f"({previous['iip3_dbm']:.3f} then {last['iip3_dbm']:.3f} dBm), "
                               f"more than {SETTLED_DB} dB; the record has not settled")
    return {**last, "iip3_prev_dbm": previous["iip3_dbm"]}


def parse_tones(text):
    try:
        tones = tuple(float(item) for item in text.split(","))
    except ValueError:
        raise MeasurementError(f"bad tone list {text!r}") from None
    if len(tones) != 2 or tones[0] == tones[1]:
        raise MeasurementError(f"two different tones needed, got {text!r}")
    return tones


def deck_tones():
    """The tones that the deck ran: its own 95 and 105 MHz, or f1 and f2 as signoff sets them (--at)."""
    f1, f2 = os.environ.get("SIGNOFF_F1"), os.environ.get("SIGNOFF_F2")
    if f1 is None and f2 is None:
        return "95e6,105e6"
    if f1 is None or f2 is None:
        raise MeasurementError("f1 and f2 must be set together")
    return f"{f1},{f2}"


def two_tone_parser(description, default_file):
    parser = sweep_parser(description, default_file)
    parser.add_argument("--tones", default=deck_tones())
    parser.add_argument("--period", type=float, default=200e-9)
    return parser


def analyse_both(description, default_file, out, pins):
    """Figures of the circuit under vout and vin and of a second one in the same record."""
    args = two_tone_parser(description, default_file).parse_args()
    path, vectors, _ = read_sweep(args)
    tones = parse_tones(args.tones)
    first = analyse(vectors, tones=tones, period=args.period, path=path)
    second = analyse(vectors, out=out, pins=pins, tones=tones, period=args.period, path=path)
    return first, second
