"""Loop bench judgements"""
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import icpscale  # noqa: E402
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
    # The bias block's scale pins carry tt's process step from the committed table (bit order: test_icpscale)
    code = icpscale.read_table()[("tt", "typ", "typ")][1]
    ties = [line.split()[2] for line in deck.splitlines() if line.startswith("Rsc")]
    assert ties == ["vdd" if (code >> k) & 1 else "vss" for k in range(4)]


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
    print("the stand-in ring gives its phase alone")
    assert params["wave"] == "0"


def test_swap_names_the_stand_in_with_its_parameters():
    text = "xring vctl b0 b1 b2 b3 o1p o1n o2p o2n vdd vss ring\nxcp a b cp"
    out = loop.swap(text, {"ring": "f0=1e9 s=-0.5"}).splitlines()
    assert out[0].endswith("ring_beh f0=1e9 s=-0.5")
    assert out[1] == "xcp a b cp"
    assert loop.swap(text, {"ring"}).splitlines()[0].endswith(" ring_beh")


def test_stand_ins_refuse_a_dead_point_beside_the_lock_point():
    grid = [0.2, 0.4, 0.6, 0.8]
    preset = {"band": 5, "vlock": 0.5, "flock": 650e6, "s_lock": -0.55}
    print("band 5 dead at 0.4 V, beside vlock = 0.5 V")
    table = {0: [1000e6, 900e6, 800e6, 700e6], 5: [800e6, 0.0, 640e6, 560e6]}
    with pytest.raises(MeasureError, match="dead point"):
        loop.stand_ins({"grid": grid, "table": table}, preset, 13)
    print("band 0 dead at 0.6 V")
    table = {0: [1000e6, 900e6, 0.0, 700e6], 5: [800e6, 720e6, 640e6, 560e6]}
    with pytest.raises(MeasureError, match="dead point"):
        loop.stand_ins({"grid": grid, "table": table}, preset, 13)
    print("a dead point away from vlock is no matter")
    table = {0: [1000e6, 900e6, 800e6, 0.0], 5: [0.0, 720e6, 640e6, 560e6]}
    kc = float(dict(word.split("=") for word in loop.stand_ins({"grid": grid, "table": table}, preset, 13)["ring"].split())["kc"])
    assert kc == pytest.approx((850 / 680 - 1) / 5, rel=1e-4)


def test_stand_ins_in_band_0_fit_the_step_to_band_1():
    grid = [0.2, 0.4, 0.6, 0.8]
    table = {0: [1000e6, 900e6, 800e6, 700e6], 1: [900e6, 810e6, 720e6, 630e6]}
    preset = {"band": 0, "vlock": 0.6, "flock": 650e6, "s_lock": -0.55}
    params = dict(word.split("=") for word in loop.stand_ins({"grid": grid, "table": table}, preset, 13)["ring"].split())
    assert float(params["kc"]) == pytest.approx(800 / 720 - 1, rel=1e-4)
    assert float(params["f0"]) == pytest.approx(650e6, rel=1e-5)
    print("band 1 dead beside vlock, or band 0 slower than band 1: refused")
    with pytest.raises(MeasureError):
        loop.stand_ins({"grid": grid, "table": {0: table[0], 1: [900e6, 810e6, 0.0, 630e6]}}, preset, 13)
    with pytest.raises(MeasureError, match="no faster"):
        loop.stand_ins({"grid": grid, "table": {0: table[1], 1: table[0]}}, preset, 13)


# the saved state of the ring and buffers

RING_PORTS = loop.STATE_CELLS[0][2]


def test_cell_nodes_of_an_extracted_ring():
    nodes = loop.cell_nodes((CASES / "loop_ring_extracted.spice").read_text(), "ring", RING_PORTS)
    print("internal nodes of devices, MIM caps, a continued line and wire parasitics; no ports, no other cell")
    assert nodes == ["o1p_3", "o2n_1", "o2p_w", "tail"]
    assert loop.cell_nodes((CASES / "loop_ring_extracted.spice").read_text(), "buf", {"out": "clk_out"}) == []


def test_cell_nodes_refuse_a_missing_cell_or_output():
    with pytest.raises(MeasureError, match="no ring"):
        loop.cell_nodes(".subckt buf ip in out vdd vss\nX0 out ip vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n",
                        "ring", RING_PORTS)
    with pytest.raises(MeasureError, match="o2p, o2n"):
        loop.cell_nodes((CASES / "loop_ring_no_outputs.spice").read_text(), "ring", RING_PORTS)
    with pytest.raises(MeasureError, match="unknown kind"):
        loop.cell_nodes(".subckt ring vctl b0 b1 b2 b3 o1p o1n o2p o2n vdd vss\nQ1 a b c npn\n.ends\n", "ring", RING_PORTS)


