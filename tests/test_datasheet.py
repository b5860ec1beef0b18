"""Datasheet generator tests."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import datasheet  # noqa: E402
import results_table  # noqa: E402
import test_results_table  # noqa: E402

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parents[1]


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
    # Make a folder for each bench, as signoff run leaves them
    settings = results_table.tomllib.loads((ROOT / f"signoff/{config}.toml").read_text())
    for bench in settings["bench"]:
        (folder / bench["name"]).mkdir()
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


def sheet_copy(tmp_path):
    path = tmp_path / "datasheet.md"
    path.write_text(datasheet.SHEET.read_text())
    return path


def test_datasheet_from_a_signoff_folder(tmp_path):
    sheet = sheet_copy(tmp_path)
    datasheet.main(test_results_table.make_run(tmp_path / "run"), "a typed-in run for tests", sheet)
    text = sheet.read_text()
    print("rows, pending list and ICPSCALE table all written")
    assert "from `a typed-in run for tests` (pll SIGNOFF OPEN, ring SIGNOFF PASS)." in text
    assert "| 3.174 mV | tt | schematic | met |" in text
    assert "| 38 to 105 | 2 | 43 (ff) |" in text
    assert "| ci-time |" in text or "| (none) | |" in text


def test_datasheet_without_a_bench_or_markers_fails(tmp_path):
    print("a run without the pfdarb bench is refused")
    with pytest.raises(SystemExit, match="bench pfdarb"):
        datasheet.main(test_results_table.make_run(tmp_path / "run", ("pfdarb",)), "run", sheet_copy(tmp_path))
    print("a datasheet without the ICPSCALE markers is refused")
    sheet = sheet_copy(tmp_path)
    sheet.write_text(sheet.read_text().replace(datasheet.ICPSCALE[0], ""))
    with pytest.raises(SystemExit, match="no markers"):
        datasheet.main(test_results_table.make_run(tmp_path / "run2"), "run", sheet)
    print("a run without the ring's report.json is refused")
    root = test_results_table.make_run(tmp_path / "run3")
    (root / "ring" / "report.json").unlink()
    with pytest.raises(SystemExit, match="report.json: missing"):
        datasheet.main(root, "run", sheet_copy(tmp_path))
