import numpy as np
import pytest

from cases import synth
from rigtune.cm_kick import AMPLITUDE_FLOOR, least_damped

STEP = 10e-12
TIME = np.arange(0, 15e-9 + STEP / 2, STEP)


def ring(start, damping, frequency, amplitude=1e-3, time=None, drift=2e-4):
    time = TIME if time is None else time
    omega = 2 * np.pi * frequency
    after = np.clip(time - start, 0, None)
    wave = amplitude * np.exp(-damping * omega * after) * np.cos(omega * np.sqrt(1 - damping**2) * after)
    return np.where(time >= start, wave + drift * (1 - np.exp(-after / 80e-9)), 0.0)


def quiet():
    return ring(1e-9, 0.8, 1e9, 1e-4) + ring(8e-9, 0.8, 1e9, 1e-4)


def write_kick(folder, tap, wire, cm_in, cm_out, open_tap=0.0, tap_nh=1.0, wire_nh=0.0):
    flat = np.ones_like(TIME)
    synth.write_wrdata(folder / f"kick_{tap}_{wire}.txt", "time", TIME, {
        "cm_in": 0.5 + cm_in, "cm_out": 0.42 + cm_out,
        "open": open_tap * flat, "tap_h": tap_nh * flat, "wire_h": wire_nh * flat})


def test_least_damped_ring_of_a_known_record(tmp_path, run):
    write_kick(tmp_path, 2, 0, ring(1e-9, 0.3, 3e9), ring(1e-9, 0.3, 3e9) + ring(8e-9, 0.12, 2e9))
    code, figures, error = run("cm_kick", tmp_path, "--runs", "1")
    assert code == 0, error
    assert figures["cm_damping_min"] == pytest.approx(0.12, abs=0.002)
    assert figures["cm_ring_mhz"] == pytest.approx(2000 * np.sqrt(1 - 0.12**2), rel=0.002)
    assert figures["cm_kick_at_output"] == 1


@pytest.mark.parametrize("order", [(0.25, 0.08), (0.08, 0.25)])
def test_worst_termination_is_named_in_either_order(tmp_path, run, order):
    for tap, damping in zip((2, 3), order):
        write_kick(tmp_path, tap, 0, ring(1e-9, damping, 3e9) + ring(8e-9, 0.8, 1e9, 1e-4), quiet(), tap_nh=0.25 * tap)
    code, figures, error = run("cm_kick", tmp_path, "--runs", "2")
    assert code == 0, error
    assert figures["cm_damping_min"] == pytest.approx(0.08, abs=0.002)
    assert figures["cm_tap_nh"] == (0.5 if order[0] < order[1] else 0.75)
    assert figures["cm_kick_at_output"] == 0


@pytest.mark.parametrize("rings, frequency", [((0.4, 3e9, 0.25, 2e9), 2e9), ((0.25, 3e9, 0.4, 2e9), 3e9)])
def test_least_damped_of_two_rings_in_one_window(tmp_path, run, rings, frequency):
    write_kick(tmp_path, 2, 0, ring(1e-9, *rings[:2]) + ring(1e-9, *rings[2:]), quiet())
    code, figures, error = run("cm_kick", tmp_path, "--runs", "1")
    assert code == 0, error
    assert figures["cm_damping_min"] == pytest.approx(0.25, abs=0.002)
    assert figures["cm_ring_mhz"] == pytest.approx(frequency / 1e6 * np.sqrt(1 - 0.25**2), rel=0.002)
    assert figures["cm_kick_at_output"] == 0


def test_damping_is_taken_against_the_natural_frequency(tmp_path, run):
    # at a damping of 0.5, sigma over the ringing frequency would read 0.577
    write_kick(tmp_path, 2, 0, quiet(), ring(1e-9, 0.8, 1e9, 1e-4) + ring(8e-9, 0.5, 2e9))
    code, figures, error = run("cm_kick", tmp_path, "--runs", "1")
    assert code == 0, error
    assert figures["cm_damping_min"] == pytest.approx(0.5, abs=0.005)
    assert figures["cm_ring_mhz"] == pytest.approx(2000 * np.sqrt(0.75), rel=0.002)


@pytest.mark.parametrize("share, counted", [(1.05, True), (0.95, False)])
def test_weak_ring_counts_from_the_amplitude_floor(share, counted):
    # a well-damped ring of unit amplitude and a weak one both peak at the first sample, so the
    # weak ring's share of the peak is weak / (1 + weak)
    time = np.arange(686) * STEP
    relative = share * AMPLITUDE_FLOOR
    weak = relative / (1 - relative)
    record = ring(0.0, 0.8, 1e9, 1.0, time, drift=0) + ring(0.0, 0.05, 5e9, weak, time, drift=0)
    damping, _ = least_damped(time, record)
    assert damping == pytest.approx(0.05 if counted else 0.8, abs=1e-3)


def test_growing_ring_gives_a_negative_damping(tmp_path, run):
    write_kick(tmp_path, 0, 4, quiet(), ring(1e-9, 0.8, 1e9, 1e-4) + ring(8e-9, -0.02, 2.8e9), open_tap=1, wire_nh=2)
    code, figures, error = run("cm_kick", tmp_path, "--runs", "1")
    assert code == 0, error
    assert figures["cm_damping_min"] == pytest.approx(-0.02, abs=0.002)
    assert figures["cm_tap_open"] == 1 and figures["cm_wire_nh"] == 2


def test_record_that_does_not_move_fails(tmp_path, run):
    write_kick(tmp_path, 2, 0, quiet(), 0 * TIME)
    code, _, _ = run("cm_kick", tmp_path, "--runs", "1")
    assert code != 0


def test_missing_record_fails(tmp_path, run):
    write_kick(tmp_path, 2, 0, ring(1e-9, 0.3, 3e9), quiet())
    code, _, error = run("cm_kick", tmp_path, "--runs", "2")
    assert code != 0 and "1 kick records" in error


def test_garbled_record_fails(tmp_path, run):
    write_kick(tmp_path, 2, 0, ring(1e-9, 0.3, 3e9), quiet())
    path = tmp_path / "kick_2_0.txt"
    lines = path.read_text().splitlines()
    lines[400] = lines[400].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    code, _, _ = run("cm_kick", tmp_path, "--runs", "1")
    assert code != 0
