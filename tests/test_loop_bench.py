"""Loop bench judgements"""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import loop  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = Path(__file__).parent / "cases"
PERIOD = 1 / loop.FREF


def decay(step, cycles, tau):
    return step * np.exp(-np.arange(cycles) / tau)


def lock_wave(events, t_end=1.6e-6, points=16001, vdd=1.8):
    """A lock waveform: low, then the levels given as (time, high) from each time on."""
    t = np.linspace(0, t_end, points)
    v = np.zeros_like(t)
    for when, high in events:
        v[t >= when] = vdd if high else 0.0
    return t, v


# step_error_pct

def test_step_error_known_deviation():
    step = 0.8e-9
    transistor = decay(step, 60, 8)
    model = transistor.copy()
    model[5] += 0.3 * step
    assert loop.step_error_pct(transistor, model, step) == pytest.approx(30.0, rel=1e-9)


def test_step_error_factor_of_two_and_sign():
    step = -0.8e-9
    transistor = decay(step, 60, 8)
    print("model twice the transistors: the difference at cycle 0 is the whole step")
    assert loop.step_error_pct(transistor, 2 * transistor, step) == pytest.approx(100.0, rel=1e-9)
    assert loop.step_error_pct(transistor, -transistor, step) == pytest.approx(200.0, rel=1e-9)


def test_step_error_picks_the_worst_in_both_orders():
    step = 1e-9
    transistor = decay(step, 60, 8)
    early, late = transistor.copy(), transistor.copy()
    early[3] += 0.1 * step
    early[40] -= 0.25 * step
    late[3] -= 0.25 * step
    late[40] += 0.1 * step
    assert loop.step_error_pct(transistor, early, step) == pytest.approx(25.0, rel=1e-9)
    assert loop.step_error_pct(transistor, late, step) == pytest.approx(25.0, rel=1e-9)
    assert loop.step_error_pct(early, transistor, step) == pytest.approx(25.0, rel=1e-9)


def test_step_error_compares_only_the_transistor_cycles():
    step = 1e-9
    transistor = decay(step, 40, 8)
    model = np.concatenate([transistor, np.full(20, 5 * step)])
    assert loop.step_error_pct(transistor, model, step) == pytest.approx(0.0, abs=1e-9)


def test_step_error_refuses_bad_input():
    step = 1e-9
    transistor = decay(step, 40, 8)
    with pytest.raises(MeasureError):
        loop.step_error_pct(transistor, transistor[:30], step)
    slipped = transistor.copy()
    slipped[10] = math.nan
    with pytest.raises(MeasureError):
        loop.step_error_pct(slipped, transistor, step)
    with pytest.raises(MeasureError):
        loop.step_error_pct(transistor, transistor, 0.0)


# logic lock through the last reference cycles

def test_lock_held_to_the_end():
    t, v = lock_wave([(1.0e-6, True)])
    edges = np.arange(30e-9, 1.6e-6, PERIOD)
    cycles = loop.logic_lock_cycles(t, v, edges, 0.9)
    assert cycles == int(np.sum(edges[:-1] > 1.0e-6))
    assert cycles >= loop.LOCK_CYCLES
    assert loop.lock_rise(t, v, 0.9) == pytest.approx(1.0e-6, abs=0.2e-9)


def test_lock_that_drops_in_the_last_cycles_fails():
    edges = np.arange(30e-9, 1.6e-6, PERIOD)
    print("lock drops for 5 ns in the last cycle but one")
    t, v = lock_wave([(1.0e-6, True), (edges[-3] + 2e-9, False), (edges[-3] + 7e-9, True)])
    assert loop.logic_lock_cycles(t, v, edges, 0.9) == 1
    assert loop.logic_lock_cycles(t, v, edges, 0.9) < loop.LOCK_CYCLES
    assert loop.lock_rise(t, v, 0.9) == pytest.approx(edges[-3] + 7e-9, abs=0.2e-9)
    print("lock drops after the last reference edge")
    t, v = lock_wave([(1.0e-6, True), (edges[-1] + 5e-9, False)])
    assert loop.logic_lock_cycles(t, v, edges, 0.9) == 0
    assert math.isnan(loop.lock_rise(t, v, 0.9))


def test_lock_never_high():
    t, v = lock_wave([])
    edges = np.arange(30e-9, 1.6e-6, PERIOD)
    assert loop.logic_lock_cycles(t, v, edges, 0.9) == 0
    assert math.isnan(loop.lock_rise(t, v, 0.9))


