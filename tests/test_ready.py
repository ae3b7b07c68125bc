import math

import numpy as np
import pytest

from cases import runs
from rigtune.ready import period_gain_db

GAIN_DB = 20 * math.log10(4.0)


@pytest.mark.parametrize("cm_at, gain_at, ready_us", [
    (1499.75e-9, 999.75e-9, 1.399),
    # the gain's period from 1500 to 1509.5 ns is the first in its band, and its end counts
    (999.75e-9, 1499.75e-9, 1.4085),
    # settled throughout, which reads as the end of the first period after enable
    (-1.0, -1.0, 0.0085),
])
def test_later_of_common_mode_and_gain_is_taken(tmp_path, run, cm_at, gain_at, ready_us):
    args = runs.ready(tmp_path, cm_at=cm_at, gain_at=gain_at)
    code, figures, error = run("ready", tmp_path, *args)
    assert code == 0, error
    assert figures["ready_us"] == pytest.approx(ready_us, abs=1e-6)
    assert figures["ready_cm_v"] == pytest.approx(0.42, abs=1e-9)
    assert figures["ready_gain_db"] == pytest.approx(GAIN_DB, abs=1e-6)


def test_gain_is_stamped_at_each_period_end():
    time = np.arange(100) * 0.5e-9
    vin = np.sin(2 * np.pi * 100e6 * time)
    ends, gain = period_gain_db(time, np.where(time >= 19.75e-9, 4.0, 1.0) * vin, vin)
    assert ends == pytest.approx([9.5e-9, 19.5e-9, 29.5e-9, 39.5e-9, 49.5e-9], rel=1e-9)
    assert gain == pytest.approx([0, 0, GAIN_DB, GAIN_DB, GAIN_DB], abs=1e-9)


@pytest.mark.parametrize("idle", [3.2e-6, 41e-6])
def test_idle_current_before_enable(tmp_path, run, idle):
    args = runs.ready(tmp_path, idle=idle)
    code, figures, error = run("ready", tmp_path, *args)
    assert code == 0, error
    assert figures["idle_ua"] == pytest.approx(idle * 1e6, rel=1e-9)


@pytest.mark.parametrize("case, reason", [
    ({"supply": False}, "ready.txt: no vector idd"),
    ({"start": 90e-9}, "holds 11 samples, fewer than 20"),
])
def test_idle_current_without_its_record_fails(tmp_path, run, case, reason):
    args = runs.ready(tmp_path, **case)
    code, figures, error = run("ready", tmp_path, *args)
    assert code == 2
    assert figures == {}
    assert reason in error


def test_enable_inside_the_idle_window_fails(tmp_path, run):
    runs.ready(tmp_path)
    code, _, error = run("ready", tmp_path, "--event", "90e-9")
    assert code == 2
    assert "not before enable" in error
