#!/usr/bin/env python3
"""Pump bench."""
import argparse
import csv
import math
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import blocks  # noqa: E402
import cosim  # noqa: E402
import loop  # noqa: E402
import icpscale  # noqa: E402
import measure  # noqa: E402
import ngrun  # noqa: E402

ROOT = ngrun.ROOT
FREF = 50e6
PERIOD = 1 / FREF
N_DIV = 13
TRIM_START = 16
WINDOW = 16

# Lock points of the loop bench (band, vctl, Kvco and settled phase at trim 16), a generated table
LOCK_TABLE = loop.LOCK_TABLE

# The whole search measures the ring around the table's vctl and fails if the lock point lies far off.
VCTL_SPAN = 0.02
VCTL_WINDOW = (0.40, 0.85)

# Output stage of the divider, taken device by device from the div cell of the netlist.
FB_STAGE = ("XPS2", "XNS2", "XPO1", "XNO1", "XPO2", "XNO2")

# Run plan of the whole search in reference cycles, a bound: the logic's lock, then 16 spans of
# 33 cycles, against the 289 cycles the trim takes from lock in the logic bench. The run ends AFTER_CYCLES after cal done or trim fail, with
# settling and the window at the final code.
DECISIONS = 16
LOCK_CYCLES = 136
DECISION_CYCLES = 33
SETTLE_CYCLES = 8
AFTER_CYCLES = SETTLE_CYCLES + WINDOW + 4
CHECK_CYCLES = 4
STEP = 200e-12

# Logic start: the reference falls at T_LOAD (straps load under reset), rst_n rises at T_RELEASE.
T_LOAD = 0.1e-9
T_RELEASE = 1.0e-9
T_EDGE = 100e-12


class BenchError(Exception):
    """A run whose figures are void."""


# ---- lock points

def read_lock_points(path, corner):
    """The row of one corner in the loop bench's lock-point table: band, vlock (V), kvco (Hz/V),
    loop_phase (s) and the run that made the table. A missing file or corner, or a line that is
    not of the table's format, raises."""
    try:
        rows = loop.read_lock_table(path)
    except measure.MeasureError as error:
        raise BenchError(str(error)) from None
    if corner not in rows:
        raise BenchError(f"{path}: no row for corner {corner}")
    row = rows[corner]
    return {"band": row["band"], "vlock": row["vctl_v"], "kvco": row["kvco_mhz_per_v"] * 1e6,
            "loop_phase": row["loop_phase_ps"] * 1e-12, "run": row["run"]}


# ---- measurements

def read_run(path, names):
    """The run's wrdata file, refusing a missing vector."""
    data = measure.read_wrdata(path)
    missing = [name for name in names if name not in data]
    if missing:
        raise measure.MeasureError(f"{path}: no vector {', '.join(missing)}")
    return data


def codes_at(t, bits, edges, level):
    """The binary code on the bit waveforms (LSB first) at each edge time."""
    if len(edges) == 0:
        raise measure.MeasureError("no edges to sample the code at")
    codes = np.zeros(len(edges), dtype=int)
    for weight, wave in enumerate(bits):
        codes += (np.interp(edges, t, wave) > level).astype(int) << weight
    return codes


def first_high(t, wave, edges, level):
    """Index of the first edge at which wave is above level, or None."""
    if len(edges) == 0:
        raise measure.MeasureError("no edges to sample the signal at")
    high = np.nonzero(np.interp(edges, t, wave) > level)[0]
    return int(high[0]) if len(high) else None


def quiet_window(codes, first, cycles=WINDOW):
    """The last run of `cycles` samples at one code that starts at or after index `first`:
    returns the index of its first sample."""
    codes = np.asarray(codes, dtype=int)
    for stop in range(len(codes), first + cycles - 1, -1):
        if np.all(codes[stop - cycles:stop] == codes[stop - 1]):
            return stop - cycles
    raise measure.MeasureError(f"no {cycles} cycles at one code after cycle {first}")


def step_errors(codes, errors, last=WINDOW):
    """For each stretch at one code: (code, mean phase error over its last `last` cycles, count)."""
    codes, errors = np.asarray(codes, dtype=int), np.asarray(errors, float)
    bounds = list(np.nonzero(np.diff(codes))[0] + 1) + [len(codes)]
    out, begin = [], 0
    for stop in bounds:
        tail = errors[max(begin, stop - last):stop]
        tail = tail[np.isfinite(tail)]
        out.append((int(codes[begin]), float(np.mean(tail)) if len(tail) else math.nan, len(tail)))
        begin = stop
    return out


def mean_phase_error(ref_edges, fb_edges, period):
    """Mean of t_fb - t_ref over the given reference edges (positive: fb lags)."""
    errors = measure.phase_errors(ref_edges, fb_edges, period)
    if not np.all(np.isfinite(errors)):
        raise measure.MeasureError("a reference edge without a feedback edge within half a period")
    return float(np.mean(errors))


def fundamental_peak(t, v, start, period, cycles):
    """Peak amplitude of v's component at 1/period over `cycles` whole periods from `start`:
    a least-squares fit of offset, slope, cosine and sine, so a drifting vctl adds nothing."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    stop = start + cycles * period
    if cycles < 1 or start < t[0] or stop > t[-1]:
        raise measure.MeasureError(f"window {start:g}..{stop:g} s lies outside the waveform")
    points = int(cycles * 4000)
    grid = (np.arange(points) + 0.5) * (stop - start) / points
    samples = np.interp(start + grid, t, v)
    angle = 2 * np.pi * grid / period
    basis = np.column_stack([np.ones(points), grid / (stop - start), np.cos(angle), np.sin(angle)])
    coefficients = np.linalg.lstsq(basis, samples, rcond=None)[0]
    return float(math.hypot(coefficients[2], coefficients[3]))


def spur_dbc(kvco_hz_per_v, ripple_peak_v, fref):
    """Reference sideband of narrow-band FM, 20 log10(beta/2) with beta = Kvco Vp / fref."""
    beta = abs(kvco_hz_per_v) * ripple_peak_v / fref
    if beta <= 0:
        raise measure.MeasureError("no ripple at the reference frequency")
    return 20 * math.log10(beta / 2)


# ---- oscillator fit

def osc_point(env, folder, band, vctl, name):
    """The ring's frequency at one band and vctl, through the loop bench's oscillator deck."""
    target = N_DIV * FREF
    return loop.osc_frequency(env, folder, set(), band, vctl, N_DIV, 1.4 * target, target / 1.4, name)


def fit_oscillator(env, folder, corner):
    """Lock point and local gain of the ring at this corner: two runs either side of the guess,
    and two more around the interpolated lock point if it lies more than a span away."""
    target = N_DIV * FREF
    lock = read_lock_points(LOCK_TABLE, corner)
    band, centre = lock["band"], lock["vlock"]
    for attempt in range(2):
        low, high = centre - VCTL_SPAN, centre + VCTL_SPAN
        f_low = osc_point(env, folder, band, low, f"osc_{attempt}_lo")
        f_high = osc_point(env, folder, band, high, f"osc_{attempt}_hi")
        kvco = (f_high - f_low) / (high - low)
        if kvco >= 0:
            raise BenchError(f"the ring does not slow with vctl: {f_low / 1e6:.1f} -> {f_high / 1e6:.1f} MHz")
        vlock = low + (target - f_low) / kvco
        print(f"oscillator fit {attempt}: {f_low / 1e6:.2f} MHz at {low:.3f} V, {f_high / 1e6:.2f} MHz at "
              f"{high:.3f} V, lock point {vlock:.4f} V", flush=True)
        if abs(vlock - centre) <= VCTL_SPAN:
            break
        centre = vlock
    else:
        raise BenchError(f"the lock point {vlock:.3f} V lies outside the fitted span")
    if not VCTL_WINDOW[0] <= vlock <= VCTL_WINDOW[1]:
        raise BenchError(f"band {band}: lock point {vlock:.3f} V outside {VCTL_WINDOW}")
    return {"band": band, "vlock": vlock, "kvco": kvco, "f0": target}


# ---- deck

def subckt_lines(netlist, name):
    """Device lines of one subcircuit of a netlist, continuation lines joined."""
    lines, inside = [], False
    for raw in Path(netlist).read_text().splitlines():
        low = raw.strip().lower()
        if low.startswith(".subckt") and low.split()[1] == name:
            inside = True
            continue
        if inside and low.startswith(".ends"):
            return lines
        if inside and low and not low.startswith("*"):
            if low.startswith("+") and lines:
                lines[-1] += " " + raw.strip()[1:]
            else:
                lines.append(raw.strip())
    raise BenchError(f"{netlist}: no subcircuit {name}")


def fb_stage(netlist):
    """The divider's output stage (J1's slave inverter and the two output inverters), copied
    from the div cell, as its own subcircuit."""
    devices = {line.split()[0].upper(): line.split("$")[0].strip() for line in subckt_lines(netlist, "div")}
    missing = [name for name in FB_STAGE if name not in devices]
    if missing:
        raise BenchError(f"div cell: no device {', '.join(missing)}")
    return "\n".join([".subckt div_output s out vdd vss"] + [devices[name] for name in FB_STAGE] + [
        "Cj1 j1 vss 16f $ the div cell's other gates on j1: shadow flops, J2, keeper, mode gate (bench estimate)",
        "Coutb outb vss 10f $ the shadow flops' complementary clock gates on outb (bench estimate)",
        ".ends div_output"])


def pin_count(netlist, name):
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == name:
            return len(words) - 2
    raise BenchError(f"{netlist}: no subcircuit {name}")


def ring_load(netlist):
    """The ring's triode loads, copied from the ring cell with their drains on a bench source, and
    the extracted core's wire capacitance on vctl to ground: the load that the ring puts on vctl."""
    out = []
    for line in subckt_lines(netlist, "ring"):
        words = line.split("$")[0].split()
        if len(words) > 5 and words[0][0] in "xX" and words[2].lower() == "vctl" and "fet" in words[5].lower():
            out.append(" ".join([words[0] + "_load", "vring", "vctl", "vdd", "vdd"] + words[5:]))

        # Take a capacitor on vctl to ground: a 'C' line is not a device and would read its
        # value as a model name.
        elif len(words) > 3 and words[0][0] in "cC" and "vctl" in (words[1].lower(), words[2].lower()):
            out.append(f"{words[0]}_load vctl vss {words[3]}")
    if not any(line[0] in "xX" for line in out):
        raise BenchError("ring cell: no device gated by vctl")
    return out


