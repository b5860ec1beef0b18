"""Reset test of the control logic in Icarus."""
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ["pll_pkg.sv", "pll_reset_sync.sv", "pll_fbcount.sv", "pll_watchdog.sv", "pll_regs.sv",
       "pll_trim.sv", "pll_seq.sv", "pll_ctrl.sv"]


class ResetTestError(Exception):
    """The reset test could not run or its report could not be read: never a pass."""


def _tool(name):
    path = shutil.which(name)
    if not path:
        raise ResetTestError(f"{name} not found: the reset test cannot run")
    return path


def parse(text):
    """The count of unknown output bits from the testbench's report."""
    found = re.findall(r"(?m)^unknown_outputs = (\S+)\s*$", text)
    if len(found) != 1:
        raise ResetTestError(f"{len(found)} unknown_outputs lines in the report, where one is needed")
    if not re.fullmatch(r"\d+", found[0]):
        raise ResetTestError(f"unknown_outputs = {found[0]!r} is not a count")
    if not re.search(r"(?m)^reset_tb: done\s*$", text):
        raise ResetTestError("the report does not end with reset_tb: done")
    for phase in ("in reset", "after reset"):
        if not re.search(rf"(?m)^reset_tb: {phase}: \d+ unknown", text):
            raise ResetTestError(f"the report lacks its check {phase!r}")
    return int(found[0])


def run(folder, rtl_dir=None, testbench=None):
    """Compile and run the reset test in folder; return the number of unknown output bits."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    rtl_dir = Path(rtl_dir) if rtl_dir else ROOT / "rtl"
    testbench = Path(testbench) if testbench else ROOT / "tb" / "reset_tb.sv"
    iverilog, vvp = _tool("iverilog"), _tool("vvp")
    sources = [testbench] + [rtl_dir / name for name in RTL]
    missing = [str(path) for path in sources if not path.is_file()]
    if missing:
        raise ResetTestError("sources missing: " + ", ".join(missing))

    # Compile: the testbench first, so its timescale holds for the logic
    image = folder / "reset_tb.vvp"
    print(f"logic_reset: compiling into {image}", flush=True)
    done = subprocess.run([iverilog, "-g2012", "-s", "reset_tb", "-o", str(image)] + [str(s) for s in sources],
                          capture_output=True, text=True)
    (folder / "reset_tb_compile.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not image.is_file():
        raise ResetTestError(f"iverilog failed ({done.returncode}):\n{done.stdout}{done.stderr}")

    # Run
    print("logic_reset: running the reset test", flush=True)
    done = subprocess.run([vvp, "-n", str(image)], capture_output=True, text=True, cwd=folder, timeout=120)
    report = done.stdout + done.stderr
    (folder / "reset_tb.log").write_text(report)
    if done.returncode != 0:
        raise ResetTestError(f"vvp failed ({done.returncode}):\n{report}")
    count = parse(report)
    print(f"logic_reset: {count} unknown output bits", flush=True)
    return count


if __name__ == "__main__":
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "logic_reset"
    print(f"unknown_outputs = {run(target)}")
