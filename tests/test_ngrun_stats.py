"""Tests of the simulator counts that the benches print (benches/ngrun.py)."""
import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import ngrun  # noqa: E402

# ngspice's counts are running sums since its start or its last reset
TWO_RUNS = """Transient timepoints = 1125
Accepted timepoints = 1100
Rejected timepoints = 25
Transient iterations = 2248
Transient timepoints = 1525
Accepted timepoints = 1490
Rejected timepoints = 35
Transient iterations = 3148
"""


@pytest.fixture(autouse=True)
def fresh_tally():
    for key in ngrun.TALLY:
        ngrun.TALLY[key] = 0


def test_counts_of_two_transients_add_up():
    counts = ngrun.stats(TWO_RUNS)
    assert counts == {"steps": 1490, "rejected": 35, "newton": 3148}
    assert ngrun.TALLY == counts


def test_accepted_and_rejected_are_not_swapped():
    counts = ngrun.stats(TWO_RUNS.replace("= 25\n", "= 5\n"))
    assert counts["rejected"] == 35
    assert counts["steps"] == 1490


def test_a_reset_starts_a_new_sum():
    assert ngrun.cumulative_total([10057, 1625]) == 11682
    assert ngrun.cumulative_total([3256, 6517, 9766]) == 9766
    assert ngrun.cumulative_total([]) == 0


def test_log_without_counts_gives_none():
    assert ngrun.stats("Note: Simulation executed from .control section\n") == {}


def test_partial_counts_fail():
    with pytest.raises(ngrun.SimulationError):
        ngrun.stats("Accepted timepoints = 10\nRejected timepoints = 1\n")


def test_tally_prints_figures(capsys):
    ngrun.stats(TWO_RUNS)
    ngrun.print_tally()
    out = capsys.readouterr().out
    assert "sim_steps = 1490" in out
    assert "sim_rejected = 35" in out
    assert "sim_newton = 3148" in out


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")
def test_counts_from_a_real_run(tmp_path, capsys):
    deck = f"""rc step
V1 a 0 pulse(0 1 0 1n 1n 5n 10n)
R1 a b 1k
C1 b 0 1p
.tran 0.1n 100n
.control
run
{ngrun.STATS}
.endc
.end
"""
    ngrun.run(deck, tmp_path, "rc")
    single = ngrun.TALLY["steps"]
    assert single > 1000
    ngrun.run(deck.replace("run\n", "run\n" + ngrun.STATS + "\ntran 0.1n 100n\n"), tmp_path, "rc_twice")
    assert ngrun.TALLY["steps"] - single == pytest.approx(2 * single, rel=0.02)
    assert ngrun.TALLY["newton"] >= ngrun.TALLY["steps"]
    assert "ngspice run rc:" in capsys.readouterr().out


PLAIN_INV = """.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends sky130_fd_sc_hd__inv_1
"""
EXTRACTED_INV = """.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 ad=0.17 pd=1.82 as=0.17 ps=1.82 w=0.65 l=0.15
C0 A Y 0.1f
.ends
"""
OWN = """.subckt pfd a b
Xi a vss vss vdd vdd b sky130_fd_sc_hd__inv_1
Cw a vss 2f
.ends pfd
"""


def test_kit_cells_from_the_plain_netlist_are_found():
    assert ngrun.plain_kit_cells(EXTRACTED_INV + OWN + PLAIN_INV) == []
    assert ngrun.plain_kit_cells(PLAIN_INV + OWN + EXTRACTED_INV) == ["sky130_fd_sc_hd__inv_1"]
    assert ngrun.plain_kit_cells(OWN.replace("Cw", "Rw")) == []


def test_signoff_env_refuses_a_plain_kit_cell(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(PLAIN_INV + OWN)
    for name in ["SIGNOFF_HEADER", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP"]:
        monkeypatch.setenv(name, "x")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    with pytest.raises(ngrun.SimulationError):
        ngrun.signoff_env()
    netlist.write_text(EXTRACTED_INV + OWN + PLAIN_INV)
    assert ngrun.signoff_env()["SIGNOFF_NETLIST"] == str(netlist)
    # A bench without the PFD or the arbiter may take the kit's plain cells.
    netlist.write_text(PLAIN_INV + OWN.replace("pfd", "cp"))
    assert ngrun.signoff_env()["SIGNOFF_NETLIST"] == str(netlist)
