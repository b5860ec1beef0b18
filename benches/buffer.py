#!/usr/bin/env python3
"""Buffer bench: duty cycle of the sampling clock at 800 MHz, driven by the ring.

One run of this command is one sample (sign-off's header carries the corner, and under
mismatch the mismatch models and the seed; every deck below has the same elements in the
same order, so each ngspice run of one sample draws the same mismatch).

Circuit (the loop's oscillator with its loads): bias block (en tied high), ring with vctl
from a source through 10 kohm and 1 pF (the filter's C2 side), main buffer on o1p/o1n
(out: 200 fF, the converter's clock input; outd: the divider, N = 16, as its load), dummy
buffer on o2p/o2n (out: 200 fF; outd: 20 fF, a divider-sized load). iu is terminated by a
diode as the pump terminates it. The ring is kicked by an .ic (a symmetric two-stage ring
may never start in a noiseless run).

1. Band: the ring's frequency (differential crossing of o1p - o1n) at vctl = vmid (0.55 V)
   in bands 0 and 8; 1/f is close to linear in the binary-weighted code, so the band for
   800 MHz is interpolated (code 0 fastest).
2. vctl: secant on ln f in that band from vmid (vctl raises -> slower) until within 0.5 %
   of 800 MHz; if the band cannot reach it, the neighbour toward 800 MHz. Short runs of
   50 steps a ring cycle, at most MAX_RUNS in all.
3. Final run at that band and vctl, 100 steps a ring cycle (duty moved < 0.01 % between
   50 and 200 steps in stand-in runs): duty cycle of out at vdd/2, mean over 12 whole
   periods after 8 ns (the buffer's self-bias settles within ~6 periods of the start).

Prints: duty_pct (row duty_cycle), f_mhz (frequency reached), band, vctl_v,
duty_outd_pct, buf_power_800_mw (main buffer alone, its own supply source, 200 fF load
included), runs, runtime_s. Exits non-zero when a run or a measure fails, or 800 MHz is
not reached within 1 %.
"""
import math
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import ngrun  # noqa: E402

F_TARGET = 800e6
VMID = 0.55          # the bias block's nominal mid-window control voltage (cells/bias.spice)
N_DIV = 16           # the divider's ratio at 800 MHz (its load on outd does not depend on N)
T_SETTLE = 8e-9      # the buffer's coupling (RF*CC ~3 ns) settled to 0.05 % of duty; the ring settles at once
PERIODS = 12         # whole periods measured after T_SETTLE (row: at least 10)
STEPS = 100          # time steps a ring cycle in the final run (duty moved < 0.01 % from 50 to 200)
F_TOL = 5e-3         # the search stops within 0.5 % of 800 MHz
MAX_RUNS = 9         # short search runs at most
S_GUESS = -0.6       # the ring's nominal d ln f / d vctl (1/V): only the first secant step uses it


def bits(value, width):
    return [(value >> k) & 1 for k in range(width)]


def tie(node, bit):
    """A static code bit tied to a rail through a resistor (the logic's kit buffers come with the logic)."""
    return f"R{node} {node} {'vdd' if bit else 'vss'} 1"


# The storage nodes of the divider's static flops (cells/div.spice: the node each keeper
# holds), master then slave, with the start level of each as a share of vdd.
DIV_LATCH_NODES = [("m", 0), ("s", 1), ("J2m", 0), ("j2b", 1), ("J3m", 0), ("j3", 1), ("J4m", 0), ("j4b", 1),
                   ("SKm", 0), ("k4", 1), ("SOm", 0), ("ob", 1), ("SSm", 0), ("sb", 1)]


