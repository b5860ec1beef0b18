#!/usr/bin/env python3
"""Ring phase noise and jitter budget."""
import math
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import icpscale  # noqa: E402
import measure  # noqa: E402
import ngrun  # noqa: E402
from budget import phase_noise  # noqa: E402
from budget.loop import BudgetError  # noqa: E402

STEPS_PER_CYCLE = 200
SETTLE_CYCLES = 8                   # amplitude and period settle within START_CYCLES; cycle() checks the last 8
START_CYCLES = 2
NODES = ("o1p", "o1n", "o2p", "o2n")


def bits(value, width):
    return [(value >> k) & 1 for k in range(width)]


def tie(node, bit):
    return f"R{node} {node} {'vdd' if bit else 'vss'} 1"


def ring_circuit(env, band, vctl, n, c2, divider=True):
    """The ring at its lock point with its loop's loads; vctl from a source through 1 kohm and C2."""
    vdd = float(env["SIGNOFF_VDD"])
    lines = [
        f"* ring noise bench, corner {env['SIGNOFF_CORNER']}, band {band}, vctl {vctl:.4f} V",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        ".option method=trap",
        "vvss vss 0 0",
        f"Vsup vdd 0 {vdd}",
        f"Vctl vc 0 {vctl:.6f}",
        "Rctl vc vctl 1k $ bench element: control from a source through a resistor",
        f"Cctl vctl vdd {c2:.4g} $ the filter's C2, returned to vdd",
        tie("en", 1),
        *icpscale.bias(),
        "XMiu iu iu vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stands for the pump's diode that terminates iu",
        "xring vctl b0 b1 b2 b3 o1p o1n o2p o2n vdd vss ring",
        "xbuf o1p o1n ibuf out outd vdd vss buf",
        "xbufq o2p o2n ibuf outq outdq vdd vss buf",
        "xdiv outd n0 n1 n2 n3 n4 rstb fb vdd vss div" if divider else "Cdiv outd vss 15f $ the divider's clock-pin load",
        "Cout out vss 200f $ the converter's clock input",
        "Coutq outq vss 200f $ the dummy's output carries the same load",
        "Coutdq outdq vss 20f $ a divider-sized load on the dummy's outd",
        "Cfb fb vss 5f $ the divider output's wire" if divider else "* no divider",
        f"Vrst rs 0 pwl(0 0 1n 0 1.05n {vdd})",
        "Rrst rs rstb 1k",
    ]
    lines += [tie(f"b{k}", v) for k, v in enumerate(bits(band, 4))]
    lines += [tie(f"n{k}", v) for k, v in enumerate(bits(n, 5))]
    return lines


def transient_deck(env, circuit, f_est, cycles, name, kicks=""):
    vdd = float(env["SIGNOFF_VDD"])
    step = 1 / (STEPS_PER_CYCLE * f_est)
    tstop = cycles / f_est
    return "\n".join(circuit + ([kicks] if kicks else [])) + f"""
.ic v(o1p)={vdd * 0.75:.3f} v(o1n)={vdd * 0.6:.3f}
* the .ic above kicks the ring: a symmetric two-stage ring may never start in a noiseless run
.tran {step:.4g} {tstop:.6g} 0 {step:.4g}
.control
set wr_singlescale
set wr_vecnames
run
{ngrun.STATS}
wrdata {name}.txt v(o1p) v(o1n) v(o2p) v(o2n)
.endc
.end
"""


def cycle(path, vdd):
    """One settled cycle of the waveform: period, phase-0 time (rising zero crossing of o1p - o1n), data."""
    data = measure.read_wrdata(path)
    t = data["time"]
    vo = data["v(o1p)"] - data["v(o1n)"]
    edges = measure.crossings(t, vo, 0.0, "rise")
    if len(edges) < 8:
        raise measure.MeasureError(f"{path}: {len(edges)} rising crossings of o1p - o1n, the ring does not run")
    tail = np.diff(edges[-8:])
    period = float(np.mean(tail))
    if np.ptp(tail) > 1e-3 * period:
        raise measure.MeasureError(f"{path}: the period still moves by {np.ptp(tail) * 1e12:.2f} ps: not settled")
    return period, float(edges[-2]), data


# Stage 1's devices by pins, drain, gate and source, so that the schematic and the extracted
# core (fingers apart, drain and source in either order) are read alike. The pins alone tell the
# cross pair, the triode load and the diode load apart, so each takes any of the kit's models.
NFETS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt")
PFETS = ("sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_hvt")
DEVICES = {
    "driver_p": (NFETS, "o1p", "o2p", "vss"),
    "cross_p": (PFETS, "o1p", "o1n", "vdd"),
    "cross_n": (PFETS, "o1n", "o1p", "vdd"),
    "load_p": (PFETS, "o1p", "vctl", "vdd"),
    "load_n": (PFETS, "o1n", "vctl", "vdd"),
    "diode_p": (PFETS, "o1p", "o1p", "vdd"),
    "diode_n": (PFETS, "o1n", "o1n", "vdd"),
}
PARAMS = ("id", "gm", "gds", "vth")

