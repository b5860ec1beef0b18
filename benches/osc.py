#!/usr/bin/env python3
"""Oscillator bench"""
import math
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import blocks  # noqa: E402
import icpscale  # noqa: E402
import measure  # noqa: E402
import ngrun  # noqa: E402

VLO, VMID, VHI = 0.30, 0.55, 0.90   # control window and lock centre, from this bench's runs
DELTA = 0.05                        # +- step for s = d ln f / d vctl
SWEEP_STEP = 0.1                    # vctl step of the 0 .. vdd sweeps
PERIODS = 3                         # whole ring periods read at each level
N_DIV = 10                          # divider ratio in run 3 (n = 01010), the bottom of the range: shortest check
DIV_PERIODS = 2 * N_DIV + 4         # ring periods of run 3's first step: the divider's first output edge (2 or 3
                                    # clocks after its reset at every corner), then two whole output periods
DIV_PERIODS_LONG = 3 * N_DIV + 4    # that step again if its first edge comes later (up to N_DIV + 2 clocks)
DIV_PERIODS_LATER = 2 * N_DIV       # ring periods of each later step, the divider already counting: one whole output period
HOLD_V = 0.040                      # range_high is read this far above the pump's low-clamp onset
ONSET_A = 1e-6                      # the clamp's onset: the idle pump sources this into vctl
CLAMP_SWEEP = (0.05, 0.30, 0.005)   # low-clamp sweep: from, to (shares of vdd), step (V)
START = 40e-9                       # ring start from the kick before the first level read, see below
SNAPSHOT_START = 16e-9              # the same from the first run's recorded state
C_DIV_CLK = "15f"                   # the divider's clock-pin load in runs 1 and 2 (estimate)
DIV_LOAD_TOL = 1.0                  # % : runs 1 and 3 must agree within this at Vlo and Vhi
FULL_SWING_V = 0.8                  # differential p-p of o1p - o1n: the buffer pair switches fully
SETTLE = 1.5e-9                     # after each vctl step: 7 x (1 kohm x 0.2 pF), and the ring's amplitude
READ_SETTLE = 4e-9                  # before a level whose frequency is read: its last 1e-4 (and a band bit's)
STEPS_PER_CYCLE = 52                # >= 50 steps a ring cycle at the band's top frequency
KICK = "30u"
SCHEMATIC_RATIO = 0.62              # the extracted core's least slow-down against its schematic (band 0, 0.64 to 0.71
                                    # over the corners and temperature ends): plans the first schematic run

# Ring start
# After its start from the kick the extracted core runs up to 0.05 % fast, and the ring's schematic
# up to 0.13 %, settling over about 100 ns as the plates of the switched-off band capacitors follow
# the outputs through their keepers (7e-5 left at 40 ns in band 2, tt, -40 C and ss, 125 C). So the
# first run of each netlist holds its first read level for START and records the ring's outputs and
# plates. Each later run starts from that state, taken at a peak of o1p - o1n in band 0, and holds
# SNAPSHOT_START (1e-5 left at 16 ns). A plate sits a nearly fixed offset above its output's mean
# (0.02 to 0.13 V by its size), which hardly moves with band or vctl, so band 0's state fits every
# band. A band bit switched off would start the settling again (0.75 %), so a run only switches
# band bits on. A vctl step or a bit switched on settles to 1e-4 within READ_SETTLE.

# Nominal tuning at tt, 27 C
# A probe run scales it to the corner, and every run checks its own plan afterwards.
F0_NOM = [(0.0, 1.60e9), (0.3, 1.44e9), (0.6, 1.21e9), (0.9, 1.03e9), (1.8, 0.89e9)]
BAND_STEP = 0.18                    # f(band) ~ f(0) / (1 + BAND_STEP * band)


def f_nominal(band, vctl):
    xs, ys = zip(*F0_NOM)
    return float(np.interp(vctl, xs, ys)) / (1 + BAND_STEP * band)