def deck(env, band, vctl, tstop, step):
    vdd = float(env["SIGNOFF_VDD"])
    lines = [
        f"* buffer bench, corner {env['SIGNOFF_CORNER']}",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        ".option method=trap",
        "vvss vss 0 0",
        f"Vsup vdd 0 {vdd} $ ring, bias, divider, dummy buffer",
        f"Vbuf vddb 0 {vdd} $ the main buffer's own supply, for its power",
        f"Vctl vc 0 {vctl:.6f}",
        "Rctl vc vctl 10k $ control from a source through a resistor",
        "Cctl vctl vdd 1p $ the filter's C2 side (the filter returns to vdd)",
        tie("en", 1),
        "xbias en iu ibuf vmid vdd vss bias",
        "XMiu iu iu vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stands for the pump's diode that terminates iu",
        "xring vctl b0 b1 b2 b3 o1p o1n o2p o2n vdd vss ring",
        "xbuf o1p o1n ibuf out outd vddb vss buf",
        "xbufq o2p o2n ibuf outq outdq vdd vss buf",
        "xdiv outd n0 n1 n2 n3 n4 rstb fb vdd vss div",
        "Cout out vss 200f $ the converter's clock input",
        "Coutq outq vss 200f $ the dummy's output carries the same load",
        "Coutdq outdq vss 20f $ a divider-sized load on the dummy's outd",
        "Cfb fb vss 5f $ the divider output's wire",
        f"Vrst rs 0 pwl(0 0 2n 0 2.05n {vdd})",
        "Rrst rs rstb 1k",
    ]
    lines += [tie(f"b{k}", v) for k, v in enumerate(bits(band, 4))]
    lines += [tie(f"n{k}", v) for k, v in enumerate(bits(N_DIV, 5))]
    return "\n".join(lines) + f"""
.ic {" ".join(f"v(xdiv.{node})={level * vdd:g}" for node, level in DIV_LATCH_NODES)}
* the divider's seven static flops start in a set state (masters low, slaves high): they are
* bistable, and with some mismatch samples at ff neither gmin nor source stepping found an
* operating point without it (the transient operating point then ran on past the limit)
.ic v(o1p)={vdd * 0.9:.3f} v(o1n)={vdd * 0.4:.3f}
* the kick above starts the ring: a symmetric two-stage ring may never start in a noiseless run
.tran {step:.4g} {tstop:.6g} 0 {step:.4g}
.control
set wr_singlescale
set wr_vecnames
run
wrdata buf.txt v(out) v(outd) v(o1p) v(o1n) i(vbuf)
.endc
.end
"""


class Runner:
    def __init__(self, env, folder):
        self.env, self.folder, self.count = env, folder, 0
        self.seen = {}

    def frequency(self, band, vctl):
        """Short run, 50 steps a cycle at 800 MHz: the ring's frequency (differential crossing of
        o1p - o1n, settled from the kick on) over its periods after 1.5 ns."""
        if (band, vctl) in self.seen:
            return self.seen[(band, vctl)]
        period = 1 / F_TARGET
        self.count += 1
        if self.count > MAX_RUNS:
            raise measure.MeasureError(f"the search needs more than {MAX_RUNS} runs")
        ngrun.run(deck(self.env, band, vctl, 1.5e-9 + 7 * period, period / 50), self.folder, f"search{self.count:02d}")
        data = measure.read_wrdata(self.folder / "buf.txt")
        f = measure.frequency(data["time"], data["v(o1p)"] - data["v(o1n)"], 0.0, start=1.5e-9, least_periods=2)
        self.seen[(band, vctl)] = f
        print(f"search: band {band} vctl {vctl:.4f} V -> {f / 1e6:.2f} MHz", file=sys.stderr)
        return f


def tune(run, band, vdd):
    """Secant on ln f against vctl in one band (vctl raises -> slower), from vmid; the first
    step uses the ring's nominal gain S_GUESS. Returns (vctl, f) nearest 800 MHz."""
    points = [(VMID, run.frequency(band, VMID))]
    if abs(points[0][1] / F_TARGET - 1) >= F_TOL:
        step = math.log(F_TARGET / points[0][1]) / S_GUESS
        second = VMID + min(max(step, -0.3), 0.3)
        points.append((second, run.frequency(band, second)))
    while abs(points[-1][1] / F_TARGET - 1) >= F_TOL and run.count < MAX_RUNS - 1:
        (va, fa), (vb, fb) = points[-2], points[-1]
        slope = (math.log(fb) - math.log(fa)) / (vb - va)
        if slope >= 0:
            raise measure.MeasureError(f"band {band}: f does not fall with vctl between {va:.3f} and {vb:.3f} V")
        vn = min(max(vb + math.log(F_TARGET / fb) / slope, 0.0), vdd)
        if any(abs(vn - v) < 1e-4 for v, _ in points):
            break                      # clamped at a rail: 800 MHz is out of this band's reach
        points.append((vn, run.frequency(band, vn)))
    return min(points, key=lambda p: abs(math.log(p[1] / F_TARGET)))


