"""Pump trim bench"""
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, crossings, read_wrdata  # noqa: E402
from ngrun import SimulationError, run, signoff_env  # noqa: E402

N_CODE = 13
DC_TRIMS = (0, 8, 16, 24, 31)
TRAN_TRIMS = (8, 16, 24)
PERIOD = 20e-9            # 50 MHz reference
T_REF0 = 20e-9            # first reference edge
CYCLES = 5                # reference cycles simulated
SKIP = 1                  # cycles left out of the charge average
SKEW_STEP_PS = 20.0       # the two starting skews: first guess -/+ this
KIT_CELLS = ("sky130_fd_sc_hd__clkbuf_2",)


def kit_cells(env, folder):
    """Subcircuits of the kit cells the bench itself uses, unless the cells' netlist has them."""
    have = set(re.findall(r"(?im)^\s*\.subckt\s+(\S+)", Path(env["SIGNOFF_NETLIST"]).read_text()))
    lib = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    out, keep = [], False
    for line in lib.read_text().splitlines():
        low = line.lower()
        if low.startswith(".subckt"):
            name = line.split()[1]
            keep = name in KIT_CELLS and name.lower() not in {h.lower() for h in have}
        if keep:
            out.append(line)
        if low.startswith(".ends"):
            keep = False
    path = Path(folder) / "bench_kit.spice"
    path.write_text("* kit cells used by the trim bench\n" + "\n".join(out) + "\n")
    return path


def head(env, kit, title):
    return (f"* {title}\n.include {env['SIGNOFF_HEADER']}\n.include {env['SIGNOFF_NETLIST']}\n"
            f".include {kit}\n")


def bits(value, name, count=5):
    return {f"{name}{k}": (value >> k) & 1 for k in range(count)}


def code_drivers(levels):
    """Static code inputs: each tied to vdd or to ground through 1 kohm; in the dc deck the
    level sits on a source of its own (a{pin}) so that the control loop can alter it."""
    lines = []
    for pin, level in levels.items():
        lines.append(f"V{pin} a{pin} 0 {{{'vdd' if level else '0'}}}")
        lines.append(f"R{pin} a{pin} {pin} 1k")
    return "\n".join(lines)


CP = "Xcp inc incb dec decb n0 n1 n2 n3 n4 t0 t1 t2 t3 t4 pre vmid iu vcp vdd 0 cp"
BIAS = "Xbias en iu ibuf vmid vdd 0 bias"


def dc_deck(env, kit):
    levels = {**bits(N_CODE, "n"), **bits(16, "t"), "pre": 0, "en": 1, "inc": 0, "incb": 1, "dec": 0, "decb": 1}
    vdd = float(env["SIGNOFF_VDD"])
    steps = []

    def result(name, vec):
        return [f"let r_{name} = {vec}", f"echo RESULT {name} $&r_{name}"]
    for trim in DC_TRIMS:
        for k, b in bits(trim, "t").items():
            steps.append(f"alter V{k} dc={vdd if b else 0.0}")
        steps += [f"alter Vinc dc={vdd}", "alter Vincb dc=0", "op", *result(f"src_t{trim:02d}", "i(vam)"),
                  "alter Vinc dc=0", f"alter Vincb dc={vdd}"]
        if trim == 16:
            steps += [f"alter Vdec dc={vdd}", "alter Vdecb dc=0", "op",
                      *result("snk_t16", "i(vam)"), *result("vmid", "v(vmid)"),
                      "alter Vdec dc=0", f"alter Vdecb dc={vdd}", "op",
                      *result("idle_t16", "i(vam)"), *result("idd", "i(vdd)")]
    return head(env, kit, "trim bench: pump currents at vctl = vmid") + f"""
Vdd vdd 0 {{vdd}}
{code_drivers(levels)}
{BIAS}
{CP}
* ammeter: vctl held at vmid; i(vam) > 0 is current the pump drives into vctl
Vam vcp vmid 0
.control
{chr(10).join(steps)}
.endc
.end
"""


