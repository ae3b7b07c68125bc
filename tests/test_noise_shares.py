import math
import re
import tomllib
from pathlib import Path

import numpy as np
import pytest

from cases import synth
from rigtune.spicedata import MeasurementError, read_raw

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


@pytest.mark.parametrize("points, passes", [(2, True), (1, False), (3, False), (0, False)])
def test_point_count_off_the_header_fails(tmp_path, points, passes):
    path = tmp_path / "two.raw"
    synth.write_raw(path, [("frequency", [1e8, 2e8]), ("onoise_spectrum", [3e-9, 4e-9])])
    path.write_text(path.read_text().replace("No. Points: 2", f"No. Points: {points}"))
    if passes:
        assert [list(values) for _, values in read_raw(path)] == [[1e8, 2e8], [3e-9, 4e-9]]
    else:
        with pytest.raises(MeasurementError, match="values, header wants"):
            read_raw(path)


@pytest.mark.parametrize("order", [1, -1])
def test_fingers_are_summed_into_their_device(tmp_path, run, order):
    # ten fingers of 1 nV each make M3 the largest at 10e-18 V^2, ahead of R_F at 9e-18 V^2
    fingers = {f"xcancel.xm3p_{index}": {"idid": 1e-9} for index in range(10)}
    fingers.update({f"xcancel.xm5p_{index}": {"idid": 0.5e-9} for index in range(4)})
    devices = dict(list({**fingers, "xmatch.xrfp": {"body thermal noise": 3e-9}}.items())[::order])
    write_case(tmp_path, devices)
    code, figures, error = run("noise", tmp_path, "--contrib", "contrib.raw", "--group", "m3=^xcancel[.]xm3p$")
    assert code == 0, error
    assert list(figures)[2:5] == ["share_xcancel_xm3p", "share_xmatch_xrfp", "share_xcancel_xm5p"]
    assert figures["share_xcancel_xm3p"] == pytest.approx(10 / 20, abs=1e-4)
    assert figures["share_xmatch_xrfp"] == pytest.approx(9 / 20, abs=1e-4)
    assert figures["share_xcancel_xm5p"] == pytest.approx(1 / 20, abs=1e-4)
    assert figures["share_m3"] == pytest.approx(10 / 20, abs=1e-4)
    assert not any("xm3p_" in name for name in figures)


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


RENUMBERED = """\
.subckt lna_cancel inp outp g3p vbn3 vss
X9 vss g3p outp vss sg13_lv_nmos w=10u l=0.13u
X22 outp g3p vss vss sg13_lv_nmos w=10u l=0.13u
X34 vbn3 g3p vss rhigh l=10u w=0.5u b=0
.ends
.subckt rigtune inp outp vss
xcancel inp outp g3p vbn3 vss lna_cancel
.ends
"""


@pytest.mark.parametrize("order", [1, -1])
def test_renumbered_fingers_are_named_by_their_nets(tmp_path, run, order):
    # two extracted fingers of M3 at 2 nV each outrank its bias resistor at 2.5 nV once summed
    (tmp_path / "cells.spice").write_text(RENUMBERED)
    devices = {"xcancel.x9": {"idid": 2e-9}, "xcancel.x22": {"idid": 2e-9}, "xcancel.x34": {"body thermal noise": 2.5e-9}}
    write_case(tmp_path, dict(list(devices.items())[::order]))
    code, figures, error = run("noise", tmp_path, "--contrib", "contrib.raw")
    assert code == 0, error
    assert list(figures)[2:4] == ["share_xcancel_nmos_g3p_outp_vss", "share_xcancel_rhigh_g3p_vbn3"]
    assert figures["share_xcancel_nmos_g3p_outp_vss"] == pytest.approx(8 / 14.25, abs=1e-4)
    assert figures["share_xcancel_rhigh_g3p_vbn3"] == pytest.approx(6.25 / 14.25, abs=1e-4)


REPLICA = """\
.subckt replica_cm ibota vota vdd vss
X3 tail vcm x0 tail sg13_lv_pmos w=9u l=3u
X4 x1 orep tail tail sg13_lv_pmos w=9u l=3u
X5 vdd ibota tail vdd sg13_lv_pmos w=10u l=2u
X6 x1 x0 vss vss sg13_lv_nmos w=8u l=8u
X7 orep vbn3 vss vss sg13_lv_nmos w=10u l=0.13u
X8 vss vss vss vss sg13_lv_nmos w=8u l=8u
X9 xz x1 vss rppd l=40u w=1u b=0
X10 net_4_57_1 net_6_10_67 vss rppd l=46u w=1u b=0
.ends
.subckt rigtune ibota vota vdd vss
xreplica ibota vota vdd vss replica_cm
.ends
"""


def test_ota_group_of_the_configuration_takes_the_extracted_ota(tmp_path, run):
    # the replica stack (x7) and a row-end dummy (x8) stand outside the group
    config = tomllib.loads((Path(__file__).parents[1] / "signoff" / "rigtune.toml").read_text())
    post = next(bench["post"] for bench in config["bench"] if bench["name"] == "noise")
    group = re.search(r"--group '([^']+)'", post).group(1)
    (tmp_path / "cells.spice").write_text(REPLICA)
    devices = {f"xreplica.x{k}": {"idid": 1e-9} for k in range(3, 11)}
    write_case(tmp_path, devices)
    code, figures, error = run("noise", tmp_path, "--contrib", "contrib.raw", "--group", group)
    assert code == 0, error
    assert figures["share_ota"] == pytest.approx(6 / 8, abs=1e-4)
