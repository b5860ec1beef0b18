#!/usr/bin/env python3
"""Buffer bench"""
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


# Keep the same elements in the same order in every deck, so that each run of one sample draws the same mismatch.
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
{ngrun.divider_start(vdd)}
* the divider's static flops start in a set state: they are bistable, and with some mismatch
* samples at ff neither gmin nor source stepping found an operating point without it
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
    # Interpolate the band between bands 0 and 8 at vmid, as 1/f is close to linear in the binary-weighted code.
    f0, f8 = run.frequency(0, VMID), run.frequency(8, VMID)
    if not f0 > f8:
        raise measure.MeasureError(f"band 8 ({f8 / 1e6:.1f} MHz) is not slower than band 0 ({f0 / 1e6:.1f} MHz)")
    x = (1 / F_TARGET - 1 / f0) / (1 / f8 - 1 / f0)
    band = min(max(round(8 * x), 0), 15)
    vctl, f_found = tune(run, band, vdd)
    if abs(f_found / F_TARGET - 1) > 0.01:
        # Try the neighbour toward 800 MHz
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

    # Search band and vctl for 800 MHz
    band, vctl = search(run, vdd)

    # Run the final deck at STEPS a ring cycle
    period = 1 / F_TARGET
    tstop = T_SETTLE + (PERIODS + 1.5) * period
    ngrun.run(deck(env, band, vctl, tstop, period / STEPS), folder, "final")

    # Measure duty over whole periods after T_SETTLE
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

    # Print the figures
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
