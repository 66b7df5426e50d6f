"""Edges, periods, duty cycle and supply current of a clock waveform."""

import numpy as np


class WaveError(ValueError):
    pass


def crossings(time, value, level, direction):
    """Interpolated times where value crosses level, rising (+1) or falling (-1)."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float) - level
    if direction > 0:
        index = np.nonzero((value[:-1] < 0) & (value[1:] >= 0))[0]
    else:
        index = np.nonzero((value[:-1] > 0) & (value[1:] <= 0))[0]
    fraction = value[index] / (value[index] - value[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def full_swing_edges(time, value, vdd, direction, low=0.1, high=0.9):
    """Mid-rail times of the edges that travel from below low*vdd to above high*vdd."""
    middle = crossings(time, value, 0.5 * vdd, direction)
    below = value < low * vdd
    above = value > high * vdd
    edges = []
    for moment in middle:
        at = np.searchsorted(time, moment)
        before = np.nonzero((below if direction > 0 else above)[:at])[0]
        after = np.nonzero((above if direction > 0 else below)[at:])[0]
        if len(before) == 0 or len(after) == 0:
            continue
        start = before[-1]
        # no opposite edge between the rail and the crossing
        if direction > 0 and np.any(above[start:at]) or direction < 0 and np.any(below[start:at]):
            continue
        edges.append(moment)
    return np.array(edges)


def clock(time, value, vdd, periods=4, edge=+1):
    """Frequency, duty cycle and the window of the last whole periods.

    Periods run between full-swing edges of the given direction, rising (+1)
    or falling (-1); the duty cycle is the high time over the period, from
    the edge of the other direction inside each period.
    """
    bounds = full_swing_edges(time, value, vdd, edge)
    others = full_swing_edges(time, value, vdd, -edge)
    name = "rising" if edge > 0 else "falling"
    if len(bounds) < periods + 1:
        raise WaveError(f"{len(bounds)} full-swing {name} edges, {periods + 1} needed")
    window = bounds[-(periods + 1):]
    lengths = np.diff(window)
    highs = []
    for start, stop in zip(window[:-1], window[1:]):
        inside = others[(others > start) & (others < stop)]
        if len(inside) != 1:
            raise WaveError(f"{len(inside)} opposite edges between {start:.4g} and {stop:.4g} s")
        highs.append(inside[0] - start if edge > 0 else stop - inside[0])
    period = float(np.mean(lengths))
    return {
        "freq_hz": 1.0 / period,
        "duty": float(np.sum(highs) / np.sum(lengths)),
        "start": float(window[0]),
        "stop": float(window[-1]),
    }


def first_edge(time, value, vdd, after):
    """Time from `after` to the first full-swing rising edge past it."""
    rising = full_swing_edges(time, value, vdd, +1)
    later = rising[rising > after]
    if len(later) == 0:
        raise WaveError(f"no full-swing rising edge after {after:.4g} s")
    return float(later[0] - after)


def average(time, value, start, stop):
    """Time average of value between start and stop (trapezoids)."""
    if not stop > start:
        raise WaveError("empty averaging window")
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    samples = np.interp(grid, time, value)
    return float(np.trapezoid(samples, grid) / (stop - start))


def worst(values, target):
    """The value farthest from target, ties to the first; signed as given."""
    values = list(values)
    if not values:
        raise WaveError("no values to pick from")
    return max(values, key=lambda value: abs(value - target))


def worst_high(values):
    values = list(values)
    if not values:
        raise WaveError("no values to pick from")
    return max(values)


def worst_low(values):
    values = list(values)
    if not values:
        raise WaveError("no values to pick from")
    return min(values)
