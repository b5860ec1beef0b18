#!/usr/bin/env python3
"""Pump bench."""
import argparse
import csv
import math
import re
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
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

# Band and first guess of the lock point at each corner, from the loop bench's design runs.
# The bench measures the ring itself around the guess and fails if the lock point lies far off.
BAND = {"tt": 5, "ss": 2, "ff": 10}
VCTL_GUESS = {"tt": 0.626, "ss": 0.614, "ff": 0.548}
VCTL_SPAN = 0.02
VCTL_WINDOW = (0.40, 0.85)

# Output stage of the divider, taken device by device from the div cell of the netlist.
FB_STAGE = ("XPS2", "XNS2", "XPO1", "XNO1", "XPO2", "XNO2")

# Run plan in reference cycles: the logic's lock (about 55 cycles), its wait of 64 cycles and
# first 16 samples, then one decision every 16 cycles of settling and 16 samples, then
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


def judge_trim(codes, reversals_needed=2):
    """Steps of the trim code and the cycle where it has reversed direction twice.

    Returns a dict: start, steps (count up to convergence), converged_cycle (index into
    codes, or None), directions (+1/-1 a step). A jump of more than one code raises.
    """
    codes = np.asarray(codes, dtype=int)
    if len(codes) < 2:
        raise measure.MeasureError("fewer than two code samples")
    change = np.nonzero(np.diff(codes))[0] + 1
    directions = []
    reversals = 0
    converged = None
    for k, cycle in enumerate(change):
        delta = int(codes[cycle] - codes[cycle - 1])
        if abs(delta) != 1:
            raise measure.MeasureError(f"trim code jumped by {delta} at cycle {cycle}")
        if directions and delta != directions[-1]:
            reversals += 1
        directions.append(delta)
        if reversals >= reversals_needed and converged is None:
            converged = int(cycle)
            steps = k + 1
    if converged is None:
        steps = len(directions)
    return {"start": int(codes[0]), "steps": steps, "converged_cycle": converged, "directions": directions}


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
    band = BAND[corner]
    centre = VCTL_GUESS[corner]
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
    """The ring's triode loads, copied from the ring cell with their drains on a bench source:
    the gate load that the ring puts on vctl."""
    loads = [line.split("$")[0].split() for line in subckt_lines(netlist, "ring")
             if len(line.split()) > 2 and line.split()[2] == "vctl"]
    if not loads:
        raise BenchError("ring cell: no device gated by vctl")
    out = []
    for words in loads:
        out.append(" ".join([words[0] + "_load", "vring", "vctl", "vdd", "vdd"] + words[5:]))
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
.ic v(vctl)={fit['vlock']:.5f} v(xlpf.nz)={fit['vlock']:.5f} v(xvco.th)={theta0:.6f} v(xpfd.rn)=0
.ic {preset}
.save {VECTORS}
.tran {step:.4g} {tstop:.6g}
.control
set wr_singlescale
set wr_vecnames
{control or "run"}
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
    read the trim code at each stop, and end the run `after` stops past the code's second
    reversal (or at the last of `checks` stops)."""
    code = " + ".join(f"{1 << k}*(v(t{k})[n] gt {level:.3f})" for k in range(5))
    return f"""let tnext = {first:.6g}
let k = 0
let last = -1
let dir = 0
let rev = 0
let kstop = {checks}
stop when time > $&tnext
run
while k lt {checks}
  let n = length(time) - 1
  let code = {code}
  echo trim check $&k code $&code reversals $&rev
  if last ge 0
    if code ne last
      let d = code - last
      if dir ne 0
        if d ne dir
          let rev = rev + 1
        end
      end
      let dir = d
      if rev ge 2
        if kstop eq {checks}
          let kstop = k + {after}
        end
      end
    end
  end
  let last = code
  if v(cal_done)[n] gt {level:.3f}
    if kstop eq {checks}
      let kstop = k + {after}
    end
  end
  if v(trim_fail)[n] gt {level:.3f}
    echo trim fail
    break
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


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--planted-mismatch", type=float, default=0.0,
                        help="design run: extra source current, as a share of the source (0.1, -0.1)")
    parser.add_argument("--trim-tied", type=int, default=None,
                        help="design run: trim code tied, no logic (runs --cycles reference cycles)")
    parser.add_argument("--decisions", type=int, default=DECISIONS, help="trim decisions allowed")
    parser.add_argument("--cycles", type=int, default=80, help="length of a --trim-tied run")
    args = parser.parse_args()
    start = time.time()
    env = ngrun.signoff_env()
    folder = Path(env["SIGNOFF_DIR"])
    vdd = float(env["SIGNOFF_VDD"])
    corner = env["SIGNOFF_CORNER"].split("_")[0]
    if corner not in BAND:
        raise BenchError(f"no band for corner {env['SIGNOFF_CORNER']}")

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

    # judge the trim: two reversals, or the logic's own end on a tied vote
    judged = judge_trim(codes)
    done_cycle = first_high(t, data["v(cal_done)"], ref_edges, vdd / 2)
    by = "reversals"
    if judged["converged_cycle"] is None and done_cycle is not None and data["v(trim_fail)"][-1] < vdd / 2:
        judged["converged_cycle"] = done_cycle
        by = "vote"
    walk = step_errors(codes, errors)
    for code, error, count in walk:
        print(f"trim {code:2d}: mean phase error {error * 1e12:8.2f} ps over the last {count} cycles at it")
    if args.trim_tied is not None:
        first = len(codes) - WINDOW
    elif judged["converged_cycle"] is None:
        fail = " (the logic set trim fail)" if data["v(trim_fail)"][-1] > vdd / 2 else ""
        raise BenchError(f"trim not converged within {args.decisions} decisions{fail}: "
                         f"{judged['steps']} steps, codes {codes[0]} -> {codes[-1]}")
    else:
        first = judged["converged_cycle"] + SETTLE_CYCLES

    # measure at the trimmed code
    begin = quiet_window(codes, first)
    window = ref_edges[begin:begin + WINDOW]
    error = mean_phase_error(window, fb_edges, PERIOD)
    ripple = fundamental_peak(t, data["v(vctl)"], window[0] - PERIOD / 2, PERIOD, WINDOW)
    spur = spur_dbc(fit["kvco"], ripple, FREF)

    print(f"trim_code_start = {judged['start']}")
    print(f"trim_code_final = {codes[begin]}")
    print(f"trim_steps = {judged['steps']}")
    print(f"trim_converged_by_vote = {int(by == 'vote')}")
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
