#!/usr/bin/env python3
"""Power-up bench"""
import argparse
import math
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import cosim  # noqa: E402
import icpscale  # noqa: E402
import loop  # noqa: E402
import measure  # noqa: E402
import ngrun  # noqa: E402

ROOT = ngrun.ROOT
FREF = 50e6
PERIOD = 1 / FREF
N_DIV = 13
TRIM_PRESET = 16
RAMP = 10e-6
VCTL_LIMIT_MV = 20.0

# Straps: enable and start, so the logic runs its bias wait and band search
CFG_MODE = 0b0011

# The preset band must differ from the first trial's band (8), whose pins mark the search
BAND_PRESET = 4
FIRST_TRIAL_BAND = 8

# Reference and reset schedule
# The reference falls at T_LOAD, so the logic loads its straps under reset, and runs from
# T_FIRST; rst_n rises at T_RELEASE, at the start of the supply ramp, or at POWERUP_RELEASE_US
# when that is set (a design run with the reset held through the ramp).
T_LOAD = 0.1e-9
T_RELEASE = 5e-9
T_HOLD = 5e-9
T_FIRST = 10e-9
T_EDGE = 100e-12

# Cycles from the release of rst_n to the sequencer's leaving IDLE
IDLE_CYCLES = 5

# The fb count reaches the sequencer 2.5 reference periods after its sample, so a window
# that the sequencer closes on rising edge b counted fb edges up to falling edge b - 3.
SYNC_FALLS = 3

# Read COUNT this many cycles after the first count, while the second trial settles
READ_AFTER = 17

# Ring kicks
# A symmetric two-stage ring may never start in a noiseless run, so the bench kicks o1p with
# 50 uA for 1 ns every 0.25 us until 8 reference periods before the count window.
KICK_EVERY = 0.25e-6
KICK_CURRENT = 50e-6
KICK_LENGTH = 1e-9

# Largest time step: about 30 steps a period of the ring at 800 MHz
STEP = 40e-12

# Simulated time between progress lines
PROGRESS_EVERY = 0.25e-6

PROBES = ["v(vdd)", "v(ref)", "v(fb)", "v(clk_out)", "v(xpll.o1p)", "v(xpll.o1n)", "v(xpll.vctl)",
          "v(xpll.vmid)", "v(xpll.xlpf.nz)", "v(xpll.iu)", "v(pre)", "v(en)", "v(rstb)"] + [
    f"v(b{k})" for k in range(4)] + [f"v(st{k})" for k in range(8)]


def sequencer_timing(path=ROOT / "rtl" / "pll_pkg.sv"):
    """BIAS_CYCLES, SETTLE_CYCLES and SEARCH_WINDOW from the logic's package."""
    text = Path(path).read_text()
    values = {}
    for name in ("BIAS_CYCLES", "SETTLE_CYCLES", "SEARCH_WINDOW"):
        found = re.search(rf"\b{name}\s*=\s*(\d+)\s*;", text)
        if not found:
            raise measure.MeasureError(f"{path}: no {name}")
        values[name] = int(found.group(1))
    return values


def schedule(timing):
    """Reference cycles (rising edges after the release) of the first count and of the COUNT read."""
    first = IDLE_CYCLES + timing["BIAS_CYCLES"] + timing["SETTLE_CYCLES"] + timing["SEARCH_WINDOW"]
    return first, first + READ_AFTER


def release_time():
    """rst_n's release: T_RELEASE, or POWERUP_RELEASE_US when set; never within 2 ns of a rising edge."""
    text = os.environ.get("POWERUP_RELEASE_US", "")
    try:
        release = float(text) * 1e-6 if text else T_RELEASE
    except ValueError:
        raise measure.MeasureError(f"POWERUP_RELEASE_US = {text!r} is not a number") from None
    phase = (release - T_FIRST) % PERIOD
    if not T_HOLD <= release or min(phase, PERIOD - phase) < 2e-9:
        raise measure.MeasureError(f"release at {release * 1e6:.4f} us is before the strap hold ends or near a rising edge")
    return release


def rising_edge(cycle, release=T_RELEASE):
    """Time of the reference's rising edge of a cycle counted from the release (cycle 1 first)."""
    first = T_FIRST + max(0, math.ceil((release - T_FIRST) / PERIOD)) * PERIOD
    return first + (cycle - 1) * PERIOD


