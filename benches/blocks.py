"""Block measurements of the model bench"""
import math
import os
import re
import time
from pathlib import Path

import numpy as np

import measure
import icpscale
import ngrun
from measure import MeasureError

FREF = 50e6
N_RANGE = range(10, 17)
BANDS = 16
WINDOW = 32                 # band-search count window, reference cycles
GRID_STEP = 0.025           # vctl grid of the bands file, V
SLOPE_DELTA = 0.05          # half-width of the local slope, V

# Ramp of the band table
T_WAKE = 2e-9               # the ring's start from its .ic, left out
HOLD_PERIODS = 4            # holds at vdd, 0 and vdd again, in periods at the top frequency
RAMP_PERIODS = 36           # ramp length in periods at the band's planned top frequency
KICK_PERIODS = 16           # kick spacing on the way up, same periods
PLAN_SLACK = 1.4            # a band's top above 1/1.4 of its plan, or it is run again
REACH = 0.06                # a sweep's end point stands for the grid points this near, V
END_POINTS = 2              # running grid points at an end of the grid, cut off by a hole, are taken as dead
F_GUESS = 2.3e9             # plan of the first band's probe, above band 0's top at every corner
T_PROBE = 6e-9              # the probe's run after the ring's start
STEPS_PER_CYCLE = 52
FULL_SWING_V = 0.8          # differential p-p of o1p - o1n, as the oscillator bench
RAIL_SHARE = 0.15           # clk_out must reach within this share of each rail
C_DIV_CLK = "15f"           # the divider's clock-pin load, as the oscillator bench
RAMP_CHECK_PCT = 0.5        # held point against the table, largest difference

# Held points
T_HELD_SETTLE = 12e-9
T_HELD_MEASURE = 12e-9

# PFD transient
PFD_SKEWS_PS = (-200, -100, -40, -30, -20, -10, 0, 10, 20, 30, 40, 100, 200)
PFD_T0 = 5e-9
PFD_PERIOD = 5e-9           # one skew a cycle; the edges' response does not depend on the period
PFD_STEP = 25e-12

# Pump and bias
PUMP_NS = (10, 13, 16)
LOAD_UA = 40.0
CLAMP_STEP = 0.005
CLAMP_WINDOWS = ((0.10, 0.25), (0.62, 0.78))   # the clamp sweeps, shares of vdd
ONSET_A = 1e-6              # a clamp's onset: where it passes 1 uA
CLAMP_LEVELS = (0.1e-6, ONSET_A, 0.5, 1.0)     # curve points for the model: amperes, then shares of Icp at N = 16
T_EN = 0.2e-6
T_BIAS_STOP = 6e-6
VMID_SETTLE_V = 0.02

# Filter fit
FILTER_FREQS = (1e3, 1e4, 1e5, 3e5, 1e6, 3e6, 1e7, 3e7)
FILTER_RESIDUAL_PCT = 1.0

# Load on vctl
# Read the pump and the ring over the loop's band (crossovers 0.8 to 1.7 MHz, bandwidths up to
# 2.8 MHz) and take their capacitance at its top. The dump buffer stops following vctl above a
# few MHz, so its input pairs' capacitance rises with frequency.
LOAD_FREQS = (1e6, 2e6, 3e6)   # one linear AC sweep, so evenly spaced
LOAD_N = 13                 # the loop bench's N: its point's C2 goes into the model's files
VCTL_RESIDUAL_PCT = 2.0     # the load's conductance and rise over the band: 0.4 to 0.9 % at the corners

KIT_CELLS = ("sky130_fd_sc_hd__clkbuf_2", "sky130_fd_sc_hd__buf_1")
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"


# ---- measurements on numbers

def instantaneous_frequency(t, out, vctl, diff, vdd, drop=()):
    """Frequency of each clk_out period and vctl at its middle, full-swing periods only.

    A period counts when clk_out reaches both rails (within RAIL_SHARE of vdd), the ring's
    differential swing reaches FULL_SWING_V, and no kick time in `drop` falls inside it.
    Returns (middle time, vctl, f) arrays.
    """
    t, out = measure._check(t, out)
    vctl, diff = np.asarray(vctl, float), np.asarray(diff, float)
    if vctl.shape != t.shape or diff.shape != t.shape:
        raise MeasureError("vctl and swing arrays differ in shape from the time axis")
    edges = measure.crossings(t, out, vdd / 2, "rise")
    if len(edges) < 3:
        raise MeasureError(f"{len(edges)} rising edges of clk_out: no oscillation to measure")
    drop = np.asarray(drop, float)
    index = np.searchsorted(t, edges)
    keep_t, keep_v, keep_f = [], [], []
    for k in range(len(edges) - 1):
        a, b = index[k], index[k + 1]
        if b - a < 4:
            raise MeasureError(f"under 4 samples in the period at {edges[k]:.4g} s")
        low, high = out[a:b].min(), out[a:b].max()
        swing = diff[a:b].max() - diff[a:b].min()
        if low > RAIL_SHARE * vdd or high < (1 - RAIL_SHARE) * vdd or swing < FULL_SWING_V:
            continue
        if np.any((drop > edges[k]) & (drop < edges[k + 1])):
            continue
        middle = 0.5 * (edges[k] + edges[k + 1])
        keep_t.append(middle)
        keep_v.append(float(np.interp(middle, t, vctl)))
        keep_f.append(1.0 / (edges[k + 1] - edges[k]))
    return np.array(keep_t), np.array(keep_v), np.array(keep_f)


def sweep_on_grid(v, f, grid, max_gap=0.15, reach=None):
    """One monotonic sweep interpolated onto the grid; nan where the sweep has no point near."""
    v, f = np.asarray(v, float), np.asarray(f, float)
    if v.shape != f.shape:
        raise MeasureError("sweep arrays differ in shape")
    reach = REACH if reach is None else reach
    out = np.full(len(grid), np.nan)
    if len(v) < 2:
        return out
    order = np.argsort(v)
    v, f = v[order], f[order]
    for k, g in enumerate(grid):
        at = np.searchsorted(v, g)
        below = v[at - 1] if at > 0 else None
        above = v[at] if at < len(v) else None
        if below is not None and above is not None and above - below <= max_gap:
            out[k] = np.interp(g, v, f)
        elif below is not None and g - below <= reach and above is None:
            out[k] = f[at - 1]
        elif above is not None and above - g <= reach and below is None:
            out[k] = f[at]
    return out


def band_row(down, up, grid):
    """Table row of one band from its down and up sweeps: the mean of the two where both
    run (the ramp's lag cancels to first order), 0 where either does not. Returns the row
    and the largest half-difference of the sweeps, percent."""
    fd = sweep_on_grid(*down, grid)
    fu = sweep_on_grid(*up, grid)
    both = np.isfinite(fd) & np.isfinite(fu)
    if not np.any(both):
        raise MeasureError("the two sweeps share no running point")
    # Drop a stray end point
    # A slow band can die away while vctl is held at 0 (ss, -40 C): the way down still runs
    # there, the way up restarts only above 0.1 V, and the grid point at 0 stands alone.
    running = np.nonzero(both)[0]
    for part in np.split(running, np.nonzero(np.diff(running) > 1)[0] + 1):
        at_end = part[0] == 0 or part[-1] == len(grid) - 1
        if len(part) <= END_POINTS and at_end and len(part) < len(running):
            both[part] = False
    row = np.where(both, 0.5 * (np.nan_to_num(fd) + np.nan_to_num(fu)), 0.0)
    running = np.nonzero(both)[0]
    if running[-1] - running[0] + 1 != len(running):
        raise MeasureError("the sweeps leave a hole between running points: too few periods for the grid")
    lag = float(np.max(np.abs(fd[both] - fu[both]) / (fd[both] + fu[both]))) * 100
    return row, lag


