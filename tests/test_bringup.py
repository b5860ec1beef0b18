"""C bring-up on the loop model"""
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ["cold_n10", "cold_n13", "cold_n16", "n_out_of_range", "ref_loss", "calibration_fail"]


def test_every_bringup_case_passes():
    # Fail without Verilator, never skip
    assert shutil.which("verilator"), "verilator is not on this machine"

    # Build and run, echoing the run as it goes
    print("bringup: make bringup", flush=True)
    process = subprocess.Popen(["make", "--no-print-directory", "bringup"], cwd=ROOT, stdout=subprocess.PIPE,
                               stderr=subprocess.STDOUT, text=True)
    lines = []
    for line in process.stdout:
        print(line, end="", flush=True)
        lines.append(line.rstrip("\n"))
    assert process.wait() == 0, "make bringup failed:\n" + "\n".join(lines[-40:])

    # Check the cases it ran and their verdicts
    text = "\n".join(lines)
    ran = re.findall(r"^bringup: cases ([\w ]+)$", text, re.M)
    assert ran == [" ".join(CASES)], f"cases run: {ran}"
    verdicts = re.findall(r"^(\w+): (PASS|FAIL)\b", text, re.M)
    assert sorted(verdicts) == sorted((name, "PASS") for name in CASES), f"verdicts: {verdicts}"
    assert not re.search(r": check .*: FAIL", text)
    assert re.search(rf"^bringup: cases = {len(CASES)}, failures = 0$", text, re.M)
