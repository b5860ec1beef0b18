"""Tests of the PFD pulse count (benches/measure.py pulse_counts, benches/pfd_pulses.py)."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402
import pfd_pulses  # noqa: E402
from measure import MeasureError  # noqa: E402

PERIOD = 20e-9
STEP = 5e-12


def pulses(t, starts, width):
    """A 0/1.8 V wave high for width after each start."""
    v = np.zeros_like(t)
    for s in starts:
        v[(t >= s) & (t < s + width)] = 1.8
    return v


def waves(skews, up_bursts=None, dn_bursts=None):
    """ref, fb, up and dn over one cycle a skew, after an aligned cycle that the count leaves out
    (it has no cycle before it); the bursts give a cycle (numbered from the first skew) more pulses."""
    skews = [0.0] + list(skews)
    up_bursts = {k + 1: v for k, v in (up_bursts or {}).items()}
    dn_bursts = {k + 1: v for k, v in (dn_bursts or {}).items()}
    t = np.arange(0, (len(skews) + 1) * PERIOD, STEP)
    ref_edges = [2e-9 + k * PERIOD for k in range(len(skews) + 1)]
    fb_edges = [e + s for e, s in zip(ref_edges, list(skews) + [0.0])]
    ref = pulses(t, ref_edges, PERIOD / 2)
    fb = pulses(t, fb_edges, PERIOD / 2)
    up_starts, dn_starts = [], []
    for k, (r, f) in enumerate(zip(ref_edges, fb_edges)):
        late = max(r, f)
        up_starts += [r + 0.1e-9 + j * 0.6e-9 for j in range(up_bursts.get(k, 1))]
        dn_starts += [f + 0.1e-9 + j * 0.6e-9 for j in range(dn_bursts.get(k, 1))]
        assert late < r + PERIOD / 2
    return t, ref, fb, pulses(t, up_starts, 0.3e-9), pulses(t, dn_starts, 0.3e-9)


def write(path, t, *vectors):
    names = ["time", "v(ref)", "v(fb)", "v(up)", "v(dn)"]
    rows = [" ".join(names)] + [" ".join(f"{x:.6e}" for x in row) for row in zip(t, *vectors)]
    path.write_text("\n".join(rows) + "\n")


def test_counts_each_cycle_with_its_skew():
    t, ref, fb, up, dn = waves([0.0, 1e-9, -1e-9], up_bursts={1: 3}, dn_bursts={2: 2})
    skew, nup, ndn = measure.pulse_counts(t, ref, fb, up, dn, 0.9)
    assert skew == pytest.approx([0.0, 1e-9, -1e-9], abs=10e-12)
    assert list(nup) == [1, 3, 1]
    assert list(ndn) == [1, 1, 2]


def test_fb_lag_and_lead_are_told_apart(tmp_path):
    t, ref, fb, up, dn = waves([0.0, 1e-9, -1e-9], up_bursts={1: 4})
    write(tmp_path / "a.txt", t, ref, fb, up, dn)
    assert pfd_pulses.counts(tmp_path / "a.txt", 1.8) == {"aligned": 1, "lag": 4, "lead": 1}
    t, ref, fb, up, dn = waves([0.0, 1e-9, -1e-9], dn_bursts={2: 4})
    write(tmp_path / "b.txt", t, ref, fb, up, dn)
    assert pfd_pulses.counts(tmp_path / "b.txt", 1.8) == {"aligned": 1, "lag": 1, "lead": 4}


def test_worst_cycle_counts_in_either_order():
    for bursts in ({0: 2, 1: 5}, {0: 5, 1: 2}):
        t, ref, fb, up, dn = waves([0.0, 0.01e-9, 1e-9, -1e-9], up_bursts=bursts)
        skew, nup, ndn = measure.pulse_counts(t, ref, fb, up, dn, 0.9)
        assert int(max(nup[np.abs(skew) < 50e-12])) == 5


def test_a_pulse_that_outlives_its_cycle_counts_twice():
    t, ref, fb, up, dn = waves([0.0, 1e-9, -1e-9])
    stuck = (t > 42e-9 + 0.1e-9) & (t < 62e-9 + 0.5e-9)
    dn = np.where(stuck, 1.8, dn)
    skew, nup, ndn = measure.pulse_counts(t, ref, fb, up, dn, 0.9)
    assert list(nup) == [1, 1, 1]
    assert list(ndn) == [1, 2, 1]  # the stuck pulse swallows the next cycle's own rise
    high = np.full_like(up, 1.8)
    skew, nup, ndn = measure.pulse_counts(t, ref, fb, high, dn, 0.9)
    assert list(nup) == [2, 2, 2]


def test_frequency_steps_are_left_out():
    t, ref, fb, up, dn = waves([0.0, 1e-9, -1e-9, 0.0])
    early = (t > 62e-9) & (t < 82e-9)
    fb = np.where(early, pulses(t, [63e-9, 71e-9, 79e-9], 4e-9), fb)
    up = np.where(early, pulses(t, [63.1e-9, 65e-9, 67e-9], 0.3e-9), up)
    skew, nup, ndn = measure.pulse_counts(t, ref, fb, up, dn, 0.9)
    # The cycle before the step has no steady end, and the one after it no steady start.
    assert skew == pytest.approx([0.0], abs=10e-12)
    assert list(nup) == [1]


def test_a_missing_pulse_or_skew_fails(tmp_path):
    t, ref, fb, up, dn = waves([0.0, 1e-9, -1e-9])
    write(tmp_path / "flat.txt", t, ref, fb, np.zeros_like(up), dn)
    with pytest.raises(MeasureError):
        pfd_pulses.counts(tmp_path / "flat.txt", 1.8)
    t, ref, fb, up, dn = waves([0.0, 0.5e-9, -1e-9])
    write(tmp_path / "nolag.txt", t, ref, fb, up, dn)
    with pytest.raises(MeasureError):
        pfd_pulses.counts(tmp_path / "nolag.txt", 1.8)


def test_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        pfd_pulses.counts(tmp_path / "none.txt", 1.8)
    (tmp_path / "bad.txt").write_text("time v(ref) v(fb) v(up) v(dn)\n0 0 0 x 0\n")
    with pytest.raises(MeasureError):
        pfd_pulses.counts(tmp_path / "bad.txt", 1.8)
    t, ref, fb, up, dn = waves([0.0, 1e-9, -1e-9])
    rows = ["time v(ref) v(fb) v(up)"] + [f"{a:.6e} {b} {c} {d}" for a, b, c, d in zip(t, ref, fb, up)]
    (tmp_path / "nodn.txt").write_text("\n".join(rows) + "\n")
    with pytest.raises(MeasureError):
        pfd_pulses.counts(tmp_path / "nodn.txt", 1.8)