# Held points of one cycle. The swing stays inside abs(vo) < Vbk for a small part of the cycle,
# and 16 points put only three or four there: theta read 1.23 against 0.91 with 64 points (tt).
POINTS = 64


def ring_devices(text, instance="xring"):
    """Each tag of DEVICES as the ngspice names of its devices (fingers) in the ring subcircuit
    of a netlist. Drain and source may be listed either way round: ngspice reports id, gm and
    gds of a reversed device as of one in its own order."""
    lines, body = [], None
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        words = line.lower().split()
        if not words:
            continue
        if words[:2] == [".subckt", "ring"]:
            body = []
        elif body is not None and words[0] == ".ends":
            break
        elif body is not None:
            body.append(words)
    if body is None:
        raise measure.MeasureError("no subcircuit ring in the netlist")
    found = {tag: [] for tag in DEVICES}
    for words in body:
        if not words[0].startswith("x") or len(words) < 6:
            continue
        drain, gate, source, model = words[1], words[2], words[3], words[5]
        for tag, (kind, d, g, s) in DEVICES.items():
            if model in kind and gate == g and {drain, source} == {d, s}:
                found[tag].append(f"m.{instance}.{words[0]}.m{model}")
    missing = [tag for tag, devices in found.items() if not devices]
    if missing:
        raise measure.MeasureError(f"the ring has no device for {', '.join(missing)}")
    return found


def device_expression(devices, name):
    """A device figure summed over fingers, or vth averaged over them."""
    total = " + ".join(f"@{dev}[{name}]" for dev in devices)
    return f"({total}) / {len(devices)}" if name == "vth" else total


def points_deck(env, circuit, voltages, f_cap, devices, noise=True):
    """Operating points with the ring's four nodes held at the cycle's voltages: device figures
    and, with noise, .noise of the current that holds o1p and its capacitance from an AC run.

    ngspice has no periodic noise analysis, so each point of the cycle is a DC operating
    point with its own .noise; the holding sources are bench elements.
    """
    lines = list(circuit)
    for node in NODES:
        lines.append(f"Vh{node} {node} 0 dc {voltages[0][node]:.6f} ac 0 $ bench element: holds {node} at the cycle's voltage")
    lines.append("Hsense sense 0 Vho1p 1 $ bench element: the holding current of o1p as a voltage")
    control = ["set wr_singlescale", "set wr_vecnames"]
    for k, point in enumerate(voltages):
        control += [f"alter @Vh{node}[dc] = {point[node]:.6f}" for node in NODES]
        control += ["op"]
        for tag, fingers in devices.items():
            control += [f"let p{k}_{tag}_{name} = {device_expression(fingers, name)}" for name in PARAMS]
            control += [f"print p{k}_{tag}_{name}" for name in PARAMS]
        if noise:
            control += ["noise v(sense) Vho1p dec 10 1k 1g", "setplot previous", f"wrdata point{k}.txt onoise_spectrum"]
            control += ["alter @Vho1p[acmag] = 1", f"ac lin 1 {f_cap:.4g} {f_cap:.4g}",
                        f"let p{k}_cap = abs(imag(i(Vho1p)))/(2*pi*{f_cap:.4g})", f"print p{k}_cap",
                        "alter @Vho1p[acmag] = 0"]
        control += ["destroy all"]
    return "\n".join(lines) + "\n.control\n" + "\n".join(control) + "\n.endc\n.end\n"


KICKS = 24                          # within the budget's 20 to 50
KICK_CHARGE = 2e-15
KICK_WIDTH = 40e-12
KICK_SPACING = 5.618   # cycles between kicks: the golden fraction spreads their phases over the cycle
KICK_SKIP = 2          # cycles after a kick before its phase is read (amplitude settled)


def kick_source(t_first, period):
    """Triangular current pulses into o1p, each KICK_CHARGE, KICK_SPACING cycles apart."""
    peak = 2 * KICK_CHARGE / KICK_WIDTH
    points = ["0 0"]
    times = []
    for k in range(KICKS):
        start = t_first + k * KICK_SPACING * period
        times.append(start + KICK_WIDTH / 2)
        points += [f"{start:.6e} 0", f"{start + KICK_WIDTH / 2:.6e} {peak:.6e}", f"{start + KICK_WIDTH:.6e} 0"]
    line = f"Ikick vss o1p pwl({' '.join(points)}) $ bench element: charge kicks for the impulse sensitivity"
    return line, np.array(times)


