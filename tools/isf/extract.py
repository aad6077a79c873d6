"""The oscillation and its ISF, from the transient runs."""

import math

import numpy as np

from . import IsfError, runs, waveform

READ_WINDOW_S = 2e-9
KICK_FRACTION = 4e-3        # kick charge as a share of the tank's q_max
LINEARITY_SCALE = 2.0
AMPLITUDE_DRIFT = 0.01


class Oscillation:
    """Frequency, amplitude, bias sensitivities and the settled bias of one code."""

    def __init__(self, setup, code, settled):
        self.code = code
        tag = f"code{code}"
        window = (runs.SETTLE_S - runs.READ_S, runs.SETTLE_S)
        middle = runs.SETTLE_S - runs.READ_S / 2
        time, diff = runs.differential(settled.reference)
        self.reference = (time, diff)
        self.t_period = waveform.period(time, diff, *window)
        self.frequency = 1 / self.t_period

        late = waveform.amplitude(time, diff, middle, runs.SETTLE_S)
        early = waveform.amplitude(time, diff, window[0], middle)
        final = waveform.amplitude(time, diff, settled.tstop - runs.READ_S / 2, settled.tstop)
        if late < 0.05:
            raise IsfError(f"{tag}: no oscillation (differential amplitude {late:.3g} V)")
        drift = max(abs(late - early), abs(final - late)) / late
        if drift > AMPLITUDE_DRIFT:
            raise IsfError(f"{tag}: envelope not settled at {runs.SETTLE_S * 1e9:.0f} ns "
                           f"(moves {drift * 100:.2f}%)")
        self.amplitude = late

        stepped = [1 / waveform.period(*runs.differential(table), *window) for table in settled.stepped]
        self.k_tune = (stepped[0] - stepped[1]) / (2 * runs.STEP_V)
        k_vbias = (stepped[2] - stepped[3]) / (2 * runs.STEP_V)
        self.k_varactor_gate = -self.k_tune
        self.k_pair_gate = k_vbias - self.k_varactor_gate

        # A kick's slow tail (amplitude recovery, gate bias through rppd)
        # outlasts the kick spacing, so each net's mean ISF comes from the
        # frequency change under a small static current instead.
        self.mean_h = {}
        for net, injected in zip(setup.kicked, settled.injected):
            f_injected = 1 / waveform.period(*runs.differential(injected), *window)
            self.mean_h[net] = 2 * math.pi * (f_injected - self.frequency) / runs.DC_CURRENT

        omega = 2 * math.pi * self.frequency
        self.q_max = (self.amplitude / 2) / (omega ** 2 * setup.inductance)
        self.charge = KICK_FRACTION * self.q_max

        rising = waveform.crossings(time, diff)
        rising = rising[rising > runs.SETTLE_S]
        needed = (runs.PHASES - 1) * runs.KICK_PERIODS + 2
        if len(rising) < needed:
            raise IsfError(f"{tag}: reference run too short for {runs.PHASES} kicks")
        self.kick_times = np.array([rising[k * runs.KICK_PERIODS] + k / runs.PHASES * self.t_period
                                    for k in range(runs.PHASES)])
        self.phase_times = rising[0] + np.arange(runs.PHASES) / runs.PHASES * self.t_period
        if self.kick_times[-1] + runs.KICK_PERIODS * self.t_period > settled.tstop:
            raise IsfError(f"{tag}: the last kick cannot settle before the end of the run "
                           f"({self.frequency / 1e9:.3f} GHz is below the planned range)")
        self.bias = {net: np.interp(self.phase_times, time, settled.reference[f"v({net})"])
                     for net in setup.saved}

    def voltage(self, net, phase):
        return 0.0 if net == "0" else float(self.bias[net][phase])


class Isf:
    """ISF of each kicked net, with the mean taken from the static injection."""

    def __init__(self, setup, oscillation, kicked, doubled):
        self.h = {}
        self.settle = {}
        for net, table in zip(setup.kicked, kicked):
            steps, drifts = waveform.phase_steps(
                oscillation.reference, runs.differential(table), oscillation.t_period,
                oscillation.kick_times, READ_WINDOW_S)
            kicked_h = steps / oscillation.charge
            self.h[net] = kicked_h - np.mean(kicked_h) + oscillation.mean_h[net]
            peak = np.max(np.abs(steps))
            self.settle[net] = float(np.max(np.abs(drifts)) / peak) if peak > 0 else 0.0

        self.linearity = None
        if doubled is not None:
            steps, _ = waveform.phase_steps(
                oscillation.reference, runs.differential(doubled), oscillation.t_period,
                oscillation.kick_times, READ_WINDOW_S)
            scaled = steps / (LINEARITY_SCALE * oscillation.charge)
            scaled = scaled - np.mean(scaled)
            base = self.h["tankp"] - np.mean(self.h["tankp"])
            self.linearity = float(np.max(np.abs(scaled - base)) / np.max(np.abs(base)))
