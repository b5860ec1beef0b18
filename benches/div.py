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
SETTLE_RST = 2                             # output periods after rstb release not judged
JUDGE_MIN = 1                              # judged output periods needed for each N in each case
SPARE = 1                                  # judged periods of each N beyond JUDGE_MIN
# Clock each load half of fb's period after fb rises, because in lock ref rises with fb and falls half a period later.
LOAD_PHASE = 0.5
RST_NS = 20.0                              # rstb low while vctl settles on the clamp
RST_NEXT_NS = 10.0                         # rstb low at the transient's start
STEPS_PER_CYCLE = 52                       # >= 50 steps a clock cycle
REF_FALL = 5e-9                            # first falling edge of the register clock
REF_HIGH = 5e-9                            # register clock high before each falling edge
D_SETUP = 2.5e-9                           # next code on the register's d pins before its clock edge
REF_PERIOD = 20e-9                         # the logic's 50 MHz clock: a code change is sought within half of it
GUARD = 1e-9                               # the divider's setup and hold on n about out rising
FAST = 1.10                                # speed margin over the ring at the clamp
FAST_125 = 1.25                            # wire-load case: the prescaler up to 25 % slower than drawn
SOURCE_OHM = 200                           # source impedance of the stand-in for the ring
PULSE_F = {"tt": 1500.0, "ss": 1200.0, "ff": 1900.0}
RING_F = {"tt": 1170.0, "ss": 900.0, "ff": 1500.0}    # MHz, the probe's plan: extracted ring at the clamp
VCTL_SINK = "12k"                          # vctl to vss: about Icp,max at Vlo
MODE_NODES = ["k4", "ob", "sb", "mc", "m2", "m3"]
KIT_CELLS = ["buf_1", "buf_2", "clkbuf_2", "clkinv_1", "clkinv_2", "clkinv_4", "dfxtp_1"]

PROBE_PERIODS = 6                          # ring periods recorded after the clamp settles
HARMONICS = 7                              # of the ring's recorded waveform, replayed by the stand-in
PIN_LOAD = "2f"                            # an n pin of the divider: two transmission-gate diffusions and wire (estimate)
REGISTER_STEP = 1e-9                       # max step of the register's own run, whose edges set its steps
PIN_TOLERANCE = 1e-4                       # V: a replayed n pin keeps every recorded point that moves more

# Cases of the transient: the ring's waveform at its clamp speed, 10 % and 25 % faster.
# The ring itself runs only in the probe, because with the pump it costs about half of each time step.
# The code register runs alone and its n pins are replayed, because it costs about a third of each
# time step of the divider's run while it moves only at the loads. The bias block stays, so that the
# buffer's ibuf keeps its own source impedance against the buffer's kickback.
CASES = [("clamp", 1.0), ("fast", FAST), ("fast125", FAST_125)]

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


def plan(sequence, cases, f_clamp, t_rst, t_fb):
    """Register loads [(t_fall, N)] and the cases' spans [(name, ratio, begin, release, end)] of one
    run: the first case from a reset of t_rst whose first fb rise comes at t_fb, each later one
    from a clock step at its first load. Each case runs through the whole sequence. The first N
    holds SETTLE_RST + JUDGE_MIN + SPARE periods. Every later load falls LOAD_PHASE of a period
    after an fb rise, and its N holds the rest of the period under way and JUDGE_MIN + SPARE of its
    own periods, so that the next load, or the case's end, falls as far into the period after them."""
    if t_fb <= t_rst:
        raise measure.MeasureError(f"fb's first rise at {t_fb:.4e} s is not after the reset's end at {t_rst:.4e} s")
    n = sequence[0]
    loads, spans, previous = [(min(REF_FALL, 0.5 * t_rst), n)], [], n
    t = t_fb + (SETTLE_RST + JUDGE_MIN + SPARE + LOAD_PHASE) * n / (cases[0][1] * f_clamp)
    for k, (name, ratio) in enumerate(cases):
        f = ratio * f_clamp
        begin, release = (0.0, t_rst) if k == 0 else (t, t)
        for n in sequence[1:] if k == 0 else sequence:
            loads.append((t, n))
            t += ((1 - LOAD_PHASE) * previous + (JUDGE_MIN + SPARE + LOAD_PHASE) * n) / f
            previous = n
        spans.append((name, ratio, begin, release, t))
    return loads, spans


