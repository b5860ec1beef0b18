"""Divider bench plan and figures"""
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import div  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
PIN_DELAY = 0.3e-9                     # register clock edge to the n pins
FB_DELAY = 0.4e-9                      # divider clock edge to fb


def phase(t, spans, f_clamp):
    """The stand-in's clock phase in cycles, as stand_in_phase writes it for ngspice."""
    return 0.25 + sum(r * f_clamp * (min(max(t, b), e) - b) for _, r, b, _, e in spans)


def time_at(p, spans, f_clamp):
    lo, hi = 0.0, spans[-1][4]
    for _ in range(80):
        mid = 0.5 * (lo + hi)
        lo, hi = (mid, hi) if phase(mid, spans, f_clamp) < p else (lo, mid)
    return 0.5 * (lo + hi)


def ideal_run(loads, spans, f_clamp, t_fb):
    """fb rises and clock edges of a divider that counts, from each rise, the N on its pins then;
    fb rises FB_DELAY after its clock edge."""
    def code(t):
        return [n for t_load, n in loads if t_load + PIN_DELAY <= t or t_load == loads[0][0]][-1]

    p_end = phase(spans[-1][4], spans, f_clamp)
    p_fb = [phase(t_fb - FB_DELAY, spans, f_clamp)]
    fb = [t_fb]
    while p_fb[-1] + code(fb[-1]) < p_end:
        p_fb.append(p_fb[-1] + code(fb[-1]))
        fb.append(time_at(p_fb[-1], spans, f_clamp) + FB_DELAY)
    clk = [time_at(p, spans, f_clamp) for p in np.arange(p_fb[0] - 8, p_end, 1.0) if p >= 0.25]
    return np.array(fb), np.array(clk)


def planned(f_clamp=1.5e9, t_fb=10.8e-9):
    loads, spans = div.plan(div.SEQUENCE, div.CASES, f_clamp, 10e-9, t_fb)
    fb, clk = ideal_run(loads, spans, f_clamp, t_fb)
    changes = [(0.0, 0.0, loads[0][1])] + [(t + PIN_DELAY, t + PIN_DELAY + 30e-12, n) for t, n in loads[1:]]
    return loads, spans, fb, clk, changes


def test_div_loads_fall_half_a_period_after_fb():
    for f_clamp in (0.87e9, 1.49e9):
        print(f"plan at {f_clamp / 1e6:.0f} MHz, every load against an ideal divider's fb")
        loads, spans, fb, _, _ = planned(f_clamp)
        assert len(loads) == 3 * len(div.SEQUENCE)
        for (t_load, _), (_, n_old) in zip(loads[1:], loads[:-1]):
            before, after = fb[fb < t_load][-1], fb[fb > t_load][0]
            share = (phase(t_load, spans, f_clamp) - phase(before, spans, f_clamp)) / n_old
            # fb's delay moves by a few hundredths of a cycle against the clock at each clock step
            assert share == pytest.approx(div.LOAD_PHASE, abs=0.02)           # half of the old N's period
            assert after - before == pytest.approx(n_old / f_clamp, rel=0.3)  # the period under way is the old N


def test_div_first_n_holds_its_settle_and_judged_periods():
    loads, _, fb, _, _ = planned()
    first = fb[fb < loads[1][0]]
    assert len(first) == div.SETTLE_RST + div.JUDGE_MIN + div.SPARE + 1
    assert loads[1][0] - first[-1] == pytest.approx(div.LOAD_PHASE * 13 / 1.5e9)
    with pytest.raises(MeasureError):
        div.plan(div.SEQUENCE, div.CASES, 1.5e9, 10e-9, 9e-9)                 # fb's first rise inside the reset


def test_div_locked_plan_judges_every_n_and_every_change():
    loads, spans, fb, clk, changes = planned()
    for case, _, begin, release, end in spans:
        print(f"judge the ideal divider in case {case}")
        mine = div.case_changes(changes, begin, release, end)
        out = fb[(fb >= begin) & (fb < end)]
        errors, per_n = div.judge(clk[(clk >= begin) & (clk < end)], out, mine, release)
        assert errors == 0
        assert {n: len(got) for n, got in per_n.items()} == {n: div.JUDGE_MIN + div.SPARE for n in div.SEQUENCE}
        for _, hi, n in mine[0 if release > begin else 1:]:
            assert len(out[out > hi + div.GUARD]) >= 3                     # room for the shadow bits' check
    assert div.change_margin(changes, fb) > 2 * div.GUARD


