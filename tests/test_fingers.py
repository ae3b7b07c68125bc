import pytest

from conftest import CASES
from rigtune.fingers import merge
from rigtune.spicedata import MeasurementError

NETLIST = (CASES / "fingers.spice").read_text()


def devices(text):
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].startswith("X") and "sg13_lv_nmos" in fields:
            params = dict(field.split("=") for field in fields[6:])
            found[fields[0]] = (fields[1:5], params)
    return found


def test_fingers_merged_with_their_areas_on_the_right_side():
    text, fingers, count = merge(NETLIST)
    assert (fingers, count) == (4, 2)
    merged = devices(text)
    nets, params = merged["X0"]
    # drain on a: 1 + 0.5 + 1 pF of drain area (the middle finger's source is on a)
    assert nets == ["a", "g", "vss", "vss"]
    assert float(params["ad"]) == pytest.approx(2.5e-12)
    assert float(params["as"]) == pytest.approx(7e-12)
    assert float(params["pd"]) == pytest.approx(10e-6)
    assert float(params["ps"]) == pytest.approx(28e-6)
    assert float(params["w"]) == pytest.approx(30e-6)
    assert params["ng"] == "3"
    assert merged["X3"][1]["ng"] == "1"


def test_other_lines_pass_unchanged():
    text, _, _ = merge(NETLIST)
    assert "X4 b a cap_cmim l=10u w=10u" in text
    assert "C0 a vss 1.5f" in text
    assert text.index(".subckt pair") < text.index("X0 ") < text.index(".ends pair")


def test_unequal_fingers_stay_apart():
    text, _, count = merge(NETLIST.replace("ps=2u\n+ w=10u", "ps=2u\n+ w=8u"))
    assert count == 3


@pytest.mark.parametrize("garble", [
    ("X3 b g vss vss sg13_lv_nmos", "X3 b g vss sg13_lv_nmos"),
    ("w=5u l=0.13u", "l=0.13u"),
    ("as=1p ps=4u w=5u", "as=1p ps=4u ng=2 w=5u"),
    ("ad=1p pd=4u as=1p", "ad=1p pd=4u as=1q"),
])
def test_garbled_device_fails(garble):
    with pytest.raises(MeasurementError):
        merge(NETLIST.replace(*garble))
