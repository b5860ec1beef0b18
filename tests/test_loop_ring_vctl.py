"""Loop bench ring and vctl figures"""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import loop  # noqa: E402
from measure import MeasureError  # noqa: E402

VDD = 1.8
F_LOW = 650e6
STEP_V = 0.04
SLOPE = -0.59
F_HIGH = F_LOW * math.exp(SLOPE * STEP_V)
T_STEP = 40e-9
T_END = 80e-9
DT = 2e-12


def ring_wave(tau, t_end=T_END, dt=DT):
    """A ring whose frequency follows a vctl step at T_STEP with a first-order lag tau."""
    t = np.arange(0.0, t_end, dt)
    vctl = np.where(t < T_STEP, 0.5, 0.5 + STEP_V)
    follow = 1 - np.exp(-np.clip(t - T_STEP, 0, None) / tau) if tau > 0 else (t >= T_STEP).astype(float)
    f = F_LOW + (F_HIGH - F_LOW) * follow
    phase = np.concatenate([[0.0], np.cumsum(0.5 * (f[1:] + f[:-1]) * dt)]) + 0.1
    return t, np.sin(2 * np.pi * phase), vctl


def edge_wave(t, times, width):
    """A logic wave high for width after each of times."""
    v = np.zeros_like(t)
    for when in times:
        v[(t >= when) & (t < when + width)] = VDD
    return v


def delayed_outputs(t, ring, buffer_delay, divider_delay, n=13):
    """outd rising buffer_delay after each falling ring crossing, fb rising divider_delay after
    every n-th outd rise."""
    crossings = loop.measure.crossings(t, ring, 0.0, "fall")
    outd_rises = crossings + buffer_delay
    fb_rises = outd_rises[::n] + divider_delay
    return edge_wave(t, outd_rises, 0.4e-9), edge_wave(t, fb_rises, 5e-9)


# ring_fb_delays

def test_delays_known():
    t, ring, _ = ring_wave(0.3e-9)
    outd, fb = delayed_outputs(t, ring, 212e-12, 486e-12)
    print("ring to outd 212 ps, outd to fb 486 ps")
    rises, buffer, divider = loop.ring_fb_delays(t, ring, outd, fb, VDD)
    assert np.allclose(buffer, 212e-12, atol=DT)
    assert divider == pytest.approx(486e-12, abs=DT)
    assert len(rises) == len(buffer)


def test_delays_factor_of_two():
    t, ring, _ = ring_wave(0.3e-9)
    outd, fb = delayed_outputs(t, ring, 424e-12, 972e-12)
    _, buffer, divider = loop.ring_fb_delays(t, ring, outd, fb, VDD)
    assert np.mean(buffer) == pytest.approx(424e-12, abs=DT)
    assert divider == pytest.approx(972e-12, abs=DT)


def test_delays_refuse_missing_edges():
    t, ring, _ = ring_wave(0.3e-9)
    outd, _ = delayed_outputs(t, ring, 212e-12, 486e-12)
    print("fb never rises")
    with pytest.raises(MeasureError):
        loop.ring_fb_delays(t, ring, outd, np.zeros_like(t), VDD)
    with pytest.raises(MeasureError):
        loop.ring_fb_delays(t[::-1], ring, outd, outd, VDD)


# ring_lag

def lag_of(tau):
    t, ring, vctl = ring_wave(tau)
    return loop.ring_lag(t, ring, vctl, T_STEP, 0.5, F_LOW, 0.5 + STEP_V, F_HIGH, T_STEP + 8e-9, T_END - 1e-9)


@pytest.mark.parametrize("tau", [0.3e-9, 0.6e-9, 1.2e-9])
def test_lag_known(tau):
    lag, periods, instant = lag_of(tau)
    print(f"first-order lag {tau * 1e12:.0f} ps read as {lag * 1e12:.1f} ps")
    assert lag == pytest.approx(tau, rel=0.03)
    assert len(periods) == len(instant) > 10


def test_lag_of_an_instant_ring_is_zero():
    lag, periods, instant = lag_of(0.0)
    assert abs(lag) < 10e-12
    assert np.allclose(periods, instant, atol=1e-12)