def test_state_nodes_name_both_buffers_and_follow_the_stand_ins():
    netlist = (CASES / "loop_ring_extracted.spice").read_text().replace(
        ".subckt buf ip in ibuf out outd vdd vss\nX0 out ip", ".subckt buf ip in ibuf out outd vdd vss\nX0 out bp")
    nodes = loop.state_nodes(netlist, set())
    assert nodes[:4] == ["o1p", "o1n", "o2p", "o2n"] and "xring.o1p_3" in nodes
    assert {"clk_out", "outd", "clk_q", "outdq", "xbuf.bp", "xbufq.bp"} <= set(nodes)
    print("a behavioural ring has no saved state; behavioural buffers leave the ring's")
    assert loop.state_nodes(netlist, {"ring", "buf"}) == []
    assert "xbuf.bp" not in loop.state_nodes(netlist, {"buf"}) and "xring.tail" in loop.state_nodes(netlist, {"buf"})


def test_state_ic_names_nodes_inside_the_pll_but_the_top_port():
    state = {"o1p": 1.2, "xring.o1p_3": 0.05, "clk_out": 1.8, "outd": 0.0, "xbuf.bp": 0.91}
    text = " ".join(loop.state_ic(state, "xpll."))
    assert "v(xpll.o1p)=1.200000" in text and "v(xpll.xring.o1p_3)=0.050000" in text
    assert "v(clk_out)=1.800000" in text and "v(xpll.outd)=0.000000" in text and "v(xpll.xbuf.bp)=0.910000" in text
    assert "v(xring.o1p_3)=0.050000" in loop.state_ic(state, "")[0]
    many = {f"n{k}": 0.1 * k for k in range(13)}
    assert [line.count("v(") for line in loop.state_ic(many, "")] == [6, 6, 1]


def test_level_windows():
    windows = loop.level_windows(100e-9, 3, 18e-9)
    print("the first level from the start, each later one LEVEL_SETTLE after its step")
    assert windows[0] == (None, 100e-9, pytest.approx(118e-9))
    assert windows[1][0] == pytest.approx(118e-9)
    assert windows[1][1] == pytest.approx(118e-9 + loop.LEVEL_SETTLE)
    assert windows[2][0] == pytest.approx(windows[1][2])
    assert windows[2][2] - windows[2][1] == pytest.approx(18e-9)


def test_level_deck_steps_vctl_and_saves_the_state():
    env = {"SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt", "SIGNOFF_HEADER": "header.spice",
           "SIGNOFF_NETLIST": "cells.spice", "SIGNOFF_VDD": "1.8"}
    deck = loop.level_deck(env, set(), 4, [0.50, 0.54, 0.52], 13, 100e-9, 18e-9, 30e-12, None, ["o1p", "xring.tail"])
    line = next(line for line in deck.splitlines() if line.startswith("Vctl "))
    values = [float(word) for word in line[line.index("pwl(") + 4:line.rindex(")")].split()]
    t, v = np.array(values[0::2]), np.array(values[1::2])
    windows = loop.level_windows(100e-9, 3, 18e-9)
    for (_, t_from, t_to), level in zip(windows, [0.50, 0.54, 0.52]):
        assert np.interp([t_from, t_to], t, v) == pytest.approx([level, level])
    assert "wrdata ring_state.txt v(o1p) v(xring.tail)" in deck and "v(o1p)=1.620" in deck
    print("from a saved state: no kick")
    deck = loop.level_deck(env, set(), 4, [0.52], 13, 5e-9, 18e-9, 30e-12, {"o1p": 1.1, "xring.tail": 0.3}, ["xring.tail"])
    assert "v(xring.tail)=0.300000" in deck and "v(o1p)=1.100000" in deck and "v(o1p)=1.620" not in deck


def test_loop_deck_starts_a_transistor_ring_from_its_saved_state():
    env = {"SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt", "SIGNOFF_HEADER": "header.spice",
           "SIGNOFF_NETLIST": "cells.spice", "SIGNOFF_VDD": "1.8"}
    preset = {"band": 5, "vlock": 0.626, "flock": 650e6, "state": {"o1p": 1.1, "o1n": 0.6, "xring.o1p_3": 0.2}}
    straps = loop.logic_straps(5, 13, 16)
    deck = loop.loop_deck(env, set(), [], straps, preset, 40e-9, 300e-9)
    assert "v(xpll.o1p)=1.100000" in deck and "v(xpll.xring.o1p_3)=0.200000" in deck
    assert "v(xpll.o1p)=1.620" not in deck
    print("the ring stand-in ignores the saved state and starts from its kick")
    deck = loop.loop_deck(env, {"ring": "f0=1e9", "buf": "", "div": "n=13"}, [], straps, preset, 40e-9, 300e-9)
    assert "v(xpll.o1p)=1.620" in deck and "xring." not in deck.split(".tran")[0].split(".ic", 1)[1]
    assert f"pwl(0 0 {loop.T_RELEASE:.4g} 0" in deck


