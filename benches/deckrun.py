"""Plain deck as a command bench"""
import argparse
import re
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ngrun  # noqa: E402

# figure lines of a deck, as sign-off reads them
FIGURE = re.compile(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")


def run_deck(deck, env):
    """Run deck with the corner's header and netlist; its figures by name, in print order."""
    lines = Path(deck).read_text().splitlines()
    if not lines or not lines[0].startswith("*"):
        raise ngrun.SimulationError(f"{deck} has no title line")
    text = "\n".join([lines[0], f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}",
                      *lines[1:]]) + "\n"
    log = ngrun.run(text, env["SIGNOFF_DIR"], Path(deck).stem)
    found = {}
    for name, value in FIGURE.findall(log):
        try:
            float(value)
        except ValueError:
            raise ngrun.SimulationError(f"figure {name} = {value} is no number")
        found.setdefault(name, []).append(value)
    if not found:
        raise ngrun.SimulationError(f"{deck} printed no figure")
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck")
    parser.add_argument("--post", help="script that reads the run folder and prints more figures")
    args = parser.parse_args()
    start = time.time()
    env = ngrun.signoff_env()
    for name, values in run_deck(args.deck, env).items():
        for value in values:
            print(f"{name} = {value}", flush=True)
    if args.post:
        subprocess.run([sys.executable, args.post], check=True)
    ngrun.print_tally()
    print(f"runtime_s = {time.time() - start:.1f}")


if __name__ == "__main__":
    main()
