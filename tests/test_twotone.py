import math

import numpy as np
import pytest

from cases import runs, synth
from rigtune.spicedata import MeasurementError, read_wrdata
from rigtune.twotone import analyse, dbm_available


def closed_form_iip3_dbm(a1, a3):
    amplitude = math.sqrt(4.0 / 3.0 * abs(a1 / a3))
    # the emf is twice the pin voltage on a matched input
    return 10 * math.log10((2 * amplitude) ** 2 / (8 * 100) / 1e-3)


@pytest.mark.parametrize("a3", [-0.8, 0.8, -0.05])
def test_cubic_matches_closed_form(tmp_path, a3):
    a1 = 4.0
    synth.cubic_two_tone(tmp_path / "iip3.txt", a1, a3, amplitude=0.004)
    figures = analyse(read_wrdata(tmp_path / "iip3.txt"))
    assert figures["iip3_dbm"] == pytest.approx(closed_form_iip3_dbm(a1, a3), abs=0.1)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(a1), abs=0.01)


def test_swapped_tone_order(tmp_path):
    synth.cubic_two_tone(tmp_path / "iip3.txt", 4.0, -0.8, amplitude=0.004)
    vectors = read_wrdata(tmp_path / "iip3.txt")
    assert analyse(vectors, tones=(105e6, 95e6)) == pytest.approx(analyse(vectors, tones=(95e6, 105e6)))


@pytest.mark.parametrize("low, high", [(2e-4, 5e-5), (5e-5, 2e-4)])
def test_worse_product_is_taken_on_either_side(tmp_path, low, high):
    amplitude = 0.025
    synth.phasor_two_tone(tmp_path / "iip3.txt", 5.0, 5.0, low, high, amplitude)
    figures = analyse(read_wrdata(tmp_path / "iip3.txt"))
    pin = dbm_available(2 * amplitude)
    worst = max(low, high)
    expected = pin + 20 * math.log10(5.0 * amplitude / worst) / 2
    assert figures["iip3_dbm"] == pytest.approx(expected, abs=0.01)
    for tones in ((95e6, 105e6), (105e6, 95e6)):
        assert analyse(read_wrdata(tmp_path / "iip3.txt"), tones=tones)["iip3_dbm"] == pytest.approx(expected, abs=0.01)


@pytest.mark.parametrize("low, high", [(3.0, 6.0), (6.0, 3.0)])
def test_lower_gain_is_taken(tmp_path, low, high):
    synth.phasor_two_tone(tmp_path / "iip3.txt", low, high, 1e-5, 1e-5)
    figures = analyse(read_wrdata(tmp_path / "iip3.txt"))
    assert figures["gain_db"] == pytest.approx(20 * math.log10(3.0), abs=0.01)


def test_hundred_ohm_load_takes_the_available_power(tmp_path):
    # a 100 ohm resistor on a 100 ohm source: the pins see half the emf
    time = synth.time_axis()
    emf = 0.05 * (np.cos(2 * np.pi * 95e6 * time) + np.cos(2 * np.pi * 105e6 * time))
    pins = emf * 100 / (100 + 100)
    synth.write_wrdata(tmp_path / "iip3.txt", "time", time, {"vout": pins + 1e-6 * np.cos(2 * np.pi * 85e6 * time) + 1e-6 * np.cos(2 * np.pi * 115e6 * time), "vin": pins, "emf": emf})
    figures = analyse(read_wrdata(tmp_path / "iip3.txt"))
    delivered_dbm = 10 * math.log10(0.025**2 / (2 * 100) / 1e-3)
    assert figures["pin_dbm"] == pytest.approx(delivered_dbm, abs=0.05)