def test_lock_refuses_bad_input():
    t, v = lock_wave([(1.0e-6, True)])
    with pytest.raises(MeasureError):
        loop.logic_lock_cycles(t, v, [1e-6], 0.9)
    with pytest.raises(MeasureError):
        loop.logic_lock_cycles(t[::-1], v, np.arange(30e-9, 1.6e-6, PERIOD), 0.9)
    with pytest.raises(MeasureError):
        loop.logic_lock_cycles(t, v[:-1], np.arange(30e-9, 1.6e-6, PERIOD), 0.9)


# model trajectory file

def test_model_out_read(tmp_path):
    path = tmp_path / "out.txt"
    rows = [f"{k * PERIOD:.6e} {0.8e-9 * math.exp(-k / 8):.6e} 0.626 5 16 {int(k > 50)} 0" for k in range(60)]
    path.write_text("# t_ref_s phase_error_s vctl band trim lock pre\n" + "\n".join(rows) + "\n")
    out = loop.read_model_out(path)
    assert len(out["t_ref_s"]) == 60
    assert out["phase_error_s"][0] == pytest.approx(0.8e-9)
    assert out["lock"][51] == 1 and out["lock"][50] == 0


def model_rows(phase0, cycles=40, nan_before=3):
    """Model cycles from reset: nan phase errors first, then a decay that starts with phase0 on
    the step edge."""
    first = 5e-9
    step_at = int(round((loop.MODEL_STEP_EDGE - first) * loop.FREF))
    rows = []
    for k in range(step_at - 6, step_at + cycles):
        if k < step_at - 6 + nan_before:
            error = "nan"
        elif k < step_at:
            error = f"{0.3e-9:.6e}"
        else:
            error = f"{phase0 * math.exp(-(k - step_at) / 8):.6e}"
        rows.append(f"{first + k * PERIOD:.6e} {error} 0.626 5 16 0 0")
    return rows


def test_model_step_cycles(tmp_path):
    path = tmp_path / "out.txt"
    path.write_text("\n".join(model_rows(0.8e-9)) + "\n")
    t, errors = loop.model_step_cycles(loop.read_model_out(path), 0.8e-9)
    assert t[0] == pytest.approx(loop.MODEL_STEP_EDGE, abs=1e-12)
    assert errors[0] == pytest.approx(0.8e-9)
    assert len(errors) == 40
    print("the step cycle must hold the preset phase error")
    with pytest.raises(MeasureError):
        loop.model_step_cycles(loop.read_model_out(path), -0.8e-9)
    path.write_text("\n".join(model_rows(0.8e-9)[:4]) + "\n")
    with pytest.raises(MeasureError):
        loop.model_step_cycles(loop.read_model_out(path), 0.8e-9)


def test_model_out_garbled_or_missing(tmp_path):
    for name in ("model_out_garbled.txt", "model_out_short_row.txt"):
        with pytest.raises(MeasureError):
            loop.read_model_out(CASES / name)
    with pytest.raises(MeasureError):
        loop.read_model_out(tmp_path / "none.txt")
    path = tmp_path / "nan_vctl.txt"
    path.write_text("0 1e-9 0.6 5 16 0 0\n2e-8 8e-10 nan 5 16 0 0\n")
    with pytest.raises(MeasureError):
        loop.read_model_out(path)


# reference schedule

def test_reference_schedule():
    text = loop.reference(40e-9, 200e-9, 1.8)
    values = [float(word) for word in text[len("pwl("):-1].split()]
    t, v = np.array(values[0::2]), np.array(values[1::2])
    assert np.all(np.diff(t) > 0)
    assert v[0] == pytest.approx(1.8)
    falls = np.nonzero((v[:-1] > 0.9) & (v[1:] < 0.9))[0]
    rises = np.nonzero((v[:-1] < 0.9) & (v[1:] > 0.9))[0]
    assert t[falls[0]] == pytest.approx(loop.T_LOAD)
    assert t[rises[0]] == pytest.approx(40e-9)
    assert np.diff(t[rises]) == pytest.approx(np.full(len(rises) - 1, PERIOD))
    assert t[rises[-1]] >= 200e-9 - PERIOD
    stopped = loop.reference(40e-9, 200e-9, 1.8, stop_after=3)
    assert stopped.count(" 1.8") == 1 + 2 * 3 + 1


