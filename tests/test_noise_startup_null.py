import math

import numpy as np
import pytest

from cases import runs, synth
from rigtune.spicedata import read_wrdata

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


def settling(time, settle_times, levels):
    current = np.zeros_like(time)
    for event, end, settle, level in zip((5e-6, 25e-6, 45e-6), (20e-6, 40e-6, 60e-6), settle_times, levels):
        window = (time >= event) & (time <= end)
        current[window] = level * (1 - np.exp(-(time[window] - event) / (settle / math.log(10))))
    return current


def startup_trace(tmp_path, settle_times, levels=(20e-6, 20e-6, 20e-6), ringing=False):
    time = np.linspace(0, 60e-6, 6001)
    current = settling(time, settle_times, levels)
    if ringing:
        current += 10e-6 * np.sin(2 * np.pi * 1e6 * time)
    loop = settling(time, (0.5e-6, 0.5e-6, 0.5e-6), (8e-6, 8e-6, 8e-6))
    synth.write_wrdata(tmp_path / "startup.txt", "time", time, {"iref": current, "iloop": loop})
    return ["--events", "5e-6,25e-6,45e-6", "--ends", "20e-6,40e-6,60e-6", "--design", "20e-6", "--loop-design", "8e-6"]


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


def test_noise_figures_of_the_bench_sweep(tmp_path, run):
    args = runs.noise(tmp_path)
    code, figures, error = run("noise", tmp_path, *args)
    assert code == 0, error
    assert figures["nf_db_100mhz"] == pytest.approx(10 * math.log10(1.55), abs=1e-3)
    assert figures["nf_max_db"] == pytest.approx(10 * math.log10(1.93), abs=1e-3)
    assert figures["share_bias_resistors"] == pytest.approx(1 / 14, abs=1e-4)


@pytest.mark.parametrize("settle", [(2.01e-6, 3.01e-6), (3.01e-6, 2.01e-6)])
def test_start_after_each_event_of_the_bench(tmp_path, run, settle):
    args = runs.startup(tmp_path, settle=settle)
    code, figures, error = run("startup", tmp_path, *args)
    assert code == 0, error
    # the current follows the slow ramp and is in its band before the ramp ends
    assert figures["start_us_1"] == pytest.approx(0.0, abs=1e-9)
    # the band is entered between two 20 ns samples, and the later one counts
    for name, time in (("start_us_2", settle[0]), ("start_us_3", settle[1])):
        assert time * 1e6 < figures[name] <= time * 1e6 + 0.02
    assert figures["start_us"] == pytest.approx(3.02, abs=1e-6)


def test_null_of_the_bench_sweep(tmp_path, run):
    runs.null(tmp_path)
    code, figures, error = run("null", tmp_path)
    assert code == 0, error
    assert figures["null_db_100mhz"] == pytest.approx(20 * math.log10(0.02 * abs(1 + 0.25j)), abs=1e-4)
    assert figures["null_db_max"] == pytest.approx(20 * math.log10(0.02 * abs(1 + 860j / 400)), abs=1e-3)
    assert figures["y_over_x_100mhz"] == pytest.approx(7.0, abs=1e-6)


def test_figure_that_is_not_finite_fails(tmp_path, run):
    runs.null(tmp_path, depth=0.0)
    code, figures, error = run("null", tmp_path)
    assert code == 2
    assert "null_db_100mhz is not finite" in error


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 0, 1)])
@pytest.mark.parametrize("stop, passes", [(220e-6, True), (205e-6, False)])
def test_record_cut_inside_its_last_window_fails(tmp_path, run, order, stop, passes):
    time = np.arange(int(round(stop / 20e-9)) + 1) * 20e-9
    synth.write_wrdata(tmp_path / "startup.txt", "time", time, {
        "iref": runs.startup_current(time), "iloop": runs.startup_current(time, (1e-6, 2e-6), runs.LOOP_DESIGN)})
    events, ends = (100e-6, 151e-6, 190e-6), (140e-6, 180e-6, 220e-6)
    code, figures, error = run("startup", tmp_path, "--events", ",".join(str(events[k]) for k in order),
                               "--ends", ",".join(str(ends[k]) for k in order), "--design", "22.7e-6",
                               "--loop-design", str(runs.LOOP_DESIGN))
    if passes:
        assert code == 0, error
        assert figures["start_us"] == pytest.approx(3.0, abs=0.021)
    else:
        assert code == 2
        assert figures == {}
        assert "window 0.00019 to 0.00022 s is not inside the run" in error


