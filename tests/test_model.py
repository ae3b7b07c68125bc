"""The model bench's fit (rigtune.model) on records of known a1, a3, resistances and noise, and the
Verilog-A model's own equations in ngspice."""
import math
import shutil
import subprocess

import numpy as np
import pytest

from cases import synth
from cases.tools import fake_tool
from conftest import ROOT
from rigtune import model
from rigtune.spicedata import MeasurementError, read_wrdata

A1 = -6.9
RIN = 109.0
ROUT = 98.0
LOAD = 1000.0 / (1 + 2j * math.pi * 100e6 * 1000.0 * 0.5e-12)   # the stand-in at 100 MHz


def cubic_record(path, a1, a3, amplitude, a5=0.0, delay=0.3e-9, drift=0.0):
    """97 and 103 MHz on the pins; the output is the cubic (and a fifth order) of the pins delayed
    by delay through the output divider. drift adds a product that decays from the start."""
    time = synth.time_axis(step=100e-12, length=model.RAMP + model.FIT_PERIOD + model.FIT_SHIFT)
    tones = lambda t: sum(amplitude * np.cos(2 * np.pi * f * t) for f in model.FIT_TONES)
    x, late = tones(time), tones(time - delay)
    divider = abs(LOAD / (LOAD + ROUT))
    vout = divider * (a1 * late + a3 * late**3 + a5 * late**5)
    vout += drift * np.exp(-time / 400e-9) * np.cos(2 * np.pi * 91e6 * time)
    emf = x * (RIN + 100) / RIN
    synth.write_wrdata(path, "time", time, {"vout": vout, "vin": x, "emf": emf})


def fit_files(folder, a3, a5=0.0, load_share=0.012, inoise=1.0e-9):
    gain_open = A1 * np.exp(-0.2j)
    synth.write_wrdata(folder / "ac.txt", "frequency", [100e6], {
        "gain": [gain_open * LOAD / (LOAD + ROUT)], "zin": [RIN - 7j], "gain_open": [gain_open], "zout": [ROUT - 4j]})
    synth.write_wrdata(folder / "op.txt", "vcm_in", [0.508], {"vcm_out": [0.422]})
    synth.write_wrdata(folder / "noise.txt", "frequency", [100e6], {"inoise_spectrum": [inoise], "onoise_spectrum": [7e-9]})
    total = 7e-9
    synth.write_raw(folder / "noise.raw", [
        ("frequency", [100e6]), ("inoise_spectrum", [inoise]), ("onoise_spectrum", [total]),
        ("onoise_n.xdut.xmatch.xm1p.nsg13_lv_nmos", [total * math.sqrt(1 - load_share)]),
        ("onoise_n.xload.xrl.nrppd", [total * math.sqrt(load_share)])])
    cubic_record(folder / "fit_low.txt", A1, a3, 0.0063, a5=a5)
    cubic_record(folder / "fit_high.txt", A1, a3, 0.0126, a5=a5)


@pytest.mark.parametrize("a3", [-6.9, 6.9, -25.0])
def test_cubic_fit_recovers_a3_with_its_sign(tmp_path, a3):
    cubic_record(tmp_path / "r.txt", A1, a3, 0.0063)
    result = model.cubic_fit(read_wrdata(tmp_path / "r.txt"), A1, model.FIT_TONES, model.FIT_PERIOD,
                             model.FIT_SHIFT, "r.txt")
    assert result["a3"] == pytest.approx(a3, rel=0.01)
    assert abs(result["phase_deg"]) < 5 or abs(abs(result["phase_deg"]) - 180) < 5


def test_cubic_fit_refuses_an_unsettled_record(tmp_path):
    cubic_record(tmp_path / "r.txt", A1, -6.9, 0.0063, drift=2e-5)
    with pytest.raises(MeasurementError, match="has not settled"):
        model.cubic_fit(read_wrdata(tmp_path / "r.txt"), A1, model.FIT_TONES, model.FIT_PERIOD, model.FIT_SHIFT, "r.txt")


