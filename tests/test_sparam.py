import numpy as np
import pytest

from cases import synth

FREQUENCY = np.logspace(7, 10, 61)


def flat(s11, s12, s21, s22):
    return synth.constant_two_port(FREQUENCY, s11, s12, s21, s22)


@pytest.mark.parametrize("s21, stable", [(2.0, True), (5.0, False)])
def test_rollet_k_of_a_known_two_port(tmp_path, run, s21, stable):
    bare = flat(0.5, 0.1, s21, 0.5)
    synth.sparam_files(tmp_path, FREQUENCY, flat(0.1, 0.01, 2.0, 0.3), bare, flat(0.2, 0.01, 0.1, 0.2))
    code, figures, error = run("sparam", tmp_path)
    assert code == 0, error
    expected = synth.rollet_k(0.5, 0.1, s21, 0.5)
    assert figures["k_min"] == pytest.approx(expected, rel=1e-3)
    assert (figures["k_min"] > 1) == stable
    assert figures["k_cm_min"] == pytest.approx(synth.rollet_k(0.2, 0.01, 0.1, 0.2), rel=1e-3)


def test_gain_into_open_output_and_s11(tmp_path, run):
    s11, s12, s21, s22 = 0.2, 0.0, 3.0, 0.4
    synth.sparam_files(tmp_path, FREQUENCY, flat(s11, s12, s21, s22), flat(0.5, 0.1, 2.0, 0.5), flat(0.2, 0.01, 0.1, 0.2))
    code, figures, error = run("sparam", tmp_path)
    assert code == 0, error
    # unilateral: an open output reflects fully, so b2 = s21 a1 + s22 b2 and v = a + b
    a1 = 1.0
    b1 = s11 * a1
    b2 = s21 * a1 / (1 - s22)
    gain = (b2 + b2) / (a1 + b1)
    assert figures["gain_min_db"] == pytest.approx(20 * np.log10(abs(gain)), abs=0.01)
    assert figures["s11_max_db"] == pytest.approx(20 * np.log10(s11), abs=0.01)


def test_worst_gain_and_s11_in_band_are_taken_either_way(tmp_path, run):
    for dip in (60e6, 800e6):
        s21 = np.where(np.isclose(FREQUENCY, FREQUENCY[np.argmin(abs(FREQUENCY - dip))]), 1.5, 3.0)
        s11 = np.where(np.isclose(FREQUENCY, FREQUENCY[np.argmin(abs(FREQUENCY - dip))]), 0.5, 0.1)
        loaded = synth.constant_two_port(FREQUENCY, s11, 0.0, s21, 0.0)
        synth.sparam_files(tmp_path, FREQUENCY, loaded, flat(0.5, 0.1, 2.0, 0.5), flat(0.2, 0.01, 0.1, 0.2))
        code, figures, error = run("sparam", tmp_path)
        assert code == 0, error
        assert figures["s11_max_db"] == pytest.approx(20 * np.log10(0.5), abs=0.01)
        assert figures["gain_min_db"] == pytest.approx(20 * np.log10(2 * 1.5 / 1.5), abs=0.01)


def test_collapsed_output_common_mode_fails(tmp_path, run):
    synth.sparam_files(tmp_path, FREQUENCY, flat(0.2, 0.0, 3.0, 0.4), flat(0.5, 0.1, 2.0, 0.5),
                       flat(0.2, 0.01, 0.1, 0.2), vcm=0.05)
    code, _, error = run("sparam", tmp_path)
    assert code != 0
    assert "common mode" in error


def test_sweep_short_of_the_band_fails(tmp_path, run):
    short = np.logspace(7, 8.5, 20)
    synth.sparam_files(tmp_path, short, synth.constant_two_port(short, 0.2, 0, 3, 0.4),
                       synth.constant_two_port(short, 0.5, 0.1, 2, 0.5), synth.constant_two_port(short, 0.2, 0.01, 0.1, 0.2))
    code, _, error = run("sparam", tmp_path)
    assert code != 0
    assert "does not cover" in error


def test_hand_built_single_ended_ports(tmp_path, run):
    # each side amplifies by g into its own output, so the differential gain is g and the common one too;
    # written without skrf so that a wrong port pairing in the measurement shows
    g, s11 = 2.0, 0.2
    single = np.zeros((len(FREQUENCY), 4, 4), dtype=complex)
    single[:, 0, 0] = single[:, 1, 1] = s11
    single[:, 2, 0] = single[:, 3, 1] = g
    single[:, 0, 2] = single[:, 1, 3] = 0.01
    synth.single_ended_files(tmp_path, FREQUENCY, single, single)
    code, figures, error = run("sparam", tmp_path)
    assert code == 0, error
    # an open output reflects b2 = g a1 back, so the input sees s11 + 0.01 g
    reflection = s11 + 0.01 * g
    gain = 2 * g / (1 + reflection)
    assert figures["gain_min_db"] == pytest.approx(20 * np.log10(gain), abs=0.01)
    assert figures["s11_max_db"] == pytest.approx(20 * np.log10(reflection), abs=0.01)