def tie(node, bit):
    return f"R{node} {node} {'vdd' if bit else 'vss'} 1k"


def bits(value, width):
    return [(value >> k) & 1 for k in range(width)]


def reference(t_first, tstop, vdd):
    """PWL of the reference: high from t = 0 and falling at T_LOAD (the logic loads its straps
    under reset on that edge), then 50 MHz from its first rising edge at t_first."""
    points = [(0.0, vdd), (T_LOAD, vdd), (T_LOAD + T_EDGE, 0.0)]
    for k in range(int((tstop - t_first) * FREF) + 1):
        edge = t_first + k * PERIOD
        points += [(edge, 0.0), (edge + T_EDGE, vdd), (edge + PERIOD / 2, vdd), (edge + PERIOD / 2 + T_EDGE, 0.0)]
    return "pwl(" + " ".join(f"{t:.6g} {v:.4g}" for t, v in points) + ")"


def logic_nodes():
    nodes = {f"band{k}": f"b{k}" for k in range(4)}
    nodes.update({f"trim{k}": f"t{k}" for k in range(5)})
    nodes.update({f"n{k}": f"n{k}" for k in range(5)})
    nodes.update({name: name for name in ("pre", "en", "rstb", "lock", "ref", "rst_n", "fb", "pherr", "early")})
    nodes.update({"status3": "cal_done", "status5": "trim_fail", "vdd": "vddb", "vss": "vss"})
    return nodes


def unloaded(logic):
    """The logic's lines without the kit buffers of the band and divider-reset codes: the
    bench has no ring and no counter for them to drive."""
    keep = [line for line in logic if not re.match(r"(?i)xcosim_b(band\d|rstb)\s", line)]
    if len(logic) - len(keep) != 5:
        raise BenchError("the logic's lines hold no kit buffers for band0..3 and rstb")
    return keep


def loop_deck(env, fit, tstop, step, trim, planted, theta0, t_ref, with_pherr, control, logic):
    """The pump loop: PFD, pump, filter, bias and arbiter on transistors around the bench
    oscillator; logic is the list of d_cosim lines, or None for a tied trim code."""
    vdd = float(env["SIGNOFF_VDD"])
    netlist = env["SIGNOFF_NETLIST"]
    lines = [f"* pump bench {env['SIGNOFF_CORNER']} seed {env.get('SIGNOFF_SEED', '')}",
             f".include {env['SIGNOFF_HEADER']}", f".include {netlist}",
             f".include {ROOT / 'model/spice/pump_bench_vco.spice'}",
             ".option method=trap", "vvss vss 0 0", loop.DRIVER, fb_stage(netlist),
             f"Vsup vdd 0 {vdd}", f"Vbench vddb 0 {vdd} $ the bench's drivers and the logic's kit buffers"]

    # reference through the loop's driver
    lines += [f"Vref refs 0 {reference(t_ref, tstop, vdd)}",
              "Rref refs refa 50 $ source impedance", "xrefbuf refa ref vddb vss refdrv"]

    # analog blocks on transistors
    pfd_pins = "ref fb up upb dn dnb pherr vdd vss" if with_pherr else "ref fb up upb dn dnb vdd vss"
    lines += [*icpscale.bias(iu="iub"),
              "Viu iub iu 0 $ ammeter: Iu into the pump's diode",
              f"xpfd {pfd_pins} pfd",
              "xcp dn dnb up upb n0 n1 n2 n3 n4 t0 t1 t2 t3 t4 pre vmid iu vctl vdd vss cp",
              "xlpf vctl vdd vss lpf",
              "xarb ref fb early vdd vss arb"]
    lines += ring_load(netlist)
    lines.append(f"Vring vring 0 {vdd - 0.6:.3f} $ the ring's output level under its loads")

    # bench oscillator and divider, then the divider's real output stage
    lines += [f"xvco vctl s vdd vss pump_bench_vco f0={fit['f0']:.6g} kvco={fit['kvco']:.6g} "
              f"v0={fit['vlock']:.6f} n={N_DIV} fref={FREF:.6g} $ bench element",
              "xfbout s fb vdd vss div_output"]

    # planted source mismatch
    if planted:
        lines.append(f"Bplant vdd vctl I = {planted:.4f}*{N_DIV}*i(Viu)*0.5*(1+tanh(20*(v(dn)-{vdd / 2:.3f})))"
                     " $ bench element: planted source mismatch")

    # codes from the logic, or tied
    codes = {"en": 1, "pre": 0}
    codes.update({f"n{k}": b for k, b in enumerate(bits(N_DIV, 5))})
    codes.update({f"t{k}": b for k, b in enumerate(bits(trim, 5))})
    if logic is None:
        lines += [tie(node, bit) for node, bit in codes.items()]
        lines += ["Rlock lock vss 1k", "Rcal cal_done vss 1k", "Rfail trim_fail vss 1k"]
    else:
        lines.append(f"Vrstn rst_n 0 pwl(0 0 {T_RELEASE:.4g} 0 {T_RELEASE + T_EDGE:.4g} {vdd}) $ released once the straps are loaded")
        lines += logic
    if not with_pherr:
        lines.append("Rpherr pherr vss 1k")

    preset = " ".join(f"v({node})={vdd * bit:.3f}" for node, bit in codes.items())
    return "\n".join(lines) + f"""
* Preset vctl and C1 at the lock point and the bench oscillator's phase on the reference.
* Hold the PFD's reset net low through the operating point: a flop that came out of it set would pump until the other input's first edge.
* Start the code pins at their strap values: the logic's outputs are 0 until its straps load.
.ic v(vctl)={fit['vlock']:.5f} v(xlpf.nz)={fit['vlock']:.5f} v(xvco.th)={theta0:.6f} v(xpfd.rst)=0
.ic {preset}
.save {VECTORS}
.tran {step:.4g} {tstop:.6g}
.control
set wr_singlescale
set wr_vecnames
{control or "run"}
{ngrun.STATS}
let steps = length(time)
print steps
wrdata pump.txt {VECTORS}
.endc
.end
"""


VECTORS = ("v(ref) v(fb) v(vctl) v(early) v(t0) v(t1) v(t2) v(t3) v(t4) v(pherr) v(lock) v(cal_done) "
           "v(trim_fail) v(pre) v(en) i(viu)")


