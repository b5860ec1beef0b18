#!/usr/bin/env python3
"""Model bench"""
import argparse
import math
import re
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import blocks  # noqa: E402
import ngrun  # noqa: E402
from measure import MeasureError  # noqa: E402

PARAM_KEYS = ("fref", "kpd", "t_rst", "iu", "trim_step", "src_mismatch", "r_lpf", "c1", "c2", "vmid", "r_vmid",
              "vlo", "vhi", "arb_offset", "div_fmax", "t_bias", "vdd")
NOISE_KEYS = ("pn_vco_dbc_1mhz", "pn_isf_dbc_1mhz", "pn_check_db", "jitter_ps")
NOISE_POINT_KEYS = ("noise_n", "noise_band", "noise_vctl_v", "jitter_worst_n", "theta")
# cold-start run length: the lock_time row's 20 us, then 6 us (300 cycles) of lock held
LOCK_TSTOP = 26e-6
CFG_ENABLE_START = 0b0011


class ModelError(Exception):
    """A model run or budget call that failed: its figures are void."""


# ---- model files

def write_model_files(found, folder):
    """The loop model's parameter and band files from the block measurements."""
    import loop_model

    folder = Path(folder)
    missing = [key for key in PARAM_KEYS if key not in found]
    if missing:
        raise ModelError(f"block measurements lack {', '.join(missing)}")
    values = {}
    for key in PARAM_KEYS:
        value = float(found[key])
        if not math.isfinite(value):
            raise ModelError(f"parameter {key} is not finite")
        values[key] = value
    values.update(clamp_parameters(found))
    grid, table = found["grid"], found["table"]
    for band in range(blocks.BANDS):
        if band not in table or len(table[band]) != len(grid):
            raise ModelError(f"band {band} is missing or off the grid")
    ramped = found.get("bands_ramped", range(blocks.BANDS))
    source = ("measured by the model bench" if len(ramped) == blocks.BANDS else
              f"from {blocks.BAND_TABLE.name}, bands {', '.join(map(str, ramped))} ramped against it")
    try:
        params = loop_model.write_params(folder / "model_params.txt", values)
        bands = loop_model.write_bands(folder / "model_bands.txt",
                                       {band: list(zip(grid, table[band])) for band in range(blocks.BANDS)},
                                       f"band vctl_v f_hz, corner {found.get('corner', '?')}, {source}")
    except loop_model.ModelError as error:
        raise ModelError(str(error)) from None
    return params, bands


def clamp_parameters(found):
    """The clamps' measured curves as the loop model's keys clamp_lo_vK, clamp_lo_iK, clamp_hi_vK and
    clamp_hi_iK: 2 to 8 points a clamp, vctl rising, the low clamp sourcing and the high one sinking."""
    values = {}
    for side, sign in (("lo", 1), ("hi", -1)):
        points = found.get(f"clamp_{side}")
        if not isinstance(points, (list, tuple)) or not 2 <= len(points) <= 8:
            raise ModelError(f"the {side} clamp's curve is missing or has not 2 to 8 points")
        for k, point in enumerate(points):
            try:
                v, i = (float(x) for x in point)
            except (TypeError, ValueError):
                raise ModelError(f"the {side} clamp's point {k} is not a (vctl, current) pair") from None
            if not (math.isfinite(v) and math.isfinite(i)) or sign * i < 0:
                raise ModelError(f"the {side} clamp's point {k} ({v!r} V, {i!r} A) is not finite or flows the wrong way")
            if k and v <= values[f"clamp_{side}_v{k - 1}"]:
                raise ModelError(f"the {side} clamp's points do not rise in vctl")
            values[f"clamp_{side}_v{k}"], values[f"clamp_{side}_i{k}"] = v, i
    return values


def clamp_figures(found):
    """Margin of each N's lock point to the low clamp's onset below and the high clamp's above, in mV,
    at its band and at every other band the search can end on, and the smallest of them."""
    try:
        margins, ((n, band, _), smallest) = blocks.clamp_margins(found["points"], found["vlo_onset"],
                                                                      found["vhi_onset"])
    except MeasureError as error:
        raise ModelError(f"clamp margin: {error}") from None
    figures = {}
    for (m, each, where), margin in sorted(margins.items()):
        tag = f"n{m}" if each == found["points"][m]["band"] else f"n{m}_b{each}"
        figures[f"clamp_margin_{where}_{tag}_mv"] = margin * 1e3
    figures.update(clamp_margin_mv=smallest * 1e3, clamp_margin_n=n, clamp_margin_band=band)
    return figures


