#!/usr/bin/env python3
"""Divider bench"""
import os
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import icpscale  # noqa: E402
import measure  # noqa: E402
import ngrun  # noqa: E402

SEQUENCE = [13, 10, 16, 11, 15, 12, 14]   # every N, steps up and down, odd and even
SETTLE_RST = 3                             # output periods after rstb release not judged
JUDGE_MIN = 4                              # judged output periods needed for each N
RST_NS = 20.0                              # rstb low while vctl settles on the clamp
STEPS_PER_CYCLE = 52                       # >= 50 steps a clock cycle
REF_PERIOD = 20e-9                         # the logic's 50 MHz clock
REF_FALL = 5e-9                            # first falling edge of the reference
GUARD = 1e-9                               # the divider's setup and hold on n about out rising
FAST = 1.10                                # speed margin over the ring at the clamp
SOURCE_OHM = 200                           # source impedance of the fast case's ring stand-in
PULSE_F = {"tt": 1500.0, "ss": 1200.0, "ff": 1900.0}
RING_F = {"tt": 1500.0, "ss": 1060.0, "ff": 1880.0}
VCTL_SINK = "12k"                          # vctl to vss: about Icp,max at Vlo
MODE_NODES = ["k4", "ob", "sb", "mc", "m2", "m3"]
KIT_CELLS = ["buf_1", "buf_2", "clkbuf_2", "clkinv_1", "clkinv_2", "clkinv_4", "dfxtp_1"]

# Forced counter states for the self-start run: J1..J4, prescaler Q1 Q2, shadows k4 o s.
SELF_START_N = 13
SELF_START_PERIODS = 3                     # right count from this output period on, at the latest
SELF_START_STATES = {
    "j0101": ("0101", "00", "001"),
    "j1010": ("1010", "00", "001"),
    "j1101_q11": ("1101", "11", "001"),
    "j0100_mode16": ("0100", "10", "100"),
    "j1111_mode15": ("1111", "01", "111"),
    "j0010_mode11": ("0010", "11", "011"),
    "j0110_mode10": ("0110", "00", "010"),
}


def bits(value, width):
    return [(value >> k) & 1 for k in range(width)]


def held(nodes, bit):
    """Code inputs held at a rail by one kit buffer cell."""
    rail, tag = ("vdd", "hi") if bit else ("vss", "lo")
    lines = [f"Xh{tag} {rail} vss vss vdd vdd code_{tag} sky130_fd_sc_hd__buf_1 $ static code level from a kit buffer"]
    lines += [f"Rh{node} code_{tag} {node} 1 $ wire" for node in nodes]
    return lines


def plan(sequence, f_clk):
    """Reference falling edges at which the register takes each N: [(t_fall, N)]."""
    t_rel = RST_NS * 1e-9
    loads = [(REF_FALL, sequence[0])]
    t_free = t_rel + (SETTLE_RST + JUDGE_MIN + 2.5) * sequence[0] / f_clk
    for n_old, n in zip(sequence[:-1], sequence[1:]):
        k = int(np.ceil((t_free - REF_FALL) / REF_PERIOD))
        t_fall = REF_FALL + k * REF_PERIOD
        loads.append((t_fall, n))
        t_free = t_fall + (JUDGE_MIN + 2.5) * n / f_clk
    return loads, t_free


def code_lines(vdd, loads):
    """The code register: kit flops clocked by the reference's falling edge, as the logic
    clocks its outputs, each bit through a kit buffer into an n pin."""
    lines = [
        f"Vref refs 0 pulse({vdd} 0 {REF_FALL:.4e} 100p 100p {REF_PERIOD / 2 - 100e-12:.4e} {REF_PERIOD:.4e}) $ bench element: 50 MHz reference",
        "Rref refs refr 1k $ source impedance",
        "Xrb refr vss vss vdd vdd ref sky130_fd_sc_hd__clkbuf_2 $ reference clock buffer",
        "Xri ref vss vss vdd vdd refn sky130_fd_sc_hd__clkinv_1 $ register clock: the reference's falling edge",
    ]
    for k in range(5):
        pts = [f"0 {vdd * bits(loads[0][1], 5)[k]:.3f}"]
        level = bits(loads[0][1], 5)[k]
        for t_fall, n in loads[1:]:
            new = bits(n, 5)[k]
            t_set = t_fall - REF_PERIOD / 2
            pts += [f"{t_set:.6e} {vdd * level:.3f}", f"{t_set + 50e-12:.6e} {vdd * new:.3f}"]
            level = new
        lines.append(f"Vd{k} nd{k} 0 pwl({' '.join(pts)}) $ bench element: the logic's next code")
        lines.append(f"Xfn{k} refn nd{k} vss vss vdd vdd nq{k} sky130_fd_sc_hd__dfxtp_1 $ code register bit")
        lines.append(f"Xbn{k} nq{k} vss vss vdd vdd n{k} sky130_fd_sc_hd__buf_2 $ code buffer, as at the top")
    return lines