def stop_script(first, spacing, checks, after, level):
    """Control lines that run the transient in stretches of `spacing` seconds from `first`,
    read the trim code at each stop, and end the run `after` stops past the logic's cal done or
    trim fail (or at the last of `checks` stops)."""
    code = " + ".join(f"{1 << k}*(v(t{k})[n] gt {level:.3f})" for k in range(5))
    return f"""let tnext = {first:.6g}
let k = 0
let kstop = {checks}
stop when time > $&tnext
run
option reltol=1e-4
while k lt {checks}
  let n = length(time) - 1
  let code = {code}
  echo trim check $&k code $&code
  if v(cal_done)[n] gt {level:.3f} or v(trim_fail)[n] gt {level:.3f}
    if kstop eq {checks}
      let kstop = k + {after}
    end
  end
  let k = k + 1
  if k ge kstop
    break
  end
  delete all
  let tnext = tnext + {spacing:.6g}
  stop when time > $&tnext
  resume
end"""


def align_feedback(env, fit, folder, trim, planted, t_ref, with_pherr, logic):
    """Start phase of the bench oscillator that puts the first fb edge on the first ref edge at
    the PFD: a run of half a cycle measures the output stage's delay against the driver's."""
    vdd = float(env["SIGNOFF_VDD"])
    theta0 = -t_ref * FREF
    deck = loop_deck(env, fit, t_ref + PERIOD / 2, STEP, trim, planted, theta0, t_ref, with_pherr, None, logic)
    ngrun.run(deck, folder, "pump_align")
    data = read_run(folder / "pump.txt", ["time", "v(ref)", "v(fb)"])
    ref = measure.crossings(data["time"], data["v(ref)"], vdd / 2, "rise")
    fb = measure.crossings(data["time"], data["v(fb)"], vdd / 2, "rise")
    if len(ref) != 1 or len(fb) != 1:
        raise BenchError(f"alignment run: {len(ref)} ref and {len(fb)} fb edges, one each expected")
    print(f"fb path minus ref path at the first edge: {(fb[0] - ref[0]) * 1e12:.1f} ps", flush=True)
    return theta0 + (fb[0] - ref[0]) * FREF


# ---- CI form: short transistor runs at tied codes, the logic's search on the loop model

# Zero-charge phase at codes 8 and 24 from the trim bench at each corner (spe_t08_ps and
# spe_t24_ps, clean-clone CI of commit fe761e8, PFD with its reset delay): first guesses of the
# two runs' start phases, which the runs measure again (a miss lengthens them)
TRIM_PRIOR = {"tt": (-121.3e-12, 111.4e-12), "ss": (-174.8e-12, 171.1e-12), "ff": (-86.2e-12, 89.0e-12)}
CODES = (8, 24)

# fb path less ref path at the PFD: a first guess, which the arbiter run measures
PATH_GUESS = {"tt": 110e-12, "ss": 138e-12, "ff": 87e-12}

# Centre of each sample's arbiter search: the corner's flip point without mismatch (runs arb3_tt,
# arb3_ss and arb3_ff, failure note PB-18), a first guess that every sample's arbiter run measures
FLIP_GUESS = {"tt": 3.49e-12, "ss": 6.47e-12, "ff": 3.74e-12}

# Arbiter run: a bisection of the flip within the guess +-ARB_SPAN, one decision a cycle
ARB_SPAN = 40e-12
ARB_DECISIONS = 6

# PFD reset pulse and gain at each corner (reset_pulse_ps and pfd_gain of the pfdarb bench, same
# run as TRIM_PRIOR): first guesses that plan the second run's start, which the two runs measure.
# A guess of 250 ps, from the PFD without its reset delay, put a sample's -254 ps at ss beyond the
# model PFD's reach (failure note PB-25).
PFD_GUESS = {"tt": (538e-12, 1.02), "ss": (719e-12, 1.03), "ff": (403e-12, 1.02)}

# Run lengths in reference cycles: each run goes on a cycle at a time until its window has settled,
# up to MAX_CYCLES; the settled window is each run's last cycles.
CYCLES = {"low": 12, "high": 12, "chosen": 10}
MAX_CYCLES = 30
SETTLED = 8
CI_STEP = 200e-12

# Largest charge residual of a run's window, as phase: a run above it has not settled. The
# residual's gain, -N·Iu a second of phase, is good to about 30 %, and so is the zero-charge phase's
# correction at the two codes.
RESIDUAL_FIT = 15e-12
RESIDUAL_CHOSEN = 5e-12

# Search run on the loop model: straps enable, start, start_in_acquire and trim_en, from trim 16
SEARCH_MODE = 0b1111
SEARCH_TSTOP = 10e-6
TRIM_CODES = 32
CI_VECTORS = "v(ref) v(fb) v(vctl) v(up) v(dn) v(early) i(vam) i(viu)"


def reference_points(t_first, cycles, vdd):
    """Corners of the reference for the CI runs: low from t = 0, then 50 MHz from t_first."""
    points = [(0.0, 0.0)]
    for k in range(cycles + 1):
        edge = t_first + k * PERIOD
        points += [(edge, 0.0), (edge + T_EDGE, vdd), (edge + PERIOD / 2, vdd), (edge + PERIOD / 2 + T_EDGE, 0.0)]
    return points


def ci_reference(t_first, cycles, vdd):
    """PWL of the reference for the CI runs."""
    return "pwl(" + " ".join(f"{t:.6g} {v:.4g}" for t, v in reference_points(t_first, cycles, vdd)) + ")"


def skewed_reference(t_first, cycles, vdd):
    """B-source expression of the reference, delayed by v(skew), which the arbiter run alters
    between cycles."""
    corners = ", ".join(f"{t:.6g}, {v:.4g}" for t, v in reference_points(t_first, cycles, vdd))
    return f"pwl(time - v(skew), {corners})"


def breakpoints(t_first, cycles):
    """PWL whose corners put a time point 0.25 ns before each reference edge and 0.5 ns after it.
    Without them the step control strode over the PFD's reset and left the dn flop set."""
    points = [(0.0, 0.0)]
    for k in range(cycles + 1):
        edge = t_first + k * PERIOD
        points += [(edge - 0.3e-9, 0.0), (edge - 0.25e-9, 1.0), (edge + 0.5e-9, 1.0), (edge + 0.55e-9, 0.0)]
    return "pwl(" + " ".join(f"{t:.6g} {v:g}" for t, v in points) + ")"


# Start the reference low and its first edge a quarter period after t = 0, so that the operating
# point finds ref and fb low, the PFD idle and the bench oscillator between its edges. With ref
# and fb high, or the oscillator on an edge, the operating point failed at some samples.
T_REF = 5e-9

# Tighten reltol after the operating point: at the default 1e-3 the settled phase moved by up to
# 10 ps with the largest time step, and at 1e-4 the operating point failed at some samples
# (failure note PB-12).
TIGHTEN = """stop when time > 1n
run
delete all
option reltol=1e-4"""


def run_end(cycles):
    """End of a tied run of `cycles` reference cycles: the start of its cycles-th reference edge,
    which no figure reads (the window's last cycle closes 5 ns before it). Each check of the settle
    script stops at such an edge, where the reference's corner has already cut the time step; a
    stop in the quiet part between edges moved the later cycles by up to 0.2 ps."""
    return T_REF + (cycles - 1) * PERIOD


def settle_script(cycles, max_cycles, bound):
    """Control lines that run a tied run for `cycles` reference cycles, then on a cycle at a time
    while its window's charge residual (the mean charge of the last SETTLED cycles over -N·Iu, as
    the bench reads it) is above 0.9 of bound, up to max_cycles (the deck's end). The charge is
    read from integ(), which agrees with the bench's trapezoids; meas's own integ read a window's
    net charge a third of theirs."""
    first = T_REF + (cycles - SETTLED - 1) * PERIOD - 5e-9
    return f"""{TIGHTEN}
let k = {cycles}
let tnext = {run_end(cycles):.6g}
let qfrom = {first:.6g}
stop when time > $&tnext
resume
while k lt {max_cycles}
  let qto = qfrom + {SETTLED * PERIOD:.6g}
  let charge = integ(i(vam))
  meas tran qfirst find charge at=$&qfrom
  meas tran qlast find charge at=$&qto
  meas tran iwin avg i(viu) from=$&qfrom to=$&qto
  let residual = (qlast - qfirst) / {SETTLED} / (-{N_DIV} * iwin)
  echo settle check $&k cycles residual $&residual
  if abs(residual) lt {0.9 * bound:.4g}
    break
  end
  let k = k + 1
  let qfrom = qfrom + {PERIOD:.6g}
  let tnext = tnext + {PERIOD:.6g}
  delete all
  stop when time > $&tnext
  resume
end"""