def test_div_locked_plan_still_judges_a_wrong_count():
    loads, spans, fb, clk, changes = planned()
    _, _, begin, release, end = spans[2]
    mine = div.case_changes(changes, begin, release, end)
    k = next(j for j, (lo, _, n) in enumerate(mine) if j and n == 11)
    after = fb[fb > mine[k][1]][1]                                         # the first whole period of 11
    wrong = clk[np.argmin(np.abs(clk - after))]
    bad = np.sort(np.append(clk[(clk >= begin) & (clk < end)], wrong + 1e-12))   # one extra clock edge: counts 12
    errors, _ = div.judge(bad, fb[(fb >= begin) & (fb < end)], mine, release)
    assert errors == 1
    early = changes[:]
    i = changes.index(mine[k])
    rise = fb[fb > changes[i][1]][0]
    early[i] = (rise - 0.1e-9, rise - 0.05e-9, changes[i][2])                # the change 0.1 ns before fb rises
    assert div.change_margin(early, fb) == pytest.approx(0.05e-9, abs=1e-15)


def test_div_change_margin_known_answer():
    fb = np.array([10e-9, 20e-9, 30e-9])
    changes = [(0.0, 0.0, 13), (14e-9, 14.2e-9, 10), (27.5e-9, 27.6e-9, 16)]
    assert div.change_margin(changes, fb) == pytest.approx(2.4e-9)
    changes[2] = (29.9e-9, 30.1e-9, 16)                                     # fb rises inside the change
    assert div.change_margin(changes, fb) == 0.0
    with pytest.raises(MeasureError):
        div.change_margin(changes[:1], fb)
    with pytest.raises(MeasureError):
        div.change_margin(changes, [])


def test_div_first_rise_after_the_reset():
    print("first fb rise from the start case")
    assert div.first_rise(CASES / "div_start_ok.txt", 10e-9, 1.8) == pytest.approx(10.8e-9)
    assert div.first_rise(CASES / "div_start_ok.txt", 2e-9, 1.8) == pytest.approx(4.0e-9)
    for name in ("div_start_no_rise.txt", "div_start_no_fb.txt", "div_register_garbled.txt", "missing.txt"):
        print(f"refuse {name}")
        with pytest.raises(MeasureError):
            div.first_rise(CASES / name, 10e-9, 1.8)


def test_div_start_run_stops_at_the_first_rise(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_PROCESS", "tt")
    env = {"SIGNOFF_VDD": "1.8", "SIGNOFF_CORNER": "tt", "SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "n.spice"}
    seen = {}

    def register(env, folder, loads, t_end, name="register"):
        seen.update(loads=loads, t_end=t_end, register=name)
        return [[(0.0, 0.0), (t_end, 0.0)]] * 5

    def run(text, folder, name):
        seen[name] = text
        shutil.copy(CASES / "div_start_ok.txt", Path(folder) / f"{name}.txt")

    monkeypatch.setattr(div, "record_register", register)
    monkeypatch.setattr(div.ngrun, "run", run)
    wave = [1.0, (0.0, 0.4)]
    t_fb = div.start_run(env, tmp_path, 1e-11, ("clamp", 1.0), 1.5e9, 10e-9, (wave, wave))
    assert t_fb == pytest.approx(10.8e-9)
    assert seen["register"] == "register_start" and seen["loads"] == [(5e-9, 13)]
    assert seen["t_end"] == pytest.approx(10e-9 + 15 / 1.5e9)
    lines = seen["start"].splitlines()
    assert lines.index("stop when time > 1.000000e-08 when v(fb) > 0.9000") < lines.index("run")
    assert ".tran 1e-11 2.000000000e-08 0 1e-11" in lines


def test_div_period_power_over_whole_periods():
    period, t = 1e-9, np.arange(0, 10.2e-9, 7.3e-12)                           # grid not locked to the period
    spike = np.exp(-(((t % period) - 0.2e-9) / 20e-12) ** 2)
    i = -(1e-4 + 2e-3 * spike)                                               # drawn from the source
    edges = 0.2e-9 + period * np.arange(1, 10)
    mean = 1e-4 + 2e-3 * 20e-12 * np.sqrt(np.pi) / period
    assert div.period_power(t, i, 1.8, edges) == pytest.approx(1.8 * mean, rel=2e-3)
    assert div.period_power(t, 2 * i, 1.8, edges) == pytest.approx(3.6 * mean, rel=2e-3)
    with pytest.raises(MeasureError):
        div.period_power(t, i, 1.8, edges[:1])
    with pytest.raises(MeasureError):
        div.period_power(t, i, 1.8, [0.2e-9, 11e-9])                         # past the run's end
    with pytest.raises(MeasureError):
        div.period_power(t, i[:-1], 1.8, edges)


def test_div_clock_rate_from_all_edges():
    edges = 1e-9 + np.arange(300) / 1.5e9
    assert div.clock_rate(edges) == pytest.approx(1.5e9, rel=1e-9)
    edges[-1] += 15e-12                                                      # an end edge moved by a clock step
    assert div.clock_rate(edges) == pytest.approx(1.5e9, rel=2e-6)
    assert (len(edges) - 1) / (edges[-1] - edges[0]) < 1.5e9 * (1 - 5e-5)    # where first to last reads low
    with pytest.raises(MeasureError):
        div.clock_rate(edges[:2])
    with pytest.raises(MeasureError):
        div.clock_rate(edges[::-1])
