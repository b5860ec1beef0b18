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


def test_trim_walking_up_converges_at_the_second_reversal():
    codes = [16] * 5 + [17] * 5 + [18] * 5 + [17] * 5 + [18] * 7
    judged = pump.judge_trim(codes)
    assert judged["start"] == 16
    assert judged["converged_cycle"] == 20
    assert judged["steps"] == 4
    assert judged["directions"] == [1, 1, -1, 1]


def test_trim_walking_down_converges_at_the_second_reversal():
    codes = [16] * 3 + [15] * 3 + [16] * 3 + [15] * 4
    judged = pump.judge_trim(codes)
    assert judged["converged_cycle"] == 9
    assert judged["steps"] == 3
    assert judged["directions"] == [-1, 1, -1]


def test_trim_without_two_reversals_has_not_converged():
    assert pump.judge_trim([16, 17, 18, 19, 19])["converged_cycle"] is None
    assert pump.judge_trim([16, 15, 16, 16])["converged_cycle"] is None
    assert pump.judge_trim([16, 16, 16])["converged_cycle"] is None


def test_trim_jump_fails():
    with pytest.raises(MeasureError):
        pump.judge_trim([16, 16, 18, 17])


def test_calibration_done_is_found_at_its_first_high_edge():
    t = np.linspace(0, 100e-9, 1001)
    done = np.where(t > 47e-9, 1.8, 0.0)
    edges = np.arange(5e-9, 100e-9, 10e-9)
    assert pump.first_high(t, done, edges, 0.9) == 5
    assert pump.first_high(t, np.zeros_like(t), edges, 0.9) is None
    with pytest.raises(MeasureError):
        pump.first_high(t, done, np.array([]), 0.9)


def test_stop_script_also_ends_on_calibration_done():
    script = pump.stop_script(1e-9, 80e-9, 10, 3, 0.9)
    assert "v(cal_done)[n] gt 0.900" in script
    assert script.count("let kstop = k + 3") == 2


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
