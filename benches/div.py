#!/usr/bin/env python3
"""Divider bench (row divider_speed): the divider counts right at the ring's top speed.

Circuit (sign-off, the default): the ring in its fastest band (b = 0: the b pins held low
by a kit buffer cell), the bias block (en held high by a kit buffer), the main buffer on
o1p/o1n (out: 200 fF, the converter's clock input; outd: the divider's clock), the dummy
buffer on o2p/o2n (out: 200 fF; outd: 15 fF, a divider-sized load) and the pump with
pre = 0 and no pump pulses (inc = dec = 0, incb = decb = 1; trim 16) so that its low clamp
holds vctl at Vlo, the fast end of the window. vctl carries 1 pF to vdd (the filter's
shunt side) and a 12 kohm resistor to vss that sinks about Icp (16 to 25 uA between
0.2 and 0.3 V), as the pump's sink does when it pulls vctl down onto the clamp: vctl sits
at the clamp's level under that load, the fastest the ring runs in the loop (printed as
vctl_v). The pump's n pins follow the divider's code. All code inputs come through kit
buffer cells (static levels: one buffer for the low ones, one for the high ones). The ring starts from an .ic kick (a
symmetric two-stage ring may never start in a noiseless run).

Sequence (one ngspice run): rstb low for the first RST_NS while vctl settles on the
clamp, then released; N steps through SEQUENCE (every value 10..16, with steps up and
down, odd and even, across the prescaler's 3- and 4-stage Johnson modes); each N holds
for PERIODS output periods. The wanted code changes at planned times (PWL) and reaches
the n pins through kit flip-flops clocked by the falling edge of the divider's output,
as in the loop, where the logic changes N on the reference's falling edge, half a
period from the fb edge at which the divider loads N (the divider's interface: n
stable from 1 ns before to 1 ns after out rises). A change is judged from the fb
falling edge that took it in.

Measure (benches/measure.py crossings on wrdata): rising crossings of outd (the clock
the divider sees, at vdd/2) and of the divider's out; each output period's count is the
number of clock edges in it. For each N: every output period that starts after the code
change (after rstb release plus SETTLE_RST periods, for the first N) must count exactly
N, at least JUDGE_MIN of them; the one period that straddles a code change must count
the old or the new N (the divider loads N at the end of a cycle: no short or long
period). errors = the number of miscounted periods plus the judged periods missing
below JUDGE_MIN.

Mode DIV_DRIVE=pulse (environment, for design before the ring existed and for the
speed search): the divider alone, clocked by a pulse source (40 ps edges) through two kit
clock inverters (clkinv_2, clkinv_4: a real source impedance and real edges) at
DIV_FMHZ (default 1500 tt, 1200 ss, 1900 ff). Same sequence and measure.

Time step: trap, at most 1/(STEPS_PER_CYCLE * 1.05 * f) with f the planned clock
(RING_F, or the pulse frequency); a run whose measured clock left under 50 steps a
cycle (or over 7 % slower than the plan) is rerun once planned on the measured clock, and the
bench fails if the rerun misses too.

Prints: errors, f_in_mhz, vctl_v (ring mode), count_nNN (the count of every judged
period of N when they agree, else the one furthest from N), judged_nNN, div_power_mw
(the divider's own supply, over the N = 13 segment), clk_cap_ff (charge into the
divider's clk pin on rising edges over vdd, mean per cycle), steps_per_cycle, runtime_s.
"""
import os
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import ngrun  # noqa: E402

SEQUENCE = [13, 10, 16, 11, 15, 12, 14]   # every N, steps up and down, odd and even
PERIODS = 6.0                              # output periods a value holds (code changes off-phase)
SETTLE_RST = 3                             # output periods after rstb release not judged
JUDGE_MIN = 4                              # judged output periods needed for each N
RST_NS = 20.0                              # rstb low while vctl settles on the clamp
STEPS_PER_CYCLE = 52                       # >= 50 steps a clock cycle
PULSE_F = {"tt": 1500.0, "ss": 1200.0, "ff": 1900.0}
# Plan of the ring's clock at the clamp, band 0 (MHz): the run is planned on it and
# rerun once on the measured clock if that ran faster (under 50 steps a cycle) or
# over 7 % slower (fewer than JUDGE_MIN whole output periods a value).
RING_F = {"tt": 1550.0, "ss": 1110.0, "ff": 1900.0}
VCTL_SINK = "12k"                          # vctl to vss: about Icp,max at Vlo (see header)


def bits(value, width):
    return [(value >> k) & 1 for k in range(width)]


