"""C bring-up on the loop model"""
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ["cold_n10", "cold_n13", "cold_n16", "n_out_of_range", "ref_loss", "calibration", "calibration_fail",
         "process_step"]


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


def test_process_step_sum_is_the_search_mirrors():
    # Run the process-step case alone and read its band sum and code
    import sys
    sys.path.insert(0, str(ROOT / "benches"))
    import blocks
    import icpscale

    done = subprocess.run(["make", "--no-print-directory", "-C", "sw", "all"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    run = subprocess.run([str(ROOT / "build/sw/bringup_sim"), "--params", str(ROOT / "tests/cases/model_tt.params"),
                          "--bands", str(ROOT / "tests/cases/model_tt.bands"), "--folder", str(ROOT / "build/sw"),
                          "process_step"], capture_output=True, text=True)
    found = re.findall(r"band sum (\d+) over N = 10 to 16: ICPSCALE (\d+)", run.stdout)
    assert run.returncode == 0 and len(found) == 1, run.stdout[-2000:]
    total, code = map(int, found[0])

    # Mirror the search on the same table at the model's vmid
    table = {}
    for line in (ROOT / "tests/cases/model_tt.bands").read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            band, v, f = line.split()
            table.setdefault(int(band), []).append((float(v), float(f)))
    grid = [v for v, f in table[0]]
    rows = {band: [f for v, f in table[band]] for band in table}
    f_vmid = [blocks.table_frequency(grid, rows[band], 0.55) for band in range(blocks.BANDS)]
    # Each window's phase may add one band at an N
    choices = [blocks.band_choices(f_vmid, n) for n in icpscale.TEST_NS]
    assert sum(min(c) for c in choices) <= total <= sum(max(c) for c in choices)
    assert sum(blocks.band_search(f_vmid, n) for n in icpscale.TEST_NS) == sum(min(c) for c in choices)
    assert code == icpscale.for_band_sum(total)


def test_driver_and_bench_tables_agree(tmp_path):
    # Print the driver's code for every band sum and one beyond
    import sys
    sys.path.insert(0, str(ROOT / "benches"))
    import icpscale

    source = tmp_path / "table.c"
    source.write_text('#include <stdio.h>\n#include "pll_driver.h"\n'
                      'int main(void) { unsigned k; for (k = 0; k <= 106; k++) printf("%u %u\\n", k, '
                      'pll_icpscale_for_band_sum(k)); return 0; }\n')
    program = tmp_path / "table"
    done = subprocess.run(["gcc", "-std=c99", "-O2", "-I", str(ROOT / "sw"), str(source), str(ROOT / "sw/pll_driver.c"),
                           "-o", str(program)], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    rows = [tuple(map(int, line.split())) for line in subprocess.run([str(program)], capture_output=True,
                                                                      text=True).stdout.splitlines()]
    assert len(rows) == 107
    for total, code in rows[:106]:
        assert code == icpscale.for_band_sum(total), f"band sum {total}"
    assert rows[106][1] == 0xFF
