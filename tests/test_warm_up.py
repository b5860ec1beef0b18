"""Warm-up while locked"""
import math
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
import blocks  # noqa: E402
import loop_model  # noqa: E402
from budget import loop as budget_loop  # noqa: E402
from measure import MeasureError  # noqa: E402

CORNERS = ("tt", "ss", "ff")
COLD, WARM = -40.0, 125.0

# Cold start as the model bench runs it (straps enable and start, trim 16, 20 us to lock and
# 6 us held), then the warm-up and 4 us held at the warm end
CFG_ENABLE_START = 3
WARM_AT = 26e-6
HOLD = 4e-6

# Warm over 50 us, not a few: the ring slows by about a quarter from -40 to 125 C, and a drift
# that fast leaves a type-II loop a tracking error of (df/f)/T/wn^2, about 1 ns over 5 us against
# the phase flag's 0.95 ns, so a faster warm-up would lose lock on its speed alone.
WARM_TIME = 50e-6

# Listed misses (pending item warm-up-band): at every corner and N the band chosen at -40 C runs out of
# range as the ring slows, vctl reaches the low clamp and lock is lost
MISSED = {corner: "pending warm-up-band: the band chosen at -40 C cannot reach N fref at 125 C"
          for corner in CORNERS}


class WarmUpMiss(AssertionError):
    """A limit of the warm-up case missed."""


def spec_limits():
    """The rows' limits, from the sign-off configuration."""
    rows = {row["name"]: row for row in tomllib.loads((ROOT / "signoff" / "pll.toml").read_text())["spec"]}
    return {"bw_min": rows["bandwidth_min_temp"]["min"] * 1e6, "bw_max": rows["bandwidth_max_temp"]["max"] * 1e6,
            "pm_min": rows["phase_margin_temp"]["min"], "margin": rows["clamp_margin"]["min"] * 1e-3}


def case_files(corner, temp):
    tag = "m40" if temp == COLD else "125"
    params, bands = CASES / f"warm_{corner}_{tag}.params", CASES / f"warm_{corner}_{tag}.bands"
    assert params.is_file() and bands.is_file(), f"the warm-up case files of {corner} at {temp:.0f} C are missing"
    return params, bands


def read_params(path):
    values = {}
    for line in path.read_text().splitlines():
        words = line.split("#")[0].split()
        if words:
            values[words[0]] = float(words[1])
    return values


def read_table(path):
    rows = {}
    for line in path.read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            band, v, f = line.split()
            rows.setdefault(int(band), []).append((float(v), float(f)))
    grid = [v for v, f in rows[0]]
    return grid, {band: [f for v, f in points] for band, points in rows.items()}


def onset(params, side):
    """The clamp's onset: the curve's point at 1 uA."""
    sign = 1 if side == "lo" else -1
    for k in range(8):
        if math.isclose(params.get(f"clamp_{side}_i{k}", 0.0), sign * blocks.ONSET_A, rel_tol=1e-6):
            return params[f"clamp_{side}_v{k}"]
    raise AssertionError(f"the {side} clamp's curve has no point at 1 uA")


def held_until(cold, warm, ring_cold, ring_warm, target):
    """The first weight (0 to 1, in steps of 0.001) at which the band's lock point on the tables,
    mixed as the model mixes them, leaves the range between the clamps' onsets; None if it never does.
    ring_cold and ring_warm are (grid, row) of the band."""
    def f_mix(w, v):
        return (1 - w) * blocks.table_frequency(*ring_cold, v) + w * blocks.table_frequency(*ring_warm, v)

    for step in range(1001):
        w = step / 1000
        low = (1 - w) * onset(cold, "lo") + w * onset(warm, "lo")
        high = (1 - w) * onset(cold, "hi") + w * onset(warm, "hi")

        # Find the ring's reach in the window: fastest at the low onset, slowest at the high one
        if not f_mix(w, high) <= target <= f_mix(w, low):
            return w
    return None


def loop_figures(params, grid, row, n, v_start):
    """Lock point of one band, its local Kvco, and the budget's bandwidth and phase margin there,
    with Icp the mean of the model pump's sink and source at trim 16. None where the band has
    no lock point."""
    try:
        vctl = blocks.lock_point(grid, row, n * params["fref"], v_start)
        kvco = blocks.local_slope(grid, row, vctl)
    except MeasureError:
        return None
    icp = n * params["iu"] * (1 + params["src_mismatch"] / 2)
    result = budget_loop.figures(params["kpd"], icp, params["r_lpf"], params["c1"], params["c2"], kvco, n,
                                 params["fref"])
    return dict(result, vctl=vctl, kvco=kvco)


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    print("warm-up: Verilator build of the loop model", flush=True)
    return loop_model.compile_verilator(tmp_path_factory.mktemp("warm_build"))