def per_level(band, levels):
    """One band a level, from one band or a list."""
    bands = list(band) if isinstance(band, (list, tuple)) else [band] * len(levels)
    if len(bands) != len(levels):
        raise measure.MeasureError("one band a level is needed")
    for a, b in zip(bands[:-1], bands[1:]):
        if a & ~b:
            raise measure.MeasureError(f"band {a} -> {b} switches a band bit off within a run")
    return bands


class Plan:
    """Max step and level lengths of a run from the expected frequencies, with margins. A band
    in `measured` ({band: [(vctl, f)]}) is planned on those frequencies times `speed`; the others
    on the nominal tuning times `scale`."""

    def __init__(self, scale, measured=None, speed=1.0):
        self.scale = scale
        self.measured = {band: sorted(points) for band, points in (measured or {}).items()}
        self.speed = speed

    def f(self, band, vctl):
        points = self.measured.get(band)
        if not points:
            return self.scale * f_nominal(band, vctl)
        xs, ys = zip(*points)
        return self.speed * math.exp(float(np.interp(vctl, xs, np.log(ys))))

    def step(self, band, levels, margin=1.2):
        top = margin * max(self.f(b, v) for b, v in zip(per_level(band, levels), levels))
        return 1 / (STEPS_PER_CYCLE * top), top

    def spans(self, band, levels, periods, margin=1.3, start=0.0, first_read=0, settle=SETTLE):
        """(begin, end) of each level and (from, to) of its window: settle (one number, or one a
        level), then `periods` + 1 (likewise) at the level's expected frequency over margin, so that
        the window holds `periods` whole periods at any phase. The level first_read is stretched at
        its front so that its window opens no earlier than start."""
        if isinstance(periods, (int, float)):
            periods = [periods] * len(levels)
        if isinstance(settle, (int, float)):
            settle = [settle] * len(levels)
        if len(periods) != len(levels) or len(settle) != len(levels):
            raise measure.MeasureError("one period count and one settling time a level are needed")
        spans, windows, t = [], [], 0.0
        for k, (b, v, count, wait) in enumerate(zip(per_level(band, levels), levels, periods, settle)):
            read = (count + 1) * margin / self.f(b, v)
            pad = max(0.0, start - t - wait) if k == first_read else 0.0
            spans.append((t, t + pad + wait + read))
            windows.append((t + pad + wait, t + pad + wait + read))
            t = spans[-1][1]
        return spans, windows


OUTPUTS = ["o1p", "o1n", "o2p", "o2n"]
PLATES = [f"{node}_{bit}" for node in OUTPUTS for bit in range(4)]   # band capacitor plates, bit by bit


def bits(value, width):
    return [(value >> k) & 1 for k in range(width)]


def tie(node, bit):
    return f"R{node} {node} {'vdd' if bit else 'vss'} 1k $ code bit tied to a rail through a resistor"


def schematic_ring(folder, source=None):
    """The ring's own schematic as subckt ring_schematic, beside whatever netlist the run signs off."""
    source = Path(source or Path(__file__).resolve().parent.parent / "cells" / "ring.spice")
    if not source.is_file():
        raise measure.MeasureError(f"no ring schematic at {source}")
    text = source.read_text()
    if ".subckt ring " not in text or ".ends ring" not in text:
        raise measure.MeasureError("cells/ring.spice holds no subckt ring")
    path = Path(folder) / "ring_schematic.spice"
    path.write_text(text.replace(".subckt ring ", ".subckt ring_schematic ").replace(".ends ring", ".ends ring_schematic"))
    return path


