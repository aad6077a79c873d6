"""Zero crossings, frequency, amplitude and phase steps of sampled waveforms."""

import numpy as np

from . import IsfError


def crossings(time, value, rising=True):
    """Interpolated times where the waveform crosses zero in one direction."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if rising:
        index = np.nonzero((value[:-1] < 0) & (value[1:] >= 0))[0]
    else:
        index = np.nonzero((value[:-1] > 0) & (value[1:] <= 0))[0]
    v0, v1 = value[index], value[index + 1]
    return time[index] + (time[index + 1] - time[index]) * (-v0) / (v1 - v0)


def period(time, value, start, stop):
    edges = crossings(time, value)
    edges = edges[(edges >= start) & (edges <= stop)]
    if len(edges) < 3:
        raise IsfError(f"fewer than three rising crossings between {start:.3e} and {stop:.3e} s")
    return (edges[-1] - edges[0]) / (len(edges) - 1)


def amplitude(time, value, start, stop):
    window = (time >= start) & (time <= stop)
    if window.sum() < 10:
        raise IsfError(f"no samples between {start:.3e} and {stop:.3e} s")
    return 0.5 * (value[window].max() - value[window].min())


def phase_offset(reference, kicked, t_period, start, stop):
    """Mean phase of the kicked waveform against the reference in a window (rad).

    Both arguments are (time, value) pairs. Positive means the kicked
    waveform crosses zero earlier, so its phase is advanced.
    """
    shifts = []
    for rising in (True, False):
        ref_edges = crossings(*reference, rising=rising)
        kick_edges = crossings(*kicked, rising=rising)
        ref_edges = ref_edges[(ref_edges >= start) & (ref_edges <= stop)]
        if len(ref_edges) == 0 or len(kick_edges) == 0:
            continue
        nearest = np.searchsorted(kick_edges, ref_edges)
        nearest = np.clip(nearest, 1, len(kick_edges) - 1)
        left = kick_edges[nearest - 1]
        right = kick_edges[nearest]
        matched = np.where(np.abs(left - ref_edges) < np.abs(right - ref_edges), left, right)
        shifts.append(matched - ref_edges)
    if not shifts:
        raise IsfError(f"no zero crossings between {start:.3e} and {stop:.3e} s")
    delay = np.concatenate(shifts)
    if np.max(np.abs(delay)) > 0.25 * t_period:
        raise IsfError("a kicked waveform moved by more than a quarter period; kicks are not small")
    return -2 * np.pi * float(np.mean(delay)) / t_period


def phase_steps(reference, kicked, t_period, kick_times, window):
    """Phase step caused by each kick, read just before the next one.

    Readings end half a period ahead of the next kick so that no crossing
    straddles it.

    Returns the steps and, for each, the drift between the two halves of
    its reading window, which shows whether the step had settled.
    """
    kick_times = np.sort(np.asarray(kick_times, dtype=float))
    spacing = np.diff(kick_times)
    guard = 0.5 * t_period
    if len(spacing) and spacing.min() < 2 * (window + guard):
        raise IsfError("kicks closer than twice the reading window")
    ends = np.append(kick_times, kick_times[-1] + (spacing.min() if len(spacing) else 2 * (window + guard)))
    readings = []
    drifts = []
    for end in ends - guard:
        early = phase_offset(reference, kicked, t_period, end - window, end - window / 2)
        late = phase_offset(reference, kicked, t_period, end - window / 2, end)
        readings.append(0.5 * (early + late))
        drifts.append(late - early)
    return np.diff(readings), np.asarray(drifts[1:])
