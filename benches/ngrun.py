"""Running ngspice from the command benches: one process, one thread, its deck and log
kept in the run folder. A run that ngspice reports as failed raises SimulationError."""
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# Lines of an ngspice log that void a run (a failed .meas is checked by the caller).
FATAL = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|simulation\(s\) aborted|Timestep too small|"
                   r"no such command|is not a valid .* line, ignored|Undefined parameter|"
                   r"Unable to open input file|Too (few|many) parameters for subcircuit|singular matrix",
                   re.M)


# Control line after each transient: its steps, rejected steps and Newton iterations
STATS = "rusage tranpoints accept rejected traniter"
STAT_LINES = {"steps": "Accepted timepoints", "rejected": "Rejected timepoints", "newton": "Transient iterations"}

# Counts of every run of this process
TALLY = {key: 0 for key in STAT_LINES}


class SimulationError(Exception):
    """ngspice failed, or its log shows a fault: the run's figures are void."""


def signoff_env(spice=True):
    """The files and corner that sign-off hands a command bench; all must be there. A bench that
    simulates (spice) the PFD or the arbiter gets a netlist whose kit cells are all the extracted
    copies."""
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError("not run by sign-off: missing " + ", ".join(missing))
    env = {name: os.environ[name] for name in names}
    env["SIGNOFF_SEED"] = os.environ.get("SIGNOFF_SEED", "")
    text = Path(env["SIGNOFF_NETLIST"]).read_text() if spice else ""
    plain = plain_kit_cells(text) if re.search(r"(?im)^\s*\.subckt\s+(pfd|arb)\s", text) else []
    if plain:
        raise SimulationError("kit cells simulated from the kit's plain netlist, not its extracted layout: "
                              + ", ".join(plain) + " (list them in the bench's cell)")
    return env


def plain_kit_cells(text):
    """Kit cells whose first definition in a netlist (the one ngspice keeps) has no capacitor,
    so is not the extracted layout that every bench simulates."""
    plain, seen, name, caps = [], set(), None, 0
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        key = words[0].lower()
        if key == ".subckt" and len(words) > 1:
            name, caps = words[1], 0
        elif key.startswith(".ends") and name:
            if name.lower().startswith("sky130_fd_sc_") and name.lower() not in seen and caps == 0:
                plain.append(name)
            seen.add(name.lower())
            name = None
        elif name and key.startswith("c"):
            caps += 1
    return plain


def run(deck, folder, name, timeout_steps_note=""):
    """Write deck as NAME.sp in folder, run ngspice in batch mode there, return its log text."""
    folder = Path(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    bad = FATAL.search(log)
    if done.returncode != 0 or bad:
        where = bad.group(0) if bad else f"exit code {done.returncode}"
        raise SimulationError(f"ngspice run {name} failed ({where}); see {folder / (name + '.log')}")
    counts = stats(log)
    if counts:
        print(f"ngspice run {name}: {counts['steps']} steps, {counts['rejected']} rejected, "
              f"{counts['newton']} Newton iterations", flush=True)
    return log


def stats(log):
    """Steps, rejected steps and Newton iterations of the transients that the log reports through
    STATS; {} when it reports none, and a partial report raises."""
    found = {key: [int(v) for v in re.findall(rf"(?m)^{line}\s*=\s*(\d+)\s*$", log)]
             for key, line in STAT_LINES.items()}
    if not any(found.values()):
        return {}
    if len({len(values) for values in found.values()}) != 1:
        raise SimulationError("ngspice statistics incomplete: " + ", ".join(
            f"{key} {len(values)} times" for key, values in found.items()))
    counts = {key: cumulative_total(values) for key, values in found.items()}
    for key, value in counts.items():
        TALLY[key] += value
    return counts


def cumulative_total(values):
    """The total of counts that ngspice reports as running sums since its start or its last reset.
    A fall starts a new sum, so a reset followed by a longer run is undercounted."""
    total = 0
    previous = 0
    for value in values:
        if value < previous:
            total += previous
        previous = value
    return total + previous


def print_tally():
    """Print the counts of every run of this bench as figures."""
    for key, value in TALLY.items():
        print(f"sim_{key} = {value}")


def measures(log, names):
    """The values of .meas results NAME = value in a log; a missing or failed one raises."""
    values = {}
    for name in names:
        found = re.findall(rf"(?im)^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", log)
        if not found:
            raise SimulationError(f"measure {name} missing or failed")
        values[name] = float(found[-1])
    return values


# Divider flop storage nodes
# Each pair is a node that a keeper holds, master then slave, and its start level as a share of vdd.
DIV_LATCH_NODES = [("m", 0), ("s", 1), ("J2m", 0), ("j2b", 1), ("J3m", 0), ("j3", 1), ("J4m", 0), ("j4b", 1),
                   ("S4m", 0), ("s4b", 1), ("S2m", 0), ("s2b", 1), ("SOm", 0), ("ob", 1), ("SSm", 0), ("sb", 1)]


def divider_start(vdd, instance="xdiv"):
    """An .ic line that starts the divider's static flops in a set state (masters low, slaves high).
    The flops are bistable, and at ss, -40 C and at some ff mismatch samples neither gmin nor source
    stepping found an operating point without it."""
    return ".ic " + " ".join(f"v({instance}.{node})={level * vdd:g}" for node, level in DIV_LATCH_NODES)
