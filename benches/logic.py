#!/usr/bin/env python3
"""Logic bench (rows logic_bench and logic_reset): the control logic (rtl/) closed around the loop
model (model/) in Icarus, one run a case, each judged by tb/logic_tb.sv, which prints a check line
for each rule and one verdict line. The band tables are written here from formulas (typed-in
figures for tests, not measurements), so that each case puts its target where the case needs it.

Run by sign-off in $SIGNOFF_DIR, or alone: python3 benches/logic.py [FOLDER] [CASE ...]
    python3 benches/logic.py --write-cases    rewrites tests/cases/model_tt.bands

Prints one line a case, the trim's cycle count of each trim case (trim_cycles_CASE, from the
trim state to cal done or trim fail, -1 if it never ended), then failures (cases failed) and
unknown_outputs (the reset test of benches/logic_reset.py). Exits non-zero when something cannot run: a missing tool, a compile
error, a case that crashes or prints no verdict.
"""
import math
import os
import re
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loop_model  # noqa: E402

ROOT = loop_model.ROOT
CASES_DIR = ROOT / "tests" / "cases"
TESTBENCH = ROOT / "tb" / "logic_tb.sv"
GRID = [k * 0.02 for k in range(91)]          # vctl 0 .. 1.8 V

VERDICT = re.compile(r"^verdict = (\S+)\s*$", re.M)


class BenchError(Exception):
    """A case that could not run or be judged: never a pass."""


# Tuning shapes: ln f falls with vctl at slope s, piecewise (V, /V) from 0 V
def log_gain(v, pieces, v_ref):
    """Integral of the slope s(v) from v_ref to v for pieces [(v_start, s), ...] in rising v_start."""
    def slope(x):
        value = pieces[0][1]
        for start, s in pieces:
            if x >= start:
                value = s
        return value
    edges = sorted({v, v_ref} | {start for start, _ in pieces if min(v, v_ref) < start < max(v, v_ref)})
    total = sum(slope(0.5 * (a + b)) * (b - a) for a, b in zip(edges[:-1], edges[1:]))
    return total if v >= v_ref else -total


TT_PIECES = [(0.0, -0.35), (0.3, -0.6), (1.0, -0.2)]


def tt_table():
    """tt: band 5 runs 650 MHz at 0.626 V with s = -0.6 /V (Kvco -389 MHz/V); code 0 fastest, 18 % a code."""
    return {band: [(v, 650e6 * 1.9 / (1 + 0.18 * band) * math.exp(log_gain(v, TT_PIECES, 0.626))) for v in GRID]
            for band in range(16)}


def overlap_table(vlo=0.30, vmid=0.55, vhi=1.26, overlap=0.05, band=6, target=650e6):
    """5 % overlap (DR-4): the target lies between band c's f(vhi) and band c+1's f(vmid), both
    at the geometric mean distance, so only band c+1 reaches it (between vlo and vmid)."""
    pieces = [(0.0, -0.35), (0.3, -0.6), (0.9, -0.2)]
    g = lambda v: math.exp(log_gain(v, pieces, vmid))   # noqa: E731
    ratio_step = g(vlo) / g(vhi) / (1 + overlap)         # f_b / f_b+1 at any vctl
    spread = ratio_step * g(vhi) / g(vmid)               # f_c(vhi) / f_c+1(vmid)
    top = target * math.sqrt(spread) / (ratio_step ** -band * g(vhi))
    table = {b: [(v, top * ratio_step ** -b * g(v)) for v in GRID] for b in range(16)}
    return table, {"band": band, "f_c_vhi": top * ratio_step ** -band * g(vhi),
                   "f_c1_vmid": top * ratio_step ** -(band + 1) * g(vmid),
                   "overlap": g(vlo) / g(vhi) / ratio_step - 1}


def slow_table(vlo=0.30, band=6, target=650e6):
    """Band c reaches exactly the target at vlo (the clamp): scaled by 0.997 it runs 0.3 % slow there,
    and its vmid frequency is the nearest to the target, so the search picks it."""
    step, s = 1.2, -0.3
    top = target / math.exp(s * vlo) * step ** band
    return {b: [(v, top * step ** -b * math.exp(s * v)) for v in GRID] for b in range(16)}


def dead_table(v_dead=0.42):
    """tt with every band stopped below v_dead, above the clamp at vlo: the ring can stall there."""
    return {band: [(v, 0.0 if v < v_dead else f) for v, f in points] for band, points in tt_table().items()}


def low_table(scale=0.45):
    """tt scaled so that even band 0 at vlo runs under 800 MHz: N = 16 is outside every band."""
    return {band: [(v, f * scale) for v, f in points] for band, points in tt_table().items()}


def params(src_mismatch=0.0):
    """The typed-in tt figures (tests/cases/model_tt.params) with the case's pump mismatch."""
    values = {}
    for number, line in enumerate((CASES_DIR / "model_tt.params").read_text().splitlines(), start=1):
        words = line.split("#")[0].split()
        if not words:
            continue
        if len(words) != 2:
            raise BenchError(f"model_tt.params:{number}: not 'name value'")
        values[words[0]] = float(words[1])
    values["src_mismatch"] = src_mismatch
    return values


