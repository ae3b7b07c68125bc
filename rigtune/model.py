import argparse
import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from .noise import device_noise, noise_factor
from .spicedata import (MeasurementError, column, complex_column, deck_param, env_float, main_guard, print_figures,
                        read_raw, read_wrdata, run_dir, scale)
from .twotone import TONES_DECK, analyse, deck_step, last_periods, phasors

FIT_HZ = 100e6
SOURCE_OHMS = 100.0
RAMP = 200e-9

# the fit's tones repeat every 1 us; the settling test compares the whole period that ends the
# record with the one that ends 200 ns earlier
FIT_TONES = (97e6, 103e6)
FIT_PERIOD = 1e-6
FIT_SHIFT = 200e-9
# at ff_hot the cancelling pair runs at its lowest current and its gates settle more slowly
FIT_SETTLE = 400e-9
FIT_DBM = -31.0
SLOPE_DBM = -25.0
SLOPE_BOUND = 0.5          # dB per dB either side of 3

CHECK_TONES = (95e6, 105e6)
CHECK_PERIOD = 200e-9
CHECK_DBM = -25.0

DUT = "xdut inp inn outp outn ltp ltn en lg lten trim2 trim1 trim0 vdd 0 rigtune"
MODEL_DUT = "nlna inp inn outp outn 0 lna"
LG_LOW = "vlg lg 0 0"

TWO_TONE = """\
rigtune model bench: {what} (written by rigtune.model)
{includes}
.param pin_dbm={dbm}
.param f1={f1:g}
.param f2={f2:g}
.param tstep={step:g}
.param tstop={stop:g}
.include {root}/benches/tones.spice
{model}
xsource emf inp inn diff_source
{dut}
xload outp outn 0 mixer_load

.options method=gear reltol=1e-5 abstol=1e-13 vntol=1e-8

.control
{osdi}
save v(outp) v(outn) v(inp) v(inn) v(emf)
tran $&tstep $&tstop 0 $&tstep
linearize v(outp) v(outn) v(inp) v(inn) v(emf)
let vout = v(outp) - v(outn)
let vin = v(inp) - v(inn)
let emf = v(emf)
set wr_singlescale
set wr_vecnames
wrdata {name}.txt vout vin emf
.endc
.end
"""

AC = """\
rigtune model bench: operating point and small-signal figures at 100 MHz (written by rigtune.model)
{includes}
vemf emf 0 dc 0 ac 1
* loaded by the mixer stand-in: gain and input impedance
xsrc1 emf inp1 inn1 diff_source
xdut1 inp1 inn1 outp1 outn1 ltp1 ltn1 en lg lten trim2 trim1 trim0 vdd 0 rigtune
xload1 outp1 outn1 0 mixer_load
* output open: a1
xsrc2 emf inp2 inn2 diff_source
xdut2 inp2 inn2 outp2 outn2 ltp2 ltn2 en lg lten trim2 trim1 trim0 vdd 0 rigtune
* source at rest, 1 A into outp3 and out of outn3: output impedance
xsrc3 0 inp3 inn3 diff_source
xdut3 inp3 inn3 outp3 outn3 ltp3 ltn3 en lg lten trim2 trim1 trim0 vdd 0 rigtune
itest outn3 outp3 dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames
op
let vcm_in = (v(inp1) + v(inn1)) / 2
let vcm_out = (v(outp1) + v(outn1)) / 2
wrdata op.txt vcm_in vcm_out
ac lin 1 {hz:g} {hz:g}
let vin = v(inp1) - v(inn1)
let iin = (v(xsrc1.ep) - v(xsrc1.sp) - v(xsrc1.en) + v(xsrc1.sn)) / 100
let gain = (v(outp1) - v(outn1)) / vin
let zin = vin / iin
let gain_open = (v(outp2) - v(outn2)) / (v(inp2) - v(inn2))
let zout = v(outp3) - v(outn3)
wrdata ac.txt gain zin gain_open zout
.endc
.end
"""

NOISE = """\
rigtune model bench: noise at 100 MHz, {what} (written by rigtune.model)
{includes}
{model}
vemf emf 0 dc 0 ac 1
xsource emf inp inn diff_source
{dut}
xload outp outn 0 mixer_load

.control
{osdi}
set wr_singlescale
set wr_vecnames
* one point with a summary: the spectrum and each device's share in noise1
noise v(outp,outn) vemf lin 1 {hz:g} {hz:g} 1
setplot noise1
wrdata {name}.txt inoise_spectrum onoise_spectrum
set filetype=ascii
write {name}.raw
.endc
.end
"""