def kick_shifts(edges, period, kick_times):
    """Phase shift (rad, an advance counted positive) across each kick, from the rising crossings.

    A line t = a + b*j is fitted to the crossings j of the stretch before a kick and
    another to the stretch after it (its first KICK_SKIP cycles left out, while the
    amplitude settles); the shift is the gap between the two lines at the kick. Local
    lines absorb the slow drift of the period that is left after the start.
    Returns the shifts and the largest fit residual (s).
    """
    edges = np.asarray(edges, float)
    bounds = np.concatenate([[-np.inf], kick_times, [np.inf]])
    lines, worst = [], 0.0
    for k in range(len(kick_times) + 1):
        low = bounds[k] + (KICK_SKIP * period if k > 0 else 0.0)
        high = bounds[k + 1] - 0.05 * period
        index = np.nonzero((edges > low) & (edges < high))[0]
        if k == 0:
            index = index[-4:]
        if len(index) < 3:
            raise measure.MeasureError(f"stretch {k} between kicks holds {len(index)} usable crossings, under 3")
        slope, offset = np.polyfit(index, edges[index], 1)
        worst = max(worst, float(np.max(np.abs(edges[index] - (offset + slope * index)))))
        lines.append((slope, offset))
    shifts = []
    for k, t in enumerate(kick_times):
        (b1, a1), (b2, a2) = lines[k], lines[k + 1]
        j = (t - a1) / b1
        shifts.append(-2 * math.pi * ((a2 + b2 * j) - (a1 + b1 * j)) / period)
    return np.array(shifts), worst


def kick_phases(edges, kick_times, period):
    """Phase (rad) of each kick after the rising crossing before it."""
    edges = np.asarray(edges, float)
    index = np.searchsorted(edges, kick_times) - 1
    if np.any(index < 0):
        raise measure.MeasureError("a kick before the first crossing")
    return 2 * math.pi * (kick_times - edges[index]) / period


def segments(t, vo, period, vbk):
    """The eight segments of one cycle of vo = o1p - o1n: 0 to Vbk, Vbk to the peak, back to
    Vbk, to 0, and the same below zero. Returns (phase at the segment's middle, span b, average
    slew rate mu) for each, and the peak amplitude A.
    """
    t, vo = np.asarray(t, float), np.asarray(vo, float)
    rise = measure.crossings(t, vo, 0.0, "rise")
    if len(rise) < 2:
        raise measure.MeasureError("fewer than two rising crossings of o1p - o1n")
    start, stop = rise[-2], rise[-1]
    inside = (t >= start) & (t <= stop)
    a_high, a_low = float(np.max(vo[inside])), float(-np.min(vo[inside]))
    amplitude = (a_high + a_low) / 2
    if not 0 < vbk < min(a_high, a_low):
        raise measure.MeasureError(f"Vbk = {vbk:.3f} V is not inside the swing ({a_high:.3f}, -{a_low:.3f} V)")
    t_peak = float(t[inside][np.argmax(vo[inside])])
    t_trough = float(t[inside][np.argmin(vo[inside])])

    def first(level, edge, after):
        found = measure.crossings(t, vo, level, edge)
        found = found[found > after]
        if len(found) == 0:
            raise measure.MeasureError(f"no {edge} crossing of {level:.3f} V after {after:.4g} s")
        return float(found[0])

    marks = [start, first(vbk, "rise", start), t_peak, first(vbk, "fall", t_peak), first(0.0, "fall", t_peak),
             first(-vbk, "fall", t_peak), t_trough, first(-vbk, "rise", t_trough), stop]
    levels = [0, vbk, a_high, vbk, 0, -vbk, -a_low, -vbk, 0]
    if np.any(np.diff(marks) <= 0):
        raise measure.MeasureError("the cycle's crossings are out of order")
    result = []
    for k in range(8):
        span = abs(levels[k + 1] - levels[k])
        duration = marks[k + 1] - marks[k]
        middle = 2 * math.pi * ((marks[k] + marks[k + 1]) / 2 - start) / period
        result.append((middle, span, span / duration))
    return result, amplitude


def slopes(points, idon):
    """Normalised slope of the differential load current against vo at each point: the cross
    pair's transconductance against the load conductance of both sides (triode load, diode
    load and the cross pair's own output conductance), over 2*IDON."""
    result = []
    for p in points:
        g_cross = p["cross_p_gm"] + p["cross_n_gm"]
        g_load = sum(p[f"{dev}_{side}_gds"] for dev in ("load", "diode", "cross") for side in "pn")
        g_load += p["diode_p_gm"] + p["diode_n_gm"]
        result.append((g_cross - g_load) / (2 * idon))
    return np.array(result)


def periodic(x, grid_phase, values):
    return np.interp(np.mod(x, 2 * math.pi), grid_phase, values, period=2 * math.pi)


