"""Measurements on ngspice waveforms: the project's own, with tests in tests/test_measure.py.

Every function refuses what it cannot measure (too few edges, a garbled or missing
file, a time axis that goes backwards) by raising MeasureError; none of them returns
a zero or a default in place of a measurement.
"""
import math
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """A measurement that could not be made: never to be read as a pass or a zero."""


def read_wrdata(path):
    """Read a file written by ngspice's wrdata with `set wr_singlescale` and `set wr_vecnames`.

    Returns a dict from vector name (as ngspice wrote it, lower case) to a numpy array;
    the first column is the scale ('time' in a transient, 'v-sweep' or similar in a DC sweep).
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two data rows")
    names = [name.lower() for name in lines[0]]
    if any(_is_number(name) for name in names):
        raise MeasureError(f"{path}: the first line holds no vector names (set wr_vecnames)")
    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise MeasureError(f"{path}:{number}: {len(words)} columns where the header has {len(names)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasureError(f"{path}:{number}: a value that is not a number") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value that is not finite")
    return {name: data[:, column] for column, name in enumerate(names)}


def _is_number(word):
    try:
        float(word)
        return True
    except ValueError:
        return False


def _check(t, v):
    t, v = np.asarray(t, float), np.asarray(v, float)
    if t.ndim != 1 or t.shape != v.shape:
        raise MeasureError("time and value arrays differ in shape")
    if len(t) < 2:
        raise MeasureError("fewer than two points")
    if np.any(np.diff(t) < 0):
        raise MeasureError("the time axis goes backwards")
    return t, v


def crossings(t, v, level, edge="rise"):
    """Times where v crosses level, linearly interpolated; edge is 'rise', 'fall' or 'both'."""
    if edge not in ("rise", "fall", "both"):
        raise MeasureError(f"unknown edge {edge!r}")
    t, v = _check(t, v)
    above = v > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    rising = above[index + 1]
    if edge == "rise":
        index = index[rising]
    elif edge == "fall":
        index = index[~rising]
    t0, t1, v0, v1 = t[index], t[index + 1], v[index], v[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(t, v, level, start=0.0, least_periods=3):
    """Mean frequency from the rising crossings after `start`: (n - 1) periods over their span."""
    edges = crossings(t, v, level, "rise")
    edges = edges[edges >= start]
    if len(edges) < least_periods + 1:
        raise MeasureError(f"{len(edges)} rising edges after {start:g} s; at least {least_periods + 1} needed")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def duty(t, v, level, start=0.0, least_periods=3):
    """Mean share of each whole period (rising edge to rising edge) that v spends above level."""
    rise = crossings(t, v, level, "rise")
    fall = crossings(t, v, level, "fall")
    rise = rise[rise >= start]
    if len(rise) < least_periods + 1:
        raise MeasureError(f"{len(rise)} rising edges after {start:g} s; at least {least_periods + 1} needed")
    high = []
    for first, second in zip(rise[:-1], rise[1:]):
        inside = fall[(fall > first) & (fall < second)]
        if len(inside) != 1:
            raise MeasureError(f"{len(inside)} falling edges between rising edges at {first:g} and {second:g} s")
        high.append((inside[0] - first) / (second - first))
    return float(np.mean(high))


def phase_errors(ref_edges, fb_edges, period):
    """For each reference edge, (time of the nearest feedback edge) - (time of the reference edge).

    Positive: fb lags ref. A reference edge with no feedback edge within half a period gives
    nan: the loop has slipped or lost its feedback there.
    """
    ref_edges, fb_edges = np.asarray(ref_edges, float), np.asarray(fb_edges, float)
    if period <= 0:
        raise MeasureError("period must be positive")
    if len(ref_edges) == 0:
        raise MeasureError("no reference edges")
    errors = np.full(len(ref_edges), np.nan)
    for k, edge in enumerate(ref_edges):
        at = np.searchsorted(fb_edges, edge)
        near = fb_edges[max(at - 1, 0):at + 1]
        if len(near):
            best = near[np.argmin(np.abs(near - edge))]
            if abs(best - edge) < period / 2:
                errors[k] = best - edge
    return errors


def lock_state(ref_edges, fb_edges, period, cycles=10, max_abs=0.5e-9, max_drift=20e-12):
    """The loop's lock test: over the last `cycles` reference cycles the fb count equals the
    reference count, every |phase error| is under max_abs, and the phase error moves less than
    max_drift from the first of them to the last.

    Returns (locked, details) with details a dict of the figures it judged.
    """
    ref_edges, fb_edges = np.asarray(ref_edges, float), np.asarray(fb_edges, float)
    if len(ref_edges) < cycles + 1:
        raise MeasureError(f"{len(ref_edges)} reference edges; at least {cycles + 1} needed")
    window = ref_edges[-(cycles + 1):]
    start, stop = window[0] - period / 2, window[-1] - period / 2
    ref_count = int(np.sum((ref_edges >= start) & (ref_edges < stop)))
    fb_count = int(np.sum((fb_edges >= start) & (fb_edges < stop)))
    errors = phase_errors(window[:-1], fb_edges, period)
    finite = bool(np.all(np.isfinite(errors)))
    worst = float(np.max(np.abs(errors))) if finite else math.inf
    drift = float(abs(errors[-1] - errors[0])) if finite else math.inf
    locked = finite and ref_count == fb_count and worst < max_abs and drift < max_drift
    return locked, {"ref_count": ref_count, "fb_count": fb_count, "worst_abs_s": worst, "drift_s": drift,
                    "final_s": float(errors[-1]) if finite else math.nan}


def overlap_pct(bands, low=500e6, high=800e6):
    """Least overlap between adjacent bands, in percent, over the bands that reach into [low, high].

    bands: (f_min, f_max) of each band, in any order. Adjacent bands A (slower) and B (next
    faster, by centre frequency) overlap by 100 * (A.f_max / B.f_min - 1): the share by which the
    slower band's top reaches past the faster band's bottom; negative is a gap.
    """
    bands = [(float(a), float(b)) for a, b in bands]
    if len(bands) < 2:
        raise MeasureError("fewer than two bands")
    for f_min, f_max in bands:
        if not (0 < f_min < f_max):
            raise MeasureError(f"band ({f_min:g}, {f_max:g}) is not an ordered pair of positive frequencies")
    bands.sort(key=lambda band: band[0] * band[1])
    pairs = [(a, b) for a, b in zip(bands[:-1], bands[1:]) if b[0] <= high and a[1] >= low]
    if not pairs:
        raise MeasureError("no adjacent bands reach into the range")
    return min(100.0 * (a[1] / b[0] - 1.0) for a, b in pairs)


def ln_slope(f1, x1, f2, x2):
    """Fractional gain s = d ln f / dx from two points."""
    if f1 <= 0 or f2 <= 0 or x1 == x2:
        raise MeasureError("ln_slope needs two positive frequencies at two different points")
    return (math.log(f2) - math.log(f1)) / (x2 - x1)


def pulse_counts(t, ref, fb, up, dn, level):
    """Up and dn pulses in each reference cycle, with that cycle's skew (fb - ref).

    A cycle runs from the earlier of its ref and fb rises to the earlier of the next pair's. A
    pulse counts at each rise inside the cycle, and once more where the output is high as the
    cycle starts or ends, so that a pulse which does not end within its cycle counts two. Only
    cycles whose fb rise, and the ones before and after it, lie within half a period of their
    ref rises and one reference period apart are returned, so the frequency steps of a bench
    drop out. Returns arrays skew, up count, dn count.
    """
    t = np.asarray(t, float)
    r = crossings(t, ref, level, "rise")
    f = crossings(t, fb, level, "rise")
    if len(r) < 3:
        raise MeasureError(f"{len(r)} reference rises; at least 3 needed")
    period = float(np.median(np.diff(r)))
    u = crossings(t, up, level, "rise")
    d = crossings(t, dn, level, "rise")
    starts, skews = [], []
    for edge in r:
        near = f[np.abs(f - edge) < period / 2]
        starts.append(min(edge, near[0]) if len(near) == 1 else np.nan)
        skews.append(near[0] - edge if len(near) == 1 else np.nan)
    skew, nup, ndn = [], [], []
    steady = np.abs(np.diff(np.asarray(r) + np.asarray(skews)) - period) < 0.15 * period
    for k in range(1, len(r) - 1):
        a, b = starts[k], starts[k + 1]
        if np.isnan(a) or np.isnan(b) or np.isnan(starts[k - 1]) or not (steady[k - 1] and steady[k]):
            continue
        skew.append(skews[k])
        for wave, rises, out in ((up, u, nup), (dn, d, ndn)):
            ends = np.interp([a, b], t, np.asarray(wave, float)) > level
            out.append(int(np.count_nonzero((rises >= a) & (rises < b)) + np.count_nonzero(ends)))
    if not skew:
        raise MeasureError("no reference cycle with one fb edge")
    return np.array(skew), np.array(nup), np.array(ndn)


def cycle_integrals(t, v, bounds):
    """Integral of v over each span between consecutive times of bounds (trapezoids, with v
    interpolated at each bound)."""
    t, v = _check(t, v)
    bounds = np.asarray(bounds, float)
    if len(bounds) < 2 or np.any(np.diff(bounds) <= 0):
        raise MeasureError("bounds must be at least two increasing times")
    if bounds[0] < t[0] or bounds[-1] > t[-1]:
        raise MeasureError(f"bounds {bounds[0]:g} to {bounds[-1]:g} s lie outside the run")
    grid = np.union1d(t[(t > bounds[0]) & (t < bounds[-1])], bounds)
    values = np.interp(grid, t, v)
    running = np.concatenate([[0.0], np.cumsum(0.5 * (values[1:] + values[:-1]) * np.diff(grid))])
    return np.diff(np.interp(bounds, grid, running))