def dips(frequency, centres, depths, base=2.0):
    """s21 of base with a bump of the given height at each centre, a tenth of a decade wide."""
    s21 = np.full(len(frequency), base)
    for centre, depth in zip(centres, depths):
        s21 += depth * np.exp(-((np.log10(frequency) - np.log10(centre)) / 0.1) ** 2)
    return s21


@pytest.mark.parametrize("heights", [(3.0, 1.0), (1.0, 3.0)])
def test_worst_k_is_found_early_or_late(tmp_path, run, heights):
    frequency = np.logspace(7, 10, 121)
    early, late = frequency[12], frequency[100]
    s21 = dips(frequency, (early, late), heights)
    bare = synth.constant_two_port(frequency, 0.5, 0.1, s21, 0.5)
    synth.sparam_files(tmp_path, frequency, synth.constant_two_port(frequency, 0.1, 0.01, 2.0, 0.3), bare,
                       synth.constant_two_port(frequency, 0.2, 0.01, 0.1, 0.2))
    code, figures, error = run("sparam", tmp_path)
    assert code == 0, error
    worst = early if heights[0] > heights[1] else late
    assert figures["k_min"] == pytest.approx(synth.rollet_k(0.5, 0.1, 2.0 + max(heights), 0.5), rel=1e-3)
    assert figures["k_min_mhz"] == pytest.approx(worst / 1e6, rel=1e-3)


def test_k_outside_the_band_is_ignored(tmp_path, run):
    frequency = np.logspace(6, 10.5, 181)
    inside, below, above = 1e9, frequency[20], frequency[175]
    s21 = dips(frequency, (inside, below, above), (1.0, 6.0, 6.0))
    bare = synth.constant_two_port(frequency, 0.5, 0.1, s21, 0.5)
    synth.sparam_files(tmp_path, frequency, synth.constant_two_port(frequency, 0.1, 0.01, 2.0, 0.3), bare,
                       synth.constant_two_port(frequency, 0.2, 0.01, 0.1, 0.2))
    code, figures, error = run("sparam", tmp_path)
    assert code == 0, error
    assert below < 10e6 and above > 10e9
    assert figures["k_min"] == pytest.approx(synth.rollet_k(0.5, 0.1, 3.0, 0.5), rel=1e-3)
    assert figures["k_min_mhz"] == pytest.approx(1000.0, rel=1e-3)


def test_pin_capacitance_of_a_known_input(tmp_path, run):
    # a differential input of 200 ohm in parallel with 0.15 pF: each pin sees 0.30 pF
    conductance, capacitance = 1 / 200, 0.15e-12
    z_in = 1 / (conductance + 2j * np.pi * FREQUENCY * capacitance)
    s11 = (z_in - 100) / (z_in + 100)
    loaded = synth.constant_two_port(FREQUENCY, s11, 0.0, 3.0, 0.4)
    synth.sparam_files(tmp_path, FREQUENCY, loaded, flat(0.5, 0.1, 2.0, 0.5), flat(0.2, 0.01, 0.1, 0.2))
    code, figures, error = run("sparam", tmp_path)
    assert code == 0, error
    assert figures["cx_pf_860mhz"] == pytest.approx(0.30, rel=1e-3)


@pytest.mark.parametrize("heights", [(3.0, 1.0), (1.0, 3.0)])
def test_common_mode_k_is_taken_over_the_whole_sweep(tmp_path, run, heights):
    # a shallow dip in the band, the two to find at 20 MHz and 5 GHz, and deeper ones outside 10 MHz to 10 GHz
    frequency = np.logspace(6, 10.5, 181)
    inside, early, late, below, above = frequency[[100, 52, 148, 20, 175]]
    s21 = dips(frequency, (inside, early, late, below, above), (0.5, *heights, 6.0, 6.0), base=0.1)
    common = synth.constant_two_port(frequency, 0.2, 0.01, s21, 0.2)
    synth.sparam_files(tmp_path, frequency, synth.constant_two_port(frequency, 0.1, 0.01, 2.0, 0.3),
                       synth.constant_two_port(frequency, 0.5, 0.1, 2.0, 0.5), common)
    code, figures, error = run("sparam", tmp_path)
    assert code == 0, error
    assert 50e6 < inside < 860e6 and 10e6 < early < 50e6 and 860e6 < late < 10e9 and below < 10e6 < 10e9 < above
    assert figures["k_cm_min"] == pytest.approx(synth.rollet_k(0.2, 0.01, 0.1 + max(heights), 0.2), rel=1e-3)