def worst(jitters):
    """The largest jitter and its N from a dict N -> jitter (ps)."""
    if not jitters:
        raise BudgetError("no loops")
    n = max(jitters, key=lambda key: jitters[key])
    return n, jitters[n]


T_ON = 0.4e-9            # pump on-time in lock: the specification's bound on the PFD reset pulse
DIVIDER_DBC = -150.0     # divider output floor at the reference frequency (assumed, not simulated)
REFERENCE_FLOOR = -140.0  # crystal oscillator floor at 50 MHz
REFERENCE_CORNER = 10e3   # its 1/f^3 corner
OFFSETS = np.logspace(4, math.log10(25e6), 301)


def pump_deck(env, vctl, ns):
    """Bias and pump with both currents steered into vctl (the state of the reset overlap),
    vctl held at the lock point: .noise of the holding current for each N, every device's
    part kept so that the bias block's share can be told apart."""
    vdd = float(env["SIGNOFF_VDD"])
    lines = [
        f"* pump noise, corner {env['SIGNOFF_CORNER']}",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        "* raise the iteration limits: the operating point of .noise fails to converge at the default",
        ".option method=trap itl1=2000 gminsteps=200 srcsteps=200",
        "vvss vss 0 0",
        f"Vsup vdd 0 {vdd}",
        tie("en", 1), tie("inc", 1), tie("incb", 0), tie("dec", 1), tie("decb", 0), tie("pre", 0),
        *icpscale.bias(),
        "xcp inc incb dec decb n0 n1 n2 n3 n4 t0 t1 t2 t3 t4 pre vmid iu vctl vdd vss cp",
        f"Vhold vctl 0 dc {vctl:.6f} ac 1 $ bench element: holds vctl at the lock point",
        "Hsense sense 0 Vhold 1 $ bench element: the holding current as a voltage",
    ]
    lines += [tie(f"t{k}", v) for k, v in enumerate(bits(16, 5))]
    for k, v in enumerate(bits(ns[0], 5)):
        lines += [f"Rn{k}h n{k} vdd {1 if v else 1e12:g}", f"Rn{k}l n{k} vss {1e12 if v else 1:g}"]
    control = ["set wr_singlescale", "set wr_vecnames"]
    for n in ns:
        for k, v in enumerate(bits(n, 5)):
            control += [f"alter @Rn{k}h[resistance] = {1 if v else 1e12:g}", f"alter @Rn{k}l[resistance] = {1e12 if v else 1:g}"]
        control += ["op", "let icp = i(Vhold)", "print icp", "noise v(sense) Vhold dec 10 1k 100meg 1",
                    "setplot previous", f"wrdata pump{n}.txt all", "destroy all"]
    return "\n".join(lines) + "\n.control\n" + "\n".join(control) + "\n.endc\n.end\n"


def pump_noise(path):
    """Frequencies, the pump's own and the bias block's on-state noise current density (A^2/Hz).

    ngspice names each device's part onoise.DEVICE and its components onoise.DEVICE.PART;
    the device parts must add up to the total.
    """
    data = measure.read_wrdata(path)
    if "onoise_spectrum" not in data or "frequency" not in data:
        raise measure.MeasureError(f"{path}: no onoise_spectrum")
    names = sorted(name for name in data if name.startswith("onoise."))
    devices = [name for k, name in enumerate(names) if k + 1 < len(names) and names[k + 1].startswith(name + ".")]
    total = data["onoise_spectrum"] ** 2
    parts = sum(data[name] ** 2 for name in devices)
    if not devices or np.max(np.abs(parts / total - 1)) > 0.01:
        raise measure.MeasureError(f"{path}: the devices' parts do not add up to the total")
    bias = sum(data[name] ** 2 for name in devices if name.startswith("onoise.m.xbias.") or name.startswith("onoise.r.xbias."))
    if np.isscalar(bias) or np.any(bias <= 0):
        raise measure.MeasureError(f"{path}: no device of the bias block")
    own = total - bias
    if np.any(own <= 0):
        raise measure.MeasureError(f"{path}: the bias block's share exceeds the total")
    return data["frequency"], own, bias


def log_interp(x, xp, fp):
    return np.exp(np.interp(np.log(x), np.log(xp), np.log(fp)))


def child_cpu():
    import resource
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def point_figures(log, count, cap=True):
    """Device figures, and with cap the capacitance of o1p, at each point from the points run's log."""
    names = [f"{tag}_{name}" for tag in DEVICES for name in PARAMS] + (["cap"] if cap else [])
    points = []
    for k in range(count):
        values = ngrun.measures(log, [f"p{k}_{name}" for name in names])
        points.append({name: values[f"p{k}_{name}"] for name in names})
    return points


