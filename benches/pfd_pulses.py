"""PFD pulse count"""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

# skews counted, s, and the window around each
SKEWS = {"aligned": 0.0, "lag": 1e-9, "lead": -1e-9}
WINDOW = 50e-12


def counts(path, vdd):
    """Most up or dn pulses in one reference cycle at each named skew (fb lags: lag)."""
    data = measure.read_wrdata(path)
    for name in ("v(ref)", "v(fb)", "v(up)", "v(dn)"):
        if name not in data:
            raise measure.MeasureError(f"{path} has no {name}")
    skew, nup, ndn = measure.pulse_counts(data["time"], data["v(ref)"], data["v(fb)"], data["v(up)"],
                                          data["v(dn)"], vdd / 2)
    out = {}
    for name, at in SKEWS.items():
        pick = np.abs(skew - at) <= WINDOW
        if not pick.any():
            raise measure.MeasureError(f"no cycle within {WINDOW * 1e12:.0f} ps of {at * 1e12:.0f} ps of skew")
        if min(nup[pick].min(), ndn[pick].min()) < 1:
            raise measure.MeasureError(f"a cycle at {at * 1e12:.0f} ps of skew has no up or no dn pulse")
        out[name] = int(max(nup[pick].max(), ndn[pick].max()))
    return out


def main():
    found = counts(Path(os.environ["SIGNOFF_DIR"]) / "pulses.txt", float(os.environ["SIGNOFF_VDD"]))
    for name, value in found.items():
        print(f"pfd_pulses_{name} = {value}")
    print(f"pfd_pulses_max = {max(found.values())}")


if __name__ == "__main__":
    main()