def held(nodes, bit):
    """Code inputs held at a rail by one kit buffer cell (logic drives these at the top)."""
    rail, tag = ("vdd", "hi") if bit else ("vss", "lo")
    lines = [f"Xh{tag} {rail} vss vss vdd vdd code_{tag} sky130_fd_sc_hd__buf_1 $ static code level from a kit buffer"]
    lines += [f"Rh{node} code_{tag} {node} 1 $ wire" for node in nodes]
    return lines


def code_lines(vdd, changes):
    """n0..n4: the wanted code from PWL sources (changes: [(t, N)], first at t=0), taken
    into kit flip-flops on the falling edge of the divider's output, as the logic's
    register changes N on the reference's falling edge (DR-12), half a period away from
    the fb edge where the divider loads N; a kit buffer cell drives each n pin."""
    lines = ["Xfbi fb vss vss vdd vdd fbn sky130_fd_sc_hd__inv_1 $ code register clock: fb falling"]
    for k in range(5):
        pts = [f"0 {vdd * bits(changes[0][1], 5)[k]:.3f}"]
        level = bits(changes[0][1], 5)[k]
        for t, n in changes[1:]:
            new = bits(n, 5)[k]
            pts.append(f"{t:.6e} {vdd * level:.3f}")
            pts.append(f"{t + 50e-12:.6e} {vdd * new:.3f}")
            level = new
        lines.append(f"Vn{k} ns{k} 0 pwl({' '.join(pts)})")
        lines.append(f"Xfn{k} fbn ns{k} vss vss vdd vdd nq{k} sky130_fd_sc_hd__dfxtp_1 $ code register bit")
        lines.append(f"Xbn{k} nq{k} vss vss vdd vdd n{k} sky130_fd_sc_hd__buf_1 $ code from logic: kit buffer")
    return lines


KIT_CELLS = ["buf_1", "clkinv_2", "clkinv_4", "inv_1", "dfxtp_1"]   # the bench's own kit cells (drivers)


def kit_cells(env, folder):
    """Write the bench's kit cells that the netlist lacks (sign-off adds only the cells'
    own) from the kit's standard-cell netlist into kit_cells.spice; return its name."""
    have = Path(env["SIGNOFF_NETLIST"]).read_text().lower()
    lib = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    text = lib.read_text()
    out = ["* kit standard cells used by the divider bench's drivers"]
    for cell in KIT_CELLS:
        name = f"sky130_fd_sc_hd__{cell}"
        if f".subckt {name} " in have:
            continue
        a = text.find(f".subckt {name} ")
        if a < 0:
            raise measure.MeasureError(f"kit cell {name} not in the kit's netlist")
        b = text.find(".ends", a)
        out.append(text[a:b + len(".ends")])
    (folder / "kit_cells.spice").write_text("\n".join(out) + "\n")
    return "kit_cells.spice"


def deck(env, mode, f_clk, step, t_end, changes, name):
    vdd = float(env["SIGNOFF_VDD"])
    t_rst = RST_NS * 1e-9
    lines = [
        f"* divider bench, corner {env['SIGNOFF_CORNER']}, mode {mode}",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        ".include kit_cells.spice",
        ".option method=trap",
        "vvss vss 0 0",
        f"Vsup vdd 0 {vdd} $ everything but the divider",
        f"Vdiv vddv 0 {vdd} $ the divider's own supply, for its power",
    ]
    if mode == "ring":
        lines += [
            "xbias en iu ibuf vmid vdd vss bias",
            "xring vctl b0 b1 b2 b3 o1p o1n o2p o2n vdd vss ring",
            "xbuf o1p o1n ibuf out outd vdd vss buf",
            "xbufq o2p o2n ibuf outq outdq vdd vss buf",
            "xcp inc incb dec decb n0 n1 n2 n3 n4 t0 t1 t2 t3 t4 pre vmid iu vctl vdd vss cp",
            "Cout out vss 200f $ the converter's clock input",
            "Coutq outq vss 200f $ the dummy's output carries the same load",
            "Coutdq outdq vss 15f $ a divider-sized load on the dummy's outd",
            "Cvc vctl vdd 1p $ the filter's shunt side (returned to vdd)",
            f"Rvc vctl vss {VCTL_SINK} $ sinks about Icp,max: the pump's sink pulling vctl onto the clamp",
            "Vck outd clk 0 $ ammeter: charge into the divider's clk pin",
        ]
        trim = bits(16, 5)
        lines += held([f"b{k}" for k in range(4)] + ["pre", "inc", "dec"] +
                      [f"t{k}" for k in range(5) if not trim[k]], 0)
        lines += held(["en", "incb", "decb"] + [f"t{k}" for k in range(5) if trim[k]], 1)
    else:
        T = 1 / f_clk
        lines += [
            f"Vp ckp 0 pulse(0 {vdd} 0.2n 40p 40p {T / 2 - 40e-12:.5e} {T:.5e})",
            "XI1 ckp vss vss vdd vdd ckb sky130_fd_sc_hd__clkinv_2 $ pulse through kit clock inverters: real edges",
            "XI2 ckb vss vss vdd vdd outd sky130_fd_sc_hd__clkinv_4 $ source impedance of a CMOS clock driver",
            "Vck outd clk 0 $ ammeter: charge into the divider's clk pin",
        ]
    lines += code_lines(vdd, changes)
    lines += [
        f"Vr rs 0 pwl(0 0 {t_rst:.6e} 0 {t_rst + 50e-12:.6e} {vdd})",
        "Xbr rs vss vss vdd vdd rstb sky130_fd_sc_hd__buf_1 $ reset from logic: kit buffer",
        "xdiv clk n0 n1 n2 n3 n4 rstb fb vddv vss div",
        "Cfb fb vss 5f $ the PFD's fb input and wire (estimate)",
    ]
    ic = f".ic v(o1p)={vdd * 0.75:.3f} v(o1n)={vdd * 0.6:.3f} v(vctl)=0.3\n" if mode == "ring" else ""
    saves = "v(outd) v(fb) i(vck) i(vdiv)" + (" v(vctl)" if mode == "ring" else "")
    return "\n".join(lines) + f"""
{ic}.tran {step:.4g} {t_end:.6g} 0 {step:.4g}
.control
set wr_singlescale
set wr_vecnames
run
wrdata {name}.txt {saves}
.endc
.end
"""