def pump_current(found, n):
    """Icp at divide ratio n: the mean of source and sink measured at N = 10, 13, 16 (trim 16),
    per unit of N and interpolated in N."""
    measured = sorted(blocks.PUMP_NS)
    per_unit = [0.5 * (found[f"src_n{m}"] + found[f"snk_n{m}"]) / m for m in measured]
    if any(not (x > 0) for x in per_unit):
        raise ModelError("pump current per unit of N is not positive")
    return n * float(np.interp(n, measured, per_unit))


def loop_parameters(found, others=False):
    """The loop of every N at its band and lock point, as the budget and the noise take it, with
    the C2 of that lock point (filter, pump and ring); with others, the loops at the other bands
    the search can end on instead."""
    loops = []
    for n in blocks.N_RANGE:
        chosen = found["points"][n]
        points = [p for p in chosen["others"].values() if p is not None] if others else [chosen]
        for point in points:
            if "c2" not in point:
                raise ModelError(f"N = {n}, band {point['band']}: the lock point has no C2 with the load on vctl")
            loops.append({"n": n, "kpd": found["kpd"], "icp": pump_current(found, n), "r": found["r_lpf"],
                          "c1": found["c1"], "c2": point["c2"], "kvco": point["kvco"], "fref": found["fref"],
                          "band": point["band"], "vctl": point["vctl"]})
    return loops


# ---- budget

def worst(values, largest):
    """(key, value) of the largest or smallest value of a dict; refuses an empty or nan one."""
    if not values:
        raise ModelError("nothing to pick a worst from")
    for key, value in values.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ModelError(f"figure for {key} is {value!r}, not a number")
    key = (max if largest else min)(values, key=lambda k: values[k])
    return key, values[key]


def budget_figures(loops):
    """Bandwidth, crossover and phase margin of every loop (budget.loop), keyed by (N, band),
    and the worst of each over all of them."""
    from budget import loop as budget_loop

    found = {}
    for loop in loops:
        try:
            found[(loop["n"], loop["band"])] = budget_loop.figures(loop["kpd"], loop["icp"], loop["r"], loop["c1"],
                                                                   loop["c2"], loop["kvco"], loop["n"], loop["fref"])
        except budget_loop.BudgetError as error:
            raise ModelError(f"budget at N = {loop['n']}, band {loop['band']}: {error}") from None
    bw = {key: f["bw_hz"] for key, f in found.items()}
    pm = {key: f["pm_deg"] for key, f in found.items()}
    return found, worst(bw, False), worst(bw, True), worst(pm, False)


# ---- loop model and noise

def run_loop_model(env, folder, params, bands, found, log=print):
    """Cold start at every N from power-up, trim preset, straps enable and start: lock time.
    The band the logic ends on must be one the search mirror allows."""
    import loop_model

    lock = {}
    try:
        compiled = loop_model.compile(Path(folder))
        for n in blocks.N_RANGE:
            point = found["points"][n]
            result = loop_model.run(compiled, Path(folder), params, bands, name=f"model_n{n}", n=n,
                                    cfg_mode=CFG_ENABLE_START, cfg_trim=16, cfg_band=point["band"], tstop=LOCK_TSTOP)
            if result["failures"]:
                raise ModelError(f"N = {n}: {result['failures']:.0f} model assertions failed")
            if result["lock_us"] < 0:
                log(f"loop model: N = {n} did not lock within {LOCK_TSTOP * 1e6:.0f} us")
                lock[n] = (None, result.get("band"))
                continue
            band = result.get("band")
            if band is None:
                raise ModelError(f"N = {n}: the loop model reported lock but no band")
            allowed = {point["band"], *[b for b, p in point["others"].items() if p is not None]}
            if int(band) not in allowed:
                log(f"loop model: N = {n} locked in band {int(band)}, not one of {sorted(allowed)}")
                lock[n] = (None, int(band))
                continue
            lock[n] = (result["lock_us"], int(band))
            log(f"loop model N = {n}: lock at {result['lock_us']:.2f} us in band {int(band)}")
    except loop_model.ModelError as error:
        raise ModelError(str(error)) from None
    return lock


def run_ring_noise(env, folder, loops, say=print):
    """Phase noise and jitter at the lock point with the highest vctl of N = 10 to 16, and theta
    at every N."""
    import ring_noise

    return ring_noise.worst_point_figures(env, Path(folder), loops, say=say)