@pytest.mark.parametrize("ratio_db, passes", [(0.4, True), (-0.4, True), (0.6, False), (-0.6, False)])
def test_unequal_source_tones_fail(tmp_path, ratio_db, passes):
    time = synth.time_axis()
    pins = 0.025 * np.cos(2 * np.pi * 95e6 * time) + 0.025 * 10 ** (ratio_db / 20) * np.cos(2 * np.pi * 105e6 * time)
    synth.write_wrdata(tmp_path / "iip3.txt", "time", time, {"vout": 4 * pins - 0.8 * pins**3, "vin": pins, "emf": 2 * pins})
    vectors = read_wrdata(tmp_path / "iip3.txt")
    if passes:
        assert analyse(vectors)["gain_db"] == pytest.approx(20 * math.log10(4), abs=0.01)
    else:
        with pytest.raises(MeasurementError, match="source tones differ"):
            analyse(vectors)


def test_tone_off_the_bins_fails(tmp_path):
    synth.cubic_two_tone(tmp_path / "iip3.txt", 4.0, -0.8, amplitude=0.004, tones=(95e6, 105e6))
    with pytest.raises(MeasurementError):
        analyse(read_wrdata(tmp_path / "iip3.txt"), tones=(96.3e6, 105e6))


def test_cancel_module_subtracts_the_grounded_copy(tmp_path, run):
    def grounded(time, tone):
        vin = 0.025 * (tone(95e6) + tone(105e6))
        vout = 2.0 * vin + 4e-5 * (tone(85e6) + tone(115e6))
        return {"vout_gnd": vout, "vin_gnd": vin}

    synth.phasor_two_tone(tmp_path / "cancel.txt", 4.0, 4.0, 1e-5, 1e-5, extra=grounded)
    code, figures, _ = run("cancel", tmp_path)
    assert code == 0
    expected = 20 * math.log10(4.0 / 1e-5) / 2 - 20 * math.log10(2.0 / 4e-5) / 2
    assert figures["improvement_db"] == pytest.approx(expected, abs=0.01)
    assert figures["improvement_db"] > 0


def exact_cubic_figures(a1, a3, amplitude=runs.TONE):
    """IIP3 and gain of a1 x + a3 x^3 at two equal tones, from its exact tone and product amplitudes."""
    tone = a1 * amplitude + 9 / 4 * a3 * amplitude**3
    product = 3 / 4 * a3 * amplitude**3
    iip3 = dbm_available(2 * amplitude) - 20 * math.log10(abs(product / tone)) / 2
    return float(iip3), 20 * math.log10(abs(tone) / amplitude)


def drifting_cubic(path, a1, a3, step_at=None, step=1.0, tau=None, drift=0.0, which="product"):
    """The bench's 600 ns record of a cubic whose product (or tone) coefficient steps by a factor at step_at,
    or settles exponentially by drift with time constant tau, as an unsettled coupling capacitor would."""
    time = runs.two_tone_time()
    factor = np.ones_like(time)
    if step_at is not None:
        factor[time >= step_at] = step
    if tau is not None:
        factor *= 1 - drift * np.exp(-time / tau)
    x = runs.tones(time)
    if which == "product":
        vout = a1 * x + a3 * factor * x**3
    else:
        vout = a1 * factor * x + a3 * x**3
    synth.write_wrdata(path, "time", time, {"vout": vout, "vin": x, "emf": 2 * x})


@pytest.mark.parametrize("which", ["product", "tone"])
def test_unsettled_record_fails(tmp_path, which):
    drifting_cubic(tmp_path / "iip3.txt", runs.A1, runs.A3, tau=450e-9, drift=0.3, which=which)
    with pytest.raises(MeasurementError, match="has not settled"):
        analyse(read_wrdata(tmp_path / "iip3.txt"))