def code_lines(vdd, loads):
    """The code register: kit flops clocked by a falling edge at each load, as the logic clocks
    its outputs on the reference's falling edge, each bit through a kit buffer into an n pin."""
    ref = []
    for t_fall, _ in loads:
        ref += [f"{t_fall - REF_HIGH:.6e} 0", f"{t_fall - REF_HIGH + 100e-12:.6e} {vdd}",
                f"{t_fall:.6e} {vdd}", f"{t_fall + 100e-12:.6e} 0"]
    lines = [
        f"Vref refs 0 pwl({' '.join(ref)}) $ bench element: the register clock, one falling edge a load",
        "Rref refs refr 1k $ source impedance",
        "Xrb refr vss vss vdd vdd ref sky130_fd_sc_hd__clkbuf_2 $ reference clock buffer",
        "Xri ref vss vss vdd vdd refn sky130_fd_sc_hd__clkinv_1 $ register clock: the reference's falling edge",
    ]
    for k in range(5):
        level = bits(loads[0][1], 5)[k]
        pts = [f"0 {vdd * level:.3f}"]
        for t_fall, n in loads[1:]:
            new = bits(n, 5)[k]
            t_set = t_fall - D_SETUP
            pts += [f"{t_set:.6e} {vdd * level:.3f}", f"{t_set + 50e-12:.6e} {vdd * new:.3f}"]
            level = new
        lines.append(f"Vd{k} nd{k} 0 pwl({' '.join(pts)}) $ bench element: the logic's next code")
        lines.append(f"Xfn{k} refn nd{k} vss vss vdd vdd nq{k} sky130_fd_sc_hd__dfxtp_1 $ code register bit")
        lines.append(f"Xbn{k} nq{k} vss vss vdd vdd n{k} sky130_fd_sc_hd__buf_2 $ code buffer, as at the top")
    return lines


def register_deck(env, loads, t_end, name="register"):
    """The code register alone, each n pin loaded as the divider loads it."""
    vdd = float(env["SIGNOFF_VDD"])
    lines = [
        f"* divider bench, corner {env['SIGNOFF_CORNER']}, code register",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        ".include kit_cells.spice",
        "* Use gear and a tight truncation error, because trap rings on the pins' edges at this run's long steps.",
        ".option method=gear trtol=1",
        "vvss vss 0 0",
        f"Vsup vdd 0 {vdd}",
        *code_lines(vdd, loads),
    ]
    lines += [f"Cn{k} n{k} vss {PIN_LOAD} $ the divider's n pin" for k in range(5)]
    pins = " ".join(f"v(n{k})" for k in range(5))
    return "\n".join(lines) + f"""
.tran {REGISTER_STEP:.4g} {t_end:.9e} 0 {REGISTER_STEP:.4g}
.control
set wr_singlescale
set wr_vecnames
save {pins}
run
{ngrun.STATS}
wrdata {name}.txt {pins}
.endc
.end
"""


def pin_points(t, v, tolerance=PIN_TOLERANCE):
    """PWL points of a recorded pin: the ends, and each point next to a move of more than tolerance."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    if t.shape != v.shape or len(t) < 2 or np.any(np.diff(t) <= 0):
        raise measure.MeasureError("a recorded n pin needs rising times, one level a time")
    moves = np.abs(np.diff(v)) > tolerance
    keep = np.zeros(len(t), bool)
    keep[[0, -1]] = True
    keep[:-1] |= moves
    keep[1:] |= moves
    return list(zip(t[keep], v[keep]))


def pin_lines(pins):
    """The n pins driven with the register's recorded waveforms. A behavioural pwl sets no
    breakpoints, where a PWL source would cut the step at each of its points."""
    lines = []
    for k, points in enumerate(pins):
        values = ", ".join(f"{a:.6e}, {b:.5f}" for a, b in points)
        lines.append(f"Bn{k} n{k} 0 V = pwl(time, {values}) $ bench element: the code register's recorded n{k}")
    return lines


def record_register(env, folder, loads, t_end, name="register"):
    """Run the register alone and return the PWL points of its n pins."""
    ngrun.run(register_deck(env, loads, t_end, name), folder, name)
    return register_pins(folder / f"{name}.txt", t_end)


def register_pins(path, t_end):
    """PWL points of the n pins from the register's run, which must reach t_end."""
    data = measure.read_wrdata(path)
    missing = [f"v(n{k})" for k in range(5) if f"v(n{k})" not in data]
    if missing:
        raise measure.MeasureError(f"register.txt holds no {', '.join(missing)}")
    if data["time"][-1] < t_end * (1 - 1e-6):
        raise measure.MeasureError(f"the register's run ended at {data['time'][-1]:.4e} s, before {t_end:.4e} s")
    return [pin_points(data["time"], data[f"v(n{k})"]) for k in range(5)]