def cycle_points(env, folder, band, vctl, n, c2, say, noise=True):
    """Waveform of the ring at a lock point with the real divider as load, and the ring held at
    POINTS points of its last cycle: device figures and, with noise, .noise of o1p and its
    capacitance."""
    vdd = float(env["SIGNOFF_VDD"])
    f_est = n * 50e6

    # Run the waveform with the real divider as load
    circuit = ring_circuit(env, band, vctl, n, c2, divider=True)
    ngrun.run(transient_deck(env, circuit, f_est, SETTLE_CYCLES + 10, "wave"), folder, "wave")
    period, t0, data = cycle(Path(folder) / "wave.txt", vdd)
    say(f"waveform: {SETTLE_CYCLES + 10} cycles at {STEPS_PER_CYCLE} steps a cycle, ring at {1e-6 / period:.2f} MHz")

    # Take POINTS points of the last cycle and hold the ring there
    count = POINTS
    phases = 2 * math.pi * np.arange(count) / count
    voltages = [{node: float(np.interp(t0 + x / (2 * math.pi) * period, data["time"], data[f"v({node})"]))
                 for node in NODES} for x in phases]
    light = ring_circuit(env, band, vctl, n, c2, divider=False)
    devices = ring_devices(Path(env["SIGNOFF_NETLIST"]).read_text())
    log = ngrun.run(points_deck(env, light, voltages, 100e6, devices, noise), folder, "points")
    ring = {"period": period, "t0": t0, "data": data, "phases": phases, "points": point_figures(log, count, noise),
            "light": light}
    if not noise:
        say(f"operating points: {count} points of the cycle, nodes held, device figures")
        return ring
    spectra = []
    for k in range(count):
        table = measure.read_wrdata(Path(folder) / f"point{k}.txt")
        spectra.append(table["onoise_spectrum"] ** 2)
    ring.update(spectra=spectra, frequency=table["frequency"])
    say(f"operating points: {count} points of the cycle, nodes held, .noise of o1p from 1 kHz to 1 GHz and its capacitance")
    return ring


def ring_measurements(env, folder, band, vctl, n, c2, say):
    """Waveform, operating points with .noise, and charge kicks of the ring at its lock point."""
    ring = cycle_points(env, folder, band, vctl, n, c2, say)
    period, light = ring["period"], ring["light"]

    # Kick o1p with charge at spread phases; the divider's clock-pin load stands for the divider
    line, times = kick_source(SETTLE_CYCLES * period, period)
    cycles = SETTLE_CYCLES + KICKS * KICK_SPACING + 6
    ngrun.run(transient_deck(env, light, 1 / period, cycles, "kicks", line), folder, "kicks")
    kicked = measure.read_wrdata(Path(folder) / "kicks.txt")
    edges = measure.crossings(kicked["time"], kicked["v(o1p)"] - kicked["v(o1n)"], 0.0, "rise")
    before = edges[(edges > START_CYCLES * period) & (edges < times[0])]
    period_light = float(np.mean(np.diff(before)))
    if abs(period_light / period - 1) > 2e-3:
        raise measure.MeasureError(f"the ring runs {1e-6 / period_light:.2f} MHz without the divider against "
                                   f"{1e-6 / period:.2f} MHz with it: its clock-pin load is no stand-in")
    shifts, residual = kick_shifts(edges, period_light, times)
    kick_phase = kick_phases(edges, times, period_light)
    say(f"kicks: {KICKS} kicks of {KICK_CHARGE * 1e15:.1f} fC into o1p, ring at {1e-6 / period_light:.2f} MHz without "
        f"the divider, worst fit residual {residual * 1e15:.2f} fs")
    ring.update(kick_phase=kick_phase, shifts=shifts, residual=residual)
    return ring