@pytest.mark.parametrize("which", ["product", "tone"])
def test_settled_record_passes(tmp_path, which):
    drifting_cubic(tmp_path / "iip3.txt", runs.A1, runs.A3, tau=10e-9, drift=0.3, which=which)
    figures = analyse(read_wrdata(tmp_path / "iip3.txt"))
    iip3, gain = exact_cubic_figures(runs.A1, runs.A3)
    assert figures["iip3_dbm"] == pytest.approx(iip3, abs=0.005)
    assert figures["iip3_prev_dbm"] == pytest.approx(iip3, abs=0.005)
    assert figures["gain_db"] == pytest.approx(gain, abs=0.005)


@pytest.mark.parametrize("moved_db, settled", [(0.08, True), (-0.08, True), (0.12, False), (-0.12, False)])
def test_settling_bound_is_a_tenth_of_a_db(tmp_path, moved_db, settled):
    # a step of the product at 400 ns moves IIP3 between the last two periods by exactly moved_db
    step = 10 ** (-moved_db / 10)
    drifting_cubic(tmp_path / "iip3.txt", runs.A1, runs.A3, step_at=400e-9, step=step)
    vectors = read_wrdata(tmp_path / "iip3.txt")
    if settled:
        figures = analyse(vectors)
        assert figures["iip3_dbm"] - figures["iip3_prev_dbm"] == pytest.approx(moved_db, abs=0.002)
    else:
        with pytest.raises(MeasurementError, match="has not settled"):
            analyse(vectors)


def test_first_period_is_left_out(tmp_path):
    drifting_cubic(tmp_path / "iip3.txt", runs.A1, runs.A3, step_at=200e-9, step=2.0)
    figures = analyse(read_wrdata(tmp_path / "iip3.txt"))
    assert figures["iip3_dbm"] == pytest.approx(exact_cubic_figures(runs.A1, 2 * runs.A3)[0], abs=0.005)


def test_record_of_one_period_fails(tmp_path):
    synth.cubic_two_tone(tmp_path / "iip3.txt", 4.0, -0.8, amplitude=0.004)
    vectors = {name: values[:5000] for name, values in read_wrdata(tmp_path / "iip3.txt").items()}
    with pytest.raises(MeasurementError, match="fewer than 2 whole periods"):
        analyse(vectors)


@pytest.mark.parametrize("samples, passes", [(8001, True), (8000, False)])
def test_record_of_exactly_two_periods(tmp_path, samples, passes):
    # 8001 samples at 50 ps span exactly two 200 ns periods and leave the first sample out of both,
    # where a volt must not move the figures. One sample fewer spans less than two periods.
    synth.cubic_two_tone(tmp_path / "iip3.txt", 4.0, -0.8, amplitude=0.004)
    vectors = {name: values[:samples].copy() for name, values in read_wrdata(tmp_path / "iip3.txt").items()}
    vectors["vout"][0] += 1.0
    if passes:
        iip3, gain = exact_cubic_figures(4.0, -0.8, amplitude=0.004)
        figures = analyse(vectors)
        assert figures["iip3_dbm"] == pytest.approx(iip3, abs=0.002)
        assert figures["iip3_prev_dbm"] == pytest.approx(iip3, abs=0.002)
        assert figures["gain_db"] == pytest.approx(gain, abs=0.002)
    else:
        with pytest.raises(MeasurementError, match="fewer than 2 whole periods"):
            analyse(vectors)


@pytest.mark.parametrize("gains, products", [((3.0, 6.0), (1e-4, 1.5e-4)), ((6.0, 3.0), (1.5e-4, 1e-4))])
def test_each_product_is_read_against_its_own_tone(tmp_path, gains, products):
    amplitude = 0.025
    synth.phasor_two_tone(tmp_path / "iip3.txt", *gains, *products, amplitude)
    figures = analyse(read_wrdata(tmp_path / "iip3.txt"))
    im3_low = 20 * math.log10(products[0] / (gains[0] * amplitude))
    im3_high = 20 * math.log10(products[1] / (gains[1] * amplitude))
    assert figures["im3_low_dbc"] == pytest.approx(im3_low, abs=0.001)
    assert figures["im3_high_dbc"] == pytest.approx(im3_high, abs=0.001)
    # 1.5e-4 against a gain of 3 would be the worse product if the pairs were swapped
    expected = dbm_available(2 * amplitude) - 20 * math.log10(1e-4 / (3 * amplitude)) / 2
    assert figures["iip3_dbm"] == pytest.approx(expected, abs=0.001)


