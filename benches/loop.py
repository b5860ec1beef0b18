#!/usr/bin/env python3
"""Loop bench"""
import argparse
import csv
import math
import resource
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import blocks  # noqa: E402
import cosim  # noqa: E402
import icpscale  # noqa: E402
import loop_model  # noqa: E402
import measure  # noqa: E402
import model  # noqa: E402
import ngrun  # noqa: E402

ROOT = ngrun.ROOT
FREF = 50e6
BLOCKS = ["ring", "bias", "pfd", "cp", "lpf", "div", "buf", "arb"]

# cfg_mode straps: enable, start and start_in_acquire (trim_en off)
CFG_MODE = 0b0111

# The ring's start: its frequency falls by 0.2 % over about 80 ns after the kick (ss,
# extracted core), so a run from the kick is read after RING_START (failure note LB-16).
# Later runs start the ring and buffers from their state saved at the lock point, and read
# their first level after SNAPSHOT_START (failure note LB-19).
RING_START = 100e-9
SNAPSHOT_START = 5e-9

# Held levels of one oscillator run
# Each level is read over LEVEL_PERIODS periods of the target, LEVEL_SETTLE after vctl steps to
# it: the 1 kohm source settles within 8 time constants, and the ring's tuning has no lag.
LEVEL_PERIODS = 12
LEVEL_SETTLE = 8e-9
GAIN_SPAN = 0.02
LOCK_TOLERANCE = 2e-4
LOCK_RUNS = 4

# The saved state: outputs and internal nodes of the ring and both buffers, named as in the
# oscillator deck (instance, cell, and the nets on its output ports). The loop deck has them
# inside the pll instance, but for clk_out, a port of the top.
STATE_CELLS = (("xring", "ring", {"o1p": "o1p", "o1n": "o1n", "o2p": "o2p", "o2n": "o2n"}),
               ("xbuf", "buf", {"out": "clk_out", "outd": "outd"}),
               ("xbufq", "buf", {"out": "clk_q", "outd": "outdq"}))
TOP_NETS = ("clk_out",)

# reference schedule
# The reference starts high and falls at T_LOAD, so the logic loads its straps under reset
# before any rising edge reaches the PFD. rst_n rises at T_RELEASE, after the strap load; the
# ring and buffers run steadily from their saved state.
T_LOAD = 0.1e-9
T_RELEASE = 5e-9
T_EDGE = 100e-12

# logic lock held through the last reference cycles
LOCK_CYCLES = 10

# reference cycles before the run may end on the logic's lock
# The logic's lock rises near cycle 53, but at ff the lock test's drift (under 20 ps over 10
# cycles) needs 55 cycles after the step (failure note LB-9). The floor is the specification's.
STOP_FLOOR = 80


def swap(text, behavioural):
    """Instance lines that name a swapped cell name its behavioural stand-in instead, with the
    stand-in's parameters where behavioural maps the cell to them."""
    params = behavioural if isinstance(behavioural, dict) else {}
    out = []
    for line in text.split("\n"):
        words = line.split()
        if words and words[0][0] in "xX" and words[-1] in behavioural:
            line = line.rstrip()[: -len(words[-1])] + words[-1] + "_beh"
            if params.get(words[-1]):
                line += " " + params[words[-1]]
        out.append(line)
    return "\n".join(out)


def bits(value, width):
    return [(value >> k) & 1 for k in range(width)]


def tie(node, bit):
    return f"R{node} {node} {'vdd' if bit else 'vss'} 1"


# Reference driver: two kit-transistor inverters, as the converter's clock tree ends
DRIVER = """.subckt refdrv a y vdd vss
XMn1 m a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp1 m a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMn2 y m vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMp2 y m vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends"""


def header(env, behavioural, title="loop bench"):
    lines = [f"* {title}, {env['SIGNOFF_CORNER']}", f".include {env['SIGNOFF_HEADER']}",
             f".include {env['SIGNOFF_NETLIST']}"]
    if behavioural:
        lines.append(f".include {ROOT / 'model/spice/behavioural.spice'}")
    lines += [".option method=trap", "vvss vss 0 0", DRIVER]
    return lines


# --- oscillator at this corner

def osc_body(env, vctl_source, band, n):
    """The ring, buffers and divider with the converter's load, vctl from a 1 kohm source."""
    body = [f"Vsup vdd 0 {env['SIGNOFF_VDD']}", f"Vctl vc 0 {vctl_source}", "Rctl vc vctl 1k",
            "Cctl vctl vss 1p $ the filter's C2 side, so the 1 kohm source is no ideal node",
            *icpscale.bias(en="vdd", value=icpscale.code(env)),
            "XMiu iu iu vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 $ stands for the pump's diode that terminates iu",
            "xring vctl b0 b1 b2 b3 o1p o1n o2p o2n vdd vss ring",
            "xbuf o1p o1n ibuf clk_out outd vdd vss buf",
            "xbufq o2p o2n ibuf clk_q outdq vdd vss buf",
            "xdiv outd n0 n1 n2 n3 n4 rstb fb vdd vss div",
            "Cout clk_out vss 200f $ the converter's clock input",
            "Vrst rs 0 pwl(0 0 2n 0 2.05n {vdd})", "Rrst rs rstb 1k"]
    body += [tie(f"b{k}", v) for k, v in enumerate(bits(band, 4))]
    body += [tie(f"n{k}", v) for k, v in enumerate(bits(n, 5))]
    return body


def osc_deck(env, behavioural, band, vctl, n, tstop, step):
    body = osc_body(env, f"{vctl:.6f}", band, n)
    text = "\n".join(header(env, behavioural, "loop bench oscillator") + [swap("\n".join(body), behavioural)])
    vdd = float(env["SIGNOFF_VDD"])
    # Start the divider's flops in a set state: at some mismatch samples neither gmin nor source
    # stepping finds their operating point, and the transient's operating point runs on.
    start = "" if "div" in behavioural else ngrun.divider_start(vdd, "xdiv") + "\n"
    return text + f"""
* Kick the ring with an .ic: a symmetric two-stage ring may never start in a noiseless run.
.ic v(o1p)={vdd * 0.9:.3f} v(o1n)={vdd * 0.4:.3f}
{start}.tran {step:.4g} {tstop:.4g}
.control
set wr_singlescale
set wr_vecnames
run
{ngrun.STATS}
wrdata osc.txt v(clk_out)
.endc
.end
"""


def osc_frequency(env, folder, behavioural, band, vctl, n, f_top, f_low, name):
    """The ring's frequency at one band and vctl, from a run planned for f_low..f_top
    (52 steps a cycle at f_top, 8 periods at f_low after RING_START), widened at most twice."""
    vdd = float(env["SIGNOFF_VDD"])
    for attempt in range(3):
        step, tstop = 1 / (52 * f_top), RING_START + 2e-9 + 8 / f_low
        ngrun.run(osc_deck(env, behavioural, band, vctl, n, tstop, step), folder, name)
        data = measure.read_wrdata(folder / "osc.txt")
        edges = measure.crossings(data["time"], data["v(clk_out)"], vdd / 2, "rise")
        edges = edges[edges >= RING_START]
        if len(edges) < 5:
            f_low /= 3
            continue
        f = (len(edges) - 1) / (edges[-1] - edges[0])
        if f > f_top:
            f_top = 1.3 * f
            continue
        return f
    raise measure.MeasureError(f"band {band} at vctl = {vctl:.3f} V: no frequency within the widened plan")


def cell_nodes(netlist, cell, outputs):
    """The internal nodes of a cell's subcircuit in a netlist's text; the cell must have the
    output ports named."""
    lines, inside = [], False
    for line in netlist.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == cell:
            inside, ports = True, {word.lower() for word in words[2:]}
        elif inside and words[0].lower() == ".ends":
            break
        elif inside and words[0] == "+" and lines:
            lines[-1] += words[1:]
        elif inside and words[0].startswith("+") and lines:
            lines[-1] += [words[0][1:]] + words[1:]
        elif inside:
            lines.append(words)
    if not inside or not lines:
        raise measure.MeasureError(f"the netlist has no {cell} subcircuit with devices")
    missing = [name for name in outputs if name not in ports]
    if missing:
        raise measure.MeasureError(f"the {cell} subcircuit lacks the ports " + ", ".join(missing))
    nodes = set()
    for words in lines:
        kind = words[0][0].lower()
        if kind == "x":
            values = [k for k, word in enumerate(words) if "=" in word]
            nodes.update(words[1:(values[0] if values else len(words)) - 1])
        elif kind == "m":
            nodes.update(words[1:5])
        elif kind in "rcld":
            nodes.update(words[1:3])
        elif kind != ".":
            raise measure.MeasureError(f"the {cell} subcircuit holds an element of unknown kind: {words[0]}")
    return sorted({node.lower() for node in nodes} - ports - {"0", "gnd"})


