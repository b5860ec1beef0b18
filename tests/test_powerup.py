"""Power-up bench measurements"""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import powerup  # noqa: E402
from measure import MeasureError  # noqa: E402

PERIOD = powerup.PERIOD
VDD = 1.8


def reference_falls(count, first=20e-9):
    return first + PERIOD * np.arange(count)


# sequencer timing

def test_timing_from_the_package():
    timing = powerup.sequencer_timing()
    first, read = powerup.schedule(timing)
    assert first == 5 + timing["BIAS_CYCLES"] + timing["SETTLE_CYCLES"] + timing["SEARCH_WINDOW"]
    assert first < read < first + timing["SETTLE_CYCLES"] + timing["SEARCH_WINDOW"]


def test_timing_missing_constant_fails(tmp_path):
    package = tmp_path / "pll_pkg.sv"
    package.write_text("localparam int BIAS_CYCLES = 200;\nlocalparam int SETTLE_CYCLES = 16;\n")
    with pytest.raises(MeasureError):
        powerup.sequencer_timing(package)


def test_rising_edges_follow_the_release(monkeypatch):
    assert powerup.rising_edge(1) == pytest.approx(powerup.T_FIRST)
    assert powerup.rising_edge(270, 10e-6) == pytest.approx(10.01e-6 + 269 * PERIOD)
    monkeypatch.setenv("POWERUP_RELEASE_US", "10")
    assert powerup.release_time() == pytest.approx(10e-6)
    for text in ("ten", "0.01", "9.99"):
        monkeypatch.setenv("POWERUP_RELEASE_US", text)
        with pytest.raises(MeasureError):
            powerup.release_time()


# band pins

def test_first_search_change_known_times():
    t = np.linspace(0, 6e-6, 6001)
    band = np.where(t < 4.1e-6, 4, np.where(t < 5.07e-6, 8, 12))
    start, change = powerup.first_search_change(t, band, 8, 5e-9)
    assert start == pytest.approx(4.1e-6, abs=1.1e-9)
    assert change == pytest.approx(5.07e-6, abs=1.1e-9)


def test_first_search_change_skips_passing_codes():
    # Bits that cross at different times on a low supply: 4 -> 0 -> 8, a 1 ns dip to 0, then 8 -> 0 -> 12
    t = np.arange(0, 6e-6, 0.5e-9)
    band = np.full(len(t), 4)
    band[t >= 4.13e-6] = 0
    band[t >= 4.26e-6] = 8
    band[(t >= 4.5e-6) & (t < 4.501e-6)] = 0
    band[t >= 5.06e-6] = 0
    band[t >= 5.065e-6] = 12
    start, change = powerup.first_search_change(t, band, 8, 5e-9)
    assert start == pytest.approx(4.26e-6, abs=1e-9)
    assert change == pytest.approx(5.06e-6, abs=1e-9)


def test_first_search_change_without_search_fails():
    t = np.linspace(0, 6e-6, 601)
    with pytest.raises(MeasureError):
        powerup.first_search_change(t, np.full(len(t), 4), 8, 0.0)
    with pytest.raises(MeasureError):
        powerup.first_search_change(t, np.where(t < 1e-6, 4, 8), 8, 0.0)


def test_code_series_follows_a_ramping_supply():
    t = np.linspace(0, 1e-6, 5)
    supply = np.array([0.4, 0.8, 1.2, 1.6, 1.8])
    data = {"time": t, "v(b0)": 0.9 * supply, "v(b1)": 0.1 * supply, "v(b2)": 0.6 * supply, "v(b3)": 0 * supply}
    assert list(powerup.code_series(data, "b", 4, supply / 2)) == [5] * 5


def test_code_series_missing_bit_fails():
    data = {"time": np.arange(3.0), "v(b0)": np.zeros(3)}
    with pytest.raises(MeasureError):
        powerup.code_series(data, "b", 4, 0.9)