def correlation_model(ring, vdd, say):
    """Vcm, Vbk, A, Ss, Sc, theta and sigma-epsilon of the cycle-to-cycle correlation model."""
    data, period, phases, points = ring["data"], ring["period"], ring["phases"], ring["points"]
    t = data["time"]
    inside = t >= ring["t0"] - 3 * period
    t, o1p, o1n = t[inside], data["v(o1p)"][inside], data["v(o1n)"][inside]
    vo = o1p - o1n

    # Take Vcm where o1p = o1n, Vbk where the cross pair turns on
    crossings = measure.crossings(t, vo, 0.0, "both")
    vcm = float(np.mean(np.interp(crossings, t, (o1p + o1n) / 2)))
    vtp = abs(points[0]["cross_p_vth"])
    vbk = 2 * (vdd - vtp - vcm)
    pieces, amplitude = segments(t, vo, period, vbk)

    # Split the slopes at Vbk: centre inside, side outside
    idon = max(p["driver_p_id"] for p in points)
    slope = slopes(points, idon)
    vo_points = np.array([np.interp(ring["t0"] + x / (2 * math.pi) * period, t, vo) for x in phases])
    centre, side = slope[np.abs(vo_points) < vbk], slope[np.abs(vo_points) >= vbk]
    if len(centre) == 0 or len(side) == 0:
        raise measure.MeasureError("no point of the cycle inside or outside Vbk: Ss or Sc cannot be taken")
    sc, ss = float(np.mean(centre)), float(np.mean(side))
    say(f"correlation model: Vcm {vcm:.3f} V, |Vtp| {vtp:.3f} V, Vbk {vbk:.3f} V, A {amplitude:.3f} V, "
        f"IDON {idon * 1e6:.1f} uA, Ss {ss:.3f} /V, Sc {sc:.3f} /V")
    base = {"vcm": vcm, "vbk": vbk, "a": amplitude, "ss": ss, "sc": sc, "idon": idon}

    # Refuse the point where equation 3.21 leaves (-1, 1): the model does not apply there
    try:
        theta = phase_noise.theta(ss, sc, amplitude, vbk)
    except BudgetError as error:
        say("correlation model refused: " + str(error).replace(" = ", " "))
        return dict(base, theta=None, refused=str(error))
    if "spectra" not in ring:
        say(f"correlation model: theta {theta:.3f}")
        return dict(base, theta=theta, refused=None)

    # Add b*sigma^2/mu^3 for each segment, sigma from both nodes' white noise
    white = np.array([s[-1] for s in ring["spectra"]])
    cap = np.array([p["cap"] for p in points])
    half = len(phases) // 2
    sigma2 = white / cap ** 2 + np.roll(white / cap ** 2, -half)
    per_segment = [(b, mu, math.sqrt(float(periodic(x, phases, sigma2)))) for x, b, mu in pieces]
    sigma_eps = phase_noise.sigma_epsilon(per_segment) / 2
    say(f"correlation model: theta {theta:.3f}, sigma-epsilon {sigma_eps * 1e15:.1f} fs a quarter period")
    return dict(base, theta=theta, sigma_eps=sigma_eps, refused=None)


def isf_estimate(ring, say):
    """Phase noise of the free-running ring from the kicks' ISF and the held points' noise."""
    grid, g, g_rms, g_dc = phase_noise.isf_from_kicks(ring["kick_phase"], ring["shifts"], KICK_CHARGE)
    phases, frequency = ring["phases"], ring["frequency"]
    spectra = np.array(ring["spectra"])
    white = spectra[:, -1]
    flicker = np.clip(spectra - white[:, None], 0, None)

    # Weight the noise at each phase by the ISF there; four nodes alike by symmetry
    white_grid = periodic(grid, phases, white)
    white_mean = float(np.mean(white_grid))
    g_white = math.sqrt(float(np.mean(g ** 2 * white_grid)) / white_mean)
    root_flicker = np.array([periodic(grid, phases, np.sqrt(flicker[:, j])) for j in range(len(frequency))])
    flicker_weight = (root_flicker @ g / len(grid)) ** 2

    def flicker_at(f):
        return 4 * log_interp(f, frequency, np.maximum(flicker_weight, 1e-60))

    def pn(f):
        return phase_noise.isf_dbc(f, [(g_white, white_mean)] * 4, [(1.0, flicker_at)])

    say(f"ISF: Gamma/q_max rms {g_rms * 1e-15 * 1e3:.3f} mrad/fC, mean {g_dc * 1e-15 * 1e3:.3f} mrad/fC "
        f"(Hajimiri and Lee, white and flicker noise of the held points)")
    return pn, g_rms, g_dc


