"""Loop model assertions"""
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
import logic  # noqa: E402
import loop_model  # noqa: E402

PARAMS = CASES / "model_tt.params"
BANDS = CASES / "model_tt.bands"
COLD = dict(n=13, cfg_mode=3, tstop=15e-6)

# Planted bugs and the assertion message that each must raise
BUGS = {
    "model_bug_codes_on_rising_edge.patch": "ns after a reference rising edge",
    "model_bug_unreset_lock.patch": "unknown logic output after reset",
    "model_bug_early_lock.patch": "lock rose with",
}


def copy_with_bug(tmp_path, patch):
    """model/, rtl/ and tb/ copied, and the copy patched with the deliberate test bug."""
    copy = tmp_path / "tree"
    for part in ("model", "rtl", "tb"):
        shutil.copytree(ROOT / part, copy / part)
    done = subprocess.run(["patch", "-p1", "-i", str(CASES / patch)], cwd=copy, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return copy


def reports(figures):
    return loop_model.ASSERTION.findall(figures["log"])


def typical_params(tmp_path, **changes):
    values = {}
    for line in PARAMS.read_text().splitlines():
        words = line.split("#")[0].split()
        if words:
            values[words[0]] = float(words[1])
    values.update(changes)
    return loop_model.write_params(tmp_path / "changed.params", values)


@pytest.mark.parametrize("patch", sorted(BUGS))
def test_planted_bug_fails_the_run_in_icarus(tmp_path, patch):
    print(f"model assertions: cold start on a copy with {patch}", flush=True)
    root = copy_with_bug(tmp_path, patch)
    compiled = loop_model.compile(tmp_path / "run", root=root)
    figures = loop_model.run(compiled, tmp_path / "run", PARAMS, BANDS, name="planted", **COLD)

    # Count the failure and print the assertion's own $error
    assert figures["failures"] > 0
    assert 0 < len(reports(figures)) <= figures["failures"]
    assert BUGS[patch] in figures["log"]


def test_clean_model_reports_no_assertion(tmp_path):
    compiled = loop_model.compile(tmp_path)
    figures = loop_model.run(compiled, tmp_path, PARAMS, BANDS, name="clean", **COLD)
    assert figures["failures"] == 0 and reports(figures) == []
    assert figures["lock_us"] > 0


def test_planted_bug_fails_the_logic_bench_case(tmp_path):
    print("logic bench: case cold_n13 on a copy with the codes moved to the rising edge", flush=True)
    root = copy_with_bug(tmp_path, "model_bug_codes_on_rising_edge.patch")
    folder = tmp_path / "logic"
    compiled = loop_model.compile(folder, top="logic_tb", extra=[root / "tb" / "logic_tb.sv"], root=root)
    case = next(case for case in logic.CASES if case["name"] == "cold_n13")
    passed, figures, failed = logic.run_case(compiled, folder, case, logic.write_tables(folder))
    assert not passed
    assert figures["failures"] > 0
    assert any(line.startswith("check model assertions: FAIL") for line in failed)


def test_planted_bug_fails_the_run_in_verilator(tmp_path):
    # Fail without Verilator, never skip
    assert shutil.which("verilator"), "verilator is not on this machine"
    print("model assertions: Verilator build of a copy with the codes moved to the rising edge", flush=True)
    root = copy_with_bug(tmp_path, "model_bug_codes_on_rising_edge.patch")
    binary = loop_model.compile_verilator(tmp_path / "run", root=root)
    figures = loop_model.run(binary, tmp_path / "run", PARAMS, BANDS, name="planted", **COLD)
    assert figures["failures"] > 0
    assert 0 < len(reports(figures)) <= figures["failures"]
    assert "Assertion failed in pll_model" in figures["log"]


def test_messages_stop_at_twenty_and_the_count_goes_on(tmp_path):
    print("model assertions: window top below the lock point (0.475 V), so every locked cycle fails", flush=True)
    compiled = loop_model.compile(tmp_path)
    params = typical_params(tmp_path, vhi=0.40)
    figures = loop_model.run(compiled, tmp_path, params, BANDS, name="window", **COLD)
    assert figures["failures"] > 20
    assert len(reports(figures)) == 20
    assert "further assertion messages suppressed" in figures["log"]
    assert "outside [0.30, 0.40] while locked" in figures["log"]


# ---- the runner's reading of assertion reports

def fake_simulator(monkeypatch, stdout):
    def run(command, **kwargs):
        out = next(arg for arg in command if arg.startswith("+out="))[len("+out="):]
        Path(out).write_text("# t_ref_s phase_error_s vctl band trim lock pre\n1e-7 1e-12 0.6 5 16 1 0\n")
        return subprocess.CompletedProcess(command, 0, stdout, "")
    monkeypatch.setattr(loop_model.subprocess, "run", run)


ICARUS_REPORT = "ERROR: model/pll_model.sv:412: 3.100 us: vctl 1.300 V outside [0.30, 1.26] while locked\n" \
                "       Time: 3100000000  Scope: pll_model\n"
VERILATOR_REPORT = "[3100000000] %Error: pll_model.sv:412: Assertion failed in pll_model: 3.100 us: vctl 1.300 V\n"


@pytest.mark.parametrize("report", [ICARUS_REPORT, VERILATOR_REPORT])
def test_counted_assertion_is_a_figure_not_a_crash(monkeypatch, tmp_path, report):
    fake_simulator(monkeypatch, report + "lock_us = 2\nfailures = 1\n")
    figures = loop_model.run("x.vvp", tmp_path, PARAMS, BANDS, name="one")
    assert figures["failures"] == 1


@pytest.mark.parametrize("stdout", [
    ICARUS_REPORT + "lock_us = 2\nfailures = 0\n",                  # reported, not counted
    VERILATOR_REPORT * 2 + "lock_us = 2\nfailures = 1\n",           # more reports than the count
    ICARUS_REPORT + "ERROR: vvp crashed\nlock_us = 2\nfailures = 1\n",
])
def test_uncounted_assertion_or_other_error_fails(monkeypatch, tmp_path, stdout):
    fake_simulator(monkeypatch, stdout)
    with pytest.raises(loop_model.ModelError):
        loop_model.run("x.vvp", tmp_path, PARAMS, BANDS, name="bad")