# count window

def test_count_window_ends_three_falls_before_the_change():
    falls = reference_falls(300)
    change = falls[253] + 0.3e-9
    start, end = powerup.count_window(falls, change, PERIOD, 32)
    assert end == pytest.approx(falls[250])
    assert start == pytest.approx(falls[218])


def test_count_window_without_a_near_fall_fails():
    falls = reference_falls(300)
    with pytest.raises(MeasureError):
        powerup.count_window(falls, falls[253] + 0.6 * PERIOD, PERIOD, 32)
    with pytest.raises(MeasureError):
        powerup.count_window(falls, falls[20] + 1e-10, PERIOD, 32)
    with pytest.raises(MeasureError):
        powerup.count_window(falls[::-1], falls[253] + 1e-10, PERIOD, 32)


def test_count_window_with_a_missing_fall_fails():
    falls = np.delete(reference_falls(300), 230)
    with pytest.raises(MeasureError):
        powerup.count_window(falls, falls[252] + 1e-10, PERIOD, 32)


# counts

def test_edges_in_counts_half_open():
    edges = np.array([1.0, 2.0, 3.0, 4.0])
    assert powerup.edges_in(edges, 1.0, 3.0) == 2
    assert powerup.edges_in(edges, 0.5, 4.0) == 4


def test_ring_count_known_frequency():
    f_ring = 611.3e6
    edges = 3.7e-9 + np.arange(4000) / f_ring
    start, end = 100e-9, 100e-9 + 32 * PERIOD
    f, count = powerup.ring_count(edges, start, end, 13)
    assert f == pytest.approx(f_ring, rel=1e-9)
    assert count == pytest.approx(f_ring / 13 / 50e6 * 32, rel=1e-9)


def test_ring_count_too_few_edges_fails():
    edges = np.array([1e-7, 2e-7, 3e-7])
    with pytest.raises(MeasureError):
        powerup.ring_count(edges, 0.0, 1e-6, 13)
    with pytest.raises(MeasureError):
        powerup.ring_count(np.arange(100) * 1e-9, 5e-8, 5e-8, 13)


# register read

def test_register_at_reads_bits():
    t = np.array([0.0, 1e-6, 2e-6])
    value = 0b10110101
    data = {"time": t}
    for k in range(8):
        data[f"v(st{k})"] = np.array([0.0, VDD * ((value >> k) & 1), 0.0])
    assert powerup.register_at(data, "st", 8, 1e-6, VDD / 2) == value
    assert powerup.register_at(data, "st", 8, 0.0, VDD / 2) == 0


def test_register_at_missing_bit_fails():
    data = {"time": np.array([0.0, 1.0]), "v(st0)": np.zeros(2)}
    with pytest.raises(MeasureError):
        powerup.register_at(data, "st", 8, 0.5, VDD / 2)


# whole measurement on a synthetic run

def synthetic_run(f_ring=650e6, count=32, vctl_offset=3e-3, points_per_ns=20, band_change_fall=253):
    """Waveforms of a power-up run around the first count, with known answers."""
    t_end = powerup.rising_edge(275)
    t = np.arange(4.2e-6, t_end, 1 / (points_per_ns * 1e9))
    ref = np.where(((t - powerup.T_FIRST) % PERIOD) < PERIOD / 2, VDD, 0.0)
    phase = 2 * np.pi * f_ring * t
    falls = powerup.T_FIRST + PERIOD / 2 + PERIOD * np.arange(300)
    change = falls[band_change_fall - 1] + 0.2e-9
    band = np.where(t < 4.3e-6, 4, np.where(t < change, 8, 12))
    fb = np.where(((t * f_ring / 13) % 1) < 0.5, VDD, 0.0)
    data = {"time": t, "v(vdd)": np.full(len(t), VDD), "v(ref)": ref, "v(fb)": fb,
            "v(xpll.o1p)": 1.3 + 0.2 * np.sin(phase), "v(xpll.o1n)": 1.3 - 0.2 * np.sin(phase),
            "v(xpll.vmid)": np.full(len(t), 0.55), "v(xpll.vctl)": np.full(len(t), 0.55 + vctl_offset),
            "v(xpll.xlpf.nz)": np.full(len(t), 0.56), "v(xpll.iu)": np.full(len(t), 0.7), "v(pre)": np.full(len(t), VDD)}
    for k in range(4):
        data[f"v(b{k})"] = VDD * ((band >> k) & 1)
    for k in range(8):
        data[f"v(st{k})"] = np.full(len(t), VDD * ((count >> k) & 1))
    return data