def figures(env, folder, band, vctl, loops, say=print):
    """Ring phase noise by two estimates, and the loop's integrated jitter for every loop."""
    start = child_cpu()
    folder = Path(folder)
    vdd = float(env["SIGNOFF_VDD"])
    kelvin = float(env["SIGNOFF_TEMP"]) + 273.15
    if not loops:
        raise BudgetError("no loops")
    here = [lp for lp in loops if lp.get("band") == band and abs(lp.get("vctl", -1) - vctl) < 1e-6]
    n_ring, c2_ring = (here or loops)[0]["n"], (here or loops)[0]["c2"]

    ring = ring_measurements(env, folder, band, vctl, n_ring, c2_ring, say)
    f0 = 1 / ring["period"]
    model = correlation_model(ring, vdd, say)
    pn_isf, g_rms, g_dc = isf_estimate(ring, say)

    # Compare the two estimates at 1 MHz
    one = np.array([1e6])
    pn_kicks = float(pn_isf(one)[0])
    if model["refused"]:
        pn_vco = None
        say(f"ring at {f0 / 1e6:.2f} MHz, 1 MHz offset: {pn_kicks:.1f} dBc/Hz by the ISF (estimate); "
            f"no correlation-model figure and no cross-check at this point")
    else:
        pn_vco = float(phase_noise.lorentzian_dbc(one, f0, model["sigma_eps"], model["theta"])[0])
        say(f"ring at {f0 / 1e6:.2f} MHz, 1 MHz offset: {pn_vco:.1f} dBc/Hz by the correlation model, "
            f"{pn_kicks:.1f} dBc/Hz by the ISF (estimates)")

    # Measure the pump's on-state noise at each N
    ns = sorted({int(lp["n"]) for lp in loops})
    ngrun.run(pump_deck(env, vctl, ns), folder, "pump")
    say(f"pump: .noise of the on-state pump current into vctl for N {', '.join(map(str, ns))}")

    # Shape every source through each loop
    jitters, results = {}, {}
    for lp in loops:
        n = int(lp["n"])
        params = {"kpd": lp["kpd"], "icp": lp["icp"], "r": lp["r"], "c1": lp["c1"], "c2": lp["c2"],
                  "kvco_hz_per_v": lp["kvco"], "n": n, "fref": lp["fref"]}
        fout = n * lp["fref"]
        scale = 20 * math.log10(fout / f0)
        vco = pn_isf(OFFSETS)
        if pn_vco is not None:
            vco = np.maximum(vco, phase_noise.lorentzian_dbc(OFFSETS, f0, model["sigma_eps"], model["theta"]))
        vco = vco + scale
        duty = T_ON * lp["fref"]
        frequency, own, bias = pump_noise(folder / f"pump{n}.txt")
        currents = {"pump": duty * log_interp(OFFSETS, frequency, own),
                    "bias": duty * log_interp(OFFSETS, frequency, bias)}
        resistor = 4 * phase_noise.K_BOLTZMANN * kelvin * lp["r"]
        reference = phase_noise.crystal_dbc(OFFSETS, REFERENCE_FLOOR, REFERENCE_CORNER)
        parts, total = phase_noise.shaped(OFFSETS, params, vco, currents, resistor, reference,
                                          np.full_like(OFFSETS, DIVIDER_DBC))
        jitters[n] = phase_noise.jitter_ps(OFFSETS, total, fout)
        results[n] = (parts, total)
        say(f"N {n}: jitter {jitters[n]:.2f} ps rms, 10 kHz to 25 MHz (estimate from simulated sensitivities "
            f"and device noise, ring noise from {'the ISF alone' if pn_vco is None else 'the larger estimate'}); "
            f"by source, ps: " + ", ".join(
                f"{name} {phase_noise.jitter_ps(OFFSETS, value, fout):.2f}" for name, value in parts.items()))

    # Write the worst N's spectrum by source
    n_worst, jitter = worst(jitters)
    parts, total = results[n_worst]
    names = list(parts)
    rows = ["offset_hz," + ",".join(f"{name}_dbc" for name in names) + ",total_dbc"]
    for k, f in enumerate(OFFSETS):
        rows.append(f"{f:.6g}," + ",".join(f"{parts[name][k]:.3f}" for name in names) + f",{total[k]:.3f}")
    (folder / "phase_noise.csv").write_text("\n".join(rows) + "\n")
    say(f"wrote {folder / 'phase_noise.csv'} (N {n_worst}); CPU of the simulations {child_cpu() - start:.0f} s")

    # Leave out the model's figures where it refused the point: the cross-check then has no figure
    result = {"jitter_ps": jitter, "jitter_worst_n": n_worst, "pn_isf_dbc_1mhz": pn_kicks, "f0_mhz": f0 / 1e6,
              "vcm_v": model["vcm"], "vbk_v": model["vbk"], "a_v": model["a"], "ss_per_v": model["ss"],
              "sc_per_v": model["sc"], "idon_ua": model["idon"] * 1e6, "isf_rms_mrad_per_fc": g_rms * 1e-12,
              "isf_dc_mrad_per_fc": g_dc * 1e-12, "correlation_model_applies": 0 if model["refused"] else 1}
    if pn_vco is not None:
        result.update({"pn_vco_dbc_1mhz": pn_vco, "pn_check_db": abs(pn_vco - pn_kicks), "theta": model["theta"],
                       "sigma_eps_fs": model["sigma_eps"] * 1e15})
    return result


def noise_points(loops):
    """The lock points of the loops, one an N, as (highest vctl, lowest vctl): the ring's triode
    loads are weakest at the highest."""
    if not loops:
        raise BudgetError("no loops")
    points = {}
    for lp in loops:
        vctl = lp.get("vctl")
        if not isinstance(vctl, (int, float)) or not math.isfinite(vctl):
            raise BudgetError(f"N = {lp.get('n')}: the lock point's vctl is {vctl!r}, not a number")
        if lp["n"] in points:
            raise BudgetError(f"N = {lp['n']} has two lock points")
        points[lp["n"]] = lp
    chosen = sorted(points.values(), key=lambda lp: (lp["vctl"], lp["n"]))
    return chosen[-1], chosen[0]