@pytest.mark.parametrize("rise, end", [(200e-9, 20e-9 + loop.STOP_FLOOR * PERIOD),
                                       (1.8e-6, 1.8e-6 + (loop.LOCK_CYCLES + 3) * PERIOD), (None, 3e-6)])
def test_stop_script_ends_after_the_lock_and_the_floor(tmp_path, rise, end):
    print("an early lock ends on the floor, a late one 13 cycles after it rises, none at tstop")
    pwl = f"pwl(0 0 {rise:.6g} 0 {rise + 0.1e-9:.6g} 1.8)" if rise else "0"
    deck = f"* stop script\nVlock lock 0 {pwl}\nR1 lock 0 1k\n.tran 1n 3u\n.control\n" \
           f"{loop.stop_script(20e-9, 3e-6, 1.8)}\nlet tl = time[length(time) - 1]\nprint tl\n.endc\n.end\n"
    (tmp_path / "stop.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "stop.sp"], cwd=tmp_path, capture_output=True, text=True)
    found = re.findall(r"(?m)^tl = (\S+)", done.stdout)
    assert found, done.stdout + done.stderr
    assert float(found[-1]) == pytest.approx(end, abs=2e-9)


# stand-in ring and divider

STAND_IN_DECK = """* stand-in ring and divider
.include {library}
Vdd vdd 0 1.8
Vctl vctl 0 0.5
Vrst rstb 0 pwl(0 0 1n 0 1.05n 1.8)
xring vctl 0 0 0 0 o1p o1n o2p o2n vdd 0 ring_beh f0=650e6 kc=0.1 s=-0.4 vm=0.5 wave={wave}
xdiv o1p 0 0 0 0 0 rstb fb vdd 0 div_beh n=13
.tran 30p 205n
.control
set wr_singlescale
set wr_vecnames
run
wrdata {out} v(fb) v(o1p)
.endc
.end
"""


@pytest.mark.parametrize("wave", [0, 1])
def test_stand_in_divider_counts_the_ring_phase(tmp_path, wave):
    print(f"ring stand-in with wave={wave} at 650 MHz, divider stand-in by 13")
    deck = tmp_path / "stand_in.sp"
    deck.write_text(STAND_IN_DECK.format(library=Path(loop.ROOT) / "model/spice/behavioural.spice", wave=wave,
                                         out=tmp_path / "out.txt"))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    data = loop.measure.read_wrdata(tmp_path / "out.txt")
    t = data["time"]
    rises = loop.measure.crossings(t, data["v(fb)"], 0.9, "rise")
    assert len(rises) >= 9
    period = np.mean(np.diff(rises))
    assert period == pytest.approx(20e-9, rel=2e-3)
    swing = np.ptp(data["v(o1p)"][t > 20e-9])
    if wave:
        assert swing > 0.1
    else:
        assert swing < 1e-3


@pytest.mark.parametrize("t_from, end", [(5e-9, 12.025e-9 + loop.FB_STOP_AFTER), (20e-9, 32.025e-9 + loop.FB_STOP_AFTER),
                                         (58e-9, 60e-9), (15e-9, 15e-9 + loop.FB_STOP_AFTER)])
def test_fb_stop_script_ends_after_the_next_fb_rise(tmp_path, t_from, end):
    print("a start run ends just after fb's first rise from t_from, at tstop without one, and at once "
          "with fb high at t_from")
    deck = f"* fb stop\nVfb fb 0 pulse(0 1.8 12n 50p 50p 5n 20n)\nR1 fb 0 1k\n.tran 10p 60n\n.control\n" \
           f"{loop.fb_stop_script(t_from, 60e-9, 1.8)}\nlet tl = time[length(time) - 1]\nprint tl\n.endc\n.end\n"
    (tmp_path / "stop.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "stop.sp"], cwd=tmp_path, capture_output=True, text=True)
    found = re.findall(r"(?m)^tl = (\S+)", done.stdout)
    assert found, done.stdout + done.stderr
    assert float(found[-1]) == pytest.approx(end, abs=30e-12)
