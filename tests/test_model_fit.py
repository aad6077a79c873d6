"""Known-answer tests of the model's extraction: phasors, fits, the branch and the worst pick."""

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))

from tank_model import ModelError, extract, fit  # noqa: E402

FREQUENCY = 2.44e9
VARACTOR = {"c_min": 150e-15, "c_slope": -20e-15, "c_step1": 550e-15, "c_step2": 250e-15,
            "c_step3": 300e-15, "v_mid1": 0.25, "v_width1": 0.08, "v_mid2": 0.45, "v_width2": 0.2,
            "v_mid3": 1.2, "v_width3": 0.3}


# phasor
def test_phasor_amplitude_and_phase():
    time = np.sort(np.random.default_rng(3).uniform(0, 20e-9, 20000))
    value = 0.3 * np.cos(2 * math.pi * FREQUENCY * time + 0.4) + 0.05 * np.cos(6 * math.pi * FREQUENCY * time)
    result = fit.phasor(time, value, FREQUENCY, 5e-9, 20)
    assert abs(result) == pytest.approx(0.3, rel=1e-3)
    # phase is counted from the window's start
    expected = 0.4 + 2 * math.pi * FREQUENCY * 5e-9
    assert math.cos(np.angle(result) - expected) == pytest.approx(1, abs=1e-5)


def test_phasor_window_outside_data_fails():
    time = np.linspace(0, 5e-9, 100)
    with pytest.raises(ModelError):
        fit.phasor(time, np.sin(time), FREQUENCY, 2e-9, 20)


# varactor fit and branch
def test_varactor_fit_recovers_curve():
    v = np.linspace(-0.5, 1.3, 221)
    c = fit.varactor_capacitance(v, **VARACTOR)
    found = fit.fit_varactor(v, c, (0.1, 0.7))
    assert np.max(np.abs(fit.varactor_capacitance(v, **found) - c)) < 0.01 * np.max(c)


def test_varactor_charge_is_integral_of_capacitance():
    v = np.linspace(-0.5, 1.3, 4001)
    charge = fit.varactor_charge(v, **VARACTOR)
    assert np.gradient(charge, v)[1:-1] == pytest.approx(fit.varactor_capacitance(v, **VARACTOR)[1:-1],
                                                         rel=1e-3)


def test_varactor_fit_rejects_garbled_curve():
    v = np.linspace(-0.5, 1.3, 221)
    c = fit.varactor_capacitance(v, **VARACTOR)
    c[50] = np.nan
    with pytest.raises(ModelError):
        fit.fit_varactor(v, c)
    with pytest.raises(ModelError):
        fit.fit_varactor(v[:10], c[:10])


def test_branch_small_signal_is_series():
    c_var = fit.varactor_capacitance([0.4], **VARACTOR)[0]
    assert fit.branch_capacitance(1e-5, 0.4, 5e-12, VARACTOR) == pytest.approx(fit.series(5e-12, c_var),
                                                                                rel=1e-4)


def test_branch_linear_varactor_keeps_its_value():
    linear = dict(VARACTOR, c_slope=0, c_step1=0, c_step2=0, c_step3=0, c_min=1e-12)
    assert fit.branch_capacitance(0.3, 0.4, 4e-12, linear) == pytest.approx(0.8e-12, rel=1e-4)


def test_branch_falls_on_the_knee():
    # Above the steep rise the swing reaches down into the depletion floor, so the mean falls.
    small = fit.branch_capacitance(1e-4, 0.4, 5e-12, VARACTOR)
    assert fit.branch_capacitance(0.2, 0.4, 5e-12, VARACTOR) < small


# pair limiting
def test_limiter_gain_limits():
    assert fit.limiter_gain(0.0)[0] == pytest.approx(1.0)
    assert fit.limiter_gain(200.0)[0] == pytest.approx(4 / (math.pi * 200), rel=1e-2)


def test_limiter_fit_recovers_pair():
    g_pair, i_limit, g_net = 6e-3, 0.9e-3, 5e-3
    amplitudes = [0.3, 0.45]
    shifts = [g_pair * (1 - fit.limiter_gain(g_pair * a / i_limit)[0]) for a in amplitudes]
    found_pair, found_limit = fit.fit_limiter(amplitudes, shifts, g_net)
    assert found_pair == pytest.approx(g_pair, rel=0.03)
    assert found_limit == pytest.approx(i_limit, rel=0.03)


def test_limiter_fit_needs_limiting():
    with pytest.raises(ModelError):
        fit.fit_limiter([0.3, 0.45], [-1e-4, 2e-4], 5e-3)


def test_cubic_term_known_answer():
    assert fit.cubic_term([0.2, 0.4], [0.75 * 3e-13 * 0.04, 0.75 * 3e-13 * 0.16]) == pytest.approx(3e-13)


# resonance and the worst pick
def test_crossing_frequency():
    frequency = np.linspace(2e9, 3e9, 101)
    susceptance = 1e-12 * 2 * math.pi * frequency - 1 / (2 * math.pi * frequency * 4e-9)
    expected = 1 / (2 * math.pi * math.sqrt(4e-9 * 1e-12))
    assert fit.crossing_frequency(frequency, susceptance) == pytest.approx(expected, rel=1e-4)
    with pytest.raises(ModelError):
        fit.crossing_frequency(frequency, -np.abs(susceptance) - 1)


@pytest.mark.parametrize("order", [(0, 7), (7, 0)])
def test_worst_error_either_order(order):
    reference = {0: 2.5e9, 7: 2.3e9}
    model = {order[0]: reference[order[0]] * 1.001, order[1]: reference[order[1]] * 0.996}
    error, where = fit.worst_error(model, reference)
    assert error == pytest.approx(0.4)
    assert where == order[1]


def test_worst_error_needs_same_points():
    with pytest.raises(ModelError):
        fit.worst_error({0: 2.5e9}, {0: 2.5e9, 7: 2.3e9})


# reading the decks' lines
def test_echoed_reads_and_rejects():
    text = "model code 3 tune 0.6 f_hz = 2.41E+09\ntransistor code 5 vpp_v = 0.65\n"
    assert extract.echoed(text, "model") == {(3, 0.6, "f_hz"): 2.41e9}
    assert extract.echoed(text, "transistor") == {(5, None, "vpp_v"): 0.65}
    with pytest.raises(ModelError):
        extract.echoed("model code 3 tune 0.6 f_hz = nan\n", "model")
    with pytest.raises(ModelError):
        extract.echoed("model code 3 tune 0.6 f_hz = 2.4x9\n", "model")
