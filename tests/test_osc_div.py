"""Oscillator and divider bench measurements"""
import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import div  # noqa: E402
import osc  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


# --- osc: level plan, clamp onset

def test_osc_spans_settle_periods_and_start():
    plan = osc.Plan(1.0)
    f0, f1 = osc.f_nominal(0, 0.3), osc.f_nominal(0, 0.9)
    spans, windows = plan.spans(0, [0.3, 0.9], 4, 1.0)
    assert spans[0] == (0.0, pytest.approx(osc.SETTLE + 5 / f0))
    assert windows[1][1] - windows[1][0] == pytest.approx(5 / f1)            # slower level, longer window
    assert windows[1][0] == pytest.approx(spans[1][0] + osc.SETTLE)
    spans, windows = plan.spans(0, [0.0, 0.3, 0.9], [6, 4, 4], 1.0, start=50e-9, first_read=1)
    assert windows[0][0] == pytest.approx(osc.SETTLE)                       # a level before the start is read early
    assert windows[1][0] == pytest.approx(50e-9)                            # the first read level waits for the start
    assert windows[2][0] > 50e-9 and spans[1][1] == spans[2][0]
    spans, windows = plan.spans(0, [0.3, 0.9], 4, 1.0, settle=[osc.SETTLE, osc.READ_SETTLE])
    assert windows[1][0] - spans[1][0] == pytest.approx(osc.READ_SETTLE)       # a read level settles longer
    with pytest.raises(MeasureError):
        plan.spans(0, [0.3, 0.9], [4], 1.0)
    with pytest.raises(MeasureError):
        plan.spans(0, [0.3, 0.9], 4, 1.0, settle=[osc.SETTLE])


def test_osc_plan_on_measured_frequencies():
    print("plan a measured band on its table, another on the nominal tuning")
    plan = osc.Plan(0.8, {3: [(0.9, 0.5e9), (0.3, 1.0e9)]}, 1.5)
    assert plan.f(3, 0.6) == pytest.approx(1.5 * np.sqrt(1.0e9 * 0.5e9))        # geometric between the points
    assert plan.f(3, 0.3) == pytest.approx(1.5e9)
    assert plan.f(3, 0.9) == pytest.approx(0.75e9)                              # slower end, not swapped
    assert plan.f(4, 0.3) == pytest.approx(0.8 * osc.f_nominal(4, 0.3))
    step, top = plan.step([3, 7], [0.3, 0.3], 1.0)
    assert top == pytest.approx(1.5e9) and step == pytest.approx(1 / (osc.STEPS_PER_CYCLE * 1.5e9))
    _, windows = plan.spans(3, [0.3, 0.9], 3, 1.0)
    assert windows[1][1] - windows[1][0] == pytest.approx(2 * (windows[0][1] - windows[0][0]))


def test_osc_band_bits_only_switch_on():
    assert osc.per_level([0, 0, 1, 1], [0.5] * 4) == [0, 0, 1, 1]
    assert osc.per_level(14, [0.5, 0.6]) == [14, 14]
    assert osc.per_level([2, 3, 7, 15], [0.5] * 4) == [2, 3, 7, 15]
    for bands in ([1, 0], [3, 2, 3], [5, 6]):
        print(f"refuse bands {bands}")
        with pytest.raises(MeasureError):
            osc.per_level(bands, [0.5] * len(bands))
    with pytest.raises(MeasureError):
        osc.per_level([0, 1], [0.5] * 3)