def stand_in_phase(spans, f_clamp):
    """ngspice expression of the stand-in's phase in cycles: a quarter cycle at 0, then each
    case's frequency over its span, continuous at every step."""
    terms = ["0.25"]
    for _, ratio, begin, _, end in spans:
        terms.append(f"{ratio * f_clamp:.6e}*(min(max(time,{begin:.6e}),{end:.6e})-{begin:.6e})")
    return " + ".join(terms)


def harmonics(t, v, f, t0, periods, count=HARMONICS):
    """Fourier coefficients [c0, (a1, b1), ...] of v over `periods` whole periods at f ending at
    t0, with phase 0 at t0: v = c0 + sum(a_k cos(2 pi k f (t - t0)) + b_k sin(...))."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    m = (t >= t0 - periods / f) & (t <= t0)
    if periods < 1 or np.sum(m) < 8 * count + 8 or t[0] > t0 - periods / f:
        raise measure.MeasureError(f"{np.sum(m)} points over {periods} periods: too few for {count} harmonics")
    x = 2 * np.pi * f * (t[m] - t0)
    columns = [np.ones_like(x)]
    for k in range(1, count + 1):
        columns += [np.cos(k * x), np.sin(k * x)]
    fit, *_ = np.linalg.lstsq(np.column_stack(columns), v[m], rcond=None)
    return [float(fit[0])] + [(float(fit[2 * k - 1]), float(fit[2 * k])) for k in range(1, count + 1)]


def waveform(coefficients, phase):
    """ngspice expression of a waveform from its harmonics at a phase in cycles."""
    terms = [f"{coefficients[0]:.5f}"]
    for k, (a, b) in enumerate(coefficients[1:], start=1):
        x = f"{2 * np.pi * k:.12f}*({phase})"
        terms.append(f"{a:+.5f}*cos({x}) {b:+.5f}*sin({x})")
    return " ".join(terms)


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


def ring_lines():
    return [
        *icpscale.bias(),
        "xring vctl b0 b1 b2 b3 o1p o1n o2p o2n vdd vss ring",
        "xbuf o1p o1n ibuf out outd vdd vss buf",
        "xbufq o2p o2n ibuf outq outdq vdd vss buf",
        "Cout out vss 200f $ the converter's clock input",
        "Coutq outq vss 200f $ the dummy's output carries the same load",
        "Coutdq outdq vss 15f $ a divider-sized load on the dummy's outd",
        *pump_lines(),
    ]


def deck(env, drive, step, t_end, name, loads=None, spans=None, f_clamp=None, source=None, ic="", stop=""):
    """drive: probe (the ring at the clamp, the divider's pin as a capacitor), source (the ring's
    recorded waveform, its speed stepping from case to case) or pulse (kit inverters, static N).
    stop: an ngspice stop command that ends the run early."""
    vdd = float(env["SIGNOFF_VDD"])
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
    ring_ic = f".ic v(o1p)={vdd * 0.75:.3f} v(o1n)={vdd * 0.6:.3f} v(vctl)=0.3"
    if drive == "probe":
        lines += ring_lines() + ["Cclk outd vss 15f $ the divider's clock pin"]
        saves = ["v(outd)", "v(vctl)", "v(o1p)", "v(o1n)", "v(ibuf)"]
        ic = ring_ic
    elif drive == "source":
        wave_p, wave_n, pins = source
        phase = stand_in_phase(spans, f_clamp)
        release = spans[0][3]
        lines += [
            *icpscale.bias(),
            *held(["en"], 1),
            f"Bsp sp 0 V = {waveform(wave_p, phase)} $ bench element: the ring's recorded o1p, replayed",
            f"Bsn sn 0 V = {waveform(wave_n, phase)} $ bench element: the ring's recorded o1n",
            f"Rsp sp o1p {SOURCE_OHM} $ source impedance",
            f"Rsn sn o1n {SOURCE_OHM} $ source impedance",
            "xbuf o1p o1n ibuf out outd vdd vss buf",
            "Cout out vss 200f $ the converter's clock input",
            "Vck outd clk 0 $ ammeter: charge into the divider's clk pin",
            *pin_lines(pins),
            f"Vr rs 0 pwl(0 0 {release:.6e} 0 {release + 50e-12:.6e} {vdd}) $ bench element: the logic's reset",
            "Xbr rs vss vss vdd vdd rstb sky130_fd_sc_hd__buf_1 $ reset from logic: kit buffer",
            "xdiv clk n0 n1 n2 n3 n4 rstb fb vddv vss div",
            "Cfb fb vss 5f $ the PFD's fb input and wire (estimate)",
        ]
        saves = ["v(outd)", "v(fb)", "i(vck)", "i(vdiv)"] + [f"v(n{k})" for k in range(5)]
        saves += [f"v(xdiv.{node})" for node in MODE_NODES]
    else:
        f_clk, n = source
        period = 1 / f_clk
        code = bits(n, 5)
        lines += [
            f"Vp ckp 0 pulse(0 {vdd} 0.2n 40p 40p {period / 2 - 40e-12:.5e} {period:.5e}) $ bench element: clock",
            "XI1 ckp vss vss vdd vdd ckb sky130_fd_sc_hd__clkinv_2 $ real edges",
            "XI2 ckb vss vss vdd vdd outd sky130_fd_sc_hd__clkinv_4 $ source impedance of a CMOS clock driver",
            "Vck outd clk 0 $ ammeter: charge into the divider's clk pin",
            f"Vr rs 0 {vdd} $ bench element: rstb held high",
            "Xbr rs vss vss vdd vdd rstb sky130_fd_sc_hd__buf_1 $ reset from logic: kit buffer",
            "xdiv clk n0 n1 n2 n3 n4 rstb fb vddv vss div",
            "Cfb fb vss 5f $ the PFD's fb input and wire (estimate)",
        ]
        lines += held([f"n{k}" for k in range(5) if not code[k]], 0)
        lines += held([f"n{k}" for k in range(5) if code[k]], 1)
        saves = ["v(outd)", "v(fb)"]
    return "\n".join(lines) + f"""
{ic}
.tran {step:.4g} {t_end:.9e} 0 {step:.4g}
.control
set wr_singlescale
set wr_vecnames
save {' '.join(saves)}
{stop + chr(10) if stop else ""}run
{ngrun.STATS}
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


