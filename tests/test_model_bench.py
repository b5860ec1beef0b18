"""Model bench measurements"""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import blocks  # noqa: E402
import model  # noqa: E402
from measure import MeasureError  # noqa: E402
from ngrun import SimulationError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.8


# ---- instantaneous frequency

def clock(f_of_t, stop, dt=2e-12, vdd=VDD):
    """A rail-to-rail clock whose frequency follows f_of_t, and a 1.2 V p-p ring swing."""
    t = np.arange(0, stop, dt)
    phase = 2 * np.pi * np.cumsum(f_of_t(t)) * dt
    out = np.where(np.sin(phase) > 0, vdd, 0.0)
    diff = 0.6 * np.sin(phase)
    return t, out, diff


def test_instantaneous_frequency_known_answer():
    t, out, diff = clock(lambda t: np.full_like(t, 800e6), 40e-9)
    vctl = 0.5 + 10e6 * t
    mid, v, f = blocks.instantaneous_frequency(t, out, vctl, diff, VDD)
    assert np.allclose(f, 800e6, rtol=2e-3)
    assert np.allclose(v, 0.5 + 10e6 * mid, atol=1e-4)
    assert len(f) > 25


def test_instantaneous_frequency_follows_a_ramp():
    t, out, diff = clock(lambda t: 500e6 + 10e15 * t, 50e-9)
    mid, v, f = blocks.instantaneous_frequency(t, out, 2 * t, diff, VDD)
    assert np.allclose(f, 500e6 + 10e15 * mid, rtol=3e-3)


def test_instantaneous_frequency_drops_small_swing_and_kicks():
    t, out, diff = clock(lambda t: np.full_like(t, 1e9), 40e-9)
    small = t > 20e-9
    diff = np.where(small, 0.2 * diff, diff)
    mid, v, f = blocks.instantaneous_frequency(t, out, np.zeros_like(t), diff, VDD, drop=[10.3e-9])
    assert mid.max() < 20.5e-9
    assert not np.any((mid > 10e-9) & (mid < 11e-9))


def test_instantaneous_frequency_refuses_garbled_input():
    t, out, diff = clock(lambda t: np.full_like(t, 1e9), 10e-9)
    with pytest.raises(MeasureError):
        blocks.instantaneous_frequency(t, out, np.zeros(3), diff, VDD)
    with pytest.raises(MeasureError):
        blocks.instantaneous_frequency(t, np.zeros_like(t), np.zeros_like(t), diff, VDD)
    with pytest.raises(MeasureError):
        blocks.instantaneous_frequency(t[::-1], out, np.zeros_like(t), diff, VDD)


# ---- band rows from the two sweeps

def sweeps(lag, stop_down=0.0, start_up=0.0):
    true = lambda v: 1.2e9 - 400e6 * v
    v_down = np.arange(VDD, stop_down - 1e-9, -0.04)
    v_up = np.arange(start_up, VDD + 1e-9, 0.04)
    return true, (v_down, true(v_down + lag)), (v_up, true(v_up - lag))


def test_band_row_cancels_the_lag():
    grid = np.round(np.arange(0, VDD + 1e-9, 0.025), 6)
    true, down, up = sweeps(0.03)
    row, lag = blocks.band_row(down, up, grid)
    assert np.allclose(row, true(grid), rtol=1e-9)
    # half the difference of the sweeps, largest where f is lowest (vdd)
    assert lag == pytest.approx(100 * 400e6 * 0.03 / true(VDD), rel=1e-6)


def test_band_row_is_zero_where_a_sweep_stops():
    grid = np.round(np.arange(0, VDD + 1e-9, 0.025), 6)
    true, down, up = sweeps(0.0, stop_down=0.4, start_up=0.5)
    row, _ = blocks.band_row(down, up, grid)
    assert np.all(row[grid < 0.4] == 0)
    assert np.all(row[grid > 0.55] > 0)


# A hole in the middle, and one that leaves four grid points (0 .. 0.075 V) at the end
@pytest.mark.parametrize("gap", [(0.8, 1.2), (0.09, 0.27)])
def test_band_row_refuses_a_hole(gap):
    grid = np.round(np.arange(0, VDD + 1e-9, 0.025), 6)
    true, down, up = sweeps(0.0)
    keep = (up[0] < gap[0]) | (up[0] > gap[1])
    with pytest.raises(MeasureError):
        blocks.band_row(down, (up[0][keep], up[1][keep]), grid)


def test_band_row_drops_a_stray_point_at_either_end():
    grid = np.round(np.arange(0, VDD + 1e-9, 0.025), 6)
    true, down, up = sweeps(0.0)
    for stray in (up[0] < 0.01, up[0] > VDD - 0.01):
        keep = stray | ((up[0] > 0.2) & (up[0] < VDD - 0.2))
        row, _ = blocks.band_row(down, (up[0][keep], up[1][keep]), grid)
        assert row[0] == 0 and row[-1] == 0
        middle = (grid > 0.26) & (grid < VDD - 0.26)
        assert np.allclose(row[middle], true(grid[middle]), rtol=1e-9)