def supply(root, lg_high):
    """The benches' supply, with lg raised for the low-gain fit."""
    path = root / "benches" / "supply.spice"
    if not lg_high:
        return f".include {path}"
    text = path.read_text()
    if text.count(LG_LOW) != 1:
        raise MeasurementError(f"{path}: no single line {LG_LOW!r} to raise")
    return text.replace(LG_LOW, "vlg lg 0 {vdd}")


def includes(root, header, netlist=None, lg_high=False):
    lines = [f".include {header}"]
    if netlist:
        lines.append(f".include {netlist}")
        lines.append(f".include {root}/spice/rigtune.spice")
    lines += [f".include {root}/benches/mixer_load.spice", f".include {root}/benches/source.spice",
              supply(root, lg_high)]
    return "\n".join(lines)


def run_ngspice(folder, name):
    """Run folder/name.sp with ngspice; fails on an exit status, an error line or a time-out."""
    log = folder / f"{name}.log"
    start = time.time()
    with open(log, "w") as out:
        try:
            status = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=out,
                                    stderr=subprocess.STDOUT, timeout=3600).returncode
        except subprocess.TimeoutExpired:
            raise MeasurementError(f"{name}.sp: ngspice ran over an hour") from None
    if status != 0:
        raise MeasurementError(f"{name}.sp: ngspice exited with {status}; see {log}")
    for line in log.read_text(errors="replace").splitlines():
        if re.match(r"\s*(error|fatal)\b", line, re.IGNORECASE):
            raise MeasurementError(f"{name}.sp: {line.strip()}")
    return time.time() - start


def run_all(folder, names, jobs):
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {name: pool.submit(run_ngspice, folder, name) for name in names}
        errors = []
        for name, future in futures.items():
            try:
                print(f"{name}.sp: {future.result():.0f} s", file=sys.stderr)
            except MeasurementError as error:
                errors.append(str(error))
    if errors:
        raise MeasurementError("; ".join(errors))


def cubic_fit(vectors, a1, tones, period, shift, path):
    """a3 from a two-tone record: the worse third-order product against its own tone.

    For v = A1 cos w1 t + A2 cos w2 t, a1 v + a3 v^3 gives 3/4 a3 A1^2 A2 at 2 w1 - w2 and a1 A1 at
    w1, so the product over its tone is 3/4 (a3 / a1) A1 A2 on either side, whatever the linear
    network behind the output does to both. The sign of a3 / a1 is that of the real part of
    Y3 / (Y1^2 conj Y2), in which a common delay cancels.
    """
    figures = analyse(vectors, tones=tones, period=period, shift=shift, path=path)
    windows, count = last_periods(scale(vectors), period, shift=shift)
    window = windows[-1]
    low, high = sorted(tones)
    products = (2 * low - high, 2 * high - low)
    pins = phasors(np.real(column(vectors, "vin", path))[window], count, period, (low, high))
    out = phasors(np.real(column(vectors, "vout", path))[window], count, period, (low, high) + products)
    ratios = (abs(out[2] / out[0]), abs(out[3] / out[1]))
    worse = int(np.argmax(ratios))
    magnitude = 4.0 / 3.0 * abs(a1) * ratios[worse] / (abs(pins[0]) * abs(pins[1]))
    rotation = out[2] / (out[0] ** 2 * np.conj(out[1]))
    sign = 1.0 if np.real(rotation) >= 0 else -1.0
    return {
        "a3": math.copysign(magnitude, sign * a1),
        "product_dbv": float(20 * np.log10(abs(out[2 + worse]))),
        "side": worse,
        "phase_deg": float(np.degrees(np.angle(rotation))),
        "iip3_dbm": figures["iip3_dbm"],
        "pin_dbm": figures["pin_dbm"],
    }


def product_dbv(vectors, side, tones, period, shift, path):
    windows, count = last_periods(scale(vectors), period, shift=shift)
    low, high = sorted(tones)
    product = (2 * low - high, 2 * high - low)[side]
    out = phasors(np.real(column(vectors, "vout", path))[windows[-1]], count, period, (product,))
    return float(20 * np.log10(abs(out[0])))


def point(path, name):
    vectors = read_wrdata(path)
    values = column(vectors, name, path)
    if len(values) != 1:
        raise MeasurementError(f"{path}: {name} has {len(values)} points, not one")
    return values[0]


