import math

import numpy as np
import pytest

from cases import synth

KT0R = 4 * synth.BOLTZMANN * 290 * 100

DEVICES = {
    "xcancel.xm3p": {"idid": 3e-9, "flicker": 0.0, "igig": 1e-9},
    "xmatch.xrfp": {"end 1 resistance thermal noise": 2e-9, "body thermal noise": 0.0},
    "xcancel.xr3p": {"end 1 resistance thermal noise": 1e-9},
}


def write_case(folder, devices, extra=()):
    frequency = np.linspace(100e6, 860e6, 39)
    synth.write_wrdata(folder / "noise.txt", "frequency", frequency,
                       {"inoise_spectrum": np.full_like(frequency, math.sqrt(KT0R))})
    synth.write_raw(folder / "contrib.raw", synth.noise_summary(devices) + list(extra))


def test_shares_count_each_device_once(tmp_path, run):
    write_case(tmp_path, DEVICES)
    code, figures, error = run("noise", tmp_path, "--contrib", "contrib.raw", "--group", "bias=[.]xr3")
    assert code == 0, error
    total = 10e-18 + 4e-18 + 1e-18
    assert figures["share_xcancel_xm3p"] == pytest.approx(10 / 15, abs=1e-4)
    assert figures["share_xmatch_xrfp"] == pytest.approx(4 / 15, abs=1e-4)
    assert figures["share_xcancel_xr3p"] == pytest.approx(1e-18 / total, abs=1e-4)
    assert figures["share_bias"] == pytest.approx(1 / 15, abs=1e-4)


def test_duplicate_source_names_are_read(tmp_path, run):
    flicker = ("onoise_n.xdut.xcancel.xm3p.nsg13_lv_nmos_flicker", [0.0])
    write_case(tmp_path, {"xcancel.xm3p": {"idid": 3e-9}}, extra=[flicker, flicker])
    code, figures, error = run("noise", tmp_path, "--contrib", "contrib.raw")
    assert code == 0, error
    assert figures["share_xcancel_xm3p"] == pytest.approx(1.0)


@pytest.mark.parametrize("order", [1, -1])
def test_shares_rank_in_either_order(tmp_path, run, order):
    devices = dict(list({"xcancel.xm5p": {"idid": 1e-9}, "xcancel.xm5n": {"idid": 2e-9}}.items())[::order])
    write_case(tmp_path, devices)
    code, figures, error = run("noise", tmp_path, "--contrib", "contrib.raw")
    assert code == 0, error
    assert figures["share_xcancel_xm5n"] == pytest.approx(0.8, abs=1e-4)
    assert figures["share_xcancel_xm5p"] == pytest.approx(0.2, abs=1e-4)
    assert list(figures)[2] == "share_xcancel_xm5n"


def test_group_with_no_member_fails(tmp_path, run):
    write_case(tmp_path, DEVICES)
    code, figures, error = run("noise", tmp_path, "--contrib", "contrib.raw", "--group", "bias=xr9")
    assert code != 0
    assert "no device matches" in error


@pytest.mark.parametrize("cut", ["values", "variable", "number"])
def test_garbled_raw_fails(tmp_path, run, cut):
    write_case(tmp_path, DEVICES)
    path = tmp_path / "contrib.raw"
    text = path.read_text()
    if cut == "values":
        text = text[:text.index("Values:")]
    elif cut == "variable":
        text = text.replace("\t2\t", "\tx\t", 1)
    else:
        text = text.replace("e-09", "e-0q", 1)
    path.write_text(text)
    code, figures, error = run("noise", tmp_path, "--contrib", "contrib.raw")
    assert code != 0
    assert figures == {}
    assert "error" in error


def test_truncated_raw_fails(tmp_path, run):
    write_case(tmp_path, DEVICES)
    path = tmp_path / "contrib.raw"
    path.write_text(path.read_text().rsplit("\t", 1)[0])
    code, _, error = run("noise", tmp_path, "--contrib", "contrib.raw")
    assert code != 0
    assert "values" in error


def test_primitive_resistors_of_one_cell_stay_apart(tmp_path, run):
    floating = [("onoise_r.xdut.xcancel.rfloat0", [2e-9]), ("onoise_r.xdut.xcancel.rfloat0_thermal", [2e-9]),
                ("onoise_r.xdut.xcancel.rfloat1", [1e-9]), ("onoise_r.xdut.xcancel.rfloat1_thermal", [1e-9])]
    write_case(tmp_path, {"xcancel.xm3p": {"idid": 1e-9}}, extra=floating)
    code, figures, error = run("noise", tmp_path, "--contrib", "contrib.raw")
    assert code == 0, error
    assert figures["share_xcancel_rfloat0"] == pytest.approx(4 / 6, abs=1e-4)
    assert figures["share_xcancel_rfloat1"] == pytest.approx(1 / 6, abs=1e-4)
    assert figures["share_xcancel_xm3p"] == pytest.approx(1 / 6, abs=1e-4)


@pytest.mark.parametrize("order", [1, -1])
def test_device_name_that_prefixes_others_stays_apart(tmp_path, run, order):
    # rfloat1 must neither swallow rfloat10 to rfloat12 as its sources nor lose its own
    volts = {"rfloat1": 3e-9, "rfloat10": 1e-9, "rfloat11": 1e-9, "rfloat12": 2e-9}
    floating = []
    for name, value in list(volts.items())[::order]:
        floating += [(f"onoise_r.xdut.xmatch.{name}", [value]), (f"onoise_r.xdut.xmatch.{name}_thermal", [value])]
    write_case(tmp_path, {"xcancel.xm3p": {"idid": 1e-9}}, extra=floating)
    code, figures, error = run("noise", tmp_path, "--contrib", "contrib.raw", "--group", "float=rfloat1$")
    assert code == 0, error
    total = 16e-18
    assert figures["share_xmatch_rfloat1"] == pytest.approx(9 / 16, abs=1e-4)
    assert figures["share_xmatch_rfloat12"] == pytest.approx(4 / 16, abs=1e-4)
    assert figures["share_xmatch_rfloat10"] == pytest.approx(1e-18 / total, abs=1e-4)
    assert figures["share_xmatch_rfloat11"] == pytest.approx(1 / 16, abs=1e-4)
    assert figures["share_float"] == pytest.approx(9 / 16, abs=1e-4)