def run_warm_up(binary, folder, corner, n):
    """Cold start at -40 C in the mirror's band, then the warm-up; the run's figures and cycles."""
    cold_params, cold_bands = case_files(corner, COLD)
    warm_params, warm_bands = case_files(corner, WARM)
    params = read_params(cold_params)
    grid, table = read_table(cold_bands)
    band = blocks.lock_points(grid, table, params["vmid"])[n]["band"]
    figures = loop_model.run(binary, folder, cold_params, cold_bands, name=f"warm_{corner}_n{n}", n=n,
                             cfg_mode=CFG_ENABLE_START, cfg_trim=16, cfg_band=band, tstop=WARM_AT + WARM_TIME + HOLD,
                             params_warm=warm_params.resolve(), bands_warm=warm_bands.resolve(), warm_at=WARM_AT,
                             warm_time=WARM_TIME)
    return figures, loop_model.read_cycles(figures["out"])


def judge(corner, n, figures, rows):
    """The case's figures and its misses."""
    limits = spec_limits()
    cold, warm = (read_params(case_files(corner, temp)[0]) for temp in (COLD, WARM))
    grid_cold, table_cold = read_table(case_files(corner, COLD)[1])
    grid_warm, table_warm = read_table(case_files(corner, WARM)[1])
    misses = []

    # Take the cold lock: locked in the last cycle before the warm-up
    before = [row for row in rows if row["t_ref_s"] < WARM_AT]
    during = [row for row in rows if row["t_ref_s"] >= WARM_AT]
    last = before[-1]
    if last["lock"] != 1:
        raise WarmUpMiss(f"{corner} N = {n}: not locked at -40 C by {WARM_AT * 1e6:.0f} us")
    band, trim = last["band"], last["trim"]
    first = next(row for row in before if row["lock"] == 1)

    # Follow the lock through the warm-up; the figures move on a straight line, so the weight
    # stands for a temperature on a straight line between the ends
    lost = next((row for row in during if (row["lock"], row["pre"], row["band"], row["trim"]) != (1, 0, band, trim)),
                None)
    held = during if lost is None else [row for row in during if row["t_ref_s"] < lost["t_ref_s"]]

    def weight(t):
        return min(max((t - WARM_AT) / WARM_TIME, 0.0), 1.0)

    # Measure vctl against the clamps' onsets from the cold lock on, while the lock holds
    margin = math.inf
    for row in [row for row in before if row["t_ref_s"] >= first["t_ref_s"]] + held:
        w = weight(row["t_ref_s"])
        low = (1 - w) * onset(cold, "lo") + w * onset(warm, "lo")
        high = (1 - w) * onset(cold, "hi") + w * onset(warm, "hi")
        margin = min(margin, row["vctl"] - low, high - row["vctl"])

    # Budget both ends in the cold band: the warm end from the cold lock point
    loop_cold = loop_figures(cold, grid_cold, table_cold[band], n, cold["vmid"])
    loop_warm = loop_figures(warm, grid_warm, table_warm[band], n, loop_cold["vctl"]) if loop_cold else None
    static = held_until(cold, warm, (grid_cold, table_cold[band]), (grid_warm, table_warm[band]), n * cold["fref"])

    # Print the figures
    def budget_text(loop, params):
        if loop is None:
            return "no lock point in this band"
        where = "" if params["vlo"] <= loop["vctl"] <= params["vhi"] else \
            f" (outside the window {params['vlo']:.3f} to {params['vhi']:.3f} V)"
        return (f"lock point {loop['vctl']:.3f} V{where}, bw {loop['bw_hz'] / 1e6:.3f} MHz, "
                f"pm {loop['pm_deg']:.1f} deg")

    def temperature(w):
        return f"weight {w:.3f}, about {COLD + w * (WARM - COLD):.0f} C"

    end = during[-1]
    tag = f"warm-up {corner} N = {n}:"
    print(f"{tag} band {band}, trim {trim}, locked at {first['t_ref_s'] * 1e6:.2f} us at -40 C", flush=True)
    print(f"{tag}   -40 C: vctl {last['vctl']:.3f} V; budget {budget_text(loop_cold, cold)}", flush=True)
    print(f"{tag}   125 C: budget {budget_text(loop_warm, warm)}", flush=True)
    if lost is None:
        print(f"{tag}   lock held; vctl {end['vctl']:.3f} V at 125 C", flush=True)
    else:
        print(f"{tag}   lock LOST at {lost['t_ref_s'] * 1e6:.2f} us ({temperature(weight(lost['t_ref_s']))}) with vctl "
              f"{held[-1]['vctl'] if held else last['vctl']:.3f} V; at the end band {end['band']}, lock {end['lock']}, "
              f"vctl {end['vctl']:.3f} V", flush=True)
    print(f"{tag}   tables: the band's lock point leaves the clamps' onsets "
          + (f"at {temperature(static)}" if static is not None else "never"), flush=True)
    print(f"{tag}   smallest clamp margin while held {margin * 1e3:.1f} mV; model assertions failed "
          f"{figures['failures']:.0f}", flush=True)

    # Judge every limit
    if lost is not None:
        misses.append(f"lock lost at {lost['t_ref_s'] * 1e6:.2f} us")
    if figures["failures"]:
        misses.append(f"{figures['failures']:.0f} model assertions failed")
    if margin < limits["margin"]:
        misses.append(f"vctl {margin * 1e3:.1f} mV from a clamp's onset")
    for end_name, loop, params in (("-40 C", loop_cold, cold), ("125 C", loop_warm, warm)):
        if loop is None:
            misses.append(f"band {band} has no lock point at {end_name}")
            continue
        if not params["vlo"] <= loop["vctl"] <= params["vhi"]:
            misses.append(f"band {band}'s lock point {loop['vctl']:.3f} V lies outside the window at {end_name}")
        if not (limits["bw_min"] <= loop["bw_hz"] <= limits["bw_max"] and loop["pm_deg"] >= limits["pm_min"]):
            misses.append(f"bw {loop['bw_hz'] / 1e6:.3f} MHz, pm {loop['pm_deg']:.1f} deg at {end_name}")
    return misses


