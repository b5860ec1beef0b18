#!/usr/bin/env python3
"""Ring core bench"""
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import ngrun  # noqa: E402

VCTL = 0.30            # fast end of the control window
F_CEILING = 2.5e9      # the time step holds 50 steps a cycle up to here
STEPS_PER_CYCLE = 50
T_SETTLE = 3e-9        # the kicked ring reaches its steady swing within about 1.5 ns
T_MEASURE = 20e-9
LEAST_PERIODS = 10
FULL_SWING_V = 0.8     # differential p-p at which the buffer's pair switches fully
SETTLED_TOL = 2e-3     # the two halves of the window must agree within this share


def deck(env, step):
    vdd = float(env["SIGNOFF_VDD"])
    return f"""* ring core bench, corner {env['SIGNOFF_CORNER']}
.include {env['SIGNOFF_HEADER']}
.include {env['SIGNOFF_NETLIST']}
.option method=trap

* load replica: the buffer's input pair, tail and loads as in cells/buf.spice
.subckt load_replica ip in ibuf vdd vss
XM1 an ip tl vss sky130_fd_pr__nfet_01v8 w=3 l=0.25 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ the buffer's input device on ip
XM2 ap in tl vss sky130_fd_pr__nfet_01v8 w=3 l=0.25 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ the buffer's input device on in
XMT tl ibuf vss vss sky130_fd_pr__nfet_01v8 w=48 l=1 nf=6 ad=6.96 as=9.28 pd=49.74 ps=66.32 $ the buffer's tail, 6 x the bias diode
XRLP vdd ap vss sky130_fd_pr__res_high_po_0p35 l=6.2 $ the buffer's load: sets the drain level and the Miller gain
XRLN vdd an vss sky130_fd_pr__res_high_po_0p35 l=6.2 $ the buffer's load, matched
C_wap ap vss 2f $ the buffer's estimated drain wire load
C_wan an vss 2f $ the buffer's estimated drain wire load
.ends load_replica

* supplies and control
vvss vss 0 0
Vring vddr 0 {vdd} $ the ring's own supply, for its power
Vsup vdd 0 {vdd}
Vctl vc 0 {VCTL}
Rctl vc vctl 10k $ control from a source through a resistor
Cctl vctl vdd 1p $ the filter's C2 side, returned to vdd

* fastest band
Rb0 b0 vss 1k
Rb1 b1 vss 1k
Rb2 b2 vss 1k
Rb3 b3 vss 1k

* tail bias of both replicas
XRbias vdd ibr vss sky130_fd_pr__res_high_po_0p35 l=54 $ 19.5 uA at tt as the bias block gives; res_high_po like its Rb, so the tail follows the same sheet corner (fmax moves 0.5 % for 45 % more tail)
Vibuf ibr ibuf 0 $ ammeter
XMibd ibuf ibuf vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ the bias block's ibuf diode

* ring and its loads
xring vctl b0 b1 b2 b3 o1p o1n o2p o2n vddr vss ring
xload1 o1p o1n ibuf vdd vss load_replica
xload2 o2p o2n ibuf vdd vss load_replica

* Kick the ring with an .ic, because a symmetric two-stage ring may never start in a noiseless run.
.ic v(o1p)={vdd * 0.9:.3f} v(o1n)={vdd * 0.4:.3f}
.tran {step:.4g} {T_SETTLE + T_MEASURE:.6g} 0 {step:.4g}
.control
set wr_singlescale
set wr_vecnames
run
wrdata core.txt v(o1p) v(o1n) i(vring) i(vibuf)
.endc
.end
"""


def ring_frequency(t, diff, start, least_periods=LEAST_PERIODS, settled_tol=SETTLED_TOL):
    """Frequency of the differential output after start, from its rising zero crossings,
    with the differential peak-to-peak swing; refuses a ring whose two half windows differ."""
    edges = measure.crossings(t, diff, 0.0, "rise")
    edges = edges[edges >= start]
    if len(edges) < least_periods + 1:
        raise measure.MeasureError(f"{len(edges)} rising crossings after {start:g} s; {least_periods + 1} needed")
    middle = len(edges) // 2
    first = middle / (edges[middle] - edges[0])
    second = (len(edges) - 1 - middle) / (edges[-1] - edges[middle])
    if abs(second / first - 1) > settled_tol:
        raise measure.MeasureError(f"not settled: {first / 1e6:.1f} MHz then {second / 1e6:.1f} MHz")
    window = (t >= edges[0]) & (t <= edges[-1])
    swing = float(diff[window].max() - diff[window].min())
    return (len(edges) - 1) / (edges[-1] - edges[0]), swing


def main():
    start = time.time()
    env = ngrun.signoff_env()
    folder = Path(env["SIGNOFF_DIR"])
    vdd = float(env["SIGNOFF_VDD"])
    step = 1 / (STEPS_PER_CYCLE * F_CEILING)

    # Run once with the step set for the ceiling frequency
    print(f"core: corner {env['SIGNOFF_CORNER']}, temp {env['SIGNOFF_TEMP']} C, step {step * 1e12:.1f} ps", file=sys.stderr)
    ngrun.run(deck(env, step), folder, "core")
    data = measure.read_wrdata(folder / "core.txt")
    t = data["time"]
    f, swing = ring_frequency(t, data["v(o1p)"] - data["v(o1n)"], T_SETTLE)

    # Refuse a run under 50 steps a cycle or short of full swing
    if f * STEPS_PER_CYCLE * step > 1:
        raise measure.MeasureError(f"the ring ran at {f / 1e6:.0f} MHz, over the {F_CEILING / 1e6:.0f} MHz that the step allows")
    if swing < FULL_SWING_V:
        raise measure.MeasureError(f"swing {swing:.2f} V p-p, under {FULL_SWING_V} V")

    # Average the ring's supply power over the measured window
    window = t >= T_SETTLE
    span = t[window][-1] - t[window][0]
    power = -vdd * np.trapezoid(data["i(vring)"][window], t[window]) / span
    ibuf = np.trapezoid(data["i(vibuf)"][window], t[window]) / span

    # Print the figures
    print(f"fmax_mhz = {f / 1e6:.2f}")
    print(f"swing_v = {swing:.3f}")
    print(f"steps_per_cycle = {1 / (f * step):.1f}")
    print(f"ibuf_ua = {ibuf * 1e6:.2f}")
    print(f"core_power_mw = {power * 1e3:.3f}")
    print(f"vctl_v = {VCTL:.3f}")
    print(f"runtime_s = {time.time() - start:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngrun.SimulationError, measure.MeasureError) as error:
        print(f"ring core bench failed: {error}", file=sys.stderr)
        sys.exit(1)
