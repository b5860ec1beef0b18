"""Ring core bench measurement"""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import core  # noqa: E402
from measure import MeasureError, read_wrdata  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def ring(f, amplitude=0.6, t_stop=23e-9, dt=2e-12, chirp=0.0):
    t = np.arange(0, t_stop, dt)
    phase = 2 * np.pi * f * (t + 0.5 * chirp * t * t)
    return t, amplitude * np.sin(phase)


# known answers

def test_frequency_and_swing():
    t, diff = ring(1.05e9)
    f, swing = core.ring_frequency(t, diff, 3e-9)
    assert f == pytest.approx(1.05e9, rel=1e-3)
    assert swing == pytest.approx(1.2, rel=0.01)


def test_half_frequency_reads_half():
    t, diff = ring(0.55e9)
    f, _ = core.ring_frequency(t, diff, 3e-9)
    assert f == pytest.approx(0.55e9, rel=1e-3)


def test_inverted_output_gives_same_frequency():
    t, diff = ring(1.2e9)
    f, _ = core.ring_frequency(t, -diff, 3e-9)
    assert f == pytest.approx(1.2e9, rel=1e-3)


def test_edges_before_start_are_not_counted():
    t, diff = ring(1.0e9)
    diff = np.where(t < 3e-9, 0.6 * np.sin(2 * np.pi * 2e9 * t), diff)
    f, _ = core.ring_frequency(t, diff, 3.1e-9)
    assert f == pytest.approx(1.0e9, rel=1e-3)


# refusals

def test_drifting_ring_is_refused():
    t, diff = ring(1.0e9, chirp=1e6)
    with pytest.raises(MeasureError, match="not settled"):
        core.ring_frequency(t, diff, 3e-9)


def test_too_few_periods_is_refused():
    t, diff = ring(0.3e9, t_stop=10e-9)
    with pytest.raises(MeasureError, match="rising crossings"):
        core.ring_frequency(t, diff, 3e-9)


def test_flat_output_is_refused():
    t = np.arange(0, 23e-9, 2e-12)
    with pytest.raises(MeasureError):
        core.ring_frequency(t, np.full_like(t, 0.01), 3e-9)


def test_garbled_waveform_file_is_refused():
    with pytest.raises(MeasureError):
        read_wrdata(CASES / "wrdata_garbled.txt")


def test_missing_waveform_file_is_refused(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        read_wrdata(tmp_path / "core.txt")
