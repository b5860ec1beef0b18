"""Tests of the pump bench's measurements."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import pump  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = Path(__file__).parent / "cases"
FREF = 50e6
PERIOD = 1 / FREF


def ripple(amplitude, cycles=20, harmonic=1, drift=0.0, points=40001):
    t = np.linspace(0, cycles * PERIOD, points)
    v = 0.62 + drift * t / t[-1] + amplitude * np.sin(2 * np.pi * harmonic * FREF * t + 0.7)
    return t, v


def test_fundamental_of_a_known_sine():
    t, v = ripple(1e-3)
    assert pump.fundamental_peak(t, v, 2 * PERIOD, PERIOD, 16) == pytest.approx(1e-3, rel=1e-3)


def test_fundamental_ignores_drift_and_the_second_harmonic():
    t, v = ripple(50e-6, drift=2e-3)
    assert pump.fundamental_peak(t, v, 1.3 * PERIOD, PERIOD, 16) == pytest.approx(50e-6, rel=0.02)
    t, v = ripple(1e-3, harmonic=2)
    assert pump.fundamental_peak(t, v, 0.0, PERIOD, 16) < 1e-6


def test_fundamental_window_outside_the_waveform_fails():
    t, v = ripple(1e-3, cycles=10)
    with pytest.raises(MeasureError):
        pump.fundamental_peak(t, v, 0.0, PERIOD, 16)


def test_spur_of_a_known_case():
    # beta = 400 MHz/V * 100 uV / 50 MHz = 8e-4, sideband beta/2 = 4e-4: -67.96 dBc
    assert pump.spur_dbc(-400e6, 100e-6, FREF) == pytest.approx(-67.96, abs=0.01)
    assert pump.spur_dbc(400e6, 200e-6, FREF) == pytest.approx(-67.96 + 6.02, abs=0.01)
    with pytest.raises(MeasureError):
        pump.spur_dbc(-400e6, 0.0, FREF)


def test_phase_error_sign():
    ref = 10e-9 + PERIOD * np.arange(16)
    assert pump.mean_phase_error(ref, ref + 30e-12, PERIOD) == pytest.approx(30e-12)
    assert pump.mean_phase_error(ref, ref - 45e-12, PERIOD) == pytest.approx(-45e-12)


def test_phase_error_with_a_missing_fb_edge_fails():
    ref = 10e-9 + PERIOD * np.arange(16)
    with pytest.raises(MeasureError):
        pump.mean_phase_error(ref, np.delete(ref, 5) + 30e-12, PERIOD)


def test_calibration_done_is_found_at_its_first_high_edge():
    t = np.linspace(0, 100e-9, 1001)
    done = np.where(t > 47e-9, 1.8, 0.0)
    edges = np.arange(5e-9, 100e-9, 10e-9)
    assert pump.first_high(t, done, edges, 0.9) == 5
    assert pump.first_high(t, np.zeros_like(t), edges, 0.9) is None
    with pytest.raises(MeasureError):
        pump.first_high(t, done, np.array([]), 0.9)


def test_stop_script_ends_on_calibration_done_or_trim_fail():
    script = pump.stop_script(1e-9, 80e-9, 10, 3, 0.9)
    assert "v(cal_done)[n] gt 0.900 or v(trim_fail)[n] gt 0.900" in script
    assert script.count("let kstop = k + 3") == 1
    assert "rev" not in script


def test_quiet_window_is_the_last_stretch_at_one_code():
    codes = [16] * 20 + [17] * 16 + [16] * 10
    assert pump.quiet_window(codes, 0, 16) == 20
    with pytest.raises(MeasureError):
        pump.quiet_window(codes, 25, 16)


def test_codes_are_read_lsb_first():
    t = np.array([0.0, 1.0, 2.0])
    high, low = np.full(3, 1.8), np.zeros(3)
    codes = pump.codes_at(t, [low, low, low, high, low], np.array([0.5, 1.5]), 0.9)
    assert list(codes) == [8, 8]
    codes = pump.codes_at(t, [high, low, low, low, high], np.array([1.0]), 0.9)
    assert list(codes) == [17]


def test_divider_output_stage_is_copied_from_the_cell():
    stage = pump.fb_stage(Path(__file__).resolve().parents[1] / "cells/div.spice")
    names = [line.split()[0] for line in stage.splitlines() if line[:1] in "xX"]
    assert names == list(pump.FB_STAGE)
    assert "$" not in stage.split("Cj1")[0]


def test_garbled_or_missing_wrdata_fails():
    names = ["time", "v(ref)", "v(fb)", "v(vctl)"]
    with pytest.raises(MeasureError):
        pump.read_run(CASES / "pump_garbled.txt", names)
    with pytest.raises(MeasureError):
        pump.read_run(CASES / "pump_no_vctl.txt", names)
    with pytest.raises(MeasureError):
        pump.read_run(CASES / "no_such_file.txt", names)
    assert set(pump.read_run(CASES / "pump_no_vctl.txt", names[:3])) == set(names[:3])


def test_step_errors_average_the_tail_of_each_code():
    codes = [16] * 20 + [17] * 10
    errors = [-50e-12] * 4 + [-20e-12] * 16 + [5e-12] * 10
    walk = pump.step_errors(codes, errors, last=16)
    assert [code for code, _, _ in walk] == [16, 17]
    assert walk[0][1] == pytest.approx(-20e-12)
    assert walk[0][2] == 16
    assert walk[1][1] == pytest.approx(5e-12)
    assert walk[1][2] == 10


# ---- CI form

def load_log(name):
    import loop_model
    return loop_model.parse((CASES / name).read_text())


def test_extracted_ring_load_takes_the_gated_devices_and_grounds_the_wire_capacitance():
    lines = pump.ring_load(CASES / "pump_ring_extracted.spice")
    devices = [line for line in lines if line[0] in "xX"]
    caps = [line for line in lines if line[0] in "cC"]
    assert [line.split()[:5] for line in devices] == [["X12_load", "vring", "vctl", "vdd", "vdd"],
                                                     ["X39_load", "vring", "vctl", "vdd", "vdd"]]
    assert caps == ["Cw15_load vctl vss 7.42e-17", "Cw16_load vctl vss 1.5e-16"]


def test_cycle_charges_of_known_pulses():
    # a 20 uA pulse of 100 ps each cycle, a 10 uA one of 300 ps in the third
    t = np.linspace(0, 4 * PERIOD, 400001)
    current = np.zeros_like(t)
    for k in range(4):
        on = (t >= k * PERIOD + 1e-9) & (t < k * PERIOD + 1.1e-9)
        current[on] = 20e-6
    third = (t >= 2 * PERIOD + 3e-9) & (t < 2 * PERIOD + 3.3e-9)
    current[third] = -10e-6
    edges = 5e-9 + PERIOD * np.arange(4)
    charges = pump.cycle_charges(t, current, edges, before=1e-9)
    assert charges == pytest.approx([2e-15, -1e-15, 2e-15], abs=5e-18)
    with pytest.raises(MeasureError):
        pump.cycle_charges(t, current, edges, before=6e-9)
    with pytest.raises(MeasureError):
        pump.cycle_charges(t, current, edges[:1])


def test_settled_phase_of_a_known_window():
    errors = [50e-12] * 4 + [10e-12, 12e-12, 8e-12, 10e-12]
    charges = [-1e-15] * 4 + [-20e-18] * 4
    window = pump.settled_phase(errors, charges, gain=-20e-6, window=4)
    assert window["mean"] == pytest.approx(10e-12)
    assert window["residual"] == pytest.approx(1e-12)
    assert window["zero_charge"] == pytest.approx(9e-12)
    assert window["spread"] == pytest.approx(4e-12)
    # a source-heavy window (charge into vctl) lies below its zero-charge phase
    assert pump.settled_phase(errors, [20e-18] * 8, -20e-6, 4)["zero_charge"] == pytest.approx(11e-12)


def test_settled_phase_refuses_a_short_or_garbled_window():
    with pytest.raises(MeasureError):
        pump.settled_phase([1e-12] * 3, [0.0] * 3, -20e-6, window=4)
    with pytest.raises(MeasureError):
        pump.settled_phase([1e-12, math.nan, 1e-12, 1e-12], [0.0] * 4, -20e-6, window=4)
    with pytest.raises(MeasureError):
        pump.settled_phase([1e-12] * 4, [0.0] * 4, 20e-6, window=4)


def test_two_point_fit_in_both_orders():
    line = pump.two_point_fit(8, -60e-12, 24, 68e-12, 4e-12)
    assert line["slope"] == pytest.approx(8e-12)
    assert line["phase"](16) == pytest.approx(4e-12)
    assert line["null"] == pytest.approx(16.0)
    swapped = pump.two_point_fit(24, 68e-12, 8, -60e-12, 4e-12)
    assert swapped["slope"] == pytest.approx(line["slope"])
    assert swapped["null"] == pytest.approx(line["null"])


def test_two_point_fit_refuses_bad_points():
    with pytest.raises(MeasureError):
        pump.two_point_fit(8, -60e-12, 8, 68e-12, 0.0)
    with pytest.raises(MeasureError):
        pump.two_point_fit(8, 60e-12, 24, -68e-12, 0.0)
    with pytest.raises(MeasureError):
        pump.two_point_fit(8, math.nan, 24, 68e-12, 0.0)


def test_model_ratio_and_phase_are_inverse_on_both_sides():
    # t_rst 250 ps, kpd 1.25: a 10 % strong source balances at +20 ps, a 10 % weak one near -22 ps
    assert pump.model_phase(1.1, 250e-12, 1.25) == pytest.approx(20e-12)
    assert pump.model_phase(1 / 1.1, 250e-12, 1.25) == pytest.approx(-20e-12)
    for phase in (-40e-12, -3e-12, 0.0, 5e-12, 70e-12):
        assert pump.model_phase(pump.model_ratio(phase, 250e-12, 1.25), 250e-12, 1.25) == pytest.approx(phase)
    with pytest.raises(MeasureError):
        pump.model_ratio(-300e-12, 250e-12, 1.25)


def test_model_fit_passes_through_both_points():
    fit = pump.fit_model_pump(8, -70e-12, 24, 85e-12, 250e-12, 1.2)
    phase_at, null_of = pump.model_curve(fit, 250e-12, 1.2)
    assert phase_at(8) == pytest.approx(-70e-12)
    assert phase_at(24) == pytest.approx(85e-12)
    assert phase_at(8) < phase_at(16) < phase_at(24)
    assert phase_at(null_of(6e-12)) == pytest.approx(6e-12)
    swapped = pump.fit_model_pump(24, 85e-12, 8, -70e-12, 250e-12, 1.2)
    assert swapped == pytest.approx(fit)
    with pytest.raises(MeasureError):
        pump.fit_model_pump(8, 85e-12, 24, -70e-12, 250e-12, 1.2)


def test_model_fit_of_a_known_pump():
    # trim step 4 %, source 5 % strong at 16: ratio 0.73 at code 8 and 1.37 at 24
    t_rst, kpd = 250e-12, 1.0
    low = pump.model_phase(1 + 0.04 * (8 - 16) + 0.05, t_rst, kpd)
    high = pump.model_phase(1 + 0.04 * (24 - 16) + 0.05, t_rst, kpd)
    assert pump.fit_model_pump(8, low, 24, high, t_rst, kpd) == pytest.approx({"trim_step": 0.04, "src_mismatch": 0.05})


def test_high_start_follows_the_prior_through_the_low_point():
    assert pump.predict_high(-55.8e-12, -55.8e-12, 63.7e-12, 250e-12, 1.1) == pytest.approx(63.7e-12)
    assert pump.predict_high(-70e-12, -55.8e-12, 63.7e-12, 250e-12, 1.1) < 63.7e-12


def test_arbiter_flip_in_any_order():
    phases = np.array([-20, -13, -6, 1, 8, 15, 22]) * 1e-12
    early = np.array([1, 1, 1, 1, 0, 0, 0])
    flip, gap = pump.arbiter_flip(phases, early)
    assert flip == pytest.approx(4.5e-12)
    assert gap == pytest.approx(7e-12)
    order = np.array([3, 6, 0, 5, 1, 4, 2])
    assert pump.arbiter_flip(phases[order], early[order]) == pytest.approx((flip, gap))


def test_arbiter_flip_refuses_one_sided_overlapping_or_garbled_decisions():
    phases = np.array([-20, -13, -6, 1]) * 1e-12
    with pytest.raises(MeasureError):
        pump.arbiter_flip(phases, [1, 1, 1, 1])
    with pytest.raises(MeasureError):
        pump.arbiter_flip(phases, [1, 0, 1, 0])
    with pytest.raises(MeasureError):
        pump.arbiter_flip(phases, [1, 0, 0])
    with pytest.raises(MeasureError):
        pump.arbiter_flip([-20e-12, math.nan, 5e-12], [1, 0, 0])


def test_pfd_from_two_runs_in_both_orders():
    first = {"mean": -70e-12, "up_less_dn": -1.2 * 70e-12, "lagging": 240e-12}
    second = {"mean": 80e-12, "up_less_dn": 1.2 * 80e-12, "lagging": 260e-12}
    assert pump.pfd_from_runs(first, second) == pytest.approx((1.2, 250e-12))
    assert pump.pfd_from_runs(second, first) == pytest.approx((1.2, 250e-12))
    with pytest.raises(MeasureError):
        pump.pfd_from_runs(first, dict(first, lagging=250e-12))
    with pytest.raises(MeasureError):
        pump.pfd_from_runs(first, dict(second, up_less_dn=-1e-10))


def test_search_result_from_the_printed_names():
    found = pump.search_result(load_log("pump_search.log"))
    assert found == {"code": 14, "done": 1, "fail": 0, "cycles": 209, "from": "printed"}
    assert pump.search_verdict(found) == (None, None)
    failed = pump.search_result(load_log("pump_search_fail.log"))
    assert (failed["code"], failed["done"], failed["fail"]) == (31, 0, 1)
    failure, note = pump.search_verdict(failed)
    assert failure is None and "trim fail" in note and "31" in note


def test_search_without_a_decision_fails_the_sample():
    found = pump.search_result(load_log("pump_search_undecided.log"))
    failure, _ = pump.search_verdict(found)
    assert failure and "without a decision" in failure


def test_search_result_falls_back_to_the_trim_column():
    found = pump.search_result(load_log("pump_search_unprinted.log"), CASES / "pump_search.cycles.txt")
    assert found["code"] == 18
    assert found["done"] is None and found["from"] == "per-cycle file"
    failure, _ = pump.search_verdict(found)
    assert failure and "no decision" in failure


def test_search_result_refuses_garbled_partial_or_missing_input():
    with pytest.raises(MeasureError):
        pump.search_result(load_log("pump_search_garbled.log"))
    with pytest.raises(MeasureError):
        pump.search_result(load_log("pump_search_partial.log"))
    with pytest.raises(MeasureError):
        pump.search_result(load_log("pump_search_unprinted.log"))
    with pytest.raises(MeasureError):
        pump.search_result(load_log("pump_search_unprinted.log"), CASES / "pump_search_short_row.cycles.txt")
    with pytest.raises(MeasureError):
        pump.search_result(load_log("pump_search_unprinted.log"), CASES / "no_such_file.txt")
    figures = load_log("pump_search.log")
    figures["trim_done"] = figures["trim_fail"] = 1
    with pytest.raises(MeasureError):
        pump.search_result(figures)


def test_reference_edges_a_period_apart_and_the_skewed_form_on_the_same_corners():
    vdd = 1.8
    t0 = 15e-9
    text = pump.ci_reference(t0, 3, vdd)
    values = [float(x) for x in text[4:-1].split()]
    t, v = np.array(values[0::2]), np.array(values[1::2])
    edges = measure_crossings(t, v, vdd / 2)
    assert np.diff(edges) == pytest.approx([PERIOD] * 3, abs=1e-15)
    assert edges[0] == pytest.approx(t0 + 50e-12, abs=1e-15)
    skewed = pump.skewed_reference(t0, 3, vdd)
    assert skewed.startswith("pwl(time - v(skew), ")
    corners = [float(x) for x in skewed[len("pwl(time - v(skew), "):-1].split(",")]
    assert corners == pytest.approx(values)


def measure_crossings(t, v, level):
    import measure
    return measure.crossings(t, v, level, "rise")


def test_worst_phase_takes_the_larger_magnitude_in_either_order():
    assert pump.worst_phase(-2.5e-12, -5.4e-12) == pytest.approx(5.4e-12)
    assert pump.worst_phase(-5.4e-12, -2.5e-12) == pytest.approx(5.4e-12)
    assert pump.worst_phase(4.6e-12, -1e-12) == pytest.approx(4.6e-12)
    with pytest.raises(MeasureError):
        pump.worst_phase(1e-12, math.nan)
    with pytest.raises(MeasureError):
        pump.worst_phase()


def test_stop_margin_counts_to_the_nearer_stop():
    assert pump.stop_margin(14) == 14
    assert pump.stop_margin(30) == 1
    assert pump.stop_margin(0) == 0
    with pytest.raises(MeasureError):
        pump.stop_margin(32)


def test_bias_nodeset_from_an_operating_point():
    line = pump.op_nodeset((CASES / "pump_op_ok.txt").read_text())
    assert line == ".nodeset v(xbias.pg)=1.15047 v(xbias.vr)=0.897001 v(xbias.xrb.x0.rb)=0.89492"
    with pytest.raises(MeasureError):
        pump.op_nodeset((CASES / "pump_op_garbled.txt").read_text())
    with pytest.raises(MeasureError):
        pump.op_nodeset((CASES / "pump_op_no_bias.txt").read_text())


def test_tied_run_files_missing_a_vector_or_garbled_fail(tmp_path):
    import shutil
    for case in ("pump_no_vctl.txt", "pump_garbled.txt"):
        shutil.copy(CASES / case, tmp_path / "pump.txt")
        with pytest.raises(MeasureError):
            pump.read_tied(tmp_path, 1.8)
    with pytest.raises(MeasureError):
        pump.read_tied(tmp_path / "none", 1.8)


# ---- lock points, runs that go on until settled, the sample's own arbiter

def test_lock_points_of_each_corner_in_si_units():
    ss = pump.read_lock_points(CASES / "pump_lock_points_ok.txt", "ss")
    assert ss["band"] == 1
    assert ss["vlock"] == pytest.approx(0.5922)
    assert ss["kvco"] == pytest.approx(-310.02e6)
    assert ss["loop_phase"] == pytest.approx(-44.05e-12)
    assert "loop --corner tt,ss,ff" in ss["run"]
    ff = pump.read_lock_points(CASES / "pump_lock_points_ok.txt", "ff")
    assert (ff["band"], ff["vlock"], ff["kvco"]) == (8, pytest.approx(0.6174), pytest.approx(-260.48e6))
    assert pump.read_lock_points(CASES / "pump_lock_points_no_ss.txt", "tt")["band"] == 4


def test_lock_points_refuse_a_missing_file_corner_or_garbled_line():
    for case, corner in (("no_such_file.txt", "tt"), ("pump_lock_points_no_ss.txt", "ss"),
                         ("pump_lock_points_garbled.txt", "tt"), ("pump_lock_points_columns.txt", "tt"),
                         ("pump_lock_points_no_run.txt", "tt"), ("pump_lock_points_twice.txt", "tt"),
                         ("pump_lock_points_text.txt", "tt")):
        with pytest.raises(pump.BenchError):
            pump.read_lock_points(CASES / case, corner)


def test_the_bench_table_holds_every_corner():
    for corner in ("tt", "ss", "ff"):
        row = pump.read_lock_points(pump.LOCK_TABLE, corner)
        assert row["kvco"] < 0 and 0.4 < row["vlock"] < 0.85


def test_settle_script_checks_the_window_the_bench_reads():
    script = pump.settle_script(12, 30, 15e-12)
    # the window's first charge starts 5 ns before edge 12 - 9 = 3, at 5 ns + 3 periods - 5 ns
    assert "let qfrom = 6e-08" in script
    assert "let qto = qfrom + 1.6e-07" in script
    assert "let residual = (qlast - qfirst) / 8 / (-13 * iwin)" in script
    assert "meas tran qfirst find charge at=$&qfrom" in script and "meas tran qlast find charge at=$&qto" in script
    assert "if abs(residual) lt 1.35e-11" in script
    assert "let k = 12" in script and "while k lt 30" in script
    assert script.index("option reltol=1e-4") < script.index("while")
    # the first check stops as the run's twelfth edge starts, 5 ns + 11 periods
    assert pump.run_end(12) == pytest.approx(pump.T_REF + 11 * PERIOD)
    assert "let tnext = 2.25e-07" in script


def settle_deck(charge, cycles, max_cycles):
    """A pump stand-in: a 1 ns pulse of `charge` into vctl each cycle, 1.5 uA of Iu."""
    tstop = pump.run_end(max_cycles)
    width = 1e-9
    return f"""* settle test
