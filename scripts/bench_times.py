#!/usr/bin/env python3
"""Bench times of a sign-off run.

Usage: bench_times.py build/signoff/NAME
"""
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from ngrun import cumulative_total  # noqa: E402

# Simulator counts, as a command bench prints them and as a deck's rusage line reports them
COUNT_FIGURES = ("sim_steps", "sim_rejected", "sim_newton")
COUNT_LINES = {"sim_steps": "Accepted timepoints", "sim_rejected": "Rejected timepoints",
               "sim_newton": "Transient iterations"}


def command_counts(text):
    """The counts a command bench printed as figures; None when it printed none."""
    found = {name: re.findall(rf"(?m)^{name}\s*=\s*(\d+)\s*$", text) for name in COUNT_FIGURES}
    if not any(found.values()):
        return None
    if not all(found.values()):
        raise ValueError("simulator counts incomplete: " + ", ".join(n for n in COUNT_FIGURES if not found[n]))
    return {name: int(values[-1]) for name, values in found.items()}


def deck_counts(text):
    """The counts of a deck's rusage reports; None when it has none."""
    found = {name: [int(v) for v in re.findall(rf"(?m)^{line}\s*=\s*(\d+)\s*$", text)]
             for name, line in COUNT_LINES.items()}
    if not any(found.values()):
        return None
    if len({len(values) for values in found.values()}) != 1:
        raise ValueError("rusage reports incomplete")
    return {name: cumulative_total(values) for name, values in found.items()}



def counts_text(counts):
    if counts is None:
        return "no simulator counts"
    return f"{counts['sim_steps']} steps, {counts['sim_rejected']} rejected, {counts['sim_newton']} Newton"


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
    status = 0
    total = 0.0

    # Print command benches
    for log in logs:
        bench, point = log.parent.parent.name, log.parent.name
        text = log.read_text(errors="replace")
        found = re.findall(r"(?m)^runtime_s\s*=\s*([0-9.]+)", text)
        try:
            counts = counts_text(command_counts(text))
        except ValueError as error:
            counts, status = str(error), 1
        if found:
            total += float(found[-1])
            print(f"bench time: {bench:10s} {point:40s} {float(found[-1]):7.0f} s  {counts}")
        else:
            print(f"bench time: {bench:10s} {point:40s} no runtime_s line (the run failed or did not finish)")

    # Print decks, timed by their files
    for log in decks:
        bench, point = log.parent.parent.name, log.parent.name
        deck = log.parent / "run.sp"
        try:
            counts = counts_text(deck_counts(log.read_text(errors="replace")))
        except ValueError as error:
            counts, status = str(error), 1
        if deck.is_file():
            seconds = log.stat().st_mtime - deck.stat().st_mtime
            total += seconds
            print(f"bench time: {bench:10s} {point:40s} {seconds:7.0f} s  {counts} (deck, from file times)")
        else:
            print(f"bench time: {bench:10s} {point:40s} no run.sp beside run.log")
    print(f"bench time: all bench runs together {total:.0f} s of one core each")
    return status


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit(__doc__)
    sys.exit(main(sys.argv[1]))