def tran_deck(env, kit, trim, skew_ps, name, vstart):
    vdd = float(env["SIGNOFF_VDD"])
    t_stop = T_REF0 + CYCLES * PERIOD + PERIOD / 2
    levels = {**bits(N_CODE, "n"), **bits(trim, "t"), "pre": 0, "en": 1}
    clock = ("PULSE(0 {v} {td:.4e} 100p 100p {pw:.4e} {per:.4e})")
    ref = clock.format(v=vdd, td=T_REF0 - 0.2e-9, pw=PERIOD / 2 - 0.1e-9, per=PERIOD)
    fb = clock.format(v=vdd, td=T_REF0 - 0.2e-9 + skew_ps * 1e-12, pw=PERIOD / 2 - 0.1e-9, per=PERIOD)
    return head(env, kit, f"trim bench: PFD + pump + filter, trim {trim}, skew {skew_ps:.2f} ps") + f"""
Vdd vdd 0 {{vdd}}
{code_drivers(levels)}
{BIAS}
* reference and feedback clocks: ideal pulses through 1 kohm into kit clock buffers
Vref aref 0 {ref}
Rref aref rref 1k
Xbref rref 0 0 vdd vdd ref sky130_fd_sc_hd__clkbuf_2
Vfb afb 0 {fb}
Rfb afb rfb 1k
Xbfb rfb 0 0 vdd vdd fb sky130_fd_sc_hd__clkbuf_2
Xpfd ref fb up upb dn dnb pherr vdd 0 pfd
* polarity table: inc = dn (source), dec = up (sink)
Xcp dn dnb up upb n0 n1 n2 n3 n4 t0 t1 t2 t3 t4 pre vmid iu vcp vdd 0 cp
* ammeter between the pump and the filter: i(vq) > 0 is charge into vctl
Vq vcp vctl 0
Xlpf vctl vdd 0 lpf
Xarb ref fb q vdd 0 arb
* vctl starts at vmid (from the dc part): no precharge release kick in the measured cycles
.ic v(vctl)={vstart:.6f} v(vcp)={vstart:.6f}
.options reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
tran 10p {t_stop:.4e} 0 50p
wrdata {name}.dat v(ref) v(fb) i(vq) v(vctl) v(q)
.endc
.end
"""


def charge_per_cycle(path, vdd):
    """Net charge into vctl per reference cycle (C) and the mean fb - ref skew (s)."""
    data = read_wrdata(path)
    t, ref, fb, iq = data["time"], data["v(ref)"], data["v(fb)"], data["i(vq)"]
    tr = crossings(t, ref, vdd / 2, "rise")
    tf = crossings(t, fb, vdd / 2, "rise")
    if len(tr) < SKIP + 3 or len(tf) != len(tr):
        raise MeasureError(f"{path}: {len(tr)} ref and {len(tf)} fb edges")
    skew = float(np.mean(tf[SKIP:] - tr[SKIP:]))
    # integrate over whole cycles, half a period away from the edges
    bounds = tr[SKIP:] - PERIOD / 2
    q = []
    cum = np.concatenate(([0.0], np.cumsum(0.5 * (iq[1:] + iq[:-1]) * np.diff(t))))
    for a, b in zip(bounds[:-1], bounds[1:]):
        q.append(np.interp(b, t, cum) - np.interp(a, t, cum))
    if len(q) < 2:
        raise MeasureError(f"{path}: fewer than two whole cycles")
    qarr = np.array(q)
    final_q = float(data["v(q)"][-1]) if "v(q)" in data else float("nan")
    return float(np.mean(qarr)), skew, float(np.std(qarr)), final_q