def kit_cells(env, folder):
    """Write the kit cells that the netlist lacks into kit_cells.spice."""
    have = Path(env["SIGNOFF_NETLIST"]).read_text().lower()
    lib = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    text = lib.read_text()
    out = ["* kit standard cells of the divider bench"]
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


def pump_lines():
    """The pump with pre = 0 and no pulses, so its low clamp holds vctl; its own N is static."""
    trim, code = bits(16, 5), bits(16, 5)
    lines = [
        "* Hold the pump's N static, because a new N connects sink gates that the 1.5 uA iu line"
        " charges for over 1 us, and the clamp's bias sags meanwhile.",
        "xcp inc incb dec decb pn0 pn1 pn2 pn3 pn4 t0 t1 t2 t3 t4 pre vmid iu vctl vdd vss cp",
        "Cvc vctl vdd 1p $ the filter's shunt side",
        f"Rvc vctl vss {VCTL_SINK} $ sinks about Icp,max, as the pump's sink pulling vctl onto the clamp",
    ]
    lines += held([f"b{k}" for k in range(4)] + ["pre", "inc", "dec"] + [f"t{k}" for k in range(5) if not trim[k]]
                  + [f"pn{k}" for k in range(5) if not code[k]], 0)
    lines += held(["en", "incb", "decb"] + [f"t{k}" for k in range(5) if trim[k]] + [f"pn{k}" for k in range(5) if code[k]], 1)
    return lines


def deck(env, drive, f_clk, step, t_end, loads, name, source=None, ic=""):
    vdd = float(env["SIGNOFF_VDD"])
    t_rst = RST_NS * 1e-9
    lines = [
        f"* divider bench, corner {env['SIGNOFF_CORNER']}, drive {drive}",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        ".include kit_cells.spice",
        ".option method=trap",
        "vvss vss 0 0",
        f"Vsup vdd 0 {vdd} $ everything but the divider",
        f"Vdiv vddv 0 {vdd} $ the divider's own supply",
    ]
    if drive == "ring":
        lines += [
            *icpscale.bias(),
            "xring vctl b0 b1 b2 b3 o1p o1n o2p o2n vdd vss ring",
            "xbuf o1p o1n ibuf out outd vdd vss buf",
            "xbufq o2p o2n ibuf outq outdq vdd vss buf",
            "Cout out vss 200f $ the converter's clock input",
            "Coutq outq vss 200f $ the dummy's output carries the same load",
            "Coutdq outdq vss 15f $ a divider-sized load on the dummy's outd",
        ]
        lines += pump_lines()
        ic = ic or f".ic v(o1p)={vdd * 0.75:.3f} v(o1n)={vdd * 0.6:.3f} v(vctl)=0.3"
    elif drive == "source":
        common, amplitude = source
        lines += [
            *icpscale.bias(),
            f"Vsp sp 0 sin({common:.4f} {amplitude:.4f} {f_clk:.6e} 0 0 0) $ bench element: the ring 10 % above its clamp speed",
            f"Vsn sn 0 sin({common:.4f} {amplitude:.4f} {f_clk:.6e} 0 0 180) $ bench element, opposite phase",
            f"Rsp sp o1p {SOURCE_OHM} $ source impedance",
            f"Rsn sn o1n {SOURCE_OHM} $ source impedance",
            "xbuf o1p o1n ibuf out outd vdd vss buf",
            "Cout out vss 200f $ the converter's clock input",
        ]
        lines += held(["en"], 1)
    else:
        period = 1 / f_clk
        lines += [
            f"Vp ckp 0 pulse(0 {vdd} 0.2n 40p 40p {period / 2 - 40e-12:.5e} {period:.5e}) $ bench element: clock",
            "XI1 ckp vss vss vdd vdd ckb sky130_fd_sc_hd__clkinv_2 $ real edges",
            "XI2 ckb vss vss vdd vdd outd sky130_fd_sc_hd__clkinv_4 $ source impedance of a CMOS clock driver",
        ]
        code = bits(loads[0][1], 5)
        lines += held([f"n{k}" for k in range(5) if not code[k]], 0)
        lines += held([f"n{k}" for k in range(5) if code[k]], 1)
    lines.append("Vck outd clk 0 $ ammeter: charge into the divider's clk pin")
    if drive != "pulse":
        lines += code_lines(vdd, loads)
    reset = f"pwl(0 0 {t_rst:.6e} 0 {t_rst + 50e-12:.6e} {vdd})" if drive != "pulse" else f"{vdd}"
    lines += [
        f"Vr rs 0 {reset} $ bench element: the logic's reset",
        "Xbr rs vss vss vdd vdd rstb sky130_fd_sc_hd__buf_1 $ reset from logic: kit buffer",
        "xdiv clk n0 n1 n2 n3 n4 rstb fb vddv vss div",
        "Cfb fb vss 5f $ the PFD's fb input and wire (estimate)",
    ]
    saves = ["v(outd)", "v(fb)", "i(vck)", "i(vdiv)"] + [f"v(n{k})" for k in range(5)]
    saves += [f"v(xdiv.{node})" for node in MODE_NODES]
    if drive == "ring":
        saves += ["v(vctl)", "v(o1p)", "v(o1n)"]
    return "\n".join(lines) + f"""
{ic}
.tran {step:.4g} {t_end:.6g} 0 {step:.4g}
.control
set wr_singlescale
set wr_vecnames
run
wrdata {name}.txt {' '.join(saves)}
.endc
.end
"""


