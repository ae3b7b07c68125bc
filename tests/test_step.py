import math

import numpy as np
import pytest

from cases import synth
from rigtune.compression import one_db_point
from rigtune.spicedata import MeasurementError
from rigtune.step import steps

LOW_DB = 20 * math.log10(4.0)
HIGH_DB = 20 * math.log10(2.0)


def mode_record(folder, cm_up=300e-9, gain_up=200e-9, cm_down=1900e-9, gain_down=1700e-9, glitch=None, drift=0.0):
    """The mode bench's record at 0.5 ns: lg rises at 100 ns and falls at 1.6 us; the common mode sits
    20 mV off after each edge until its time, and the gain takes its new value at its time."""
    time = np.arange(int(round(3.1e-6 / 0.5e-9)) + 1) * 0.5e-9
    vin = 5e-3 * np.sin(2 * np.pi * 100e6 * time)
    high = (time >= gain_up) & (time < gain_down)
    cm = np.full(len(time), 0.42)
    cm[(time >= 100e-9) & (time < cm_up)] = 0.44
    cm[(time >= 1600e-9) & (time < cm_down)] = 0.40
    if glitch is not None:
        cm[(time >= glitch) & (time < glitch + 5e-9)] = 0.45
    cm += drift * np.clip(time - 1600e-9, 0, None) / 1.5e-6
    synth.write_wrdata(folder / "mode.txt", "time", time,
                       {"cm": cm, "vout": np.where(high, 2.0, 4.0) * vin, "vin": vin})
    return ["--events", "100e-9,1600e-9"]


@pytest.mark.parametrize("case, up_us, down_us", [
    ({}, 0.2, 0.3),
    ({"cm_up": 150e-9, "gain_up": 400e-9}, 0.3, 0.3),
    # a late glitch in the common mode before lg falls counts for the rise
    ({"glitch": 1200e-9}, 1.105, 0.3),
])
def test_mode_change_takes_each_edge_against_its_own_state(tmp_path, run, case, up_us, down_us):
    args = mode_record(tmp_path, **case)
    code, figures, error = run("mode", tmp_path, *args)
    assert code == 0, error
    assert figures["mode_up_us"] == pytest.approx(up_us, abs=0.011)
    assert figures["mode_down_us"] == pytest.approx(down_us, abs=0.011)
    assert figures["mode_us"] == pytest.approx(max(up_us, down_us), abs=0.011)
    assert figures["mode_step_db"] == pytest.approx(LOW_DB - HIGH_DB, abs=1e-6)


def test_common_mode_that_never_settles_reads_as_the_whole_span(tmp_path, run):
    args = mode_record(tmp_path, drift=0.1)
    code, figures, error = run("mode", tmp_path, *args)
    assert code == 0, error
    assert figures["mode_down_us"] == pytest.approx(1.5, abs=1e-9)


@pytest.mark.parametrize("events, reason", [("1600e-9,100e-9", "must rise and then fall"),
                                            ("100e-9,2800e-9", "leaves no settled tail")])
def test_mode_events_out_of_order_or_too_late_fail(tmp_path, run, events, reason):
    mode_record(tmp_path)
    code, figures, error = run("mode", tmp_path, "--events", events)
    assert code == 2
    assert figures == {}
    assert reason in error


def test_step_is_read_across_two_frequency_grids():
    low = np.linspace(50e6, 860e6, 82)
    high = np.logspace(7, 10, 121)
    step = steps(low, np.full(len(low), 15.0), high, 9.0 + 1e-9 * high)
    assert step["step_db_50mhz"] == pytest.approx(6.0 - 0.05, abs=1e-4)
    assert step["step_db_100mhz"] == pytest.approx(6.0 - 0.1, abs=1e-4)
    assert step["step_db_860mhz"] == pytest.approx(6.0 - 0.86, abs=1e-3)


def test_compression_point_is_interpolated_between_levels():
    powers = np.array([-27.0, -24.0, -21.0, -18.0, -15.0])
    assert one_db_point(powers, np.array([0.0, -0.2, -0.6, -1.4, -3.0])) == pytest.approx(-19.5)


@pytest.mark.parametrize("compression, reason", [([0.0, -0.1, -0.3, -0.5, -0.9], "no 1 dB compression"),
                                                 ([-1.2, -1.3, -1.4, -1.5, -1.6], "at the first level")])
def test_compression_without_a_crossing_fails(compression, reason):
    with pytest.raises(MeasurementError, match=reason):
        one_db_point(np.array([-27.0, -24.0, -21.0, -18.0, -15.0]), np.array(compression))
