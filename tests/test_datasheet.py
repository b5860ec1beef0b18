"""Datasheet generator tests."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import datasheet  # noqa: E402
import results_table  # noqa: E402

CASES = Path(__file__).parent / "cases"


def test_pending_table_lists_every_item():
    print("rows and parts of the pending list both appear, with their reasons")
    table = datasheet.pending_table(CASES / "pending_ok.txt")
    assert "| pll:spec:jitter | the figure is 13 ps at ss |" in table
    assert "| flow | the flow is not built |" in table


def test_pending_item_without_reason_fails():
    print("an item with no reason is refused")
    with pytest.raises(SystemExit, match="flow"):
        datasheet.pending_table(CASES / "pending_no_reason.txt")


def write_values(root, config, rows):
    folder = root / config / "spec"
    folder.mkdir(parents=True)
    lines = ["row,where,value,unit,netlist"] + [",".join(map(str, row)) for row in rows]
    (folder / "values.csv").write_text("\n".join(lines) + "\n")


def test_worst_figure_in_either_order(tmp_path):
    print("range_high keeps its least value and range_low its largest, whichever comes first")
    for order in (1, -1):
        root = tmp_path / f"run{order}"
        write_values(root, "pll", [("range_high", "ss temp=125", 820.5, "MHz", "schematic"),
                                   ("range_high", "tt temp=125", 887.9, "MHz", "schematic"),
                                   ("range_low", "ff temp=-40", 377.1, "MHz", "schematic"),
                                   ("range_low", "ss temp=125", 178.0, "MHz", "schematic")][::order])
        records = {r["row"]: r for r in results_table.row_records("pll", root)}
        assert records["range_high"]["worst"] == "820.5 MHz"
        assert records["range_high"]["where"] == "ss temp=125"
        assert records["range_high"]["source"] == "schematic, ring extracted"
        assert records["range_low"]["worst"] == "377.1 MHz"
        assert records["range_low"]["status"] == "met"


def test_missing_values_fail(tmp_path):
    print("a run folder without values.csv is refused")
    with pytest.raises(SystemExit, match="missing"):
        results_table.row_records("pll", tmp_path)
