"""Reset test of the control logic."""
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import logic_reset  # noqa: E402
from logic_reset import ResetTestError, parse  # noqa: E402

BUG = ROOT / "tests" / "cases" / "reset_bug_icp_scale.patch"
GOOD_REPORT = """reset_tb: reset asserted
reset_tb: in reset: 0 unknown code and status bits (band 0111)
reset_tb: reset released
reset_tb: after reset: 0 unknown code and status bits (band 0111)
unknown_outputs = 0
reset_tb: done
"""


def copy_with_bug(tmp_path):
    """rtl/ copied and patched with the deliberate test bug."""
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "rtl", copy / "rtl")
    done = subprocess.run(["patch", "-p1", "-i", str(BUG)], cwd=copy, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return copy / "rtl"


def test_logic_has_no_unknown_output(tmp_path):
    assert logic_reset.run(tmp_path) == 0


def test_unreset_register_counts_its_bits(tmp_path):
    # icp_scale (4 bits) and its read-back at address 6 (4 bits), in reset and after it
    assert logic_reset.run(tmp_path / "run", rtl_dir=copy_with_bug(tmp_path)) == 16


def test_compile_error_fails(tmp_path):
    rtl = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", rtl)
    (rtl / "pll_seq.sv").write_text((rtl / "pll_seq.sv").read_text().replace("endmodule", ""))
    with pytest.raises(ResetTestError):
        logic_reset.run(tmp_path / "run", rtl_dir=rtl)


def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(shutil, "which", lambda name: None)
    with pytest.raises(ResetTestError):
        logic_reset.run(tmp_path)


def test_missing_source_fails(tmp_path):
    rtl = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", rtl)
    (rtl / "pll_trim.sv").unlink()
    with pytest.raises(ResetTestError):
        logic_reset.run(tmp_path / "run", rtl_dir=rtl)


def test_good_report_parses():
    assert parse(GOOD_REPORT) == 0
    assert parse(GOOD_REPORT.replace("unknown_outputs = 0", "unknown_outputs = 12")) == 12


@pytest.mark.parametrize("report", [
    "",
    GOOD_REPORT.replace("unknown_outputs = 0\n", ""),
    GOOD_REPORT.replace("unknown_outputs = 0", "unknown_outputs = x"),
    GOOD_REPORT.replace("unknown_outputs = 0", "unknown_outputs = 0\nunknown_outputs = 0"),
    GOOD_REPORT.replace("reset_tb: done\n", ""),
    GOOD_REPORT.replace("reset_tb: after reset: 0 unknown", "reset_tb: after reset: none"),
    GOOD_REPORT[: len(GOOD_REPORT) // 2],
])
def test_garbled_or_missing_report_fails(report):
    with pytest.raises(ResetTestError):
        parse(report)