def pin_changes(t, pins, loads, vdd):
    """Times of each code change on the n pins: [(first edge, last edge, N)], the first
    entry (0, 0, N0). The pins must hold the wanted code between changes."""
    changes = [(0.0, 0.0, loads[0][1])]
    for (t_fall, n), (_, n_old) in zip(loads[1:], loads[:-1]):
        edges = []
        for k in range(5):
            if bits(n, 5)[k] == bits(n_old, 5)[k]:
                continue
            kind = "rise" if bits(n, 5)[k] else "fall"
            found = measure.crossings(t, pins[k], vdd / 2, kind)
            found = found[(found > t_fall) & (found < t_fall + REF_PERIOD / 2)]
            if not len(found):
                raise measure.MeasureError(f"n{k} never changed for N = {n_old} -> {n} after {t_fall:.4e} s")
            edges.append(float(found[0]))
        changes.append((min(edges), max(edges), n))
    for (t_lo, _, n), (t_next, _, _) in zip(changes, changes[1:] + [(t[-1], 0, 0)]):
        at = np.searchsorted(t, t_lo + 0.5 * (t_next - t_lo))
        code = sum(int(pins[k][at] > vdd / 2) << k for k in range(5))
        if code != n:
            raise measure.MeasureError(f"the n pins hold {code} where the register should hold {n}")
    return changes


def judge(t_clk, t_out, changes, t_rel):
    """Miscounted output periods. changes: [(first pin edge, last pin edge, N)] or [(t, N)],
    the first at 0. A period that overlaps a change, widened by GUARD on each side, may
    count the old or the new N; every other judged period must count exactly its N.
    Returns (errors, {N: [counts of the exactly judged periods]})."""
    changes = [(c[0], c[0], c[1]) if len(c) == 2 else tuple(c) for c in changes]
    counts = [int(np.sum((t_clk > a) & (t_clk <= b))) for a, b in zip(t_out[:-1], t_out[1:])]
    per_n = {n: [] for _, _, n in changes}
    errors, skipped = 0, 0
    for j, count in enumerate(counts):
        a, b = t_out[j], t_out[j + 1]
        if a < t_rel:
            continue
        straddle = [k for k, (lo, hi, _) in enumerate(changes) if k and a < hi + GUARD and b > lo - GUARD]
        if straddle:
            k = straddle[0]
            errors += count not in (changes[k - 1][2], changes[k][2])
            continue
        k = max(i for i, (lo, hi, _) in enumerate(changes) if i == 0 or hi + GUARD <= a)
        if k == 0 and skipped < SETTLE_RST:
            skipped += 1
            continue
        n = changes[k][2]
        per_n[n].append(count)
        errors += count != n
    errors += sum(max(0, JUDGE_MIN - len(got)) for got in per_n.values())
    return errors, per_n