def test_reference_phase_step():
    text = loop.reference(40e-9, 600e-9, 1.8, step=0.8e-9, step_cycle=20)
    values = [float(word) for word in text[len("pwl("):-1].split()]
    t, v = np.array(values[0::2]), np.array(values[1::2])
    assert np.all(np.diff(t) > 0)
    rises = t[np.nonzero((v[:-1] < 0.9) & (v[1:] > 0.9))[0]]
    print("edges before the step on the grid, from the step on 0.8 ns earlier (ahead of fb)")
    assert rises[19] == pytest.approx(40e-9 + 19 * PERIOD)
    assert rises[20] == pytest.approx(40e-9 + 20 * PERIOD - 0.8e-9)
    assert rises[25] == pytest.approx(40e-9 + 25 * PERIOD - 0.8e-9)


def test_reference_first_period_stretches_only_the_first_cycle():
    long_first = PERIOD + 1.54e-9           # one ring period at 650 MHz on top
    text = loop.reference(40e-9, 600e-9, 1.8, step=0.5e-9, step_cycle=25, first_period=long_first)
    values = [float(word) for word in text[len("pwl("):-1].split()]
    t, v = np.array(values[0::2]), np.array(values[1::2])
    assert np.all(np.diff(t) > 0)
    rises = t[np.nonzero((v[:-1] < 0.9) & (v[1:] > 0.9))[0]]
    assert rises[0] == pytest.approx(40e-9)
    assert rises[1] - rises[0] == pytest.approx(long_first)
    assert np.diff(rises[1:25]) == pytest.approx(np.full(23, PERIOD))
    assert rises[25] == pytest.approx(40e-9 + long_first + 24 * PERIOD - 0.5e-9)
    # A short first period moves the later edges the other way.
    short = loop.reference(40e-9, 200e-9, 1.8, first_period=PERIOD - 1e-9)
    values = [float(word) for word in short[len("pwl("):-1].split()]
    t, v = np.array(values[0::2]), np.array(values[1::2])
    rises = t[np.nonzero((v[:-1] < 0.9) & (v[1:] > 0.9))[0]]
    assert rises[1] - rises[0] == pytest.approx(PERIOD - 1e-9)


def test_loop_deck_carries_the_step_and_the_time_step():
    env = {"SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt", "SIGNOFF_HEADER": "header.spice",
           "SIGNOFF_NETLIST": "cells.spice", "SIGNOFF_VDD": "1.8"}
    preset = {"band": 5, "vlock": 0.626, "flock": 650e6}
    deck = loop.loop_deck(env, set(), [], loop.logic_straps(5, 13, 16), preset, 40e-9, 1.5e-6, step=0.8e-9)
    line = next(line for line in deck.splitlines() if line.startswith("Vref "))
    values = [float(word) for word in line[line.index("pwl(") + 4:line.rindex(")")].split()]
    t, v = np.array(values[0::2]), np.array(values[1::2])
    rises = t[np.nonzero((v[:-1] < 0.9) & (v[1:] > 0.9))[0]]
    assert rises[loop.STEP_CYCLE] - rises[loop.STEP_CYCLE - 1] == pytest.approx(PERIOD - 0.8e-9)
    tran = next(line for line in deck.splitlines() if line.startswith(".tran"))
    assert float(tran.split()[1]) == pytest.approx(1 / 650e6 / 50, rel=1e-3)
    assert "v(b0)=1.800" in deck and "v(b1)=0.000" in deck and "v(en)=1.800" in deck
    # The bias block's scale pins carry tt's process step, code 2
    ties = [line.split()[2] for line in deck.splitlines() if line.startswith("Rsc")]
    assert ties == ["vss", "vdd", "vss", "vss"]


# ten-cycle run on transistors

def ten_cycles(step, corrected, offset=5e-12, extra_fb=False, missing=None):
    """Reference and fb edges of a ten-cycle run: fb on the reference (plus offset) before the
    step at CYCLES_STEP, then the step's error shrinking linearly to (1 - corrected) of it."""
    ref = 40e-9 + np.arange(loop.CYCLES + 1) * PERIOD
    ref[loop.CYCLES_STEP:] -= step
    error = np.full(len(ref), offset)
    after = np.arange(len(ref)) - loop.CYCLES_STEP
    span = loop.CYCLES - loop.CYCLES_STEP
    error[loop.CYCLES_STEP:] += step * (1 - corrected * after[loop.CYCLES_STEP:] / span)
    fb = ref + error
    if extra_fb:
        fb = np.sort(np.append(fb, ref[5] + 0.4 * PERIOD))
    if missing is not None:
        fb = np.delete(fb, missing)
    return ref, fb


