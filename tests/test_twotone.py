import math

import numpy as np
import pytest

from cases import synth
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


def test_unequal_source_tones_fail(tmp_path):
    time = synth.time_axis()
    emf = 0.05 * np.cos(2 * np.pi * 95e6 * time) + 0.04 * np.cos(2 * np.pi * 105e6 * time)
    synth.write_wrdata(tmp_path / "iip3.txt", "time", time, {"vout": emf, "vin": emf / 2, "emf": emf})
    with pytest.raises(MeasurementError):
        analyse(read_wrdata(tmp_path / "iip3.txt"))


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