def reference(tstop, vdd):
    """PWL of the reference: high from t = 0, a falling edge at T_LOAD, 50 MHz from T_FIRST."""
    points = [(0.0, vdd), (T_LOAD, vdd), (T_LOAD + T_EDGE, 0.0)]
    for k in range(int((tstop - T_FIRST) / PERIOD) + 1):
        edge = T_FIRST + k * PERIOD
        points += [(edge, 0.0), (edge + T_EDGE, vdd), (edge + PERIOD / 2, vdd), (edge + PERIOD / 2 + T_EDGE, 0.0)]
    return "pwl(" + " ".join(f"{t:.6g} {v:.4g}" for t, v in points) + ")"


def kicks(t_last):
    """PWL of the ring's kick current: KICK_LENGTH pulses every KICK_EVERY up to t_last."""
    points = [(0.0, 0.0)]
    t = KICK_EVERY
    while t + KICK_LENGTH < t_last:
        points += [(t, 0.0), (t + T_EDGE, KICK_CURRENT), (t + KICK_LENGTH, KICK_CURRENT),
                   (t + KICK_LENGTH + T_EDGE, 0.0)]
        t += KICK_EVERY
    return "pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


def logic_nodes():
    """The logic's nodes: codes on the IP's own supply, inputs from the level-scaled nets, STATUS out."""
    nodes = loop.logic_nodes()
    nodes.update({"fb": "fbl", "pherr": "pherrl", "early": "earlyl", "vdd": "vdd"})
    nodes.update({f"status{k}": f"st{k}" for k in range(8)})
    return nodes


def preset_codes():
    codes = {"en": 1, "pre": 1, "rstb": 0}
    codes.update({f"band{k}": v for k, v in enumerate(loop.bits(BAND_PRESET, 4))})
    codes.update({f"n{k}": v for k, v in enumerate(loop.bits(N_DIV, 5))})
    codes.update({f"trim{k}": v for k, v in enumerate(loop.bits(TRIM_PRESET, 5))})
    return codes


def deck(env, logic, tstop, step, t_kick_end, release):
    """The PLL top on a supply that ramps from 0 to vdd in RAMP, with the logic in co-simulation."""
    vdd = float(env["SIGNOFF_VDD"])
    top = (ROOT / "cells/pll.spice").read_text()
    floor = 0.05 * vdd
    body = [f"* power-up bench, {env['SIGNOFF_CORNER']}", f".include {env['SIGNOFF_HEADER']}",
            f".include {env['SIGNOFF_NETLIST']}", ".option method=trap rshunt=1e12", "vvss vss 0 0", loop.DRIVER, top,
            f"Vsup vdd 0 pwl(0 0 {RAMP:.6g} {vdd}) $ the IP's supply ramp",
            f"Vbench vddb 0 {vdd} $ the reference driver, as the converter's clock tree",
            f"Vref refs 0 {reference(tstop, vdd)}", "Rref refs refa 50 $ source impedance",
            "xrefbuf refa ref vddb vss refdrv",
            "Cout clk_out vss 200f $ the converter's clock input",
            f"Vrstn rst_n 0 pwl(0 0 {release:.6g} 0 {release + T_EDGE:.6g} {vdd}) $ the logic's reset",
            "xpll ref en rstb b0 b1 b2 b3 n0 n1 n2 n3 n4 t0 t1 t2 t3 t4 sc0 sc1 sc2 sc3 pre clk_out fb early pherr vdd vss pll",
            "* Scale the logic's inputs to the bench level: the logic shares the IP's supply, so its",
            "* threshold is half the ramping supply, where the bridges' threshold is fixed.",
            *[f"B{name}l {name}l 0 v = {vdd} * v({name}) / max(v(vdd), {floor:.4g}) $ bench element: level"
              for name in ("fb", "pherr", "early")],
            f"Ikick 0 xpll.o1p {kicks(t_kick_end)} $ bench element: ring kick"]
    body += icpscale.ties(icpscale.code(env))
    body += logic
    return "\n".join(body) + f"""
* Restore trtol to its default: ngspice lowers it to 1 when XSPICE devices are present, which doubles the steps.
.option xtrtol=7
.save {' '.join(PROBES)}
.tran {step:.4g} {tstop:.6g}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{progress_script(tstop)}
let steps = length(time)
print steps
wrdata powerup.txt {' '.join(PROBES)}
.endc
.end
"""


def progress_script(tstop):
    """Control lines that run to tstop and append a line to progress.txt at every PROGRESS_EVERY."""
    marks = [PROGRESS_EVERY * k for k in range(1, int(tstop / PROGRESS_EVERY) + 1) if PROGRESS_EVERY * k < tstop]
    lines, command = [], "run"
    for mark in marks:
        lines += [f"stop when time > {mark:.6g}", command, f'echo "{mark * 1e6:.2f} us" >> progress.txt', "delete all"]
        command = "resume"
    return "\n".join(lines + [command])