def judge(t_clk, t_out, changes, t_rel):
    """Miscounted output periods. t_clk, t_out: rising edges of the clock and of the
    divider's output; changes: [(time, N)] (the first at 0); t_rel: rstb release.
    Returns (errors, {N: [counts of the judged periods]})."""
    counts = [int(np.sum((t_clk > a) & (t_clk <= b))) for a, b in zip(t_out[:-1], t_out[1:])]
    starts = t_out[:-1]
    errors, per_n = 0, {}
    bounds = [c[0] for c in changes] + [np.inf]
    for k, (t_c, n) in enumerate(changes):
        t_from = t_c if k else t_rel
        t_to = bounds[k + 1]
        idx = [j for j in range(len(counts)) if starts[j] > t_from and t_out[j + 1] <= t_to]
        if k == 0:
            idx = idx[SETTLE_RST:]
        got = [counts[j] for j in idx]
        per_n[n] = got
        errors += sum(1 for c in got if c != n) + max(0, JUDGE_MIN - len(got))
        if k:
            old = changes[k - 1][1]
            errors += sum(1 for j in range(len(counts))
                          if starts[j] <= t_c < t_out[j + 1] and counts[j] not in (old, n))
    return errors, per_n


def main():
    start = time.time()
    env = ngrun.signoff_env()
    folder = Path(env["SIGNOFF_DIR"])
    vdd = float(env["SIGNOFF_VDD"])
    corner = env["SIGNOFF_CORNER"]
    mode = os.environ.get("DIV_DRIVE", "ring")
    if mode not in ("ring", "pulse"):
        raise measure.MeasureError(f"DIV_DRIVE={mode}: ring or pulse")
    t_rst = RST_NS * 1e-9
    kit_cells(env, folder)

    if mode == "pulse":
        f_plan = float(os.environ.get("DIV_FMHZ", PULSE_F.get(corner, 1500.0))) * 1e6
    else:
        f_plan = RING_F.get(corner, 2000.0) * 1e6
    for attempt in (1, 2):
        f_run = f_plan * 1.05      # margin: the ring may speed up a little as vctl settles
        step = 1 / (STEPS_PER_CYCLE * f_run)
        changes, t = [], t_rst
        for k, n in enumerate(SEQUENCE):
            changes.append((0.0 if k == 0 else t, n))
            t += (PERIODS + (SETTLE_RST if k == 0 else 0)) * n / f_plan + 0.37 / f_plan   # off-phase changes
        t_end = t
        ngrun.run(deck(env, mode, f_plan, step, t_end, changes, "div"), folder, "div")
        d = measure.read_wrdata(folder / "div.txt")
        tt = d["time"]
        f_in = measure.frequency(tt, d["v(outd)"], vdd / 2, start=t_rst)
        spc = 1 / (step * f_in)
        if spc >= 50 and f_in >= 0.93 * f_plan:
            break
        if attempt == 2:
            raise measure.MeasureError(f"clock at {f_in / 1e6:.0f} MHz: {spc:.1f} steps a cycle after a rerun")
        f_plan = f_in          # rerun planned on the measured clock
    t_clk = measure.crossings(tt, d["v(outd)"], vdd / 2, "rise")
    t_out = measure.crossings(tt, d["v(fb)"], vdd / 2, "rise")
    t_fall = measure.crossings(tt, d["v(fb)"], vdd / 2, "fall")
    if len(t_out) < 2:
        raise measure.MeasureError("the divider's output never toggled")
    # the code reaches the divider at the first fb falling edge after its planned time
    applied = [changes[0]]
    for t_c, n in changes[1:]:
        later = t_fall[t_fall > t_c]
        if not len(later):
            raise measure.MeasureError(f"no fb falling edge after the change to N = {n}")
        applied.append((float(later[0]), n))
    errors, per_n = judge(t_clk, t_out, applied, t_rst)
    changes = applied

    # divider power over the N = 13 segment (first segment, after reset release and settling)
    k13 = [k for k, (_, n) in enumerate(changes) if n == 13][0]
    a = changes[k13][0] if k13 else t_rst + SETTLE_RST * 13 / f_in
    b = changes[k13 + 1][0] if k13 + 1 < len(changes) else t_end
    m = (tt >= a) & (tt <= b)
    p_div = -vdd * np.trapezoid(d["i(vdiv)"][m], tt[m]) / (tt[m][-1] - tt[m][0])
    # clk pin capacitance: charge flowing into the pin (positive current) per cycle over vdd
    m = tt >= t_rst
    i_ck = d["i(vck)"][m]      # positive: from outd through Vck into the divider's clk pin
    q_in = np.trapezoid(np.clip(i_ck, 0, None), tt[m])
    n_cyc = f_in * (tt[m][-1] - tt[m][0])
    c_clk = q_in / n_cyc / vdd

    print(f"errors = {errors}")
    print(f"f_in_mhz = {f_in / 1e6:.2f}")
    if mode == "ring":
        vc = d["v(vctl)"][tt >= t_rst]
        print(f"vctl_v = {float(np.mean(vc)):.4f}")
    for n in sorted(per_n):
        got = per_n[n]
        worst = max(got, key=lambda c: abs(c - n)) if got else -1
        print(f"count_n{n} = {worst}")
        print(f"judged_n{n} = {len(got)}")
    print(f"div_power_mw = {p_div * 1e3:.4f}")
    print(f"clk_cap_ff = {c_clk * 1e15:.2f}")
    print(f"steps_per_cycle = {spc:.1f}")
    print(f"pulse_drive = {int(mode == 'pulse')}")
    print(f"runtime_s = {time.time() - start:.1f}")
    return 0


