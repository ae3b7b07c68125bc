import numpy as np
import skrf

from .bands import at, band_min, in_band
from .spicedata import (MeasurementError, column, env_float, main_guard, print_figures, read_sweep, read_sweep_file,
                         read_wrdata, run_dir, scale, sweep_parser)

PORT_Z0 = 50.0
DIFF_Z0 = 2 * PORT_Z0
BAND = (50e6, 860e6)
STABILITY_BAND = (10e6, 10e9)


def four_port(vectors, first, path):
    """S matrix of ports first..first+3, in the order inp, inn, outp, outn."""
    ports = range(first, first + 4)
    count = len(scale(vectors))
    s = np.zeros((count, 4, 4), dtype=complex)
    for row, i in enumerate(ports):
        for col, j in enumerate(ports):
            s[:, row, col] = column(vectors, f"s_{i}_{j}", path)
    return s


def mixed_mode(frequency, s):
    """skrf pairs ports 0 with 1 and 2 with 3, giving d0, d1, c0, c1."""
    network = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=s, z0=PORT_Z0)
    network.se2gmm(p=2)
    differential = skrf.Network(frequency=network.frequency, s=network.s[:, :2, :2], z0=network.z0[:, :2])
    common = skrf.Network(frequency=network.frequency, s=network.s[:, 2:, 2:], z0=network.z0[:, 2:])
    return differential, common


def loaded_figures(differential):
    """Gain, S11 and the capacitance of each input pin, with the load already on the output."""
    z = differential.z
    gain = z[:, 1, 0] / z[:, 0, 0]
    s11 = (z[:, 0, 0] - DIFF_Z0) / (z[:, 0, 0] + DIFF_Z0)
    omega = 2 * np.pi * differential.frequency.f
    pin_capacitance = 2 * np.imag(1 / z[:, 0, 0]) / omega
    return 20 * np.log10(np.abs(gain)), 20 * np.log10(np.abs(s11)), pin_capacitance


def check_output_dc(vectors, ratio, vdd, path):
    target = ratio * vdd
    for first, second in (("outp_dc", "outn_dc"), ("outp_u_dc", "outn_u_dc")):
        common = 0.5 * (column(vectors, first, path)[0] + column(vectors, second, path)[0])
        if abs(common - target) > 0.1:
            raise MeasurementError(f"output common mode {common:.3f} V, expected {target:.3f} V within 0.1 V")


def check_op_file(name, ratio):
    path = run_dir() / name
    check_output_dc(read_wrdata(path), ratio, env_float("SIGNOFF_VDD"), path)


def main_path(name):
    """Gain and S11 of the loaded lna on ports 1 to 4, and K of the bare one on ports 5 to 8."""
    path, vectors, frequency = read_sweep_file(name)
    gain_db, s11_db, _ = loaded_figures(mixed_mode(frequency, four_port(vectors, 1, path))[0])
    unloaded, _ = mixed_mode(frequency, four_port(vectors, 5, path))
    k_min, k_min_frequency = band_min(frequency, unloaded.stability, *STABILITY_BAND)
    return frequency, gain_db, s11_db, k_min, k_min_frequency


def main():
    parser = sweep_parser("gain, S11 and stability from a two-circuit .sp run", "sp.txt")
    parser.add_argument("--op", default="op.txt")
    parser.add_argument("--vcm-ratio", type=float, default=0.35)
    args = parser.parse_args()

    op_path = run_dir() / args.op
    check_output_dc(read_wrdata(op_path), args.vcm_ratio, env_float("SIGNOFF_VDD"), op_path)

    path, vectors, frequency = read_sweep(args)

    loaded, _ = mixed_mode(frequency, four_port(vectors, 1, path))
    gain_db, s11_db, pin_capacitance = loaded_figures(loaded)

    unloaded, common = mixed_mode(frequency, four_port(vectors, 5, path))
    k_min, k_min_frequency = band_min(frequency, unloaded.stability, *STABILITY_BAND)
    k_common = common.stability

    print_figures({
        "gain_min_db": float(in_band(frequency, gain_db, *BAND).min()),
        "gain_db_100mhz": at(frequency, gain_db, 100e6),
        "s11_max_db": float(in_band(frequency, s11_db, *BAND).max()),
        "cx_pf_860mhz": at(frequency, pin_capacitance, 860e6) * 1e12,
        "k_min": k_min,
        "k_min_mhz": k_min_frequency / 1e6,
        "k_cm_min": float(in_band(frequency, k_common, *STABILITY_BAND).min()),
    })


if __name__ == "__main__":
    main_guard(main)