def test_lag_sign_follows_the_step():
    t, ring, vctl = ring_wave(0.6e-9)
    print("levels given swapped: the frequency change has the wrong sign")
    lag, _, _ = loop.ring_lag(t, ring, vctl, T_STEP, 0.5 + STEP_V, F_HIGH, 0.5, F_LOW, T_STEP + 8e-9, T_END - 1e-9)
    assert lag < 0


def test_lag_refuses_bad_input():
    t, ring, vctl = ring_wave(0.3e-9)
    with pytest.raises(MeasureError):
        loop.ring_lag(t, ring, vctl, T_STEP, 0.5, F_LOW, 0.5 + STEP_V, F_LOW, T_STEP + 8e-9, T_END - 1e-9)
    with pytest.raises(MeasureError):
        loop.ring_lag(t, ring, vctl, T_STEP, 0.5, F_LOW, 0.5 + STEP_V, F_HIGH, T_STEP + 8e-9, T_STEP + 8.5e-9)
    with pytest.raises(MeasureError):
        loop.ring_lag(t, np.zeros_like(t), vctl, T_STEP, 0.5, F_LOW, 0.5 + STEP_V, F_HIGH, T_STEP + 8e-9, T_END - 1e-9)


# settle_cycles

def test_settle_cycles_known():
    instant = np.full(12, 1500.0)
    periods = instant + np.array([20.0, 8.0, 3.0, 0.5] + [0.0] * 8)
    assert loop.settle_cycles(periods, instant, 30.0) == 3
    assert loop.settle_cycles(periods, instant, 30.0, share=0.5) == 1
    with pytest.raises(MeasureError):
        loop.settle_cycles(periods[:5], instant, 30.0)
    with pytest.raises(MeasureError):
        loop.settle_cycles(instant + 10.0, instant, 30.0)


# ring_figures

def test_ring_figures_refuse_a_missing_vector():
    t, ring, vctl = ring_wave(0.3e-9)
    data = {"time": t, "v(o1p)": ring / 2, "v(o1n)": -ring / 2, "v(fb)": ring}
    with pytest.raises(MeasureError, match="v\\(outd\\)"):
        loop.ring_figures(data, [0.5, 0.54, 0.52], [(None, 10e-9, 30e-9)] * 3, VDD)


# fit_c2

R, C1, C2 = 13.5e3, 47e-12, 1.94e-12
CHARGE = -10e-15


def response(c2, t_from=2.25e-9):
    t = np.linspace(3e-9, 62e-9, 2951)
    return t, loop.vctl_response(t, t_from, CHARGE, R, C1, c2)


@pytest.mark.parametrize("c2", [1.94e-12, 2.64e-12, 3.88e-12])
def test_fit_c2_known(c2):
    t, v = response(c2)
    found, residual = loop.fit_c2(t, v, 2.25e-9, CHARGE, R, C1, C2)
    print(f"C2 {c2 * 1e12:.2f} pF fitted as {found * 1e12:.3f} pF, residual {residual:.2f} %")
    assert found == pytest.approx(c2, rel=0.005)
    assert residual < 0.5


def test_response_jumps_by_charge_over_c2_and_ends_on_both():
    jump, end = loop.vctl_response([0.0, 1e-3], 0.0, CHARGE, R, C1, 2.64e-12)
    assert jump == pytest.approx(CHARGE / 2.64e-12, rel=1e-9)
    assert end == pytest.approx(CHARGE / (C1 + 2.64e-12), rel=1e-9)


def test_fit_c2_refuses():
    t, v = response(2.64e-12)
    print("vctl moves against the charge")
    with pytest.raises(MeasureError):
        loop.fit_c2(t, -v, 2.25e-9, CHARGE, R, C1, C2)
    print("a load beyond the trial range")
    t, v = response(20 * C2)
    with pytest.raises(MeasureError):
        loop.fit_c2(t, v, 2.25e-9, CHARGE, R, C1, C2)
    with pytest.raises(MeasureError):
        loop.fit_c2(t, v, 2.25e-9, 0.0, R, C1, C2)
    with pytest.raises(MeasureError):
        loop.fit_c2(t[::-1], v, 2.25e-9, CHARGE, R, C1, C2)