def table_frequency(grid, row, v):
    """f of one band at vctl v, linear between grid points; 0 next to a dead point."""
    grid, row = np.asarray(grid, float), np.asarray(row, float)
    if not grid[0] <= v <= grid[-1]:
        raise MeasureError(f"vctl = {v:.4f} V lies outside the table")
    k = min(int(np.searchsorted(grid, v, side="right")) - 1, len(grid) - 2)
    if row[k] <= 0 or row[k + 1] <= 0:
        return 0.0
    return float(np.interp(v, grid[k:k + 2], row[k:k + 2]))


def lock_point(grid, row, target, v_start):
    """vctl where the band's f crosses target, the first crossing that the loop meets from
    v_start (a fast ring raises vctl, a slow one lowers it)."""
    grid, row = np.asarray(grid, float), np.asarray(row, float)
    if grid.shape != row.shape or len(grid) < 2 or np.any(np.diff(grid) <= 0):
        raise MeasureError("the table's grid is not a rising axis of the row's length")
    f_start = table_frequency(grid, row, v_start)
    if f_start <= 0:
        raise MeasureError(f"the ring does not run at the start point {v_start:.3f} V")
    up = f_start > target
    k = int(np.searchsorted(grid, v_start, side="right")) - 1
    steps = range(k, len(grid) - 1) if up else range(min(k, len(grid) - 2), -1, -1)
    for j in steps:
        fa, fb = row[j], row[j + 1]
        if fa <= 0 or fb <= 0:
            break
        if (fa - target) * (fb - target) <= 0 and fa != fb:
            v = grid[j] + (target - fa) * (grid[j + 1] - grid[j]) / (fb - fa)
            if up and v < v_start or not up and v > v_start:
                continue
            return float(v)
    raise MeasureError(f"no vctl reached from {v_start:.3f} V gives {target / 1e6:.1f} MHz")


def local_slope(grid, row, v, delta=SLOPE_DELTA):
    """df/dvctl at v from the table, over v - delta .. v + delta (Hz/V)."""
    low, high = max(v - delta, grid[0]), min(v + delta, grid[-1])
    fl, fh = table_frequency(grid, row, low), table_frequency(grid, row, high)
    if fl <= 0 or fh <= 0:
        raise MeasureError(f"the ring stops within {delta} V of {v:.3f} V: no local slope")
    return (fh - fl) / (high - low)


def window_count(f_ring, n, window=WINDOW, fref=FREF):
    """fb edges counted in a window of reference cycles (the fewer of the two possible)."""
    if f_ring < 0:
        raise MeasureError("negative frequency")
    return int(math.floor(window * f_ring / (n * fref) + 1e-9))


def band_search(f_vmid, n, window=WINDOW, fref=FREF):
    """Mirror of the logic's band search at vmid: four trials from the top bit (a trial that
    counts at least the window keeps its bit), then the result and its slower neighbour are
    counted and the result kept when it is at least as near the window."""
    if len(f_vmid) != BANDS:
        raise MeasureError(f"{len(f_vmid)} band frequencies, not {BANDS}")
    # Count a band only when the search visits it, so that f_vmid may run each band's frequency on demand
    counts = {}

    def count(band):
        if band not in counts:
            counts[band] = window_count(f_vmid[band], n, window, fref)
        return counts[band]

    code = 0
    for bit in (3, 2, 1, 0):
        trial = code | (1 << bit)
        if count(trial) >= window:
            code = trial
    if code == BANDS - 1:
        return code
    return code if count(code) + count(code + 1) <= 2 * window else code + 1


def count_options(f_ring, n, window=WINDOW, fref=FREF):
    """The counts a window can read: the floor, and one more unless the ratio is whole (the
    window's phase against fb decides)."""
    ratio = window * f_ring / (n * fref)
    low = window_count(f_ring, n, window, fref)
    return (low,) if abs(ratio - round(ratio)) < 1e-9 else (low, low + 1)


def band_choices(f_vmid, n, window=WINDOW, fref=FREF):
    """Every band the search can end on when each window reads either of its possible counts
    (each trial and each final count is a window of its own)."""
    if len(f_vmid) != BANDS:
        raise MeasureError(f"{len(f_vmid)} band frequencies, not {BANDS}")
    options = [count_options(f, n, window, fref) for f in f_vmid]
    found = set()

    def search(code, bit):
        if bit < 0:
            if code == BANDS - 1:
                found.add(code)
                return
            for candidate in options[code]:
                for neighbour in options[code + 1]:
                    found.add(code if candidate + neighbour <= 2 * window else code + 1)
            return
        trial = code | (1 << bit)
        for count in options[trial]:
            search(trial if count >= window else code, bit - 1)

    search(0, 3)
    return sorted(found)


def pulse_widths(t, v, level, starts, span):
    """Width of the first pulse of v above level that rises within each [start, start + span]."""
    rises = measure.crossings(t, v, level, "rise")
    falls = measure.crossings(t, v, level, "fall")
    widths = []
    for start in starts:
        inside = rises[(rises >= start) & (rises < start + span)]
        if not len(inside):
            raise MeasureError(f"no pulse rises within {span:.3g} s of {start:.6g} s")
        after = falls[falls > inside[0]]
        if not len(after):
            raise MeasureError(f"the pulse rising at {inside[0]:.6g} s never falls")
        widths.append(after[0] - inside[0])
    return np.array(widths)


def pfd_transfer(skews, up, dn):
    """PFD gain (slope of up - dn width against skew), balance skew and reset pulse there."""
    skews, up, dn = (np.asarray(x, float) for x in (skews, up, dn))
    if not (skews.shape == up.shape == dn.shape) or len(skews) < 3:
        raise MeasureError("the PFD transfer needs at least three cycles of skew, up and dn")
    difference = up - dn
    gain, offset = np.polyfit(skews, difference, 1)
    if gain <= 0:
        raise MeasureError(f"PFD gain {gain:.3g}: up - dn does not grow with the skew")
    order = np.argsort(difference)
    balance = float(np.interp(0.0, difference[order], skews[order]))
    if not skews.min() <= balance <= skews.max():
        raise MeasureError("the PFD's balance point lies outside the skews run")
    near = np.argsort(np.abs(skews - balance))[:2]
    reset = float(np.interp(balance, np.sort(skews[near]), (0.5 * (up + dn))[near][np.argsort(skews[near])]))
    return float(gain), balance, reset


def arbiter_flip(skews, q):
    """Skew where the arbiter's decision changes (q = 1 when fb led): the mid-point of the
    two nearest skews across the one change."""
    skews, q = np.asarray(skews, float), np.asarray(q, int)
    if skews.shape != q.shape or len(skews) < 2:
        raise MeasureError("arbiter decisions and skews differ in length")
    order = np.argsort(skews)
    skews, q = skews[order], q[order]
    changes = np.nonzero(np.diff(q) != 0)[0]
    if len(changes) != 1:
        raise MeasureError(f"the arbiter changes its decision {len(changes)} times over the skews")
    k = changes[0]
    if not (q[k] == 1 and q[k + 1] == 0):
        raise MeasureError("the arbiter says fb led when fb lagged")
    return 0.5 * (skews[k] + skews[k + 1]), skews[k + 1] - skews[k]