def test_cycles_known_correction():
    ref, fb = ten_cycles(0.5e-9, 0.4)
    figures = loop.cycle_figures(ref, fb, 0.5e-9)
    assert figures["correction_pct"] == pytest.approx(40.0, rel=1e-6)
    assert figures["phase_error_step_ps"] == pytest.approx(505.0, rel=1e-6)
    assert figures["phase_error_end_ps"] == pytest.approx(305.0, rel=1e-6)
    assert figures["ref_count"] == figures["fb_count"] == loop.CYCLES
    assert figures["locked"] == 1


def test_cycles_factor_of_two_and_wrong_sign():
    ref, fb = ten_cycles(0.5e-9, 0.8)
    assert loop.cycle_figures(ref, fb, 0.5e-9)["correction_pct"] == pytest.approx(80.0, rel=1e-6)
    print("a loop that pushes fb away from the reference: negative correction, not locked")
    ref, fb = ten_cycles(0.5e-9, -0.3)
    figures = loop.cycle_figures(ref, fb, 0.5e-9)
    assert figures["correction_pct"] == pytest.approx(-30.0, rel=1e-6)
    assert figures["locked"] == 0


def test_cycles_negative_step():
    ref, fb = ten_cycles(-0.5e-9, 0.25)
    figures = loop.cycle_figures(ref, fb, -0.5e-9)
    assert figures["correction_pct"] == pytest.approx(25.0, rel=1e-6)
    assert figures["locked"] == 1
    print("the step's sign given the wrong way round is refused")
    with pytest.raises(MeasureError):
        loop.cycle_figures(ref, fb, 0.5e-9)


def test_cycles_wrong_count_or_start_out_of_lock():
    ref, fb = ten_cycles(0.5e-9, 0.4, extra_fb=True)
    figures = loop.cycle_figures(ref, fb, 0.5e-9)
    assert figures["fb_count"] == loop.CYCLES + 1 and figures["locked"] == 0
    ref, fb = ten_cycles(0.5e-9, 0.4, offset=0.6e-9)
    assert loop.cycle_figures(ref, fb, 0.5e-9)["locked"] == 0


def test_cycles_refuses_bad_input():
    ref, fb = ten_cycles(0.5e-9, 0.4, missing=6)
    with pytest.raises(MeasureError):
        loop.cycle_figures(ref, fb, 0.5e-9)
    ref, fb = ten_cycles(0.5e-9, 0.4)
    with pytest.raises(MeasureError):
        loop.cycle_figures(ref[:loop.CYCLES], fb, 0.5e-9)
    with pytest.raises(MeasureError):
        loop.cycle_figures(ref, fb, 0.0)


# stand-ins of the settling run

def test_stand_ins_fit_the_lock_point():
    grid = [0.2, 0.4, 0.6, 0.8]
    table = {0: [1000e6, 900e6, 800e6, 700e6], 5: [800e6, 720e6, 640e6, 560e6]}
    preset = {"band": 5, "vlock": 0.6, "flock": 650e6, "s_lock": -0.55}
    stand = loop.stand_ins({"grid": grid, "table": table}, preset, 13)
    params = dict(word.split("=") for word in stand["ring"].split())
    kc = float(params["kc"])
    assert kc == pytest.approx((800 / 640 - 1) / 5, rel=1e-4)
    print("the stand-in's frequency at the held band and vlock is the lock point's")
    f = float(params["f0"]) / (1 + kc * 5) * math.exp(float(params["s"]) * (0.6 - float(params["vm"])))
    assert f == pytest.approx(650e6, rel=1e-5)
    assert float(params["s"]) == pytest.approx(-0.55)
    assert stand["div"] == "n=13"


def test_swap_names_the_stand_in_with_its_parameters():
    text = "xring vctl b0 b1 b2 b3 o1p o1n o2p o2n vdd vss ring\nxcp a b cp"
    out = loop.swap(text, {"ring": "f0=1e9 s=-0.5"}).splitlines()
    assert out[0].endswith("ring_beh f0=1e9 s=-0.5")
    assert out[1] == "xcp a b cp"
    assert loop.swap(text, {"ring"}).splitlines()[0].endswith(" ring_beh")
