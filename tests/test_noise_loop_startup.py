import math

import numpy as np
import pytest

from cases import synth

KT0R = 4 * synth.BOLTZMANN * 290 * 100


def test_noise_figure_of_a_known_excess(tmp_path, run):
    frequency = np.logspace(8, math.log10(860e6), 30)
    inoise = np.full_like(frequency, math.sqrt(KT0R))
    synth.write_wrdata(tmp_path / "noise.txt", "frequency", frequency, {"inoise_spectrum": inoise})
    code, figures, error = run("noise", tmp_path)
    assert code == 0, error
    assert figures["nf_max_db"] == pytest.approx(10 * math.log10(2), abs=1e-3)


@pytest.mark.parametrize("peak_at", [0, -1])
def test_highest_noise_figure_is_taken_either_end(tmp_path, run, peak_at):
    frequency = np.logspace(8, math.log10(860e6), 30)
    excess = np.full_like(frequency, 0.5)
    excess[peak_at] = 3.0
    synth.write_wrdata(tmp_path / "noise.txt", "frequency", frequency, {"inoise_spectrum": np.sqrt(excess * KT0R)})
    code, figures, error = run("noise", tmp_path)
    assert code == 0, error
    assert figures["nf_max_db"] == pytest.approx(10 * math.log10(4), abs=1e-3)


def two_pole_loop(gain, pole1, pole2, frequency):
    return gain / ((1 + 1j * frequency / pole1) * (1 + 1j * frequency / pole2))


def test_phase_margin_of_a_two_pole_loop(tmp_path, run):
    gain, pole1, pole2 = 1000.0, 1e4, 2e7
    frequency = np.logspace(2, 10, 801)
    synth.write_wrdata(tmp_path / "loop.txt", "frequency", frequency, {"t": two_pole_loop(gain, pole1, pole2, frequency)})
    code, figures, error = run("loop", tmp_path)
    assert code == 0, error
    # |t| = 1: (1 + x/p1^2)(1 + x/p2^2) = gain^2 with x = f^2
    a = 1 / (pole1**2 * pole2**2)
    b = 1 / pole1**2 + 1 / pole2**2
    c = 1 - gain**2
    unity = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - math.degrees(math.atan(unity / pole1) + math.atan(unity / pole2))
    assert figures["phase_margin_deg"] == pytest.approx(margin, abs=0.5)
    assert figures["unity_mhz"] == pytest.approx(unity / 1e6, rel=0.02)


def test_low_frequency_turn_of_the_phase_is_ignored(tmp_path, run):
    gain, pole1, pole2, doublet = 1000.0, 1e4, 2e7, 3e3
    frequency = np.logspace(2, 10, 801)
    turn = ((1 + 1j * frequency / doublet) / (1 - 1j * frequency / doublet)) ** 2
    synth.write_wrdata(tmp_path / "loop.txt", "frequency", frequency,
                       {"t": two_pole_loop(gain, pole1, pole2, frequency) * turn})
    code, figures, error = run("loop", tmp_path)
    assert code == 0, error
    plain = math.degrees(math.atan(figures["unity_mhz"] * 1e6 / pole1) + math.atan(figures["unity_mhz"] * 1e6 / pole2))
    assert figures["phase_margin_deg"] == pytest.approx(180 - plain, abs=0.5)
    assert figures["phase_margin_deg"] < 90


def test_three_pole_loop_gives_a_negative_margin(tmp_path, run):
    gain, pole = 1000.0, 1e6
    frequency = np.logspace(2, 10, 801)
    synth.write_wrdata(tmp_path / "loop.txt", "frequency", frequency,
                       {"t": gain / (1 + 1j * frequency / pole) ** 3})
    code, figures, error = run("loop", tmp_path)
    assert code == 0, error
    unity = pole * math.sqrt(gain ** (2 / 3) - 1)
    assert figures["phase_margin_deg"] == pytest.approx(180 - 3 * math.degrees(math.atan(unity / pole)), abs=0.5)
    assert figures["phase_margin_deg"] < -60


def write_reach(folder, rail=1.15, start=0.87, offsets=np.linspace(0, -0.6, 121)):
    frequency = np.logspace(2, 10, 801)
    synth.write_wrdata(folder / "loop.txt", "frequency", frequency, {"t": two_pole_loop(1000.0, 1e4, 2e7, frequency)})
    wanted = start - offsets
    vota = np.minimum(wanted, rail)
    synth.write_wrdata(folder / "reach.txt", "v-sweep", offsets, {"vota": vota, "error": 0.5 * (vota - wanted)})