def theta_refusal(noise, lines):
    """theta where the correlation model refused the lock point for theta outside (-1, 1),
    read from the noise budget's own line; None for any other outcome."""
    if noise.get("correlation_model_applies") != 0:
        return None
    for line in lines:
        found = re.search(r"correlation model refused: theta =?\s*([-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?) is outside \(-1, 1\)",
                          line)
        if found:
            theta = float(found.group(1))
            return theta if abs(theta) >= 1 else None
    return None


# ---- bench

def block_figures(found):
    """The block measurements and each N's loop as named figures."""
    figures = {
        "iu_ua": found["iu"] * 1e6, "trim_step_pct": found["trim_step"] * 100,
        "src_mismatch_pct": found["src_mismatch"] * 100, "kpd": found["kpd"], "kpd_large": found["kpd_large"],
        "kpd_width": found["kpd_width"],
        "t_rst_ps": found["t_rst"] * 1e12, "pfd_balance_ps": found["pfd_balance"] * 1e12,
        "arb_offset_ps": found["arb_offset"] * 1e12, "arb_resolution_ps": found["arb_resolution"] * 1e12,
        "r_lpf_kohm": found["r_lpf"] / 1e3, "c1_pf": found["c1"] * 1e12, "c2_pf": found["c2"] * 1e12,
        "c2_filter_pf": found["c2_filter"] * 1e12, "pump_vctl_pf": found["pump_vctl"] * 1e12,
        "ring_vctl_pf": found["ring_vctl"] * 1e12, "vctl_residual_pct": found["vctl_residual_pct"],
        "vmid_v": found["vmid"], "r_vmid_ohm": found["r_vmid"], "vlo_v": found["vlo"], "vhi_v": found["vhi"],
        "vlo_onset_v": found["vlo_onset"], "vhi_onset_v": found["vhi_onset"],
        "div_fmax_mhz": found["div_fmax"] / 1e6, "t_bias_us": found["t_bias"] * 1e6,
        "ramp_lag_pct": found["ramp_lag_pct"], "ramp_check_pct": found["ramp_check_pct"],
    }
    for m in blocks.PUMP_NS:
        figures[f"isrc_n{m}_ua"] = found[f"src_n{m}"] * 1e6
        figures[f"isnk_n{m}_ua"] = found[f"snk_n{m}"] * 1e6
    for n, point in found["points"].items():
        figures[f"band_n{n}"] = point["band"]
        figures[f"vctl_n{n}_v"] = point["vctl"]
        figures[f"kvco_n{n}_mhz_per_v"] = point["kvco"] / 1e6
        figures[f"icp_n{n}_ua"] = pump_current(found, n) * 1e6
        figures[f"c2_n{n}_pf"] = point["c2"] * 1e12
        figures[f"lock_in_window_n{n}"] = int(found["vlo"] <= point["vctl"] <= found["vhi"])
        for band, other in point["others"].items():
            if other is None:
                continue
            figures[f"vctl_n{n}_b{band}_v"] = other["vctl"]
            figures[f"kvco_n{n}_b{band}_mhz_per_v"] = other["kvco"] / 1e6
            figures[f"c2_n{n}_b{band}_pf"] = other["c2"] * 1e12
            figures[f"lock_in_window_n{n}_b{band}"] = int(found["vlo"] <= other["vctl"] <= found["vhi"])
    figures.update(clamp_figures(found))
    for part, seconds in found["times"].items():
        figures[f"time_{part.replace(' ', '_')}_s"] = seconds
    return figures


def measure_and_write(env, folder, log=print):
    """Every block measured at the corner and the model's files written: (found, params, bands)."""
    found = blocks.measure_blocks(env, folder, log=log, vctl_load=True)
    found["corner"] = env["SIGNOFF_CORNER"]
    params, bands = write_model_files(found, folder)
    return found, params, bands