def arbiter_script(centre, span, decisions, level):
    """Control lines of the arbiter run: cycle 0 at no skew gives fb's phase at the PFD, then each
    cycle's reference is delayed so that the phase lies mid-way in the interval that the arbiter's
    decisions so far leave for its flip (early: the flip lies above the cycle's phase)."""
    trigger = f"trig v(ref) val={level:.4f} rise=$&edge targ v(fb) val={level:.4f} rise=$&edge"
    return f"""{TIGHTEN}
let tnext = {T_REF + PERIOD / 2 - 1e-9:.6g}
delete all
stop when time > $&tnext
resume
let edge = 1
meas tran phase0 {trigger}
let low = {centre - span:.6g}
let high = {centre + span:.6g}
let k = 1
while k le {decisions}
  let skew = phase0 - (low + high) / 2
  alter Vskew dc = $&skew
  let tnext = tnext + {PERIOD:.6g}
  delete all
  stop when time > $&tnext
  resume
  let edge = k + 1
  meas tran phasek {trigger}
  let n = length(time) - 1
  if v(early)[n] gt {level:.4f}
    let low = phasek
  else
    let high = phasek
  end
  echo arbiter decision $&k phase $&phasek interval $&low $&high
  let k = k + 1
end
delete all
resume"""


def tied_deck(env, lock, trim, phase0, cycles, tstop, control, open_loop=False, nodeset="", skewed=False):
    """PFD, pump, filter, bias and arbiter on transistors around the bench oscillator, the trim
    code tied, with `cycles` reference edges and its end at tstop. The first fb edge is placed
    phase0 after the first ref edge at the bench's sources (less the path difference that the
    arbiter run measures), vctl and C1 start at the lock point. Every run of a sample uses this
    deck with other values and sources only, so each sees the same mismatch. control holds the
    run's control lines; skewed takes the reference from a B-source that Vskew delays."""
    vdd = float(env["SIGNOFF_VDD"])
    netlist = env["SIGNOFF_NETLIST"]
    theta0 = -(T_REF + phase0) * FREF
    kvco = 0.0 if open_loop else lock["kvco"]
    if skewed:
        source = [f"Bref refs 0 V = {skewed_reference(T_REF, cycles, vdd)}", "Vskew skew 0 0 $ the arbiter run's delay",
                  "Rskew skew 0 1meg"]
    else:
        source = [f"Vref refs 0 {ci_reference(T_REF, cycles, vdd)}"]
    lines = [f"* pump bench {env['SIGNOFF_CORNER']} seed {env.get('SIGNOFF_SEED', '')}",
             f".include {env['SIGNOFF_HEADER']}", f".include {netlist}",
             f".include {ROOT / 'model/spice/pump_bench_vco.spice'}",
             ".option method=trap", "vvss vss 0 0", loop.DRIVER, fb_stage(netlist),
             f"Vsup vdd 0 {vdd}", f"Vbench vddb 0 {vdd} $ the bench's drivers", *source,
             "Rref refs refa 50 $ source impedance", "xrefbuf refa ref vddb vss refdrv",
             f"Vbrk brk 0 {breakpoints(T_REF, cycles)}", "Rbrk brk 0 1k $ time points at the edges",
             *icpscale.bias(iu="iub"),
             "Viu iub iu 0 $ ammeter: Iu into the pump's diode",
             "xpfd ref fb up upb dn dnb pherr vdd vss pfd",
             "xcp dn dnb up upb n0 n1 n2 n3 n4 t0 t1 t2 t3 t4 pre vmid iu vcp vdd vss cp",
             "Vam vcp vctl 0 $ ammeter: the pump's charge into vctl",
             "xlpf vctl vdd vss lpf",
             "xarb ref fb early vdd vss arb",
             "Cpherr pherr vss 2f $ a logic input", "Cearly early vss 2f $ a logic input"]
    lines += ring_load(netlist)
    lines += [f"Vring vring 0 {vdd - 0.6:.3f} $ the ring's output level under its loads",
              f"xvco vctl s vdd vss pump_bench_vco f0={N_DIV * FREF:.6g} kvco={kvco:.6g} v0={lock['vlock']:.6f} "
              f"n={N_DIV} fref={FREF:.6g} $ bench element",
              "xfbout s fb vdd vss div_output"]
    codes = {"en": 1, "pre": 0}
    codes.update({f"n{k}": b for k, b in enumerate(bits(N_DIV, 5))})
    codes.update({f"t{k}": b for k, b in enumerate(bits(trim, 5))})
    lines += [tie(node, bit) for node, bit in codes.items()]
    preset = " ".join(f"v({node})={vdd * bit:.3f}" for node, bit in codes.items())
    return "\n".join(lines) + f"""
* Preset vctl and C1 at the lock point and the bench oscillator's phase on the reference.
* Hold the PFD's reset net low through the operating point: a flop that came out of it set would pump until the other input's first edge.
.ic v(vctl)={lock['vlock']:.5f} v(xlpf.nz)={lock['vlock']:.5f} v(xvco.th)={theta0:.6f} v(xpfd.rst)=0
.ic {preset}
{nodeset}
.save {CI_VECTORS}
.tran {STEP:.4g} {tstop:.6g} 0 {CI_STEP:.4g}
.control
set wr_singlescale
set wr_vecnames
{control}
{ngrun.STATS}
let steps = length(time)
print steps
wrdata pump.txt {CI_VECTORS}
.endc
.end
"""


def op_nodeset(text, prefix="xbias."):
    """A .nodeset line of the nodes under prefix from ngspice's 'print all' of an operating point."""
    values = {}
    for line in text.splitlines():
        found = re.match(r"\s*(\S+)\s*=\s*(\S+)\s*$", line)
        if found and found.group(1).lower().startswith(prefix) and "#" not in found.group(1):
            try:
                values[found.group(1).lower()] = float(found.group(2))
            except ValueError:
                raise measure.MeasureError(f"operating point: {found.group(1)} = {found.group(2)} is not a number") from None
    if not values:
        raise measure.MeasureError(f"the operating point holds no node under {prefix}")
    return ".nodeset " + " ".join(f"v({name})={value:.6g}" for name, value in sorted(values.items()))


def bias_nodeset(env, lock, folder):
    """The bias block's node voltages from an operating point of the bench's own deck, as a
    .nodeset for its runs. At ff and -40 C neither gmin nor source stepping found the bias's
    operating point, and ngspice's transient fallback then dropped every .ic (failure note PB-13)."""
    # Shunt every node: the bench oscillator's phase integrator has no DC path.
    deck = tied_deck(env, lock, CODES[0], 0.0, 2, T_REF + 2 * PERIOD, "run", open_loop=True)
    deck = deck.replace(".option method=trap", ".option method=trap rshunt=1e12")
    deck = re.sub(r"(?m)^\.(save|tran) .*\n", "", deck)
    deck = re.sub(r"(?s)\.control.*\.endc", ".control\nop\nprint all > pump_op.txt\n.endc", deck)
    ngrun.run(deck, folder, "pump_op")
    path = Path(folder) / "pump_op.txt"
    if not path.is_file():
        raise ngrun.SimulationError("the operating point run wrote no pump_op.txt")
    return op_nodeset(path.read_text())


def cycle_charges(t, current, ref_edges, before=5e-9):
    """Charge of current over each reference cycle, from `before` ahead of one edge to as far
    ahead of the next (the pump is idle there); one value fewer than edges."""
    t, current = np.asarray(t, float), np.asarray(current, float)
    ref_edges = np.asarray(ref_edges, float)
    if len(ref_edges) < 2:
        raise measure.MeasureError("fewer than two reference edges to take cycle charges between")
    if ref_edges[0] - before < t[0] or ref_edges[-1] - before > t[-1]:
        raise measure.MeasureError("a cycle's charge reaches outside the waveform")
    cumulative = np.concatenate([[0.0], np.cumsum(np.diff(t) * 0.5 * (current[1:] + current[:-1]))])
    return np.diff(np.interp(ref_edges - before, t, cumulative))


def settled_phase(errors, charges, gain, window=SETTLED):
    """Phase over a run's last `window` cycles: mean phase error, the charge residual expressed as
    phase (mean charge / gain, gain in C/s of phase, negative: a lagging fb sinks), and the
    zero-charge phase (mean phase less the residual)."""
    errors, charges = np.asarray(errors, float), np.asarray(charges, float)
    if len(errors) < window or len(charges) < window:
        raise measure.MeasureError(f"{min(len(errors), len(charges))} cycles, a window of {window} needed")
    if not gain < 0:
        raise measure.MeasureError(f"charge gain {gain!r} is not negative")
    tail, charge = errors[-window:], charges[-window:]
    if not (np.all(np.isfinite(tail)) and np.all(np.isfinite(charge))):
        raise measure.MeasureError("a cycle of the window has no phase error or charge")
    mean = float(np.mean(tail))
    residual = float(np.mean(charge)) / gain
    return {"mean": mean, "residual": residual, "zero_charge": mean - residual,
            "spread": float(np.max(tail) - np.min(tail))}