COLD = 3            # cfg_mode: enable, start
ACQUIRE = 7         # enable, start, start_in_acquire
TRIM = 11           # enable, start, trim_en
TRIM_ACQUIRE = 15   # enable, start, start_in_acquire, trim_en

# Trim timing in reference cycles (rtl/pll_pkg.sv): the wait after an acquisition (none after a
# start in acquire), then each vote's settling, 16 plus 8 for each doubling of the step into it,
# and its 16 samples
TRIM_TAIL = 80
TRIM_SETTLE = 16
TRIM_SETTLE_STEP = 8
TRIM_SAMPLES = 16


def trim_settle(step):
    """Settling before a vote whose trial lies `step` codes from the code before it."""
    return TRIM_SETTLE + TRIM_SETTLE_STEP * (min(int(math.log2(step)), 4) if step >= 2 else 0)


def trim_plan(votes, tail=TRIM_TAIL, preset=16):
    """Cycles from the trim state to the result after `votes` votes (a sixth is the vote at code 0),
    with one cycle to load code 16."""
    steps = [abs(preset - 16), 8, 4, 2, 1, 1][:votes]
    return tail + 1 + sum(trim_settle(step) + TRIM_SAMPLES for step in steps)


def trim_case(name, mismatch=None, codes=None, votes=5, check="trim", mode=TRIM, tail=TRIM_TAIL, stop=None, **plus):
    """A trim case on the tt table at N = 13, judged against the model's null and the plan. The
    source mismatch is given as a fraction, or in trim codes (codes = 5.5: the null at 10.5)."""
    bench = dict(cycles_max=trim_plan(votes, tail, plus.get("cfg_trim", 16)))
    if stop is not None:
        bench["stop_code"] = stop
    return dict(name=name, check=check, table="tt", mismatch=mismatch, mismatch_codes=codes, trim=True,
                plus=dict(dict(n=13, cfg_mode=mode, tstop=22e-6), **plus), bench=bench)


CASES = [
    dict(name="cold_n10", check="cold", table="tt", plus=dict(n=10, cfg_mode=COLD, tstop=22e-6), bench=dict(expect_n=10)),
    dict(name="cold_n13", check="cold", table="tt", plus=dict(n=13, cfg_mode=COLD, tstop=22e-6), bench=dict(expect_n=13)),
    dict(name="cold_n16", check="cold", table="tt", plus=dict(n=16, cfg_mode=COLD, tstop=22e-6), bench=dict(expect_n=16)),
    dict(name="n_change_13_16", check="n_change", table="tt",
         plus=dict(n=13, cfg_mode=COLD, write_at=15e-6, write_addr=1, write_data=16, tstop=36e-6),
         bench=dict(expect_n=16, write_at=15e-6)),
    dict(name="ref_loss", check="ref_loss", table="tt",
         plus=dict(n=13, cfg_mode=COLD, ref_stop_at=15e-6, ref_back_at=17e-6, tstop=38e-6),
         bench=dict(ref_stop_at=15e-6, ref_back_at=17e-6)),
    dict(name="acquire_n10_late", check="acquire", table="tt",
         plus=dict(n=10, cfg_mode=ACQUIRE, cfg_band=9, vctl0=0.5278, phase0=7.5e-9, tstop=6e-6), bench=dict(expect_band=9)),
    dict(name="acquire_n16_early", check="acquire", table="tt",
         plus=dict(n=16, cfg_mode=ACQUIRE, cfg_band=3, vctl0=0.6301, phase0=-7.5e-9, tstop=6e-6), bench=dict(expect_band=3)),
    dict(name="dead_ring", check="dead_ring", table="dead",
         plus=dict(n=13, cfg_mode=ACQUIRE, cfg_band=5, vctl0=0.35, tstop=12e-6), bench={}),
    dict(name="overlap_5pct", check="overlap", table="overlap", plus=dict(n=13, cfg_mode=COLD, tstop=22e-6), bench={}),
    dict(name="slow_on_clamp", check="slow_clamp", table="slow",
         plus=dict(n=13, cfg_mode=COLD, ring_scale=0.997, tstop=25e-6), bench=dict(slow_band=6)),
    dict(name="band_fail", check="band_fail", table="low", plus=dict(n=16, cfg_mode=COLD, tstop=30e-6), bench={}),
    trim_case("trim_fail", -0.40, check="trim_fail", stop=31, cfg_trim=31),
    trim_case("trim_fail_low", 0.40, votes=6, check="trim_fail", stop=0),
    trim_case("trim_plus10", 0.10),
    trim_case("trim_minus10", -0.10),
    trim_case("trim_plus20", 0.20),
    trim_case("trim_minus20", -0.20),
    trim_case("trim_half", codes=5.5),
    trim_case("trim_acquire_minus20", -0.20, mode=TRIM_ACQUIRE, tail=0, cfg_band=5, vctl0=0.626, phase0=0.0,
              tstop=8e-6),
]


