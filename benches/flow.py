#!/usr/bin/env python3
"""Control logic flow bench"""
import math
import os
import re
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ngrun  # noqa: E402

ROOT = ngrun.ROOT
FLOW = ROOT / "flow"
STAGES = Path("logs") / "sky130hd" / "pll_ctrl" / "base"
CORNERS = ("slow", "fast")
CORES = 1

ROUTE_START = "[INFO DRT-0194] Start detail routing."
ROUTE_END = "[INFO DRT-0198] Complete detail routing."

# Lines of the flow's output that mark a step
PROGRESS = [
    (re.compile(r"scripts/synth\.sh \S*/(synth\w*)\.tcl"), "synthesis ({0}.tcl)"),
    (re.compile(r"^Running (\S+)\.tcl, stage (\S+)"), "stage {1}"),
    (re.compile(r"scripts/klayout\.sh"), "GDS merge"),
    (re.compile(r"\bCORNER=(\w+) "), "timing at the {0} corner"),
]


class ReportError(Exception):
    """A report that is missing, cut short or garbled: its figure is void."""


def integer(text, what):
    """A count as the report printed it; anything but digits raises."""
    if not re.fullmatch(r"\d+", text.strip()):
        raise ReportError(f"{what}: {text.strip()!r} is not a count")
    return int(text)


def real(text, what):
    """A finite number as the report printed it; INF, NaN or a garbled word raises."""
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{what}: {text.strip()!r} is not a number") from None
    if not math.isfinite(value):
        raise ReportError(f"{what}: {text.strip()!r} is not finite")
    return value


# Detailed route log
def last_route(log):
    """The text of the last detailed route in a route log, from its start to its end line."""
    end = log.rfind(ROUTE_END)
    if end < 0:
        raise ReportError("the detailed route never completed")
    start = log.rfind(ROUTE_START, 0, end)
    if start < 0:
        raise ReportError("the detailed route has no start line")
    return log[start:end]


def routing_violations(log):
    """Routing DRC count at the end of the last detailed route."""
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (.*?)\.?\s*$", last_route(log), re.M)
    if not counts:
        raise ReportError("the detailed route printed no violation count")
    return integer(counts[-1], "routing violations")


def antenna_violations(log):
    """Antenna pin violations of the last check after the detailed route."""
    tail = log[log.rfind(ROUTE_END):] if ROUTE_END in log else ""
    pins = re.findall(r"^\[INFO ANT-0001\] Found (.*) pin violations\.\s*$", tail, re.M)
    nets = re.findall(r"^\[INFO ANT-0002\] Found (.*) net violations\.\s*$", tail, re.M)
    if not pins or not nets:
        raise ReportError("no antenna check after the detailed route")
    pin_count = integer(pins[-1], "antenna pin violations")
    if integer(nets[-1], "antenna net violations") > pin_count:
        raise ReportError("more antenna nets than pins in violation")
    return pin_count


# Timing report of one corner
def sections(report):
    """{name: text} of the 'section NAME' blocks of a timing report; it must end with 'section end'."""
    parts = re.split(r"^section (\w+)\s*$", report, flags=re.M)
    names = parts[1::2]
    if not names or names[-1] != "end":
        raise ReportError("the timing report was cut short (no 'section end')")
    if len(set(names)) != len(names):
        raise ReportError("a section of the timing report is repeated")
    return dict(zip(names, parts[2::2]))


def one_value(text, pattern, what):
    found = re.findall(pattern, text, re.M)
    if len(found) != 1:
        raise ReportError(f"{what}: {len(found)} lines, not one")
    return found[0]


def timing(report, corner):
    """Worst setup and hold slack in ns of one corner's timing report."""
    corners = re.findall(r"^corner (\S+)\s*$", report, re.M)
    if corners != [corner]:
        raise ReportError(f"the timing report is not the {corner} corner's alone ({corners})")
    parts = sections(report)
    for name in ("setup", "hold"):
        if name not in parts:
            raise ReportError(f"the timing report has no {name} section")
    setup = one_value(parts["setup"], r"^worst slack max (.*?)\s*$", f"{corner} setup slack")
    hold = one_value(parts["hold"], r"^worst slack min (.*?)\s*$", f"{corner} hold slack")
    return real(setup, f"{corner} setup slack"), real(hold, f"{corner} hold slack")