def two_point_fit(code_a, phase_a, code_b, phase_b, flip):
    """Line through the static phase errors at two codes: slope a code, the phase at any code, and
    the null (the code where the phase meets the arbiter's flip point)."""
    if code_a == code_b:
        raise measure.MeasureError("the two points lie at one code")
    for value in (phase_a, phase_b, flip):
        if not math.isfinite(value):
            raise measure.MeasureError(f"a point of the fit is {value!r}")
    slope = (phase_b - phase_a) / (code_b - code_a)
    if not slope > 0:
        raise measure.MeasureError(f"the phase does not rise with the code ({slope * 1e12:.2f} ps a code): "
                                   "the trim acts the wrong way")

    def phase(code):
        return phase_a + slope * (code - code_a)

    return {"slope": slope, "phase": phase, "null": code_a + (flip - phase_a) / slope}


def model_ratio(phase, t_rst, kpd):
    """Source over sink that balances the loop model's PFD at a static phase error: a lagging fb
    (phase > 0) widens up by kpd times the phase, a leading one widens dn."""
    if not (t_rst > 0 and kpd > 0):
        raise measure.MeasureError("t_rst and kpd must be positive")
    x = phase * kpd / t_rst
    if x <= -1:
        raise measure.MeasureError(f"a phase of {phase * 1e12:.1f} ps has no balance in the model's PFD")
    return 1 + x if phase >= 0 else 1 / (1 - x)


def fit_model_pump(code_a, phase_a, code_b, phase_b, t_rst, kpd):
    """The model pump's trim step and mismatch that give its static phase error at both codes."""
    ratio_a, ratio_b = model_ratio(phase_a, t_rst, kpd), model_ratio(phase_b, t_rst, kpd)
    step = (ratio_b - ratio_a) / (code_b - code_a)
    if not step > 0:
        raise measure.MeasureError("the fitted trim step is not positive")
    return {"trim_step": step, "src_mismatch": ratio_a - 1 - step * (code_a - 16)}


def model_phase(ratio, t_rst, kpd):
    """Static phase error of the loop model's PFD at a source-over-sink ratio (model_ratio's inverse)."""
    if not (ratio > 0 and t_rst > 0 and kpd > 0):
        raise measure.MeasureError("ratio, t_rst and kpd must be positive")
    return t_rst / kpd * (ratio - 1 if ratio >= 1 else 1 - 1 / ratio)


def predict_high(phase_low, prior_low, prior_high, t_rst, kpd, codes=CODES):
    """Start phase of the run at the high code: the trim bench's curve through its two codes,
    moved to pass through this sample's phase at the low code."""
    low, high = codes
    prior = fit_model_pump(low, prior_low, high, prior_high, t_rst, kpd)
    mismatch = model_ratio(phase_low, t_rst, kpd) - 1 - prior["trim_step"] * (low - 16)
    phase_at, _ = model_curve({"trim_step": prior["trim_step"], "src_mismatch": mismatch}, t_rst, kpd)
    return phase_at(high)


def model_curve(fit, t_rst, kpd):
    """The fitted model's static phase error at a code, and its null (the code where the phase
    meets the arbiter's flip point) for a flip point."""
    def phase(code):
        return model_phase(1 + fit["trim_step"] * (code - 16) + fit["src_mismatch"], t_rst, kpd)

    def null(flip):
        return 16 + (model_ratio(flip, t_rst, kpd) - 1 - fit["src_mismatch"]) / fit["trim_step"]

    return phase, null


def arbiter_flip(phases, early):
    """The arbiter's flip point from cycles at several phase errors (early = 1 below it): the
    mid-point between the highest early phase and the lowest late one, and their gap."""
    phases, early = np.asarray(phases, float), np.asarray(early, int)
    if phases.shape != early.shape or len(phases) < 2 or not np.all(np.isfinite(phases)):
        raise measure.MeasureError("arbiter decisions and phases differ in length or hold a gap")
    if not (np.any(early == 1) and np.any(early == 0)):
        raise measure.MeasureError("the arbiter did not change its decision over the sweep")
    highest, lowest = float(np.max(phases[early == 1])), float(np.min(phases[early == 0]))
    if highest >= lowest:
        raise measure.MeasureError(f"the arbiter's decisions overlap: early at {highest * 1e12:.1f} ps, "
                                   f"late at {lowest * 1e12:.1f} ps")
    return 0.5 * (highest + lowest), lowest - highest


def search_result(figures, out=None):
    """Code and decision of the logic's search in a loop model run: the printed trim_code,
    trim_done, trim_fail and trim_cycles, or, from a model that does not print them, the trim
    column of its per-cycle file with no decision (done and fail None)."""
    names = ("trim_code", "trim_done", "trim_fail", "trim_cycles")
    if all(name in figures for name in names):
        code, done, fail = (figures[name] for name in names[:3])
        if code != int(code) or not 0 <= code < TRIM_CODES or done not in (0, 1) or fail not in (0, 1):
            raise measure.MeasureError(f"the model's search result is garbled: code {code}, done {done}, fail {fail}")
        if done and fail:
            raise measure.MeasureError("the model reports trim done and trim fail at once")
        return {"code": int(code), "done": int(done), "fail": int(fail), "cycles": int(figures["trim_cycles"]),
                "from": "printed"}
    if any(name in figures for name in names):
        raise measure.MeasureError("the model printed only some of " + ", ".join(names))
    if out is None:
        raise measure.MeasureError("the model printed no search result and wrote no per-cycle file")
    import loop_model
    try:
        rows = loop_model.read_cycles(out)
    except (loop_model.ModelError, OSError) as error:
        raise measure.MeasureError(f"the model's per-cycle file: {error}") from None
    return {"code": rows[-1]["trim"], "done": None, "fail": None, "cycles": None, "from": "per-cycle file"}


def worst_phase(*phases):
    """The largest magnitude among estimates of one static phase error."""
    if not phases or not all(math.isfinite(value) for value in phases):
        raise measure.MeasureError(f"phase estimates {phases!r} are missing or not finite")
    return max(abs(value) for value in phases)


def stop_margin(code, codes=TRIM_CODES):
    """Codes from a trim code to the nearer end stop."""
    if not 0 <= code < codes:
        raise measure.MeasureError(f"trim code {code} lies outside 0 to {codes - 1}")
    return min(code, codes - 1 - code)


def search_verdict(found):
    """(failure, note) of a search result: a search without a decision fails the sample, a trim
    fail is reported with its figures at the stop code."""
    code = found["code"]
    if found["done"] is None or found["fail"] is None:
        return "the loop model printed no trim_done or trim_fail, so the search has no decision", None
    if not (found["done"] or found["fail"]):
        return f"the search ended without a decision (no trim_done, no trim_fail) at code {code}", None
    if found["fail"]:
        return None, f"trim fail: the search stopped at code {code}; the figures of run pump_chosen are at that code"
    return None, None


def read_tied(folder, vdd):
    """Edges, phase errors and arbiter decisions of a tied run: every reference edge whose
    decision (1 ns before the reference falls) lies within the run."""
    data = read_run(Path(folder) / "pump.txt", ["time"] + CI_VECTORS.split())
    t = data["time"]
    ref_edges = measure.crossings(t, data["v(ref)"], vdd / 2, "rise")
    fb_edges = measure.crossings(t, data["v(fb)"], vdd / 2, "rise")
    ref_edges = ref_edges[ref_edges + PERIOD / 2 - 1e-9 <= t[-1]]
    if len(ref_edges) < 3:
        raise measure.MeasureError(f"{len(ref_edges)} reference edges in the run")
    errors = measure.phase_errors(ref_edges, fb_edges, PERIOD)
    if not np.all(np.isfinite(errors)):
        raise measure.MeasureError("a reference edge without a feedback edge within half a period")
    early = (np.interp(ref_edges + PERIOD / 2 - 1e-9, t, data["v(early)"]) > vdd / 2).astype(int)
    return {"data": data, "ref": ref_edges, "fb": fb_edges, "errors": errors, "early": early,
            "iu": float(np.mean(data["i(viu)"]))}


def run_charges(run):
    """Charge into vctl over each reference cycle of a tied run, the last closing a period after
    its last edge: one value for each edge."""
    edges = np.append(run["ref"], run["ref"][-1] + PERIOD)
    return cycle_charges(run["data"]["time"], run["data"]["i(vam)"], edges)


