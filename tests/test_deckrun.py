"""Tests of the plain-deck runner (benches/deckrun.py)."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import deckrun  # noqa: E402
import ngrun  # noqa: E402

DECK = """* divider deck
Vdd vdd 0 {vdd}
R1 vdd mid 3k
xr mid 0 half
.control
op
let a = v(mid)
let b = -i(vdd) * 1e3
echo "mid_v = $&a"
echo "supply_ma = $&b"
.endc
.end
"""
NETLIST = ".subckt half a b\nR1 a b 1k\n.ends half\n"


def env(tmp_path):
    (tmp_path / "header.spice").write_text("* tt\n.param vdd=1.8\n.temp 27\n")
    (tmp_path / "cells.spice").write_text(NETLIST)
    run = tmp_path / "run"
    run.mkdir(exist_ok=True)
    return {"SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
            "SIGNOFF_DIR": str(run)}


def test_figures_of_a_known_deck(tmp_path):
    deck = tmp_path / "divider.sp"
    deck.write_text(DECK)
    found = deckrun.run_deck(deck, env(tmp_path))
    assert float(found["mid_v"][0]) == pytest.approx(0.45, rel=1e-6)
    assert float(found["supply_ma"][0]) == pytest.approx(0.45, rel=1e-6)
    assert list(found) == ["mid_v", "supply_ma"]


def test_a_deck_without_title_or_figures_fails(tmp_path):
    deck = tmp_path / "bad.sp"
    deck.write_text(DECK.replace("* divider deck\n", ""))
    with pytest.raises(ngrun.SimulationError, match="title"):
        deckrun.run_deck(deck, env(tmp_path))
    deck.write_text(DECK.replace('echo "mid_v = $&a"\necho "supply_ma = $&b"\n', ""))
    with pytest.raises(ngrun.SimulationError, match="no figure"):
        deckrun.run_deck(deck, env(tmp_path))


def test_an_error_line_voids_the_run(tmp_path):
    deck = tmp_path / "err.sp"
    deck.write_text(DECK.replace('echo "mid_v', 'echo "Error: no balance point"\necho "mid_v'))
    with pytest.raises(ngrun.SimulationError):
        deckrun.run_deck(deck, env(tmp_path))