@pytest.mark.parametrize("settle, loop_settle, worst", [((2.01e-6, 3.01e-6), (1.01e-6, 4.01e-6), "loop_us_3"),
                                                        ((4.01e-6, 1.01e-6), (3.01e-6, 2.01e-6), "start_us_2")])
def test_start_of_both_currents_after_each_event(tmp_path, run, settle, loop_settle, worst):
    args = runs.startup(tmp_path, settle=settle, loop_settle=loop_settle)
    code, figures, error = run("startup", tmp_path, *args)
    assert code == 0, error
    assert figures["start_us_1"] == 0 and figures["loop_us_1"] == 0
    for prefix, times in (("start_us", settle), ("loop_us", loop_settle)):
        for number, time in enumerate(times, start=2):
            assert time * 1e6 < figures[f"{prefix}_{number}"] <= time * 1e6 + 0.02
    assert figures["start_us"] == figures[worst] == pytest.approx(4.02, abs=1e-6)


@pytest.mark.parametrize("factor, settled", [(0.0, False), (0.45, False), (2.2, False), (0.55, True), (1.8, True)])
def test_loop_outside_its_design_range_gives_the_run_length(tmp_path, run, factor, settled):
    args = runs.startup(tmp_path, settle=(2.01e-6, 3.01e-6), loop_level=factor * runs.LOOP_DESIGN)
    code, figures, error = run("startup", tmp_path, *args)
    assert code == 0, error
    loops = [figures[f"loop_us_{number}"] for number in (1, 2, 3)]
    if settled:
        assert max(loops) < 2.1
        assert figures["start_us"] == pytest.approx(3.02, abs=1e-6)
    else:
        assert loops == [220.0, 220.0, 220.0]
        assert figures["start_us"] == 220.0
    assert figures["start_us_3"] == pytest.approx(3.02, abs=1e-6)


@pytest.mark.parametrize("corner, loop_design, settled", [("tt", "tt=9.6e-6,ss_cold=38.4e-6", True),
                                                          ("tt", "ss_cold=38.4e-6,tt=9.6e-6", True),
                                                          ("ss_cold", "tt=9.6e-6,ss_cold=38.4e-6", False),
                                                          ("ss_cold", "9.6e-6", True)])
def test_design_current_is_the_corners_own(tmp_path, run, corner, loop_design, settled):
    args = runs.startup(tmp_path, settle=(2.01e-6, 3.01e-6))
    args[args.index("--design") + 1] = "22.7e-6"
    args[args.index("--loop-design") + 1] = loop_design
    code, figures, error = run("startup", tmp_path, *args, corner=corner)
    assert code == 0, error
    assert figures["start_us"] == pytest.approx(3.02 if settled else 220.0, abs=1e-6)


@pytest.mark.parametrize("option", ["--design", "--loop-design"])
@pytest.mark.parametrize("corner, reason", [("ff_cold", "no design current for corner ff_cold"),
                                            (None, "SIGNOFF_CORNER is not set")])
def test_corner_missing_from_a_design_list_fails(tmp_path, run, option, corner, reason):
    args = runs.startup(tmp_path)
    other = "--loop-design" if option == "--design" else "--design"
    args[args.index(other) + 1] = "20e-6"
    code, figures, error = run("startup", tmp_path, *args, corner=corner)
    assert code == 2
    assert figures == {}
    assert reason in error


@pytest.mark.parametrize("text", ["tt", "tt=22.7u", "tt=22.7e-6,tt=20e-6", "tt=-22.7e-6", "=22.7e-6", "0"])
def test_garbled_design_list_fails(tmp_path, run, text):
    args = runs.startup(tmp_path)
    args[args.index("--loop-design") + 1] = text
    code, _, error = run("startup", tmp_path, *args)
    assert code == 2
    assert text in error


def test_record_without_the_loop_current_fails(tmp_path, run):
    args = runs.startup(tmp_path)
    path = tmp_path / "startup.txt"
    vectors = read_wrdata(path)
    synth.write_wrdata(path, "time", vectors["time"], {"iref": vectors["iref"]})
    code, figures, error = run("startup", tmp_path, *args)
    assert code == 2
    assert "startup.txt: no vector iloop" in error