def test_figures_known_run():
    timing = {"BIAS_CYCLES": 200, "SETTLE_CYCLES": 16, "SEARCH_WINDOW": 32}
    found = powerup.figures(synthetic_run(), VDD, 13, timing)
    assert found["first_count"] == 32
    assert found["ring_mhz"] == pytest.approx(650.0, rel=1e-4)
    assert found["count_ring"] == pytest.approx(32.0, rel=1e-4)
    assert found["vctl_minus_vmid_mv"] == pytest.approx(3.0, abs=1e-6)
    assert found["c1_minus_vmid_mv"] == pytest.approx(10.0, abs=1e-6)
    assert found["fb_window_count"] in (31, 32, 33)
    assert found["ring_edges"] in (415, 416, 417)
    assert found["pre_held"] == 1


def test_figures_count_against_a_slow_ring():
    timing = {"BIAS_CYCLES": 200, "SETTLE_CYCLES": 16, "SEARCH_WINDOW": 32}
    found = powerup.figures(synthetic_run(f_ring=300e6, count=32), VDD, 13, timing)
    assert found["count_error"] == pytest.approx(32 - 300 / 650 * 32, rel=1e-3)


def test_figures_read_outside_the_second_trial_fails():
    timing = {"BIAS_CYCLES": 200, "SETTLE_CYCLES": 16, "SEARCH_WINDOW": 32}
    for fall in (222, 271):
        with pytest.raises(MeasureError):
            powerup.figures(synthetic_run(band_change_fall=fall), VDD, 13, timing)


def test_figures_garbled_waveforms_fail():
    timing = {"BIAS_CYCLES": 200, "SETTLE_CYCLES": 16, "SEARCH_WINDOW": 32}
    data = synthetic_run()
    del data["v(b3)"]
    with pytest.raises(MeasureError):
        powerup.figures(data, VDD, 13, timing)
    data = synthetic_run()
    data["time"] = data["time"][::-1].copy()
    with pytest.raises(MeasureError):
        powerup.figures(data, VDD, 13, timing)


def test_figures_dead_ring_has_no_ring_count():
    timing = {"BIAS_CYCLES": 200, "SETTLE_CYCLES": 16, "SEARCH_WINDOW": 32}
    data = synthetic_run()
    data["v(xpll.o1p)"] = data["v(xpll.o1n)"].copy()
    found = powerup.figures(data, VDD, 13, timing)
    assert found["ring_edges"] == 0
    assert np.isnan(found["count_ring"]) and np.isnan(found["count_error"])
    assert found["first_count"] == 32


# deck control

def test_progress_script_marks_and_ends_on_resume():
    script = powerup.progress_script(1.1e-6).splitlines()
    assert script[0] == "stop when time > 2.5e-07"
    assert script[1] == "run"
    assert sum(line.startswith("stop when") for line in script) == 4
    assert script[-1] == "resume"


def test_report_names_a_missing_value(capsys):
    found = {"vctl_minus_vmid_mv": 3.0, "first_count": 32, "count_ring": float("nan"), "count_error": float("nan")}
    powerup.report(found)
    out = capsys.readouterr().out
    assert "count_ring: no value" in out
    assert "vctl_ok = 1" in out and "count_ok = 0" in out