def filter_values(freqs, admittance):
    """R, C1 and C2 of R + C1 in series with C2 in shunt, fitted to its admittance over
    frequency (Gauss-Newton on the logarithms, relative error)."""
    freqs = np.asarray(freqs, float)
    y = np.asarray(admittance, complex)
    if freqs.ndim != 1 or freqs.shape != y.shape or len(freqs) < 3:
        raise MeasureError("the filter fit takes at least three frequencies with one admittance each")
    if np.any(freqs <= 0) or np.any(np.diff(freqs) <= 0):
        raise MeasureError("the filter's frequencies must be positive and rising")
    w = 2 * np.pi * freqs
    if np.any(y.imag <= 0) or np.any(y.real < 0):
        raise MeasureError("the filter's admittance is not that of a lossy capacitor")
    total = y.imag[0] / w[0]
    r0 = 1 / y.real[-1]
    c2 = max(y.imag[-1] / w[-1] - 1 / (w[-1] ** 2 * r0 ** 2 * total), 0.01 * total)
    x = np.log([r0, max(total - c2, 0.5 * total), c2])

    def error(p):
        model = filter_admittance(freqs, *np.exp(p))
        ratio = model / y - 1
        return np.concatenate([ratio.real, ratio.imag])

    for _ in range(50):
        e = error(x)
        jac = np.empty((len(e), 3))
        for k in range(3):
            dx = np.zeros(3)
            dx[k] = 1e-6
            jac[:, k] = (error(x + dx) - e) / 1e-6
        move = np.linalg.lstsq(jac, -e, rcond=None)[0]
        x = x + np.clip(move, -1, 1)
        if np.max(np.abs(move)) < 1e-10:
            break
    r, c1, c2 = (float(v) for v in np.exp(x))
    return r, c1, c2


def filter_admittance(f, r, c1, c2):
    s = 2j * np.pi * np.asarray(f, float)
    return s * c2 + s * c1 / (1 + s * r * c1)


def load_capacitance(freqs, y):
    """Capacitance of a load on vctl from its admittance over the loop's band: Im(y)/w at the
    band's top frequency."""
    freqs = np.asarray(freqs, float)
    y = np.asarray(y, complex)
    if freqs.ndim != 1 or freqs.shape != y.shape or len(freqs) < 2:
        raise MeasureError("a load's capacitance takes at least two frequencies with one admittance each")
    if np.any(freqs <= 0) or np.any(np.diff(freqs) <= 0):
        raise MeasureError("the load's frequencies must be positive and rising")
    if not np.all(np.isfinite(y)):
        raise MeasureError("the load's admittance is not finite")
    c = float(y[-1].imag / (2 * np.pi * freqs[-1]))
    if not c > 0:
        raise MeasureError(f"the load's admittance at {freqs[-1] / 1e6:.3g} MHz is not capacitive")
    return c


def node_residual(freqs, r, c1, c2, loads):
    """Largest miss, in %, of R + C1 || C2 with each load's capacitance added to C2, against the
    filter's R + C1 || C2 with each load's own admittance added. loads: (capacitance,
    admittance at freqs) pairs."""
    freqs = np.asarray(freqs, float)
    measured = filter_admittance(freqs, r, c1, c2)
    total = c2
    for c, y in loads:
        y = np.asarray(y, complex)
        if y.shape != freqs.shape or not np.all(np.isfinite(y)):
            raise MeasureError("a load's admittance does not match the frequencies")
        measured = measured + y
        total += c
    model = filter_admittance(freqs, r, c1, total)
    return float(np.max(np.abs(model / measured - 1))) * 100


def clamp_level(v, i, current):
    """vctl where the idle pump's clamp current reaches `current` (A, positive into vctl:
    the low clamp; negative: the high clamp), from a rising sweep."""
    v, i = np.asarray(v, float), np.asarray(i, float)
    if v.shape != i.shape or len(v) < 2 or np.any(np.diff(v) <= 0):
        raise MeasureError("the clamp sweep is not a rising vctl axis with one current each")
    if current == 0:
        raise MeasureError("a clamp level needs a nonzero current")
    if current > 0:
        where = np.nonzero(i >= current)[0]
        if not len(where) or where[-1] == len(v) - 1:
            raise MeasureError(f"the low clamp never sources {current * 1e6:.2f} uA in the sweep")
        k = where[-1]
    else:
        where = np.nonzero(i <= current)[0]
        if not len(where) or where[0] == 0:
            raise MeasureError(f"the high clamp never sinks {-current * 1e6:.2f} uA in the sweep")
        k = where[0] - 1
    return float(v[k] + (current - i[k]) * (v[k + 1] - v[k]) / (i[k + 1] - i[k]))


def read_clamp_sweep(path):
    """vctl and the idle pump's current into vctl (i(vam)) of one clamp sweep file."""
    sweep = measure.read_wrdata(path)
    axis = [name for name in sweep if name != "i(vam)"]
    if "i(vam)" not in sweep or len(axis) != 1:
        raise MeasureError(f"{path}: not a sweep axis and i(vam)")
    return sweep[axis[0]], sweep["i(vam)"]


def clamp_curve(v, i, i_max, sign):
    """A few points (vctl, current into vctl) of a clamp's measured curve for the loop model, vctl
    rising: the currents of CLAMP_LEVELS (sign 1: the low clamp, which sources; -1: the high clamp,
    which sinks), the point where the line through the two smallest reaches zero, so that the
    curve joins the window without a step, and the sweep's far end, where the clamp saturates."""
    if sign not in (1, -1) or not i_max > 0:
        raise MeasureError("a clamp curve needs the clamp's side and a positive Icp")
    levels = [level if level < 1e-3 else level * i_max for level in CLAMP_LEVELS]
    if any(b <= a for a, b in zip(levels, levels[1:])):
        raise MeasureError(f"the curve's currents {levels} do not rise")
    found = [(clamp_level(v, i, sign * level), sign * level) for level in levels]
    (v1, i1), (v2, i2) = found[0], found[1]
    if v1 == v2:
        raise MeasureError("the clamp's two smallest currents lie at one vctl")
    found.insert(0, (v1 - i1 * (v2 - v1) / (i2 - i1), 0.0))
    far = 0 if sign > 0 else -1
    if sign * i[far] > levels[-1]:
        found.append((float(v[far]), float(i[far])))
    points = sorted(found)
    if any(b[0] <= a[0] for a, b in zip(points, points[1:])):
        raise MeasureError("the clamp curve's points do not rise in vctl")
    return points


def clamp_margins(points, vlo_onset, vhi_onset):
    """Margin (V) of each lock point's vctl to the low clamp's onset below it and the high clamp's
    above it, keyed by (N, band, side); every band that the search can end on counts. Returns the
    margins and the smallest as (key, margin)."""
    if not (math.isfinite(vlo_onset) and math.isfinite(vhi_onset)) or vhi_onset <= vlo_onset:
        raise MeasureError(f"clamp onsets {vlo_onset!r} and {vhi_onset!r} do not bound a window")
    margins = {}
    for n, point in points.items():
        chosen = [point] + [other for other in point.get("others", {}).values() if other is not None]
        for each in chosen:
            vctl = each["vctl"]
            if not math.isfinite(vctl):
                raise MeasureError(f"N = {n}: the lock point is not a number")
            margins[(n, each["band"], "lo")] = vctl - vlo_onset
            margins[(n, each["band"], "hi")] = vhi_onset - vctl
    if not margins:
        raise MeasureError("no lock points to take a clamp margin from")
    key = min(margins, key=lambda k: margins[k])
    return margins, (key, margins[key])


