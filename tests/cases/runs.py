import math

import numpy as np

from . import synth

TONE = math.sqrt(8 * 100 * 1e-3 * 10 ** (-25 / 10)) / 2
A1, A3 = 5.0, -3.74
A1_GND, A3_GND = 4.1, -9.0


def two_tone_time(step=10e-12, length=600e-9):
    return synth.time_axis(step, length)


def tones(time, amplitude=TONE, frequencies=(95e6, 105e6)):
    return sum(amplitude * np.cos(2 * np.pi * f * time) for f in frequencies)


def iip3(folder):
    time = two_tone_time()
    x = tones(time)
    synth.write_wrdata(folder / "iip3.txt", "time", time, {"vout": A1 * x + A3 * x**3, "vin": x, "emf": 2 * x})
    return []


def cancel(folder):
    time = two_tone_time()
    x = tones(time)
    synth.write_wrdata(folder / "cancel.txt", "time", time, {
        "vout": A1 * x + A3 * x**3, "vin": x, "emf": 2 * x,
        "vout_gnd": A1_GND * x + A3_GND * x**3, "vin_gnd": x})
    return []


SPARAM_FREQUENCY = np.logspace(7, 10, 121)


def sparam(folder):
    frequency = SPARAM_FREQUENCY
    loaded = synth.constant_two_port(frequency, 0.05, 0.01, 2.6, 0.3)
    bare = synth.constant_two_port(frequency, 0.5, 0.1, 2.0, 0.5)
    common = synth.constant_two_port(frequency, 0.2, 0.01, 0.1, 0.2)
    synth.sparam_files(folder, frequency, loaded, bare, common)
    return []


NOISE_FREQUENCY = np.linspace(100e6, 860e6, 39)
NOISE_GROUP = ["--contrib", "contrib.raw", "--group", "bias_resistors=^x[mc][a-z]+[.]xr[2-5][pn]"]


def noise(folder):
    excess = 0.5 + 0.5 * NOISE_FREQUENCY / 1e9
    inoise = np.sqrt(excess * 4 * synth.BOLTZMANN * 290 * 100)
    synth.write_wrdata(folder / "noise.txt", "frequency", NOISE_FREQUENCY, {"inoise_spectrum": inoise})
    devices = {"xcancel.xm3p": {"idid": 3e-9}, "xmatch.xrfp": {"body thermal noise": 2e-9},
               "xcancel.xr3p": {"body thermal noise": 1e-9}}
    synth.write_raw(folder / "contrib.raw", synth.noise_summary(devices))
    return NOISE_GROUP


LOOP_FREQUENCY = np.logspace(1, 10, 181)
REACH_OFFSET = np.arange(-180, 181) * 5e-3


def two_pole_loop(frequency, gain=1000.0, pole1=1e4, pole2=2e7):
    return gain / ((1 + 1j * frequency / pole1) * (1 + 1j * frequency / pole2))


def loop(folder, gain=None, vbp5=0.62, cm_error=0.15e-3, bottom=0.12, top=1.135, vdd=1.2):
    gain = two_pole_loop(LOOP_FREQUENCY) if gain is None else gain
    synth.write_wrdata(folder / "loop.txt", "frequency", LOOP_FREQUENCY, {"t": gain})
    # past either rail the ota output still creeps on, by a tenth of what the loop asks
    wanted = vbp5 - REACH_OFFSET
    vota = np.where(wanted > top, top + 0.1 * (wanted - top), wanted)
    vota = np.where(wanted < bottom, bottom + 0.1 * (wanted - bottom), vota)
    synth.write_wrdata(folder / "reach.txt", "v-sweep", REACH_OFFSET, {"vota": vota, "error": 0.5 * (vota - wanted)})
    synth.write_wrdata(folder / "op.txt", "vdd", [vdd], {"vbp5_op": [vbp5], "cm_error": [cm_error]})
    return []


