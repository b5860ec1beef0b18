#!/usr/bin/env python3
"""Loop bench: the whole PLL on transistors at one corner.

1. Measures the oscillator at this corner (ring, bias, both buffers with their loads and
   the divider, vctl from a source through 1 kohm): f at vmid from the fastest band down
   until a band runs slower than N*fref (N = 13), the band whose frequency at vmid lies
   nearest N*fref, the control voltage that gives N*fref in
   that band (secant, at most 6 runs), and the local gain there. No other bench's output
   is read.
2. Runs the whole loop (cells/pll.spice) from those preset codes, with vctl and the filter's
   C1 preset at the lock point, the divider released from reset once the ring has started
   (15 ns), and the first reference edge 1.3 ns ahead of the first feedback edge, for a fixed 1.6 us (bounded by its step count: at least 50 steps a ring cycle).
3. Judges lock as the architecture's section 7 defines it (benches/measure.py lock_state),
   averages the supply power over those last 10 reference cycles, and writes the phase-error
   trajectory (phase_error.csv) into the run folder.

Prints: locked, power_mw, phase_error_ps, phase_error_initial_ps and the oscillator figures.
Design use only: --behavioural ring,div,... swaps those cells for model/spice/behavioural.spice
(sign-off never passes it); --n, --tstop for other runs.
"""
import argparse
import csv
import math
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import ngrun  # noqa: E402

ROOT = ngrun.ROOT
FREF = 50e6
BLOCKS = ["ring", "bias", "pfd", "cp", "lpf", "div", "buf", "arb"]


def swap(text, behavioural):
    """Instance lines that name a swapped cell name its behavioural stand-in instead."""
    out = []
    for line in text.split("\n"):
        words = line.split()
        if words and words[0][0] in "xX" and words[-1] in behavioural:
            line = line.rstrip()[: -len(words[-1])] + words[-1] + "_beh"
        out.append(line)
    return "\n".join(out)


def bits(value, width):
    return [(value >> k) & 1 for k in range(width)]


def tie(node, bit):
    """A static code bit: tied to a rail (the logic's kit buffers come with the logic)."""
    return f"R{node} {node} {'vdd' if bit else 'vss'} 1"


# The reference driver: two inverters of kit transistors (the converter's clock tree ends so).
DRIVER = """.subckt refdrv a y vdd vss
XMn1 m a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp1 m a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMn2 y m vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMp2 y m vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends"""


def header(env, behavioural):
    lines = [f"* {env['SIGNOFF_CORNER']}", f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}"]
    if behavioural:
        lines.append(f".include {ROOT / 'model/spice/behavioural.spice'}")
    lines += [".option method=trap", "vvss vss 0 0", DRIVER]
    return lines


def osc_deck(env, behavioural, band, vctl, n, tstop, step):
    """The ring with its loop's loads, vctl from a source through 1 kohm; writes clk_out."""
    body = [f"Vsup vdd 0 {env['SIGNOFF_VDD']}", f"Vctl vc 0 {vctl:.6f}", "Rctl vc vctl 1k",
            "Cctl vctl vss 1p $ the filter's C2 side, so the 1 kohm source is no ideal node",
            "xbias vdd iu ibuf vmid vdd vss bias",
            "XMiu iu iu vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 $ stands for the pump's diode that terminates iu",
            "xring vctl b0 b1 b2 b3 o1p o1n o2p o2n vdd vss ring",
            "xbuf o1p o1n ibuf clk_out outd vdd vss buf",
            "xbufq o2p o2n ibuf clk_q outdq vdd vss buf",
            "xdiv outd n0 n1 n2 n3 n4 rstb fb vdd vss div",
            "Cout clk_out vss 200f $ the converter's clock input",
            "Vrst rs 0 pwl(0 0 2n 0 2.05n {vdd})", "Rrst rs rstb 1k"]
    body += [tie(f"b{k}", v) for k, v in enumerate(bits(band, 4))]
    body += [tie(f"n{k}", v) for k, v in enumerate(bits(n, 5))]
    text = "\n".join(header(env, behavioural) + [swap("\n".join(body), behavioural)])
    return text + f"""
.ic v(o1p)={float(env['SIGNOFF_VDD']) * 0.9:.3f} v(o1n)={float(env['SIGNOFF_VDD']) * 0.4:.3f}
* the kick above starts the ring: a symmetric two-stage ring may never start in a noiseless run
.tran {step:.4g} {tstop:.4g}
.control
set wr_singlescale
set wr_vecnames
run
wrdata osc.txt v(clk_out)
.endc
.end
"""


