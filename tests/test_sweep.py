import pytest

from cases import runs
from cases.tools import fake_tool
from rigtune import sweep, twotone
from rigtune.spicedata import MeasurementError


def test_point_reads_the_figures(tmp_path, monkeypatch):
    fake_tool(tmp_path, monkeypatch, "signoff", "iip3 tt f1=395000000.0 f2=405000000.0 tstep=20p: vgs3_v=0.55, "
                                        "iip3_dbm=6.0123, gain_db=15.9, pin_dbm=-25.001", 0)
    row = sweep.transistor_point(400, tmp_path)
    assert row["status"] == "ok"
    assert row["transistor_iip3_dbm"] == pytest.approx(6.0123)
    assert row["transistor_gain_db"] == pytest.approx(15.9)
    assert (row["f1_mhz"], row["f2_mhz"], row["step_ps"]) == (395, 405, 20)


def test_failed_point_is_kept_with_its_reason(tmp_path, monkeypatch):
    fake_tool(tmp_path, monkeypatch, "signoff", "row iip3, not measured: the post of bench iip3 exited with 2", 1)
    row = sweep.transistor_point(860, tmp_path)
    assert row["status"] == "failed"
    assert "exited with 2" in row["reason"]


def test_silent_failure_is_a_failed_point(tmp_path, monkeypatch):
    fake_tool(tmp_path, monkeypatch, "signoff", "", 3)
    row = sweep.transistor_point(50, tmp_path)
    assert row["status"] == "failed"
    assert "exited with 3" in row["reason"]


# at 125 MHz the upper tone (130 MHz) gets 96 samples a cycle at 80 ps, and the lower one 104
@pytest.mark.parametrize("centre_mhz, step_ps", [(50, 80), (100, 80), (125, 40), (200, 40), (400, 20), (600, 10),
                                                 (860, 10)])
def test_step_keeps_a_hundred_samples_a_cycle(centre_mhz, step_ps):
    assert sweep.step_for(centre_mhz * 1e6, base=80e-12) == pytest.approx(step_ps * 1e-12)


def test_step_starts_from_the_deck(tmp_path, monkeypatch):
    monkeypatch.setattr(twotone, "TONES_DECK", runs.tones_deck(tmp_path, ".param tstep=40p"))
    assert sweep.step_for(50e6) == pytest.approx(40e-12)
    assert sweep.step_for(400e6) == pytest.approx(20e-12)


def test_garbled_deck_fails_the_sweep(tmp_path, monkeypatch):
    monkeypatch.setattr(twotone, "TONES_DECK", runs.tones_deck(tmp_path, ".param tstep=80x"))
    with pytest.raises(MeasurementError, match="not a SPICE number"):
        sweep.step_for(100e6)