def search(run, vdd):
    """Band and vctl that give 800 MHz, in at most MAX_RUNS short runs."""
    # band: the caps are binary weighted, so 1/f is close to linear in the code; interpolate
    # between bands 0 and 8 at vmid
    f0, f8 = run.frequency(0, VMID), run.frequency(8, VMID)
    if not f0 > f8:
        raise measure.MeasureError(f"band 8 ({f8 / 1e6:.1f} MHz) is not slower than band 0 ({f0 / 1e6:.1f} MHz)")
    x = (1 / F_TARGET - 1 / f0) / (1 / f8 - 1 / f0)
    band = min(max(round(8 * x), 0), 15)
    vctl, f_found = tune(run, band, vdd)
    if abs(f_found / F_TARGET - 1) > 0.01:
        # out of this band's reach: the neighbour toward 800 MHz
        neighbour = band + (1 if f_found > F_TARGET else -1)
        if 0 <= neighbour <= 15:
            band = neighbour
            vctl, f_found = tune(run, band, vdd)
    if abs(f_found / F_TARGET - 1) > 0.01:
        raise measure.MeasureError(f"no vctl in band {band} gives 800 MHz (best {f_found / 1e6:.1f} MHz at {vctl:.3f} V)")
    return band, vctl


def main():
    start = time.time()
    env = ngrun.signoff_env()
    folder = Path(env["SIGNOFF_DIR"])
    vdd = float(env["SIGNOFF_VDD"])
    run = Runner(env, folder)
    band, vctl = search(run, vdd)

    # 3. final run: STEPS a ring cycle, duty over whole periods after T_SETTLE
    period = 1 / F_TARGET
    tstop = T_SETTLE + (PERIODS + 1.5) * period
    ngrun.run(deck(env, band, vctl, tstop, period / STEPS), folder, "final")
    data = measure.read_wrdata(folder / "buf.txt")
    t = data["time"]
    rise = measure.crossings(t, data["v(out)"], vdd / 2, "rise")
    rise = rise[rise >= T_SETTLE]
    if len(rise) < PERIODS + 1:
        raise measure.MeasureError(f"{len(rise)} rising edges of out after {T_SETTLE * 1e9:.0f} ns; {PERIODS + 1} needed")
    duty = measure.duty(t, data["v(out)"], vdd / 2, start=T_SETTLE, least_periods=10)
    duty_d = measure.duty(t, data["v(outd)"], vdd / 2, start=T_SETTLE, least_periods=10)
    f = measure.frequency(t, data["v(out)"], vdd / 2, start=T_SETTLE, least_periods=10)
    window = (t >= rise[0]) & (t <= rise[-1])
    power = -vdd * np.trapezoid(data["i(vbuf)"][window], t[window]) / (rise[-1] - rise[0])

    print(f"duty_pct = {duty * 100:.3f}")
    print(f"f_mhz = {f / 1e6:.2f}")
    print(f"band = {band}")
    print(f"vctl_v = {vctl:.4f}")
    print(f"duty_outd_pct = {duty_d * 100:.3f}")
    print(f"buf_power_800_mw = {power * 1e3:.3f}")
    print(f"periods = {len(rise) - 1}")
    print(f"runs = {run.count + 1}")
    print(f"runtime_s = {time.time() - start:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngrun.SimulationError, measure.MeasureError) as error:
        print(f"buffer bench failed: {error}", file=sys.stderr)
        sys.exit(1)
