#!/usr/bin/env python3
"""Print each bench's run time per corner from a sign-off run folder (CI, DR-11).

Usage: bench_times.py build/signoff/NAME
Reads SIGNOFF_RUN/spec/BENCH/POINT/command.log (command benches) and prints the 'runtime_s = N'
line each command bench prints; for a deck (run.log) it prints the time from its run.sp's to its
run.log's last change. A log without a time is printed as such (sign-off's own verdict judges the
run); a run folder with no bench in it makes the exit status 1.
"""
import re
import sys
from pathlib import Path


def main(folder):
    spec = Path(folder) / "spec"
    if not spec.is_dir():
        print(f"bench_times: {spec} does not exist: no bench ran", file=sys.stderr)
        return 1
    logs = sorted(spec.glob("*/*/command.log"))
    decks = sorted(spec.glob("*/*/run.log"))
    if not logs and not decks:
        print(f"bench_times: no bench log under {spec}", file=sys.stderr)
        return 1
    total = 0.0
    for log in logs:
        bench, point = log.parent.parent.name, log.parent.name
        found = re.findall(r"(?m)^runtime_s\s*=\s*([0-9.]+)", log.read_text(errors="replace"))
        if found:
            total += float(found[-1])
            print(f"bench time: {bench:8s} {point:40s} {float(found[-1]):7.0f} s")
        else:
            print(f"bench time: {bench:8s} {point:40s} no runtime_s line (the run failed or did not finish)")
    for log in decks:
        bench, point = log.parent.parent.name, log.parent.name
        deck = log.parent / "run.sp"
        if deck.is_file():
            seconds = log.stat().st_mtime - deck.stat().st_mtime
            total += seconds
            print(f"bench time: {bench:8s} {point:40s} {seconds:7.0f} s (deck, from file times)")
        else:
            print(f"bench time: {bench:8s} {point:40s} no run.sp beside run.log")
    print(f"bench time: all bench runs together {total:.0f} s of one core each")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit(__doc__)
    sys.exit(main(sys.argv[1]))