def test_band_row_refuses_sweeps_that_share_nothing():
    grid = np.round(np.arange(0, VDD + 1e-9, 0.025), 6)
    with pytest.raises(MeasureError):
        blocks.band_row((np.array([1.5, 1.7]), np.array([1e9, 1e9])), (np.array([0.1, 0.2]), np.array([1e9, 1e9])), grid)
    with pytest.raises(MeasureError):
        blocks.sweep_on_grid(np.array([0.1, 0.2]), np.array([1e9]), grid)


# ---- lock point and slope

GRID = np.round(np.arange(0, VDD + 1e-9, 0.025), 6)


def test_lock_point_known_answer():
    row = 1.0e9 - 500e6 * GRID
    assert blocks.lock_point(GRID, row, 700e6, 0.55) == pytest.approx(0.6, abs=1e-9)
    assert blocks.lock_point(GRID, row, 800e6, 0.55) == pytest.approx(0.4, abs=1e-9)


def test_lock_point_takes_the_crossing_the_loop_meets():
    # f falls to 480 MHz at 1.2 V and rises again: 500 MHz at about 0.942 V and 1.458 V
    row = 480e6 + 300e6 * (GRID - 1.2) ** 2
    crossing = 1.2 - math.sqrt(20 / 300)
    assert blocks.lock_point(GRID, row, 500e6, 0.5) == pytest.approx(crossing, abs=0.005)
    assert blocks.lock_point(GRID, row, 500e6, 1.1) == pytest.approx(crossing, abs=0.005)
    # above the minimum a fast ring raises vctl, away from both crossings
    with pytest.raises(MeasureError):
        blocks.lock_point(GRID, row, 500e6, 1.7)


def test_lock_point_refuses_a_dead_start_and_no_crossing():
    row = np.where(GRID < 0.3, 0.0, 1.0e9 - 500e6 * GRID)
    with pytest.raises(MeasureError):
        blocks.lock_point(GRID, row, 700e6, 0.2)
    with pytest.raises(MeasureError):
        blocks.lock_point(GRID, row, 2e9, 0.55)
    with pytest.raises(MeasureError):
        blocks.lock_point(GRID[::-1], row, 700e6, 0.55)


def test_local_slope_known_answer_and_sign():
    assert blocks.local_slope(GRID, 1.0e9 - 400e6 * GRID, 0.6) == pytest.approx(-400e6, rel=1e-9)
    assert blocks.local_slope(GRID, 0.2e9 + 400e6 * GRID, 0.6) == pytest.approx(400e6, rel=1e-9)
    row = np.where(GRID < 0.3, 0.0, 1.0e9 - 400e6 * GRID)
    with pytest.raises(MeasureError):
        blocks.local_slope(GRID, row, 0.3)


def test_table_frequency_outside_the_grid_fails():
    with pytest.raises(MeasureError):
        blocks.table_frequency(GRID, 1e9 - 0 * GRID, 2.0)


# ---- band search mirror

def counts_to_frequencies(counts, n):
    return [(c + 0.5) * n * blocks.FREF / blocks.WINDOW for c in counts]


def test_window_count_known_answer():
    assert blocks.window_count(650e6, 13) == 32
    assert blocks.window_count(1300e6, 13) == 64
    assert blocks.window_count(640e6, 13) == 31
    with pytest.raises(MeasureError):
        blocks.window_count(-1.0, 13)


def test_band_search_on_a_geometric_table():
    f_vmid = [1.6e9 / (1 + 0.18 * b) for b in range(16)]
    chosen = blocks.band_search(f_vmid, 13)
    # 650 MHz: band 8 runs 653 MHz (count 32), band 9 is 615 MHz (30): band 8 is kept
    assert chosen == 8
    # 500 MHz: band 12 runs 506 MHz (32), band 13 is 479 MHz (30): band 12 is kept
    assert blocks.band_search(f_vmid, 10) == 12


def test_band_search_neighbour_rule_both_ways():
    counts = [90 - 4 * b for b in range(16)]
    # the search ends on the last band counting at least 32: band 14 (34); band 15 counts 30
    assert blocks.band_search(counts_to_frequencies(counts, 13), 13) == 14
    counts[14], counts[15] = 35, 30
    assert blocks.band_search(counts_to_frequencies(counts, 13), 13) == 15
    counts[14], counts[15] = 33, 29
    assert blocks.band_search(counts_to_frequencies(counts, 13), 13) == 14


def test_band_search_keeps_a_bit_on_an_exact_count():
    counts = [64 - 4 * b for b in range(16)]
    # band 8 counts exactly 32: its bit stays, and band 9 (28) is farther
    assert blocks.band_search(counts_to_frequencies(counts, 12), 12) == 8


def test_band_choices_hold_both_sides_of_a_close_call():
    counts = [90 - 4 * b for b in range(16)]
    f_vmid = counts_to_frequencies(counts, 13)
    # band 14 reads 34 or 35 and band 15 30 or 31: the final sum is 64 to 66
    assert blocks.band_choices(f_vmid, 13) == [14, 15]
    assert blocks.band_search(f_vmid, 13) in blocks.band_choices(f_vmid, 13)