def state_nodes(netlist, behavioural):
    """The nodes of the saved state, as named in the oscillator deck: each cell of STATE_CELLS
    on transistors, none with the ring behavioural."""
    if "ring" in behavioural:
        return []
    nodes = []
    for instance, cell, outputs in STATE_CELLS:
        if cell not in behavioural:
            nodes += list(outputs.values()) + [f"{instance}.{node}" for node in cell_nodes(netlist, cell, outputs)]
    return nodes


def level_windows(start, count, length):
    """The held levels' schedule: for each level the time vctl steps to it (None for the first),
    and the window [t_from, t_to] it is read over."""
    windows, t_to = [], start
    for k in range(count):
        t_step = None if k == 0 else t_to
        t_from = start if k == 0 else t_to + LEVEL_SETTLE
        t_to = t_from + length
        windows.append((t_step, t_from, t_to))
    return windows


def state_ic(state, prefix):
    """.ic lines that start the cells from a saved state, each node under prefix but for the
    top's own nets."""
    items = [f"v({node if node in TOP_NETS else prefix + node})={value:.6f}" for node, value in sorted(state.items())]
    return [".ic " + " ".join(items[k:k + 6]) for k in range(0, len(items), 6)]


def level_deck(env, behavioural, band, levels, n, start, length, step, state, nodes):
    """The ring, buffers and divider with vctl held at each of levels in turn; the ring from the
    kick, or from a saved state."""
    vdd = float(env["SIGNOFF_VDD"])
    windows = level_windows(start, len(levels), length)
    points = [(0.0, levels[0])]
    for (t_step, _, _), level in zip(windows[1:], levels[1:]):
        points += [(t_step, points[-1][1]), (t_step + T_EDGE, level)]
    pwl = " ".join(f"{t:.6g} {v:.6f}" for t, v in points)
    body = osc_body(env, f"pwl({pwl})", band, n)
    text = "\n".join(header(env, behavioural, "loop bench oscillator levels") + [swap("\n".join(body), behavioural)])
    start_lines = state_ic(state, "") if state else [
        "* Kick the ring with an .ic: a symmetric two-stage ring may never start in a noiseless run.",
        f".ic v(o1p)={vdd * 0.9:.3f} v(o1n)={vdd * 0.4:.3f}"]
    # Start the divider's flops in a set state, as in osc_deck
    if "div" not in behavioural:
        start_lines.append(ngrun.divider_start(vdd, "xdiv"))
    save_state = f"wrdata ring_state.txt {' '.join(f'v({node})' for node in nodes)}" if nodes else ""
    return text + "\n" + "\n".join(start_lines) + f"""
.tran {step:.4g} {windows[-1][2] + 0.2e-9:.6g}
.control
set wr_singlescale
set wr_vecnames
run
{ngrun.STATS}
wrdata osc.txt v(clk_out) v(o1p) v(o1n) v(outd) v(fb) v(vctl)
{save_state}
.endc
.end
"""


def level_frequencies(env, folder, behavioural, band, levels, n, target, state, name):
    """The ring's frequency at each of levels in one run, its state at the run's end (the last
    level), or None with the ring behavioural, and its delay and lag figures (ring_figures). The
    time step is the loop runs' own, 1/50 of the target's period, so that a level at the target
    carries their trapezoidal frequency error (failure note LB-19); a level more than 5 % above
    the plan, or one with too few edges, has the run repeated with a finer step or longer levels,
    at most twice."""
    vdd = float(env["SIGNOFF_VDD"])
    nodes = state_nodes(Path(env["SIGNOFF_NETLIST"]).read_text(), behavioural)
    start = SNAPSHOT_START if state else RING_START
    f_plan, length = target, LEVEL_PERIODS / target
    for attempt in range(3):
        step = 1 / (50 * f_plan)
        ngrun.run(level_deck(env, behavioural, band, levels, n, start, length, step, state, nodes), folder, name)
        data = measure.read_wrdata(folder / "osc.txt")
        edges = measure.crossings(data["time"], data["v(clk_out)"], vdd / 2, "rise")
        found = []
        for _, t_from, t_to in level_windows(start, len(levels), length):
            inside = edges[(edges >= t_from) & (edges <= t_to)]
            found.append((len(inside) - 1) / (inside[-1] - inside[0]) if len(inside) >= 6 else math.nan)
        if any(math.isnan(f) for f in found):
            length *= 3
            continue
        if max(found) > 1.05 * f_plan:
            f_plan = max(found)
            continue
        ring = ring_figures(data, levels, level_windows(start, len(levels), length), vdd)
        if not nodes:
            return found, None, ring
        saved = measure.read_wrdata(folder / "ring_state.txt")
        return found, {node: float(saved[f"v({node})"][-1]) for node in nodes}, ring
    raise measure.MeasureError(f"band {band}: no frequency at every level of {', '.join(f'{v:.3f}' for v in levels)} V "
                               "within the widened plan")


def ring_fb_delays(t, ring, outd, fb, vdd):
    """The delay from the ring's output to fb, split at the main buffer's output outd: for each
    outd rise, the time since the ring's last crossing (o1p - o1n through zero, either way), and
    for each fb rise, the time since outd's last rise. Returns (outd times, ring-to-outd delays,
    mean outd-to-fb delay)."""
    t, ring = measure._check(t, ring)
    crossings = measure.crossings(t, ring, 0.0, "both")
    rises = measure.crossings(t, outd, vdd / 2, "rise")
    fb_rises = measure.crossings(t, fb, vdd / 2, "rise")
    rises = rises[rises > crossings[0]] if len(crossings) else rises[:0]
    fb_rises = fb_rises[fb_rises > rises[0]] if len(rises) else fb_rises[:0]
    if len(rises) < 2 or len(fb_rises) < 1:
        raise measure.MeasureError(f"{len(rises)} outd rises and {len(fb_rises)} fb rises after the ring's first crossing")
    buffer = rises - crossings[np.searchsorted(crossings, rises) - 1]
    divider = fb_rises - rises[np.searchsorted(rises, fb_rises) - 1]
    return rises, buffer, float(np.mean(divider))


def ring_lag(t, ring, vctl, t_step, v_low, f_low, v_high, f_high, t_from, t_to):
    """The lag of the ring's frequency behind a vctl step at t_step: the phase that the ring (o1p -
    o1n crossings, half a cycle apart) lost between t_from and t_to against a ring that follows
    its held frequencies f = f_low exp(s (vctl - v_low)) at once, divided by the frequency
    change. Returns the lag in seconds and the periods after the step, measured and as the
    instant ring would give them."""
    t, ring = measure._check(t, ring)
    if not (t_step < t_from < t_to) or f_low <= 0 or f_high <= 0 or v_high == v_low or f_high == f_low:
        raise measure.MeasureError("the step's levels or windows cannot give a lag")
    crossings = measure.crossings(t, ring, 0.0, "both")
    before = crossings[crossings < t_step]
    inside = crossings[(crossings >= t_from) & (crossings <= t_to)]
    if len(before) < 1 or len(inside) < 4:
        raise measure.MeasureError(f"{len(inside)} ring crossings in the window after the step; at least 4 needed")
    slope = math.log(f_high / f_low) / (v_high - v_low)
    f_instant = f_low * np.exp(slope * (np.asarray(vctl, float) - v_low))
    phase = np.concatenate([[0.0], np.cumsum(0.5 * (f_instant[1:] + f_instant[:-1]) * np.diff(t))])
    t_anchor = before[-1]
    index = np.searchsorted(crossings, inside)
    counted = (index - np.searchsorted(crossings, t_anchor)) / 2
    instant = np.interp(inside, t, phase) - np.interp(t_anchor, t, phase)
    lag = float(np.mean(instant - counted) / (f_high - f_low))
    rises = crossings[crossings >= t_anchor][::2]
    rises = rises[rises <= t_to]
    periods = np.diff(rises)
    instant_periods = np.array([1 / np.mean(f_instant[(t >= a) & (t <= b)]) for a, b in zip(rises[:-1], rises[1:])])
    return lag, periods, instant_periods


def settle_cycles(periods, instant_periods, change, share=0.05):
    """Ring cycles after the step until every later period is within share of the period change
    of the instant ring's."""
    periods, instant_periods = np.asarray(periods, float), np.asarray(instant_periods, float)
    if len(periods) != len(instant_periods) or len(periods) < 2 or change == 0:
        raise measure.MeasureError("periods and instant periods differ in length, or there is no change")
    outside = np.nonzero(np.abs(periods - instant_periods) > share * abs(change))[0]
    if len(outside) and outside[-1] == len(periods) - 1:
        raise measure.MeasureError("the ring's period has not settled by the end of the window")
    return int(outside[-1] + 1) if len(outside) else 0


