"""Tests of the project's waveform measurements (benches/measure.py)."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = Path(__file__).parent / "cases"


def square(freq, high_share, t_end, delay=0.0, points=20001, vdd=1.8, edge=5e-12):
    """A trapezoid clock: known frequency, duty and first rising edge (its mid-point at delay)."""
    t = np.linspace(0, t_end, points)
    phase = ((t - delay) * freq) % 1.0
    period = 1.0 / freq
    ramp = edge / period
    v = np.where(phase < high_share, vdd, 0.0)
    rising = np.abs(phase) < ramp / 2
    v = np.where(rising, vdd * (phase / ramp + 0.5), v)
    return t, v


def test_frequency_of_a_known_clock():
    t, v = square(650e6, 0.5, 40e-9, delay=0.3e-9)
    assert measure.frequency(t, v, 0.9) == pytest.approx(650e6, rel=1e-3)


def test_rising_and_falling_edges_are_told_apart():
    t, v = square(100e6, 0.3, 55e-9, delay=1e-9)
    rise = measure.crossings(t, v, 0.9, "rise")
    fall = measure.crossings(t, v, 0.9, "fall")
    assert rise[0] == pytest.approx(1e-9, abs=20e-12)
    assert fall[0] == pytest.approx(4e-9, abs=20e-12)  # 30 % high: falls 3 ns after it rises
    assert len(measure.crossings(t, v, 0.9, "both")) == len(rise) + len(fall)


def test_duty_of_a_known_clock_and_its_complement():
    t, v = square(800e6, 0.46, 30e-9)
    assert measure.duty(t, v, 0.9) == pytest.approx(0.46, abs=0.005)
    assert measure.duty(t, 1.8 - v, 0.9) == pytest.approx(0.54, abs=0.005)


def test_too_few_edges_fail():
    t, v = square(50e6, 0.5, 30e-9)
    with pytest.raises(MeasureError):
        measure.frequency(t, v, 0.9)
    with pytest.raises(MeasureError):
        measure.frequency(t, np.zeros_like(t), 0.9)


def test_time_going_backwards_fails():
    with pytest.raises(MeasureError):
        measure.crossings([0, 2, 1], [0, 1, 0], 0.5)


def test_phase_error_sign_and_size():
    ref = np.arange(10) * 20e-9
    assert np.allclose(measure.phase_errors(ref, ref + 150e-12, 20e-9), 150e-12)   # fb lags: positive
    assert np.allclose(measure.phase_errors(ref, ref - 300e-12, 20e-9), -300e-12)  # fb leads: negative


def test_missing_feedback_edge_is_nan():
    ref = np.arange(5) * 20e-9
    fb = np.delete(ref, 2) + 1e-10
    errors = measure.phase_errors(ref, fb, 20e-9)
    assert math.isnan(errors[2]) and np.isfinite(np.delete(errors, 2)).all()


def test_lock_state():
    period = 20e-9
    ref = np.arange(30) * period
    locked, details = measure.lock_state(ref, ref + 100e-12, period)
    assert locked and details["fb_count"] == details["ref_count"] == 10
    assert not measure.lock_state(ref, ref + 0.6e-9, period)[0]                        # too far
    assert not measure.lock_state(ref, ref + np.linspace(0, 100e-12, 30), period)[0]   # drifting 31 ps over the window
    slipping = np.sort(np.concatenate([ref + 1e-10, [ref[-3] + 8e-9]]))                 # one extra fb edge
    assert not measure.lock_state(ref, slipping, period)[0]


def test_overlap_picks_the_least_in_either_order():
    thin = [(480e6, 620e6), (600e6, 760e6), (700e6, 900e6)]   # overlaps: 620/600 -> 3.3 %, 760/700 -> 8.6 %
    assert measure.overlap_pct(thin) == pytest.approx(100 * (620 / 600 - 1))
    assert measure.overlap_pct(list(reversed(thin))) == pytest.approx(100 * (620 / 600 - 1))
    other = [(480e6, 650e6), (600e6, 730e6), (700e6, 900e6)]  # 8.3 % and 4.3 %: the worst is now the second pair
    assert measure.overlap_pct(other) == pytest.approx(100 * (730 / 700 - 1))
    assert measure.overlap_pct(list(reversed(other))) == pytest.approx(100 * (730 / 700 - 1))


def test_gap_is_negative_and_bands_outside_the_range_are_ignored():
    assert measure.overlap_pct([(400e6, 550e6), (560e6, 900e6)]) < 0
    assert measure.overlap_pct([(100e6, 110e6), (120e6, 130e6), (450e6, 700e6), (650e6, 900e6)]) == pytest.approx(100 * (700 / 650 - 1))


def test_bad_bands_fail():
    with pytest.raises(MeasureError):
        measure.overlap_pct([(600e6, 500e6), (700e6, 900e6)])
    with pytest.raises(MeasureError):
        measure.overlap_pct([(600e6, 700e6)])


def test_ln_slope():
    assert measure.ln_slope(700e6, 0.5, 700e6 * math.exp(-0.05), 0.6) == pytest.approx(-0.5)
    with pytest.raises(MeasureError):
        measure.ln_slope(1, 0.5, 2, 0.5)


def test_read_wrdata_case(tmp_path):
    data = measure.read_wrdata(CASES / "wrdata_two_vectors.txt")
    assert list(data) == ["time", "v(a)", "v(b)"]
    assert data["v(b)"][2] == pytest.approx(-1.5e-3)


def test_read_wrdata_refuses_garbled_and_missing(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_wrdata(tmp_path / "none.txt")
    for name in ["wrdata_ragged.txt", "wrdata_garbled.txt", "wrdata_no_names.txt"]:
        with pytest.raises(MeasureError):
            measure.read_wrdata(CASES / name)


def test_cycle_integrals_known_answer():
    t = np.linspace(0, 10e-9, 1001)
    i = np.where((t >= 2e-9) & (t < 3e-9), 20e-6, 0.0) - np.where((t >= 6e-9) & (t < 6.5e-9), 40e-6, 0.0)
    q = measure.cycle_integrals(t, i, [0.0, 5e-9, 10e-9])
    assert q[0] == pytest.approx(20e-15, rel=0.02)
    assert q[1] == pytest.approx(-20e-15, rel=0.02)
    assert measure.cycle_integrals(t, np.ones_like(t), [1.25e-9, 3.5e-9])[0] == pytest.approx(2.25e-9, rel=1e-9)


def test_cycle_integrals_refuse_bad_bounds():
    t = np.linspace(0, 10e-9, 101)
    with pytest.raises(MeasureError):
        measure.cycle_integrals(t, t, [5e-9])
    with pytest.raises(MeasureError):
        measure.cycle_integrals(t, t, [5e-9, 4e-9])
    with pytest.raises(MeasureError):
        measure.cycle_integrals(t, t, [5e-9, 11e-9])