def test_band_choices_single_when_clear():
    counts = [90 - 4 * b for b in range(16)]
    counts[14], counts[15] = 40, 20
    assert blocks.band_choices(counts_to_frequencies(counts, 13), 13) == [14]
    assert blocks.count_options(650e6, 13) == (32,)
    assert blocks.count_options(660e6, 13) == (32, 33)
    with pytest.raises(MeasureError):
        blocks.band_choices([1e9] * 15, 13)


def test_band_search_refuses_a_short_table():
    with pytest.raises(MeasureError):
        blocks.band_search([1e9] * 15, 13)


# ---- PFD and arbiter

def test_pulse_widths_known_answer():
    t = np.arange(0, 40e-9, 1e-12)
    v = np.where(((t > 1e-9) & (t < 1.3e-9)) | ((t > 21e-9) & (t < 21.5e-9)), VDD, 0.0)
    widths = blocks.pulse_widths(t, v, VDD / 2, [0.5e-9, 20.5e-9], 1.5e-9)
    assert widths == pytest.approx([0.3e-9, 0.5e-9], abs=2e-12)
    with pytest.raises(MeasureError):
        blocks.pulse_widths(t, v, VDD / 2, [5e-9], 1.5e-9)


def test_pfd_transfer_known_answer():
    skews = np.array([-200, -100, -20, 0, 20, 100, 200]) * 1e-12
    up = 250e-12 + 0.55 * (skews - 4e-12)
    dn = 250e-12 - 0.55 * (skews - 4e-12)
    gain, balance, reset = blocks.pfd_transfer(skews, up, dn)
    assert gain == pytest.approx(1.1, rel=1e-9)
    assert balance == pytest.approx(4e-12, abs=1e-15)
    assert reset == pytest.approx(250e-12, rel=1e-6)


def test_pfd_charge_gain_known_answer_and_sign():
    skews = np.array([-1000, -500, -100, 0, 100, 500, 1000]) * 1e-12
    icp = 20e-6
    # 1.04 within 100 ps, 0.9 beyond it
    charges = -icp * np.where(np.abs(skews) <= 100e-12, 1.04 * skews, np.sign(skews) * (104e-12 + 0.9 * (np.abs(skews) - 100e-12))) + 3e-15
    span = 150e-12
    assert blocks.pfd_charge_gain(skews, charges, icp, span) == pytest.approx(1.04, rel=1e-9)
    assert blocks.pfd_charge_gain(skews, charges, 2 * icp, span) == pytest.approx(0.52, rel=1e-9)
    assert blocks.pfd_charge_gain(skews, charges, icp, 1.1e-9) == pytest.approx(0.915, abs=0.01)
    with pytest.raises(MeasureError):
        blocks.pfd_charge_gain(skews, -charges, icp, span)
    with pytest.raises(MeasureError):
        blocks.pfd_charge_gain(skews, charges, icp, 50e-12)
    with pytest.raises(MeasureError):
        blocks.pfd_charge_gain(skews[:4], charges[:4], icp, span)
    with pytest.raises(MeasureError):
        blocks.pfd_charge_gain(skews, charges, 0.0, span)


def test_pfd_transfer_refuses_a_swapped_sign_and_too_few_cycles():
    skews = np.array([-100, 0, 100]) * 1e-12
    up = 250e-12 + 0.5 * skews
    dn = 250e-12 - 0.5 * skews
    with pytest.raises(MeasureError):
        blocks.pfd_transfer(skews, dn, up)
    with pytest.raises(MeasureError):
        blocks.pfd_transfer(skews[:2], up[:2], dn[:2])


def test_arbiter_flip_both_orders():
    skews = np.array([-20, -10, 0, 10, 20, 30]) * 1e-12
    q = (skews < 15e-12).astype(int)
    flip, resolution = blocks.arbiter_flip(skews, q)
    assert flip == pytest.approx(15e-12)
    assert resolution == pytest.approx(10e-12)
    assert blocks.arbiter_flip(skews[::-1], q[::-1])[0] == pytest.approx(15e-12)


def test_arbiter_flip_refuses_wrong_sense_and_chatter():
    skews = np.array([-20, -10, 0, 10, 20]) * 1e-12
    with pytest.raises(MeasureError):
        blocks.arbiter_flip(skews, (skews > 5e-12).astype(int))
    with pytest.raises(MeasureError):
        blocks.arbiter_flip(skews, np.array([1, 0, 1, 0, 0]))
    with pytest.raises(MeasureError):
        blocks.arbiter_flip(skews, np.ones(5, int))


# ---- filter

FREQS = np.array(blocks.FILTER_FREQS)


@pytest.mark.parametrize("r, c1, c2", [(13.5e3, 47e-12, 1.9e-12), (27e3, 20e-12, 8e-12)])
def test_filter_values_known_answer(r, c1, c2):
    y = blocks.filter_admittance(FREQS, r, c1, c2)
    fitted = blocks.filter_values(FREQS, y)
    assert fitted == pytest.approx((r, c1, c2), rel=1e-5)