def model_figures(env, folder, found, params, bands, log=print, budget_only=False):
    """Budget, loop model and phase noise (the budget alone with budget_only): (figures,
    failures). A part that fails leaves its figures out and says why in failures."""
    figures, failures = {}, []
    loops = loop_parameters(found)

    # budget at every N, at its band and at every other band the search can end on
    t0 = time.time()
    try:
        chosen = {(loop["n"], loop["band"]) for loop in loops}
        each, low, high, margin = budget_figures(loops + loop_parameters(found, others=True))
        for (n, band), result in sorted(each.items()):
            tag = f"n{n}" if (n, band) in chosen else f"n{n}_b{band}"
            figures[f"bw_{tag}_mhz"] = result["bw_hz"] / 1e6
            figures[f"fc_{tag}_mhz"] = result["fc_hz"] / 1e6
            figures[f"pm_{tag}_deg"] = result["pm_deg"]
        figures.update(bw_min_mhz=low[1] / 1e6, bw_max_mhz=high[1] / 1e6, pm_min_deg=margin[1],
                       bw_min_n=low[0][0], bw_max_n=high[0][0], pm_min_n=margin[0][0])
    except ModelError as error:
        failures.append(f"budget: {error}")
    figures["time_budget_s"] = time.time() - t0
    if budget_only:
        return figures, failures

    # loop model from power-up at every N
    t0 = time.time()
    try:
        lock = run_loop_model(env, folder, params, bands, found, log)
        for n, (value, band) in lock.items():
            if value is not None:
                figures[f"lock_n{n}_us"] = value
                figures[f"model_band_n{n}"] = band
        unlocked = sorted(n for n, (value, band) in lock.items() if value is None)
        # A loop that never locks, or locks in a band the search mirror does not allow, is a
        # result, not a failed run: the row lock_time is left without a figure, so it fails,
        # and the bench's other figures stand.
        if unlocked:
            log(f"lock_us not reported: the loop model did not lock in an allowed band at N = "
                f"{', '.join(map(str, unlocked))}")
        else:
            figures["lock_n"], figures["lock_us"] = worst({n: value for n, (value, band) in lock.items()}, True)
    except ModelError as error:
        failures.append(f"loop model: {error}")
    figures["time_loop_model_s"] = time.time() - t0

    # phase noise and jitter at the highest vctl
    t0 = time.time()
    said = []

    def say(text):
        said.append(text)
        log(text)

    try:
        noise = run_ring_noise(env, folder, loops, say)
        theta = theta_refusal(noise, said)

        # A lock point where theta leaves (-1, 1) is a property of the ring: the cross-check
        # then has no figure, and its row fails on its own.
        needed = ("jitter_ps", "pn_isf_dbc_1mhz") if theta is not None else NOISE_KEYS
        for key in NOISE_KEYS:
            value = noise.get(key)
            if value is not None and math.isfinite(float(value)):
                figures[key] = float(value)
            elif key in needed:
                failures.append(f"phase-noise budget: no {key}")
        for key, value in noise.items():
            if (key in NOISE_POINT_KEYS or key.startswith(("theta_n", "theta_est_n"))) and math.isfinite(float(value)):
                figures[key] = float(value)
        if theta is not None:
            log(f"pn_check_db not reported: correlation model refused, theta = {theta:.3f} at the lock point")
    # Catch every error here: the noise budget raises its own classes, and any of them voids its figures.
    except Exception as error:
        failures.append(f"phase-noise budget: {type(error).__name__}: {error}")
    figures["time_ring_noise_s"] = time.time() - t0
    return figures, failures


def main():
    parser = argparse.ArgumentParser(description="Model bench")
    parser.add_argument("--budget", action="store_true",
                        help="the block measurements and the loop budget only, without the loop model and the noise")
    args = parser.parse_args()
    start = time.time()
    env = ngrun.signoff_env()
    folder = Path(env["SIGNOFF_DIR"])

    # measure every block and write the model's files
    found, params, bands = measure_and_write(env, folder, log=lambda text: print(text, flush=True))
    for name, value in block_figures(found).items():
        print(f"{name} = {value:.5g}", flush=True)
    for n, point in found["points"].items():
        for band, other in point["others"].items():
            if other is None:
                print(f"N = {n}: the search can also end on band {band}, which has no lock point from vmid")
    print(f"model files written: {params.name}, {bands.name}", flush=True)

    # run the budget, the loop model and the phase noise
    figures, failures = model_figures(env, folder, found, params, bands, log=lambda text: print(text, flush=True),
                                      budget_only=args.budget)
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")
    if "jitter_ps" in figures:
        print("note: jitter_ps is an estimate from simulated sensitivities and device noise")
    ngrun.print_tally()
    print(f"cpu_s = {blocks.child_cpu() + time.process_time():.0f}")
    print(f"runtime_s = {time.time() - start:.0f}")
    for failure in failures:
        print(f"model bench: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngrun.SimulationError, MeasureError, ModelError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