def test_osc_deck_switches_band_bit_on_at_its_level(monkeypatch):
    monkeypatch.setenv("SIGNOFF_PROCESS", "tt")
    env = {"SIGNOFF_VDD": "1.8", "SIGNOFF_CORNER": "tt", "SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "n.spice"}
    levels = [0.5, 0.6, 0.5, 0.6]
    spans, _ = osc.Plan(1.0).spans([4, 4, 5, 5], levels, 4, 1.0)
    text = osc.deck(env, [4, 4, 5, 5], levels, spans, 1e-11, "pair", False)
    bit0 = pwl_points(next(line for line in text.splitlines() if line.startswith("Vb0 ")))
    assert bit0[0] == (0.0, 0.0)
    assert [t for t, v in bit0 if v > 0.9][0] == pytest.approx(spans[2][0] + 50e-12)   # on at band 5's first level
    assert "Rb2 b2 vdd 1k" in text and "Rb1 b1 vss 1k" in text and "Vb2" not in text


def test_osc_clamp_onset_known_answer():
    print("onset from the clamp sweep case")
    assert osc.clamp_onset(CASES / "osc_clamp_ok.txt") == pytest.approx(0.300, abs=1e-4)
    assert osc.clamp_onset(CASES / "osc_clamp_ok.txt", 2e-6) == pytest.approx(0.290, abs=1e-4)


def test_osc_clamp_onset_refuses_bad_sweeps(tmp_path):
    for name in ("osc_clamp_garbled.txt", "osc_clamp_no_current.txt", "osc_clamp_never.txt"):
        print(f"refuse {name}")
        with pytest.raises(MeasureError):
            osc.clamp_onset(CASES / name)
    with pytest.raises(MeasureError):
        osc.clamp_onset(tmp_path / "missing.txt")


# --- div: plan of the cases, register clock, stand-in, changes, clock pin

def test_div_plan_every_case_runs_every_n():
    f, t_fb = 1.0e9, 10.8e-9
    cases = [("fast", 1.1), ("fast125", 1.25)]
    loads, spans = div.plan(div.SEQUENCE, cases, f, 10e-9, t_fb)
    assert [n for _, n in loads] == div.SEQUENCE * 2
    assert [s[0] for s in spans] == ["fast", "fast125"]
    assert spans[0][2] == 0.0 and spans[0][3] == pytest.approx(10e-9)        # the first case starts from a reset
    assert loads[0][0] < spans[0][3]                                         # its first N is loaded during the reset
    assert spans[1][2] == spans[1][3] == spans[0][4]                         # the next starts on a clock step
    assert spans[1][2] == loads[len(div.SEQUENCE)][0]
    # A new N holds the rest of the period under way, then JUDGE_MIN + SPARE of its own periods and
    # LOAD_PHASE of the next.
    k = 2                                                                    # 10 -> 16 at 1.1 GHz
    gap = loads[k + 1][0] - loads[k][0]
    assert gap == pytest.approx((0.5 * 10 + (div.JUDGE_MIN + div.SPARE + 0.5) * 16) / 1.1e9)
    k = len(div.SEQUENCE)                                                    # 14 -> 13 at 1.25 GHz
    gap = loads[k + 1][0] - loads[k][0]
    assert gap == pytest.approx((0.5 * 14 + (div.JUDGE_MIN + div.SPARE + 0.5) * 13) / 1.25e9)
    for (t0, _), (t1, _) in zip(loads[:-1], loads[1:]):
        assert t1 - t0 > div.REF_HIGH + 1e-9


def pwl_points(line):
    values = [float(x) for x in re.search(r"pwl\(([^)]*)\)", line).group(1).split()]
    return list(zip(values[::2], values[1::2]))


def test_div_register_clock_falls_at_each_load():
    loads = [(5e-9, 13), (60e-9, 10), (130e-9, 16)]
    lines = div.code_lines(1.8, loads)
    ref = pwl_points(lines[0])
    falls = [t0 for (t0, v0), (_, v1) in zip(ref[:-1], ref[1:]) if v0 > 0.9 and v1 < 0.9]
    assert falls == pytest.approx([t for t, _ in loads])
    bit4 = pwl_points(next(line for line in lines if line.startswith("Vd4")))
    assert bit4[0][1] == 0.0                                                  # 13 = 01101
    assert [t for t, v in bit4 if v > 0.9][0] == pytest.approx(130e-9 - div.D_SETUP + 50e-12)


def test_div_stand_in_phase_steps_frequency_continuously():
    spans = [("fast", 1.1, 100e-9, 110e-9, 200e-9), ("fast125", 1.25, 200e-9, 200e-9, 300e-9)]
    text = div.stand_in_phase(spans, 1.0e9)

    def phase(t):
        return eval(text.replace("time", repr(t)), {"min": min, "max": max})

    assert phase(50e-9) == pytest.approx(0.25)                                # held before its first case
    assert (phase(150e-9) - phase(120e-9)) / 30e-9 == pytest.approx(1.1e9)
    assert (phase(290e-9) - phase(250e-9)) / 40e-9 == pytest.approx(1.25e9)
    assert phase(200e-9 + 1e-15) == pytest.approx(phase(200e-9 - 1e-15), abs=1e-5)


def test_div_case_changes():
    changes = [(0.0, 0.0, 13), (50e-9, 50.2e-9, 10), (105e-9, 105.3e-9, 13), (150e-9, 150.1e-9, 10),
               (200.3e-9, 200.5e-9, 13), (250e-9, 250.2e-9, 10)]
    assert div.case_changes(changes, 0.0, 20e-9, 100e-9) == changes[:2]
    assert div.case_changes(changes, 100e-9, 110e-9, 200e-9) == [(100e-9, 100e-9, 13), changes[3]]
    assert div.case_changes(changes, 200e-9, 200e-9, 300e-9) == [(200e-9, 200e-9, 10)] + changes[4:]
    with pytest.raises(MeasureError):
        div.case_changes(changes, 300e-9, 300e-9, 400e-9)


def clock_pin(c_pin, period=1e-9, edge=50e-12, count=12, leak=0.0):
    t = np.arange(0, count * period, 1e-12)
    frac = (t % period) / period
    rise = np.clip(frac * period / edge, 0, 1)
    fall = np.clip((frac * period - period / 2) / edge, 0, 1)
    v = 1.8 * (rise - fall)
    i = c_pin * np.gradient(v, t) + leak
    return t, v, i


def test_div_pin_cap_known_answer_and_slow_clock():
    t, v, i = clock_pin(14e-15)
    assert div.pin_cap(t, v, i, 1.8) == pytest.approx(14e-15, rel=0.01)
    t, v, i = clock_pin(14e-15, period=5e-9, leak=2e-7)                     # slow clock, 0.2 uA standing current
    assert div.pin_cap(t, v, i, 1.8) == pytest.approx(14e-15, rel=0.05)
    t, v, i = clock_pin(7e-15)
    assert div.pin_cap(t, v, i, 1.8) == pytest.approx(7e-15, rel=0.01)      # half the capacitance reads half


def test_div_pin_cap_refuses_wrong_sign_and_too_few_edges():
    t, v, i = clock_pin(14e-15)
    with pytest.raises(MeasureError):
        div.pin_cap(t, v, -i, 1.8)                                           # current out of the pin as it rises
    t, v, i = clock_pin(14e-15, count=3)
    with pytest.raises(MeasureError):
        div.pin_cap(t, v, i, 1.8)
    with pytest.raises(MeasureError):
        div.pin_cap(t, v, i[:-1], 1.8)


def test_div_harmonics_replay_the_recorded_waveform():
    f, t0 = 1.2e9, 20e-9
    t = np.arange(0, 25e-9, 2e-12)
    x = 2 * np.pi * f * (t - t0)
    v = 1.2 + 0.4 * np.sin(x) + 0.05 * np.cos(3 * x)
    coefficients = div.harmonics(t, v, f, t0, 5)
    assert coefficients[0] == pytest.approx(1.2, abs=1e-4)
    assert coefficients[1] == pytest.approx((0.0, 0.4), abs=1e-4)              # a sine, not a cosine
    assert coefficients[3] == pytest.approx((0.05, 0.0), abs=1e-4)
    text = div.waveform(coefficients, "time*1.2e9 - 24")
    for when in (20.1e-9, 21.37e-9):
        value = eval(text.replace("time", repr(when)), {"cos": np.cos, "sin": np.sin})
        assert value == pytest.approx(np.interp(when, t, v), abs=2e-3)
    with pytest.raises(MeasureError):
        div.harmonics(t, v, f, 2e-9, 5)                                        # five periods before t0 lie before 0
    with pytest.raises(MeasureError):
        div.harmonics(t[::200], v[::200], f, t0, 1)                            # too few points a period


def test_div_register_pins_replay_each_edge():
    print("n pins from the register case")
    pins = div.register_pins(CASES / "div_register_ok.txt", 9.6e-9)
    assert len(pins) == 5
    assert pins[0] == [(0.0, 1.8), (pytest.approx(9.6e-9), 1.8)]                               # a held pin keeps its ends only
    times = [t for t, _ in pins[1]]
    assert times[0] == 0.0 and times[-1] == pytest.approx(9.6e-9)
    rise = [(t, v) for t, v in pins[1] if 0.95e-9 <= t <= 1.15e-9]
    assert rise[0] == (pytest.approx(1.0e-9), 0.0) and rise[-1] == (pytest.approx(1.1e-9), 1.8)
    assert len(rise) == 5                                                     # every point of the edge
    fall = [v for t, v in pins[3] if 4.9e-9 < t < 5.2e-9]
    assert fall[0] == 1.8 and fall[-1] == 0.0                                 # n3 falls, n1 rises
    lines = div.pin_lines(pins)
    assert lines[1].startswith("Bn1 n1 0 V = pwl(time, 0.000000e+00, 0.00000, ")
    assert lines[0].split(" $ ")[0] == "Bn0 n0 0 V = pwl(time, 0.000000e+00, 1.80000, 9.600000e-09, 1.80000)"


def test_div_register_pins_refuse_bad_runs(tmp_path):
    for name, t_end in (("div_register_no_n4.txt", 9.6e-9), ("div_register_short.txt", 9.6e-9),
                        ("div_register_garbled.txt", 9.6e-9), ("missing.txt", 9.6e-9)):
        print(f"refuse {name}")
        with pytest.raises(MeasureError):
            div.register_pins(CASES / name, t_end)
    with pytest.raises(MeasureError):
        div.pin_points([0.0, 2e-9, 1e-9], [0.0, 1.8, 1.8])                      # time runs back
    with pytest.raises(MeasureError):
        div.pin_points([0.0, 1e-9], [0.0])