def test_filter_values_refuse_garbled_admittance():
    y = blocks.filter_admittance(FREQS, 13.5e3, 47e-12, 1.9e-12)
    with pytest.raises(MeasureError):
        blocks.filter_values(FREQS, np.conj(y))
    with pytest.raises(MeasureError):
        blocks.filter_values(FREQS[:2], y[:2])
    with pytest.raises(MeasureError):
        blocks.filter_values(FREQS[::-1], y)


# ---- load on vctl

LOAD = np.array(blocks.LOAD_FREQS)
R, C1, C2 = 13.5e3, 47e-12, 1.94e-12


def pump_admittance(c_top, rise=0.02, g=-0.6e-6):
    """A pump's input: a capacitance that rises by `rise` over the band to c_top at its top, and a
    small negative conductance growing with the square of frequency, as the dump buffer gives."""
    c = c_top * (1 - rise * (LOAD[-1] - LOAD) / (LOAD[-1] - LOAD[0]))
    return g * (LOAD / LOAD[-1]) ** 2 + 2j * np.pi * LOAD * c


@pytest.mark.parametrize("c_top", [0.64e-12, 1.28e-12])
def test_load_capacitance_known_answer(c_top):
    found = blocks.load_capacitance(LOAD, pump_admittance(c_top))
    print(f"{c_top * 1e12:.2f} pF at {LOAD[-1] / 1e6:.0f} MHz read as {found * 1e12:.4f} pF")
    assert found == pytest.approx(c_top, rel=1e-9)


def test_load_capacitance_refuses_garbled_input():
    y = pump_admittance(0.64e-12)
    print("wrong length, falling frequencies, nan, an inductive load, a resistor")
    for freqs, admittance in ((LOAD[:1], y[:1]), (LOAD, y[:2]), (LOAD[::-1], y), (LOAD, np.where(LOAD > 2e6, np.nan, y)),
                              (LOAD, np.conj(y)), (LOAD, np.full(len(LOAD), 1e-5 + 0j))):
        with pytest.raises(MeasureError):
            blocks.load_capacitance(freqs, admittance)


def test_node_residual_of_a_pure_capacitor_is_nil_and_of_a_conductance_is_its_share():
    c = 0.64e-12
    pure = 2j * np.pi * LOAD * c
    assert blocks.node_residual(LOAD, R, C1, C2, [(c, pure), (0.04e-12, 2j * np.pi * LOAD * 0.04e-12)]) < 1e-9
    leaky = pure - 1e-6
    node = blocks.filter_admittance(LOAD, R, C1, C2) + leaky
    expected = float(np.max(np.abs(1e-6 / node))) * 100
    residual = blocks.node_residual(LOAD, R, C1, C2, [(c, leaky)])
    print(f"1 uS of conductance on vctl: {residual:.3f} % of the node's admittance")
    assert residual == pytest.approx(expected, rel=1e-6)
    with pytest.raises(MeasureError):
        blocks.node_residual(LOAD, R, C1, C2, [(c, pure[:2])])


STUB_CELLS = """* stand-ins for the cells on vctl
.subckt bias en sc0 sc1 sc2 sc3 iu ibuf vmid vdd vss
Riu iu vss 1meg
Ribuf ibuf vss 1meg
Rvmid vmid vss 1meg
.ends
.subckt cp inc incb dec decb n0 n1 n2 n3 n4 t0 t1 t2 t3 t4 pre vmid iu vctl vdd vss
{pump}
.ends
.subckt ring vctl b0 b1 b2 b3 o1p o1n o2p o2n vdd vss
Cin vctl vss 43f
.ends
.subckt buf ip in ibuf out outd vdd vss
Rout out vss 1meg
Routd outd vss 1meg
.ends
"""


def stub_env(folder, pump):
    """A netlist whose pump and ring are known elements, and a header with the supply only."""
    folder = Path(folder)
    (folder / "header.spice").write_text("* stub header\n.param vdd=1.8\n")
    (folder / "cells.spice").write_text(STUB_CELLS.format(pump=pump))
    return {"SIGNOFF_HEADER": str(folder / "header.spice"), "SIGNOFF_NETLIST": str(folder / "cells.spice"),
            "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.8"}


def stub_points():
    points = {n: {"band": 4, "vctl": 0.40 + 0.02 * (n - 10), "kvco": -380e6, "others": {}} for n in blocks.N_RANGE}
    points[11]["others"] = {5: {"band": 5, "vctl": 0.62, "kvco": -350e6}, 3: None}
    return points