def ring_figures(data, levels, windows, vdd):
    """The ring's figures from one run of held levels (levels low, high, centre): its delay to fb
    at each level and their slope, and the lag of its frequency behind the step from the low
    level to the high one."""
    missing = [name for name in ("time", "v(o1p)", "v(o1n)", "v(outd)", "v(fb)", "v(vctl)") if name not in data]
    if missing:
        raise measure.MeasureError("the held run's output lacks " + ", ".join(missing))
    if len(levels) != 3 or len(windows) != 3:
        raise measure.MeasureError(f"{len(levels)} levels and {len(windows)} windows; the held run has 3")
    t, ring, vctl = data["time"], data["v(o1p)"] - data["v(o1n)"], data["v(vctl)"]
    rises, buffer, divider = ring_fb_delays(t, ring, data["v(outd)"], data["v(fb)"], vdd)
    delays, frequencies = [], []
    for _, t_from, t_to in windows:
        inside = (rises >= t_from) & (rises <= t_to)
        if np.sum(inside) < 4:
            raise measure.MeasureError(f"{int(np.sum(inside))} outd rises in a held level; at least 4 needed")
        delays.append(float(np.mean(buffer[inside])) + divider)
        crossings = measure.crossings(t, ring, 0.0, "rise")
        crossings = crossings[(crossings >= t_from) & (crossings <= t_to)]
        frequencies.append((len(crossings) - 1) / (crossings[-1] - crossings[0]))
    (v_low, v_high), (d_low, d_high) = levels[:2], delays[:2]
    t_step, t_from, t_to = windows[1]
    lag, periods, instant_periods = ring_lag(t, ring, vctl, t_step, v_low, frequencies[0], v_high, frequencies[1],
                                             t_from, t_to)
    change = 1 / frequencies[1] - 1 / frequencies[0]
    return {"delay_ps": delays[2] * 1e12, "delay_ps_per_v": (d_high - d_low) / (v_high - v_low) * 1e12,
            "lag_ps": lag * 1e12, "settle_cycles": settle_cycles(periods, instant_periods, change),
            "periods_ps": periods * 1e12, "instant_periods_ps": instant_periods * 1e12}


def lock_point(env, folder, behavioural, n, band, v_start):
    """The vctl that gives N*fref in the band, its gain and the ring's state there. Each run holds
    vctl at a centre and 20 mV either side of it (the centre last); the next centre comes from
    the gain between the sides, until the centre is within LOCK_TOLERANCE of the target. The
    first run starts from the kick, later ones from the state that the run before saved."""
    vdd = float(env["SIGNOFF_VDD"])
    target = n * FREF
    runs, state, v = [], None, v_start
    for k in range(LOCK_RUNS):
        levels = [v - GAIN_SPAN, v + GAIN_SPAN, v]
        (f_lo, f_hi, f_centre), state, ring = level_frequencies(env, folder, behavioural, band, levels, n, target,
                                                                state, f"osc_l{k}")
        s = measure.ln_slope(f_lo, v - GAIN_SPAN, f_hi, v + GAIN_SPAN)
        runs.append({"band": band, "vlock": v, "flock": f_centre, "s_lock": s, "kvco": (f_hi - f_lo) / (2 * GAIN_SPAN),
                     "state": state, "ring": ring, "runs": k + 1})
        print(f"loop: band {band} at {v:.4f} V: {f_centre / 1e6:.3f} MHz, s = {s:.4f} /V", flush=True)
        if abs(f_centre / target - 1) < LOCK_TOLERANCE:
            break
        if s == 0:
            raise measure.MeasureError("the oscillator does not tune: d ln f / dvctl = 0")
        v = min(max(v + math.log(target / f_centre) / s, GAIN_SPAN), vdd - GAIN_SPAN)
    best = min(runs, key=lambda run: abs(run["flock"] / target - 1))
    if abs(best["flock"] / target - 1) > 2e-3:
        raise measure.MeasureError(f"no control voltage in band {band} gives {target / 1e6:.0f} MHz "
                                   f"(best {best['flock'] / 1e6:.1f} MHz at {best['vlock']:.3f} V)")
    best["runs"] = len(runs)
    return best


# --- the lock-point table

# Lock points of the loop bench at each corner, generated by scripts/lock_table.py
LOCK_TABLE = ROOT / "benches/lock_points.txt"
LOCK_TABLE_COLUMNS = ["corner", "band", "vctl_v", "kvco_mhz_per_v", "loop_phase_ps"]


def read_lock_table(path):
    """{corner: {band, vctl_v, kvco_mhz_per_v, loop_phase_ps, run}} of the lock-point table; a
    missing file, title, run line or corner row, or a line not of the table's format, raises."""
    path = Path(path)
    if not path.is_file():
        raise measure.MeasureError(f"{path}: no such file")
    lines = path.read_text(errors="replace").splitlines()
    if len(lines) < 3 or not lines[0].startswith("# Lock points") or not lines[1].startswith("# run: "):
        raise measure.MeasureError(f"{path}: not a lock-point table (its title and run lines are missing)")
    run = lines[1][len("# run: "):].strip()
    if not run:
        raise measure.MeasureError(f"{path}: the table names no run")
    if lines[2].split() != LOCK_TABLE_COLUMNS:
        raise measure.MeasureError(f"{path}: no column line '{' '.join(LOCK_TABLE_COLUMNS)}'")
    table = {}
    for number, line in enumerate(lines[3:], start=4):
        words = line.split()
        try:
            if len(words) != len(LOCK_TABLE_COLUMNS):
                raise ValueError
            row = {"band": int(words[1]), **{name: float(word) for name, word in zip(LOCK_TABLE_COLUMNS[2:], words[2:])}}
        except ValueError:
            raise measure.MeasureError(f"{path}:{number}: garbled row {line!r}") from None
        if not (0 <= row["band"] <= 15 and 0 < row["vctl_v"] < 2 and row["kvco_mhz_per_v"] < 0
                and math.isfinite(row["loop_phase_ps"])):
            raise measure.MeasureError(f"{path}:{number}: a value out of range in {line!r}")
        if words[0] in table:
            raise measure.MeasureError(f"{path}:{number}: corner {words[0]} a second time")
        table[words[0]] = {**row, "run": run}
    if not table:
        raise measure.MeasureError(f"{path}: no corner row")
    return table


def lock_table_figures(path, corner, band, vctl, kvco_mhz_per_v):
    """This run's lock point against the table's row of its corner: the vctl difference in mV and
    the Kvco difference in % of the table's, both as magnitudes. A table that is missing or
    garbled, lacks the corner or names another band raises."""
    table = read_lock_table(path)
    if corner not in table:
        raise measure.MeasureError(f"{path}: no row of corner {corner}")
    row = table[corner]
    if row["band"] != band:
        raise measure.MeasureError(f"{path}: band {row['band']} at {corner}, where this run locks in band {band}")
    return {"lock_table_vctl_mv": abs(vctl - row["vctl_v"]) * 1e3,
            "lock_table_kvco_pct": abs(kvco_mhz_per_v / row["kvco_mhz_per_v"] - 1) * 100}


# --- the vctl node

# A charge of the step cycle's size goes into vctl at T_CHARGE: N·Iu for the phase step's width,
# as the PFD's up pulse sinks it. The response is fitted over VCTL_FIT_PERIODS reference periods.
T_CHARGE = 2e-9
VCTL_FIT_PERIODS = 3
VCTL_HOLD = "10meg"
VCTL_FIT_RESIDUAL_PCT = 10.0


def vctl_deck(env, vlock, n, trim, current, width):
    """The filter on vctl with the pump idle at the loop's codes, vctl held at vlock through
    VCTL_HOLD, and current sunk from vctl for width."""
    vdd = float(env["SIGNOFF_VDD"])
    levels = blocks.code_levels(n, trim, pre=0, en=1, inc=0, incb=1, dec=0, decb=1)
    lines = blocks.header(env, "loop bench vctl node") + [f"Vdd vdd 0 {vdd}"] + blocks.code_sources(levels) + [
        *icpscale.bias(value=icpscale.code(env)),
        "xcp inc incb dec decb n0 n1 n2 n3 n4 t0 t1 t2 t3 t4 pre vmid iu vctl vdd vss cp",
        "xlpf vctl vdd vss lpf",
        f"Vhold vhold 0 {vlock:.5f}", f"Rhold vhold vctl {VCTL_HOLD} $ sets the operating point, far slower than the filter",
        f"Iq vctl 0 pulse(0 {current:.6g} {T_CHARGE:.4g} 10p 10p {width - 10e-12:.4g} 1) $ the step cycle's up pulse"]
    tstop = T_CHARGE + VCTL_FIT_PERIODS / FREF
    return "\n".join(lines) + f"""
.ic v(vctl)={vlock:.5f} v(xlpf.nz)={vlock:.5f}
.tran 20p {tstop:.4g}
.control
set wr_singlescale
set wr_vecnames
run
{ngrun.STATS}
wrdata vctl_node.txt v(vctl)
.endc
.end
"""