def selftest():
    """Known answers for judge(): python3 benches/div.py --selftest (exits non-zero on a miss)."""
    T = 1e-9
    clk = np.arange(0, 400) * T + 0.3 * T
    def outs(plan):                      # plan: [(count, periods)] -> output edges
        edges, k = [], 5
        for count, periods in plan:
            for _ in range(periods):
                edges.append(clk[k] - 0.1 * T)
                k += count
        edges.append(clk[k] - 0.1 * T)
        return np.array(edges)
    ok = True
    # right: 10 x 12 then 8 x 13; the change falls inside the first 13 (the new N there)
    t_out = outs([(12, 10), (13, 8)])
    e, got = judge(clk, t_out, [(0.0, 12), (t_out[10] + 3 * T, 13)], 0.0)
    ok &= e == 0 and got[12] == [12] * 7 and got[13] == [13] * 7
    # one short period (11) among the 13s: one error; a swapped order (13s first) gives 2 x 8 errors
    t_bad = outs([(12, 10), (13, 3), (11, 1), (13, 4)])
    e, _ = judge(clk, t_bad, [(0.0, 12), (t_bad[10] + 3 * T, 13)], 0.0)
    ok &= e == 1
    t_swap = outs([(13, 10), (12, 8)])
    e, _ = judge(clk, t_swap, [(0.0, 12), (t_swap[10] + 3 * T, 13)], 0.0)
    ok &= e >= 14
    # straddling period neither old nor new: one error
    t_str = outs([(12, 10), (14, 1), (13, 8)])
    e, _ = judge(clk, t_str, [(0.0, 12), (t_str[10] + 3 * T, 13)], 0.0)
    ok &= e == 1
    # too few output periods: missing ones count as errors
    e, _ = judge(clk, outs([(12, 4)]), [(0.0, 12)], 0.0)
    ok &= e == JUDGE_MIN - 1
    print("selftest", "passed" if ok else "FAILED")
    return 0 if ok else 1


if __name__ == "__main__":
    if sys.argv[1:] == ["--selftest"]:
        sys.exit(selftest())
    try:
        sys.exit(main())
    except (ngrun.SimulationError, measure.MeasureError) as error:
        print(f"divider bench failed: {error}", file=sys.stderr)
        sys.exit(1)
