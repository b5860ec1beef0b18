"""Ring noise bench tests."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import ngrun  # noqa: E402
import ring_noise  # noqa: E402
from budget.loop import BudgetError  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = Path(__file__).parent / "cases"
PERIOD = 1.5e-9


def kicked_edges(shifts_s, drift=0.0, kicks_at=None):
    """Rising crossings of a ring whose timing jumps by shifts_s[k] at kick k, with a slow period drift."""
    kicks = len(shifts_s)
    kick_times = kicks_at if kicks_at is not None else (40 + np.arange(kicks) * 5.618 + 0.3) * PERIOD
    edges, offset = [], 0.0
    for j in range(int(kick_times[-1] / PERIOD) + 8):
        t = j * PERIOD + drift * j ** 2
        offset = sum(shift for shift, when in zip(shifts_s, kick_times) if when < t + offset)
        edges.append(t + offset)
    return np.array(edges), kick_times


def test_kick_shift_and_its_sign():
    print("a delay of 2 ps reads as a phase lag, an advance of 1 ps as a lead")
    delays = np.array([2e-12, -1e-12, 0.5e-12, 0.0, -3e-12])
    edges, times = kicked_edges(delays, drift=2e-17)
    shifts, residual = ring_noise.kick_shifts(edges, PERIOD, times)
    assert shifts == pytest.approx(-2 * math.pi * delays / PERIOD, abs=2e-5)
    assert residual < 1e-15


def test_kick_shift_needs_crossings_between_kicks():
    edges, times = kicked_edges(np.array([1e-12, 1e-12]), kicks_at=np.array([40.3, 41.3]) * PERIOD)
    with pytest.raises(MeasureError):
        ring_noise.kick_shifts(edges, PERIOD, times)


def test_kick_phase():
    edges = np.arange(10) * PERIOD
    phase = ring_noise.kick_phases(edges, np.array([3.25 * PERIOD, 5.75 * PERIOD]), PERIOD)
    assert phase == pytest.approx([math.pi / 2, 3 * math.pi / 2])
    with pytest.raises(MeasureError):
        ring_noise.kick_phases(edges + PERIOD, np.array([0.5 * PERIOD]), PERIOD)


def piecewise_cycle(vbk=0.4, peak=1.0, rates=(4e9, 2e9, 1.5e9, 3e9), cycles=3, points=4000):
    """o1p - o1n made of straight segments with known slew rates, the lower half a mirror of the upper."""
    spans = [vbk, peak - vbk, peak - vbk, vbk]
    durations = [b / mu for b, mu in zip(spans, rates)] * 2
    period = sum(durations)
    levels = [0, vbk, peak, vbk, 0, -vbk, -peak, -vbk, 0]
    corners = np.concatenate([[0], np.cumsum(durations)])
    t = np.linspace(-0.3 * period, cycles * period, points * cycles)
    vo = np.interp(np.mod(t, period), corners, levels)
    return t, vo, period


def test_segments_of_a_known_wave():
    t, vo, period = piecewise_cycle()
    pieces, amplitude = ring_noise.segments(t, vo, period, 0.4)
    assert amplitude == pytest.approx(1.0, abs=1e-3)
    spans = [b for _, b, _ in pieces]
    rates = [mu for _, _, mu in pieces]
    assert spans == pytest.approx([0.4, 0.6, 0.6, 0.4] * 2, abs=2e-3)
    assert rates == pytest.approx([4e9, 2e9, 1.5e9, 3e9] * 2, rel=0.01)

    # Check the segment phases run forward through the cycle
    assert np.all(np.diff([x for x, _, _ in pieces]) > 0)


def test_segments_refuse_vbk_outside_the_swing():
    t, vo, period = piecewise_cycle()
    with pytest.raises(MeasureError):
        ring_noise.segments(t, vo, period, 1.2)
    with pytest.raises(MeasureError):
        ring_noise.segments(t, np.zeros_like(t), period, 0.4)


def test_slopes_by_hand():
    point = {f"{dev}_{side}_{name}": 0.0 for dev in ("driver", "cross", "load", "diode") for side in "pn"
             for name in ("id", "gm", "gds", "vth")}
    point.update({"cross_p_gm": 2e-3, "cross_n_gm": 1e-3, "load_p_gds": 1e-4, "load_n_gds": 2e-4,
                  "diode_p_gm": 3e-4, "diode_n_gm": 1e-4, "cross_p_gds": 5e-5, "cross_n_gds": 5e-5})
    expected = ((3e-3) - (3e-4 + 4e-4 + 1e-4)) / (2 * 1e-3)
    assert ring_noise.slopes([point], 1e-3) == pytest.approx([expected])


@pytest.mark.parametrize("jitters", [{10: 3.4, 16: 3.0}, {16: 3.0, 10: 3.4}])
def test_worst_jitter_in_both_orders(jitters):
    assert ring_noise.worst(jitters) == (10, 3.4)


def test_worst_of_nothing_raises():
    with pytest.raises(BudgetError):
        ring_noise.worst({})


def test_pump_noise_splits_the_bias_share():
    frequency, own, bias = ring_noise.pump_noise(CASES / "ring_noise_pump_ok.txt")
    assert frequency == pytest.approx([1e3, 1e6])
    assert bias == pytest.approx([1e-24, 1e-24], rel=1e-6)
    assert own == pytest.approx([9e-24, 4e-24], rel=1e-6)


@pytest.mark.parametrize("name", ["ring_noise_pump_bad_sum.txt", "ring_noise_pump_no_bias.txt",
                                  "ring_noise_pump_garbled.txt", "ring_noise_pump_missing.txt"])
def test_bad_pump_noise_files_raise(name):
    with pytest.raises(MeasureError):
        ring_noise.pump_noise(CASES / name)


def test_cycle_refuses_a_ring_that_does_not_run(tmp_path):
    path = tmp_path / "wave.txt"
    rows = [" time v(o1p) v(o1n) v(o2p) v(o2n)"] + [f" {k * 1e-11:.3e} 1.0 1.0 1.0 1.0" for k in range(100)]
    path.write_text("\n".join(rows) + "\n")
    with pytest.raises(MeasureError):
        ring_noise.cycle(path, 1.8)


def test_point_figures_need_every_measure():
    log = "p0_driver_p_id = 1e-3\n"
    with pytest.raises(ngrun.SimulationError):
        ring_noise.point_figures(log, 1)


def synthetic_ring(sc=0.1, ss=-0.8, vcm=1.1, vdd=1.8, vbk=0.4, white=1e-23, cap=200e-15):
    """A ring dict as ring_measurements() builds it, from a piecewise wave and chosen device figures."""
    t, vo, period = piecewise_cycle(vbk=vbk, peak=1.0)
    t0 = 2 * period
    data = {"time": t, "v(o1p)": vcm + vo / 2, "v(o1n)": vcm - vo / 2}
    phases = 2 * math.pi * np.arange(16) / 16
    idon, load = 1e-3, 2e-4
    points = []
    for x in phases:
        level = np.interp(t0 + x / (2 * math.pi) * period, t, vo)
        slope = sc if abs(level) < vbk else ss
        point = {f"{dev}_{side}_{name}": 0.0 for dev in ("driver", "cross", "load", "diode") for side in "pn"
                 for name in ("id", "gm", "gds", "vth")}
        point.update({"driver_p_id": idon, "cross_p_vth": -(vdd - vcm - vbk / 2), "load_p_gds": load,
                      "load_n_gds": load, "cross_p_gm": slope * idon + load, "cross_n_gm": slope * idon + load,
                      "cap": cap})
        points.append(point)
    frequency = np.logspace(3, 9, 61)
    spectra = [np.full_like(frequency, white) for _ in phases]
    return {"period": period, "t0": t0, "data": data, "phases": phases, "points": points, "spectra": spectra,
            "frequency": frequency}, period


def test_correlation_model_of_a_known_ring():
    ring, period = synthetic_ring()
    model = ring_noise.correlation_model(ring, 1.8, print)
    assert model["vcm"] == pytest.approx(1.1, abs=1e-3)
    assert model["vbk"] == pytest.approx(0.4, abs=1e-6)
    assert model["a"] == pytest.approx(1.0, abs=2e-3)
    assert model["sc"] == pytest.approx(0.1, rel=1e-6)
    assert model["ss"] == pytest.approx(-0.8, rel=1e-6)
    assert model["theta"] == pytest.approx(-(-0.8 * (0.3 - 0.4) + 1 + 0.04) / (0.04 - 1 - 0.8 * 0.6), abs=0.01)

    # Check sigma-epsilon: both nodes' white noise over C^2, eight segments, a quarter period
    sigma2 = 2 * 1e-23 / 200e-15 ** 2
    rates = [4e9, 2e9, 1.5e9, 3e9]
    spans = [0.4, 0.6, 0.6, 0.4]
    expected = math.sqrt(2 * sum(b * sigma2 / mu ** 3 for b, mu in zip(spans, rates)) / 4)
    assert model["sigma_eps"] == pytest.approx(expected, rel=0.02)


def test_correlation_model_refuses_theta_over_one():
    ring, _ = synthetic_ring(sc=3.0)
    model = ring_noise.correlation_model(ring, 1.8, print)
    assert model["theta"] is None and model["refused"]
    assert "sigma_eps" not in model


def test_isf_estimate_of_a_sine_isf():
    ring, period = synthetic_ring()
    phase = np.mod(np.arange(32) * 0.618 * 2 * math.pi, 2 * math.pi)
    amplitude = 3e12   # rad/C
    ring["kick_phase"] = phase
    ring["shifts"] = amplitude * np.sin(phase) * ring_noise.KICK_CHARGE
    pn, g_rms, g_dc = ring_noise.isf_estimate(ring, print)
    w = 2 * math.pi * 1e6
    expected = 10 * math.log10(4 * amplitude ** 2 / 2 * 1e-23 / (2 * w ** 2))
    assert g_rms == pytest.approx(amplitude / math.sqrt(2), rel=0.02)
    assert abs(g_dc) < 0.02 * amplitude
    assert pn(np.array([1e6]))[0] == pytest.approx(expected, abs=0.2)


def test_ring_devices_takes_fingers_in_either_order():
    print("stage 1's fingers are found whichever way round drain and source are listed")
    found = ring_noise.ring_devices((CASES / "ring_fingers.spice").read_text())
    names = {tag: [name.split(".")[2] for name in devices] for tag, devices in found.items()}
    assert names == {"driver_p": ["x0", "x1"], "cross_p": ["x2", "x3"], "cross_n": ["x4"], "load_p": ["x5"],
                     "load_n": ["x6"], "diode_p": ["x7"], "diode_n": ["x8"]}
    assert found["driver_p"][0] == "m.xring.x0.msky130_fd_pr__nfet_01v8"
    assert ring_noise.device_expression(found["cross_p"], "gm") == \
        "@m.xring.x2.msky130_fd_pr__pfet_01v8_lvt[gm] + @m.xring.x3.msky130_fd_pr__pfet_01v8_lvt[gm]"
    assert ring_noise.device_expression(found["cross_p"], "vth").endswith(") / 2")


def test_ring_devices_reads_the_schematic():
    print("the ring's own schematic gives one device a tag")
    found = ring_noise.ring_devices((Path(__file__).resolve().parents[1] / "cells" / "ring.spice").read_text())
    assert found["driver_p"] == ["m.xring.xmn1b.msky130_fd_pr__nfet_01v8"]
    assert found["cross_p"] == ["m.xring.xmx1a.msky130_fd_pr__pfet_01v8"]
    assert found["load_n"] == ["m.xring.xml1b.msky130_fd_pr__pfet_01v8_lvt"]
    assert found["diode_n"] == ["m.xring.xmd1b.msky130_fd_pr__pfet_01v8"]


def test_ring_devices_tells_tags_by_pins_not_model():
    print("a cross pair of low Vt and a diode of standard Vt are told apart by their pins alone")
    text = (CASES / "ring_fingers.spice").read_text()
    swapped = text.replace("pfet_01v8_lvt", "pfet_01v8_hvt")
    found = ring_noise.ring_devices(swapped)
    assert found["cross_p"][0] == "m.xring.x2.msky130_fd_pr__pfet_01v8_hvt"
    assert [len(devices) for devices in found.values()] == [2, 2, 1, 1, 1, 1, 1]
    with pytest.raises(MeasureError, match="cross_p"):
        ring_noise.ring_devices(text.replace("pfet_01v8_lvt", "pfet_03v3_nvt"))


def test_ring_devices_missing_device_fails():
    print("a ring without its triode load on o1n, or with no ring at all, is refused")
    with pytest.raises(MeasureError, match="load_n"):
        ring_noise.ring_devices((CASES / "ring_no_load_n.spice").read_text())
    with pytest.raises(MeasureError, match="no subcircuit ring"):
        ring_noise.ring_devices("* empty\n.subckt bias a b\n.ends\n")


# ---- the noise point: the highest vctl of N = 10 to 16

def lock_loops(vctls):
    return [{"n": n, "band": 20 - n, "vctl": v, "c2": 2e-12} for n, v in vctls.items()]


@pytest.mark.parametrize("vctls", [{10: 0.50, 11: 0.66, 12: 0.58}, {12: 0.58, 11: 0.66, 10: 0.50}])
def test_noise_points_take_the_highest_and_lowest_vctl(vctls):
    high, low = ring_noise.noise_points(lock_loops(vctls))
    assert (high["n"], low["n"]) == (11, 10)


@pytest.mark.parametrize("bad", [None, float("nan"), "0.6"])
def test_noise_points_refuse_a_garbled_lock_point(bad):
    loops = lock_loops({10: 0.5, 11: 0.6})
    loops[1]["vctl"] = bad
    with pytest.raises(ring_noise.BudgetError):
        ring_noise.noise_points(loops)


def test_noise_points_refuse_nothing_and_a_twice_listed_n():
    with pytest.raises(ring_noise.BudgetError):
        ring_noise.noise_points([])
    with pytest.raises(ring_noise.BudgetError):
        ring_noise.noise_points(lock_loops({10: 0.5}) + lock_loops({10: 0.6}))


def test_theta_table_interpolates_between_the_measured_ends():
    loops = lock_loops({10: 0.50, 11: 0.70, 12: 0.55, 13: 0.65})
    table = ring_noise.theta_table(loops, {11: 0.9, 10: 0.7})
    assert table[11] == (0.9, "measured") and table[10] == (0.7, "measured")
    assert table[12][0] == pytest.approx(0.75) and table[12][1] == "interpolated"
    assert table[13][0] == pytest.approx(0.85)


def test_theta_table_needs_both_ends_and_passes_a_refusal_on():
    loops = lock_loops({10: 0.50, 11: 0.70, 12: 0.60})
    with pytest.raises(ring_noise.BudgetError):
        ring_noise.theta_table(loops, {11: 0.9})
    table = ring_noise.theta_table(loops, {11: None, 10: 0.7})
    assert table[11] == (None, "measured") and table[12] == (None, "interpolated")


def fake_noise(monkeypatch, theta_high, theta_low):
    monkeypatch.setattr(ring_noise, "figures", lambda env, folder, band, vctl, loops, say: {
        "jitter_ps": 4.0, "theta": theta_high, "band": band, "vctl": vctl})
    monkeypatch.setattr(ring_noise, "theta_point", lambda env, folder, loop, say: theta_low)


def test_worst_point_figures_name_the_point(monkeypatch, tmp_path):
    fake_noise(monkeypatch, 0.83, 0.70)
    said = []
    result = ring_noise.worst_point_figures({}, tmp_path, lock_loops({14: 0.661, 15: 0.502, 13: 0.58}), said.append)
    assert (result["noise_n"], result["noise_band"], result["noise_vctl_v"]) == (14, 6, 0.661)
    assert result["vctl"] == 0.661 and result["theta_n15"] == 0.70
    assert result["theta_est_n13"] == pytest.approx(0.70 + 0.13 * (0.58 - 0.502) / (0.661 - 0.502))
    assert "theta_n13" not in result
    assert any(line.startswith("noise point: N = 14") for line in said)
    assert sum(line.startswith("theta at N = ") for line in said) == 3


@pytest.mark.parametrize("theta_high, theta_low", [(0.70, 0.83), (0.83, None)])
def test_worst_point_figures_refuse_a_lower_point_that_is_worse(monkeypatch, tmp_path, theta_high, theta_low):
    fake_noise(monkeypatch, theta_high, theta_low)
    with pytest.raises(ring_noise.BudgetError, match="not the worst"):
        ring_noise.worst_point_figures({}, tmp_path, lock_loops({14: 0.661, 15: 0.502}), print)


def test_worst_point_figures_keep_a_refused_highest_point(monkeypatch, tmp_path):
    fake_noise(monkeypatch, None, 0.9)
    result = ring_noise.worst_point_figures({}, tmp_path, lock_loops({14: 0.661, 15: 0.502}), print)
    assert "theta_n14" not in result and result["theta_n15"] == 0.9