def test_cancel_on_the_bench_record(tmp_path, run):
    runs.cancel(tmp_path)
    code, figures, error = run("cancel", tmp_path)
    assert code == 0, error
    iip3, gain = exact_cubic_figures(runs.A1, runs.A3)
    iip3_gnd, gain_gnd = exact_cubic_figures(runs.A1_GND, runs.A3_GND)
    assert figures["iip3_dbm"] == pytest.approx(iip3, abs=0.002)
    assert figures["iip3_gnd_dbm"] == pytest.approx(iip3_gnd, abs=0.002)
    assert figures["gain_db"] - figures["gain_gnd_db"] == pytest.approx(gain - gain_gnd, abs=0.002)
    assert figures["improvement_db"] == pytest.approx(iip3 - iip3_gnd, abs=0.002)
    assert figures["improvement_equal_output_db"] == pytest.approx(iip3 + gain - iip3_gnd - gain_gnd, abs=0.002)
    assert figures["improvement_equal_output_db"] - figures["improvement_db"] == pytest.approx(1.7, abs=0.05)


def test_iip3_on_the_bench_record(tmp_path, run):
    runs.iip3(tmp_path)
    code, figures, error = run("iip3", tmp_path)
    assert code == 0, error
    iip3, gain = exact_cubic_figures(runs.A1, runs.A3)
    assert figures["iip3_dbm"] == pytest.approx(iip3, abs=0.002)
    assert figures["iip3_dbm"] == pytest.approx(closed_form_iip3_dbm(runs.A1, runs.A3), abs=0.1)
    assert figures["gain_db"] == pytest.approx(gain, abs=0.002)
    assert figures["pin_dbm"] == pytest.approx(-25.0, abs=0.01)


@pytest.mark.parametrize("tones, passes", [((95e6, 105e6), True), ((95e6, 95e6), False), ((105e6, 105e6), False)])
def test_equal_tones_fail(tmp_path, tones, passes):
    runs.iip3(tmp_path)
    vectors = read_wrdata(tmp_path / "iip3.txt")
    if passes:
        iip3 = exact_cubic_figures(runs.A1, runs.A3)[0]
        assert analyse(vectors, tones=tones)["iip3_dbm"] == pytest.approx(iip3, abs=0.002)
    else:
        with pytest.raises(MeasurementError, match="two different tones"):
            analyse(vectors, tones=tones)


@pytest.mark.parametrize("text", ["95e6,95e6", "95e6", "95e6,1x5e6"])
def test_bad_tone_list_fails(tmp_path, run, text):
    runs.iip3(tmp_path)
    code, figures, error = run("iip3", tmp_path, "--tones", text)
    assert code == 2
    assert figures == {}
    assert text in error


@pytest.mark.parametrize("swapped", [False, True])
def test_swapped_emf_and_pin_columns_fail(tmp_path, run, swapped):
    runs.iip3(tmp_path)
    path = tmp_path / "iip3.txt"
    if swapped:
        lines = path.read_text().splitlines()
        lines[0] = lines[0].replace("vin", "@").replace("emf", "vin").replace("@", "emf")
        path.write_text("\n".join(lines) + "\n")
    code, figures, error = run("iip3", tmp_path)
    if swapped:
        assert code == 2
        assert "columns are swapped" in error
    else:
        assert code == 0, error
        assert figures["pin_dbm"] == pytest.approx(-25.0, abs=0.01)
        assert figures["iip3_dbm"] == pytest.approx(exact_cubic_figures(runs.A1, runs.A3)[0], abs=0.002)