def settle_time(t, v, final, band, start):
    """Time from start after which |v - final| stays within band (raises if it never does)."""
    t, v = measure._check(t, v)
    keep = t >= start
    t, v = t[keep], v[keep]
    if not len(t):
        raise MeasureError("no samples after the start time")
    outside = np.abs(v - final) > band
    if outside[-1]:
        raise MeasureError("still outside the band at the end of the run")
    if not outside.any():
        return 0.0
    k = np.nonzero(outside)[0][-1]
    edge = final + np.sign(v[k] - final) * band
    return float(t[k] + (edge - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k]) - start)


def step_mean(v):
    """Mean of each pair of neighbouring samples. The trapezoidal rule can ring on a current into a
    capacitive node, flipping sign every time step; the pair mean cancels that and keeps the rest."""
    v = np.asarray(v, float)
    if v.ndim != 1 or len(v) < 2:
        raise MeasureError("fewer than two samples")
    return 0.5 * (v[1:] + v[:-1])


def results(log, names):
    """Values printed as 'RESULT name value' by a control section; a missing one raises."""
    found = dict(re.findall(r"(?m)^RESULT (\S+) (\S+)", log))
    out = {}
    for name in names:
        if name not in found:
            raise ngrun.SimulationError(f"result {name} missing from the run")
        try:
            out[name] = float(found[name])
        except ValueError:
            raise ngrun.SimulationError(f"result {name} = {found[name]!r} is not a number") from None
        if not math.isfinite(out[name]):
            raise ngrun.SimulationError(f"result {name} is not finite")
    return out


# ---- decks

def bits(value, width):
    return [(value >> k) & 1 for k in range(width)]


def tie(node, bit):
    return f"R{node} {node} {'vdd' if bit else 'vss'} 1k $ code bit tied to a rail"


def header(env, title, kit=None):
    lines = [f"* {title}, corner {env['SIGNOFF_CORNER']}", f".include {env['SIGNOFF_HEADER']}",
             f".include {env['SIGNOFF_NETLIST']}"]
    if kit:
        lines.append(f".include {kit}")
    # Tie every node to ground through 1 Tohm, so that the operating point converges with the
    # divider's dynamic nodes (it failed at tt, -40 C without); 1.8 pA at most a node.
    return lines + [".option method=trap rshunt=1e12", "vvss vss 0 0"]


def subckt_ports(env, name):
    """Port list of a cell as the netlist under test defines it."""
    text = Path(env["SIGNOFF_NETLIST"]).read_text()
    found = re.search(rf"(?im)^\s*\.subckt\s+{name}\s+([^\n]*)", text)
    if not found:
        raise ngrun.SimulationError(f"cell {name} is missing from the netlist")
    return found.group(1).split()


