import numpy as np
import skrf

BOLTZMANN = 1.380649e-23


def write_wrdata(path, scale_name, scale, columns):
    names = [scale_name]
    data = [np.real(scale)]
    for name, values in columns.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            data += [values.real, values.imag]
        else:
            names.append(name)
            data.append(values)
    table = np.column_stack(data)
    with open(path, "w") as handle:
        handle.write(" " + " ".join(f"{name:<15}" for name in names) + "\n")
        np.savetxt(handle, table, fmt="% .10e", delimiter="  ")


def time_axis(step=50e-12, length=400e-9):
    count = int(round(length / step))
    return np.arange(count + 1) * step


def cubic_two_tone(path, a1, a3, amplitude, tones=(95e6, 105e6)):
    """Pins see amplitude per tone, the emf is twice that (matched input), vout = a1 x + a3 x^3."""
    time = time_axis()
    x = sum(amplitude * np.cos(2 * np.pi * f * time) for f in tones)
    write_wrdata(path, "time", time, {"vout": a1 * x + a3 * x**3, "vin": x, "emf": 2 * x})


def phasor_two_tone(path, gain_low, gain_high, im3_low, im3_high, amplitude=0.025, extra=None):
    """Output built from given tone gains and IM3 amplitudes (volts) at 85 and 115 MHz."""
    time = time_axis()
    tone = lambda f: np.cos(2 * np.pi * f * time)
    vin = amplitude * (tone(95e6) + tone(105e6))
    vout = (gain_low * amplitude * tone(95e6) + gain_high * amplitude * tone(105e6)
            + im3_low * tone(85e6) + im3_high * tone(115e6))
    columns = {"vout": vout, "vin": vin, "emf": 2 * vin}
    if extra:
        columns.update(extra(time, tone))
    write_wrdata(path, "time", time, columns)


def differential_four_port(frequency, s_dd, s_cc):
    """Single-ended inp, inn, outp, outn network whose modes are s_dd and s_cc, with no mode conversion."""
    count = len(frequency)
    mixed = np.zeros((count, 4, 4), dtype=complex)
    mixed[:, :2, :2] = s_dd
    mixed[:, 2:, 2:] = s_cc
    z0 = np.tile([100.0, 100.0, 25.0, 25.0], (count, 1))
    network = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=mixed, z0=z0)
    network.gmm2se(p=2, z0_se=50.0)
    return network.s


def single_ended_files(folder, frequency, loaded, bare, vcm=0.42):
    """sp.txt and op.txt of the sparam bench from single-ended inp, inn, outp, outn S matrices."""
    columns = {}
    for first, s in ((1, loaded), (5, bare)):
        for i in range(4):
            for j in range(4):
                columns[f"s_{first + i}_{first + j}"] = s[:, i, j]
    write_wrdata(folder / "sp.txt", "frequency", frequency, columns)
    write_wrdata(folder / "op.txt", "vdd", [1.2], {
        "outp_dc": [vcm], "outn_dc": [vcm], "outp_u_dc": [vcm], "outn_u_dc": [vcm]})


def sparam_files(folder, frequency, loaded_dd, bare_dd, common_dd, vcm=0.42):
    single_ended_files(folder, frequency, differential_four_port(frequency, loaded_dd, common_dd),
                       differential_four_port(frequency, bare_dd, common_dd), vcm)


def constant_two_port(frequency, s11, s12, s21, s22):
    s = np.zeros((len(frequency), 2, 2), dtype=complex)
    s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1] = s11, s12, s21, s22
    return s


def rollet_k(s11, s12, s21, s22):
    delta = s11 * s22 - s12 * s21
    return (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2) / (2 * abs(s12 * s21))


def write_raw(path, pairs, plotname="Noise Spectral Density Curves"):
    """ngspice ASCII raw file of real vectors, in the given order, duplicates kept."""
    points = len(pairs[0][1])
    with open(path, "w") as handle:
        handle.write(f"Title: synthetic\nDate: none\nPlotname: {plotname}\nFlags: real\n")
        handle.write(f"No. Variables: {len(pairs)}\nNo. Points: {points}\nVariables:\n")
        for index, (name, _) in enumerate(pairs):
            handle.write(f"\t{index}\t{name}\tvoltage-density\n")
        handle.write("Values:\n")
        for point in range(points):
            for index, (_, values) in enumerate(pairs):
                prefix = f" {point}" if index == 0 else ""
                handle.write(f"{prefix}\t{values[point]:.12e}\n")


def noise_summary(devices, frequency=100e6):
    """Summary pairs for devices given as {path: {source: volts per root hertz}}; each device's
    total comes first, under the model name, as ngspice writes it."""
    pairs = [("frequency", [frequency]), ("inoise_spectrum", [1e-9])]
    for device, sources in devices.items():
        model = "nr1" if ".xr" in device else "nsg13_lv_nmos"
        total = sum(value**2 for value in sources.values()) ** 0.5
        pairs.append((f"onoise_n.xdut.{device}.{model}", [total]))
        for source, value in sources.items():
            pairs.append((f"onoise_n.xdut.{device}.{model}_{source}", [value]))
    return pairs


def product_record(path, a1, products, amplitude, tones=(97e6, 103e6), length=1.4e-6, source_ratio=2.0):
    """Tones of amplitude on the pins, a1 times them at the output and the given IM3 amplitudes (volts,
    signed) at 2 f1 - f2 and 2 f2 - f1, with no other distortion."""
    time = time_axis(step=100e-12, length=length)
    low, high = tones
    x = sum(amplitude * np.cos(2 * np.pi * f * time) for f in tones)
    vout = a1 * x + products[0] * np.cos(2 * np.pi * (2 * low - high) * time) \
        + products[1] * np.cos(2 * np.pi * (2 * high - low) * time)
    write_wrdata(path, "time", time, {"vout": vout, "vin": x, "emf": source_ratio * x})