def vctl_response(t, t_from, charge, r, c1, c2):
    """The filter's response to a charge put on vctl at t_from, as the loop model solves it: a jump
    of charge / c2 that decays with R (C1 in series with C2) to charge / (c1 + c2)."""
    total = c1 + c2
    tau = r * c1 * c2 / total
    return charge / total + charge * (1 / c2 - 1 / total) * np.exp(-(np.asarray(t, float) - t_from) / tau)


def fit_c2(t, v, t_from, charge, r, c1, c2_filter):
    """The capacitance on vctl that fits its response v (from its level before the charge) to a
    charge put on it at t_from, with the filter's R and C1. Returns it and the fit's largest
    residual in % of the first sample."""
    t, v = measure._check(t, v)
    if charge == 0 or not all(x > 0 for x in (r, c1, c2_filter)):
        raise measure.MeasureError("the charge is zero or a filter value is not positive")
    if v[0] == 0 or np.sign(v[0]) != np.sign(charge):
        raise measure.MeasureError("vctl does not move with the charge")
    trials = c2_filter * np.linspace(0.5, 6.0, 1101)
    misses = [np.sqrt(np.mean((vctl_response(t, t_from, charge, r, c1, c) - v) ** 2)) for c in trials]
    best = int(np.argmin(misses))
    if best in (0, len(trials) - 1):
        raise measure.MeasureError(f"no capacitance from {trials[0] * 1e12:.2f} to {trials[-1] * 1e12:.2f} pF "
                                   "fits vctl's response")
    c2 = float(trials[best])
    residual = float(np.max(np.abs(vctl_response(t, t_from, charge, r, c1, c2) - v)) / abs(v[0]) * 100)
    return c2, residual


def vctl_node(env, folder, found, vlock, n, trim, width):
    """The capacitance that vctl carries in the loop, filter and pump together, from vctl's
    response to the step cycle's charge (N·Iu for width) with the pump idle at the loop's codes."""
    current = n * found["iu"]
    ngrun.run(vctl_deck(env, vlock, n, trim, current, width), folder, "vctl_node")
    data = measure.read_wrdata(Path(folder) / "vctl_node.txt")
    t, v = data["time"], data["v(vctl)"]
    v0 = float(np.interp(T_CHARGE, t, v))
    after = t >= T_CHARGE + width + 0.5e-9
    c2, residual = fit_c2(t[after], v[after] - v0, T_CHARGE + width / 2, -current * width,
                          found["r_lpf"], found["c1"], found["c2"])
    if residual > VCTL_FIT_RESIDUAL_PCT:
        raise measure.MeasureError(f"vctl's response misses R + C1 || C2 by {residual:.1f} %")
    return {"c2": c2, "load": c2 - found["c2"], "residual_pct": residual, "jump_mv": float(v[after][0] - v0) * 1e3}


# --- the loop deck

def reference(t_first, tstop, vdd, stop_after=0, step=0.0, step_cycle=0, first_period=None):
    """PWL of the reference: high from t = 0, a falling edge at T_LOAD, then 50 MHz from its
    first rising edge at t_first; from cycle step_cycle on every edge comes `step` earlier
    (a phase step), and after stop_after cycles the reference stops low (when given). A
    first_period stretches the first cycle alone to the divider's first period."""
    points = [(0.0, vdd), (T_LOAD, vdd), (T_LOAD + T_EDGE, 0.0)]
    extra = (first_period - 1 / FREF) if first_period else 0.0
    cycles = int((tstop - t_first - extra) * FREF) + 1
    if stop_after:
        cycles = min(cycles, stop_after)
    half = 0.5 / FREF
    for k in range(cycles):
        edge = t_first + k / FREF + (extra if k >= 1 else 0.0) - (step if step_cycle and k >= step_cycle else 0.0)
        points += [(edge, 0.0), (edge + T_EDGE, vdd), (edge + half, vdd), (edge + half + T_EDGE, 0.0)]
    return "pwl(" + " ".join(f"{t:.6g} {v:.4g}" for t, v in points) + ")"


def logic_nodes():
    """Analog nodes of the logic's ports, named as on the pll instance."""
    nodes = {f"band{k}": f"b{k}" for k in range(4)}
    nodes.update({f"trim{k}": f"t{k}" for k in range(5)})
    nodes.update({f"n{k}": f"n{k}" for k in range(5)})
    nodes.update({name: name for name in ("pre", "en", "rstb", "lock", "ref", "rst_n", "fb", "pherr", "early")})
    nodes.update({"ref_lost": "ref_lost", "vdd": "vddb", "vss": "vss"})
    return nodes


def preset_codes(band, straps):
    """The codes that the deck starts from, by the logic's output names: the preset band, N and
    trim, en high, pre low and the divider in reset."""
    codes = {"en": 1, "pre": 0, "rstb": 0}
    codes.update({f"band{k}": v for k, v in enumerate(bits(band, 4))})
    codes.update({f"n{k}": v for k, v in enumerate(bits(straps["n"], 5))})
    codes.update({f"trim{k}": v for k, v in enumerate(bits(straps["trim"], 5))})
    return codes


def logic_straps(band, n, trim):
    return {"n": n, "band": band, "trim": trim, "mode": CFG_MODE}


def loop_deck(env, behavioural, logic, straps, preset, t_ref, tstop, ref_on=True, ref_stop=0, step=0.0,
              first_period=None, step_cycle=None, stop_on_lock=True, stop_on_fb=None):
    """The whole loop with the logic; logic is the list of d_cosim deck lines. With stop_on_fb
    the run ends at fb's first rise after that time."""
    vdd = float(env["SIGNOFF_VDD"])
    top = (ROOT / "cells/pll.spice").read_text()
    max_step = 1 / preset["flock"] / 50
    step_cycle = STEP_CYCLE if step_cycle is None else step_cycle
    ref = f"Vref refs 0 {reference(t_ref, tstop, vdd, ref_stop, step, step_cycle, first_period) if ref_on else f'pwl(0 {vdd} {T_LOAD:.4g} {vdd} {T_LOAD + T_EDGE:.4g} 0)'}"
    body = [swap(top, behavioural),
            f"Vsup vdd 0 {vdd} $ the IP's supply, whose current is its power",
            f"Vbench vddb 0 {vdd} $ the bench's drivers and the logic's kit buffers",
            ref, "Rref refs refa 50 $ source impedance",
            "xrefbuf refa ref vddb vss refdrv $ real edges, as from the converter's clock tree",
            "Cout clk_out vss 200f $ the converter's clock input",
            f"Vrstn rst_n 0 pwl(0 0 {T_RELEASE:.4g} 0 {T_RELEASE + T_EDGE:.4g} {vdd}) $ the logic's reset, released once the straps are loaded",
            "xpll ref en rstb b0 b1 b2 b3 n0 n1 n2 n3 n4 t0 t1 t2 t3 t4 sc0 sc1 sc2 sc3 pre clk_out fb early pherr vdd vss pll"]
    body += icpscale.ties(icpscale.code(env))
    body += logic
    vlock = preset["vlock"]
    nodes = logic_nodes()
    levels = {nodes[name]: v for name, v in preset_codes(preset["band"], straps).items()}
    codes = " ".join(f"v({node})={vdd * level:.3f}" for node, level in levels.items())
    probes = "v(ref) v(fb) v(xpll.vctl) v(xpll.xlpf.nz) v(xpll.iu) i(vsup) v(lock) v(pherr) v(pre) v(rstb) v(b0) v(b1) v(b2) v(b3) v(ref_lost)"
    # Start a transistor ring and its buffers from their state at the lock point, a stand-in from its kick
    state = preset.get("state") if "ring" not in behavioural else None
    ring_start = "\n".join(state_ic(state, "xpll.")) if state else \
        f".ic v(xpll.o1p)={vdd * 0.9:.3f} v(xpll.o1n)={vdd * 0.4:.3f}"
    if stop_on_fb is not None:
        control = fb_stop_script(stop_on_fb, tstop, vdd)
    elif ref_on and not ref_stop and stop_on_lock:
        control = stop_script(t_ref, tstop, vdd)
    else:
        control = "run"
    return "\n".join(header(env, behavioural) + body) + f"""
* Restore trtol to its default: ngspice lowers it to 1 when XSPICE devices are present, which doubles the steps.
.option xtrtol=7
* Preset vctl and C1 at the lock point and start the ring, from its saved state or with a kick (a symmetric ring may never start in a noiseless run).
* Hold the PFD's reset net low through the operating point: a flop that came out of it set would pump until the first edge of the other input.
.ic v(xpll.vctl)={vlock:.5f} v(xpll.xlpf.nz)={vlock:.5f}
{ring_start}
.ic v(xpll.xpfd.rst)=0
* Start the code pins at their strap values: d_cosim's outputs are 0 until the straps load at T_LOAD, and the bias would not start in time from en = 0.
.ic {codes}
.tran {max_step:.4g} {tstop:.6g}
.control
set wr_singlescale
set wr_vecnames
{control}
{ngrun.STATS}
let steps = length(time)
print steps
wrdata loop.txt {probes}
.endc
.end
"""


