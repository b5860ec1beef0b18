"""Loop budget tests."""
import math

import numpy as np
import pytest

from budget import loop
from budget.loop import BudgetError

FREF = 50e6


def textbook(zeta=0.707, fn=1e6, n=10, c1=100e-12, kvco=-500e6, kpd=1.0):
    """A second-order loop (no C2) with the pump current and R chosen for fn and zeta."""
    wn = 2 * math.pi * fn
    kv = 2 * math.pi * abs(kvco)

    # Solve wn^2 = kpd*Icp*Kv/(2 pi N C) and zeta = (R/2)*sqrt(kpd*Icp*C*Kv/(2 pi N))
    icp = wn ** 2 * 2 * math.pi * n * c1 / (kpd * kv)
    r = 2 * zeta / math.sqrt(kpd * icp * c1 * kv / (2 * math.pi * n))
    return {"kpd": kpd, "icp": icp, "r": r, "c1": c1, "c2": 0.0, "kvco_hz_per_v": kvco, "n": n, "fref": FREF}


def test_textbook_bandwidth_is_2_06_fn():
    print("textbook loop, zeta = 0.707, fn = 1 MHz, no C2, no delay")
    result = loop.figures(**textbook(), delay=False)
    print(f"bw = {result['bw_hz']:.4g} Hz")
    assert result["bw_hz"] == pytest.approx(2.06e6, rel=0.02)


def test_textbook_crossover_and_margin():
    zeta = 0.707
    x = math.sqrt(2 * zeta ** 2 + math.sqrt(4 * zeta ** 4 + 1))
    result = loop.figures(**textbook(zeta), delay=False)
    assert result["fc_hz"] == pytest.approx(x * 1e6, rel=1e-3)
    assert result["pm_deg"] == pytest.approx(math.degrees(math.atan(2 * zeta * x)), abs=0.1)


def test_open_loop_magnitude_by_hand():
    params = textbook()
    f = 5e6
    w = 2 * math.pi * f

    # Check |G| = kpd*Icp*|Kvco|*|R + 1/(jwC1)|/(N w), which a factor of 2 in Icp would miss
    expected = params["kpd"] * params["icp"] * abs(params["kvco_hz_per_v"]) * math.hypot(params["r"], 1 / (w * params["c1"])) / (params["n"] * w)
    _, g = loop.transfer(np.array([f]), **params)
    assert abs(g[0]) == pytest.approx(expected, rel=1e-6)


def test_delay_lowers_the_margin_by_w_tref_over_2():
    params = textbook()
    plain = loop.figures(**params, delay=False)
    delayed = loop.figures(**params)
    lag = math.degrees(2 * math.pi * delayed["fc_hz"] / (2 * FREF))
    print(f"margin {plain['pm_deg']:.2f} deg without delay, {delayed['pm_deg']:.2f} with, lag {lag:.2f}")
    assert delayed["fc_hz"] == pytest.approx(plain["fc_hz"], rel=1e-6)
    assert delayed["pm_deg"] == pytest.approx(plain["pm_deg"] - lag, abs=0.05)
    assert lag > 5

    # Check the complex G agrees with the margin, so the delay's phase has the right sign
    _, g = loop.transfer(np.array([delayed["fc_hz"]]), **params)
    assert 180 + math.degrees(np.angle(g[0])) == pytest.approx(delayed["pm_deg"], abs=0.05)


def test_closed_loop_is_n_at_low_frequency():
    params = loop.plan_loop(13)
    h, _ = loop.transfer(np.array([100.0]), **params)
    assert abs(h[0]) == pytest.approx(13, rel=1e-4)


def test_sign_of_kvco_does_not_matter():
    params = loop.plan_loop(13)
    flipped = dict(params, kvco_hz_per_v=-params["kvco_hz_per_v"])
    assert loop.figures(**params) == loop.figures(**flipped)


def test_plan_values_are_inside_the_limits():
    low = loop.figures(**loop.plan_loop(10))
    high = loop.figures(**loop.plan_loop(16))
    print(f"N = 10: {low}\nN = 16: {high}")
    assert 1.4e6 < low["bw_hz"] < 1.7e6
    assert 2.6e6 < high["bw_hz"] < 2.8e6
    assert min(low["pm_deg"], high["pm_deg"]) > 60


@pytest.mark.parametrize("change", [
    {"c1": 0.0}, {"c1": -47e-12}, {"c2": -1e-12}, {"r": 0.0}, {"icp": -1e-6},
    {"n": 9}, {"n": 17}, {"n": 12.5}, {"n": True}, {"kvco_hz_per_v": 0.0},
    {"r": "13.5k"}, {"c1": float("nan")}, {"fref": None},
])
def test_bad_inputs_raise(change):
    with pytest.raises(BudgetError):
        loop.figures(**dict(loop.plan_loop(13), **change))


def test_a_loop_too_fast_to_budget_raises():
    with pytest.raises(BudgetError):
        loop.figures(**dict(loop.plan_loop(16), icp=1e-2))
