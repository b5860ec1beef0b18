#!/usr/bin/env python3
"""Oscillator bench"""
import math
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import icpscale  # noqa: E402
import measure  # noqa: E402
import ngrun  # noqa: E402

VLO, VMID, VHI = 0.30, 0.55, 0.90   # control window and lock centre, from this bench's runs
DELTA = 0.05                        # +- step for s = d ln f / d vctl
SWEEP_STEP = 0.1                    # vctl step of the 0 .. vdd sweeps
N_DIV = 10                          # divider ratio in run 3 (n = 01010), the bottom of the range: shortest check
DIV_PERIODS = 3 * N_DIV + 4         # ring periods a step of run 3: the divider's first output edge comes about
                                    # N_DIV + 2 clocks after its reset, then two whole output periods
C_DIV_CLK = "15f"                   # the divider's clock-pin load in runs 1 and 2 (estimate)
DIV_LOAD_TOL = 1.0                  # % : runs 1 and 3 must agree within this at Vlo and Vhi
FULL_SWING_V = 0.8                  # differential p-p of o1p - o1n: the buffer pair switches fully
SETTLE = 1.5e-9                     # after each vctl step: 7 x (1 kohm x 0.2 pF), and the ring's amplitude
STEPS_PER_CYCLE = 52                # >= 50 steps a ring cycle at the band's top frequency
KICK = "30u"


# Nominal tuning at tt, 27 C
# A probe run scales it to the corner, and every run checks its own plan afterwards.
F0_NOM = [(0.0, 1.60e9), (0.3, 1.44e9), (0.6, 1.21e9), (0.9, 1.03e9), (1.8, 0.89e9)]
BAND_STEP = 0.18                    # f(band) ~ f(0) / (1 + BAND_STEP * band)


def f_nominal(band, vctl):
    xs, ys = zip(*F0_NOM)
    return float(np.interp(vctl, xs, ys)) / (1 + BAND_STEP * band)


class Plan:
    """Max step and step length of a run from the expected frequencies, with margins."""

    def __init__(self, scale):
        self.scale = scale

    def step(self, band, levels, margin=1.2):
        top = margin * self.scale * max(f_nominal(band, v) for v in levels)
        return 1 / (STEPS_PER_CYCLE * top), top

    def seg(self, band, levels, periods, margin=1.3):
        bottom = self.scale * min(f_nominal(band, v) for v in levels) / margin
        return SETTLE + periods / bottom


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


def deck(env, band, levels, seg, step, name, divider, ring_cell="ring", extra_include=None):
    vdd = float(env["SIGNOFF_VDD"])
    pwl, kick = [], []
    for k, v in enumerate(levels):
        t0 = k * seg
        pwl += [f"{t0 + (20e-12 if k else 0):.6e} {v:.4f}", f"{t0 + seg:.6e} {v:.4f}"]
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
    lines += [tie(f"b{k}", v) for k, v in enumerate(bits(band, 4))]
    lines += [tie(f"n{k}", v) for k, v in enumerate(bits(N_DIV, 5))]
    return "\n".join(lines) + f"""
{ngrun.divider_start(vdd) if divider else "* (no divider: no flops to start)"}
.ic v(o1p)={vdd * 0.75:.3f} v(o1n)={vdd * 0.6:.3f}
* the .ic above kicks the ring: a symmetric two-stage ring may never start in a noiseless run
.tran {step:.4g} {seg * len(levels):.6g} 0 {step:.4g}
.control
set wr_singlescale
set wr_vecnames
run
wrdata {name}.txt v(o1p) v(o1n) v(outd) {"v(fb)" if divider else ""} i(vring)
.endc
.end
"""


class Segments:
    """One run's waveforms, cut into its vctl steps."""

    def __init__(self, path, levels, seg, vdd):
        self.d = measure.read_wrdata(path)
        self.t = self.d["time"]
        self.levels, self.seg, self.vdd = levels, seg, vdd

    def window(self, k):
        return k * self.seg + SETTLE, (k + 1) * self.seg

    def ring(self, k):
        """(frequency or None, differential p-p swing, rising zero crossings) of o1p - o1n in step k."""
        a, b = self.window(k)
        m = (self.t >= a) & (self.t <= b)
        t, x = self.t[m], self.d["v(o1p)"][m] - self.d["v(o1n)"][m]
        edges = measure.crossings(t, x, 0.0, "rise")
        half = (t >= (a + b) / 2)
        swing = float(x[half].max() - x[half].min()) if np.any(half) else 0.0
        f = (len(edges) - 1) / (edges[-1] - edges[0]) if len(edges) >= 5 else None
        return f, swing, edges

    def divider_counts(self, k):
        """Rising edges of outd in each complete fb period of step k (empty: no complete period)."""
        a, b = self.window(k)
        m = (self.t >= a) & (self.t <= b)
        t = self.t[m]
        clk = measure.crossings(t, self.d["v(outd)"][m], self.vdd / 2, "rise")
        fb = measure.crossings(t, self.d["v(fb)"][m], self.vdd / 2, "rise")
        return [int(np.sum((clk >= p) & (clk < q))) for p, q in zip(fb[:-1], fb[1:])]

    def power(self, k):
        """Mean ring supply power over the whole periods of step k."""
        _, _, edges = self.ring(k)
        if len(edges) < 5:
            raise measure.MeasureError("too few periods for the ring's power")
        m = (self.t >= edges[0]) & (self.t <= edges[-1])
        return -self.vdd * np.trapezoid(self.d["i(vring)"][m], self.t[m]) / (edges[-1] - edges[0])