def write_tables(folder):
    """The band tables of the cases, in folder; returns their paths by name."""
    overlap, info = overlap_table()
    note = "typed-in table for the logic bench, written by benches/logic.py; not a measurement"
    paths = {}
    for name, table in (("tt", tt_table()), ("overlap", overlap), ("slow", slow_table()),
                        ("dead", dead_table()), ("low", low_table())):
        paths[name] = loop_model.write_bands(Path(folder) / f"{name}.bands", table, note)
    print(f"logic: overlap table: band {info['band']} f(vhi) {info['f_c_vhi'] / 1e6:.1f} MHz, band {info['band'] + 1} "
          f"f(vmid) {info['f_c1_vmid'] / 1e6:.1f} MHz, overlap {100 * info['overlap']:.2f} %", flush=True)
    return paths


def verdict(text):
    """The case's verdict from its printed text: exactly one 'verdict = pass|fail' line, else BenchError."""
    found = VERDICT.findall(text)
    if len(found) != 1:
        raise BenchError(f"{len(found)} verdict lines")
    if found[0] not in ("pass", "fail"):
        raise BenchError(f"garbled verdict {found[0]!r}")
    return found[0] == "pass"


def case_params(case):
    """The case's parameters, and for a trim case the code at which the model's source equals its
    sink (16 - mismatch / trim_step) for the testbench."""
    values = params()
    bench = dict(case["bench"], case=case["check"])
    mismatch = case.get("mismatch") or 0.0
    if case.get("mismatch_codes") is not None:
        mismatch = case["mismatch_codes"] * values["trim_step"]
    values["src_mismatch"] = mismatch
    if case.get("trim"):
        bench["null_code"] = f"{16.0 - mismatch / values['trim_step']:.6f}"
    return values, bench


def run_case(compiled, folder, case, tables):
    values, bench = case_params(case)
    params_file = loop_model.write_params(Path(folder) / f"{case['name']}.params", values)
    try:
        figures = loop_model.run(compiled, folder, params_file, tables[case["table"]], name=case["name"],
                                 bench_args=bench, **case["plus"])
    except loop_model.ModelError as error:
        raise BenchError(f"case {case['name']}: {error}") from None
    passed = verdict(figures["log"])
    failed = [line for line in figures["log"].splitlines() if line.startswith("check ") and "FAIL" in line]
    return passed, figures, failed


def trim_cycles(figures, name):
    """The trim's cycle count of a case (-1: it never ended, which the case's checks fail); a missing
    or garbled figure is a BenchError."""
    value = figures.get("trim_cycles")
    if value is None or value != int(value) or value < -1:
        raise BenchError(f"case {name}: trim_cycles {value}: the model did not time the trim")
    return int(value)


def main(argv):
    if "--write-cases" in argv:
        path = loop_model.write_bands(CASES_DIR / "model_tt.bands", tt_table(),
                                      "typed-in tt band table for tests, written by benches/logic.py --write-cases\n"
                                      "from the README figures (band 5: 650 MHz at 0.626 V, s = -0.6 /V); not a measurement")
        print(f"logic: wrote {path}")
        return 0
    args = [arg for arg in argv if not arg.startswith("-")]
    folder = Path(os.environ.get("SIGNOFF_DIR") or (args.pop(0) if args else ROOT / "build" / "logic"))
    chosen = set(args)
    folder.mkdir(parents=True, exist_ok=True)
    start = time.time()
    try:
        print(f"logic: compiling the model, the logic and the testbench into {folder}", flush=True)
        compiled = loop_model.compile(folder, top="logic_tb", extra=[TESTBENCH])
        tables = write_tables(folder)
        cases = [case for case in CASES if not chosen or case["name"] in chosen]
        if not cases:
            raise BenchError("no case chosen")
        failures = 0
        cycles = {}
        for case in cases:
            began = time.time()
            passed, figures, failed = run_case(compiled, folder, case, tables)
            failures += 0 if passed else 1
            print(f"logic: case {case['name']:20s} {'pass' if passed else 'FAIL'}  lock_us {figures['lock_us']:.2f}, "
                  f"band {figures['band']:.0f}, trim {figures['trim']:.0f}, model assertions {figures['failures']:.0f}, "
                  f"{time.time() - began:.1f} s", flush=True)
            for line in failed:
                print(f"logic:     {line}", flush=True)
            if case.get("trim"):
                cycles[case["name"]] = trim_cycles(figures, case["name"])
        for name, value in cycles.items():
            print(f"trim_cycles_{name} = {value}", flush=True)
        print(f"failures = {failures}", flush=True)
        import logic_reset
        try:
            unknown = logic_reset.run(folder / "reset")
        except logic_reset.ResetTestError as error:
            raise BenchError(f"reset test: {error}") from None
        print(f"unknown_outputs = {int(unknown)}", flush=True)
    except (BenchError, loop_model.ModelError, ImportError, OSError) as error:
        print(f"logic: error: {error}", file=sys.stderr, flush=True)
        return 1
    print(f"runtime_s = {time.time() - start:.1f}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
