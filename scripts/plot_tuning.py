#!/usr/bin/env python3
"""Plot the oscillator bench's tuning curves: frequency against vctl for every band.

Usage: plot_tuning.py OUT_PNG "RUN" "SOURCE" TUNING_CSV [TUNING_CSV ...]
SOURCE says what was simulated (such as "extracted ring core"). Each TUNING_CSV is the tuning.csv (band, vctl_v, f_mhz, swing_v) that the bench writes into
one point's run folder; each gets a panel named by that folder (corner and temperature).
Generator of doc/img/tuning_tt.png.
"""
import csv
import sys
from collections import defaultdict
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def curves_of(path):
    curves = defaultdict(list)
    for row in csv.DictReader(open(path)):
        f = float(row["f_mhz"])
        if f > 0:
            curves[int(row["band"])].append((float(row["vctl_v"]), f))
    if not curves:
        raise SystemExit(f"{path}: no oscillating point")
    return curves


def main(out, run, source_kind, *sources):
    if not sources:
        raise SystemExit(__doc__)
    fig, axes = plt.subplots(1, len(sources), figsize=(4 * len(sources), 4), dpi=80, sharey=True, squeeze=False)
    for axis, source in zip(axes[0], sources):
        curves = curves_of(source)
        for band in sorted(curves):
            points = sorted(curves[band])
            axis.plot([v for v, _ in points], [f for _, f in points], ".-", ms=3, lw=0.8, label=f"b{band}")
        axis.axhspan(500, 800, color="grey", alpha=0.15, lw=0)
        axis.set_xlabel("vctl (V)")
        axis.set_title(f"ring tuning, {source_kind}, {Path(source).parent.name}", fontsize=8)
    axes[0][0].set_ylabel("frequency (MHz)")
    axes[0][-1].legend(fontsize=5, ncol=2)
    fig.text(0.01, 0.005, f"run: {run}", fontsize=6)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(out)


if __name__ == "__main__":
    if len(sys.argv) < 5:
        raise SystemExit(__doc__)
    main(*sys.argv[1:])