def mode_errors(t, data, changes, t_out, vdd):
    """Shadow bits against the code they should hold, one output period after each change."""
    missed = 0
    for t_lo, t_hi, n in changes:
        later = t_out[t_out > t_hi + GUARD]
        if len(later) < 3:
            raise measure.MeasureError(f"too few output periods after the change to N = {n}")
        at = np.searchsorted(t, 0.5 * (later[1] + later[2]))
        b = bits(n, 5)
        want = {"k4": b[4] | (b[2] & b[1]), "ob": 1 - b[1], "sb": 1 - b[0]}
        missed += sum(int(data[f"v(xdiv.{node})"][at] > vdd / 2) != level for node, level in want.items())
    return missed


def run_sequence(env, folder, drive, f_plan, name, source=None):
    """Run the N sequence, rerun once planned on the measured clock if it strayed; return
    (data, measured clock, steps a cycle, changes, t_end)."""
    vdd = float(env["SIGNOFF_VDD"])
    for attempt in (1, 2):
        step = 1 / (STEPS_PER_CYCLE * f_plan * 1.05)
        loads, t_end = plan(SEQUENCE, f_plan)
        print(f"div: {name} at {f_plan / 1e6:.0f} MHz planned, {t_end * 1e9:.0f} ns", flush=True)
        ngrun.run(deck(env, drive, f_plan, step, t_end, loads, name, source), folder, name)
        data = measure.read_wrdata(folder / f"{name}.txt")
        t = data["time"]
        f_in = measure.frequency(t, data["v(outd)"], vdd / 2, start=RST_NS * 1e-9)
        spc = 1 / (step * f_in)
        if spc >= 50 and f_in >= 0.93 * f_plan:
            break
        if attempt == 2:
            raise measure.MeasureError(f"{name}: clock at {f_in / 1e6:.0f} MHz, {spc:.1f} steps a cycle after a rerun")
        f_plan = f_in
    pins = [data[f"v(n{k})"] for k in range(5)]
    changes = pin_changes(t, pins, loads, vdd)
    return data, f_in, spc, changes, t_end


def report(tag, data, changes, vdd):
    t = data["time"]
    t_clk = measure.crossings(t, data["v(outd)"], vdd / 2, "rise")
    t_out = measure.crossings(t, data["v(fb)"], vdd / 2, "rise")
    if len(t_out) < 2:
        raise measure.MeasureError(f"{tag}: the divider's output never toggled")
    errors, per_n = judge(t_clk, t_out, changes, RST_NS * 1e-9)
    missed = mode_errors(t, data, changes, t_out, vdd)
    print(f"errors_{tag} = {errors}")
    print(f"mode_errors_{tag} = {missed}")
    for n in sorted(per_n):
        got = per_n[n]
        worst = max(got, key=lambda c: abs(c - n)) if got else -1
        print(f"count_{tag}_n{n} = {worst}")
        print(f"judged_{tag}_n{n} = {len(got)}")
    return errors, t_out


def main():
    start = time.time()
    env = ngrun.signoff_env()
    folder = Path(env["SIGNOFF_DIR"])
    vdd = float(env["SIGNOFF_VDD"])
    corner = env["SIGNOFF_CORNER"]
    kit_cells(env, folder)
    t_rst = RST_NS * 1e-9

    # run the divider behind the ring at the clamp
    data, f_in, spc, changes, t_end = run_sequence(env, folder, "ring", RING_F.get(corner, 2000.0) * 1e6, "clamp")
    errors_clamp, _ = report("clamp", data, changes, vdd)
    t = data["time"]
    keep = t >= t_rst
    high = [float(np.percentile(data[f"v({node})"][keep], 98)) for node in ("o1p", "o1n")]
    low = [float(np.percentile(data[f"v({node})"][keep], 2)) for node in ("o1p", "o1n")]
    common, amplitude = 0.5 * (np.mean(high) + np.mean(low)), 0.5 * (np.mean(high) - np.mean(low))
    vctl = float(np.mean(data["v(vctl)"][keep]))

    # measure the divider's power over the first N
    m = (t >= t_rst) & (t <= changes[1][0])
    p_div = -vdd * np.trapezoid(data["i(vdiv)"][m], t[m]) / (t[m][-1] - t[m][0])
    i_ck = data["i(vck)"][keep]
    c_clk = np.trapezoid(np.clip(i_ck, 0, None), t[keep]) / (f_in * (t[keep][-1] - t[keep][0])) / vdd

    # run it again 10 % faster from a stand-in for the ring
    fast, f_fast, spc_fast, changes_fast, _ = run_sequence(env, folder, "source", FAST * f_in, "fast",
                                                           (common, amplitude))
    errors_fast, _ = report("fast", fast, changes_fast, vdd)

    print(f"errors = {errors_clamp + errors_fast}")
    print(f"f_in_mhz = {f_in / 1e6:.2f}")
    print(f"f_fast_mhz = {f_fast / 1e6:.2f}")
    print(f"fast_ratio = {f_fast / f_in:.4f}")
    print(f"ring_swing_v = {2 * amplitude:.4f}")
    print(f"ring_common_v = {common:.4f}")
    print(f"vctl_v = {vctl:.4f}")
    print(f"div_power_mw = {p_div * 1e3:.4f}")
    print(f"clk_cap_ff = {c_clk * 1e15:.2f}")
    print(f"steps_per_cycle = {min(spc, spc_fast):.1f}")
    print(f"runtime_s = {time.time() - start:.1f}")
    if f_fast < 1.08 * f_in:
        raise measure.MeasureError(f"the fast case ran at {f_fast / f_in:.3f} of the clamp's clock, not {FAST}")
    return 0