def start_line(vdd, band, state=None):
    """The .ic that starts the ring: the kick, or a recorded state with the plates of the band's
    switched-off capacitors (a switched-on plate starts at vss from the operating point)."""
    if state is None:
        return f".ic v(o1p)={vdd * 0.75:.3f} v(o1n)={vdd * 0.6:.3f}"
    missing = [node for node in OUTPUTS + PLATES if node not in state]
    if missing:
        raise measure.MeasureError("the ring's start state lacks " + ", ".join(missing))
    nodes = OUTPUTS + [plate for plate in PLATES if not bits(band, 4)[int(plate[-1])]]
    return ".ic " + " ".join(f"v({node if node in OUTPUTS else 'xring.' + node})={state[node]:.4f}" for node in nodes)


def deck(env, band, levels, spans, step, name, divider, ring_cell="ring", extra_include=None, state=None, record=False):
    vdd = float(env["SIGNOFF_VDD"])
    pwl, kick = [], []
    for k, (v, (t0, t1)) in enumerate(zip(levels, spans)):
        pwl += [f"{t0 + (20e-12 if k else 0):.6e} {v:.4f}", f"{t1:.6e} {v:.4f}"]
        kick += [f"{t0 + 0.1e-9:.6e} 0", f"{t0 + 0.15e-9:.6e} {KICK}", f"{t0 + 0.25e-9:.6e} 0"]
    lines = [
        f"* oscillator bench, corner {env['SIGNOFF_CORNER']}, band {band}",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        f".include {extra_include}" if extra_include else "* (no second ring)",
        ".option method=trap",
        "vvss vss 0 0",
        f"Vsup vdd 0 {vdd} $ bias, buffers, divider",
        f"Vring vddr 0 {vdd} $ the ring's own supply, for its power",
        f"Vctl vc 0 pwl({' '.join(pwl)})",
        "Rctl vc vctl 1k $ control from a source through a resistor",
        "Cctl vctl vdd 0.2p $ the filter's shunt side (returned to vdd), small for a fast staircase",
        tie("en", 1),
        *icpscale.bias(),
        "XMiu iu iu vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stands for the pump's diode that terminates iu",
        f"xring vctl b0 b1 b2 b3 o1p o1n o2p o2n vddr vss {ring_cell}",
        "xbuf o1p o1n ibuf out outd vdd vss buf",
        "xbufq o2p o2n ibuf outq outdq vdd vss buf",
        "xdiv outd n0 n1 n2 n3 n4 rstb fb vdd vss div" if divider else
        f"Cdiv outd vss {C_DIV_CLK} $ the divider's clock-pin load in its place, because its cells cost about 4x the rest a time step",
        "Cout out vss 200f $ the converter's clock input",
        "Coutq outq vss 200f $ the dummy's output carries the same load",
        "Coutdq outdq vss 20f $ a divider-sized load on the dummy's outd",
        "Cfb fb vss 5f $ the divider output's wire" if divider else "* (no divider: no fb)",
        f"Vrst rs 0 pwl(0 0 1n 0 1.05n {vdd})",
        "Rrst rs rstb 1k",
        f"Ikick vss o1p pwl({' '.join(kick)}) $ small charge kick at each vctl step, as a real ring starts from its noise",
    ]
    bands = per_level(band, levels)
    for k in range(4):
        level = [bits(b, 4)[k] for b in bands]
        if len(set(level)) == 1:
            lines.append(tie(f"b{k}", level[0]))
            continue
        pwl = [f"0 {vdd * level[0]:.3f}"]
        for j in range(1, len(bands)):
            if level[j] != level[j - 1]:
                t0 = spans[j][0]
                pwl += [f"{t0:.6e} {vdd * level[j - 1]:.3f}", f"{t0 + 50e-12:.6e} {vdd * level[j]:.3f}"]
        lines += [f"Vb{k} vb{k} 0 pwl({' '.join(pwl)}) $ band bit switched on within the run",
                  f"Rb{k} vb{k} b{k} 1k $ code bit from a source through a resistor"]
    lines += [tie(f"n{k}", v) for k, v in enumerate(bits(N_DIV, 5))]
    vectors = f"v(o1p) v(o1n) v(outd) {'v(fb)' if divider else ''} i(vring)"
    if record:
        vectors += " v(o2p) v(o2n) " + " ".join(f"v(xring.{plate})" for plate in PLATES)
    return "\n".join(lines) + f"""
{ngrun.divider_start(vdd) if divider else "* (no divider: no flops to start)"}
{start_line(vdd, bands[0], state)}
* the .ic above starts the ring: a symmetric two-stage ring may never start in a noiseless run
.tran {step:.4g} {spans[-1][1]:.9e} 0 {step:.4g}
.control
set wr_singlescale
set wr_vecnames
save {vectors}
run
{ngrun.STATS}
wrdata {name}.txt {vectors}
.endc
.end
"""