def case_changes(changes, begin, release, end):
    """A case's changes for judge, the first (begin, begin, N) for the N it starts with: the one
    loaded during its reset, or the one before a case that starts with a clock step."""
    inside = [c for c in changes if begin <= c[0] < end]
    if not inside:
        raise measure.MeasureError(f"no code change between {begin:.4e} and {end:.4e} s")
    if release > begin:
        return [(begin, begin, inside[0][2])] + inside[1:]
    before = [c for c in changes if c[0] < begin]
    if not before:
        raise measure.MeasureError(f"no code before the case at {begin:.4e} s")
    return [(begin, begin, before[-1][2])] + inside


def pin_cap(t, v, i, vdd, start=0.0):
    """Capacitance of a clock pin: the charge that flows in from the middle of each low phase to
    the middle of the next high phase, over vdd, as a mean over the rising edges after start."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    i = np.asarray(i, float)
    if i.shape != t.shape:
        raise measure.MeasureError("pin current and time differ in shape")
    rise = measure.crossings(t, v, vdd / 2, "rise")
    fall = measure.crossings(t, v, vdd / 2, "fall")
    charges = []
    for r in rise[rise >= start]:
        before, after = fall[fall < r], fall[fall > r]
        if not len(before) or not len(after) or before[-1] < start:
            continue
        a, b = 0.5 * (before[-1] + r), 0.5 * (r + after[0])
        m = (t >= a) & (t <= b)
        charges.append(np.trapezoid(i[m], t[m]))
    if len(charges) < 3:
        raise measure.MeasureError(f"{len(charges)} whole rising edges of the clock pin; at least 3 needed")
    c = float(np.mean(charges)) / vdd
    if c <= 0:
        raise measure.MeasureError(f"the clock pin takes {c * 1e15:.2f} fF: no charge into it on its rising edges")
    return c


def period_power(t, i, vdd, edges):
    """Mean power drawn from vdd by a supply current i (into the source's + node, so negative when
    drawn) from the first to the last of edges, with the charge interpolated at both ends."""
    t, i = np.asarray(t, float), np.asarray(i, float)
    if i.shape != t.shape:
        raise measure.MeasureError("supply current and time differ in shape")
    if len(edges) < 2 or edges[0] < t[0] or edges[-1] > t[-1]:
        raise measure.MeasureError(f"{len(edges)} output edges inside the run: no whole period to measure power over")
    charge = np.concatenate([[0.0], np.cumsum(0.5 * (i[1:] + i[:-1]) * np.diff(t))])
    q = np.interp([edges[0], edges[-1]], t, charge)
    return float(-vdd * (q[1] - q[0]) / (edges[-1] - edges[0]))


def clock_rate(edges):
    """Clock frequency from rising edges: the least-squares slope of edge number against time, so
    that an edge disturbed at either end of a case weighs little."""
    edges = np.asarray(edges, float)
    if len(edges) < 3 or np.any(np.diff(edges) <= 0):
        raise measure.MeasureError(f"{len(edges)} clock edges in rising order needed, at least 3")
    return float(1 / np.polyfit(np.arange(len(edges)), edges, 1)[0])


def report(tag, t, data, t_clk, t_out, changes, release, vdd, mode_from=0):
    """Judge one case and print its figures; returns (errors, mode errors)."""
    if len(t_out) < 2:
        raise measure.MeasureError(f"{tag}: the divider's output never toggled")
    errors, per_n = judge(t_clk, t_out, changes, release)
    missed = mode_errors(t, data, changes[mode_from:], t_out, vdd)
    print(f"errors_{tag} = {errors}")
    print(f"mode_errors_{tag} = {missed}")
    for n in sorted(per_n):
        got = per_n[n]
        worst = max(got, key=lambda c: abs(c - n)) if got else -1
        print(f"count_{tag}_n{n} = {worst}")
        print(f"judged_{tag}_n{n} = {len(got)}")
    return errors, missed


def first_rise(path, release, vdd):
    """fb's first rise after the reset's end at release, from a run's output."""
    data = measure.read_wrdata(path)
    if "v(fb)" not in data:
        raise measure.MeasureError(f"{Path(path).name} holds no v(fb)")
    rises = measure.crossings(data["time"], data["v(fb)"], vdd / 2, "rise")
    rises = rises[rises > release]
    if not len(rises):
        raise measure.MeasureError(f"{Path(path).name}: fb did not rise after the reset's end at {release:.4e} s")
    return float(rises[0])


