import numpy as np

from .spicedata import MeasurementError, column, main_guard, print_figures, read_wrdata, run_dir, scale, sweep_parser

KICKS = {"in": 1e-9, "out": 8e-9}
WINDOW = (0.05e-9, 6.9e-9)
ORDER = 12
RANK_FLOOR = 1e-6
RING_BAND = (50e6, 20e9)
AMPLITUDE_FLOOR = 0.01


def ring_poles(time, signal, order=ORDER):
    """Poles s (1/s) and initial amplitudes of a sum of damped exponentials fitted to a uniform record
    by the matrix pencil method; the record's own scale sets the amplitudes."""
    step = np.diff(time)
    if len(step) < 4 * order or np.ptp(step) > 1e-6 * step.mean():
        raise MeasurementError("the kick record is too short or not uniform")
    dt = step.mean()
    count = len(signal)
    pencil = count // 3
    hankel = np.array([signal[k:k + pencil + 1] for k in range(count - pencil)])
    _, values, vh = np.linalg.svd(hankel, full_matrices=False)
    rank = int(min(order, np.sum(values > RANK_FLOOR * values[0])))
    if rank < 1:
        raise MeasurementError("the kick left no response to fit")
    basis = vh[:rank].conj().T
    z = np.linalg.eigvals(np.linalg.pinv(basis[:-1]) @ basis[1:])
    vandermonde = np.vander(z, count, increasing=True).T
    amplitudes = np.linalg.lstsq(vandermonde, signal.astype(complex), rcond=None)[0]
    return np.log(z.astype(complex)) / dt, amplitudes


def least_damped(time, signal):
    """(damping ratio, frequency in Hz) of the least-damped ring in a record, or None where no ring
    in the band carries a visible share of the response."""
    signal = signal - signal[-1]
    peak = np.max(np.abs(signal))
    if peak <= 0:
        raise MeasurementError("the kick moved nothing")
    poles, amplitudes = ring_poles(time, signal / peak)
    rings = []
    for pole, amplitude in zip(poles, amplitudes):
        frequency = pole.imag / (2 * np.pi)
        if RING_BAND[0] <= frequency <= RING_BAND[1] and 2 * abs(amplitude) >= AMPLITUDE_FLOOR:
            rings.append((-pole.real / abs(pole), frequency))
    return min(rings) if rings else None


def termination(vectors, path):
    values = {}
    for name in ("open", "tap_h", "wire_h"):
        data = np.real(column(vectors, name, path))
        if np.ptp(data) != 0:
            raise MeasurementError(f"{path}: {name} is not constant")
        values[name] = float(data[0])
    return values


def analyse(paths):
    worst = None
    for path in paths:
        vectors = read_wrdata(path)
        time = np.real(scale(vectors))
        where = termination(vectors, path)
        for kick, start in KICKS.items():
            window = (time >= start + WINDOW[0]) & (time <= start + WINDOW[1])
            if window.sum() < 4 * ORDER:
                raise MeasurementError(f"{path}: the {kick} kick's window holds {window.sum()} samples")
            for node in ("cm_in", "cm_out"):
                ring = least_damped(time[window], np.real(column(vectors, node, path))[window])
                if ring is not None and (worst is None or ring[0] < worst[0]):
                    worst = (*ring, where, kick)
    if worst is None:
        raise MeasurementError("no ring found in any record")
    damping, frequency, where, kick = worst
    return {
        "cm_damping_min": damping,
        "cm_ring_mhz": frequency / 1e6,
        "cm_tap_open": where["open"],
        "cm_tap_nh": where["tap_h"],
        "cm_wire_nh": where["wire_h"],
        "cm_kick_at_output": 1.0 if kick == "out" else 0.0,
    }


def main():
    parser = sweep_parser("least-damped common-mode ring after current kicks", "kick_*.txt")
    parser.add_argument("--runs", type=int, required=True)
    args = parser.parse_args()
    paths = sorted(run_dir().glob(args.file))
    if len(paths) != args.runs:
        raise MeasurementError(f"{len(paths)} kick records, the deck writes {args.runs}")
    print_figures({**analyse(paths), "cm_kick_runs": float(len(paths))})


if __name__ == "__main__":
    main_guard(main)
