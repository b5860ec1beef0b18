"""Phase-noise budget tests."""
import math

import numpy as np
import pytest

from budget import loop, phase_noise
from budget.loop import BudgetError


def test_theta_of_the_worked_example():
    value = phase_noise.theta(ss=-0.8, sc=0.1, a=0.61, vbk=0.26)
    print(f"theta = {value:.4f}")
    assert value == pytest.approx(0.87, abs=0.01)


def test_lorentzian_of_the_worked_example():
    dbc = phase_noise.lorentzian_dbc(np.array([1e6]), f0=2e9, sigma_eps=0.12e-12, theta_value=0.87)[0]
    print(f"L(1 MHz) = {dbc:.2f} dBc/Hz")
    assert dbc == pytest.approx(-91.6, abs=1.0)

    # Check that a factor of 2 in sigma-epsilon moves it out of the 6 dB window
    doubled = phase_noise.lorentzian_dbc(np.array([1e6]), 2e9, 0.24e-12, 0.87)[0]
    assert abs(doubled - (-91.6)) > 5


def test_lorentzian_falls_20_db_a_decade():
    dbc = phase_noise.lorentzian_dbc(np.array([1e5, 1e6]), 650e6, 0.2e-12, 0.8)
    assert dbc[0] - dbc[1] == pytest.approx(20, abs=0.1)


@pytest.mark.parametrize("a", [0.30, 1.5])
def test_theta_at_or_over_one_raises(a):
    with pytest.raises(BudgetError):
        phase_noise.theta(ss=-0.8, sc=3.0, a=a, vbk=0.26)


def test_lorentzian_refuses_theta_of_one():
    with pytest.raises(BudgetError):
        phase_noise.lorentzian_dbc(np.array([1e6]), 2e9, 0.12e-12, 1.0)


@pytest.mark.parametrize("args", [
    ("-0.8", 0.1, 0.61, 0.26), (None, 0.1, 0.61, 0.26), (-0.8, 0.1, float("nan"), 0.26),
    (-0.8, 0.1, 0.2, 0.26), (-0.8, 0.1, 0.61, 0.0),
])
def test_garbled_theta_inputs_raise(args):
    with pytest.raises(BudgetError):
        phase_noise.theta(*args)


def test_sigma_epsilon_adds_b_sigma2_over_mu3():
    segments = [(0.26, 2e9, 150.0), (0.35, 1e9, 150.0)]
    expected = math.sqrt(0.26 * 150.0 ** 2 / 2e9 ** 3 + 0.35 * 150.0 ** 2 / 1e9 ** 3)
    assert phase_noise.sigma_epsilon(segments) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("segments", [[], [(0.26, 0.0, 150.0)], [(-0.1, 1e9, 150.0)], [(0.26, 1e9, "x")]])
def test_garbled_segments_raise(segments):
    with pytest.raises(BudgetError):
        phase_noise.sigma_epsilon(segments)


def test_isf_formula_by_hand():
    # Take Gamma_rms = 0.5, q_max = 50 fC, 1e-23 A^2/Hz at 1 MHz
    g_rms = 0.5 / 50e-15
    expected = 10 * math.log10(0.25 * 1e-23 / (2 * 50e-15 ** 2 * (2 * math.pi * 1e6) ** 2))
    assert phase_noise.isf_dbc(np.array([1e6]), [(g_rms, 1e-23)])[0] == pytest.approx(expected, abs=1e-9)

    # Check that flicker through Gamma_dc adds 1/f^3
    flicker = [(0.1 / 50e-15, lambda f: 1e-23 * 1e6 / f)]
    low = phase_noise.isf_dbc(np.array([1e4]), [(g_rms, 1e-23)], flicker)[0]
    white_only = phase_noise.isf_dbc(np.array([1e4]), [(g_rms, 1e-23)])[0]
    assert low - white_only == pytest.approx(10 * math.log10(1 + 0.04 * 100), abs=1e-6)


def test_isf_from_kicks_of_a_sine():
    phase = np.linspace(0, 2 * math.pi, 32, endpoint=False) + 0.05
    charge = 1e-15
    shift = 0.01 * np.sin(phase) + 0.002
    _, _, g_rms, g_dc = phase_noise.isf_from_kicks(phase, shift, charge)
    assert g_rms == pytest.approx(math.sqrt(0.01 ** 2 / 2 + 0.002 ** 2) / charge, rel=0.01)
    assert g_dc == pytest.approx(0.002 / charge, rel=0.01)


def test_isf_from_kicks_refuses_a_gap():
    phase = np.linspace(0, math.pi, 16)
    with pytest.raises(BudgetError):
        phase_noise.isf_from_kicks(phase, np.zeros(16), 1e-15)


def test_jitter_of_a_flat_spectrum():
    # Take -120 dBc/Hz flat over 1 MHz to 2 MHz: sqrt(2e-12 * 1e6)/(2 pi 1 GHz)
    f = np.logspace(6, math.log10(2e6), 2001)
    expected = math.sqrt(2 * 1e-12 * 1e6) / (2 * math.pi * 1e9) * 1e12
    assert phase_noise.jitter_ps(f, np.full_like(f, -120.0), 1e9) == pytest.approx(expected, rel=1e-4)


def test_vco_noise_is_high_passed_and_reference_low_passed():
    params = loop.plan_loop(13)
    f = np.array([1e4, 1e8 / 4])
    parts, _ = phase_noise.shaped(f, params, vco_dbc=np.array([-60.0, -120.0]), currents={"pump": 1e-24},
                                  resistor_v2=4 * 1.38e-23 * 300 * 13.5e3,
                                  reference_dbc=np.array([-140.0, -140.0]), divider_dbc=np.array([-150.0, -150.0]))
    assert parts["vco"][0] < -60 - 40
    assert parts["vco"][1] == pytest.approx(-120, abs=0.5)
    assert parts["reference"][0] == pytest.approx(-140 + 20 * math.log10(13), abs=0.1)
    assert parts["reference"][1] < parts["reference"][0] - 30


def test_pump_noise_by_hand_inside_the_loop():
    # Well inside the loop the output follows the pump's input-referred phase: 2 pi N i_n/(kpd Icp)
    params = loop.plan_loop(13)
    f = np.array([1e3])
    i2 = 1e-24
    parts, _ = phase_noise.shaped(f, params, vco_dbc=np.array([-200.0]), currents={"pump": i2}, resistor_v2=1e-30,
                                  reference_dbc=np.array([-200.0]), divider_dbc=np.array([-200.0]))
    expected = 10 * math.log10(i2 * (2 * math.pi * 13 / (params["kpd"] * params["icp"])) ** 2 / 2)
    assert parts["pump"][0] == pytest.approx(expected, abs=0.05)


def test_negative_noise_current_raises():
    with pytest.raises(BudgetError):
        phase_noise.shaped(np.array([1e6]), loop.plan_loop(13), np.array([-100.0]), {"pump": -1e-24}, 1e-17,
                           np.array([-140.0]), np.array([-150.0]))
