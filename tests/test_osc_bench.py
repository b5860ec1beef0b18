"""Oscillator bench: the ring's start state and the divider's counted periods"""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import osc  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
ENV = {"SIGNOFF_VDD": "1.8", "SIGNOFF_CORNER": "tt", "SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "n.spice"}


def numbered_state():
    """A start state whose every node has its own value."""
    nodes = osc.OUTPUTS + osc.PLATES
    return {node: 0.5 + 0.01 * k for k, node in enumerate(nodes)}


def ic_values(line):
    assert line.startswith(".ic ")
    return dict(word[2:].split(")=") for word in line.split()[1:])


# --- start line

def test_start_line_kicks_without_a_state():
    print("kick the ring when no state is given")
    assert osc.start_line(1.8, 0) == ".ic v(o1p)=1.350 v(o1n)=1.080"


def test_start_line_sets_outputs_and_switched_off_plates():
    state = numbered_state()
    print("band 5 has bits 0 and 2 on: only the plates of bits 1 and 3 start from the state")
    values = ic_values(osc.start_line(1.8, 5, state))
    assert {node: float(v) for node, v in values.items() if not node.startswith("xring.")} == pytest.approx(
        {node: state[node] for node in osc.OUTPUTS})
    plates = {node[len("xring."):]: float(v) for node, v in values.items() if node.startswith("xring.")}
    assert sorted(plates) == sorted(f"{o}_{bit}" for o in osc.OUTPUTS for bit in (1, 3))
    assert plates["o2n_3"] == pytest.approx(state["o2n_3"]) and plates["o1p_1"] == pytest.approx(state["o1p_1"])
    print("band 0: all sixteen plates; band 15: none")
    assert len(ic_values(osc.start_line(1.8, 0, state))) == 4 + 16
    assert len(ic_values(osc.start_line(1.8, 15, state))) == 4


def test_start_line_refuses_an_incomplete_state():
    state = numbered_state()
    del state["o2p_2"]
    with pytest.raises(MeasureError):
        osc.start_line(1.8, 0, state)
    print("a missing plate fails even where its bit is on, because the state is garbled")
    with pytest.raises(MeasureError):
        osc.start_line(1.8, 15, state)


# --- deck

def test_deck_records_the_plates_and_starts_from_a_state(monkeypatch):
    monkeypatch.setenv("SIGNOFF_PROCESS", "tt")
    levels = [0.25, 0.35]
    spans, _ = osc.Plan(1.0).spans(2, levels, 3, 1.0)
    text = osc.deck(ENV, 2, levels, spans, 1e-11, "pair", False, record=True)
    save = next(line for line in text.splitlines() if line.startswith("save "))
    wrdata = next(line for line in text.splitlines() if line.startswith("wrdata "))
    for node in ["v(o2p)", "v(o2n)"] + [f"v(xring.{plate})" for plate in osc.PLATES]:
        assert node in save.split() and node in wrdata.split()
    assert ".ic v(o1p)=1.350 v(o1n)=1.080" in text
    print("a run from a state has no kick and no recorded plates")
    text = osc.deck(ENV, 2, levels, spans, 1e-11, "pair", False, state=numbered_state())
    assert ".ic v(o1p)=1.350" not in text and "v(xring.o1p_0)=" in text and "v(xring.o1p_1)=" not in text
    assert "xring.o1p_0" not in next(line for line in text.splitlines() if line.startswith("save "))


# --- state of a recorded run

def recorded(path, length=None):
    """The case's whole run as one step, or its first `length` seconds."""
    rows = Path(path).read_text().splitlines()
    t0, t1 = float(rows[1].split()[0]), float(rows[-1].split()[0])
    return osc.Segments(path, [(t0, t0 + length if length else t1)], 1.8)


def test_state_at_the_last_peak_of_a_recorded_run():
    print("band 0 at vctl = 0.25 V, tt, -40 C: the peak of o1p - o1n in the last whole period")
    seen = recorded(CASES / "osc_state_run.txt")
    state = seen.state(0)
    assert state["o1p"] == pytest.approx(1.7718, abs=1e-4)
    assert state["o1n"] == pytest.approx(0.2121, abs=1e-4)
    assert state["o2p"] == pytest.approx(0.6364, abs=1e-4) and state["o2n"] == pytest.approx(1.1836, abs=1e-4)
    print("each plate follows its output, the smallest (bit 0) furthest from it")
    assert state["o1n_0"] == pytest.approx(0.4487, abs=1e-4) and state["o1n_3"] == pytest.approx(0.2903, abs=1e-4)
    assert state["o2n_0"] == pytest.approx(1.2758, abs=1e-4) and state["o1p_3"] == pytest.approx(1.7688, abs=1e-4)
    _, _, edges = seen.ring(0)
    at = seen.t[(seen.t >= edges[-2]) & (seen.t <= edges[-1])]
    diff = dict(zip(seen.t, seen.d["v(o1p)"] - seen.d["v(o1n)"]))
    assert max(diff[t] for t in at) == pytest.approx(state["o1p"] - state["o1n"])


def test_state_refuses_a_run_without_its_plates(tmp_path):
    lines = (CASES / "osc_state_run.txt").read_text().splitlines()
    names = lines[0].split()
    keep = [k for k, name in enumerate(names) if "xring.o2n_1" not in name]
    (tmp_path / "run.txt").write_text("\n".join(" ".join(line.split()[k] for k in keep) for line in lines) + "\n")
    seen = recorded(tmp_path / "run.txt")
    with pytest.raises(MeasureError):
        seen.state(0)


def test_state_needs_a_whole_period():
    seen = recorded(CASES / "osc_state_run.txt", 0.3e-9)
    with pytest.raises(MeasureError):
        seen.state(0)


# --- divider periods

class Counted:
    def __init__(self, counts):
        self.counts = counts

    def divider_counts(self, k):
        return list(self.counts[k])


def test_divider_periods_drop_only_the_first_after_reset():
    print("the first step's first period starts from the reset state; later steps keep all")
    seen = Counted([[6, 10, 10], [10, 10], [10]])
    assert osc.divider_periods(seen, 3) == [[10, 10], [10, 10], [10]]
    assert osc.divider_periods(Counted([[6], [10]]), 2) == [[], [10]]


# --- clamp sweep

def test_clamp_deck_goes_straight_to_gmin_stepping(monkeypatch):
    monkeypatch.setenv("SIGNOFF_PROCESS", "tt")
    text = osc.clamp_deck(ENV)
    assert ".option noopiter" in text.splitlines()
    assert "dc Vctl 0.0900 0.5400 0.005" in text


def test_divider_run_reruns_a_short_first_step(monkeypatch):
    print("no whole period after the one from reset: the first step runs again, longer")
    asked = []

    def fake_run(env, folder, plan, band, levels, periods, name, divider, need, **ring):
        asked.append(periods)
        counts = [[10]] if len(asked) == 1 else [[4, 10, 10]]
        return Counted(counts + [[10]] * (len(levels) - 1)), ["rings"] * len(levels)

    monkeypatch.setattr(osc, "checked_run", fake_run)
    rings, periods, count = osc.divider_run({}, None, None, 0, [0.0, 0.3], "div00", None)
    assert asked == [[osc.DIV_PERIODS, osc.DIV_PERIODS_LATER], [osc.DIV_PERIODS_LONG, osc.DIV_PERIODS_LATER]]
    assert count == 2 and periods == [[10, 10], [10]]
    print("a first step that holds one: a single run")
    asked.clear()
    monkeypatch.setattr(osc, "checked_run", lambda *args, **ring: (asked.append(1) or Counted([[4, 10], [10]]), []))
    assert osc.divider_run({}, None, None, 0, [0.0, 0.3], "div00", None)[1:] == ([[10], [10]], 1)