def theta_table(loops, measured):
    """theta at every N: measured where `measured` holds its N (None where the model refused the
    point), elsewhere linear in vctl between the measured highest and lowest lock points.
    Returns {N: (theta or None, "measured" or "interpolated")}."""
    high, low = noise_points(loops)
    missing = [lp["n"] for lp in (high, low) if lp["n"] not in measured]
    if missing:
        raise BudgetError(f"theta not measured at N = {', '.join(map(str, missing))}")
    t_high, t_low = measured[high["n"]], measured[low["n"]]
    table = {}
    for lp in loops:
        n = lp["n"]
        if n in measured:
            table[n] = (measured[n], "measured")
        elif t_high is None or t_low is None:
            table[n] = (None, "interpolated")
        else:
            span = high["vctl"] - low["vctl"]
            share = (lp["vctl"] - low["vctl"]) / span if span > 0 else 1.0
            table[n] = (t_low + share * (t_high - t_low), "interpolated")
    return table


def theta_point(env, folder, loop, say):
    """theta of the correlation model at one lock point: waveform and held points, no noise."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    said = []
    ring = cycle_points(env, folder, loop["band"], loop["vctl"], loop["n"], loop["c2"], said.append, noise=False)
    model = correlation_model(ring, float(env["SIGNOFF_VDD"]), said.append)
    for text in said:
        say(f"N = {loop['n']} point: " + text.replace("correlation model refused:", "refused,"))
    return model["theta"]


def worst_point_figures(env, folder, loops, say=print):
    """Phase noise and jitter at the lock point of N = 10 to 16 with the highest vctl, theta at
    the lowest as well, and theta at every N. Refuses the run where the lowest point's theta is
    the larger, because the rows would then not hold the worst point."""
    folder = Path(folder)
    high, low = noise_points(loops)
    say(f"noise point: N = {high['n']}, band {high['band']}, vctl {high['vctl']:.4f} V, the highest vctl of "
        f"N = {min(lp['n'] for lp in loops)} to {max(lp['n'] for lp in loops)} (weakest triode loads); "
        f"the rows jitter, jitter_stretch and pn_crosscheck take this point")
    result = figures(env, folder, high["band"], high["vctl"], loops, say=say)
    measured = {high["n"]: result.get("theta")}
    if low["n"] != high["n"]:
        say(f"theta point: N = {low['n']}, band {low['band']}, vctl {low['vctl']:.4f} V, the lowest vctl")
        measured[low["n"]] = theta_point(env, folder / f"theta_n{low['n']}", low, say)
    table = theta_table(loops, measured)
    for n, (value, how) in sorted(table.items()):
        lp = [each for each in loops if each["n"] == n][0]
        text = "refused (outside (-1, 1))" if value is None else f"{value:.3f}"
        say(f"theta at N = {n}, band {lp['band']}, vctl {lp['vctl']:.4f} V: {text}, "
            f"{'measured' if how == 'measured' else 'an estimate linear in vctl between the measured ends'}")
    result.update(noise_n=high["n"], noise_band=high["band"], noise_vctl_v=high["vctl"])
    for n, (value, how) in table.items():
        if value is not None:
            result[f"theta_n{n}" if how == "measured" else f"theta_est_n{n}"] = value
    # Refuse the run where the lowest point is the worse: a refused theta counts as the worst
    t_high, t_low = measured[high["n"]], measured[low["n"]]
    if t_high is not None and (t_low is None or t_low > t_high):
        raise BudgetError(f"theta at the lowest vctl (N = {low['n']}, {'refused' if t_low is None else f'{t_low:.3f}'}) "
                          f"exceeds that at the highest (N = {high['n']}, {t_high:.3f}): the noise point is not the worst")
    return result


def main():
    import blocks
    import model

    env = ngrun.signoff_env()
    folder = Path(env["SIGNOFF_DIR"])
    t_start = time.time()

    # Take the lock points from this run's own band table
    found = blocks.measure_blocks(env, folder, log=lambda text: print(text, flush=True), vctl_load=True)
    try:
        loops = model.loop_parameters(found)
    except model.ModelError as error:
        raise BudgetError(str(error)) from None
    print(f"ring noise bench, corner {env['SIGNOFF_CORNER']}", flush=True)
    result = worst_point_figures(env, folder, loops, say=lambda text: print(text, flush=True))
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    ngrun.print_tally()
    print(f"cpu_s = {child_cpu():.0f}")
    print(f"runtime_s = {time.time() - t_start:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (ngrun.SimulationError, measure.MeasureError, BudgetError) as error:
        print(f"ring noise bench failed: {error}", file=sys.stderr)
        sys.exit(1)