def fb_stop_script(t_from, tstop, vdd):
    """Control lines that end the run FB_STOP_AFTER past fb's first rise after t_from (fb must be
    low at t_from), or at tstop without one."""
    return f"""stop when time > {t_from:.6g}
run
delete all
stop when v(fb) > {vdd / 2:.3f}
resume
let tl = time[length(time) - 1]
if tl lt {0.999 * tstop:.6g}
  delete all
  let tnext = tl + {FB_STOP_AFTER:.6g}
  stop when time > $&tnext
  resume
end"""


def stop_script(t_ref, tstop, vdd):
    """Control lines that end the run LOCK_CYCLES + 3 reference cycles after the logic's lock
    first rises, and not before STOP_FLOOR cycles; without a lock the run goes on to tstop.
    The lock is watched from the reference's first edge, when the logic's outputs are known."""
    floor = t_ref + STOP_FLOOR / FREF
    after = (LOCK_CYCLES + 3) / FREF
    return f"""stop when time > {t_ref:.6g}
run
delete all
stop when v(lock) > {vdd / 2:.3f}
resume
let tl = time[length(time) - 1]
if tl lt {0.999 * tstop:.6g}
  delete all
  let tnext = tl + {after:.6g}
  if tnext lt {floor:.6g}
    let tnext = {floor:.6g}
  end
  stop when time > $&tnext
  resume
end"""


# --- judgements

def logic_lock_cycles(t, lock, ref_edges, level):
    """Whole reference cycles, counted back from the last reference edge, through which the
    logic's lock stayed above level; a low sample after the last edge gives 0."""
    t, lock = measure._check(t, lock)
    ref_edges = np.asarray(ref_edges, float)
    if len(ref_edges) < 2:
        raise measure.MeasureError(f"{len(ref_edges)} reference edges; at least 2 needed")
    low = t[lock <= level]
    if len(low) == 0:
        return len(ref_edges) - 1
    last_low = low[-1]
    return int(np.sum(ref_edges[:-1] > last_low)) if last_low < ref_edges[-1] else 0


def lock_rise(t, lock, level):
    """Time at which the logic's lock rose for the last time and stayed high (nan if it ends low)."""
    t, lock = measure._check(t, lock)
    if lock[-1] <= level:
        return math.nan
    rises = measure.crossings(t, lock, level, "rise")
    return float(rises[-1]) if len(rises) else float(t[0])


def step_error_pct(transistor, model, step):
    """Largest |model - transistor| phase error over the transistor run's reference cycles, in
    percent of the initial step; both trajectories start at the same reference cycle."""
    transistor, model = np.asarray(transistor, float), np.asarray(model, float)
    if step == 0 or not math.isfinite(step):
        raise measure.MeasureError("the phase step is zero or not finite")
    if len(transistor) < 2:
        raise measure.MeasureError("fewer than two transistor cycles")
    if len(model) < len(transistor):
        raise measure.MeasureError(f"the model covers {len(model)} cycles of the transistors' {len(transistor)}")
    difference = model[:len(transistor)] - transistor
    if not np.all(np.isfinite(difference)):
        raise measure.MeasureError("a cycle without a phase error (a slip or a lost edge) in one of the runs")
    return float(100 * np.max(np.abs(difference)) / abs(step))


def read_model_out(path):
    """The model's per-cycle file: t_ref_s phase_error_s vctl band trim lock pre (phase_error_s is
    nan in a cycle without a near fb edge)."""
    path = Path(path)
    if not path.is_file():
        raise measure.MeasureError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        line = line.split("#")[0].strip()
        if not line:
            continue
        words = line.split()
        if len(words) != 7:
            raise measure.MeasureError(f"{path}:{number}: {len(words)} columns where 7 are expected")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise measure.MeasureError(f"{path}:{number}: a value that is not a number") from None
    if len(rows) < 2:
        raise measure.MeasureError(f"{path}: fewer than two cycles")
    data = np.array(rows)
    if not np.all(np.isfinite(np.delete(data, 1, axis=1))) or np.any(np.diff(data[:, 0]) <= 0):
        raise measure.MeasureError(f"{path}: a value that is not finite, or reference times out of order")
    names = ["t_ref_s", "phase_error_s", "vctl", "band", "trim", "lock", "pre"]
    return {name: data[:, k] for k, name in enumerate(names)}


def model_step_cycles(model, phase0):
    """The model's phase errors from its step cycle on: the reference edge at MODEL_STEP_EDGE,
    whose phase error must be the preset phase0."""
    at = int(np.argmin(np.abs(model["t_ref_s"] - MODEL_STEP_EDGE)))
    if abs(model["t_ref_s"][at] - MODEL_STEP_EDGE) > 0.25 / FREF:
        raise measure.MeasureError(f"the model has no reference edge near {MODEL_STEP_EDGE * 1e9:.1f} ns")
    if not abs(model["phase_error_s"][at] - phase0) < 20e-12:
        raise measure.MeasureError(f"the model's step cycle reads {model['phase_error_s'][at] * 1e12:.1f} ps, "
                                   f"not the preset {phase0 * 1e12:.1f} ps")
    return model["t_ref_s"][at:], model["phase_error_s"][at:]


def settle_time(ref_edges, fb_edges):
    """End of the first 10-cycle window from which every later window passes the lock test."""
    settled = math.nan
    for k in range(len(ref_edges), 10, -1):
        if not measure.lock_state(ref_edges[:k], fb_edges[fb_edges < ref_edges[k - 1] + 0.5 / FREF], 1 / FREF)[0]:
            break
        settled = ref_edges[k - 1]
    return settled


def code_value(data, prefix, width, at, vdd):
    """A code read from its analog nodes at the sample indices `at` (one value a sample)."""
    value = np.zeros(len(at), int)
    for k in range(width):
        value += (data[f"v({prefix}{k})"][at] > vdd / 2).astype(int) << k
    return value


# --- the two runs

def stand_ins(found, preset, n):
    """Behavioural ring, buffers and divider fitted at this corner: the ring, as its phase alone
    (the divider stand-in counts it, and no cell reads the ring's outputs), to the lock point
    measured on transistors (f = N * fref at vlock, its gain s there) and to the band table's
    step between its fastest band and the held one at vlock (band 1 where band 0 is held); the
    divider to N. A dead table point beside vlock in either band, or a band 0 no faster than
    the other, raises."""
    band, vlock = preset["band"], preset["vlock"]
    other = band if band > 0 else 1
    f_fast = blocks.table_frequency(found["grid"], found["table"][0], vlock)
    f_other = blocks.table_frequency(found["grid"], found["table"][other], vlock)
    if f_fast <= 0 or f_other <= 0:
        raise measure.MeasureError(f"the band table has a dead point beside vctl = {vlock:.4f} V in band "
                                   f"{0 if f_fast <= 0 else other}: no band step for the ring stand-in")
    if f_fast <= f_other:
        raise measure.MeasureError(f"band 0 ({f_fast / 1e6:.1f} MHz) is no faster than band {other} "
                                   f"({f_other / 1e6:.1f} MHz) at vctl = {vlock:.4f} V")
    kc = (f_fast / f_other - 1) / other
    f0 = preset["flock"] * (1 + kc * band)
    ring = f"f0={f0:.6g} kc={kc:.6g} s={preset['s_lock']:.6g} vm={vlock:.6g} wave=0"
    return {"ring": ring, "buf": "", "div": f"n={n}"}