def start_run(env, folder, step, case, f_clamp, t_rst, source):
    """Time of fb's first rise after the reset: the first case alone, from the same reset with the
    same step and register, stopped at that rise."""
    vdd = float(env["SIGNOFF_VDD"])
    t_end = t_rst + (SEQUENCE[0] + 2) / (case[1] * f_clamp)
    loads = [(min(REF_FALL, 0.5 * t_rst), SEQUENCE[0])]
    spans = [(case[0], case[1], 0.0, t_rst, t_end)]
    pins = record_register(env, folder, loads, t_end, "register_start")
    stop = f"stop when time > {t_rst:.6e} when v(fb) > {vdd / 2:.4f}"
    ngrun.run(deck(env, "source", step, t_end, "start", loads, spans, f_clamp, (*source, pins), stop=stop),
              folder, "start")
    return first_rise(folder / "start.txt", t_rst, vdd)


def run_cases(env, folder, drive, cases, f_plan, name, t_rst, source=None):
    """Run the cases of one run, rerun once planned on the measured clock if it strayed; return
    (data, loads, spans, {case: clock}, least steps a cycle)."""
    vdd = float(env["SIGNOFF_VDD"])
    for attempt in (1, 2):
        # Plan no margin on the step, because the stand-in's clock is exact.
        step = 1 / (STEPS_PER_CYCLE * max(ratio for _, ratio in cases) * f_plan)

        # Find fb's first rise, then lock every load to fb's planned rises
        t_fb = start_run(env, folder, step, cases[0], f_plan, t_rst, source)
        loads, spans = plan(SEQUENCE, cases, f_plan, t_rst, t_fb)
        print(f"div: {name} from {f_plan / 1e6:.0f} MHz planned, fb first at {t_fb * 1e9:.3f} ns, "
              f"{spans[-1][4] * 1e9:.0f} ns", flush=True)
        pins = record_register(env, folder, loads, spans[-1][4])
        ngrun.run(deck(env, drive, step, spans[-1][4], name, loads, spans, f_plan, (*source, pins)), folder, name)
        data = measure.read_wrdata(folder / f"{name}.txt")
        edges = measure.crossings(data["time"], data["v(outd)"], vdd / 2, "rise")
        clock = {}
        for case, _, _, release, end in spans:
            inside = edges[(edges >= release) & (edges < end)]
            if len(inside) < 10:
                raise measure.MeasureError(f"{name}: {len(inside)} clock edges in the case {case}")
            clock[case] = clock_rate(inside)
        spc = min(1 / (step * f) for f in clock.values())
        slow = min(clock[case] / (ratio * f_plan) for case, ratio, *_ in spans)
        if spc >= 50 and slow >= 0.93:
            return data, loads, spans, clock, spc
        if attempt == 2:
            raise measure.MeasureError(f"{name}: clock at {slow:.3f} of its plan, {spc:.1f} steps a cycle after a rerun")
        f_plan = clock[cases[0][0]] / cases[0][1]


