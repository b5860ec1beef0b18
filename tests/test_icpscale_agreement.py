"""ICPSCALE steps of the driver, the benches and the documents"""
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))
import datasheet  # noqa: E402
import icpscale  # noqa: E402

CASES = ROOT / "tests" / "cases"
HEADER = ROOT / "sw" / "pll_driver.h"


def present():
    steps, top = datasheet.driver_steps()
    measured = datasheet.read_measured(icpscale.TABLE)
    sheet = datasheet.read_sheet_icpscale(datasheet.SHEET.read_text())
    return steps, top, measured, sheet


# ---- the tree

def test_driver_steps_read_from_its_source():
    print("pll_icpscale_for_band_sum's steps, largest first, and the highest sum of 15 bands at 7 N")
    steps, top = datasheet.driver_steps()
    assert steps == [(38, 2), (0, 0)] and top == 105


def test_driver_benches_and_datasheet_agree():
    steps, top, measured, sheet = present()
    print(f"driver {steps}, benches/icpscale.txt {measured}, datasheet {sheet}")
    assert datasheet.icpscale_disagreements(steps, top, measured, sheet) == []


def test_benches_design_table_is_the_driver_s():
    print("benches/icpscale.py gives the driver's code at every band sum")
    steps, top = datasheet.driver_steps()
    assert [icpscale.for_band_sum(s) for s in range(top + 1)] == [datasheet.code_for(steps, top, s)
                                                                  for s in range(top + 1)]


def test_blocks_guide_table_is_the_driver_s():
    print("the block guide's band-sum table under Process step lists the driver's steps")
    text = (ROOT / "doc" / "blocks.md").read_text()
    section = text[text.index("### Process step (ICPSCALE)"):text.index("## PFD")]
    rows = [tuple(map(int, row)) for row in re.findall(r"(?m)^\| (\d+) to (\d+) \| (\d+) \|", section)]
    assert rows == datasheet.icpscale_rows(*datasheet.driver_steps())


def test_generated_table_lists_each_measured_sum_once():
    steps, top, measured, _ = present()
    table = datasheet.icpscale_table(steps, top, measured)
    print(table)
    assert "| 0 to 37 | 0 |" in table and "| 38 to 105 | 2 |" in table
    assert all(table.count(f"{total} (") == 1 for total, _ in measured.values())


# ---- one source differs

def test_moved_driver_step_disagrees():
    print("a driver whose step of code 2 starts at 36 disagrees with the benches and the datasheet")
    steps, top = datasheet.driver_steps(CASES / "driver_icpscale_moved.c", HEADER)
    assert steps == [(36, 2), (0, 0)]
    _, _, measured, sheet = present()
    found = datasheet.icpscale_disagreements(steps, top, measured, sheet)
    print(found)
    assert any(line.startswith("datasheet:") for line in found)


def test_benches_table_with_another_code_disagrees():
    print("benches/icpscale.txt with code 2 for tt's sum of 30 disagrees")
    steps, top, _, sheet = present()
    measured = datasheet.read_measured(CASES / "icpscale_other_code.txt")
    found = datasheet.icpscale_disagreements(steps, top, measured, sheet)
    print(found)
    assert found == ["benches/icpscale.txt: tt typ typ has code 2 for band sum 30, the driver 0"]


def test_old_datasheet_table_disagrees():
    print("the datasheet's former steps (0, 2 and 6) disagree")
    steps, top, measured, _ = present()
    sheet = datasheet.read_sheet_icpscale((CASES / "datasheet_icpscale_old.md").read_text())
    assert sheet == [(0, 25, 0), (26, 35, 2), (36, 105, 6)]
    found = datasheet.icpscale_disagreements(steps, top, measured, sheet)
    print(found)
    assert len(found) == 1 and found[0].startswith("datasheet:")


# ---- a source cannot be read

@pytest.mark.parametrize("name", ["driver_icpscale_no_steps.c", "driver_icpscale_empty_steps.c", "no_such_driver.c"])
def test_driver_without_steps_fails(name):
    print(f"{name}: the parse finds no step")
    with pytest.raises(datasheet.DriverError):
        datasheet.driver_steps(CASES / name, HEADER)


@pytest.mark.parametrize("name", ["datasheet_icpscale_no_rows.md", "pending_ok.txt"])
def test_datasheet_without_rows_or_markers_fails(name):
    print(f"{name}: no ICPSCALE row to read")
    with pytest.raises(datasheet.DriverError):
        datasheet.read_sheet_icpscale((CASES / name).read_text())


@pytest.mark.parametrize("name", ["icpscale_garbled.txt", "no_such_table.txt"])
def test_garbled_or_missing_benches_table_fails(name):
    print(f"{name}: not a table of five columns")
    with pytest.raises(datasheet.DriverError):
        datasheet.read_measured(CASES / name)