def size(report):
    """Placed cells without fill and taps, their area and the die's, in um²."""
    parts = sections(report)
    if "size" not in parts:
        raise ReportError("the timing report has no size section")
    text = parts["size"]
    return (integer(one_value(text, r"^cells (.*?)\s*$", "cells"), "cells"),
            real(one_value(text, r"^cell_area_um2 (.*?)\s*$", "cell area"), "cell area"),
            real(one_value(text, r"^die_area_um2 (.*?)\s*$", "die area"), "die area"))


def worst(slacks):
    """Worst setup and worst hold slack over {corner: (setup, hold)}."""
    if not slacks:
        raise ReportError("no corner timed")
    return min(setup for setup, _ in slacks.values()), min(hold for _, hold in slacks.values())


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"can't read {path}: {error.strerror}") from None


# Running the flow
def descendants(pid):
    """Ids of every process under pid, read from /proc."""
    children = {}
    for stat in Path("/proc").glob("[0-9]*/stat"):
        try:
            parent = int(stat.read_text().rsplit(")", 1)[1].split()[1])
        except (OSError, IndexError, ValueError):
            continue
        children.setdefault(parent, []).append(int(stat.parent.name))
    found, queue = [], [pid]
    while queue:
        for child in children.get(queue.pop(), []):
            found.append(child)
            queue.append(child)
    return found


def stop(process):
    """Kill the flow's make and every tool under it."""
    for pid in [process.pid] + descendants(process.pid):
        try:
            os.kill(pid, signal.SIGKILL)
        except ProcessLookupError:
            pass


def run_flow(folder, started):
    """Run flow/Makefile's timing target into folder, its output in flow.log; progress on stdout."""
    missing = [name for name in ("FLOW_HOME", "PDK_ROOT") if not os.environ.get(name)]
    missing += [tool for tool in ("make", "yosys", "openroad") if not shutil.which(tool)]
    if missing:
        raise ReportError("missing " + ", ".join(missing))
    command = ["make", "-C", str(FLOW), f"RUN={folder}", f"CORES={CORES}", "timing"]

    # Keep the flow in the bench's process group, so that sign-off's time-out ends it too, and
    # kill it by id on a SIGTERM.
    with open(folder / "flow.log", "w") as log:
        process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        previous = signal.signal(signal.SIGTERM, lambda number, frame: sys.exit(128 + number))
        try:
            for line in process.stdout:
                log.write(line)
                for pattern, label in PROGRESS:
                    found = pattern.search(line)
                    if found:
                        print(f"flow: {label.format(*found.groups())}, {time.time() - started:.0f} s", flush=True)
            process.wait()
        finally:
            signal.signal(signal.SIGTERM, previous)
            if process.poll() is None:
                stop(process)
                process.wait()
    if process.returncode != 0:
        raise ReportError(f"the flow failed (exit code {process.returncode}); see {folder / 'flow.log'}")


def clear(folder):
    """Remove an earlier flow from the run folder, so make rebuilds every step."""
    for name in ("logs", "objects", "reports", "results"):
        shutil.rmtree(folder / name, ignore_errors=True)
    for corner in CORNERS:
        (folder / f"timing_{corner}.log").unlink(missing_ok=True)


def main():
    started = time.time()
    try:
        # Run the flow afresh in the run folder
        folder = Path(ngrun.signoff_env(spice=False)["SIGNOFF_DIR"]).resolve()
        folder.mkdir(parents=True, exist_ok=True)
        clear(folder)
        print(f"flow: stock OpenROAD flow on pll_ctrl into {folder}, {CORES} thread", flush=True)
        run_flow(folder, started)

        # Read the router's count and the antenna check
        route_log = read(folder / STAGES / "5_2_route.log")
        drc = routing_violations(route_log)
        antennas = antenna_violations(route_log)
        print(f"flow: {drc} routing violations after detailed route, {antennas} antenna violations", flush=True)

        # Read each corner's timing
        slacks = {}
        for corner in CORNERS:
            report = read(folder / f"timing_{corner}.log")
            slacks[corner] = timing(report, corner)
            print(f"flow: {corner} corner: worst setup slack {slacks[corner][0]:.3f} ns, "
                  f"worst hold slack {slacks[corner][1]:.3f} ns", flush=True)
        cells, cell_area, die_area = size(read(folder / "timing_slow.log"))
        setup, hold = worst(slacks)
    except (ReportError, ngrun.SimulationError, OSError) as error:
        print(f"flow: error: {error}", file=sys.stderr, flush=True)
        return 1

    print(f"cells = {cells}")
    print(f"cell_area_um2 = {cell_area:.1f}")
    print(f"die_area_um2 = {die_area:.1f}")
    print(f"violations = {drc + antennas}")
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    print(f"runtime_s = {time.time() - started:.1f}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