def start_runs(env, folder, behavioural, logic, straps, preset, tag):
    """The first feedback edge with no reference (the reference's first rising edge goes there)
    and the divider's first period with the reference on from it."""
    vdd = float(env["SIGNOFF_VDD"])

    # Find the first feedback edge with no rising reference edge
    print(f"loop: first feedback edge ({tag})", flush=True)
    pre_stop = T_RELEASE + 0.75 / FREF
    ngrun.run(loop_deck(env, behavioural, logic, straps, preset, 0, pre_stop, ref_on=False, stop_on_fb=T_RELEASE),
              folder, f"{tag}_pre")
    pre = measure.read_wrdata(folder / "loop.txt")
    fb_edges = measure.crossings(pre["time"], pre["v(fb)"], vdd / 2, "rise")
    # Take the first edge after the release: the divider's output rises about 1 ns after it
    # leaves reset, and the PFD acts on that edge (failure note LB-18).
    fb_edges = fb_edges[fb_edges > T_RELEASE]
    if len(fb_edges) == 0:
        raise measure.MeasureError("no feedback edge before the reference starts: the ring, divider or logic did not run")
    t_ref = fb_edges[0]

    # Find the divider's first period with the reference on from that edge
    # The first period after the divider's reset may hold N + 1 ring cycles, so the reference's
    # first cycle is stretched to it: otherwise the loop would start a ring period out of phase.
    # Without the reference the PFD's dn would stay high after fb's first edge and move vctl.
    print(f"loop: first feedback period ({tag})", flush=True)
    ngrun.run(loop_deck(env, behavioural, logic, straps, preset, t_ref, t_ref + 1.2 / FREF,
                        stop_on_fb=t_ref + 0.75 / FREF), folder, f"{tag}_first")
    first = measure.read_wrdata(folder / "loop.txt")
    fb_edges = measure.crossings(first["time"], first["v(fb)"], vdd / 2, "rise")
    fb_edges = fb_edges[fb_edges > t_ref + 0.75 / FREF]
    if len(fb_edges) == 0:
        raise measure.MeasureError("no second feedback edge from 0.75 to 1.2 reference periods after the first")
    first_period = fb_edges[0] - t_ref
    if abs(first_period * FREF - 1) > 0.15:
        raise measure.MeasureError(f"the divider's first period is {first_period * 1e9:.2f} ns, not within 15 % of the reference's")

    # Move the reference's schedule earlier by its driver's delay, so that ref's first edge meets fb's
    ref_edges = measure.crossings(first["time"], first["v(ref)"], vdd / 2, "rise")
    if len(ref_edges) == 0 or not 0 <= ref_edges[0] - t_ref < 1e-9:
        raise measure.MeasureError("no reference edge within 1 ns of its schedule in the first-period run")
    return t_ref - (ref_edges[0] - t_ref), first_period


def run_loop(deck, folder, name, vdd):
    """Run a loop deck: its time, waveforms, reference and fb rising edges, step count and run time."""
    t_run = time.time()
    log = ngrun.run(deck, folder, name)
    t_run = time.time() - t_run
    steps = ngrun.measures(log, ["steps"])["steps"]
    data = measure.read_wrdata(folder / "loop.txt")
    t = data["time"]
    return (t, data, measure.crossings(t, data["v(ref)"], vdd / 2, "rise"),
            measure.crossings(t, data["v(fb)"], vdd / 2, "rise"), steps, t_run)