def change_margin(changes, t_fb):
    """Least time from a code change on the n pins to fb's nearest rise; changes as from
    pin_changes, whose first entry is the start code. A rise inside a change gives 0."""
    t_fb = np.asarray(t_fb, float)
    if len(changes) < 2 or not len(t_fb):
        raise measure.MeasureError(f"{len(changes) - 1} code changes and {len(t_fb)} fb rises: no margin to measure")
    return float(min(np.min(np.maximum(np.maximum(lo - t_fb, t_fb - hi), 0.0)) for lo, hi, _ in changes[1:]))


def judge_cases(data, loads, spans, vdd):
    """Judge every case of a run from its n pins, clock and output; {case: (errors, mode errors)}."""
    t = data["time"]
    changes = pin_changes(t, [data[f"v(n{k})"] for k in range(5)], loads, vdd)
    t_clk = measure.crossings(t, data["v(outd)"], vdd / 2, "rise")
    t_fb = measure.crossings(t, data["v(fb)"], vdd / 2, "rise")
    result = {}
    for case, _, begin, release, end in spans:
        clk = t_clk[(t_clk >= begin) & (t_clk < end)]
        fb = t_fb[(t_fb >= begin) & (t_fb < end)]
        mine = case_changes(changes, begin, release, end)
        # A case that starts on a clock step has no reset: its first entry is the N it inherits.
        result[case] = report(case, t, data, clk, fb, mine, release, vdd, 0 if release > begin else 1)
    return result, changes


def probe(env, folder, f_guess):
    """The ring at the clamp without the divider: (clock, harmonics of o1p and o1n from a rising
    zero crossing of o1p - o1n, ibuf, differential swing's common mode and amplitude, vctl). Rerun once
    planned on the measured clock if it ran too fast for its step or too slow for its window."""
    vdd = float(env["SIGNOFF_VDD"])
    t_rst = RST_NS * 1e-9
    for attempt in (1, 2):
        step = 1 / (STEPS_PER_CYCLE * 1.3 * f_guess)
        t_end = t_rst + (PROBE_PERIODS + 2) * 1.3 / f_guess
        print(f"div: probe at {f_guess / 1e6:.0f} MHz planned, {t_end * 1e9:.0f} ns", flush=True)
        ngrun.run(deck(env, "probe", step, t_end, "probe"), folder, "probe")
        data = measure.read_wrdata(folder / "probe.txt")
        t = data["time"]
        edges = measure.crossings(t, data["v(o1p)"] - data["v(o1n)"], 0.0, "rise")
        edges = edges[edges >= t_rst]
        if len(edges) > PROBE_PERIODS:
            f = (len(edges) - 1) / (edges[-1] - edges[0])
            if 1 / (step * f) >= 50:
                break
        else:
            f = None
        if attempt == 2:
            raise measure.MeasureError(f"probe: {len(edges)} ring periods after the clamp settled, after a rerun")
        f_guess = f if f else f_guess / 1.5
    t0 = edges[-1]
    waves = [harmonics(t, data[f"v({node})"], f, t0, PROBE_PERIODS - 1) for node in ("o1p", "o1n")]
    keep = t >= t_rst
    high = [float(np.percentile(data[f"v({node})"][keep], 98)) for node in ("o1p", "o1n")]
    low = [float(np.percentile(data[f"v({node})"][keep], 2)) for node in ("o1p", "o1n")]
    common, amplitude = 0.5 * (np.mean(high) + np.mean(low)), 0.5 * (np.mean(high) - np.mean(low))
    v_ibuf = float(np.mean(data["v(ibuf)"][keep]))
    return f, waves, v_ibuf, common, amplitude, float(np.mean(data["v(vctl)"][keep]))


