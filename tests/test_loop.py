import math

import numpy as np
import pytest

from cases import runs

FREQUENCY = runs.LOOP_FREQUENCY


def two_pole_crossing(gain=1000.0, pole1=1e4, pole2=2e7):
    # |t| = 1: (1 + x/p1^2)(1 + x/p2^2) = gain^2 with x = f^2
    a = 1 / (pole1**2 * pole2**2)
    b = 1 / pole1**2 + 1 / pole2**2
    c = 1 - gain**2
    unity = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return unity, 180 - math.degrees(math.atan(unity / pole1) + math.atan(unity / pole2))


def all_pass(frequency, zero, sign=1):
    """Flat magnitude, with a phase that turns by -180 degrees (sign 1) or +180 degrees (sign -1) around zero."""
    s = 1j * frequency / zero
    return ((1 - s) / (1 + s)) ** sign


def test_two_pole_loop(tmp_path, run):
    runs.loop(tmp_path)
    code, figures, error = run("loop", tmp_path)
    assert code == 0, error
    unity, margin = two_pole_crossing()
    assert figures["phase_margin_deg"] == pytest.approx(margin, abs=0.05)
    assert figures["unity_mhz"] == pytest.approx(unity / 1e6, rel=2e-3)
    assert figures["dc_gain_db"] == pytest.approx(60.0, abs=0.01)


def test_crossing_between_points_is_interpolated(tmp_path, run):
    # the phase moves 2.9 degrees across the step that holds the crossing
    gain, pole = 300.0, 1e6
    runs.loop(tmp_path, gain=gain / (1 + 1j * FREQUENCY / pole) ** 3)
    code, figures, error = run("loop", tmp_path)
    assert code == 0, error
    unity = pole * math.sqrt(gain ** (2 / 3) - 1)
    assert figures["unity_mhz"] == pytest.approx(unity / 1e6, rel=2e-3)
    assert figures["phase_margin_deg"] == pytest.approx(180 - 3 * math.degrees(math.atan(unity / pole)), abs=0.1)
    assert figures["phase_margin_deg"] < -60
    assert figures["dc_gain_db"] == pytest.approx(20 * math.log10(gain), abs=0.01)


def test_lag_beyond_a_cycle_reads_as_unstable(tmp_path, run):
    runs.loop(tmp_path, gain=runs.two_pole_loop(FREQUENCY) * all_pass(FREQUENCY, 3e3) ** 2)
    code, figures, error = run("loop", tmp_path)
    assert code == 0, error
    unity, margin = two_pole_crossing()
    turn = 4 * math.degrees(math.atan(unity / 3e3))
    assert turn > 359.8
    assert figures["phase_margin_deg"] == pytest.approx(margin - turn, abs=0.05)


def test_lead_of_a_cycle_fails(tmp_path, run):
    runs.loop(tmp_path, gain=runs.two_pole_loop(FREQUENCY) * all_pass(FREQUENCY, 3e3, sign=-1) ** 2)
    code, _, error = run("loop", tmp_path)
    assert code == 2
    assert "leads by more than 180 degrees" in error


def test_doublet_too_sharp_for_the_sweep_fails(tmp_path, run):
    # a cycle turned within one step of 20 points a decade, which unwrapping would lose
    s = 1j * FREQUENCY / 5e4
    doublet = (s * s - s / 30 + 1) / (s * s + s / 30 + 1)
    runs.loop(tmp_path, gain=runs.two_pole_loop(FREQUENCY) * doublet)
    code, _, error = run("loop", tmp_path)
    assert code == 2
    assert "sweep finer" in error


def test_negative_dc_gain_fails(tmp_path, run):
    runs.loop(tmp_path, gain=-runs.two_pole_loop(FREQUENCY))
    code, _, error = run("loop", tmp_path)
    assert code == 2
    assert "not a positive DC gain" in error


def test_loop_without_gain_fails(tmp_path, run):
    runs.loop(tmp_path, gain=runs.two_pole_loop(FREQUENCY, gain=0.5))
    code, _, error = run("loop", tmp_path)
    assert code == 2
    assert "below 1 at 10 Hz" in error


@pytest.mark.parametrize("cm_error, passes", [(9e-3, True), (-9e-3, True), (11e-3, False), (-11e-3, False)])
def test_common_mode_error_is_bounded(tmp_path, run, cm_error, passes):
    runs.loop(tmp_path, cm_error=cm_error)
    code, _, error = run("loop", tmp_path)
    assert (code == 0) == passes, error
    if not passes:
        assert "common-mode error" in error


@pytest.mark.parametrize("bottom, top, margin", [(0.12, 1.135, 0.5), (0.45, 1.135, 0.17), (0.12, 0.75, 0.13)])
def test_ota_range_and_margin(tmp_path, run, bottom, top, margin):
    runs.loop(tmp_path, vbp5=0.62, bottom=bottom, top=top)
    code, figures, error = run("loop", tmp_path)
    assert code == 0, error
    assert figures["ota_bottom_v"] == pytest.approx(bottom, abs=1e-6)
    assert figures["ota_top_v"] == pytest.approx(top, abs=1e-6)
    assert figures["ota_margin_v"] == pytest.approx(margin, abs=1e-6)


@pytest.mark.parametrize("bottom, top", [(-2.0, 1.135), (0.12, 2.0)])
def test_ota_sweep_that_misses_a_limit_fails(tmp_path, run, bottom, top):
    runs.loop(tmp_path, bottom=bottom, top=top)
    code, _, error = run("loop", tmp_path)
    assert code == 2
    assert "both ends" in error


@pytest.mark.parametrize("sections, passes", [(1, True), (2, False)])
def test_lead_that_falls_away_before_the_crossing(tmp_path, run, sections, passes):
    # lead sections at 1 kHz taken back by lag sections at 100 kHz: two of each lead by more than
    # 180 degrees near 10 kHz and almost nothing at the crossing
    turn = (all_pass(FREQUENCY, 1e3, sign=-1) * all_pass(FREQUENCY, 1e5)) ** sections
    runs.loop(tmp_path, gain=runs.two_pole_loop(FREQUENCY) * turn)
    code, figures, error = run("loop", tmp_path)
    if passes:
        assert code == 0, error
        unity, margin = two_pole_crossing()
        lead = 2 * sections * math.degrees(math.atan(unity / 1e3) - math.atan(unity / 1e5))
        assert figures["phase_margin_deg"] == pytest.approx(margin + lead, abs=0.05)
    else:
        assert code == 2
        assert "leads by more than 180 degrees" in error