Vam a 0 0
Iam 0 a pulse(0 {charge / width:.6g} {pump.T_REF + 1e-9:.6g} 10p 10p {width:.6g} {PERIOD:.6g})
Viu b 0 0
Iiu 0 b 1.5u
.tran 50p {tstop:.6g} 0 0.5n
.control
{pump.settle_script(cycles, max_cycles, 15e-12)}
let tend = time[length(time) - 1]
print tend
.endc
.end
"""


@pytest.mark.parametrize("residual, end_cycles", [(10e-12, 12), (-13e-12, 12), (20e-12, 30), (-16e-12, 30)])
def test_a_run_stops_once_settled_and_otherwise_goes_on_to_its_bound(tmp_path, residual, end_cycles):
    import shutil
    import subprocess
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on the path")
    charge = residual * -13 * 1.5e-6
    (tmp_path / "settle.sp").write_text(settle_deck(charge, 12, 30))
    done = subprocess.run(["ngspice", "-b", "settle.sp"], cwd=tmp_path, capture_output=True, text=True)
    print(done.stdout[-2000:])
    found = [float(x) for x in __import__("re").findall(r"tend = (\S+)", done.stdout)]
    assert found, "the settle deck printed no end time"
    assert found[-1] == pytest.approx(pump.run_end(end_cycles), abs=0.6e-9)


def tied_case(tmp_path, until=None):
    """The tied-run case in tmp_path as pump.txt, cut after time `until`: four reference edges at
    5.05 ns + k periods, each with fb 20 ps behind, 20 uA for 99 ps (1.98 fC) 0.5 ns after it and
    the arbiter early, late, early, late; the run ends as the fifth edge starts."""
    lines = (CASES / "pump_tied_run.txt").read_text().splitlines()
    rows = [lines[0]] + [line for line in lines[1:] if until is None or float(line.split()[0]) <= until]
    (tmp_path / "pump.txt").write_text("\n".join(rows) + "\n")
    return pump.read_tied(tmp_path, 1.8)


def test_tied_run_reads_each_edge_whose_decision_lies_within_the_run(tmp_path):
    run = tied_case(tmp_path)
    assert run["ref"] == pytest.approx(5.05e-9 + PERIOD * np.arange(4), abs=1e-15)
    assert run["errors"] == pytest.approx([20e-12] * 4, abs=1e-15)
    assert list(run["early"]) == [1, 0, 1, 0]
    assert pump.run_charges(run) == pytest.approx([1.98e-15] * 4, abs=2e-18)

    # the fourth edge's decision, 9 ns after it at 74.05 ns, lies past a run cut at 74 ns
    assert len(tied_case(tmp_path, 74e-9)["ref"]) == 3


def test_tied_run_charges_refuse_a_run_that_ends_before_its_last_cycle_closes(tmp_path):
    # the fourth edge's cycle closes 5 ns before the fifth edge, at 80.05 ns
    run = tied_case(tmp_path, 78e-9)
    assert len(run["ref"]) == 4
    with pytest.raises(MeasureError):
        pump.run_charges(run)


def test_a_tied_run_stands_for_the_chosen_one_only_at_its_code_and_within_the_bound():
    runs = {8: ("pump_low", {"residual": -4.4e-12}), 24: ("pump_high", {"residual": 4.6e-12})}
    assert pump.reused_run(8, runs, 5e-12) == "pump_low"
    assert pump.reused_run(24, runs, 5e-12) is None
    assert pump.reused_run(18, runs, 5e-12) is None
    assert pump.reused_run(24, runs, 15e-12) == "pump_high"
    with pytest.raises(MeasureError):
        pump.reused_run(8, {8: ("pump_low", {"residual": math.nan})}, 5e-12)


def window(residual, cycles=14):
    return {"residual": residual, "cycles": cycles}


def test_settled_within_the_bound_on_either_side():
    assert pump.settled(window(14.9e-12), 15e-12)
    assert pump.settled(window(-14.9e-12), 15e-12)
    assert not pump.settled(window(15.1e-12), 15e-12)
    assert not pump.settled(window(-21.6e-12), 15e-12)
    with pytest.raises(MeasureError):
        pump.settled(window(math.nan), 15e-12)


def test_only_a_run_unsettled_at_its_end_fails():
    assert pump.unsettled("pump_high", dict(window(9e-12), settled=True), 15e-12) is None
    failure = pump.unsettled("pump_high", dict(window(21.6e-12, 30), settled=False), 15e-12)
    assert "pump_high" in failure and "30 cycles" in failure and "+21.60 ps" in failure


def test_arbiter_script_bisects_around_the_guess():
    script = pump.arbiter_script(6.47e-12, 40e-12, 6, 0.855)
    assert "let low = -3.353e-11" in script and "let high = 4.647e-11" in script
    assert "while k le 6" in script
    assert "alter Vskew dc = $&skew" in script
    assert "let skew = phase0 - (low + high) / 2" in script
    # early: fb ahead of the flip, so the flip lies above this cycle's phase
    early = script.index("if v(early)[n] gt 0.8550")
    assert script.index("let low = phasek") > early
    assert script.index("let high = phasek") > script.index("let low = phasek")