def run(deck_text, folder, name):
    """Run a deck as ngrun.run does, printing each progress mark with the wall time it took."""
    folder = Path(folder)
    (folder / f"{name}.sp").write_text(deck_text)
    marks = folder / "progress.txt"
    marks.write_text("")
    start, seen = time.time(), 0
    with open(folder / f"{name}.log", "w") as log_file:
        process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log_file, stderr=subprocess.STDOUT)
        while process.poll() is None:
            time.sleep(5)
            lines = marks.read_text().split()
            for k in range(seen, len(lines) // 2):
                print(f"powerup: {lines[2 * k]} us simulated after {time.time() - start:.0f} s", flush=True)
            seen = max(seen, len(lines) // 2)
    log = (folder / f"{name}.log").read_text()
    bad = ngrun.FATAL.search(log)
    if process.returncode != 0 or bad:
        where = bad.group(0) if bad else f"exit code {process.returncode}"
        raise ngrun.SimulationError(f"ngspice run {name} failed ({where}); see {folder / (name + '.log')}")
    return log


# --- measurements

def code_series(data, prefix, width, threshold):
    """A code at every sample from its bit nodes PREFIX0.., each bit high above threshold (a
    number or an array of one value a sample)."""
    value = np.zeros(len(data["time"]), int)
    for k in range(width):
        name = f"v({prefix}{k})"
        if name not in data:
            raise measure.MeasureError(f"no {name} in the waveforms")
        value += (data[name] > threshold).astype(int) << k
    return value


def runs(t, flags):
    """(start, end) times of each run of true flags, the end at the first sample after it."""
    flags = np.concatenate(([False], np.asarray(flags, bool), [False]))
    edges = np.nonzero(np.diff(flags.astype(int)))[0]
    ends = np.minimum(edges[1::2], len(t) - 1)
    return [(float(t[a]), float(t[b])) for a, b in zip(edges[0::2], ends)]


def first_search_change(t, band, trial, after, hold=PERIOD / 2):
    """(time the band pins first read the trial band after `after`, time they first leave it),
    each state held at least `hold`: the code pins on a low supply pass through other codes
    as their bits cross at different times."""
    t, band = np.asarray(t, float), np.asarray(band)
    if t.shape != band.shape or len(t) < 2 or np.any(np.diff(t) < 0):
        raise measure.MeasureError("time and band arrays differ in shape, hold under two points or run backwards")
    held = [(a, b) for a, b in runs(t, (band == trial) & (t > after)) if b - a >= hold]
    if not held:
        raise measure.MeasureError(f"the band pins never hold {trial} after {after * 1e6:.3f} us: no band search")
    start = held[0][0]
    left = [(a, b) for a, b in runs(t, (band != trial) & (t > start)) if b - a >= hold or b >= t[-1]]
    if not left:
        raise measure.MeasureError(f"the band pins stay at {trial} to the end: the first count was not taken")
    return start, left[0][0]


def count_window(ref_falls, t_change, period, window, sync=SYNC_FALLS):
    """(start, end) of the fb count of a search trial whose band pins change at t_change: the
    change follows the reference's falling edge b, and the count covers the `window` periods
    ending at falling edge b - sync."""
    falls = np.asarray(ref_falls, float)
    if len(falls) < 2 or np.any(np.diff(falls) <= 0):
        raise measure.MeasureError("fewer than two reference falling edges, or edges out of order")
    before = np.nonzero(falls < t_change)[0]
    if len(before) == 0 or t_change - falls[before[-1]] > period / 2:
        raise measure.MeasureError(f"no reference falling edge within half a period before {t_change * 1e6:.4f} us")
    b = before[-1]
    if b - sync - window < 0:
        raise measure.MeasureError("the count window reaches before the first reference falling edge")
    start, end = falls[b - sync - window], falls[b - sync]
    if not abs((end - start) / (window * period) - 1) < 0.01:
        raise measure.MeasureError(f"the count window spans {(end - start) * 1e9:.2f} ns, not {window} periods")
    return float(start), float(end)


def edges_in(edges, start, end):
    """Edges in (start, end], as a counter sampled at start and end counts them."""
    edges = np.asarray(edges, float)
    return int(np.sum((edges > start) & (edges <= end)))


def ring_count(ring_edges, start, end, n, least=8):
    """The ring's frequency from its own rising edges inside [start, end], and the count it gives
    over the window: f_ring * (end - start) / n."""
    if n <= 0 or not end > start:
        raise measure.MeasureError("the divider ratio must be positive and the window must have a length")
    edges = np.asarray(ring_edges, float)
    inside = edges[(edges >= start) & (edges <= end)]
    if len(inside) < least:
        raise measure.MeasureError(f"{len(inside)} ring edges in the count window; at least {least} needed")
    f = (len(inside) - 1) / (inside[-1] - inside[0])
    return float(f), float(f * (end - start) / n)


def register_at(data, prefix, width, t, threshold):
    """A register's value read from its bit nodes at time t."""
    value = 0
    for k in range(width):
        name = f"v({prefix}{k})"
        if name not in data:
            raise measure.MeasureError(f"no {name} in the waveforms")
        value |= int(np.interp(t, data["time"], data[name]) > threshold) << k
    return value


def figures(data, vdd, n, timing, release=T_RELEASE):
    """The run's figures, by name."""
    t = data["time"]
    supply = data["v(vdd)"]
    first_cycle, read_cycle = schedule(timing)

    # Find the first count from the band pins
    band = code_series(data, "b", 4, supply / 2)
    t_search, t_change = first_search_change(t, band, FIRST_TRIAL_BAND, release)
    falls = measure.crossings(t, data["v(ref)"], vdd / 2, "fall")
    start, end = count_window(falls, t_change, PERIOD, timing["SEARCH_WINDOW"])

    # Read the logic's COUNT while the second trial settles
    t_read = rising_edge(read_cycle, release) - PERIOD / 4
    if not t_change < t_read < t_change + (timing["SETTLE_CYCLES"] + timing["SEARCH_WINDOW"] - 2) * PERIOD:
        raise measure.MeasureError(f"the COUNT read at {t_read * 1e6:.4f} us is not in the second trial "
                                   f"(first count at {t_change * 1e6:.4f} us)")
    count = register_at(data, "st", 8, t_read, vdd / 2)

    # Count fb as the logic sees it, and the ring from its own edges
    fb_edges = measure.crossings(t, data["v(fb)"] - supply / 2, 0.0, "rise")
    ring_edges = measure.crossings(t, data["v(xpll.o1p)"] - data["v(xpll.o1n)"], 0.0, "rise")

    # Keep the other figures when the ring does not run: a dead ring is a result
    ring_inside = edges_in(ring_edges, start, end)
    try:
        f_ring, count_ring = ring_count(ring_edges, start, end, n)
    except measure.MeasureError as error:
        print(f"powerup: no ring frequency in the count window ({error})", flush=True)
        f_ring, count_ring = math.nan, math.nan

    # Compare vctl and C1's plate with vmid at the count and over its window
    window = (t >= start) & (t <= end)
    if np.sum(window) < 2:
        raise measure.MeasureError("fewer than two samples in the count window")
    vmid = data["v(xpll.vmid)"]
    error = data["v(xpll.vctl)"] - vmid

    def at(name):
        return float(np.interp(end, t, data[name]))

    pre_low = data["v(pre)"][window] < supply[window] / 2
    return {"release_us": release * 1e6, "t_search_us": t_search * 1e6, "t_first_count_us": end * 1e6, "first_count_cycle": first_cycle,
            "vdd_at_count_v": at("v(vdd)"), "vmid_v": at("v(xpll.vmid)"), "vctl_v": at("v(xpll.vctl)"),
            "vctl_minus_vmid_mv": float(np.interp(end, t, error)) * 1e3,
            "vctl_minus_vmid_max_mv": float(np.max(np.abs(error[window]))) * 1e3,
            "c1_minus_vmid_mv": (at("v(xpll.xlpf.nz)") - at("v(xpll.vmid)")) * 1e3,
            "iu_v": at("v(xpll.iu)"), "pre_held": int(not np.any(pre_low)), "first_count": count,
            "fb_window_count": edges_in(fb_edges, start, end), "ring_edges": ring_inside, "ring_mhz": f_ring / 1e6,
            "count_ring": count_ring, "count_error": count - count_ring}


# --- main

class Stages:
    """Wall and simulator CPU seconds of each stage since the one before."""

    def __init__(self):
        self.wall, self.cpu, self.parts = time.time(), self._cpu(), []

    @staticmethod
    def _cpu():
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        return usage.ru_utime + usage.ru_stime

    def done(self, name):
        wall, cpu = time.time(), self._cpu()
        self.parts.append((name, wall - self.wall, cpu - self.cpu))
        print(f"powerup: {name} stage took {wall - self.wall:.0f} s", flush=True)
        self.wall, self.cpu = wall, cpu

    def report(self):
        for name, wall, cpu in self.parts:
            print(f"{name}_s = {wall:.0f}")
            print(f"{name}_cpu_s = {cpu:.0f}")


INTEGERS = {"first_count_cycle", "pre_held", "first_count", "fb_window_count", "ring_edges"}


def main():
    parser = argparse.ArgumentParser(description="Power-up bench")
    parser.add_argument("--tstop", type=float, default=0.0,
                        help="design only: run this piece of the power-up and report its steps, no judgement")
    parser.add_argument("--step", type=float, default=STEP, help="largest time step, s")
    parser.add_argument("--measure", metavar="FOLDER", help="design only: measure a finished run's powerup.txt again")
    args = parser.parse_args()
    if args.measure:
        vdd = float(ngrun.signoff_env()["SIGNOFF_VDD"])
        report(figures(measure.read_wrdata(Path(args.measure) / "powerup.txt"), vdd, N_DIV, sequencer_timing(),
                       release_time()))
        return 0
    start = time.time()
    stages = Stages()
    env = ngrun.signoff_env()
    folder = Path(env["SIGNOFF_DIR"])
    vdd = float(env["SIGNOFF_VDD"])
    timing = sequencer_timing()
    first_cycle, read_cycle = schedule(timing)
    release = release_time()

    # Build the logic, with a write to COUNT that puts the first count on reg_rdata
    # A write to COUNT changes nothing, and the wrapper shows the addressed register while it
    # writes; otherwise it reads STATUS.
    so_path = cosim.build(folder)
    straps = {"n": N_DIV, "band": BAND_PRESET, "trim": TRIM_PRESET, "mode": CFG_MODE}
    logic = cosim.lines(so_path, logic_nodes(), straps, writes=[(read_cycle, 5, 0)], vdd=vdd,
                        netlist=env["SIGNOFF_NETLIST"], hold=preset_codes(), hold_until=T_HOLD)
    stages.done("build")

    # Run the power-up to one period after the COUNT read
    window_start = rising_edge(first_cycle - timing["SEARCH_WINDOW"] - SYNC_FALLS, release)
    tstop = args.tstop or rising_edge(read_cycle, release) + PERIOD
    print(f"powerup: {RAMP * 1e6:.0f} us supply ramp to {vdd} V, rst_n released at {release * 1e6:.3f} us, "
          f"first count at reference cycle {first_cycle}, "
          f"run to {tstop * 1e6:.3f} us, largest step {args.step * 1e12:.0f} ps", flush=True)
    log = run(deck(env, logic, tstop, args.step, window_start - 8 * PERIOD, release), folder, "powerup")
    steps = ngrun.measures(log, ["steps"])["steps"]
    stages.done("run")

    data = measure.read_wrdata(folder / "powerup.txt")
    print(f"steps = {steps:.0f}")
    print(f"tstop_us = {data['time'][-1] * 1e6:.4f}")
    if args.tstop:
        # Report the piece's end: the supply and the ring's frequency over its last 100 ns
        t = data["time"]
        edges = measure.crossings(t, data["v(xpll.o1p)"] - data["v(xpll.o1n)"], 0.0, "rise")
        edges = edges[edges > t[-1] - 100e-9]
        print(f"vdd_end_v = {data['v(vdd)'][-1]:.4f}")
        print(f"vctl_minus_vmid_end_mv = {(data['v(xpll.vctl)'][-1] - data['v(xpll.vmid)'][-1]) * 1e3:.2f}")
        if len(edges) >= 3:
            print(f"ring_end_mhz = {(len(edges) - 1) / (edges[-1] - edges[0]) / 1e6:.2f}")
        else:
            print(f"powerup: {len(edges)} ring edges in the last 100 ns", flush=True)
        stages.report()
        print(f"runtime_s = {time.time() - start:.0f}")
        return 0

    report(figures(data, vdd, N_DIV, timing, release))
    stages.done("measure")
    stages.report()
    print(f"runtime_s = {time.time() - start:.0f}")
    return 0


def report(found):
    """One line a figure, then the two judgements; a figure without a value is named as such."""
    for name, value in found.items():
        if not math.isfinite(value):
            print(f"{name}: no value")
        else:
            print(f"{name} = {int(value)}" if name in INTEGERS else f"{name} = {value:.6g}")
    print(f"vctl_ok = {int(abs(found['vctl_minus_vmid_mv']) <= VCTL_LIMIT_MV)}")
    print(f"count_ok = {int(abs(found['count_error']) < 1)}")


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngrun.SimulationError, measure.MeasureError, cosim.CosimError, icpscale.ScaleError) as error:
        print(f"power-up bench failed: {error}", file=sys.stderr)
        sys.exit(1)