def osc_frequency(env, folder, behavioural, band, vctl, n, f_top, f_low, name):
    """The ring's frequency at one band and vctl. The run is planned for a frequency between
    f_low and f_top (at least 50 steps a cycle at f_top, 8 periods at f_low after 10 ns);
    a result outside that plan is measured again with the plan widened (at most twice)."""
    vdd = float(env["SIGNOFF_VDD"])
    for attempt in range(3):
        step, tstop = 1 / (52 * f_top), 10e-9 + 8 / f_low
        ngrun.run(osc_deck(env, behavioural, band, vctl, n, tstop, step), folder, name)
        data = measure.read_wrdata(folder / "osc.txt")
        edges = measure.crossings(data["time"], data["v(clk_out)"], vdd / 2, "rise")
        edges = edges[edges >= 8e-9]
        if len(edges) < 5:
            f_low /= 3
            continue
        f = (len(edges) - 1) / (edges[-1] - edges[0])
        if f > f_top:
            f_top = 1.3 * f
            continue
        return f
    raise measure.MeasureError(f"band {band} at vctl = {vctl:.3f} V: no frequency within the widened plan")


def loop_deck(env, behavioural, band, n, trim, vlock, f_ring, t_ref, tstop, ref_on=True, ref_stop=0):
    vdd = float(env["SIGNOFF_VDD"])
    top = (ROOT / "cells/pll.spice").read_text()
    step = 1 / f_ring / 50
    ref = (f"Vref refs 0 pulse(0 {vdd} {t_ref:.6g} 100p 100p {1 / FREF / 2 - 100e-12:.6g} {1 / FREF:.6g})"
           if ref_on else "Vref refs 0 0")
    if ref_on and ref_stop:
        # the reference stops, low, after ref_stop cycles (reference-loss run)
        points = ["0 0"]
        for k in range(ref_stop):
            edge = t_ref + k / FREF
            points += [f"{edge:.6g} 0", f"{edge + 100e-12:.6g} {vdd}", f"{edge + 1 / FREF / 2:.6g} {vdd}",
                       f"{edge + 1 / FREF / 2 + 100e-12:.6g} 0"]
        ref = f"Vref refs 0 pwl({' '.join(points)})"
    body = [swap(top, behavioural),
            f"Vsup vdd 0 {vdd} $ the IP's supply, whose current is its power",
            f"Vbench vddb 0 {vdd} $ the bench's own drivers",
            ref, "Rref refs refa 50 $ source impedance",
            "xrefbuf refa ref vddb vss refdrv $ real edges, as from the converter's clock tree",
            "Cout clk_out vss 200f $ the converter's clock input",
            f"Vrst rs 0 pwl(0 0 {T_RST:.4g} 0 {T_RST + 50e-12:.4g} {vdd})", "Rrst rs rstb 1k $ the divider waits for the ring's start",
            "xpll ref en rstb b0 b1 b2 b3 n0 n1 n2 n3 n4 t0 t1 t2 t3 t4 pre clk_out fb early vdd vss pll",
            tie("en", 1), tie("pre", 0)]
    body += [tie(f"b{k}", v) for k, v in enumerate(bits(band, 4))]
    body += [tie(f"n{k}", v) for k, v in enumerate(bits(n, 5))]
    body += [tie(f"t{k}", v) for k, v in enumerate(bits(trim, 5))]
    return "\n".join(header(env, behavioural) + body) + f"""
.ic v(xpll.vctl)={vlock:.5f} v(xpll.xlpf.nz)={vlock:.5f} v(xpll.o1p)={vdd * 0.9:.3f} v(xpll.o1n)={vdd * 0.4:.3f}
.ic v(xpll.xpfd.rn)=0
* vctl and C1 preset at the lock point; the PFD preset idle: its reset net held low through
* the operating point clears both flops (a flop that came out of the operating point set
* would pump until the other input's first edge); the ring kicked to start (a symmetric ring may never start in a noiseless run)
.tran {step:.4g} {tstop:.6g}
.control
set wr_singlescale
set wr_vecnames
run
let steps = length(time)
print steps
wrdata loop.txt v(ref) v(fb) v(xpll.vctl) i(vsup)
.endc
.end
"""


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--behavioural", default="", help="design only: cells to swap for behavioural stand-ins")
    parser.add_argument("--n", type=int, default=13)
    parser.add_argument("--tstop", type=float, default=1.6e-6)
    parser.add_argument("--trim", type=int, default=16)
    parser.add_argument("--ref-stop", type=int, default=0,
                        help="design only: stop the reference after this many cycles and report whether the ring runs on")
    args = parser.parse_args()
    behavioural = {name for name in args.behavioural.split(",") if name}
    if behavioural - set(BLOCKS):
        raise SystemExit(f"unknown cells: {behavioural - set(BLOCKS)}")
    start = time.time()
    env = ngrun.signoff_env()
    folder = Path(env["SIGNOFF_DIR"])
    vdd = float(env["SIGNOFF_VDD"])
    target = args.n * FREF
    vmid = float(VMID)

    # 1. the oscillator at this corner
    f_at_vmid = {}
    f_top = 2.6e9
    for band in range(16):
        # from the fastest band down, until a band runs slower than the target at vmid
        f_at_vmid[band] = osc_frequency(env, folder, behavioural, band, vmid, args.n, f_top, f_top / 2.5, f"osc_b{band:02d}")
        f_top = 1.05 * f_at_vmid[band]
        if f_at_vmid[band] < target:
            break
    band = min(f_at_vmid, key=lambda b: abs(math.log(f_at_vmid[b] / target)))
    points = [(vmid, f_at_vmid[band])]
    v2 = vmid + 0.1
    points.append((v2, osc_frequency(env, folder, behavioural, band, v2, args.n, 1.4 * target, target / 1.4, "osc_s0")))
    for k in range(6):
        (va, fa), (vb, fb_) = points[-2], points[-1]
        if abs(fb_ / target - 1) < 2e-3:
            break
        slope = (math.log(fb_) - math.log(fa)) / (vb - va)
        if slope == 0:
            raise SystemExit("the oscillator does not tune: d ln f / dvctl = 0")
        vn = min(max(vb + math.log(target / fb_) / slope, 0.0), vdd)
        points.append((vn, osc_frequency(env, folder, behavioural, band, vn, args.n, 1.4 * target, target / 1.4, f"osc_s{k + 1}")))
    vlock, flock = points[-1]
    if abs(flock / target - 1) > 0.01:
        raise SystemExit(f"no control voltage in band {band} gives {target / 1e6:.0f} MHz (best {flock / 1e6:.1f} MHz at {vlock:.3f} V)")
    f_lo = osc_frequency(env, folder, behavioural, band, vlock - 0.02, args.n, 1.4 * target, target / 1.4, "osc_g0")
    f_hi = osc_frequency(env, folder, behavioural, band, vlock + 0.02, args.n, 1.4 * target, target / 1.4, "osc_g1")
    s_lock = measure.ln_slope(f_lo, vlock - 0.02, f_hi, vlock + 0.02)
    kvco = (f_hi - f_lo) / 0.04

    # 2. the loop: find the first feedback edge with the reference held, then start the
    # reference 1.3 ns ahead of it
    pre_stop = T_RST + (args.n + 3) / target + 10e-9
    ngrun.run(loop_deck(env, behavioural, band, args.n, args.trim, vlock, flock, 1e-6, pre_stop, ref_on=False), folder, "loop_pre")
    pre = measure.read_wrdata(folder / "loop.txt")
    fb_edges = measure.crossings(pre["time"], pre["v(fb)"], vdd / 2, "rise")
    if len(fb_edges) == 0:
        raise SystemExit("no feedback edge before the reference starts: the ring or divider did not run")
    t_ref = fb_edges[0] - 1.3e-9
    if t_ref < 1e-9:
        t_ref += 1 / FREF
    log = ngrun.run(loop_deck(env, behavioural, band, args.n, args.trim, vlock, flock, t_ref, args.tstop,
                              ref_stop=args.ref_stop), folder, "loop")
    steps = ngrun.measures(log, ["steps"])["steps"]
    data = measure.read_wrdata(folder / "loop.txt")
    t = data["time"]
    ref_edges = measure.crossings(t, data["v(ref)"], vdd / 2, "rise")
    fb_edges = measure.crossings(t, data["v(fb)"], vdd / 2, "rise")
    if args.ref_stop:
        return ref_loss_report(t, data, ref_edges, fb_edges, args, start)
    errors = measure.phase_errors(ref_edges, fb_edges, 1 / FREF)
    locked, details = measure.lock_state(ref_edges, fb_edges, 1 / FREF)

    # 3. power over the last 10 reference cycles, and the trajectory
    window = (t >= ref_edges[-11]) & (t <= ref_edges[-1])
    tw, iw = t[window], data["i(vsup)"][window]
    power = -vdd * np.trapezoid(iw, tw) / (tw[-1] - tw[0])
    vctl_at = np.interp(ref_edges, t, data["v(xpll.vctl)"])
    with open(folder / "phase_error.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["cycle", "t_ref_ns", "phase_error_ps", "vctl_v"])
        for k, (edge, error, v) in enumerate(zip(ref_edges, errors, vctl_at)):
            writer.writerow([k, f"{edge * 1e9:.4f}", "" if math.isnan(error) else f"{error * 1e12:.2f}", f"{v:.5f}"])

    print(f"band = {band}")
    for b in sorted(f_at_vmid):
        print(f"f_vmid_b{b:02d}_mhz = {f_at_vmid[b] / 1e6:.2f}")
    print(f"vctl_lock_v = {vlock:.4f}")
    print(f"f_lock_mhz = {flock / 1e6:.2f}")
    print(f"s_lock_per_v = {s_lock:.4f}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.2f}")
    print(f"phase_error_initial_ps = {errors[0] * 1e12:.1f}" if np.isfinite(errors[0]) else "phase_error_initial_ps = nan")
    print(f"phase_error_ps = {details['final_s'] * 1e12:.2f}")
    print(f"phase_drift_ps = {details['drift_s'] * 1e12:.2f}")
    print(f"fb_count = {details['fb_count']}")
    print(f"ref_count = {details['ref_count']}")
    settled = settle_time(ref_edges, fb_edges)
    if math.isfinite(settled):
        print(f"settled_us = {settled * 1e6:.3f}")
    else:
        print("the last 10 cycles fail the lock test: no settling time")
    print(f"steps = {steps:.0f}")
    print(f"power_mw = {power * 1e3:.3f}")
    print(f"locked = {1 if locked else 0}")
    print(f"runtime_s = {time.time() - start:.0f}")
    if not np.isfinite(errors[0]) or abs(errors[0]) < 1e-9:
        print("the first reference cycle's phase error is not at least 1 ns", file=sys.stderr)
        return 1
    return 0


def ref_loss_report(t, data, ref_edges, fb_edges, args, start):
    """Reference-loss run: after the last reference edge, does fb keep running, and where
    does vctl go (the pump sources while dn stays high)?"""
    last_ref = ref_edges[-1]
    tail = fb_edges[fb_edges > t[-1] - 300e-9]
    if len(tail) < 3:
        raise measure.MeasureError("fb stopped after the reference was lost: the ring or divider died")
    f_fb = (len(tail) - 1) / (tail[-1] - tail[0])
    vctl = data["v(xpll.vctl)"]
    print(f"ref_edges = {len(ref_edges)}")
    print(f"ref_lost_after_ns = {last_ref * 1e9:.1f}")
    print(f"fb_edges_after_loss = {int(np.sum(fb_edges > last_ref))}")
    print(f"fb_mhz_end = {f_fb / 1e6:.2f}")
    print(f"ring_mhz_end = {f_fb * args.n / 1e6:.1f}")
    print(f"vctl_end_v = {vctl[-1]:.4f}")
    print(f"vctl_max_v = {vctl.max():.4f}")
    print(f"runtime_s = {time.time() - start:.0f}")
    return 0


def settle_time(ref_edges, fb_edges):
    """The end of the first 10-cycle window from which every later window passes the lock test
    (nan if the last one fails)."""
    settled = math.nan
    for k in range(len(ref_edges), 10, -1):
        if not measure.lock_state(ref_edges[:k], fb_edges[fb_edges < ref_edges[k - 1] + 0.5 / FREF], 1 / FREF)[0]:
            break
        settled = ref_edges[k - 1]
    return settled


# the divider's reset is released once the ring has started from its kick
T_RST = 15e-9

# vmid: the bias block's nominal mid-window voltage (cells/bias.spice), the control voltage at
# which the band search compares bands.
VMID = 0.55

if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngrun.SimulationError, measure.MeasureError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