LOOP_DESIGN = 9.6e-6
STARTUP_EVENTS = ["--events", "100e-6,151e-6,190e-6", "--ends", "140e-6,180e-6,220e-6",
                  "--design", "tt=22.7e-6,ss_hot=26.1e-6", "--loop-design", f"ss_hot=12e-6,tt={LOOP_DESIGN}"]


def startup_current(time, settle=(2e-6, 3e-6), level=22.7e-6):
    """Reference current under the bench's supply and enable: it follows the slow ramp, is off from 141 to 151 us
    and from 180 to 190 us, and settles exponentially after the fast ramp and after enable rises."""
    current = level * np.clip(time / 80e-6, 0, 1)
    current[(time > 140.5e-6) & (time < 151e-6)] = 0
    current[(time > 180.2e-6) & (time < 190e-6)] = 0
    for start, time_to_band in zip((151e-6, 190e-6), settle):
        after = (time >= start) & (time <= start + 29.2e-6)
        current[after] = level * (1 - np.exp(-(time[after] - start) / (time_to_band / math.log(10))))
    return current


def startup(folder, settle=(2e-6, 3e-6), loop_settle=(1.01e-6, 2.01e-6), loop_level=LOOP_DESIGN):
    time = np.arange(11001) * 20e-9
    synth.write_wrdata(folder / "startup.txt", "time", time, {
        "iref": startup_current(time, settle), "iloop": startup_current(time, loop_settle, loop_level)})
    return list(STARTUP_EVENTS)


READY_EVENT = ["--event", "101e-9"]


def ready(folder, cm_at=599.75e-9, gain_at=899.75e-9, start=0.0, idle=3.2e-6, supply=True):
    """The ready bench's record at 0.5 ns, with the common mode 60 mV low until cm_at, the tone's gain
    20 dB low until gain_at, and the supply at 1 mA for the first 40 ns, at idle until enable and at
    5 mA after it."""
    time = start + np.arange(int(round((2e-6 - start) / 0.5e-9)) + 1) * 0.5e-9
    vin = 5e-3 * np.sin(2 * np.pi * 100e6 * time)
    columns = {"cm": np.where(time >= cm_at, 0.42, 0.36), "vout": np.where(time >= gain_at, 4.0, 0.4) * vin,
               "vin": vin}
    if supply:
        columns["idd"] = np.select([time < 40e-9, time < 100e-9], [1e-3, idle], 5e-3)
    synth.write_wrdata(folder / "ready.txt", "time", time, columns)
    return list(READY_EVENT)


NULL_FREQUENCY = np.linspace(50e6, 910e6, 87)


def null(folder, depth=0.02):
    null = depth * (1 + 1j * NULL_FREQUENCY / 400e6)
    synth.write_wrdata(folder / "null.txt", "frequency", NULL_FREQUENCY, {
        "null": null, "ratio": np.full(len(NULL_FREQUENCY), 7.0 - 1.5j)})
    return []


TONES_DECK = """\
* two tones for the test of the step reader
.param pin_dbm=-25
.param f1=95e6
.param f2=105e6
{step}
.param tstop=600n
"""


def tones_deck(folder, step=".param tstep=80p"):
    path = folder / "tones_main.spice"
    path.write_text(TONES_DECK.format(step=step))
    return path


def model_comparison(folder, iip3_offset_db, gain=5.0, model_gain=4.0, product=1e-5, excess=1.0):
    """The model bench's check, model_check and model_noise runs, with the model's IIP3 iip3_offset_db
    above the transistors' and a noise factor of 1 + excess."""
    synth.phasor_two_tone(folder / "check.txt", gain, gain, product, product)
    model_product = product * model_gain / gain * 10 ** (-iip3_offset_db / 10)
    synth.phasor_two_tone(folder / "model_check.txt", model_gain, model_gain, model_product, model_product)
    inoise = math.sqrt(excess * 4 * synth.BOLTZMANN * 290 * 100)
    synth.write_wrdata(folder / "model_noise.txt", "frequency", [100e6], {"inoise_spectrum": [inoise]})
