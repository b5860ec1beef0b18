#!/usr/bin/env python3
"""Lock transient plot"""
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

USAGE = "usage: plot_lock.py PHASE_ERROR_CSV OUT_PNG RUN  (generator of doc/img/lock_tt.png; RUN names the command)"


def read(path, columns):
    """Rows of a CSV written by the loop bench, as floats (nan for an empty cell)."""
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise SystemExit(f"{path}: no rows")
    missing = [name for name in columns if name not in rows[0]]
    if missing:
        raise SystemExit(f"{path}: no column {', '.join(missing)}")
    try:
        return {name: [float(row[name]) if row[name] != "" else float("nan") for row in rows] for name in columns}
    except ValueError as error:
        raise SystemExit(f"{path}: {error}") from None


def main(source, out, run):
    print(f"plot_lock: reading {source}", flush=True)
    loop = read(source, ["t_ref_ns", "phase_error_ps", "vctl_v", "lock", "pherr"])
    t = [x / 1e3 for x in loop["t_ref_ns"]]

    # Read the model's trajectory from the same run, when it was made
    model_path = Path(source).with_name("step_response.csv")
    model = read(model_path, ["t_ref_ns", "model_ps"]) if model_path.is_file() else None

    fig, (top, middle, bottom) = plt.subplots(3, 1, figsize=(6, 5), sharex=True, dpi=90,
                                              gridspec_kw={"height_ratios": [3, 2, 1]})
    top.plot(t, [e / 1e3 for e in loop["phase_error_ps"]], ".-", ms=2, lw=0.8,
             label="settling run (ring, buffers, divider behavioural)")
    if model:
        top.plot([x / 1e3 for x in model["t_ref_ns"]], [e / 1e3 for e in model["model_ps"]], "--", lw=0.9,
                 color="tab:green", label="loop model, from the state at the step")

    # Overlay the ten transistor cycles, their step cycle on the settling run's
    cycles_path = Path(source).with_name("cycles.csv")
    if model and cycles_path.is_file():
        cycles = read(cycles_path, ["t_ref_ns", "phase_error_ps"])
        errors = cycles["phase_error_ps"]
        jumps = [b - a for a, b in zip(errors[:-1], errors[1:])]
        at = jumps.index(max(jumps)) + 1
        shift = model["t_ref_ns"][0] - cycles["t_ref_ns"][at]
        top.plot([(x + shift) / 1e3 for x in cycles["t_ref_ns"]], [e / 1e3 for e in errors], "s", ms=3,
                 mfc="none", color="tab:red", label="ten cycles on transistors (ring extracted), step aligned")
        response_path = Path(source).with_name("cycles_response.csv")
        if response_path.is_file():
            response = read(response_path, ["t_ref_ns", "model_ps"])
            top.plot([(x + shift) / 1e3 for x in response["t_ref_ns"]], [e / 1e3 for e in response["model_ps"]], ":",
                     lw=1.2, color="tab:red", label="loop model, from the ten cycles' state at their step")
    top.axhline(0, color="grey", lw=0.5)
    top.set_ylabel("fb - ref (ns)")
    top.legend(fontsize=7, loc="upper right")
    top.set_title("Lock transient with the logic in the loop", fontsize=9)
    middle.plot(t, loop["vctl_v"], ".-", ms=2, lw=0.8, color="tab:red")
    middle.set_ylabel("vctl (V)")
    bottom.step(t, loop["lock"], where="post", lw=0.9, color="tab:purple", label="lock")
    bottom.step(t, [0.5 * x for x in loop["pherr"]], where="post", lw=0.8, color="tab:orange", label="pherr / 2")
    bottom.set_ylim(-0.1, 1.2)
    bottom.set_yticks([0, 1])
    bottom.set_ylabel("logic")
    bottom.legend(fontsize=7, loc="center right")
    bottom.set_xlabel("time (us)")
    fig.text(0.01, 0.005, f"run: {run}", fontsize=6)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(out)
    print(f"plot_lock: wrote {out}", flush=True)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit(USAGE)
    main(*sys.argv[1:])
