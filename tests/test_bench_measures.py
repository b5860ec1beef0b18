"""Tests of the measurements written inside the benches: known answers tight enough to catch a
factor of 2 or a swapped edge or sign, unequal values in both orders where a worst is picked,
and missing or garbled input, which must fail."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import div  # noqa: E402
import osc  # noqa: E402
from measure import MeasureError  # noqa: E402


def write_wrdata(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{x:.12e}" for x in row) for row in rows) + "\n")
    return path


# --- osc: frequency, swing, divider counts and power of one vctl step

def osc_file(tmp_path, f0, f1, vdd=1.8, ring_ma=2.0, fb_every=10):
    seg = 30e-9
    t = np.arange(0, 2 * seg, 2e-12)
    f = np.where(t < seg, f0, f1)
    phase = 2 * np.pi * np.cumsum(f) * 2e-12
    diff = 0.6 * np.sin(phase)                       # 1.2 V peak-to-peak differential
    clk = np.where(np.sin(phase) > 0, vdd, 0.0)
    edges = np.nonzero(np.diff((np.sin(phase) > 0).astype(int)) == 1)[0]
    fb = np.zeros_like(t)
    for a, b in zip(edges[::fb_every][:-1], edges[::fb_every][1:]):
        fb[a:a + (b - a) // 2] = vdd
    return write_wrdata(tmp_path / "osc.txt", {"time": t, "v(o1p)": 1.2 + diff / 2, "v(o1n)": 1.2 - diff / 2,
                                               "v(outd)": clk, "v(fb)": fb, "i(vring)": np.full_like(t, -ring_ma * 1e-3)}), seg


def windows(seg, count=2):
    return [(k * seg + osc.SETTLE, (k + 1) * seg - 5e-12) for k in range(count)]


def test_osc_step_frequency_swing_and_power(tmp_path):
    path, seg = osc_file(tmp_path, 700e6, 350e6)
    steps = osc.Segments(path, windows(seg), 1.8)
    f0, swing0, _ = steps.ring(0)
    f1, _, _ = steps.ring(1)
    assert f0 == pytest.approx(700e6, rel=5e-3)
    assert f1 == pytest.approx(350e6, rel=5e-3)      # the second step is half as fast
    assert swing0 == pytest.approx(1.2, rel=0.02)
    assert steps.power(0) == pytest.approx(1.8 * 2e-3, rel=1e-3)   # supply current drawn: positive power


def test_osc_divider_counts(tmp_path):
    path, seg = osc_file(tmp_path, 700e6, 700e6, fb_every=10)
    whole = [(osc.SETTLE, 2 * seg - 5e-12)]
    assert set(osc.Segments(path, whole, 1.8).divider_counts(0)) == {10}
    path, seg = osc_file(tmp_path, 700e6, 700e6, fb_every=5)
    assert set(osc.Segments(path, whole, 1.8).divider_counts(0)) == {5}


def test_osc_dead_step_and_garbled_file(tmp_path):
    path, seg = osc_file(tmp_path, 700e6, 700e6)
    data = np.loadtxt(path, skiprows=1)
    data[:, 1] = data[:, 2] = 1.2                   # no oscillation at all
    names = path.read_text().split("\n")[0].split()
    write_wrdata(path, {name: data[:, k] for k, name in enumerate(names)})
    f, swing, _ = osc.Segments(path, windows(seg), 1.8).ring(0)
    assert f is None and swing == pytest.approx(0.0, abs=1e-9)
    with pytest.raises(MeasureError):
        osc.Segments(path, windows(seg), 1.8).power(0)
    with pytest.raises(MeasureError):
        osc.Segments(path, windows(seg, 3), 1.8)          # a window past the run's end
    path.write_text("time v(o1p)\n0 1\n1e-12 x\n")
    with pytest.raises(MeasureError):
        osc.Segments(path, windows(seg, 1), 1.8)


# --- div: miscounted output periods, code changes on the n pins

def div_edges(plan, period=1e-9, first=5):
    """Clock edges and output edges of a divider that counts plan = [(count, periods)]."""
    clk = np.arange(0, 600) * period + 0.3 * period
    edges, k = [], first
    for count, periods in plan:
        for _ in range(periods):
            edges.append(clk[k] - 0.1 * period)
            k += count
    edges.append(clk[k] - 0.1 * period)
    return clk, np.array(edges)


def test_osc_schematic_ring_renamed(tmp_path):
    cell = tmp_path / "ring.spice"
    cell.write_text("* Ring\n.subckt ring a b vdd vss\nR1 a b 1k\n.ends ring\n")
    text = osc.schematic_ring(tmp_path, cell).read_text()
    assert ".subckt ring_schematic a b vdd vss" in text
    assert ".ends ring_schematic" in text
    assert ".subckt ring " not in text


def test_osc_schematic_ring_missing_or_garbled(tmp_path):
    with pytest.raises(MeasureError):
        osc.schematic_ring(tmp_path, tmp_path / "none.spice")
    cell = tmp_path / "ring.spice"
    cell.write_text("* Ring\n.subckt rings a b\n.ends rings\n")
    with pytest.raises(MeasureError):
        osc.schematic_ring(tmp_path, cell)


def test_div_judge_steady_counts():
    clk, out = div_edges([(13, 12)])
    assert div.judge(clk, out, [(0.0, 13)], 0.0)[0] == 0
    assert div.judge(clk, out, [(0.0, 12)], 0.0)[0] > 0           # counted 13 where 12 was asked
    clk, out = div_edges([(26, 8)])
    assert div.judge(clk, out, [(0.0, 13)], 0.0)[0] > 0           # dividing by twice N


def test_div_judge_straddling_period():
    clk, out = div_edges([(12, 10), (13, 8)])
    change = out[10] + 5e-9                                        # inside the first period of 13
    errors, got = div.judge(clk, out, [(0.0, 0.0, 12), (change, change + 50e-12, 13)], 0.0)
    assert errors == 0 and got[12] == [12] * (10 - div.SETTLE_RST) and got[13] == [13] * 7
    clk, out = div_edges([(12, 10), (14, 1), (13, 8)])             # neither old nor new
    errors, _ = div.judge(clk, out, [(0.0, 12), (out[10] + 5e-9, 13)], 0.0)
    assert errors == 1


def test_div_judge_late_load_only_within_guard():
    clk, out = div_edges([(12, 11), (13, 8)])                      # one more old period
    near = out[11] - 0.5e-9                                        # pins change 0.5 ns before out rises
    assert div.judge(clk, out, [(0.0, 12), (near, 13)], 0.0)[0] == 0
    far = out[9] + 5e-9                                            # mid-period: the next one must be new
    assert div.judge(clk, out, [(0.0, 12), (far, 13)], 0.0)[0] == 1


def test_div_judge_swapped_order_and_too_few_periods():
    clk, out = div_edges([(13, 10), (12, 8)])
    assert div.judge(clk, out, [(0.0, 12), (out[10] + 5e-9, 13)], 0.0)[0] >= 14
    clk, out = div_edges([(12, 10), (13, 8)])
    assert div.judge(clk, out, [(0.0, 13), (out[10] + 5e-9, 12)], 0.0)[0] >= 14
    clk, out = div_edges([(12, div.SETTLE_RST + div.JUDGE_MIN - 1)])
    assert div.judge(clk, out, [(0.0, 12)], 0.0)[0] == 1


def code_pins(t, timeline, vdd=1.8, skew=0.0):
    """n0..n4 for timeline = [(t_change, N)]; bit k lags by k * skew."""
    pins = []
    for k in range(5):
        level = np.zeros_like(t)
        for t_c, n in timeline:
            level = np.where(t >= t_c + k * skew, vdd * ((n >> k) & 1), level)
        pins.append(level)
    return pins


def test_div_pin_changes_from_the_pins_own_edges():
    t = np.arange(0, 200e-9, 5e-12)
    loads = [(5e-9, 13), (65e-9, 10)]
    pins = code_pins(t, [(0.0, 13), (65.3e-9, 10)], skew=40e-12)
    changes = div.pin_changes(t, pins, loads, 1.8)
    assert changes[0][2] == 13 and changes[1][2] == 10
    assert changes[1][0] == pytest.approx(65.3e-9, abs=10e-12)     # 13 -> 10 changes n0, n1, n2
    assert changes[1][1] == pytest.approx(65.3e-9 + 2 * 40e-12, abs=10e-12)


def test_div_pin_changes_refuse_missing_or_wrong_code():
    t = np.arange(0, 200e-9, 5e-12)
    loads = [(5e-9, 13), (65e-9, 10)]
    with pytest.raises(MeasureError):
        div.pin_changes(t, code_pins(t, [(0.0, 13)]), loads, 1.8)             # the pins never change
    with pytest.raises(MeasureError):
        div.pin_changes(t, code_pins(t, [(0.0, 12), (65.3e-9, 10)]), loads, 1.8)   # 12 held, not 13


def test_div_forced_state_levels():
    ic = div.state_ic(("0110", "10", "101"), 1.8)
    level = dict(item.split("=") for item in ic.split()[1:])
    assert level["v(xdiv.j1)"] == "0.000" and level["v(xdiv.j2)"] == "1.800"
    assert level["v(xdiv.j3)"] == "1.800" and level["v(xdiv.J3m)"] == "0.000"   # J3 stores its complement
    assert level["v(xdiv.q1b)"] == "0.000" and level["v(xdiv.k4)"] == "1.800" and level["v(xdiv.sb)"] == "0.000"
    assert level["v(xdiv.s4)"] == "1.800" and level["v(xdiv.s2)"] == "0.000"                 # k4 from the sampled n4