def main():
    start = time.time()
    env = signoff_env()
    folder = Path(env["SIGNOFF_DIR"])
    vdd = float(env["SIGNOFF_VDD"])
    kit = kit_cells(env, folder)

    # measure the pump currents at vctl = vmid
    print("trim: pump currents", flush=True)
    log = run(dc_deck(env, kit), folder, "trim_dc")
    res = {m.group(1): float(m.group(2)) for m in re.finditer(r"RESULT\s+(\S+)\s+([-+0-9.eE]+)", log)}
    need = [f"src_t{t:02d}" for t in DC_TRIMS] + ["snk_t16", "idle_t16", "vmid"]
    missing = [k for k in need if k not in res]
    if missing:
        raise SimulationError("dc results missing: " + ", ".join(missing))
    idle = res["idle_t16"]
    src = {t: (res[f"src_t{t:02d}"] - idle) * 1e6 for t in DC_TRIMS}
    snk = -(res["snk_t16"] - idle) * 1e6
    for t in DC_TRIMS:
        print(f"isrc_t{t:02d}_ua = {src[t]:.4f}")
    print(f"isnk_ua = {snk:.4f}")
    print(f"vmid_v = {res['vmid']:.4f}")
    print(f"ileak_na = {idle * 1e9:.4f}")
    print(f"updown_mismatch_pct = {100 * (src[16] / snk - 1):.3f}")
    steps = np.diff([src[t] for t in DC_TRIMS]) / np.diff(DC_TRIMS)
    print(f"trim_step_pct = {100 * (src[31] - src[0]) / 31 / src[16]:.4f}")
    print(f"trim_range_pct = {100 * (src[0] / src[16] - 1):.2f}")
    print(f"trim_range_hi_pct = {100 * (src[31] / src[16] - 1):.2f}")
    monotonic = int(bool(np.all(steps > 0)))
    print(f"isrc_rises_with_code = {monotonic}")

    # find the zero-charge skew for trim codes 8, 16, 24
    # Interpolate to zero charge only, because the pump's pin capacitance scales the measured
    # charge by the same factor at every skew, so only its zero is the pump's own.
    spe, runs = {}, 0
    for trim in TRAN_TRIMS:
        # guess from the DC ratio and a 300 ps reset pulse
        print(f"trim: balance at code {trim}", flush=True)
        guess = -300.0 * (snk / src[trim] - 1.0)
        points = []
        for k, nominal in enumerate([guess - SKEW_STEP_PS, guess + SKEW_STEP_PS, None]):
            if nominal is None:
                (x0, q0), (x1, q1) = points
                if q1 == q0:
                    raise MeasureError(f"trim {trim}: charge does not change with skew")
                # keep the clock buffers' delay offset
                nominal = x0 - q0 * (x1 - x0) / (q1 - q0) - offset
            name = f"tran_t{trim:02d}_{k}"
            run(tran_deck(env, kit, trim, nominal, name, res["vmid"]), folder, name)
            runs += 1
            q, measured, qstd, arbq = charge_per_cycle(folder / f"{name}.dat", vdd)
            offset = measured * 1e12 - nominal
            points.append((measured * 1e12, q))
        (x0, q0), (x1, q1) = sorted(points, key=lambda p: abs(p[1]))[:2]
        if q1 == q0:
            raise MeasureError(f"trim {trim}: no slope at the balance point")
        spe[trim] = x0 - q0 * (x1 - x0) / (q1 - q0)
        print(f"spe_t{trim:02d}_ps = {spe[trim]:.2f}")
        print(f"qnet_bal_t{trim:02d}_fc = {points[-1][1] * 1e15:.4f}")
        print(f"skew_bal_t{trim:02d}_ps = {points[-1][0]:.2f}")
        print(f"dq_dskew_t{trim:02d}_fc_per_ps = {(q1 - q0) / (x1 - x0) * 1e15:.4f}")
        print(f"arb_q_t{trim:02d} = {int(round(arbq / vdd))}")
    ok = int(spe[8] < spe[16] < spe[24] and monotonic)
    print(f"trim_direction_ok = {ok}")
    print(f"tran_runs = {runs}")
    print(f"runtime_s = {time.time() - start:.1f}")
    if not monotonic:
        print("source current does not rise with the trim code", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, SimulationError) as err:
        print(f"trim bench failed: {err}", file=sys.stderr)
        sys.exit(1)