@pytest.mark.parametrize("pump_pf", [0.65, 1.3])
def test_vctl_load_finds_known_capacitors_in_ngspice(tmp_path, monkeypatch, pump_pf):
    monkeypatch.setenv("SIGNOFF_PROCESS", "tt")
    env = stub_env(tmp_path, f"Cin vctl vdd {pump_pf}p")
    points = stub_points()
    filt = {"r_lpf": R, "c1": C1, "c2": C2}
    print(f"pump {pump_pf} pF and ring 0.043 pF on vctl, 8 lock points")
    found = blocks.measure_vctl_load(env, tmp_path, points, filt)
    assert found["pump_vctl"] == pytest.approx(pump_pf * 1e-12, rel=1e-4)
    assert found["ring_vctl"] == pytest.approx(43e-15, rel=1e-3)
    assert found["c2"] == pytest.approx(C2 + pump_pf * 1e-12 + 43e-15, rel=1e-4)
    assert found["c2_filter"] == C2
    assert found["vctl_residual_pct"] < 0.01
    assert points[11]["others"][5]["c2"] == pytest.approx(found["c2"], rel=1e-4)
    assert points[11]["others"][3] is None


def test_vctl_load_refuses_a_conducting_pump_and_a_missing_result(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_PROCESS", "tt")
    filt = {"r_lpf": R, "c1": C1, "c2": C2}
    print("a pump whose input conducts 5 uS beside its 0.65 pF")
    env = stub_env(tmp_path, "Cin vctl vdd 0.65p\nRin vctl vss 200k")
    with pytest.raises(MeasureError, match="misses vctl's admittance"):
        blocks.measure_vctl_load(env, tmp_path, stub_points(), filt)

    print("no lock point of N = 13")
    points = stub_points()
    del points[13]
    with pytest.raises(MeasureError, match="N = 13"):
        blocks.measure_vctl_load(env, tmp_path, points, filt)

    print("a run whose log lacks a result")
    env = stub_env(tmp_path, "Cin vctl vdd 0.65p")
    real_run = blocks.ngrun.run

    def short_run(deck, folder, name):
        return "\n".join(line for line in real_run(deck, folder, name).splitlines() if "RESULT pb3_2" not in line)

    monkeypatch.setattr(blocks.ngrun, "run", short_run)
    with pytest.raises(SimulationError, match="pb3_2"):
        blocks.measure_vctl_load(env, tmp_path, stub_points(), filt)


def test_vctl_load_deck_sets_each_point_and_reads_its_frequencies(monkeypatch):
    monkeypatch.setenv("SIGNOFF_PROCESS", "tt")
    env = {"SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "c.spice", "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.8"}
    deck = blocks.vctl_load_deck(env, [(13, 4, 0.5151), (16, 0, 0.3503)])
    assert deck.count("ac lin 3 1e+06 3e+06") == 2
    assert "alter Vt dc=0.51510" in deck and "alter Vt dc=0.35030" in deck
    assert "Vam vctl vcp 0" in deck and "Var vctl vrg 0" in deck
    assert "echo RESULT f1_2 $&f" in deck
    # N = 16 and band 0 after N = 13 and band 4: n4 rises, n0, n2, n3 and b2 fall
    second = deck.split("alter Vt dc=0.51510")[1]
    assert "alter Vn4 dc=1.8" in second and "alter Vn0 dc=0" in second and "alter Vb2 dc=0" in second


# ---- clamps and settling

def clamp_current(v):
    low = np.where(v < 0.36, 28e-6 * (0.36 - v) / 0.06, 0.0)
    high = np.where(v > 1.22, -28e-6 * (v - 1.22) / 0.04, 0.0)
    return low + high


def test_clamp_level_known_answer_both_sides():
    v = np.arange(0.1, 1.5, 0.005)
    assert blocks.clamp_level(v, clamp_current(v), 28e-6) == pytest.approx(0.30, abs=1e-6)
    assert blocks.clamp_level(v, clamp_current(v), -28e-6) == pytest.approx(1.26, abs=1e-6)
    assert blocks.clamp_level(v, clamp_current(v), 14e-6) == pytest.approx(0.33, abs=1e-6)


def test_clamp_level_refuses_a_sweep_that_misses_the_current():
    v = np.arange(0.32, 1.23, 0.005)
    with pytest.raises(MeasureError):
        blocks.clamp_level(v, clamp_current(v), 28e-6)
    with pytest.raises(MeasureError):
        blocks.clamp_level(v, clamp_current(v), -28e-6)
    with pytest.raises(MeasureError):
        blocks.clamp_level(v[::-1], clamp_current(v), 1e-6)


def test_clamp_sweep_reads_a_line():
    v, i = blocks.read_clamp_sweep(CASES / "clamp_lo_line.txt")
    assert v[0] == pytest.approx(0.18) and v[-1] == pytest.approx(0.45)
    assert i[0] == pytest.approx(0.5e-3 * 0.18 + 3e-11)


@pytest.mark.parametrize("name", ["clamp_garbled.txt", "clamp_two_vectors.txt", "no_such_clamp.txt"])
def test_clamp_sweep_refuses_garbled_input(name):
    with pytest.raises(MeasureError):
        blocks.read_clamp_sweep(CASES / name)


def test_clamp_curve_known_answer_low():
    # 0.5 uA/mV below 0.36 V: 0.1 uA at 0.3598 V, 1 uA at 0.358 V, Icp/2 and Icp (24 uA) lower down, 90 uA at 0.18 V
    v, i = blocks.read_clamp_sweep(CASES / "clamp_lo_line.txt")
    points = blocks.clamp_curve(v, i, 24e-6, 1)
    expected = [(0.18, 90.00003e-6), (0.312, 24e-6), (0.336, 12e-6), (0.358, 1e-6), (0.3598, 0.1e-6), (0.36, 0.0)]
    assert len(points) == len(expected)
    for (pv, pi), (ev, ei) in zip(points, expected):
        assert pv == pytest.approx(ev, abs=1e-6)
        assert pi == pytest.approx(ei, abs=1e-12)


def test_clamp_curve_known_answer_high():
    v = np.round(np.arange(1.12, 1.40, 0.005), 6)
    i = np.where(v > 1.22, -0.5e-3 * (v - 1.22), 0.0)
    points = blocks.clamp_curve(v, i, 24e-6, -1)
    expected = [(1.22, 0.0), (1.2202, -0.1e-6), (1.222, -1e-6), (1.244, -12e-6), (1.268, -24e-6), (1.395, -87.5e-6)]
    assert len(points) == len(expected)
    for (pv, pi), (ev, ei) in zip(points, expected):
        assert pv == pytest.approx(ev, abs=1e-6)
        assert pi == pytest.approx(ei, abs=1e-12)


def test_clamp_curve_refuses_a_wrong_side_or_short_sweep():
    v, i = blocks.read_clamp_sweep(CASES / "clamp_lo_line.txt")
    with pytest.raises(MeasureError):
        blocks.clamp_curve(v, i, 24e-6, -1)
    with pytest.raises(MeasureError):
        blocks.clamp_curve(v, i, 200e-6, 1)
    with pytest.raises(MeasureError):
        blocks.clamp_curve(v, i, 0.0, 1)


def lock_at(vctl, others=None):
    return {"band": 4, "vctl": vctl, "others": others or {}}


def test_clamp_margins_known_answer_both_orders():
    points = {10: lock_at(0.56), 16: lock_at(0.40, {5: {"band": 5, "vctl": 1.10}, 3: None})}
    margins, ((n, band, side), smallest) = blocks.clamp_margins(points, 0.35, 1.22)
    assert margins[(10, 4, "lo")] == pytest.approx(0.21)
    assert margins[(16, 5, "hi")] == pytest.approx(0.12)
    assert (n, band, side) == (16, 4, "lo") and smallest == pytest.approx(0.05)
    reverse = {16: points[16], 10: points[10]}
    assert blocks.clamp_margins(reverse, 0.35, 1.22)[1][0] == (16, 4, "lo")
    # The high side nearest: the other band at 1.20 V, 20 mV under the onset
    points[16]["others"][5]["vctl"] = 1.20
    assert blocks.clamp_margins(points, 0.35, 1.22)[1] == ((16, 5, "hi"), pytest.approx(0.02))


def test_clamp_margins_is_negative_past_the_onset():
    assert blocks.clamp_margins({13: lock_at(0.34)}, 0.35, 1.22)[1][1] == pytest.approx(-0.01)


@pytest.mark.parametrize("points, low, high", [({}, 0.35, 1.22), ({13: lock_at(float("nan"))}, 0.35, 1.22),
                                               ({13: lock_at(0.5)}, float("nan"), 1.22), ({13: lock_at(0.5)}, 1.22, 0.35)])
def test_clamp_margins_refuse_garbled_input(points, low, high):
    with pytest.raises(MeasureError):
        blocks.clamp_margins(points, low, high)


def test_settle_time_known_answer():
    t = np.arange(0, 5e-6, 1e-9)
    tau = 0.2e-6
    v = np.where(t < 1e-6, 0.0, 1 - np.exp(-(t - 1e-6) / tau))
    assert blocks.settle_time(t, v, 1.0, 0.1, 1e-6) == pytest.approx(tau * math.log(10), rel=1e-3)
    with pytest.raises(MeasureError):
        blocks.settle_time(t, v, 2.0, 0.1, 1e-6)


def test_step_mean_cancels_step_to_step_ringing():
    # Ring +-11 % around 1.44 uA on every step, as the trapezoidal rule did on the iu ammeter
    t = np.arange(0, 6e-6, 5e-9)
    sign = np.where(np.arange(len(t)) % 2 == 0, 1.0, -1.0)
    settled = np.where(t < 1e-6, 0.5e-6, 1.44e-6)
    iu = settled * (1 + 0.11 * sign)
    t_mid, iu_mid = blocks.step_mean(t), blocks.step_mean(iu)
    assert iu_mid[-1] == pytest.approx(1.44e-6, rel=1e-9)
    assert blocks.settle_time(t_mid, iu_mid, iu_mid[-1], 0.1 * iu_mid[-1], 0.2e-6) == pytest.approx(0.8e-6, abs=10e-9)
    # Read raw, the same current seems to settle only at the end of the run
    assert blocks.settle_time(t, iu, iu[-1], 0.1 * iu[-1], 0.2e-6) > 5.7e-6


def test_step_mean_keeps_a_slow_settling():
    t = np.arange(0, 5e-6, 1e-9)
    tau = 0.2e-6
    v = np.where(t < 1e-6, 0.0, 1 - np.exp(-(t - 1e-6) / tau))
    found = blocks.settle_time(blocks.step_mean(t), blocks.step_mean(v), 1.0, 0.1, 1e-6)
    assert found == pytest.approx(tau * math.log(10), abs=2e-9)


def test_step_mean_refuses_too_few_samples():
    with pytest.raises(MeasureError):
        blocks.step_mean([1.0])
    with pytest.raises(MeasureError):
        blocks.step_mean(np.zeros((2, 2)))


# ---- control-section results

def test_results_read_and_refuse():
    log = (CASES / "model_results.log").read_text()
    assert blocks.results(log, ["src_n13", "vmid"]) == {"src_n13": pytest.approx(2.2766e-05), "vmid": pytest.approx(0.552218)}
    with pytest.raises(SimulationError):
        blocks.results(log, ["snk_n13"])
    with pytest.raises(SimulationError):
        blocks.results((CASES / "model_results_garbled.log").read_text(), ["src_n13"])


# ---- model bench: worst, pump current, files

def test_worst_both_orders_and_refusals():
    assert model.worst({10: 1.8e6, 16: 3.2e6}, True) == (16, 3.2e6)
    assert model.worst({16: 3.2e6, 10: 1.8e6}, True) == (16, 3.2e6)
    assert model.worst({10: 1.8e6, 16: 3.2e6}, False) == (10, 1.8e6)
    assert model.worst({16: 3.2e6, 10: 1.8e6}, False) == (10, 1.8e6)
    with pytest.raises(model.ModelError):
        model.worst({}, True)
    with pytest.raises(model.ModelError):
        model.worst({10: math.nan, 16: 1.0}, True)


def pump_found(iu=1.5e-6):
    found = {}
    for n in blocks.PUMP_NS:
        found[f"src_n{n}"] = n * iu * 1.01
        found[f"snk_n{n}"] = n * iu * 0.99
    return found


def test_pump_current_known_answer():
    found = pump_found()
    assert model.pump_current(found, 13) == pytest.approx(13 * 1.5e-6)
    assert model.pump_current(found, 11) == pytest.approx(11 * 1.5e-6)
    found["src_n16"] = -1.0
    with pytest.raises(model.ModelError):
        model.pump_current(found, 16)


def full_found():
    found = {key: 1.0 for key in model.PARAM_KEYS}
    found.update(pump_found(), kpd=1.1, r_lpf=13.5e3, c1=47e-12, c2=1.9e-12, fref=50e6, corner="tt",
                 vlo_onset=0.35, vhi_onset=1.22, clamp_lo=[(0.30, 24e-6), (0.35, 0.0)], clamp_hi=[(1.22, 0.0), (1.27, -24e-6)])
    found["grid"] = GRID
    found["table"] = {band: (1.6e9 / (1 + 0.18 * band)) * (1 - 0.3 * GRID) for band in range(16)}
    found["points"] = {n: {"band": 5, "vctl": 0.6, "kvco": -389e6, "c2": 2.5e-12 + 0.01e-12 * n, "others": {}}
                       for n in blocks.N_RANGE}
    found["points"][11]["others"] = {6: {"band": 6, "vctl": 0.45, "kvco": -350e6, "c2": 2.7e-12}, 4: None}
    return found


def test_loop_parameters_keep_the_sign_of_kvco():
    loops = model.loop_parameters(full_found())
    assert [loop["n"] for loop in loops] == list(range(10, 17))
    assert all(loop["kvco"] == -389e6 for loop in loops)
    assert loops[0]["icp"] == pytest.approx(10 * 1.5e-6)
    others = model.loop_parameters(full_found(), others=True)
    assert [(loop["n"], loop["band"], loop["kvco"]) for loop in others] == [(11, 6, -350e6)]


def test_loop_parameters_take_the_c2_of_each_lock_point():
    loops = model.loop_parameters(full_found())
    assert [loop["c2"] for loop in loops] == pytest.approx([2.5e-12 + 0.01e-12 * n for n in blocks.N_RANGE])
    assert model.loop_parameters(full_found(), others=True)[0]["c2"] == 2.7e-12
    found = full_found()
    del found["points"][15]["c2"]
    print("a lock point without its C2")
    with pytest.raises(model.ModelError, match="N = 15"):
        model.loop_parameters(found)


def test_write_model_files(tmp_path):
    params, bands = model.write_model_files(full_found(), tmp_path)
    values = dict(line.split() for line in params.read_text().splitlines() if not line.startswith("#"))
    assert set(model.PARAM_KEYS) <= set(values)
    assert float(values["kpd"]) == pytest.approx(1.1)
    rows = [line.split() for line in bands.read_text().splitlines() if not line.startswith("#")]
    assert len(rows) == 16 * len(GRID)
    assert float(rows[0][2]) == pytest.approx(1.6e9)


def test_write_model_files_refuses_missing_values(tmp_path):
    found = full_found()
    del found["r_vmid"]
    with pytest.raises(model.ModelError):
        model.write_model_files(found, tmp_path)
    found = full_found()
    del found["table"][7]
    with pytest.raises(model.ModelError):
        model.write_model_files(found, tmp_path)


def test_clamp_parameters_known_answer():
    values = model.clamp_parameters(full_found())
    assert values["clamp_lo_v0"] == pytest.approx(0.30) and values["clamp_lo_i0"] == pytest.approx(24e-6)
    assert values["clamp_hi_v1"] == pytest.approx(1.27) and values["clamp_hi_i1"] == pytest.approx(-24e-6)
    assert len(values) == 8


@pytest.mark.parametrize("side, points", [("lo", [(0.30, 24e-6)]), ("lo", [(0.36, 0.0), (0.30, 24e-6)]),
                                           ("hi", [(1.22, 0.0), (1.27, 24e-6)]), ("lo", [(0.30, math.nan), (0.36, 0.0)]),
                                           ("hi", None), ("lo", [(0.30,), (0.36, 0.0)])])
def test_clamp_parameters_refuse_garbled_curves(side, points):
    found = full_found()
    found[f"clamp_{side}"] = points
    with pytest.raises(model.ModelError):
        model.clamp_parameters(found)


def test_clamp_figures_name_each_lock_point():
    found = full_found()
    figures = model.clamp_figures(found)
    assert figures["clamp_margin_lo_n10_mv"] == pytest.approx(250.0)
    assert figures["clamp_margin_hi_n11_b6_mv"] == pytest.approx(770.0)
    assert figures["clamp_margin_mv"] == pytest.approx(100.0)
    assert (figures["clamp_margin_n"], figures["clamp_margin_band"]) == (11, 6)
    found["vlo_onset"] = math.nan
    with pytest.raises(model.ModelError):
        model.clamp_figures(found)


# ---- phase-noise refusal

def test_theta_refusal_reads_the_budget_line():
    lines = ["waveform: 50 cycles", "correlation model refused: theta 1.777 is outside (-1, 1): the correlation model does not apply"]
    assert model.theta_refusal({"correlation_model_applies": 0}, lines) == pytest.approx(1.777)
    assert model.theta_refusal({"correlation_model_applies": 0}, [lines[1].replace("1.777", "-1.2")]) == pytest.approx(-1.2)


def test_theta_refusal_ignores_other_outcomes():
    refused = "correlation model refused: theta 1.777 is outside (-1, 1)"
    assert model.theta_refusal({"correlation_model_applies": 1}, [refused]) is None
    assert model.theta_refusal({}, [refused]) is None
    assert model.theta_refusal({"correlation_model_applies": 0}, ["correlation model refused: Vbk 1.079 V is outside the swing"]) is None
    assert model.theta_refusal({"correlation_model_applies": 0}, ["correlation model refused: theta 1.7.7 is outside (-1, 1)"]) is None
    assert model.theta_refusal({"correlation_model_applies": 0}, ["correlation model refused: theta 0.5 is outside (-1, 1)"]) is None


# ---- noise figures of the worst lock point

def patched_model(monkeypatch, noise):
    monkeypatch.setattr(model, "loop_parameters", lambda found, others=False: [])
    monkeypatch.setattr(model, "budget_figures", lambda loops: ({}, ((10, 1), 1.5e6), ((16, 2), 2.5e6), ((13, 3), 55.0)))
    monkeypatch.setattr(model, "run_loop_model", lambda env, folder, params, bands, found, log: {13: (12.5, 3)})
    monkeypatch.setattr(model, "run_ring_noise", lambda env, folder, loops, say: noise)


def test_model_figures_carry_the_noise_point(monkeypatch, tmp_path):
    patched_model(monkeypatch, {"jitter_ps": 4.26, "pn_isf_dbc_1mhz": -100.0, "pn_vco_dbc_1mhz": -95.24,
                                "pn_check_db": 4.76, "theta": 0.828, "noise_n": 14, "noise_band": 3,
                                "noise_vctl_v": 0.661, "theta_n14": 0.828, "theta_n15": 0.70, "correlation_model_applies": 1})
    figures, failures = model.model_figures({}, tmp_path, {}, None, None, log=print)
    assert failures == []
    assert (figures["noise_n"], figures["noise_vctl_v"], figures["jitter_ps"]) == (14, 0.661, 4.26)
    assert (figures["theta_n14"], figures["theta_n15"], figures["pn_check_db"]) == (0.828, 0.70, 4.76)


def test_model_figures_fail_without_a_jitter(monkeypatch, tmp_path):
    patched_model(monkeypatch, {"pn_isf_dbc_1mhz": -100.0, "pn_vco_dbc_1mhz": -95.0, "pn_check_db": 5.0,
                                "noise_n": 14, "correlation_model_applies": 1})
    figures, failures = model.model_figures({}, tmp_path, {}, None, None, log=print)
    assert "jitter_ps" not in figures and any("no jitter_ps" in failure for failure in failures)
