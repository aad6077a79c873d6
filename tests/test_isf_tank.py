"""ISF of an ideal LC tank from charge kicks through ngspice, and its phase noise."""

import math
import os
import shutil
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))

from isf import noise, spice, waveform  # noqa: E402

CASE = os.path.join(os.path.dirname(__file__), "cases", "ideal_tank.sp")
CAPACITANCE = 4e-12
RESISTANCE = 200.0
PHASES = 16
SPACING = 20          # periods between kicks
SETTLE = 60e-9
FRACTION = 2e-3       # kick charge as a share of q_max


def simulate(folder, name, kicks, tstop):
    with open(CASE) as handle:
        template = handle.read()
    deck = template.format(kicks=kicks, tstop=f"{tstop:.4e}", output=f"{name}.txt")
    spice.run(deck, name, str(folder))
    table = spice.read_table(os.path.join(folder, f"{name}.txt"), ["v(a)"])
    return table["time"], table["v(a)"]


def pulses(times, charge, width=10e-12):
    points = ["0 0"]
    for centre in times:
        peak = 2 * charge / width
        points += [f"{centre - width / 2:.6e} 0", f"{centre:.6e} {peak:.6e}", f"{centre + width / 2:.6e} 0"]
    return " ".join(points)


@pytest.fixture(scope="module")
def tank_isf(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed, so the tank case cannot run")
    folder = tmp_path_factory.mktemp("tank")
    tstop = SETTLE + (PHASES + 2) * SPACING * 0.4e-9
    reference = simulate(folder, "reference", "", tstop)
    time, value = reference
    t_period = waveform.period(time, value, SETTLE - 10e-9, SETTLE)
    amplitude = waveform.amplitude(time, value, SETTLE - 10e-9, SETTLE)
    q_max = CAPACITANCE * amplitude
    charge = FRACTION * q_max
    rising = waveform.crossings(time, value)
    rising = rising[rising > SETTLE]
    kick_times = np.array([rising[k * SPACING] + k / PHASES * t_period for k in range(PHASES)])

    kicked = simulate(folder, "kicked", f"ikick 0 a pwl({pulses(kick_times, charge)})", tstop)
    steps, drifts = waveform.phase_steps(reference, kicked, t_period, kick_times, 2e-9)
    return steps / charge, q_max, t_period, amplitude, drifts


def test_isf_is_a_cosine_from_the_rising_crossing(tank_isf):
    h, q_max, _, _, drifts = tank_isf
    gamma = h * q_max
    x = np.arange(PHASES) / PHASES * 2 * math.pi
    # A charge kick at the rising zero crossing advances the phase the most
    # and one at the falling crossing retards it, so Gamma(x) = cos(x).
    assert gamma[0] == pytest.approx(1.0, abs=0.08)
    assert gamma[PHASES // 2] == pytest.approx(-1.0, abs=0.08)
    assert abs(gamma[PHASES // 4]) < 0.08
    assert abs(gamma[3 * PHASES // 4]) < 0.08
    assert np.max(np.abs(gamma - np.cos(x))) < 0.1
    assert np.max(np.abs(drifts)) < 0.05 * np.max(np.abs(h * FRACTION * q_max))


def test_white_noise_gives_the_hajimiri_number(tank_isf):
    h, q_max, t_period, amplitude, _ = tank_isf
    temperature = 300.0
    density = 4 * noise.BOLTZMANN * temperature / RESISTANCE
    ours = noise.dbc(noise.source_density(h, density, 0.0, 1e6))
    # Resistor noise alone on an LC tank: kT / (R C^2 A^2 dw^2)
    closed_form = noise.dbc(noise.BOLTZMANN * temperature
                            / (RESISTANCE * CAPACITANCE ** 2 * amplitude ** 2 * (2 * math.pi * 1e6) ** 2))
    assert ours == pytest.approx(closed_form, abs=1.0)
    assert 1 / t_period == pytest.approx(1 / (2 * math.pi * math.sqrt(1e-9 * CAPACITANCE)), rel=0.02)
