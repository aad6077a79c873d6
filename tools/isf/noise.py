"""Noise fits and the phase-noise sum over the impulse sensitivity function."""

import math

import numpy as np

from . import IsfError

BOLTZMANN = 1.380649e-23


def fit_white_flicker(frequency, density):
    """Fit S(f) = white + flicker / f with relative weights.

    Returns (white, flicker) with flicker in A^2 (the density at 1 Hz).
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if len(frequency) < 2 or len(frequency) != len(density):
        raise IsfError("a white and flicker fit needs at least two frequencies")
    if not np.all(np.isfinite(density)) or np.any(density <= 0):
        raise IsfError(f"noise density not positive and finite: {density}")
    basis = np.column_stack([1 / density, 1 / (frequency * density)])
    (white, flicker), *_ = np.linalg.lstsq(basis, np.ones_like(density), rcond=None)
    if flicker < 0:
        flicker = 0.0
        white = float(np.mean(density))
    if white < 0:
        white = 0.0
        flicker = float(np.mean(density * frequency))
    return float(white), float(flicker)


def source_density(h, white, flicker_at_offset, offset):
    """Phase-noise density of one source, in 1/Hz (not yet in dB).

    h is dphi/dq at the phases x of one cycle in rad/C, white and
    flicker_at_offset are the source's current densities at those phases
    in A^2/Hz (single-sided). The white part adds as mean(h^2 S), the
    flicker part as the square of mean(h sqrt(S)) because the slow noise is
    one process whose strength the waveform modulates.
    """
    h = np.asarray(h, dtype=float)
    white = np.broadcast_to(np.asarray(white, dtype=float), h.shape)
    flicker = np.broadcast_to(np.asarray(flicker_at_offset, dtype=float), h.shape)
    if np.any(white < 0) or np.any(flicker < 0):
        raise IsfError("negative noise density")
    omega = 2 * math.pi * offset
    total = np.mean(h ** 2 * white) + np.mean(h * np.sqrt(flicker)) ** 2
    return float(total / (2 * omega ** 2))


def hajimiri(gamma_rms, q_max, density, offset):
    """Hajimiri and Lee's 1/f^2 phase noise for one stationary white source."""
    omega = 2 * math.pi * offset
    return gamma_rms ** 2 * density / (2 * q_max ** 2 * omega ** 2)


def fm_density(sensitivity, voltage_density, offset):
    """Phase-noise density of a slow voltage that moves the frequency by K Hz/V."""
    return sensitivity ** 2 * voltage_density / (2 * offset ** 2)


def dbc(value):
    if not math.isfinite(value) or value <= 0:
        raise IsfError(f"cannot take dB of {value}")
    return 10 * math.log10(value)


def worst(figures):
    """Name and value of the largest (worst) phase noise among named figures."""
    if not figures:
        raise IsfError("no phase-noise figure to pick the worst from")
    for name, value in figures.items():
        if not math.isfinite(value):
            raise IsfError(f"phase noise of {name} is not finite")
    name = max(figures, key=lambda key: figures[key])
    return name, figures[name]
