"""Fits and readings that turn block runs into model parameters."""

import math

import numpy as np

from . import ModelError


def phasor(time, value, frequency, start, periods):
    """Complex amplitude of the fundamental over a whole number of periods."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    stop = start + periods / frequency
    if time[0] > start or time[-1] < stop:
        raise ModelError(f"waveform covers {time[0]:.3e} to {time[-1]:.3e} s, not {start:.3e} to {stop:.3e} s")
    # Resampled at 64 points a period, so that the sum is exact for the first harmonics.
    grid = start + np.arange(64 * periods) / (64 * frequency)
    samples = np.interp(grid, time, value)
    return 2 * np.mean(samples * np.exp(-2j * math.pi * frequency * (grid - start)))


def lncosh(x):
    x = np.abs(x)
    return x + np.log1p(np.exp(-2 * x)) - math.log(2)


STEPS = 3
VARACTOR_SHAPE = tuple(name for k in range(1, STEPS + 1) for name in (f"v_mid{k}", f"v_width{k}"))
VARACTOR_LEVELS = ("c_min", "c_slope") + tuple(f"c_step{k}" for k in range(1, STEPS + 1))


def step(v, v_mid, v_width):
    return 0.5 * (1 + np.tanh((np.asarray(v, dtype=float) - v_mid) / v_width))


def varactor_basis(v, *shape):
    v = np.asarray(v, dtype=float)
    columns = [np.ones_like(v), v] + [step(v, shape[2 * k], shape[2 * k + 1]) for k in range(STEPS)]
    return np.column_stack(columns)


def split(values):
    levels = [values[name] for name in VARACTOR_LEVELS]
    shape = [values[name] for name in VARACTOR_SHAPE]
    return levels, shape


def varactor_capacitance(v, **values):
    levels, shape = split(values)
    return varactor_basis(v, *shape) @ np.array(levels)


def varactor_charge(v, **values):
    """Integral of the capacitance from 0 V, as the model writes it."""
    v = np.asarray(v, dtype=float)
    levels, shape = split(values)
    charge = levels[0] * v + 0.5 * levels[1] * v * v
    for k in range(STEPS):
        v_mid, v_width = shape[2 * k], shape[2 * k + 1]
        charge = charge + 0.5 * levels[2 + k] * (v + v_width * lncosh((v - v_mid) / v_width))
    return charge


def levels_for(v, c, shape, weight=None):
    basis = varactor_basis(v, *shape)
    root = np.ones_like(c) if weight is None else np.sqrt(weight)
    levels, _, _, _ = np.linalg.lstsq(basis * root[:, None], c * root, rcond=None)
    return levels, float(np.sum(((basis @ levels - c) * root) ** 2))


def fit_varactor(v, c, focus=None):
    """Tanh steps on a sloped floor, fitted to a C-V curve.

    focus, a (low, high) range of V, counts four times in the fit.

    The levels come by least squares for each shape, and the shape (middles and widths) by a
    simplex search started from the best single step on a coarse grid.
    """
    v = np.asarray(v, dtype=float)
    c = np.asarray(c, dtype=float)
    if len(v) < 20 or len(v) != len(c) or not np.all(np.isfinite(c)) or not np.all(np.isfinite(v)):
        raise ModelError("too few or unusable points in the varactor C-V curve")
    scale = float(np.max(np.abs(c)))
    if scale <= 0:
        raise ModelError("the varactor C-V curve is zero")
    c = c / scale
    weight = np.ones_like(c)
    if focus is not None:
        weight[(v >= focus[0]) & (v <= focus[1])] = 4.0

    # Widths and middles are kept to the curve, since a step much wider than it trades against the
    # floor and the slope, and such a fit cancels large terms in the charge.
    def cost(shape):
        widths_ok = all(0.02 <= width <= 0.8 for width in shape[1::2])
        middles_ok = all(v.min() <= middle <= v.max() for middle in shape[0::2])
        if not (widths_ok and middles_ok):
            return math.inf
        levels, error = levels_for(v, c, shape, weight)
        if np.max(np.abs(levels)) > 2:
            return math.inf
        return error

    # The steps start as a sharp rise, a slow approach above it and a bend at the top.
    start = None
    for v_mid in np.arange(v.min() + 0.1, v.max() - 0.1, 0.02):
        for v_width in np.arange(0.04, 0.6, 0.02):
            shape = (v_mid, v_width / 2, v_mid + v_width, v_width, v.max() - 0.1, 0.2)
            error = cost(shape)
            if start is None or error < start[0]:
                start = (error, shape)
    shape = simplex(cost, np.array(start[1]), 0.02, iterations=2000)
    levels, _ = levels_for(v, c, shape, weight)
    values = dict(zip(VARACTOR_LEVELS, levels * scale))
    values.update(zip(VARACTOR_SHAPE, shape))
    low = varactor_capacitance(v, **values)
    if np.min(low) <= 0:
        raise ModelError("the varactor fit goes to zero or below within the curve")
    return values


def simplex(cost, start, size, iterations):
    """Nelder-Mead minimum of cost near start."""
    points = [start] + [start + size * np.eye(len(start))[i] for i in range(len(start))]
    values = [cost(p) for p in points]
    for _ in range(iterations):
        order = np.argsort(values)
        points = [points[i] for i in order]
        values = [values[i] for i in order]
        centre = np.mean(points[:-1], axis=0)
        reflected = centre + (centre - points[-1])
        value = cost(reflected)
        if value < values[0]:
            expanded = centre + 2 * (centre - points[-1])
            expanded_value = cost(expanded)
            points[-1], values[-1] = (expanded, expanded_value) if expanded_value < value else (reflected, value)
        elif value < values[-2]:
            points[-1], values[-1] = reflected, value
        else:
            contracted = centre + 0.5 * (points[-1] - centre)
            contracted_value = cost(contracted)
            if contracted_value < values[-1]:
                points[-1], values[-1] = contracted, contracted_value
            else:
                points = [points[0] + 0.5 * (p - points[0]) for p in points]
                values = [cost(p) for p in points]
    return points[int(np.argmin(values))]


def branch_capacitance(amplitude_side, v_bias, c_couple, varactor):
    """Large-signal capacitance of a coupling capacitor and varactor in series, per side.

    The gate holds its charge over the few nanoseconds of a run (1.2 Mohm), so the gate voltage
    follows c_couple (u - x) = Q(x) - Q(x0), solved by bisection at each sample.
    """
    phase = 2 * math.pi * np.arange(256) / 256
    drive = amplitude_side * np.sin(phase)
    q0 = varactor_charge(v_bias, **varactor)
    low = np.full_like(drive, v_bias - 2 * abs(amplitude_side) - 1)
    high = np.full_like(drive, v_bias + 2 * abs(amplitude_side) + 1)
    for _ in range(60):
        middle = 0.5 * (low + high)
        residue = c_couple * (drive - (middle - v_bias)) - (varactor_charge(middle, **varactor) - q0)
        low = np.where(residue > 0, middle, low)
        high = np.where(residue > 0, high, middle)
    gate = 0.5 * (low + high)
    charge = c_couple * (drive - (gate - v_bias))
    # Fundamental of the charge against that of the drive
    return float(2 * np.mean(charge * np.sin(phase)) / amplitude_side)


def series(a, b):
    return a * b / (a + b)


def crossing_frequency(frequency, susceptance):
    """Lowest frequency at which the susceptance crosses zero, upwards."""
    frequency = np.asarray(frequency, dtype=float)
    susceptance = np.asarray(susceptance, dtype=float)
    index = np.nonzero((susceptance[:-1] < 0) & (susceptance[1:] >= 0))[0]
    if len(index) == 0:
        raise ModelError(f"no resonance between {frequency[0]:.4g} and {frequency[-1]:.4g} Hz")
    i = index[0]
    b0, b1 = susceptance[i], susceptance[i + 1]
    return frequency[i] + (frequency[i + 1] - frequency[i]) * (-b0) / (b1 - b0)


def cubic_term(amplitudes, shifts):
    """k such that 0.75 k A^2 fits the shifts of a describing function from its small-signal value.

    An odd term k v^3 driven at a peak of A gives a fundamental of 0.75 k A^3.
    """
    x = 0.75 * np.asarray(amplitudes, dtype=float) ** 2
    y = np.asarray(shifts, dtype=float)
    if len(x) == 0 or len(x) != len(y) or not np.all(np.isfinite(y)):
        raise ModelError("no usable driven points")
    return float(np.sum(x * y) / np.sum(x * x))


def limiter_gain(u):
    """Describing function of tanh(u sin) over its small-signal slope: 1 at u = 0, 4 / (pi u) for large u."""
    u = np.atleast_1d(np.asarray(u, dtype=float))
    phase = 2 * math.pi * (np.arange(256) + 0.5) / 256
    gain = np.empty_like(u)
    small = np.abs(u) < 1e-9
    gain[small] = 1.0
    wide = u[~small][:, None]
    gain[~small] = 2 * np.mean(np.tanh(wide * np.sin(phase)) * np.sin(phase), axis=1) / u[~small]
    return gain


def fit_limiter(amplitudes, shifts, g_net):
    """g_pair and i_lim of a pair current -i_lim tanh(g_pair v / i_lim), with g_pair - g_net of loss.

    shifts are the driven conductances less the small-signal one, g_pair (1 - gain(g_pair A / i_lim)).
    """
    amplitudes = np.asarray(amplitudes, dtype=float)
    shifts = np.asarray(shifts, dtype=float)
    if len(amplitudes) < 2 or len(amplitudes) != len(shifts) or not np.all(np.isfinite(shifts)):
        raise ModelError("too few usable driven points for the pair's limiting")
    if np.any(shifts <= 0):
        raise ModelError("the driven runs show no limiting")
    best = None
    for g_pair in g_net * np.geomspace(1.0, 30.0, 300):
        for i_lim in np.geomspace(1e-5, 2e-2, 300):
            model = g_pair * (1 - limiter_gain(g_pair * amplitudes / i_lim))
            error = float(np.sum((model / shifts - 1) ** 2))
            if best is None or error < best[0]:
                best = (error, g_pair, i_lim)
    error, g_pair, i_lim = best
    if error > 0.01:
        raise ModelError(f"the pair's limiting fits the driven runs poorly (relative error {error:.3f})")
    return g_pair, i_lim


def worst_error(model, reference):
    """Largest |model - reference| / reference in %, and the key where it is."""
    if not model or set(model) != set(reference):
        raise ModelError("model and transistor frequencies are not at the same points")
    errors = {key: 100 * abs(model[key] - reference[key]) / reference[key] for key in reference}
    key = max(errors, key=errors.get)
    return errors[key], key