def fit(folder, hz, slope_bound=SLOPE_BOUND):
    """The model's parameters and the fit's own figures from the transistor runs in folder."""
    ac_path = folder / "ac.txt"
    ac = read_wrdata(ac_path)
    frequency = np.real(scale(ac))
    if len(frequency) != 1 or abs(frequency[0] - hz) > 1e-6 * hz:
        raise MeasurementError(f"{ac_path}: expected one point at {hz:g} Hz")
    gain = complex_column(ac, "gain", ac_path)[0]
    zin = complex_column(ac, "zin", ac_path)[0]
    gain_open = complex_column(ac, "gain_open", ac_path)[0]
    zout = complex_column(ac, "zout", ac_path)[0]
    a1 = math.copysign(abs(gain_open), np.real(gain_open))
    rin, rout = float(np.real(zin)), float(np.real(zout))
    if not 10 < rin < 10e3:
        raise MeasurementError(f"input resistance {rin:.4g} ohm is not an amplifier's")
    if not 1 < rout < 100e3:
        raise MeasurementError(f"output resistance {rout:.4g} ohm is not an amplifier's")
    if abs(gain_open) < 1:
        raise MeasurementError(f"open-output gain {abs(gain_open):.3g} is under 1")

    op_path = folder / "op.txt"
    vcm_in = float(np.real(point(op_path, "vcm_in")))
    vcm_out = float(np.real(point(op_path, "vcm_out")))

    # the model's own load makes the mixer stand-in's noise again, so the current leaves it out;
    # a current i across the pins moves them as an emf of i R_S would
    inoise = float(np.real(point(folder / "noise.txt", "inoise_spectrum")))
    powers = device_noise(read_raw(folder / "noise.raw"))
    load_share = sum(power for label, power in powers.items() if label.startswith("xload.")) / sum(powers.values())
    if not 0 < load_share < 0.5:
        raise MeasurementError(f"the mixer stand-in makes {load_share:.3g} of the output noise; its devices were not found")
    in_noise = inoise * math.sqrt(1 - load_share) / SOURCE_OHMS

    low_path, high_path = folder / "fit_low.txt", folder / "fit_high.txt"
    low = cubic_fit(read_wrdata(low_path), a1, FIT_TONES, FIT_PERIOD, FIT_SHIFT, low_path)
    high_vectors = read_wrdata(high_path)
    high = analyse(high_vectors, tones=FIT_TONES, period=FIT_PERIOD, shift=FIT_SHIFT, path=high_path)
    high_product = product_dbv(high_vectors, low["side"], FIT_TONES, FIT_PERIOD, FIT_SHIFT, high_path)
    slope = (high_product - low["product_dbv"]) / (high["pin_dbm"] - low["pin_dbm"])
    if abs(slope - 3) > slope_bound:
        raise MeasurementError(f"the product moves {slope:.2f} dB per dB from {low['pin_dbm']:.1f} to "
                               f"{high['pin_dbm']:.1f} dBm, not 3 within {slope_bound}: a3 does not rule at the fit's level")
    parameters = {"a1": a1, "a3": low["a3"], "rin": rin, "rout": rout, "in_noise": in_noise,
                  "vcm_in": vcm_in, "vcm_out": vcm_out}
    figures = {
        "gain_fit_db": float(20 * np.log10(abs(gain))),
        "zin_imag_ohm": float(np.imag(zin)),
        "zout_imag_ohm": float(np.imag(zout)),
        "nf_fit_db": float(10 * np.log10(noise_factor(inoise))),
        "load_noise_share": load_share,
        "fit_iip3_dbm": low["iip3_dbm"],
        "fit_iip3_high_dbm": high["iip3_dbm"],
        "fit_slope": slope,
        "a3_phase_deg": low["phase_deg"],
    }
    return parameters, figures


def compare(folder):
    """The model's IIP3, gain and NF beside the transistors' at 95 and 105 MHz, from the runs in folder."""
    check_path, model_path = folder / "check.txt", folder / "model_check.txt"
    transistor = analyse(read_wrdata(check_path), tones=CHECK_TONES, period=CHECK_PERIOD, path=check_path)
    model = analyse(read_wrdata(model_path), tones=CHECK_TONES, period=CHECK_PERIOD, path=model_path)
    model_inoise = float(np.real(point(folder / "model_noise.txt", "inoise_spectrum")))
    return {
        "iip3_transistor_dbm": transistor["iip3_dbm"],
        "iip3_model_dbm": model["iip3_dbm"],
        "gain_transistor_db": transistor["gain_db"],
        "gain_model_db": model["gain_db"],
        "nf_model_db": float(10 * np.log10(noise_factor(model_inoise))),
        "iip3_error_db": abs(model["iip3_dbm"] - transistor["iip3_dbm"]),
    }


def model_card(parameters, corner):
    values = " ".join(f"{name}={value:.6g}" for name, value in parameters.items())
    return (f"* rigtune_lna fitted at corner {corner} by the model bench (rigtune.model); generated, do not edit\n"
            f".model rigtune_lna_fit rigtune_lna {values}\n")


