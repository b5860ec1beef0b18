#!/usr/bin/env python3
"""Plot the oscillator bench's tuning curves: frequency against vctl for every band.

Usage: plot_tuning.py OSC_RUN_FOLDER OUT_PNG "RUN"
OSC_RUN_FOLDER holds one folder a corner point, each with the bench's tuning.csv (band,
vctl_v, f_mhz, swing_v); the first point's curves are drawn. Generator of
docs/img/tuning_tt.png.
"""
import csv
import sys
from collections import defaultdict
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main(folder, out, run):
    found = sorted(Path(folder).glob("*/tuning.csv"))
    if not found:
        raise SystemExit(f"{folder}: no */tuning.csv")
    curves = defaultdict(list)
    for row in csv.DictReader(open(found[0])):
        f = float(row["f_mhz"])
        if f > 0:
            curves[int(row["band"])].append((float(row["vctl_v"]), f))
    if not curves:
        raise SystemExit(f"{found[0]}: no oscillating point")
    fig, axis = plt.subplots(figsize=(6, 4), dpi=90)
    for band in sorted(curves):
        points = sorted(curves[band])
        axis.plot([v for v, _ in points], [f for _, f in points], ".-", ms=3, lw=0.8, label=f"b{band}")
    axis.axhspan(500, 800, color="grey", alpha=0.15, lw=0)
    axis.set_xlabel("vctl (V)")
    axis.set_ylabel("frequency (MHz)")
    axis.set_title(f"Ring tuning curves, schematic ({found[0].parent.name})", fontsize=9)
    axis.legend(fontsize=5, ncol=4)
    fig.text(0.01, 0.005, f"run: {run}", fontsize=6)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(out)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit(__doc__)
    main(*sys.argv[1:])
