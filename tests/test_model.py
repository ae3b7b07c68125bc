"""The model bench's fit (rigtune.model) on records of known a1, a3, resistances and noise, and the
Verilog-A model's own equations in ngspice."""
import math
import shutil
import subprocess

import numpy as np
import pytest

from cases import runs, synth
from cases.tools import fake_tool
from conftest import ROOT
from rigtune import model, twotone
from rigtune.spicedata import MeasurementError, read_wrdata
from rigtune.twotone import deck_step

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
    # pytest's default absolute tolerance of 1e-12 would pass anything within 10% of a current near 1e-11 A
    assert parameters["in_noise"] == pytest.approx(1e-9 * math.sqrt(1 - 0.012) / 100, rel=1e-6, abs=0)
    assert parameters["vcm_in"] == pytest.approx(0.508)
    assert figures["fit_slope"] == pytest.approx(3.0, abs=0.01)


def test_fit_refuses_a_slope_off_three(tmp_path):
    # a fifth order that rivals the third at the upper level
    fit_files(tmp_path, a3=-1.0, a5=4000.0)
    with pytest.raises(MeasurementError, match="dB per dB"):
        model.fit(tmp_path, 100e6)


@pytest.mark.parametrize("ratio_high, passes", [(1.0, False), (-0.5, False), (0.2, True), (-0.2, True)])
def test_slope_bound_holds_on_either_side(tmp_path, ratio_high, passes):
    # the fifth order's share of the product at the upper level is ratio_high, a quarter of it 6 dB lower;
    # a negative share is a fifth order that compresses the product
    amplitude = 0.0126
    a3 = -6.9
    fit_files(tmp_path, a3=a3, a5=ratio_high * 6 / 25 * a3 / amplitude**2)
    slope = 3 + 20 * math.log10((1 + ratio_high) / (1 + ratio_high / 4)) / (20 * math.log10(2))
    if passes:
        _, figures = model.fit(tmp_path, 100e6)
        assert figures["fit_slope"] == pytest.approx(slope, abs=0.02)
    else:
        assert abs(slope - 3) > model.SLOPE_BOUND
        with pytest.raises(MeasurementError, match="dB per dB"):
            model.fit(tmp_path, 100e6)


@pytest.mark.parametrize("products", [(-2e-6, -1e-6), (-1e-6, -2e-6), (2e-6, 1e-6)])
def test_cubic_fit_takes_the_worse_product(tmp_path, products):
    amplitude = 0.0063
    synth.product_record(tmp_path / "r.txt", A1, products, amplitude,
                         length=model.RAMP + model.FIT_PERIOD + model.FIT_SHIFT)
    result = model.cubic_fit(read_wrdata(tmp_path / "r.txt"), A1, model.FIT_TONES, model.FIT_PERIOD,
                             model.FIT_SHIFT, "r.txt")
    worse = int(abs(products[1]) > abs(products[0]))
    assert result["side"] == worse
    assert result["a3"] == pytest.approx(4 / 3 * products[worse] / amplitude**3, rel=1e-3)
    assert result["product_dbv"] == pytest.approx(20 * math.log10(abs(products[worse])), abs=0.01)


@pytest.mark.parametrize("offset_db", [-5.0, 5.0, 0.5])
def test_comparison_gives_the_iip3_error_either_way(tmp_path, offset_db):
    runs.model_comparison(tmp_path, offset_db)
    figures = model.compare(tmp_path)
    assert figures["iip3_model_dbm"] - figures["iip3_transistor_dbm"] == pytest.approx(offset_db, abs=0.01)
    assert figures["iip3_error_db"] == pytest.approx(abs(offset_db), abs=0.01)
    assert figures["gain_transistor_db"] == pytest.approx(20 * math.log10(5.0), abs=0.01)
    assert figures["gain_model_db"] == pytest.approx(20 * math.log10(4.0), abs=0.01)
    assert figures["nf_model_db"] == pytest.approx(10 * math.log10(2.0), abs=1e-3)


@pytest.mark.parametrize("name, short", [("check.txt", "fewer than 2 whole periods"),
                                         ("model_check.txt", "fewer than 2 whole periods"),
                                         ("model_noise.txt", "model_noise.txt: no data rows")])
@pytest.mark.parametrize("how", ["missing", "short"])
def test_comparison_fails_with_either_side(tmp_path, name, short, how):
    runs.model_comparison(tmp_path, 0.5)
    path = tmp_path / name
    lines = path.read_text().splitlines()
    if how == "missing":
        path.unlink()
    else:
        path.write_text("\n".join(lines[:1 + (len(lines) - 1) // 2]) + "\n")
    with pytest.raises(MeasurementError, match=f"{name}: no such file" if how == "missing" else short):
        model.compare(tmp_path)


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


@pytest.mark.parametrize("line, step", [(".param tstep=80p", 80e-12), (".param tstep=40p", 40e-12),
                                        (".PARAM tstep = 0.16n", 160e-12)])
def test_step_is_read_from_the_deck(tmp_path, line, step):
    assert deck_step(runs.tones_deck(tmp_path, line)) == pytest.approx(step)


@pytest.mark.parametrize("line", ["", "* .param tstep=80p", ".param tstep=80q", ".param tstep=80p 40p",
                                  ".param tstep=80", ".param tstep={80p}", ".param tstep=80p\n.param tstep=40p"])
def test_missing_or_garbled_step_fails(tmp_path, line):
    with pytest.raises(MeasurementError, match="tones_main.spice"):
        deck_step(runs.tones_deck(tmp_path, line))


def test_missing_deck_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        deck_step(tmp_path / "tones_main.spice")


def test_the_benches_own_deck_gives_the_step():
    assert 1e-12 <= deck_step() <= 1e-9


def test_model_bench_runs_at_the_decks_step(tmp_path, monkeypatch):
    # ngspice that writes nothing: the bench writes its decks and then fails on the first missing record
    monkeypatch.setattr(twotone, "TONES_DECK", runs.tones_deck(tmp_path, ".param tstep=40p"))
    fake_tool(tmp_path, monkeypatch, "ngspice", "", 0)
    for name, value in (("SIGNOFF_DIR", tmp_path), ("SIGNOFF_HEADER", tmp_path / "header.spice"),
                        ("SIGNOFF_NETLIST", tmp_path / "netlist.spice"), ("SIGNOFF_VDD", "1.2")):
        monkeypatch.setenv(name, str(value))
    monkeypatch.setattr("sys.argv", ["rigtune.model", "--jobs", "1"])
    with pytest.raises(MeasurementError, match="ac.txt: no such file"):
        model.main()
    for name in ("fit_low", "fit_high", "check"):
        assert ".param tstep=4e-11" in (tmp_path / f"{name}.sp").read_text().splitlines()