def main():
    start = time.time()
    env = ngrun.signoff_env()
    folder = Path(env["SIGNOFF_DIR"])
    vdd = float(env["SIGNOFF_VDD"])
    corner = env["SIGNOFF_CORNER"]
    kit_cells(env, folder)

    # Record the ring at the clamp
    f_ring, waves, v_ibuf, common, amplitude, vctl = probe(env, folder, RING_F.get(corner, 1500.0) * 1e6)

    # Replay it at the clamp's speed, 10 % and 25 % faster, every N in each case
    data, loads, spans, clock, spc = run_cases(env, folder, "source", CASES, f_ring, "run",
                                               RST_NEXT_NS * 1e-9, waves)
    result, changes = judge_cases(data, loads, spans, vdd)

    # Measure the divider's power over the first N's settled periods and its clock pin at the clamp's speed
    t = data["time"]
    t_rel, t_end = spans[0][3], spans[0][4]
    t_fb = measure.crossings(t, data["v(fb)"], vdd / 2, "rise")
    first = t_fb[(t_fb >= t_rel) & (t_fb < changes[1][0])][SETTLE_RST:]
    p_div = period_power(t, data["i(vdiv)"], vdd, first)
    m = t < t_end
    c_clk = pin_cap(t[m], data["v(outd)"][m], data["i(vck)"][m], vdd, t_rel)
    margin = change_margin(changes, t_fb)

    f_in, f_fast = clock["clamp"], clock["fast"]
    print(f"errors = {result['clamp'][0] + result['fast'][0]}")
    print(f"div_ok_125 = {int(result['fast125'] == (0, 0))}")
    print(f"f_125_mhz = {clock['fast125'] / 1e6:.2f}")
    print(f"ratio_125 = {clock['fast125'] / f_in:.4f}")
    print(f"f_ring_mhz = {f_ring / 1e6:.2f}")
    print(f"f_in_mhz = {f_in / 1e6:.2f}")
    print(f"f_fast_mhz = {f_fast / 1e6:.2f}")
    print(f"fast_ratio = {f_fast / f_in:.4f}")
    print(f"ring_swing_v = {2 * amplitude:.4f}")
    print(f"ring_common_v = {common:.4f}")
    print(f"vctl_v = {vctl:.4f}")
    print(f"ibuf_v = {v_ibuf:.4f}")
    print(f"div_power_mw = {p_div * 1e3:.4f}")
    print(f"clk_cap_ff = {c_clk * 1e15:.2f}")
    print(f"steps_per_cycle = {spc:.1f}")
    print(f"change_margin_ns = {margin * 1e9:.3f}")
    ngrun.print_tally()
    print(f"runtime_s = {time.time() - start:.1f}")
    if abs(f_in / f_ring - 1) > 0.002:
        raise measure.MeasureError(f"the clamp case ran at {f_in / f_ring:.4f} of the ring's clock")
    if f_fast < 1.08 * f_in:
        raise measure.MeasureError(f"the fast case ran at {f_fast / f_in:.3f} of the clamp's clock, not {FAST}")
    if clock["fast125"] < 1.23 * f_in:
        raise measure.MeasureError(f"the 1.25x case ran at {clock['fast125'] / f_in:.3f} of the clamp's clock, not {FAST_125}")
    if margin < GUARD and not any(sum(counted) for counted in result.values()):
        raise measure.MeasureError(f"a code change reached the n pins {margin * 1e9:.3f} ns from an fb rise, inside the "
                                   "divider's window, with every period counted right: the loads were not locked to fb")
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
        text = deck(env, "pulse", step, t_end, f"start_{name}", source=(f_clk, n), ic=state_ic(state, vdd))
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