class Segments:
    """One run's waveforms, cut into the windows of its vctl steps."""

    def __init__(self, path, windows, vdd):
        self.d = measure.read_wrdata(path)
        self.t = self.d["time"]
        self.windows, self.vdd = list(windows), vdd
        for a, b in self.windows:
            if not 0 <= a < b <= self.t[-1] * (1 + 1e-6):
                raise measure.MeasureError(f"window {a:.4e} .. {b:.4e} s is outside the run (0 .. {self.t[-1]:.4e} s)")

    def window(self, k):
        return self.windows[k]

    def ring(self, k):
        """(frequency or None, differential p-p swing, rising zero crossings) of o1p - o1n in step k."""
        a, b = self.window(k)
        m = (self.t >= a) & (self.t <= b)
        t, x = self.t[m], self.d["v(o1p)"][m] - self.d["v(o1n)"][m]
        edges = measure.crossings(t, x, 0.0, "rise")
        half = (t >= (a + b) / 2)
        swing = float(x[half].max() - x[half].min()) if np.any(half) else 0.0
        f = (len(edges) - 1) / (edges[-1] - edges[0]) if len(edges) > PERIODS else None
        return f, swing, edges

    def divider_counts(self, k):
        """Rising edges of outd in each complete fb period of step k (empty: no complete period)."""
        a, b = self.window(k)
        m = (self.t >= a) & (self.t <= b)
        t = self.t[m]
        clk = measure.crossings(t, self.d["v(outd)"][m], self.vdd / 2, "rise")
        fb = measure.crossings(t, self.d["v(fb)"][m], self.vdd / 2, "rise")
        return [int(np.sum((clk >= p) & (clk < q))) for p, q in zip(fb[:-1], fb[1:])]

    def state(self, k):
        """Outputs and band plates at the peak of o1p - o1n in the last whole period of step k."""
        missing = [f"v({node})" for node in OUTPUTS + [f"xring.{plate}" for plate in PLATES] if f"v({node})" not in self.d]
        if missing:
            raise measure.MeasureError("the run recorded no " + ", ".join(missing))
        _, _, edges = self.ring(k)
        if len(edges) < 2:
            raise measure.MeasureError("no whole period to take the ring's state from")
        inside = np.nonzero((self.t >= edges[-2]) & (self.t <= edges[-1]))[0]
        at = inside[np.argmax(self.d["v(o1p)"][inside] - self.d["v(o1n)"][inside])]
        state = {node: float(self.d[f"v({node})"][at]) for node in OUTPUTS}
        state.update({plate: float(self.d[f"v(xring.{plate})"][at]) for plate in PLATES})
        return state

    def power(self, k):
        """Mean ring supply power over the whole periods of step k."""
        _, _, edges = self.ring(k)
        if len(edges) <= PERIODS:
            raise measure.MeasureError("too few periods for the ring's power")
        m = (self.t >= edges[0]) & (self.t <= edges[-1])
        return -self.vdd * np.trapezoid(self.d["i(vring)"][m], self.t[m]) / (edges[-1] - edges[0])