def checked_run(env, folder, plan, band, levels, periods, name, divider, need_all=True, **ring):
    """Run a staircase; rerun once with wider margins if a step held too few periods or the
    ring ran over its planned top frequency (under 50 steps a cycle)."""
    vdd = float(env["SIGNOFF_VDD"])
    for margin in (1.0, 1.5):
        step, top = plan.step(band, levels, 1.1 * margin)
        seg = plan.seg(band, levels, periods, 1.15 * margin)
        ngrun.run(deck(env, band, levels, seg, step, name, divider, **ring), folder, name)
        seen = Segments(folder / f"{name}.txt", levels, seg, vdd)
        rings = [seen.ring(k) for k in range(len(levels))]
        fast = any(r[0] is not None and r[0] > top * STEPS_PER_CYCLE / 50 for r in rings)
        short = any(r[0] is None and (need_all or r[1] >= FULL_SWING_V) for r in rings)
        if not fast and not short:
            return seen, rings
    if fast:
        raise measure.MeasureError(f"{name}: the ring ran faster than its plan allows (under 50 steps a cycle)")
    if any(r[0] is None and r[1] >= FULL_SWING_V for r in rings):
        raise measure.MeasureError(f"{name}: a step swings fully but holds too few periods to measure")
    return seen, rings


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

    # Probe band 0 at Vlo within 0.4x .. 2x nominal
    wide = Plan(1.0)
    step, _ = wide.step(0, [VLO], 2.0)
    seg = wide.seg(0, [VLO], 6, 2.5)
    ngrun.run(deck(env, 0, [VLO], seg, step, "probe", False), folder, "probe")
    runs += 1
    f_probe = Segments(folder / "probe.txt", [VLO], seg, vdd).ring(0)[0]
    if f_probe is None:
        raise measure.MeasureError("probe: the ring does not oscillate in band 0 at Vlo")
    plan = Plan(f_probe / f_nominal(0, VLO))

    # Measure the band table
    for band in range(16):
        name = f"band{band:02d}"
        s, rings = checked_run(env, folder, plan, band, points, 4, name, False)
        runs += 1
        f = []
        for k, v in enumerate(points):
            fk, swing, _ = rings[k]
            if fk is None:
                raise measure.MeasureError(f"band {band}: the ring does not oscillate at vctl = {v:.3f} V")
            if swing < FULL_SWING_V:
                raise measure.MeasureError(f"band {band}: swing {swing:.2f} V p-p at vctl = {v:.3f} V, under {FULL_SWING_V} V")
            swing_min = min(swing_min, swing)
            f.append(fk)
            csv.append(f"{band},{v:.4f},{fk / 1e6:.3f},{swing:.3f}")
        row = {}
        for j, tag in enumerate(("lo", "mid", "hi")):
            row[f"f_{tag}"] = math.sqrt(f[2 * j] * f[2 * j + 1])
            row[f"s_{tag}"] = measure.ln_slope(f[2 * j], points[2 * j], f[2 * j + 1], points[2 * j + 1])
        table[band] = row
        power_at[band] = 0.5 * (s.power(2) + s.power(3))

    # Sweep bands 0 and 15 over 0 .. vdd
    sweep = {}
    levels = [round(k * SWEEP_STEP, 4) for k in range(int(round(vdd / SWEEP_STEP)) + 1)]
    if levels[-1] < vdd - 1e-6:
        levels.append(vdd)
    for band in (0, 15):
        name = f"sweep{band:02d}"
        s, rings = checked_run(env, folder, plan, band, levels, 4, name, False, need_all=False)
        runs += 1
        osc = []
        for k, v in enumerate(levels):
            fk, swing, _ = rings[k]
            osc.append(fk is not None and swing >= FULL_SWING_V)
            csv.append(f"{band},{v:.4f},{fk / 1e6 if fk else 0:.3f},{swing:.3f}")
        sweep[band] = osc

    # Check the real divider's counts and its load on the ring
    div_ok, df_worst = {}, 0.0
    for band, div_levels in ((0, [0.0, VLO, VHI]), (15, [VHI])):
        name = f"div{band:02d}"
        s, rings = checked_run(env, folder, plan, band, div_levels, DIV_PERIODS, name, True, need_all=False)
        runs += 1
        for k, v in enumerate(div_levels):
            fk, swing, _ = rings[k]
            counts = s.divider_counts(k)
            if k == 0:
                # Drop the first period, which starts from the divider's reset state and is no count of N.
                counts = counts[1:]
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
    schematic = schematic_ring(folder)
    ratio = {}
    for band in range(16):
        name = f"schematic{band:02d}"
        _, rings = checked_run(env, folder, plan, band, points[2:4], 4, name, False,
                               ring_cell="ring_schematic", extra_include=schematic)
        runs += 1
        if rings[0][0] is None or rings[1][0] is None:
            raise measure.MeasureError(f"band {band}: the schematic ring does not oscillate near vctl = {VMID:.2f} V")
        ratio[band] = table[band]["f_mid"] / math.sqrt(rings[0][0] * rings[1][0])

    # Write the tuning table
    (folder / "tuning.csv").write_text("\n".join(csv) + "\n")

    # Print the figures
    fmin = table[15]["f_hi"]
    fmax = table[0]["f_lo"]
    overlap = measure.overlap_pct([(table[b]["f_hi"], table[b]["f_lo"]) for b in range(16)])
    lock = [table[b]["s_mid"] for b in range(16) if 500e6 <= table[b]["f_mid"] <= 800e6]
    band650 = min(range(16), key=lambda b: abs(math.log(table[b]["f_mid"] / 650e6)))

    print(f"fmin_mhz = {fmin / 1e6:.2f}")
    print(f"fmax_mhz = {fmax / 1e6:.2f}")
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
    print(f"runtime_s = {time.time() - start:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngrun.SimulationError, measure.MeasureError) as error:
        print(f"oscillator bench failed: {error}", file=sys.stderr)
        sys.exit(1)
