"""Tests of CI's bench-time report (scripts/bench_times.py)."""
import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import bench_times  # noqa: E402

COMMAND_LOG = """loop: settling run
runtime_s = 412
sim_steps = 52000
sim_rejected = 310
sim_newton = 160000
"""

# A running sum, a reset, then a second run
DECK_LOG = """Accepted timepoints = 500
Rejected timepoints = 1
Transient iterations = 1200
Accepted timepoints = 800
Rejected timepoints = 3
Transient iterations = 2000
Accepted timepoints = 200
Rejected timepoints = 2
Transient iterations = 600
"""


def write_run(root, bench, point, name, text):
    folder = root / "spec" / bench / point
    folder.mkdir(parents=True)
    (folder / name).write_text(text)
    return folder


def test_command_counts_known_answer():
    assert bench_times.command_counts(COMMAND_LOG) == {"sim_steps": 52000, "sim_rejected": 310, "sim_newton": 160000}


def test_deck_counts_add_the_runs():
    assert bench_times.deck_counts(DECK_LOG) == {"sim_steps": 1000, "sim_rejected": 5, "sim_newton": 2600}


def test_partial_counts_fail():
    with pytest.raises(ValueError):
        bench_times.command_counts("sim_steps = 5\n")
    with pytest.raises(ValueError):
        bench_times.deck_counts("Accepted timepoints = 5\n")


def test_report_of_a_run(tmp_path, capsys):
    write_run(tmp_path, "loop", "tt", "command.log", COMMAND_LOG)
    folder = write_run(tmp_path, "trim", "ss", "run.log", DECK_LOG)
    (folder / "run.sp").write_text("deck\n")
    os.utime(folder / "run.sp", (1000, 1000))
    os.utime(folder / "run.log", (1030, 1030))
    assert bench_times.main(tmp_path) == 0
    out = capsys.readouterr().out
    assert "412 s  52000 steps, 310 rejected, 160000 Newton" in out
    assert "30 s  1000 steps, 5 rejected, 2600 Newton" in out
    assert "all bench runs together 442 s" in out


def test_run_without_runtime_is_named(tmp_path, capsys):
    write_run(tmp_path, "osc", "tt", "command.log", "osc: band 0\n")
    bench_times.main(tmp_path)
    assert "no runtime_s line" in capsys.readouterr().out


def test_empty_run_folder_fails(tmp_path):
    assert bench_times.main(tmp_path) == 1
    (tmp_path / "spec").mkdir()
    assert bench_times.main(tmp_path) == 1


def test_garbled_counts_fail_the_report(tmp_path):
    write_run(tmp_path, "model", "ff", "command.log", "runtime_s = 10\nsim_steps = 4\n")
    assert bench_times.main(tmp_path) == 1