def checked_run(env, folder, plan, band, levels, periods, name, divider, need=True, start=0.0, first_read=0, **ring):
    """Run a staircase; rerun once with wider margins if a step held too few periods or the
    ring ran over its planned top frequency (under 50 steps a cycle). need: True, False, or
    one flag a level, for the levels that must hold periods enough to measure; these levels are
    read after READ_SETTLE, the others after SETTLE."""
    vdd = float(env["SIGNOFF_VDD"])
    need = [need] * len(levels) if isinstance(need, bool) else list(need)
    for margin in (1.0, 1.5):
        step, top = plan.step(band, levels, 1.1 * margin)
        settle = [READ_SETTLE if must else SETTLE for must in need]
        spans, windows = plan.spans(band, levels, periods, 1.15 * margin, start, first_read, settle)
        ngrun.run(deck(env, band, levels, spans, step, name, divider, **ring), folder, name)
        seen = Segments(folder / f"{name}.txt", windows, vdd)
        rings = [seen.ring(k) for k in range(len(levels))]
        fast = any(r[0] is not None and r[0] > top * STEPS_PER_CYCLE / 50 for r in rings)
        short = any(r[0] is None and (must or r[1] >= FULL_SWING_V) for r, must in zip(rings, need))
        if not fast and not short:
            return seen, rings
    if fast:
        raise measure.MeasureError(f"{name}: the ring ran faster than its plan allows (under 50 steps a cycle)")
    if any(r[0] is None and r[1] >= FULL_SWING_V for r in rings):
        raise measure.MeasureError(f"{name}: a step swings fully but holds too few periods to measure")
    return seen, rings


def divider_periods(seen, count):
    """Outd edges in each whole fb period of each of the first count steps, without the first
    period after the divider's reset, which starts from its reset state and is no count of N."""
    return [seen.divider_counts(k)[1 if k == 0 else 0:] for k in range(count)]


def divider_run(env, folder, plan, band, levels, name, state):
    """Run the real divider over the levels; run again with a longer first step if that step
    holds no whole period after the one from reset. Returns the rings, the periods of each
    level and the number of runs."""
    for count, first in enumerate((DIV_PERIODS, DIV_PERIODS_LONG), start=1):
        periods = [first] + [DIV_PERIODS_LATER] * (len(levels) - 1)
        seen, rings = checked_run(env, folder, plan, band, levels, periods, name, True, False, state=state)
        periods_seen = divider_periods(seen, len(levels))
        if periods_seen[0]:
            break
    return rings, periods_seen, count


def clamp_deck(env):
    """DC sweep of the idle pump's output over its low clamp (pre = 0, N = 16, trim 16)."""
    vdd = float(env["SIGNOFF_VDD"])
    low, high, step = CLAMP_SWEEP
    levels = {"en": 1, "inc": 0, "incb": 1, "dec": 0, "decb": 1, "pre": 0}
    levels.update({f"n{k}": b for k, b in enumerate(bits(16, 5))})
    levels.update({f"t{k}": b for k, b in enumerate(bits(16, 5))})
    lines = [
        f"* oscillator bench: the pump's low clamp, corner {env['SIGNOFF_CORNER']}",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        "* Go straight to gmin stepping: plain Newton fails at every point of this sweep, even from",
        "* the last point's solution, and cost a third of its iterations.",
        ".option noopiter",
        "vvss vss 0 0",
        f"Vsup vdd 0 {vdd}",
        *icpscale.bias(),
        "xcp inc incb dec decb n0 n1 n2 n3 n4 t0 t1 t2 t3 t4 pre vmid iu vcp vdd vss cp",
        "Vam vcp vx 0 $ ammeter: positive is current the pump drives into vctl",
        f"Vctl vx 0 {low * vdd:.4f}",
    ]
    lines += [tie(pin, level) for pin, level in levels.items()]
    return "\n".join(lines) + f"""
.control
set wr_singlescale
set wr_vecnames
dc Vctl {low * vdd:.4f} {high * vdd:.4f} {step}
wrdata clamp_lo.txt i(vam)
.endc
.end
"""