def test_fit_gives_the_parameters(tmp_path):
    fit_files(tmp_path, a3=-6.9)
    parameters, figures = model.fit(tmp_path, 100e6)
    assert parameters["a1"] == pytest.approx(A1, rel=1e-6)
    assert parameters["a3"] == pytest.approx(-6.9, rel=0.01)
    assert parameters["rin"] == pytest.approx(RIN)
    assert parameters["rout"] == pytest.approx(ROUT)
    assert parameters["in_noise"] == pytest.approx(1e-9 * math.sqrt(1 - 0.012) / 100, rel=1e-6)
    assert parameters["vcm_in"] == pytest.approx(0.508)
    assert figures["fit_slope"] == pytest.approx(3.0, abs=0.01)


def test_fit_refuses_a_slope_off_three(tmp_path):
    # a fifth order that rivals the third at the upper level
    fit_files(tmp_path, a3=-1.0, a5=4000.0)
    with pytest.raises(MeasurementError, match="dB per dB"):
        model.fit(tmp_path, 100e6)


def test_fit_needs_the_load_in_the_noise_summary(tmp_path):
    fit_files(tmp_path, a3=-6.9, load_share=0.0)
    with pytest.raises(MeasurementError, match="stand-in"):
        model.fit(tmp_path, 100e6)


def test_fit_refuses_a_garbled_ac_file(tmp_path):
    fit_files(tmp_path, a3=-6.9)
    text = (tmp_path / "ac.txt").read_text().splitlines()
    (tmp_path / "ac.txt").write_text(text[0] + "\n" + text[1].replace("e", "x", 1) + "\n")
    with pytest.raises(MeasurementError, match="not a number"):
        model.fit(tmp_path, 100e6)


def test_model_card_names_its_corner():
    card = model.model_card({"a1": -6.9, "a3": 1.5}, "ss_cold")
    assert "corner ss_cold" in card.splitlines()[0]
    assert card.splitlines()[1] == ".model rigtune_lna_fit rigtune_lna a1=-6.9 a3=1.5"


def test_a_failing_simulation_fails_the_bench(tmp_path, monkeypatch):
    fake_tool(tmp_path, monkeypatch, "ngspice", "doAnalyses: TRAN: Timestep too small", 1)
    (tmp_path / "deck.sp").write_text("* deck\n.end\n")
    with pytest.raises(MeasurementError, match="exited with 1"):
        model.run_ngspice(tmp_path, "deck")


def test_an_error_line_fails_the_bench_at_exit_zero(tmp_path, monkeypatch):
    fake_tool(tmp_path, monkeypatch, "ngspice", "Error: no such vector vout", 0)
    (tmp_path / "deck.sp").write_text("* deck\n.end\n")
    with pytest.raises(MeasurementError, match="no such vector"):
        model.run_ngspice(tmp_path, "deck")


MODEL_DECK = """\
rigtune_lna equations
.model lna rigtune_lna a1=-6 a3=2.5 rin=110 rout=95 in_noise=10p vcm_in=0.5 vcm_out=0.42
nlna inp inn outp outn 0 lna
vd d 0 dc 0
bp inp 0 v = 0.5 + v(d) / 2
bn inn 0 v = 0.5 - v(d) / 2
.options reltol=1e-9 vntol=1e-12 abstol=1e-15
.control
pre_osdi {osdi}
set wr_singlescale
set wr_vecnames
dc vd -0.2 0.2 0.05
let vout = v(outp) - v(outn)
let iin = -i(bp)
wrdata dc.txt vout iin
.endc
.end
"""


@pytest.mark.skipif(shutil.which("openvaf") is None or shutil.which("ngspice") is None,
                    reason="needs openvaf and ngspice")
def test_verilog_a_model_is_its_equations(tmp_path):
    osdi = tmp_path / "rigtune_lna.osdi"
    subprocess.run(["openvaf", str(ROOT / "model" / "rigtune_lna.va"), "-o", str(osdi)], check=True,
                   capture_output=True)
    (tmp_path / "t.sp").write_text(MODEL_DECK.format(osdi=osdi))
    subprocess.run(["ngspice", "-b", "t.sp"], cwd=tmp_path, check=True, capture_output=True)
    data = read_wrdata(tmp_path / "dc.txt")
    v = np.real(data[next(iter(data))])
    # open output: a1 v + a3 v^3; input: v / rin, the common-mode halves carrying none of it
    assert np.allclose(np.real(data["vout"]), -6 * v + 2.5 * v**3, atol=1e-9)
    assert np.allclose(np.real(data["iin"]), v / 110, atol=1e-12)
