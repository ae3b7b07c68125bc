from pathlib import Path

import numpy as np

from .spicedata import MeasurementError, column, deck_param, main_guard, print_figures, read_sweep, sweep_parser
from .twotone import dbm_available

DECK = Path(__file__).resolve().parents[1] / "benches" / "compression.spice"
TONE_HZ = 100e6
WINDOW = 100e-9
STEP_DB = 3.0


def level_gains(time, signal, emf, ends):
    """Gain from the emf to signal at the tone over the WINDOW before each end, and each level's power."""
    gains, powers = [], []
    for end in ends:
        inside = (time > end - WINDOW - 1e-13) & (time <= end + 1e-13)
        count = int(round(WINDOW * TONE_HZ))
        if inside.sum() < 20 * count:
            raise MeasurementError(f"{inside.sum()} samples in the window before {end:g} s")
        phasor = np.exp(-2j * np.pi * TONE_HZ * time[inside])
        source = abs(np.sum(emf[inside] * phasor))
        gains.append(20 * np.log10(abs(np.sum(signal[inside] * phasor)) / source))
        powers.append(dbm_available(2 * source / inside.sum()))
    return np.array(gains), np.array(powers)


def one_db_point(powers, compression):
    """Input power at which the compression first reaches -1 dB, interpolated between levels."""
    below = np.flatnonzero(compression <= -1)
    if len(below) == 0:
        raise MeasurementError(f"no 1 dB compression up to {powers[-1]:.1f} dBm")
    k = below[0]
    if k == 0:
        raise MeasurementError("compressed by 1 dB at the first level")
    return float(np.interp(-1, [compression[k], compression[k - 1]], [powers[k], powers[k - 1]]))


def main():
    args = sweep_parser("input 1 dB compression point at the output and at Y", "compression.txt").parse_args()
    path, vectors, time = read_sweep(args)
    first, hold, levels = (deck_param(DECK, name) for name in ("first", "hold", "levels"))
    ends = first + hold * np.arange(int(levels))
    if ends[-1] > time[-1] + 1e-12:
        raise MeasurementError(f"{path}: the run ends at {time[-1]:g} s, before the last level")
    emf = np.real(column(vectors, "emf", path))
    out_gain, powers = level_gains(time, np.real(column(vectors, "vout", path)), emf, ends)
    y_gain, _ = level_gains(time, np.real(column(vectors, "vy", path)), emf, ends)
    if np.ptp(np.diff(powers)) > 0.05 or abs(np.diff(powers).mean() - STEP_DB) > 0.05:
        raise MeasurementError(f"levels do not rise by {STEP_DB} dB: {np.round(powers, 2)}")
    out_compression = out_gain - out_gain[0]
    y_compression = y_gain - y_gain[0]
    p1db = one_db_point(powers, out_compression)
    print_figures({
        "p1db_dbm": p1db,
        "y_compression_db": -float(np.interp(p1db, powers, y_compression)),
        "gain_db": float(out_gain[0]),
    })


if __name__ == "__main__":
    main_guard(main)