def kit_cells(env, folder):
    """The kit cells the bench itself instantiates, from the kit, unless the netlist has them."""
    have = {name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", Path(env["SIGNOFF_NETLIST"]).read_text())}
    library = Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    if not library.is_file():
        raise ngrun.SimulationError(f"kit cell library {library} not found")
    out, keep, seen = [], False, set()
    for line in library.read_text().splitlines():
        low = line.lower()
        if low.startswith(".subckt"):
            name = line.split()[1]
            keep = name in KIT_CELLS and name.lower() not in have
            if keep:
                seen.add(name)
        if keep:
            out.append(line)
        if low.startswith(".ends"):
            keep = False
    missing = set(KIT_CELLS) - seen - have
    if missing:
        raise ngrun.SimulationError(f"kit cells {sorted(missing)} not in {library}")
    path = Path(folder) / "model_kit.spice"
    path.write_text("* kit cells used by the model bench\n" + "\n".join(out) + "\n")
    return path


def ring_load(divider, band, n, scale=None):
    """The ring with its loads as in the loop: bias, both buffers, the divider (or its
    clock-pin load), the converter's 200 fF."""
    lines = [
        tie("en", 1),
        *icpscale.bias(value=scale),
        f"XMiu iu iu vss vss {NFET} w=1 l=8 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the pump's own iu diode (4 units)",
        "xring vctl b0 b1 b2 b3 o1p o1n o2p o2n vdd vss ring",
        "xbuf o1p o1n ibuf clk_out outd vdd vss buf",
        "xbufq o2p o2n ibuf clk_q outdq vdd vss buf",
        "Cout clk_out vss 200f $ the converter's clock input",
    ]
    if divider:
        lines += ["xdiv outd n0 n1 n2 n3 n4 rstb fb vdd vss div", "Vrst rs 0 pwl(0 0 1n 0 1.05n {vdd})", "Rrst rs rstb 1k"]
    else:
        lines.append(f"Cdiv outd vss {C_DIV_CLK} $ the divider's clock-pin load, checked by the held points")
    lines += [tie(f"b{k}", v) for k, v in enumerate(bits(band, 4))]
    if divider:
        lines += [tie(f"n{k}", v) for k, v in enumerate(bits(n, 5))]
    return lines


def ramp_plan(f_top, kicks=False):
    """Step, ramp times and kick times (none unless asked) of a band's run planned for its
    top frequency."""
    ramp, hold = RAMP_PERIODS / f_top, HOLD_PERIODS / f_top
    down_start = T_WAKE + hold
    down_end = down_start + ramp
    up_start = down_end + hold
    up_end = up_start + ramp
    return {"step": 1 / (STEPS_PER_CYCLE * f_top), "down_start": down_start, "down_end": down_end,
            "up_start": up_start, "up_end": up_end, "stop": up_end + hold,
            "kicks": np.arange(up_start, up_end, KICK_PERIODS / f_top) if kicks else np.array([])}


def ramp_deck(env, band, plan):
    vdd = float(env["SIGNOFF_VDD"])
    step, down_start, down_end, up_start, up_end, stop, kicks = (
        plan[k] for k in ("step", "down_start", "down_end", "up_start", "up_end", "stop", "kicks"))
    pulse = " ".join(f"{k:.5e} 0 {k + 0.05e-9:.5e} 3u {k + 0.15e-9:.5e} 0" for k in kicks)
    kick = (f"Ikick vss o1p pwl(0 0 {pulse}) $ bench element: small charge kicks on the way up, so a stopped ring restarts where it can run"
            if len(kicks) else "* no kicks: the ring is kicked only where it stopped on the way down")
    lines = header(env, f"model bench: band {band}, vctl ramped down and up") + [
        f"Vsup vdd 0 {vdd}",
        f"Vctl vc 0 pwl(0 {vdd} {down_start:.5e} {vdd} {down_end:.5e} 0 {up_start:.5e} 0 {up_end:.5e} {vdd} {stop:.5e} {vdd})",
        "Rctl vc vctl 1k $ bench element: control from a source through a resistor",
        "Cctl vctl vdd 0.2p $ the filter's shunt side, small so that vctl follows the ramp",
        kick,
    ] + ring_load(False, band, 13)
    return "\n".join(lines) + f"""
.ic v(o1p)={vdd * 0.75:.3f} v(o1n)={vdd * 0.6:.3f}
* the .ic starts the ring: a symmetric two-stage ring may never start in a noiseless run
.tran {step:.4g} {stop:.5e} 0 {step:.4g}
.control
set wr_singlescale
set wr_vecnames
run
{ngrun.STATS}
let diff = v(o1p) - v(o1n)
wrdata ramp.txt v(clk_out) v(vctl) diff
.endc
.end
"""


def held_deck(env, band, n, vctl, step, measure_time=T_HELD_MEASURE, scale=None, divider=True, settle=T_HELD_SETTLE):
    vdd = float(env["SIGNOFF_VDD"])
    stop = settle + measure_time
    load = "real divider" if divider else "the divider's clock-pin load"
    lines = header(env, f"model bench: band {band} held at {vctl:.4f} V, {load}") + [
        f"Vsup vdd 0 {vdd}",
        f"Vctl vc 0 {vctl:.5f}",
        "Rctl vc vctl 1k $ control from a source through a resistor",
        "Cctl vctl vdd 0.2p $ the filter's shunt side",
    ] + ring_load(divider, band, n, scale)
    return "\n".join(lines) + f"""
.ic v(o1p)={vdd * 0.75:.3f} v(o1n)={vdd * 0.6:.3f}
* the .ic starts the ring: a symmetric two-stage ring may never start in a noiseless run
.tran {step:.4g} {stop:.5e} 0 {step:.4g}
.control
set wr_singlescale
set wr_vecnames
run
{ngrun.STATS}
wrdata held.txt v(clk_out)
.endc
.end
"""


def code_sources(levels):
    """Code inputs from sources of their own through 1 kohm, so that .control can alter them."""
    lines = []
    for pin, level in levels.items():
        lines += [f"V{pin} a{pin} 0 {'{vdd}' if level else '0'}", f"R{pin} a{pin} {pin} 1k"]
    return lines


def alter_codes(levels, vdd):
    return [f"alter V{pin} dc={vdd if level else 0}" for pin, level in levels.items()]


def code_levels(n, trim, **extra):
    levels = {f"n{k}": b for k, b in enumerate(bits(n, 5))}
    levels.update({f"t{k}": b for k, b in enumerate(bits(trim, 5))})
    levels.update(extra)
    return levels


def pump_deck(env, vlocks):
    vdd = float(env["SIGNOFF_VDD"])
    idle = {"inc": 0, "incb": 1, "dec": 0, "decb": 1}
    steps = []

    def result(name, vector):
        return [f"let r_{name} = {vector}", f"echo RESULT {name} $&r_{name}"]

    # pump currents at each N's lock point
    for n in PUMP_NS:
        steps += alter_codes(code_levels(n, 16), vdd) + [f"alter Vctl dc={vlocks[n]:.5f}", "op",
                                                         *result(f"idle_n{n}", "i(vam)")]
        steps += alter_codes({"inc": 1, "incb": 0}, vdd) + ["op", *result(f"src_n{n}", "i(vam)")]
        steps += alter_codes({"inc": 0, "incb": 1, "dec": 1, "decb": 0}, vdd) + ["op", *result(f"snk_n{n}", "i(vam)")]
        steps += alter_codes(idle, vdd)
        if n == 13:
            for trim in (0, 31):
                steps += alter_codes(code_levels(n, trim, inc=1, incb=0), vdd) + ["op", *result(f"src_t{trim}", "i(vam)")]
            steps += alter_codes(code_levels(n, 16, **idle), vdd) + ["op", *result("idle_t16", "i(vam)")]

    # vmid unloaded, sourcing and sinking
    steps += ["op", *result("vmid", "v(vmid)")]
    steps += [f"alter Isrc dc={LOAD_UA}u", "op", *result("vmid_src", "v(vmid)"), *result("i_src", "i(vms)"),
              "alter Isrc dc=0", f"alter Isnk dc={LOAD_UA}u", "op", *result("vmid_snk", "v(vmid)"),
              *result("i_snk", "i(vmk)"), "alter Isnk dc=0"]

    # sweep each clamp's region with the pump idle
    steps += alter_codes(code_levels(16, 16, **idle), vdd)
    for side, (low, high) in zip(("lo", "hi"), CLAMP_WINDOWS):
        steps += [f"dc Vctl {low * vdd:.4f} {high * vdd:.4f} {CLAMP_STEP}", f"wrdata clamp_{side}.txt i(vam)"]
    levels = code_levels(13, 16, pre=0, en=1, **idle)
    lines = header(env, "model bench: pump currents, clamps and vmid") + [f"Vdd vdd 0 {vdd}"] + code_sources(levels) + [
        *icpscale.bias(),
        "xcp inc incb dec decb n0 n1 n2 n3 n4 t0 t1 t2 t3 t4 pre vmid iu vcp vdd vss cp",
        "Vam vcp vx 0 $ ammeter: positive is current the pump drives into vctl",
        f"Vctl vx 0 {vlocks[13]:.5f}",
        "* vmid loads: kit mirrors from a supply of their own (vl), fed by bench currents",
        f"Vl vl 0 {vdd}",
        "Isrc vl ns 0",
        f"XNs1 ns ns vss vss {NFET} w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58",
        "Vms vmid nso 0",
        f"XNs2 nso ns vss vss {NFET} w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58",
        "Isnk pk 0 0",
        f"XPk1 pk pk vl vl {PFET} w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58",
        "Vmk pko vmid 0",
        f"XPk2 pko pk vl vl {PFET} w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58",
    ]
    return "\n".join(lines) + "\n.control\nset wr_singlescale\nset wr_vecnames\n" + "\n".join(steps) + "\n.endc\n.end\n"


def pfd_deck(env, kit, vlock):
    vdd = float(env["SIGNOFF_VDD"])
    period = PFD_PERIOD
    skews = (0,) + PFD_SKEWS_PS
    ref, fb = ["0 0"], ["0 0"]
    for k, skew in enumerate(skews):
        for points, shift in ((ref, 0.0), (fb, skew * 1e-12)):
            edge = PFD_T0 + k * period + shift
            points += [f"{edge:.6e} 0", f"{edge + 100e-12:.6e} {vdd}", f"{edge + period / 2:.6e} {vdd}",
                       f"{edge + period / 2 + 100e-12:.6e} 0"]
    stop = PFD_T0 + len(skews) * period
    pfd_ports = subckt_ports(env, "pfd")
    nets = {"ref": "ref", "fb": "fb", "up": "up", "upb": "upb", "dn": "dn", "dnb": "dnb", "pherr": "pherr",
            "vdd": "vdd", "vss": "vss"}
    unknown = [p for p in pfd_ports if p.lower() not in nets]
    if unknown:
        raise ngrun.SimulationError(f"pfd ports {unknown} unknown to the model bench")
    levels = code_levels(13, 16, pre=0, en=1)
    lines = header(env, "model bench: PFD transfer and arbiter decision", kit) + [f"Vdd vdd 0 {vdd}"] + code_sources(levels) + [
        f"Vr r0 0 pwl({' '.join(ref)})",
        f"Vf f0 0 pwl({' '.join(fb)})",
        "Rsr r0 r1 2k $ source impedance into the clock buffers",
        "Csr r1 0 50f",
        "Rsf f0 f1 2k",
        "Csf f1 0 50f",
        "xbr r1 vss vss vdd vdd ref sky130_fd_sc_hd__clkbuf_2 $ real edges and drive",
        "xbf f1 vss vss vdd vdd fb sky130_fd_sc_hd__clkbuf_2",
        f"xpfd {' '.join(nets[p.lower()] for p in pfd_ports)} pfd",
        "xarb ref fb early vdd vss arb",
        "xql early vss vss vdd vdd earlyq sky130_fd_sc_hd__buf_1 $ a logic input",
        *icpscale.bias(),
        "xcp dn dnb up upb n0 n1 n2 n3 n4 t0 t1 t2 t3 t4 pre vmid iu vcp vdd vss cp $ the PFD's load, as in the loop",
        f"Vctl vcp 0 {vlock:.5f} $ vctl held at the lock point",
    ]
    if "pherr" in [p.lower() for p in pfd_ports]:
        lines.append("Cpherr pherr vss 2f $ a logic input")
    return "\n".join(lines) + f"""
.ic v(xpfd.rn)=0
* the PFD starts idle: its reset net held low through the operating point clears both flops
.tran {PFD_STEP:.4g} {stop:.6e} 0 {PFD_STEP:.4g}
.control
set wr_singlescale
set wr_vecnames
run
{ngrun.STATS}
wrdata pfd.txt v(ref) v(fb) v(up) v(dn) v(early)
.endc
.end
""", skews


def filter_deck(env, vmid):
    vdd = float(env["SIGNOFF_VDD"])
    steps = []
    for k, f in enumerate(FILTER_FREQS):
        steps += [f"ac lin 1 {f:.6g} {f:.6g}", "let yr = real(-i(vt))", "let yi = imag(-i(vt))",
                  f"echo RESULT yr{k} $&yr", f"echo RESULT yi{k} $&yi"]
    lines = header(env, "model bench: filter admittance") + [
        f"Vdd vdd 0 {vdd}",
        "xlpf vctl vdd vss lpf",
        f"Vt vctl 0 dc {vmid:.4f} ac 1 $ the filter driven at vctl, its return at vdd",
    ]
    return "\n".join(lines) + "\n.control\n" + "\n".join(steps) + "\n.endc\n.end\n"


def load_levels(n, band):
    """Codes of the pump idle and enabled, trim 16, and of the ring's band."""
    return code_levels(n, 16, pre=0, en=1, inc=0, incb=1, dec=0, decb=1,
                       **{f"b{k}": v for k, v in enumerate(bits(band, 4))})


def vctl_load_deck(env, points):
    """The pump and the ring on vctl, each through an ammeter, at each of points (N, band, vctl)."""
    vdd = float(env["SIGNOFF_VDD"])
    count, low, high = len(LOAD_FREQS), LOAD_FREQS[0], LOAD_FREQS[-1]
    steps = []
    for k, (n, band, vctl) in enumerate(points):
        steps += alter_codes(load_levels(n, band), vdd) + [
            f"alter Vt dc={vctl:.5f}", f"ac lin {count} {low:.6g} {high:.6g}", "let yp = i(vam)", "let yr = i(var)"]
        for j in range(count):
            steps += [f"let f = real(frequency[{j}])", f"echo RESULT f{k}_{j} $&f"]
            for part in "pr":
                steps += [f"let g = real(y{part}[{j}])", f"let b = imag(y{part}[{j}])",
                          f"echo RESULT {part}g{k}_{j} $&g", f"echo RESULT {part}b{k}_{j} $&b"]
    n, band, vctl = points[0]
    lines = header(env, "model bench: load on vctl") + [f"Vdd vdd 0 {vdd}"] + code_sources(load_levels(n, band)) + [
        *icpscale.bias(),
        f"Vt vctl 0 dc {vctl:.5f} ac 1 $ vctl held at a lock point",
        "Vam vctl vcp 0 $ ammeter: into the pump",
        "xcp inc incb dec decb n0 n1 n2 n3 n4 t0 t1 t2 t3 t4 pre vmid iu vcp vdd vss cp $ idle, as between the loop's pulses",
        "Var vctl vrg 0 $ ammeter: into the ring",
        "xring vrg b0 b1 b2 b3 o1p o1n o2p o2n vdd vss ring $ at its operating point, not running",
        "xbuf o1p o1n ibuf clk_out outd vdd vss buf",
        "xbufq o2p o2n ibuf clk_q outdq vdd vss buf",
        "Cout clk_out vss 200f $ the converter's clock input",
        f"Cdiv outd vss {C_DIV_CLK} $ the divider's clock-pin load",
    ]
    return "\n".join(lines) + "\n.control\n" + "\n".join(steps) + "\n.endc\n.end\n"


def bias_deck(env, tstop, scale=None):
    vdd = float(env["SIGNOFF_VDD"])
    levels = code_levels(13, 16, pre=0, inc=0, incb=1, dec=0, decb=1)
    lines = header(env, "model bench: bias start-up") + [f"Vdd vdd 0 {vdd}"] + code_sources(levels) + [
        f"Ven enx 0 pwl(0 0 {T_EN:.4e} 0 {T_EN + 1e-9:.4e} {vdd})",
        "Ren enx en 1k",
        *icpscale.bias(value=scale),
        "Viu iu iuc 0 $ ammeter",
        "xcp inc incb dec decb n0 n1 n2 n3 n4 t0 t1 t2 t3 t4 pre vmid iuc vctl vdd vss cp",
        "xlpf vctl vdd vss lpf",
    ]
    return "\n".join(lines) + f"""
.ic v(vctl)={vdd:.3f} v(xlpf.nz)={vdd:.3f}
.tran 2n {tstop:.4e} 0 5n
.control
set wr_singlescale
set wr_vecnames
run
{ngrun.STATS}
wrdata bias.txt i(viu) v(vmid)
.endc
.end
"""


# ---- runs

def child_cpu():
    import resource
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


class Timer:
    def __init__(self, log):
        self.log, self.parts, self.start, self.cpu = log, {}, time.time(), child_cpu()

    def done(self, name):
        now, cpu = time.time(), child_cpu()
        self.parts[name] = now - self.start
        self.log(f"{name}: {self.parts[name]:.1f} s, {cpu - self.cpu:.1f} s of simulator CPU")
        self.start, self.cpu = now, cpu


def probe_top(env, folder, band, f_guess=F_GUESS):
    """The band's top frequency (vctl = 0) from a short run planned for f_guess, for the plan of its
    ramp; None where the ring does not run there."""
    vdd = float(env["SIGNOFF_VDD"])
    step = 1 / (STEPS_PER_CYCLE * f_guess)
    ngrun.run(held_deck(env, band, 13, 0.0, step, T_PROBE, divider=False, settle=T_WAKE), folder, f"probe{band:02d}")
    data = measure.read_wrdata(Path(folder) / "held.txt")
    try:
        return measure.frequency(data["time"], data["v(clk_out)"], vdd / 2, start=T_WAKE, least_periods=3)
    except MeasureError:
        return None


def measure_bands(env, folder, log=print, bands=range(BANDS), f_top=None):
    """The band table on the grid and the ramp's lag, one ramp run a band, fastest first. Without
    f_top, the first band's plan comes from a probe at its top."""
    vdd = float(env["SIGNOFF_VDD"])
    if f_top is None:
        top = probe_top(env, folder, bands[0])
        f_top = 1.05 * top if top else F_GUESS
        log(f"band {bands[0]}: planned for {f_top / 1e6:.0f} MHz from a probe at vctl = 0")
    grid = np.round(np.arange(0.0, vdd + 1e-9, GRID_STEP), 6)
    if grid[-1] < vdd - 1e-9:
        grid = np.append(grid, vdd)
    table, lags = {}, {}
    for band in bands:
        kicks = False
        for attempt in range(4):
            plan = ramp_plan(f_top, kicks)
            name = f"band{band:02d}"
            ngrun.run(ramp_deck(env, band, plan), folder, name)
            data = measure.read_wrdata(Path(folder) / "ramp.txt")
            t = data["time"]
            times, v, f = instantaneous_frequency(t, data["v(clk_out)"], data["v(vctl)"], data["diff"], vdd,
                                                  plan["kicks"])
            middle = 0.5 * (plan["down_end"] + plan["up_start"])
            down = (times > T_WAKE) & (times < middle)
            up = times > middle

            # replan a run whose ring ran over 50 steps a cycle or far under its plan
            if len(f) and (f.max() * 50 > 1 / plan["step"] or f.max() * PLAN_SLACK < f_top):
                f_top = 1.1 * f.max()
                log(f"band {band}: run again, planned for {f_top / 1e6:.0f} MHz")
                continue

            # kick the ring on the way up where it stopped on the way down
            if not kicks and (not np.any(down) or v[down].min() > REACH):
                kicks = True
                log(f"band {band}: run again with kicks on the way up")
                continue
            break
        else:
            raise MeasureError(f"band {band}: no run of the ramp went to plan")
        table[band], lags[band] = band_row((v[down], f[down]), (v[up], f[up]), grid)
        f_top = 1.05 * max(table[band].max(), 1.0) if table[band].max() > 0 else f_top
        log(f"band {band}: {table[band].max() / 1e6:.1f} .. {table[band][table[band] > 0].min() / 1e6:.1f} MHz, "
            f"ramp lag {lags[band]:.2f} %")
    return grid, table, lags


class PlanError(MeasureError):
    """A held run whose ring ran faster than its step plan allows."""


def held_frequency(env, folder, band, n, vctl, f_expect, measure_time=T_HELD_MEASURE, scale=None, margin=1.3):
    """The ring at one held vctl with the real divider on outd (checks the ramp and the
    divider's stand-in load). The step is planned for margin times f_expect, so a caller whose
    f_expect is already a bound from above passes 1."""
    vdd = float(env["SIGNOFF_VDD"])
    step = 1 / (STEPS_PER_CYCLE * margin * f_expect)
    ngrun.run(held_deck(env, band, n, vctl, step, measure_time, scale), folder, f"held_n{n}")
    data = measure.read_wrdata(Path(folder) / "held.txt")
    f = measure.frequency(data["time"], data["v(clk_out)"], vdd / 2, start=T_HELD_SETTLE, least_periods=5)
    if f * 50 > 1 / step:
        raise PlanError(f"held point N = {n}: {f / 1e6:.1f} MHz is under 50 steps a cycle")
    return f


def lock_points(grid, table, vmid, fref=FREF):
    """For every N: the band of the search mirror, its lock point and local slope, and the
    same for every other band the search can end on ("others"; None where that band has no
    lock point from vmid)."""
    f_vmid = [table_frequency(grid, table[band], vmid) for band in range(BANDS)]
    points = {}
    for n in N_RANGE:
        chosen = band_search(f_vmid, n, fref=fref)
        choices = band_choices(f_vmid, n, fref=fref)
        if chosen not in choices:
            raise MeasureError(f"N = {n}: the mirror's band {chosen} is not among the possible {choices}")
        points[n] = _lock(grid, table, chosen, n, vmid, fref)
        points[n]["others"] = {}
        for band in choices:
            if band != chosen:
                try:
                    points[n]["others"][band] = _lock(grid, table, band, n, vmid, fref)
                except MeasureError:
                    points[n]["others"][band] = None
    return points


def _lock(grid, table, band, n, vmid, fref):
    vlock = lock_point(grid, table[band], n * fref, vmid)
    kvco = local_slope(grid, table[band], vlock)
    if kvco >= 0:
        raise MeasureError(f"N = {n}, band {band}: Kvco {kvco / 1e6:.1f} MHz/V at {vlock:.3f} V is not negative")
    return {"band": band, "vctl": vlock, "kvco": kvco, "f_vmid": table_frequency(grid, table[band], vmid)}


def measure_pump(env, folder, vlocks):
    """Pump currents at the lock points, trim step, vmid and its output resistance, clamps."""
    log = ngrun.run(pump_deck(env, vlocks), folder, "pump")
    names = [f"{kind}_n{n}" for n in PUMP_NS for kind in ("idle", "src", "snk")]
    names += ["src_t0", "src_t31", "idle_t16", "vmid", "vmid_src", "i_src", "vmid_snk", "i_snk"]
    r = results(log, names)
    pump = {}
    for n in PUMP_NS:
        pump[f"src_n{n}"] = r[f"src_n{n}"] - r[f"idle_n{n}"]
        pump[f"snk_n{n}"] = -(r[f"snk_n{n}"] - r[f"idle_n{n}"])
        if pump[f"src_n{n}"] <= 0 or pump[f"snk_n{n}"] <= 0:
            raise MeasureError(f"N = {n}: the pump's source or sink current is not in its direction")
    src0, src31 = r["src_t0"] - r["idle_t16"], r["src_t31"] - r["idle_t16"]
    pump["trim_step"] = (src31 - src0) / 31 / pump["src_n13"]
    pump["iu"] = float(np.mean([pump[f"snk_n{n}"] / n for n in PUMP_NS]))
    pump["src_mismatch"] = pump["src_n13"] / pump["snk_n13"] - 1
    pump["vmid"] = r["vmid"]
    for side in ("src", "snk"):
        if abs(abs(r[f"i_{side}"]) * 1e6 - LOAD_UA) > 0.2 * LOAD_UA:
            raise MeasureError(f"vmid load {side}: {r[f'i_{side}'] * 1e6:.2f} uA, not about {LOAD_UA} uA")
    pump["r_vmid"] = (r["vmid_snk"] - r["vmid_src"]) / (abs(r["i_src"]) + abs(r["i_snk"]))
    if pump["r_vmid"] <= 0:
        raise MeasureError(f"vmid's output resistance {pump['r_vmid']:.3g} ohm is not positive")
    i_max = max(pump["snk_n16"], pump["src_n16"])
    for side, sign in (("lo", 1), ("hi", -1)):
        v, i = read_clamp_sweep(Path(folder) / f"clamp_{side}.txt")
        pump[f"v{side}"] = clamp_level(v, i, sign * i_max)
        pump[f"v{side}_onset"] = clamp_level(v, i, sign * ONSET_A)
        pump[f"clamp_{side}"] = clamp_curve(v, i, i_max, sign)
    return pump


def measure_pfd(env, folder, vlock):
    """PFD gain, reset pulse and balance, arbiter offset (one transient, one skew a cycle)."""
    vdd = float(env["SIGNOFF_VDD"])
    kit = kit_cells(env, folder)
    deck, skews = pfd_deck(env, kit, vlock)
    ngrun.run(deck, folder, "pfd")
    data = measure.read_wrdata(Path(folder) / "pfd.txt")
    t = data["time"]
    ref = measure.crossings(t, data["v(ref)"], vdd / 2, "rise")
    fb = measure.crossings(t, data["v(fb)"], vdd / 2, "rise")
    if len(ref) != len(skews) or len(fb) != len(skews):
        raise MeasureError(f"{len(ref)} ref and {len(fb)} fb edges for {len(skews)} cycles")
    measured = (fb - ref)[1:]
    starts = np.minimum(ref, fb)[1:] - 0.5e-9
    up = pulse_widths(t, data["v(up)"], vdd / 2, starts, 1.5e-9)
    dn = pulse_widths(t, data["v(dn)"], vdd / 2, starts, 1.5e-9)
    gain, balance, reset = pfd_transfer(measured, up, dn)
    q = (np.interp(ref[1:] + 0.4 * PFD_PERIOD, t, data["v(early)"]) > vdd / 2).astype(int)
    flip, resolution = arbiter_flip(measured, q)
    return {"kpd": gain, "t_rst": reset, "pfd_balance": balance, "arb_offset": flip - balance,
            "arb_resolution": resolution}


def measure_filter(env, folder, vmid):
    """R, C1, C2 of the filter from its admittance at two frequencies, checked at the rest."""
    log = ngrun.run(filter_deck(env, vmid), folder, "filter")
    r = results(log, [f"y{part}{k}" for k in range(len(FILTER_FREQS)) for part in "ri"])
    y = np.array([r[f"yr{k}"] + 1j * r[f"yi{k}"] for k in range(len(FILTER_FREQS))])
    res, c1, c2 = filter_values(np.array(FILTER_FREQS), y)
    model = filter_admittance(np.array(FILTER_FREQS), res, c1, c2)
    residual = float(np.max(np.abs(model / y - 1))) * 100
    if residual > FILTER_RESIDUAL_PCT:
        raise MeasureError(f"R + C1 || C2 misses the filter's admittance by {residual:.2f} %")
    return {"r_lpf": res, "c1": c1, "c2": c2, "filter_residual_pct": residual}


def measure_vctl_load(env, folder, points, filt):
    """The pump's and the ring's capacitance on vctl at every lock point, each point's C2 (the
    filter's with both added) and the node's fit over the loop's band. The model's C2 is that
    of N = LOAD_N's point."""
    if LOAD_N not in points:
        raise MeasureError(f"no lock point of N = {LOAD_N} for the model's C2")
    where = [(n, point) for n, chosen in sorted(points.items())
             for point in [chosen] + [other for other in chosen["others"].values() if other is not None]]
    log = ngrun.run(vctl_load_deck(env, [(n, p["band"], p["vctl"]) for n, p in where]), folder, "vctl_load")
    count = len(LOAD_FREQS)
    names = [f"{kind}{k}_{j}" for k in range(len(where)) for j in range(count) for kind in ("f", "pg", "pb", "rg", "rb")]
    r = results(log, names)
    worst = 0.0
    for k, (n, point) in enumerate(where):
        # Check the sweep's frequencies, because ngspice's linear AC sweep of two points runs one
        ran = [r[f"f{k}_{j}"] for j in range(count)]
        if not np.allclose(ran, LOAD_FREQS, rtol=1e-6):
            raise MeasureError(f"the load's AC sweep ran at {ran} Hz, not at {list(LOAD_FREQS)}")
        y = {part: np.array([r[f"{part}g{k}_{j}"] + 1j * r[f"{part}b{k}_{j}"] for j in range(count)]) for part in "pr"}
        point["pump_vctl"] = load_capacitance(LOAD_FREQS, y["p"])
        point["ring_vctl"] = load_capacitance(LOAD_FREQS, y["r"])
        point["c2"] = filt["c2"] + point["pump_vctl"] + point["ring_vctl"]
        residual = node_residual(LOAD_FREQS, filt["r_lpf"], filt["c1"], filt["c2"],
                                 [(point["pump_vctl"], y["p"]), (point["ring_vctl"], y["r"])])
        if residual > VCTL_RESIDUAL_PCT:
            raise MeasureError(f"N = {n}, band {point['band']}: R + C1 || C2 misses vctl's admittance by "
                               f"{residual:.2f} % with the pump and the ring on it")
        worst = max(worst, residual)
    chosen = points[LOAD_N]
    return {"c2_filter": filt["c2"], "c2": chosen["c2"], "pump_vctl": chosen["pump_vctl"],
            "ring_vctl": chosen["ring_vctl"], "vctl_residual_pct": worst}


def measure_bias(env, folder, scale=None):
    """Bias start-up: en rises at a steady supply; Iu within 10 % and vmid within 20 mV."""
    ngrun.run(bias_deck(env, T_BIAS_STOP, scale), folder, "bias")
    data = measure.read_wrdata(Path(folder) / "bias.txt")
    t, iu, vmid = data["time"], data["i(viu)"], data["v(vmid)"]
    if iu[-1] <= 0:
        raise MeasureError("Iu does not flow at the end of the start-up run")
    t_mid, iu_mid = step_mean(t), step_mean(iu)
    t_iu = settle_time(t_mid, iu_mid, iu_mid[-1], 0.1 * iu_mid[-1], T_EN)
    t_vmid = settle_time(t, vmid, vmid[-1], VMID_SETTLE_V, T_EN)
    return {"t_bias": max(t_iu, t_vmid), "t_iu": t_iu, "t_vmid": t_vmid, "vmid_startup": float(vmid[-1])}


def measure_blocks(env, folder, log=print, vctl_load=False):
    """Every block at the corner: a dict of the model's parameters and tables. With vctl_load,
    each lock point's C2 and the model's carry the pump's and the ring's load on vctl."""
    timer = Timer(log)
    folder = Path(folder)
    vdd = float(env["SIGNOFF_VDD"])
    out = {"vdd": vdd, "fref": FREF}

    # band table, vmid from the bias block
    grid, table, lags = measure_bands(env, folder, log)
    out.update(grid=grid, table=table, ramp_lag_pct=max(lags.values()))
    timer.done("band table")

    # bias start-up, which also gives vmid for the band search
    out.update(measure_bias(env, folder))
    timer.done("bias")

    # lock points, then the pump at each of them
    points = lock_points(grid, table, out["vmid_startup"])
    out["points"] = points
    out.update(measure_pump(env, folder, {n: points[n]["vctl"] for n in PUMP_NS}))
    if abs(out["vmid"] - out["vmid_startup"]) > 0.002:
        raise MeasureError(f"vmid {out['vmid']:.4f} V in the pump run, {out['vmid_startup']:.4f} V after start-up")
    timer.done("pump")

    # held points against the table
    worst = 0.0
    for n in (min(N_RANGE), 13, max(N_RANGE)):
        p = points[n]
        f = held_frequency(env, folder, p["band"], n, p["vctl"], n * FREF)
        p["f_held"] = f
        worst = max(worst, abs(f / (n * FREF) - 1) * 100)
    out["ramp_check_pct"] = worst
    if worst > RAMP_CHECK_PCT:
        raise MeasureError(f"a held point differs from the ramp's table by {worst:.2f} %")
    timer.done("held points")

    out.update(measure_pfd(env, folder, points[13]["vctl"]))
    timer.done("pfd")
    out.update(measure_filter(env, folder, out["vmid"]))
    timer.done("filter")

    # Load C2 with the pump and the ring at every lock point
    # The pump's idle input adds about a third to the filter's C2 (failure note LB-21).
    if vctl_load:
        out.update(measure_vctl_load(env, folder, points, out))
        timer.done("vctl load")

    # divider top: the fastest band at the low clamp plus 10 %
    out["div_fmax"] = 1.1 * table_frequency(grid, table[0], out["vlo"])
    out["times"] = timer.parts
    return out