def state_ic(state, vdd):
    """.ic lines that force the counter, prescaler and shadow flops into a state."""
    johnson, prescaler, shadow = state
    j1, j2, j3, j4 = (int(c) for c in johnson)
    q1, q2 = (int(c) for c in prescaler)
    k4, odd, s = (int(c) for c in shadow)
    level = {
        "m": j1, "mb": 1 - j1, "s": 1 - j1, "j1": j1,
        "J2m": j2, "J2mb": 1 - j2, "j2b": 1 - j2, "j2": j2,
        "J3m": 1 - j3, "J3mb": j3, "j3": j3, "j3n": 1 - j3,
        "J4m": j4, "J4mb": 1 - j4, "j4b": 1 - j4, "j4": j4,
        "q1b": 1 - q1, "q1": q1, "q2b": 1 - q2,
        "S4m": k4, "S4mb": 1 - k4, "s4b": 1 - k4, "s4": k4,
        "S2m": 0, "S2mb": 1, "s2b": 1, "s2": 0, "kd": 1 - k4, "k4": k4,
        "SOm": odd, "SOmb": 1 - odd, "ob": 1 - odd, "obn": odd,
        "SSm": s, "SSmb": 1 - s, "sb": 1 - s, "sbn": s,
    }
    return ".ic " + " ".join(f"v(xdiv.{node})={value * vdd:.3f}" for node, value in level.items())


def self_start():
    """Count from forced bad states with rstb high: every period from SELF_START_PERIODS on must count N."""
    env = ngrun.signoff_env()
    folder = Path(env["SIGNOFF_DIR"])
    vdd = float(env["SIGNOFF_VDD"])
    kit_cells(env, folder)
    f_clk = PULSE_F.get(env["SIGNOFF_CORNER"], 1500.0) * 1e6
    n = SELF_START_N
    step = 1 / (STEPS_PER_CYCLE * f_clk)
    t_end = 0.3e-9 + (SELF_START_PERIODS + JUDGE_MIN + 3) * n / f_clk
    worst = 0
    for name, state in SELF_START_STATES.items():
        print(f"div: self-start from {name}", flush=True)
        text = deck(env, "pulse", f_clk, step, t_end, [(0.0, n)], f"start_{name}", ic=state_ic(state, vdd))
        ngrun.run(text, folder, f"start_{name}")
        data = measure.read_wrdata(folder / f"start_{name}.txt")
        t = data["time"]
        t_clk = measure.crossings(t, data["v(outd)"], vdd / 2, "rise")
        t_out = measure.crossings(t, data["v(fb)"], vdd / 2, "rise")
        counts = [int(np.sum((t_clk > a) & (t_clk <= b))) for a, b in zip(t_out[:-1], t_out[1:])]
        wrong = [j for j, c in enumerate(counts) if c != n]
        first_right = wrong[-1] + 1 if wrong else 0
        if len(counts) - first_right < JUDGE_MIN:
            raise measure.MeasureError(f"{name}: counts {counts}, fewer than {JUDGE_MIN} right periods at the end")
        print(f"div: {name} counted {' '.join(map(str, counts))}", flush=True)
        print(f"start_{name}_periods = {first_right}")
        worst = max(worst, first_right)
    print(f"self_start_periods = {worst}")
    print(f"self_start_errors = {int(worst > SELF_START_PERIODS)}")
    return 0


if __name__ == "__main__":
    try:
        if "--self-start" in sys.argv[1:] or os.environ.get("DIV_SELF_START") == "1":
            sys.exit(self_start())
        sys.exit(main())
    except (ngrun.SimulationError, measure.MeasureError) as error:
        print(f"divider bench failed: {error}", file=sys.stderr)
        sys.exit(1)