def cases():
    listed = []
    for corner in CORNERS:
        for n in blocks.N_RANGE:
            reason = MISSED.get(corner)
            marks = [pytest.mark.xfail(strict=True, raises=WarmUpMiss, reason=reason)] if reason else []
            listed.append(pytest.param(corner, n, marks=marks, id=f"{corner}-n{n}"))
    return listed


@pytest.mark.parametrize("corner, n", cases())
def test_locks_cold_and_holds_while_warmed(binary, tmp_path, corner, n):
    figures, rows = run_warm_up(binary, tmp_path, corner, n)
    misses = judge(corner, n, figures, rows)
    if misses:
        raise WarmUpMiss(f"warm-up {corner} N = {n}: " + "; ".join(misses))


def test_icarus_matches_verilator(binary, tmp_path):
    print("warm-up: a cold start and a short warm-up in Icarus and in Verilator", flush=True)
    cold_params, cold_bands = case_files("tt", COLD)
    warm_params, warm_bands = case_files("tt", WARM)
    plus = dict(n=13, cfg_mode=CFG_ENABLE_START, cfg_band=5, tstop=18e-6, params_warm=warm_params.resolve(),
                bands_warm=warm_bands.resolve(), warm_at=14e-6, warm_time=3e-6)
    icarus = loop_model.compile(tmp_path / "icarus")
    runs = [loop_model.run(image, tmp_path / "icarus", cold_params, cold_bands, name=name, **plus)
            for name, image in (("icarus", icarus), ("verilator", binary))]
    assert runs[0]["out"].read_text() == runs[1]["out"].read_text()
    rows = loop_model.read_cycles(runs[0]["out"])
    assert [row for row in rows if row["t_ref_s"] < 14e-6][-1]["lock"] == 1


@pytest.mark.parametrize("drop", ["params_warm", "bands_warm"])
def test_warm_up_without_its_end_fails(binary, tmp_path, drop):
    cold_params, cold_bands = case_files("tt", COLD)
    warm_params, warm_bands = case_files("tt", WARM)
    plus = dict(params_warm=warm_params.resolve(), bands_warm=warm_bands.resolve(), warm_at=1e-6, tstop=2e-6)
    del plus[drop]
    with pytest.raises(loop_model.ModelError):
        loop_model.run(binary, tmp_path, cold_params, cold_bands, name="half", **plus)


def test_clamp_curves_that_do_not_pair_fail(binary, tmp_path):
    cold_params, cold_bands = case_files("tt", COLD)
    warm_params, warm_bands = case_files("tt", WARM)
    values = read_params(warm_params)
    for key in [key for key in values if key.startswith("clamp_hi_") and key[-1] == "5"]:
        del values[key]
    fewer = loop_model.write_params(tmp_path / "fewer.params", values)
    with pytest.raises(loop_model.ModelError):
        loop_model.run(binary, tmp_path, cold_params, cold_bands, name="fewer", params_warm=fewer.resolve(),
                       bands_warm=warm_bands.resolve(), warm_at=1e-6, tstop=2e-6)