def settling_run(env, folder, behavioural, logic, straps, preset, files, ring_scale, args):
    """The loop from preset codes and voltages with the logic, a phase step at STEP_CYCLE, until
    the logic's lock has held; then the loop model from the state at the step. Returns the
    figures, by name."""
    vdd = float(env["SIGNOFF_VDD"])
    t_ref, first_period = start_runs(env, folder, behavioural, logic, straps, preset, "settle")
    print(f"loop: settling run with the logic, {args.tstop * 1e6:.2f} us, "
          f"{args.step * 1e9:.2f} ns step at cycle {STEP_CYCLE}", flush=True)
    t, data, ref_edges, fb_edges, steps, t_run = run_loop(
        loop_deck(env, behavioural, logic, straps, preset, t_ref, args.tstop, ref_stop=args.ref_stop,
                  step=0.0 if args.ref_stop else args.step, first_period=first_period), folder, "settle", vdd)
    if args.ref_stop:
        return {"ref_loss": (t, data, ref_edges, fb_edges)}
    errors = measure.phase_errors(ref_edges, fb_edges, 1 / FREF)
    analog_locked, details = measure.lock_state(ref_edges, fb_edges, 1 / FREF)
    lock_cycles = logic_lock_cycles(t, data["v(lock)"], ref_edges, vdd / 2)
    rise = lock_rise(t, data["v(lock)"], vdd / 2)

    # Check the preset held (DR-7): pre low, band at its preset after the strap load
    after = t > ref_edges[0]
    pre_rose = bool(np.any(data["v(pre)"][after] > vdd / 2))
    bands = code_value(data, "b", 4, np.nonzero(after)[0], vdd)
    band_held = bool(np.all(bands == preset["band"]))
    pherr_at = np.interp(ref_edges + 0.5 / FREF, t, data["v(pherr)"])
    pherr_last = int(np.nonzero(pherr_at > vdd / 2)[0][-1]) if np.any(pherr_at > vdd / 2) else -1

    # Average the supply power over the last 10 reference cycles
    window = (t >= ref_edges[-11]) & (t <= ref_edges[-1])
    tw, iw = t[window], data["i(vsup)"][window]
    power = -vdd * np.trapezoid(iw, tw) / (tw[-1] - tw[0])

    # Write the trajectory
    vctl_at = np.interp(ref_edges, t, data["v(xpll.vctl)"])
    iu_at = np.interp(ref_edges, t, data["v(xpll.iu)"])
    lock_at = np.interp(ref_edges, t, data["v(lock)"]) > vdd / 2
    with open(folder / "phase_error.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["cycle", "t_ref_ns", "phase_error_ps", "vctl_v", "lock", "pherr"])
        for k, (edge, error, v) in enumerate(zip(ref_edges, errors, vctl_at)):
            writer.writerow([k, f"{edge * 1e9:.4f}", "" if math.isnan(error) else f"{error * 1e12:.2f}", f"{v:.5f}",
                             int(lock_at[k]), int(pherr_at[k] > vdd / 2)])
    if not abs(errors[STEP_CYCLE] - errors[STEP_CYCLE - 1] - args.step) < 0.1e-9:
        raise measure.MeasureError(f"the settling run's step cycle does not rise by the preset {args.step * 1e9:.2f} ns")

    # Compare with the loop model from the state at the step
    print("loop: loop model from the state at the step", flush=True)
    vc1_at = np.interp(ref_edges, t, data["v(xpll.xlpf.nz)"])
    step_pct, model_figures = model_comparison(folder, files, ring_scale, preset, straps, errors[STEP_CYCLE:],
                                               ref_edges[STEP_CYCLE:], vctl_at[STEP_CYCLE], vc1_at[STEP_CYCLE])
    settled = settle_time(ref_edges, fb_edges)
    return {"first_fb_period_ns": first_period * 1e9, "phase_error_start_ps": errors[0] * 1e12,
            "phase_error_step_ps": errors[STEP_CYCLE] * 1e12, "vctl_step_v": vctl_at[STEP_CYCLE],
            "vc1_step_v": vc1_at[STEP_CYCLE], "iu_start_v": iu_at[0], "iu_step_v": iu_at[STEP_CYCLE],
            "iu_end_v": iu_at[-1], "phase_error_ps": details["final_s"] * 1e12,
            "phase_drift_ps": details["drift_s"] * 1e12, "fb_count": details["fb_count"],
            "ref_count": details["ref_count"], "settled_us": settled * 1e6, "pherr_last_cycle": pherr_last,
            "pre_rose": int(pre_rose), "band_held": int(band_held), "logic_lock_cycles": lock_cycles,
            "lock_rise_us": rise * 1e6 if math.isfinite(rise) else -1, "analog_locked": int(analog_locked),
            "steps": steps, "power_mw": power * 1e3, "model_lock_us": model_figures["lock_us"],
            "step_error_pct": step_pct, "run_s": t_run,
            "locked": int(analog_locked and lock_cycles >= LOCK_CYCLES)}


def transistor_cycles(env, folder, logic, straps, preset, step):
    """Ten reference cycles on transistors alone, started in lock (codes, vctl and C1 at the
    lock point, the reference's first edge on fb's), with a phase step at CYCLES_STEP: the count
    over the ten cycles and the share of the step corrected by their end. Returns the figures."""
    vdd = float(env["SIGNOFF_VDD"])
    t_ref, first_period = start_runs(env, folder, set(), logic, straps, preset, "cycles")
    tstop = t_ref + first_period + (CYCLES - 1) / FREF + 0.3 / FREF
    print(f"loop: {CYCLES} reference cycles on transistors, {step * 1e9:.2f} ns step at cycle {CYCLES_STEP}", flush=True)
    t, data, ref_edges, fb_edges, steps, t_run = run_loop(
        loop_deck(env, set(), logic, straps, preset, t_ref, tstop, step=step, first_period=first_period,
                  step_cycle=CYCLES_STEP, stop_on_lock=False), folder, "cycles", vdd)
    figures = cycle_figures(ref_edges, fb_edges, step)

    # Average the supply power over the ten cycles
    window = (t >= ref_edges[0]) & (t <= ref_edges[CYCLES])
    tw, iw = t[window], data["i(vsup)"][window]
    figures["power_mw"] = -vdd * np.trapezoid(iw, tw) / (tw[-1] - tw[0]) * 1e3
    vctl_at = np.interp(ref_edges[:CYCLES + 1], t, data["v(xpll.vctl)"])
    vc1_at = np.interp(ref_edges[:CYCLES + 1], t, data["v(xpll.xlpf.nz)"])
    figures.update({"vctl_start_v": vctl_at[0], "vctl_end_v": vctl_at[-1], "steps": steps, "run_s": t_run,
                    "first_fb_period_ns": first_period * 1e9})
    state = {"errors": figures["errors"][CYCLES_STEP:], "ref_edges": ref_edges[CYCLES_STEP:CYCLES + 1],
             "vctl0": vctl_at[CYCLES_STEP], "vc1_0": vc1_at[CYCLES_STEP]}
    with open(folder / "cycles.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["cycle", "t_ref_ns", "phase_error_ps", "vctl_v"])
        for k, (edge, error, v) in enumerate(zip(ref_edges, figures.pop("errors"), vctl_at)):
            writer.writerow([k, f"{edge * 1e9:.4f}", "" if math.isnan(error) else f"{error * 1e12:.2f}", f"{v:.5f}"])
    return figures, state


def cycle_figures(ref_edges, fb_edges, step):
    """The ten-cycle run's judgement: one fb edge for each of the CYCLES reference cycles from
    the first reference edge, a phase error within 0.5 ns before the step, the step seen at
    CYCLES_STEP, and the share of it corrected by the last cycle, positive when the loop moves
    fb toward the reference."""
    ref_edges, fb_edges = np.asarray(ref_edges, float), np.asarray(fb_edges, float)
    if len(ref_edges) < CYCLES + 1:
        raise measure.MeasureError(f"{len(ref_edges)} reference edges in the ten-cycle run; {CYCLES + 1} needed")
    if step == 0 or not math.isfinite(step):
        raise measure.MeasureError("the phase step is zero or not finite")
    edges = ref_edges[:CYCLES + 1]
    half = 0.5 / FREF
    ref_count = int(np.sum((ref_edges >= edges[0] - half) & (ref_edges < edges[-1] - half)))
    fb_count = int(np.sum((fb_edges >= edges[0] - half) & (fb_edges < edges[-1] - half)))
    errors = measure.phase_errors(edges, fb_edges, 1 / FREF)
    if not np.all(np.isfinite(errors)):
        raise measure.MeasureError("a reference edge without a feedback edge within half a period in the ten-cycle run")
    rise = errors[CYCLES_STEP] - errors[CYCLES_STEP - 1]
    if not abs(rise - step) < 0.1e-9:
        raise measure.MeasureError(f"the ten-cycle run's step cycle rises by {rise * 1e9:.3f} ns, not the preset {step * 1e9:.2f} ns")
    correction = 100 * (errors[CYCLES_STEP] - errors[CYCLES]) / step
    in_lock = bool(np.all(np.abs(errors[:CYCLES_STEP]) < 0.5e-9))
    return {"ref_count": ref_count, "fb_count": fb_count, "phase_error_start_ps": errors[0] * 1e12,
            "phase_error_step_ps": errors[CYCLES_STEP] * 1e12, "phase_error_end_ps": errors[CYCLES] * 1e12,
            "correction_pct": correction, "started_in_lock": int(in_lock),
            "locked": int(ref_count == fb_count == CYCLES and in_lock and correction > 0), "errors": errors}


# --- main

class Stages:
    """Wall and simulator CPU seconds of each stage since the one before; the CPU time is that of
    the finished child processes (ngspice, vvp, iverilog)."""

    def __init__(self):
        self.wall, self.cpu, self.parts = time.time(), self._cpu(), []

    @staticmethod
    def _cpu():
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        return usage.ru_utime + usage.ru_stime

    def done(self, name):
        wall, cpu = time.time(), self._cpu()
        self.parts.append((name, wall - self.wall, cpu - self.cpu))
        print(f"loop: {name}: {wall - self.wall:.0f} s, {cpu - self.cpu:.0f} s of simulator CPU", flush=True)
        self.wall, self.cpu = wall, cpu

    def report(self):
        for name, wall, cpu in self.parts:
            key = name.replace(" stage", "").replace(" ", "_")
            print(f"{key}_s = {wall:.0f}")
            print(f"{key}_cpu_s = {cpu:.0f}")


def main():
    parser = argparse.ArgumentParser(description="Loop bench")
    parser.add_argument("--whole", action="store_true",
                        help="design only: one run of the whole transistor loop in place of the two-run form")
    parser.add_argument("--behavioural", default="", help="design only, with --whole: cells to swap for behavioural stand-ins")
    parser.add_argument("--n", type=int, default=13)
    parser.add_argument("--tstop", type=float, default=1.8e-6)
    parser.add_argument("--trim", type=int, default=16)
    parser.add_argument("--step", type=float, default=PHASE_STEP, help="phase step of the reference, s")
    parser.add_argument("--ref-stop", type=int, default=0,
                        help="design only, with --whole: stop the reference after this many cycles (watchdog run)")
    args = parser.parse_args()
    behavioural = {name for name in args.behavioural.split(",") if name}
    if behavioural - set(BLOCKS):
        raise SystemExit(f"unknown cells: {behavioural - set(BLOCKS)}")
    if (behavioural or args.ref_stop) and not args.whole:
        raise SystemExit("--behavioural and --ref-stop go with --whole")
    start = time.time()
    stages = Stages()
    env = ngrun.signoff_env()
    folder = Path(env["SIGNOFF_DIR"])

    # Measure every block at this corner, as the model bench does
    print("loop: block measurements (model bench)", flush=True)
    found = blocks.measure_blocks(env, folder, log=lambda text: print(text, flush=True))
    found["corner"] = env["SIGNOFF_CORNER"]
    files = model.write_model_files(found, folder)
    point = found["points"][args.n]
    stages.done("blocks")

    # Refine the lock point on transistors in the band that the search would choose
    print(f"loop: lock point in band {point['band']} from {point['vctl']:.4f} V", flush=True)
    preset = lock_point(env, folder, behavioural, args.n, point["band"], point["vctl"])
    write_ring_step(folder / "ring_step.csv", preset["ring"])
    stages.done("oscillator")

    # Measure the capacitance on vctl with the pump on it, for the model's C2
    # The pump's idle input adds about a third to the filter's C2, so the model without it
    # takes back the step cycle's charge faster than the loop (failure note LB-21).
    node = vctl_node(env, folder, found, preset["vlock"], args.n, args.trim, args.step)
    files = model.write_model_files({**found, "c2": node["c2"]}, ensure(folder / "vctl_loaded"))
    stages.done("vctl")

    # Fit the model's ring to the held point: the ramp table is good to about 0.5 %, and an
    # offset at the preset would act as a frequency step on top of the phase step.
    ring_scale = preset["flock"] / blocks.table_frequency(found["grid"], found["table"][preset["band"]], preset["vlock"])

    # Build the logic for co-simulation
    so_path = cosim.build(folder)
    straps = logic_straps(preset["band"], args.n, args.trim)
    logic = cosim.lines(so_path, logic_nodes(), straps, vdd=float(env["SIGNOFF_VDD"]), netlist=env["SIGNOFF_NETLIST"],
                        hold=preset_codes(preset["band"], straps), hold_until=T_RELEASE)

    print(f"band = {preset['band']}")
    print(f"vctl_table_v = {point['vctl']:.4f}")
    print(f"vctl_lock_v = {preset['vlock']:.4f}")
    print(f"f_lock_mhz = {preset['flock'] / 1e6:.2f}")
    print(f"s_lock_per_v = {preset['s_lock']:.4f}")
    print(f"kvco_mhz_per_v = {preset['kvco'] / 1e6:.2f}")
    print(f"n_div = {args.n}")
    print(f"trim = {args.trim}")

    # Compare the lock point with the lock-point table
    try:
        table = lock_table_figures(LOCK_TABLE, env["SIGNOFF_CORNER"], preset["band"], preset["vlock"],
                                   preset["kvco"] / 1e6)
        print(f"lock_table_vctl_mv = {table['lock_table_vctl_mv']:.2f}")
        print(f"lock_table_kvco_pct = {table['lock_table_kvco_pct']:.2f}")
    except measure.MeasureError as error:
        print(f"lock_table_vctl_mv: no value ({error})")
        print(f"lock_table_kvco_pct: no value ({error})")
    print(f"loop: lock point in {preset['runs']} oscillator runs", flush=True)
    print(f"model_ring_scale = {ring_scale:.5f}")
    print(f"ring_fb_delay_ps = {preset['ring']['delay_ps']:.2f}")
    print(f"ring_fb_delay_ps_per_v = {preset['ring']['delay_ps_per_v']:.1f}")
    print(f"ring_freq_lag_ps = {preset['ring']['lag_ps']:.1f}")
    print(f"ring_settle_cycles = {preset['ring']['settle_cycles']}")
    print(f"vctl_c2_pf = {node['c2'] * 1e12:.4f}")
    print(f"vctl_load_pf = {node['load'] * 1e12:.4f}")
    print(f"vctl_fit_residual_pct = {node['residual_pct']:.2f}")
    print(f"vctl_jump_mv = {node['jump_mv']:.3f}")

    if args.whole:
        # Run the whole loop on transistors (or with the named stand-ins) in one run
        settle = settling_run(env, folder, behavioural, logic, straps, preset, files, ring_scale, args)
        if args.ref_stop:
            return ref_loss_report(*settle["ref_loss"], args, float(env["SIGNOFF_VDD"]), start)
        print("form = whole: one run of the loop on transistors")
        print_figures("", settle)
        ngrun.print_tally()
        print(f"runtime_s = {time.time() - start:.0f}")
        return 0

    # Settle on behavioural ring, buffers and divider fitted at this corner, with the logic
    stand = stand_ins(found, preset, args.n)
    print(f"stand_in_ring = {stand['ring']}")
    stages.done("logic build")
    settle = settling_run(env, folder, stand, logic, straps, preset, files, ring_scale, args)
    stages.done("settle stage")

    # Run ten reference cycles on transistors alone, started in lock
    cycles, state = transistor_cycles(env, folder, logic, straps, preset, args.step)

    # Compare the loop model with the ten cycles from their state at the step
    print("loop: loop model from the ten-cycle run's state at its step", flush=True)
    cycles["step_error_pct"], _ = model_comparison(folder, files, ring_scale, preset, straps, tag="cycles", **state)
    stages.done("cycles stage")

    print("form = two runs: settling run (ring, buffers and divider behavioural, fitted at this corner) "
          "and ten reference cycles on transistors alone")
    # The settling run's supply power is not the IP's: its ring, buffers and divider are stand-ins
    settle.pop("power_mw")
    print_figures("settle_", settle)
    print_figures("cycles_", cycles)
    print(f"step_error_pct = {cycles['step_error_pct']:.2f}")
    print(f"power_mw = {cycles['power_mw']:.3f}")
    print(f"locked = {int(settle['locked'] and cycles['locked'])}")
    print(f"oscillator_runs = {preset['runs']}")
    stages.report()
    ngrun.print_tally()
    print(f"runtime_s = {time.time() - start:.0f}")
    return 0


def ensure(folder):
    Path(folder).mkdir(parents=True, exist_ok=True)
    return Path(folder)


def write_ring_step(path, ring):
    """The ring's periods after the held runs' step from the low level to the high one."""
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["cycle", "period_ps", "instant_period_ps"])
        for k, (period, instant) in enumerate(zip(ring["periods_ps"], ring["instant_periods_ps"])):
            writer.writerow([k, f"{period:.2f}", f"{instant:.2f}"])


def print_figures(prefix, figures):
    """One line a figure, named with the run's prefix."""
    for name, value in figures.items():
        if not math.isfinite(float(value)):
            print(f"{prefix}{name}: no value")
        elif name in INTEGERS:
            print(f"{prefix}{name} = {int(value)}")
        else:
            print(f"{prefix}{name} = {float(value):.6g}")


# Figures printed as integers
INTEGERS = {"fb_count", "ref_count", "pherr_last_cycle", "pre_rose", "band_held", "logic_lock_cycles",
            "analog_locked", "steps", "locked", "started_in_lock"}


def model_comparison(folder, files, ring_scale, preset, straps, errors, ref_edges, vctl0, vc1_0, tag="step"):
    """Run the loop model from the transistor loop's state at the phase step (errors and
    ref_edges from the step cycle on, vctl and C1's plate at the step); write both trajectories
    and return step_error_pct over the transistor run's cycles."""
    params, bands = files
    compiled = loop_model.compile(folder)
    tstop = MODEL_STEP_EDGE + (ref_edges[-1] - ref_edges[0]) + 3 / FREF
    result = loop_model.run(compiled, folder, params, bands, name=f"model_{tag}", n=straps["n"], cfg_mode=CFG_MODE,
                            cfg_band=preset["band"], cfg_trim=straps["trim"], vctl0=f"{vctl0:.6f}", vc1_0=f"{vc1_0:.6f}",
                            phase0=f"{errors[0]:.6e}", tstop=f"{tstop:.6e}", ring_scale=f"{ring_scale:.6f}")
    if result["failures"]:
        raise measure.MeasureError(f"{result['failures']:.0f} model assertions failed in the step run")
    t_model, model = model_step_cycles(read_model_out(result["out"]), errors[0])

    # Compare every cycle but the last, whose fb edge may fall after the run's end
    transistor = errors[:-1]
    pct = step_error_pct(transistor, model, errors[0])
    with open(folder / f"{tag}_response.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["cycle", "t_ref_ns", "transistor_ps", "model_ps", "difference_ps"])
        for k, (edge, a, b) in enumerate(zip(ref_edges, transistor, model)):
            writer.writerow([k, f"{edge * 1e9:.4f}", f"{a * 1e12:.2f}", f"{b * 1e12:.2f}", f"{(b - a) * 1e12:.2f}"])
    return pct, result


def ref_loss_report(t, data, ref_edges, fb_edges, args, vdd, start):
    """Reference-loss run: does the watchdog clear lock and force pre, and does fb run on?"""
    last_ref = ref_edges[-1]
    tail = fb_edges[fb_edges > t[-1] - 300e-9]
    if len(tail) < 3:
        raise measure.MeasureError("fb stopped after the reference was lost: the ring or divider died")
    f_fb = (len(tail) - 1) / (tail[-1] - tail[0])
    after = fb_edges[fb_edges > last_ref]
    lock_fall = measure.crossings(t, data["v(lock)"], vdd / 2, "fall")
    pre_rise = measure.crossings(t, data["v(pre)"], vdd / 2, "rise")
    lost_rise = measure.crossings(t, data["v(ref_lost)"], vdd / 2, "rise")
    lock_fall, pre_rise = lock_fall[lock_fall > last_ref], pre_rise[pre_rise > last_ref]
    lost_rise = lost_rise[lost_rise > last_ref]
    vctl = data["v(xpll.vctl)"]
    print(f"ref_edges = {len(ref_edges)}")
    print(f"ref_lost_after_ns = {last_ref * 1e9:.1f}")
    print(f"lock_before_loss = {int(np.interp(last_ref, t, data['v(lock)']) > vdd / 2)}")
    print(f"fb_edges_after_loss = {len(after)}")
    print(f"fb_edges_to_lock_clear = {int(np.sum(after < lock_fall[0])) if len(lock_fall) else -1}")
    print(f"fb_edges_to_pre = {int(np.sum(after < pre_rise[0])) if len(pre_rise) else -1}")
    print(f"fb_edges_to_ref_lost = {int(np.sum(after < lost_rise[0])) if len(lost_rise) else -1}")
    print(f"lock_end = {int(data['v(lock)'][-1] > vdd / 2)}")
    print(f"pre_end = {int(data['v(pre)'][-1] > vdd / 2)}")
    print(f"fb_mhz_end = {f_fb / 1e6:.2f}")
    print(f"ring_mhz_end = {f_fb * args.n / 1e6:.1f}")
    print(f"vctl_end_v = {vctl[-1]:.4f}")
    print(f"vctl_max_v = {vctl.max():.4f}")
    print(f"runtime_s = {time.time() - start:.0f}")
    return 0


# The loop model places its phase step on this reference edge.
MODEL_STEP_EDGE = 5e-9 + 9 / FREF

# Step the reference 0.5 ns ahead of fb: the phase flag rises at 644 ps (ff) to 1041 ps (ss),
# and the lock windows must count through the step.
PHASE_STEP = 0.5e-9

# Apply the step at this reference cycle of the settling run, as the specification places it.
# The loop starts in phase at its lock point (failure notes LB-7, LB-8 and LB-15).
STEP_CYCLE = 25

# The start runs end this long after the fb rise they look for.
FB_STOP_AFTER = 50e-12

# The ten-cycle run on transistors: its length in reference cycles and its step cycle
CYCLES = 10
CYCLES_STEP = 2

if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngrun.SimulationError, measure.MeasureError, cosim.CosimError, loop_model.ModelError,
            model.ModelError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