def arbiter_run(env, lock, folder, corner, nodeset):
    """Open loop (the bench oscillator's gain at 0, so fb keeps its phase) at the first code: cycle 0
    gives fb's path less ref's at the PFD, then ARB_DECISIONS cycles bisect the arbiter's flip.
    Returns the path, the flip and the gap between the decisions either side of it."""
    vdd = float(env["SIGNOFF_VDD"])
    start, cpu = time.time(), cpu_used()
    centre = FLIP_GUESS[corner]
    control = arbiter_script(centre, ARB_SPAN, ARB_DECISIONS, vdd / 2)
    count = ARB_DECISIONS + 1

    # End half a nanosecond after the last decision, which the script reads 1 ns before ref falls.
    tstop = T_REF + (count - 1) * PERIOD + PERIOD / 2 - 0.5e-9
    deck = tied_deck(env, lock, CODES[0], centre - PATH_GUESS[corner], count, tstop, control, open_loop=True,
                     nodeset=nodeset, skewed=True)
    log = ngrun.run(deck, folder, "pump_arbiter")
    check_op(log, "pump_arbiter")
    run = read_tied(folder, vdd)
    if len(run["errors"]) < count:
        raise measure.MeasureError(f"arbiter run: {len(run['errors'])} cycles of {count}")
    errors, early = run["errors"][:count], run["early"][:count]
    path = float(errors[0]) - centre + PATH_GUESS[corner]
    flip, gap = arbiter_flip(errors[1:], early[1:])
    decisions = ", ".join(f"{error * 1e12:+.1f} ps {'early' if vote else 'late'}"
                          for error, vote in zip(errors[1:], early[1:]))
    print(f"run pump_arbiter: {decisions}; flip {flip * 1e12:+.2f} ps, gap {gap * 1e12:.2f} ps, "
          f"{time.time() - start:.0f} s, {cpu_used() - cpu:.0f} s of CPU", flush=True)
    return {"path": path, "flip": flip, "gap": gap}