@pytest.mark.parametrize("rail", [1.15, 1.05])
def test_ota_reach_is_the_last_regulated_output(tmp_path, run, rail):
    write_reach(tmp_path, rail=rail)
    code, figures, error = run("loop", tmp_path, "--reach", "reach.txt")
    assert code == 0, error
    assert figures["ota_reach_v"] == pytest.approx(1.2 - rail, abs=0.006)


def test_ota_sweep_that_never_limits_fails(tmp_path, run):
    write_reach(tmp_path, rail=2.0)
    code, _, error = run("loop", tmp_path, "--reach", "reach.txt")
    assert code != 0
    assert "never takes" in error


def test_ota_reach_without_its_file_fails(tmp_path, run):
    write_reach(tmp_path)
    (tmp_path / "reach.txt").unlink()
    code, _, error = run("loop", tmp_path, "--reach", "reach.txt")
    assert code != 0
    assert "no such file" in error


def test_loop_without_gain_fails(tmp_path, run):
    frequency = np.logspace(2, 10, 100)
    synth.write_wrdata(tmp_path / "loop.txt", "frequency", frequency, {"t": two_pole_loop(0.5, 1e4, 1e7, frequency)})
    code, _, error = run("loop", tmp_path)
    assert code != 0


def startup_trace(tmp_path, settle_times, levels=(20e-6, 20e-6, 20e-6), ringing=False):
    time = np.linspace(0, 60e-6, 6001)
    current = np.zeros_like(time)
    events = [5e-6, 25e-6, 45e-6]
    ends = [20e-6, 40e-6, 60e-6]
    for event, end, settle, level in zip(events, ends, settle_times, levels):
        window = (time >= event) & (time <= end)
        current[window] = level * (1 - np.exp(-(time[window] - event) / (settle / math.log(10))))
    if ringing:
        current += 10e-6 * np.sin(2 * np.pi * 1e6 * time)
    synth.write_wrdata(tmp_path / "startup.txt", "time", time, {"iref": current})
    return ["--events", ",".join(map(str, events)), "--ends", ",".join(map(str, ends)), "--design", "20e-6"]


@pytest.mark.parametrize("settle", [(1e-6, 3e-6, 2e-6), (3e-6, 1e-6, 2e-6), (1e-6, 2e-6, 3e-6)])
def test_largest_event_is_taken(tmp_path, run, settle):
    args = startup_trace(tmp_path, settle)
    code, figures, error = run("startup", tmp_path, *args)
    assert code == 0, error
    assert figures["start_us"] == pytest.approx(3.0, abs=0.05)


@pytest.mark.parametrize("fault", [
    {"levels": (20e-6, 1e-9, 20e-6)},   # dead after the fast ramp
    {"ringing": True},                  # never settles
    {"levels": (20e-6, 50e-6, 20e-6)},  # settles far above its design value
])
def test_failed_start_gives_the_run_length(tmp_path, run, fault):
    args = startup_trace(tmp_path, (1e-6, 1e-6, 1e-6), **fault)
    code, figures, error = run("startup", tmp_path, *args)
    assert code == 0, error
    assert figures["start_us"] == pytest.approx(60.0, abs=0.01)


def write_null(folder, null, ratio=7.0):
    frequency = np.linspace(50e6, 910e6, 87)
    synth.write_wrdata(folder / "null.txt", "frequency", frequency,
                       {"null": null(frequency).astype(complex), "ratio": np.full(len(frequency), ratio, dtype=complex)})


def test_null_depth_and_ratio(tmp_path, run):
    write_null(tmp_path, lambda f: 0.01 * (1 + 1j * f / 300e6))
    code, figures, error = run("null", tmp_path)
    assert code == 0, error
    assert figures["null_db_100mhz"] == pytest.approx(20 * math.log10(0.01 * abs(1 + 1j / 3)), abs=0.05)
    assert figures["null_db_860mhz"] == pytest.approx(20 * math.log10(0.01 * abs(1 + 1j * 860 / 300)), abs=0.1)
    assert figures["null_db_max"] == pytest.approx(figures["null_db_860mhz"], abs=0.01)
    assert figures["y_over_x_100mhz"] == pytest.approx(7.0)


@pytest.mark.parametrize("worst", [100e6, 860e6])
def test_null_takes_the_shallowest_point(tmp_path, run, worst):
    write_null(tmp_path, lambda f: np.where(np.abs(f - worst) < 1e6, 0.3, 0.01))
    code, figures, error = run("null", tmp_path)
    assert code == 0, error
    assert figures["null_db_max"] == pytest.approx(20 * math.log10(0.3), abs=0.01)
