#!/usr/bin/env python3
"""Plot the loop bench's lock transient: phase error and vctl at each reference edge.

Usage: plot_lock.py PHASE_ERROR_CSV OUT_PNG "RUN"   (RUN names the command that made the CSV)
Generator of doc/img/lock_tt.png.
"""
import csv
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main(source, out, run):
    rows = list(csv.DictReader(open(source)))
    if not rows:
        raise SystemExit(f"{source}: no rows")
    t = [float(row["t_ref_ns"]) / 1e3 for row in rows]
    error = [float(row["phase_error_ps"]) if row["phase_error_ps"] else float("nan") for row in rows]
    vctl = [float(row["vctl_v"]) for row in rows]
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4), sharex=True, dpi=90)
    top.plot(t, [e / 1e3 for e in error], ".-", ms=2, lw=0.8)
    top.axhline(0, color="grey", lw=0.5)
    top.set_ylabel("fb - ref (ns)")
    top.set_title("Lock transient, transistor loop (schematic)", fontsize=9)
    bottom.plot(t, vctl, ".-", ms=2, lw=0.8, color="tab:red")
    bottom.set_ylabel("vctl (V)")
    bottom.set_xlabel("time (us)")
    fig.text(0.01, 0.005, f"run: {run}", fontsize=6)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(out)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit(__doc__)
    main(*sys.argv[1:])