def clamp_onset(path, current=ONSET_A):
    """vctl where the idle pump's low clamp sources `current` into vctl, from a rising DC sweep."""
    sweep = measure.read_wrdata(path)
    if "i(vam)" not in sweep:
        raise measure.MeasureError(f"{path}: no pump current i(vam)")
    axis = [name for name in sweep if name != "i(vam)"]
    if len(axis) != 1:
        raise measure.MeasureError(f"{path}: no single sweep axis beside i(vam)")
    return blocks.clamp_level(sweep[axis[0]], sweep["i(vam)"], current)


def main():
    start = time.time()
    env = ngrun.signoff_env()
    folder = Path(env["SIGNOFF_DIR"])
    vdd = float(env["SIGNOFF_VDD"])
    runs = 0
    csv = ["band,vctl_v,f_mhz,swing_v"]
    centres = (VLO, VMID, VHI)
    points = [v + d for v in centres for d in (-DELTA, DELTA)]
    table, swing_min, power_at = {}, math.inf, {}

    # Find the pump's low-clamp onset, and range_high's level above it
    ngrun.run(clamp_deck(env), folder, "clamp_lo")
    runs += 1
    onset = clamp_onset(folder / "clamp_lo.txt")
    v_range = round(onset + HOLD_V, 4)

    # Probe band 0 at Vlo within 0.4x .. 2x nominal
    wide = Plan(1.0)
    step, _ = wide.step(0, [VLO], 2.0)
    spans, windows = wide.spans(0, [VLO], 6, 2.5)
    ngrun.run(deck(env, 0, [VLO], spans, step, "probe", False), folder, "probe")
    runs += 1
    f_probe = Segments(folder / "probe.txt", windows, vdd).ring(0)[0]
    if f_probe is None:
        raise measure.MeasureError("probe: the ring does not oscillate in band 0 at Vlo")
    plan = Plan(f_probe / f_nominal(0, VLO))

    # Measure the band table, two bands a run
    # Band 0's sweep leads its run as the ring's start; band 15's closes the last run.
    levels = [round(k * SWEEP_STEP, 4) for k in range(int(round(vdd / SWEEP_STEP)) + 1)]
    if levels[-1] < vdd - 1e-6:
        levels.append(vdd)
    sweep, f_range, measured, state = {}, None, {}, None
    for low in range(0, 16, 2):
        name = f"band{low:02d}"
        plan_levels, plan_bands, kinds = [], [], []
        for band in (low, low + 1):
            parts = [("table", points)]
            if band == 0:
                parts = [("sweep", levels), ("table", points), ("range", [v_range])]
            elif band == 15:
                parts = [("table", points), ("sweep", levels)]
            for kind, values in parts:
                plan_levels += values
                plan_bands += [band] * len(values)
                kinds += [kind] * len(values)
        first_read = kinds.index("table")
        need = [kind != "sweep" for kind in kinds]
        # Scale the nominal tuning to the last band's fastest level, because its error grows with the band.
        run_plan = plan
        if low:
            v, fk = min(measured[low - 1])
            run_plan = Plan(fk / f_nominal(low - 1, v))
        hold = START if state is None else SNAPSHOT_START
        s, rings = checked_run(env, folder, run_plan, plan_bands, plan_levels, PERIODS, name, False, need, hold, first_read,
                               state=state, record=state is None)
        runs += 1
        if state is None:
            state = s.state(first_read)
        f = {band: [] for band in (low, low + 1)}
        for k, (band, v, kind) in enumerate(zip(plan_bands, plan_levels, kinds)):
            fk, swing, _ = rings[k]
            if fk is not None and swing >= FULL_SWING_V:
                measured.setdefault(band, []).append((v, fk))
            if kind == "sweep":
                sweep.setdefault(band, []).append(fk is not None and swing >= FULL_SWING_V)
                csv.append(f"{band},{v:.4f},{fk / 1e6 if fk else 0:.3f},{swing:.3f}")
                continue
            if fk is None:
                raise measure.MeasureError(f"band {band}: the ring does not oscillate at vctl = {v:.3f} V")
            if swing < FULL_SWING_V:
                raise measure.MeasureError(f"band {band}: swing {swing:.2f} V p-p at vctl = {v:.3f} V, under {FULL_SWING_V} V")
            swing_min = min(swing_min, swing)
            csv.append(f"{band},{v:.4f},{fk / 1e6:.3f},{swing:.3f}")
            if kind == "range":
                f_range = fk
            else:
                f[band].append((k, fk))
        for band in (low, low + 1):
            fs = [fk for _, fk in f[band]]
            row = {}
            for j, tag in enumerate(("lo", "mid", "hi")):
                row[f"f_{tag}"] = math.sqrt(fs[2 * j] * fs[2 * j + 1])
                row[f"s_{tag}"] = measure.ln_slope(fs[2 * j], points[2 * j], fs[2 * j + 1], points[2 * j + 1])
            table[band] = row
            mid = [k for k, _ in f[band]][2:4]
            power_at[band] = 0.5 * (s.power(mid[0]) + s.power(mid[1]))

    # Check the real divider's counts and its load on the ring
    # These runs start from the band runs' state and have no hold: their frequencies only bound
    # the divider's load (1 %). Plan them on the band table, so that none runs again with wider margins.
    div_ok, df_worst = {}, 0.0
    plan = Plan(plan.scale, measured)
    for band, div_levels in ((0, [0.0, VLO, VHI]), (15, [VHI])):
        name = f"div{band:02d}"
        rings, periods_seen, count = divider_run(env, folder, plan, band, div_levels, name, state)
        runs += count
        for k, v in enumerate(div_levels):
            fk, swing, _ = rings[k]
            counts = periods_seen[k]
            if not counts:
                raise measure.MeasureError(f"{name}: no complete divider period at vctl = {v:.2f} V")
            div_ok[(band, v)] = (fk is not None and swing >= FULL_SWING_V and all(c == N_DIV for c in counts), counts)
            if v in (VLO, VHI):
                if fk is None:
                    raise measure.MeasureError(f"band {band}: no oscillation at {v:.2f} V with the divider")
                # Compare with run 1's geometric mean of v - DELTA and v + DELTA, exact to 0.05 % here.
                ref = table[band]["f_lo" if v == VLO else "f_hi"]
                df_worst = max(df_worst, abs(100 * (fk / ref - 1)))
    if df_worst > DIV_LOAD_TOL:
        raise measure.MeasureError(f"the divider's stand-in load moves the ring by {df_worst:.2f} % (> {DIV_LOAD_TOL} %)")

    # Compare each band with the ring's own schematic
    # Where the ring is drawn, the signed-off netlist is the extracted core, so this ratio is
    # the extraction's slow-down; with the schematic in both runs it is 1.
    # Plan each pair on the band table over the last pair's ratio, because the schematic runs
    # up to 1.6x faster than the extracted core and a plan on the table alone runs twice.
    # The schematic's plates settle to other offsets than the drawn core's, so its first run gives its own start.
    schematic = schematic_ring(folder)
    ratio, last, state = {}, SCHEMATIC_RATIO, None
    for low in range(0, 16, 2):
        name = f"schematic{low:02d}"
        pair = [low] * 2 + [low + 1] * 2
        fast_plan = Plan(plan.scale, measured, 1 / last)
        hold = START if state is None else SNAPSHOT_START
        s, rings = checked_run(env, folder, fast_plan, pair, points[2:4] * 2, PERIODS, name, False, True, hold,
                               ring_cell="ring_schematic", extra_include=schematic, state=state, record=state is None)
        runs += 1
        if state is None:
            state = s.state(0)
        for j, band in enumerate((low, low + 1)):
            if rings[2 * j][0] is None or rings[2 * j + 1][0] is None:
                raise measure.MeasureError(f"band {band}: the schematic ring does not oscillate near vctl = {VMID:.2f} V")
            ratio[band] = table[band]["f_mid"] / math.sqrt(rings[2 * j][0] * rings[2 * j + 1][0])
        last = min(ratio[low], ratio[low + 1])

    # Write the tuning table
    (folder / "tuning.csv").write_text("\n".join(csv) + "\n")

    # Print the figures
    fmin = table[15]["f_hi"]
    fmax = f_range
    overlap = measure.overlap_pct([(table[b]["f_hi"], table[b]["f_lo"]) for b in range(16)])
    lock = [table[b]["s_mid"] for b in range(16) if 500e6 <= table[b]["f_mid"] <= 800e6]
    band650 = min(range(16), key=lambda b: abs(math.log(table[b]["f_mid"] / 650e6)))

    print(f"fmin_mhz = {fmin / 1e6:.2f}")
    print(f"fmax_mhz = {fmax / 1e6:.2f}")
    print(f"vlo_onset_v = {onset:.4f}")
    print(f"vctl_range_high_v = {v_range:.4f}")
    print(f"overlap_pct = {overlap:.2f}")
    for b in range(16):
        r = table[b]
        for tag in ("lo", "mid", "hi"):
            print(f"f_b{b:02d}_{tag}_mhz = {r['f_' + tag] / 1e6:.2f}")
        for tag in ("lo", "mid", "hi"):
            print(f"s_b{b:02d}_{tag}_per_v = {r['s_' + tag]:.4f}")
    if lock:
        print(f"s_lock_min_per_v = {min(lock):.4f}")
        print(f"s_lock_max_per_v = {max(lock):.4f}")
    for b in (0, 15):
        osc = sweep[b]
        centre = min(range(len(levels)), key=lambda k: abs(levels[k] - VMID))
        if not osc[centre]:
            raise measure.MeasureError(f"band {b}: no full swing at vctl = {levels[centre]:.2f} V")
        lo = hi = centre
        while lo > 0 and osc[lo - 1]:
            lo -= 1
        while hi < len(levels) - 1 and osc[hi + 1]:
            hi += 1
        print(f"vctl_osc_min_b{b:02d}_v = {levels[lo]:.3f}")
        print(f"vctl_osc_max_b{b:02d}_v = {levels[hi]:.3f}")
        print(f"osc_at_vdd_b{b:02d} = {int(osc[-1])}")
    for (b, v), (ok, counts) in div_ok.items():
        tag = {0.0: "0", VLO: "vlo", VHI: "vhi"}.get(v, "vdd")
        print(f"div_ok_b{b:02d}_at_{tag} = {int(ok)}")
        print(f"div_count_b{b:02d}_at_{tag} = {max(counts, key=lambda c: abs(c - N_DIV))}")
    print(f"div_load_df_pct = {df_worst:.3f}")
    for b in range(16):
        print(f"f_ratio_b{b:02d} = {ratio[b]:.4f}")
    print(f"f_ratio_min = {min(ratio.values()):.4f}")
    print(f"f_ratio_max = {max(ratio.values()):.4f}")
    print(f"swing_min_v = {swing_min:.3f}")
    print(f"power_mw = {power_at[band650] * 1e3:.3f}")
    print(f"band_650 = {band650}")
    print(f"vlo_v = {VLO:.3f}")
    print(f"vmid_v = {VMID:.3f}")
    print(f"vhi_v = {VHI:.3f}")
    print(f"n_div = {N_DIV}")
    print(f"runs = {runs}")
    ngrun.print_tally()
    print(f"runtime_s = {time.time() - start:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngrun.SimulationError, measure.MeasureError) as error:
        print(f"oscillator bench failed: {error}", file=sys.stderr)
        sys.exit(1)