def tied_run(env, lock, folder, name, trim, phase0, cycles, path, nodeset, bound, kpd=1.0):
    """One closed-loop run at a tied code, aimed to start phase0 off at the PFD with `path` as the
    fb path less the ref path, and run on past `cycles` until its charge residual is within bound,
    up to MAX_CYCLES: its settled window, the path that its first cycle shows, and the PFD's pulses
    over the window."""
    vdd = float(env["SIGNOFF_VDD"])
    start, cpu = time.time(), cpu_used()
    deck = tied_deck(env, lock, trim, phase0 - path, MAX_CYCLES, run_end(MAX_CYCLES),
                     settle_script(cycles, MAX_CYCLES, bound), nodeset=nodeset)
    log = ngrun.run(deck, folder, name)
    check_op(log, name)
    steps = ngrun.measures(log, ["steps"])["steps"]
    run = read_tied(folder, vdd)
    charges = run_charges(run)
    gain = -N_DIV * run["iu"] * kpd
    window = settled_phase(run["errors"], charges, gain)
    edges = run["ref"][-SETTLED:]
    ripple = fundamental_peak(run["data"]["time"], run["data"]["v(vctl)"], edges[0] - PERIOD / 2, PERIOD, SETTLED)
    early = run["early"][-SETTLED:]
    starts = edges + np.minimum(run["errors"][-SETTLED:], 0.0) - 0.5e-9
    up = blocks.pulse_widths(run["data"]["time"], run["data"]["v(up)"], vdd / 2, starts, 1.5e-9)
    dn = blocks.pulse_widths(run["data"]["time"], run["data"]["v(dn)"], vdd / 2, starts, 1.5e-9)
    with open(Path(folder) / f"{name}.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["cycle", "t_ref_ns", "phase_error_ps", "charge_fc", "early"])
        for k, (edge, error, charge, vote) in enumerate(zip(run["ref"], run["errors"], charges, run["early"])):
            writer.writerow([k, f"{edge * 1e9:.3f}", f"{error * 1e12:.2f}", f"{charge * 1e15:.4f}", int(vote)])

    # Count the edge that the run ends short of, as the settle script does.
    length = len(run["ref"]) + 1
    print(f"run {name}: trim {trim}, aimed at {phase0 * 1e12:+.1f} ps, first cycle {run['errors'][0] * 1e12:+.1f} ps, "
          f"{length} cycles, {steps:.0f} time points, {time.time() - start:.0f} s, {cpu_used() - cpu:.0f} s of CPU; "
          f"last {SETTLED} cycles: "
          f"mean {window['mean'] * 1e12:+.2f} ps, charge residual {window['residual'] * 1e12:+.2f} ps, zero-charge "
          f"phase {window['zero_charge'] * 1e12:+.2f} ps, early in {int(np.sum(early))} of {SETTLED}", flush=True)
    window.update(ripple=ripple, early=int(np.sum(early)), iu=run["iu"], cycles=length,
                  path=float(run["errors"][0]) - phase0 + path, settled=settled(window, bound),
                  up_less_dn=float(np.mean(up - dn)), lagging=float(np.mean(np.minimum(up, dn))))
    return window


def reused_run(code, runs, bound):
    """The name of the run among runs ({code: (name, window)}) that measured the chosen code with
    its charge residual within 0.9 of bound, the test that ends a run; None if there is none."""
    if code not in runs:
        return None
    name, window = runs[code]
    residual = window["residual"]
    if not math.isfinite(residual):
        raise measure.MeasureError(f"run {name}: charge residual {residual!r} is not a number")
    return name if abs(residual) < 0.9 * bound else None


def settled(window, bound):
    """Whether a run's window has settled: its charge residual within bound."""
    residual = window["residual"]
    if not math.isfinite(residual):
        raise measure.MeasureError(f"charge residual {residual!r} is not a number")
    return abs(residual) <= bound


def unsettled(name, window, bound):
    """The failure of a run still unsettled at the end of its cycles, or None."""
    if window["settled"]:
        return None
    return (f"run {name} has not settled within {window['cycles']} cycles: charge residual "
            f"{window['residual'] * 1e12:+.2f} ps, bound {bound * 1e12:.0f} ps")


def check_op(log, name):
    """Refuse a run whose operating point came from ngspice's transient fallback, which drops the .ic."""
    if re.search(r"source stepping failed", log):
        raise ngrun.SimulationError(f"run {name}: no operating point (gmin and source stepping failed), so its "
                                    ".ic were dropped")


def pfd_from_runs(first, second):
    """The PFD's gain and reset pulse from the windows of two runs at different phases."""
    if abs(second["mean"] - first["mean"]) < 10e-12:
        raise measure.MeasureError("the two runs' phases lie within 10 ps: no PFD gain can be read")
    kpd = (second["up_less_dn"] - first["up_less_dn"]) / (second["mean"] - first["mean"])
    if not kpd > 0:
        raise measure.MeasureError(f"PFD gain {kpd:.3g}: up less dn does not grow as fb lags")
    return kpd, 0.5 * (first["lagging"] + second["lagging"])


def model_parameters(env, folder, lock, arbiter, fit):
    """The loop model's parameter and band files through the model bench's generator: pump and
    filter measured by the model bench's own decks at this corner without mismatch, the PFD's kpd
    and reset from the two tied runs, the corner's arbiter flip, the pump's trim step and
    mismatch fitted to the two tied runs, and the bench oscillator's line as every band."""
    import model
    vdd = float(env["SIGNOFF_VDD"])
    sub = Path(folder) / "blocks"
    sub.mkdir(exist_ok=True)

    # Measure the blocks without mismatch: their decks hold other instances than the runs', so
    # a sample's draw there would be another pump, and the runs' own pump enters through the fit.
    header = Path(env["SIGNOFF_HEADER"]).read_text()
    if not re.search(r"(?m)^\.param MC_MM_SWITCH=[01]\s*$", header):
        raise BenchError("the sign-off header sets no MC_MM_SWITCH to turn off for the block measurements")
    nominal = sub / "header_nominal.spice"
    nominal.write_text(re.sub(r"(?m)^\.param MC_MM_SWITCH=1\s*$", ".param MC_MM_SWITCH=0", header))
    env = dict(env, SIGNOFF_HEADER=str(nominal))
    found = {"vdd": vdd, "fref": FREF, "corner": env["SIGNOFF_CORNER"]}
    found.update(blocks.measure_pump(env, sub, {n: lock["vlock"] for n in blocks.PUMP_NS}))
    found.update(blocks.measure_filter(env, sub, found["vmid"]))
    found.update(kpd=arbiter["kpd"], t_rst=arbiter["t_rst"], arb_offset=-arbiter["flip"])
    found.update(fit)
    grid = [round(k * blocks.GRID_STEP, 6) for k in range(int(round(vdd / blocks.GRID_STEP)) + 1)]
    line = [max(N_DIV * FREF + lock["kvco"] * (v - lock["vlock"]), 0.0) for v in grid]
    found.update(grid=grid, table={band: line for band in range(blocks.BANDS)})
    found["div_fmax"] = 1.1 * blocks.table_frequency(grid, line, found["vlo"])

    # The search starts in lock (phase0), where the model takes the bias as settled.
    found["t_bias"] = 0.0
    try:
        return model.write_model_files(found, sub)
    except model.ModelError as error:
        raise BenchError(f"model files: {error}") from None


def model_search(folder, params, bands, lock, phase16):
    """The logic's search on the loop model from a start in lock at trim 16."""
    import loop_model
    try:
        compiled = loop_model.compile(Path(folder) / "model")
        figures = loop_model.run(compiled, Path(folder) / "model", params, bands, name="search", n=N_DIV,
                                 cfg_mode=SEARCH_MODE, cfg_band=lock["band"], cfg_trim=16, vctl0=lock["vlock"],
                                 phase0=phase16, tstop=SEARCH_TSTOP)
    except loop_model.ModelError as error:
        raise BenchError(f"search on the loop model: {error}") from None
    if figures["failures"]:
        raise BenchError(f"search on the loop model: {figures['failures']:.0f} model assertions failed")
    return search_result(figures, figures.get("out"))


def cpu_used():
    """CPU seconds of this bench and its finished child processes (the simulators, the compiler)."""
    import resource
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def ci_main(argv=None):
    parser = argparse.ArgumentParser(description="Pump bench, CI form")
    parser.parse_args(argv)
    start = time.time()
    env = ngrun.signoff_env()
    folder = Path(env["SIGNOFF_DIR"])
    corner = env["SIGNOFF_CORNER"].split("_")[0]
    if corner not in TRIM_PRIOR or corner not in PFD_GUESS:
        raise BenchError(f"no first guesses for corner {env['SIGNOFF_CORNER']}")
    lock = read_lock_points(LOCK_TABLE, corner)
    vlock, kvco = lock["vlock"], lock["kvco"]
    print(f"bench oscillator: {N_DIV * FREF / 1e6:.0f} MHz at {vlock:.3f} V, {kvco / 1e6:.0f} MHz/V "
          f"(the loop bench's lock point at {corner}, {lock['run']})")
    print(f"vctl_lock_v = {vlock:.4f}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.2f}", flush=True)

    # operating point of the bias block
    t0 = time.time()
    nodeset = bias_nodeset(env, lock, folder)
    print(f"run pump_op: the bias block's operating point for the runs' .nodeset, {time.time() - t0:.0f} s", flush=True)

    # the sample's own arbiter flip and the fb path
    arbiter = arbiter_run(env, lock, folder, corner, nodeset)
    path = arbiter["path"]

    # static phase error at the two codes
    low, high = CODES
    prior_low, prior_high = TRIM_PRIOR[corner]
    first = tied_run(env, lock, folder, "pump_low", low, prior_low, CYCLES["low"], path, nodeset, RESIDUAL_FIT)
    guess = predict_high(first["zero_charge"], prior_low, prior_high, *PFD_GUESS[corner])
    second = tied_run(env, lock, folder, "pump_high", high, guess, CYCLES["high"], path, nodeset, RESIDUAL_FIT)
    for name, run in (("pump_low", first), ("pump_high", second)):
        failure = unsettled(name, run, RESIDUAL_FIT)
        if failure:
            raise BenchError(failure)
    kpd, reset = pfd_from_runs(first, second)
    arbiter.update(kpd=kpd, t_rst=reset)
    line = two_point_fit(low, first["zero_charge"], high, second["zero_charge"], arbiter["flip"])

    # search on the loop model fitted to the two points
    fit = fit_model_pump(low, first["zero_charge"], high, second["zero_charge"], arbiter["t_rst"], arbiter["kpd"])
    phase_at, null_of = model_curve(fit, arbiter["t_rst"], arbiter["kpd"])
    null = null_of(arbiter["flip"])
    print(f"two-point fit (runs pump_low, pump_high): {line['slope'] * 1e12:.2f} ps a code on average; loop model "
          f"src_mismatch {fit['src_mismatch'] * 100:+.2f} %, trim_step {fit['trim_step'] * 100:.3f} %, "
          f"arb_offset {-arbiter['flip'] * 1e12:+.1f} ps; estimated null at code {null:.2f}", flush=True)
    t0, cpu = time.time(), cpu_used()
    params, bands = model_parameters(env, folder, lock, arbiter, fit)
    print(f"model files written through the model bench's generator, {time.time() - t0:.0f} s, "
          f"{cpu_used() - cpu:.0f} s of CPU", flush=True)
    t0, cpu = time.time(), cpu_used()
    found = model_search(folder, params, bands, lock, phase_at(16))
    decided = "done" if found["done"] else "fail" if found["fail"] else "no decision"
    print(f"run search (loop model, result {found['from']}): trim 16 -> {found['code']}, {decided}"
          + (f", {found['cycles']} cycles" if found["cycles"] is not None else "") + f", {time.time() - t0:.0f} s, "
          f"{cpu_used() - cpu:.0f} s of CPU", flush=True)

    # spur and static phase error at the chosen code
    code = found["code"]
    # Take a tied run at the chosen code in place of run pump_chosen once it has settled as closely.
    runs = {low: ("pump_low", first), high: ("pump_high", second)}
    chosen_from = reused_run(code, runs, RESIDUAL_CHOSEN)
    if chosen_from:
        chosen = dict(runs[code][1], settled=True)
        print(f"run pump_chosen: trim {code} is the code of run {chosen_from}, whose window has settled within "
              f"{0.9 * RESIDUAL_CHOSEN * 1e12:.1f} ps (charge residual {chosen['residual'] * 1e12:+.2f} ps): "
              f"its figures stand for this run's", flush=True)
    else:
        chosen = tied_run(env, lock, folder, "pump_chosen", code, phase_at(code), CYCLES["chosen"], path, nodeset,
                          RESIDUAL_CHOSEN)
    spur = spur_dbc(kvco, chosen["ripple"], FREF)

    # figures, each with its run
    loop_phase = lock["loop_phase"]
    chosen_title = f"run pump_chosen (trim {code}" + (f", the window of run {chosen_from})" if chosen_from else ")")
    groups = [
        ("run pump_arbiter (open loop, the sample's own arbiter)",
         [("fb_path_ps", path * 1e12), ("arb_flip_ps", arbiter["flip"] * 1e12), ("arb_gap_ps", arbiter["gap"] * 1e12)]),
        (f"run pump_low (trim {low})", [(f"phase_t{low:02d}_ps", first["zero_charge"] * 1e12),
                                        (f"residual_t{low:02d}_ps", first["residual"] * 1e12),
                                        (f"cycles_t{low:02d}", first["cycles"])]),
        (f"run pump_high (trim {high})", [(f"phase_t{high:02d}_ps", second["zero_charge"] * 1e12),
                                          (f"residual_t{high:02d}_ps", second["residual"] * 1e12),
                                          (f"cycles_t{high:02d}", second["cycles"])]),
        ("runs pump_low and pump_high (two-point fit) and the arbiter's flip of run pump_arbiter",
         [("pfd_kpd", kpd), ("pfd_reset_ps", reset * 1e12), ("phase_step_ps", line["slope"] * 1e12),
          ("null_code_est", null), ("phase_t16_ps", phase_at(16) * 1e12),
          ("model_src_mismatch_pct", fit["src_mismatch"] * 100), ("model_trim_step_pct", fit["trim_step"] * 100)]),
        (f"loop bench, settling run at trim 16 ({lock['run']})", [("loop_phase_t16_ps", loop_phase * 1e12)]),
        ("this bench's settled phase at trim 16 against the loop bench's",
         [("phase_t16_vs_loop_ps", (phase_at(16) - loop_phase) * 1e12)]),
        ("run search (loop model)", [("trim_code_start", 16), ("trim_code", code),
                                     ("trim_done", -1 if found["done"] is None else found["done"]),
                                     ("trim_fail", -1 if found["fail"] is None else found["fail"]),
                                     ("trim_cycles", -1 if found["cycles"] is None else found["cycles"]),
                                     ("trim_stop_margin", stop_margin(code))]),
        (chosen_title, [("phase_error_signed_ps", chosen["mean"] * 1e12),
                        ("phase_zero_charge_ps", chosen["zero_charge"] * 1e12),
                        ("phase_error_ps", worst_phase(chosen["mean"], chosen["zero_charge"]) * 1e12),
                        ("phase_residual_ps", chosen["residual"] * 1e12),
                        ("phase_settled", int(chosen["settled"])), ("cycles_chosen", chosen["cycles"]),
                        ("arb_early_votes", chosen["early"]),
                        ("ripple_uv", chosen["ripple"] * 1e6), ("spur_dbc", spur)])]
    for title, figures in groups:
        print(f"-- {title}")
        for name, value in figures:
            print(f"{name} = {value:.5g}" if isinstance(value, float) else f"{name} = {value}")
    print("-- every ngspice run of this sample")
    ngrun.print_tally()
    print(f"cpu_s = {cpu_used():.0f}")
    print(f"runtime_s = {time.time() - start:.0f}")

    # judge the sample
    failures = []
    failure, note = search_verdict(found)
    if failure:
        failures.append(failure)
    if note:
        print(note)
    failure = unsettled("pump_chosen", chosen, RESIDUAL_CHOSEN)
    if failure:
        failures.append(failure)
    for failure in failures:
        print(f"pump bench: {failure}", file=sys.stderr)
    return 1 if failures else 0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    return search_main(argv) if "--search" in argv else ci_main(argv)


def search_main(argv=None):
    """The whole search on transistors: the logic trims the pump through d_cosim (bench pump_search)."""
    parser = argparse.ArgumentParser(description="Pump bench, whole search on transistors")
    parser.add_argument("--search", action="store_true", help="the whole search (this form)")
    parser.add_argument("--planted-mismatch", type=float, default=0.0,
                        help="design run: extra source current, as a share of the source (0.1, -0.1)")
    parser.add_argument("--trim-tied", type=int, default=None,
                        help="design run: trim code tied, no logic (runs --cycles reference cycles)")
    parser.add_argument("--decisions", type=int, default=DECISIONS, help="trim decisions allowed")
    parser.add_argument("--cycles", type=int, default=80, help="length of a --trim-tied run")
    args = parser.parse_args(argv)
    start = time.time()
    env = ngrun.signoff_env()
    folder = Path(env["SIGNOFF_DIR"])
    vdd = float(env["SIGNOFF_VDD"])
    corner = env["SIGNOFF_CORNER"].split("_")[0]

    # measure the ring around its lock point
    fit = fit_oscillator(env, folder, corner)
    print(f"band = {fit['band']}")
    print(f"vctl_lock_v = {fit['vlock']:.4f}")
    print(f"kvco_mhz_per_v = {fit['kvco'] / 1e6:.2f}", flush=True)

    # plan the run: lock, then each decision's settling and samples, then the window
    with_pherr = pin_count(env["SIGNOFF_NETLIST"], "pfd") == 9
    t_ref = 10e-9
    if args.trim_tied is None:
        cycles = LOCK_CYCLES + (args.decisions - 1) * DECISION_CYCLES + AFTER_CYCLES
        trim = TRIM_START
    else:
        cycles = args.cycles
        trim = args.trim_tied
    checks = cycles // CHECK_CYCLES
    tstop = t_ref + (checks * CHECK_CYCLES + 2) * PERIOD
    control = stop_script(t_ref + (CHECK_CYCLES - 0.1) * PERIOD, CHECK_CYCLES * PERIOD, checks,
                          -(-AFTER_CYCLES // CHECK_CYCLES), vdd / 2)
    logic = None
    if args.trim_tied is None:
        so_path = cosim.build(folder / "logic")
        straps = {"n": N_DIV, "band": fit["band"], "trim": TRIM_START,
                  "enable": 1, "start": 1, "start_in_acquire": 1, "trim_en": 1}
        hold = {"en": 1, "pre": 0}
        hold.update({f"n{k}": b for k, b in enumerate(bits(N_DIV, 5))})
        hold.update({f"trim{k}": b for k, b in enumerate(bits(TRIM_START, 5))})
        logic = unloaded(cosim.lines(so_path, logic_nodes(), straps, vdd=vdd, netlist=env["SIGNOFF_NETLIST"],
                                     hold=hold, hold_until=T_RELEASE))
    theta0 = align_feedback(env, fit, folder, trim, args.planted_mismatch, t_ref, with_pherr, logic)
    deck = loop_deck(env, fit, tstop, STEP, trim, args.planted_mismatch, theta0, t_ref, with_pherr, control, logic)
    print(f"loop run: up to {cycles} reference cycles, pherr {'from the pfd cell' if with_pherr else 'tied low'}",
          flush=True)
    log = ngrun.run(deck, folder, "pump")
    steps = ngrun.measures(log, ["steps"])["steps"]
    print(f"steps = {steps:.0f}", flush=True)

    # read edges and codes
    names = ["time", "v(ref)", "v(fb)", "v(vctl)", "v(t0)", "v(t1)", "v(t2)", "v(t3)", "v(t4)", "v(lock)",
             "v(cal_done)", "v(trim_fail)"]
    data = read_run(folder / "pump.txt", names)
    t = data["time"]
    ref_edges = measure.crossings(t, data["v(ref)"], vdd / 2, "rise")
    fb_edges = measure.crossings(t, data["v(fb)"], vdd / 2, "rise")
    ref_edges = ref_edges[ref_edges < t[-1] - PERIOD / 2]
    codes = codes_at(t, [data[f"v(t{k})"] for k in range(5)], ref_edges, vdd / 2)
    errors = measure.phase_errors(ref_edges, fb_edges, PERIOD)
    with open(folder / "trim_walk.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["cycle", "t_ref_ns", "trim", "phase_error_ps"])
        for k, (edge, code, error) in enumerate(zip(ref_edges, codes, errors)):
            writer.writerow([k, f"{edge * 1e9:.3f}", code, f"{error * 1e12:.2f}"])

    # judge the search: the logic's cal done or trim fail ends it
    done_cycle = first_high(t, data["v(cal_done)"], ref_edges, vdd / 2)
    failed = bool(data["v(trim_fail)"][-1] > vdd / 2)
    walk = step_errors(codes, errors)
    for code, error, count in walk:
        print(f"trim {code:2d}: mean phase error {error * 1e12:8.2f} ps over the last {count} cycles at it")
    if args.trim_tied is not None:
        first = len(codes) - WINDOW
    elif done_cycle is None and not failed:
        raise BenchError(f"the search ended without a decision (no cal done, no trim fail) within "
                         f"{args.decisions} decisions' cycles: codes {codes[0]} -> {codes[-1]}")
    elif done_cycle is None:
        first = len(codes) - WINDOW
    else:
        first = done_cycle + SETTLE_CYCLES
    judged = {"start": int(codes[0]), "steps": int(np.count_nonzero(np.diff(codes)))}

    # measure at the trimmed code
    begin = quiet_window(codes, first)
    window = ref_edges[begin:begin + WINDOW]
    error = mean_phase_error(window, fb_edges, PERIOD)
    ripple = fundamental_peak(t, data["v(vctl)"], window[0] - PERIOD / 2, PERIOD, WINDOW)
    spur = spur_dbc(fit["kvco"], ripple, FREF)

    print(f"trim_code_start = {judged['start']}")
    print(f"trim_code_final = {codes[begin]}")
    print(f"trim_steps = {judged['steps']}")
    print(f"planted_mismatch_pct = {100 * args.planted_mismatch:.1f}")
    print(f"phase_error_signed_ps = {error * 1e12:.2f}")
    print(f"phase_error_ps = {abs(error) * 1e12:.2f}")
    print(f"ripple_uv = {ripple * 1e6:.3f}")
    high = vdd / 2
    locked = bool(np.all(np.interp(window, t, data["v(lock)"]) > high))
    print(f"logic_lock_in_window = {int(locked)}")
    print(f"logic_cal_done = {int(data['v(cal_done)'][-1] > high)}")
    print(f"logic_trim_fail = {int(data['v(trim_fail)'][-1] > high)}")
    print(f"spur_dbc = {spur:.2f}")
    ngrun.print_tally()
    print(f"cpu_s = {cpu_used():.0f}")
    print(f"runtime_s = {time.time() - start:.0f}")
    if args.trim_tied is None and not locked:
        raise BenchError("the logic's lock was low in the measurement window")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngrun.SimulationError, measure.MeasureError, cosim.CosimError, BenchError) as error:
        print(f"pump bench failed: {error}", file=sys.stderr)
        sys.exit(1)
