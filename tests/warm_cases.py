#!/usr/bin/env python3
"""Warm-up case files"""
import argparse
import subprocess
import sys
from pathlib import Path

CASES = Path(__file__).resolve().parent / "cases"
ENDS = {"-40": "m40", "125": "125"}


def write(run_folder, corner, temp, command):
    """Copy one model_temp run's parameter and band files into tests/cases, the command first."""
    found = sorted(Path(run_folder).glob(f"spec/model_temp/{corner}_temp_{float(temp):.1f}"))
    if len(found) != 1:
        raise SystemExit(f"warm cases: no single run folder for {corner} at {temp} C under {run_folder}")
    tag = f"warm_{corner}_{ENDS[temp]}"
    for name, suffix in (("model_params.txt", "params"), ("model_bands.txt", "bands")):
        source = found[0] / name
        if not source.is_file():
            raise SystemExit(f"warm cases: {source} is missing")
        target = CASES / f"{tag}.{suffix}"
        target.write_text(f"# made by: {command}\n"
                          f"# copied from that run's {name} by tests/warm_cases.py; block figures measured on\n"
                          f"# schematic blocks with the extracted ring core, {corner} at {temp} C\n"
                          + source.read_text())
        print(f"warm cases: wrote {target}", flush=True)


def main(argv):
    parser = argparse.ArgumentParser(description="Copy model_temp runs into tests/cases for the warm-up case")
    parser.add_argument("run_folder", help="the --out folder of one signoff sim run of model_temp")
    parser.add_argument("corner")
    parser.add_argument("temp", choices=sorted(ENDS))
    args = parser.parse_args(argv)
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=CASES, capture_output=True,
                            text=True).stdout.strip() or "unknown"
    command = f"signoff sim signoff/pll.toml model_temp --corner {args.corner} --at temp={args.temp} -j 1, commit {commit}"
    write(args.run_folder, args.corner, args.temp, command)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
