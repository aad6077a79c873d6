"""Known-answer tests of the ISF maths: phase steps, fits, the noise sum and the worst pick."""

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))

from isf import IsfError, noise, waveform  # noqa: E402

FREQUENCY = 2.4e9
PERIOD = 1 / FREQUENCY


def sampled_sine(stop, phase_at, rng):
    """A sine on an uneven time grid, with phase_at(t) added to its phase."""
    steps = rng.uniform(0.5, 1.5, size=int(stop / (PERIOD / 60)) + 10) * PERIOD / 60
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time = time[time <= stop]
    return time, 0.25 * np.sin(2 * math.pi * FREQUENCY * time + phase_at(time))


# phase steps
@pytest.mark.parametrize("step", [0.05, -0.05, 0.002])
def test_phase_step_recovered(step):
    rng = np.random.default_rng(7)
    reference = sampled_sine(40e-9, lambda t: 0 * t, rng)
    kicked = sampled_sine(40e-9, lambda t: np.where(t > 20e-9, step, 0.0), rng)
    before = waveform.phase_offset(reference, kicked, PERIOD, 15e-9, 19e-9)
    after = waveform.phase_offset(reference, kicked, PERIOD, 30e-9, 38e-9)
    assert abs(before) < 0.01 * abs(step)
    assert after == pytest.approx(step, rel=0.01)


def test_advanced_waveform_reads_positive():
    rng = np.random.default_rng(3)
    reference = sampled_sine(10e-9, lambda t: 0 * t, rng)
    advanced = sampled_sine(10e-9, lambda t: 0 * t + 0.1, rng)
    assert waveform.phase_offset(reference, advanced, PERIOD, 2e-9, 9e-9) > 0


def test_steps_from_a_train_of_kicks():
    rng = np.random.default_rng(11)
    kick_times = 10e-9 + np.arange(6) * 5e-9
    sizes = np.array([0.01, -0.02, 0.03, 0.0, -0.005, 0.015])

    def phase(t):
        return sum(size * (t > when) for size, when in zip(sizes, kick_times))

    reference = sampled_sine(45e-9, lambda t: 0 * t, rng)
    kicked = sampled_sine(45e-9, phase, rng)
    steps, drifts = waveform.phase_steps(reference, kicked, PERIOD, kick_times, 2e-9)
    assert np.allclose(steps, sizes, atol=1e-4)
    assert np.max(np.abs(drifts)) < 1e-4


def test_period_and_amplitude():
    rng = np.random.default_rng(5)
    time, value = sampled_sine(20e-9, lambda t: 0 * t, rng)
    assert waveform.period(time, value, 2e-9, 18e-9) == pytest.approx(PERIOD, rel=1e-5)
    assert waveform.amplitude(time, value, 2e-9, 18e-9) == pytest.approx(0.25, rel=1e-3)


def test_large_shift_is_refused():
    rng = np.random.default_rng(2)
    reference = sampled_sine(10e-9, lambda t: 0 * t, rng)
    shifted = sampled_sine(10e-9, lambda t: 0 * t + 2.0, rng)
    with pytest.raises(IsfError):
        waveform.phase_offset(reference, shifted, PERIOD, 2e-9, 9e-9)


# noise fit and sum
def test_white_flicker_fit():
    frequency = np.array([1e6, 1e7, 1e8, 1e9])
    density = 2e-22 + 3e-16 / frequency
    white, flicker = noise.fit_white_flicker(frequency, density)
    assert white == pytest.approx(2e-22, rel=1e-6)
    assert flicker == pytest.approx(3e-16, rel=1e-6)


def test_sum_matches_hajimiri_for_a_sine_isf():
    q_max = 1e-12
    x = np.arange(16) / 16 * 2 * math.pi
    h = np.cos(x) / q_max
    density = 1.6e-22
    ours = noise.source_density(h, density, 0.0, 1e6)
    expected = noise.hajimiri(1 / math.sqrt(2), q_max, density, 1e6)
    assert ours == pytest.approx(expected, rel=1e-9)
    # Hajimiri and Lee: Gamma_rms^2 S / (2 q_max^2 dw^2), so a sine ISF of
    # unit amplitude gives S / (4 q_max^2 dw^2)
    assert ours == pytest.approx(density / (4 * q_max ** 2 * (2 * math.pi * 1e6) ** 2), rel=1e-9)


def test_flicker_adds_through_the_mean():
    h = np.full(16, 3e11)
    ours = noise.source_density(h, 0.0, 1e-20, 1e6)
    assert ours == pytest.approx((3e11) ** 2 * 1e-20 / (2 * (2 * math.pi * 1e6) ** 2), rel=1e-9)
    odd = np.concatenate([np.full(8, 3e11), np.full(8, -3e11)])
    assert noise.source_density(odd, 0.0, 1e-20, 1e6) == pytest.approx(0.0, abs=1e-30)


def test_fm_density():
    assert noise.fm_density(10e6, 1e-16, 1e6) == pytest.approx(100e12 * 1e-16 / 2e12)


# worst of the codes, in both orders
@pytest.mark.parametrize("figures, name", [
    ({"pn_code0_dbc": -110.0, "pn_code7_dbc": -115.0}, "pn_code0_dbc"),
    ({"pn_code0_dbc": -115.0, "pn_code7_dbc": -110.0}, "pn_code7_dbc"),
    ({"pn_code7_dbc": -112.0, "pn_code0_dbc": -111.5}, "pn_code0_dbc"),
])
def test_worst_code(figures, name):
    assert noise.worst(figures) == (name, figures[name])


def test_worst_refuses_nan_and_nothing():
    with pytest.raises(IsfError):
        noise.worst({"pn_code0_dbc": float("nan"), "pn_code7_dbc": -110.0})
    with pytest.raises(IsfError):
        noise.worst({})


@pytest.mark.parametrize("value", [0.0, -1e-12, float("nan"), float("inf")])
def test_dbc_refuses_non_positive(value):
    with pytest.raises(IsfError):
        noise.dbc(value)


def test_fit_refuses_bad_density():
    with pytest.raises(IsfError):
        noise.fit_white_flicker([1e6, 1e9], [1e-22, float("nan")])
    with pytest.raises(IsfError):
        noise.fit_white_flicker([1e6], [1e-22])