def compile_model(root, folder):
    target = folder / "rigtune_lna.osdi"
    log = folder / "openvaf.log"
    with open(log, "w") as out:
        status = subprocess.run(["openvaf", str(root / "model" / "rigtune_lna.va"), "-o", str(target)],
                                stdout=out, stderr=subprocess.STDOUT).returncode
    if status != 0 or not target.is_file():
        raise MeasurementError(f"openvaf exited with {status}; see {log}")
    return target


def write(folder, name, text):
    (folder / f"{name}.sp").write_text(text)


def main():
    parser = argparse.ArgumentParser(description="fit rigtune_lna at this corner and compare its IIP3")
    parser.add_argument("--jobs", type=int, default=3, help="ngspice runs at once, one thread each")
    parser.add_argument("--lg", choices=("low", "high"), default=os.environ.get("RIGTUNE_LG", "low"),
                        help="state of lg in every deck (default from RIGTUNE_LG, else low)")
    parser.add_argument("--fit-dbm", default=os.environ.get("RIGTUNE_FIT_DBM", f"{FIT_DBM:g},{SLOPE_DBM:g}"),
                        help="levels a tone of the a3 fit and of its slope check (default from RIGTUNE_FIT_DBM)")
    args = parser.parse_args()
    lg_high = args.lg == "high"
    try:
        fit_dbm, slope_dbm = (float(level) for level in args.fit_dbm.split(","))
    except ValueError:
        raise MeasurementError(f"--fit-dbm wants two levels, got {args.fit_dbm!r}") from None

    root = Path.cwd().resolve()
    folder = run_dir().resolve()
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise MeasurementError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set (run by signoff)")
    env_float("SIGNOFF_VDD")
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    transistors = includes(root, header, netlist, lg_high)
    step = deck_step()

    def two_tone(what, dbm, tones, stop, dut=DUT, model="", osdi="", name=""):
        return TWO_TONE.format(what=what, includes=includes(root, header, lg_high=lg_high) if model else transistors,
                               dbm=dbm, f1=tones[0], f2=tones[1], step=step, stop=stop, root=root,
                               model=model, dut=dut, osdi=osdi, name=name)

    fit_stop = RAMP + FIT_SETTLE + FIT_PERIOD + FIT_SHIFT
    check_stop = deck_param(TONES_DECK, "tstop")
    write(folder, "fit_low", two_tone(f"a3 from 97 and 103 MHz at {fit_dbm:g} dBm", fit_dbm, FIT_TONES, fit_stop,
                                      name="fit_low"))
    write(folder, "fit_high", two_tone(f"slope at {slope_dbm:g} dBm", slope_dbm, FIT_TONES, fit_stop, name="fit_high"))
    write(folder, "check", two_tone("95 and 105 MHz on the transistors", CHECK_DBM, CHECK_TONES, check_stop, name="check"))
    write(folder, "ac", AC.format(includes=transistors, hz=FIT_HZ))
    write(folder, "noise", NOISE.format(what="transistors", includes=transistors, model="", dut=DUT, osdi="",
                                        hz=FIT_HZ, name="noise"))
    # the long runs first
    run_all(folder, ["fit_low", "fit_high", "check", "ac", "noise"], args.jobs)

    parameters, figures = fit(folder, FIT_HZ)
    (folder / "rigtune_lna.params").write_text(model_card(parameters, corner))

    osdi = compile_model(root, folder)
    card = model_card(parameters, corner).replace("rigtune_lna_fit", "lna")
    pre = f"pre_osdi {osdi}"
    write(folder, "model_check", two_tone("95 and 105 MHz on the model", CHECK_DBM, CHECK_TONES, check_stop,
                                          dut=MODEL_DUT, model=card, osdi=pre, name="model_check"))
    write(folder, "model_noise", NOISE.format(what="model", includes=includes(root, header, lg_high=lg_high), model=card,
                                              dut=MODEL_DUT, osdi=pre, hz=FIT_HZ, name="model_noise"))
    run_all(folder, ["model_check", "model_noise"], args.jobs)

    print_figures({
        "a1": parameters["a1"],
        "a3": parameters["a3"],
        "rin_ohm": parameters["rin"],
        "rout_ohm": parameters["rout"],
        "in_noise_pa": parameters["in_noise"] * 1e12,
        "vcm_in_v": parameters["vcm_in"],
        "vcm_out_v": parameters["vcm_out"],
        **figures,
        **compare(folder),
    })


if __name__ == "__main__":
    main_guard(main)
