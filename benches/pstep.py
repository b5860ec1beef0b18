#!/usr/bin/env python3
"""Process step bench"""
# The production test at the corner's process, resistor and capacitor models but at the test's
# 27 C and 1.8 V: the bands that the logic's search picks from vmid at N = 10 to 16, held on
# transistors band by band as the search visits them, and the ICPSCALE code that the driver's
# table gives for their sum, against the committed table that every other bench ties its bias to.
import re
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import blocks  # noqa: E402
import icpscale  # noqa: E402
import measure  # noqa: E402
import ngrun  # noqa: E402

F_PLAN = 1.2e9      # step plan of a held run with no band measured near it: above band 0 at vmid at every process
BAND_RATIO = 1.15   # plan over a slower band's frequency for each band between: above the bands' steps
SCALE = 0           # ICPSCALE of the test's own runs: the code is not known yet, and the ring does not use Iu
T_MEASURE = 30e-9   # six periods of the slowest band at ss
PLAN_MARGIN = 1.0   # a plan from a faster band bounds the frequency from above; a slower band's plan is run again if outrun


def test_header(text, temp=icpscale.TEST_TEMP, vdd=icpscale.TEST_VDD):
    """The corner's model header at the test's temperature and supply."""
    text, n_temp = re.subn(r"(?im)^\.temp[ \t]+\S+[ \t]*$", f".temp {temp}", text)
    text, n_vdd = re.subn(r"(?im)^\.param[ \t]+vdd[ \t]*=[ \t]*\S+[ \t]*$", f".param vdd={vdd}", text)
    if n_temp != 1 or n_vdd != 1:
        raise measure.MeasureError(f"the corner header has {n_temp} .temp and {n_vdd} vdd lines, not one each")
    return text


class HeldBands:
    """Band frequencies at vmid, each held on transistors when the search first asks for it."""

    def __init__(self, env, folder, vmid):
        self.env, self.folder, self.vmid, self.f = env, folder, vmid, {}

    def __len__(self):
        return blocks.BANDS

    def plan(self, band):
        """The step plan of a band: just above the nearest faster band measured, else a step of
        BAND_RATIO a band over the nearest slower one, never above F_PLAN."""
        faster = [b for b in self.f if b < band]
        if faster:
            return min(1.05 * self.f[max(faster)], F_PLAN)
        slower = [b for b in self.f if b > band]
        if slower:
            return min(self.f[min(slower)] * BAND_RATIO ** (min(slower) - band), F_PLAN)
        return F_PLAN

    def __getitem__(self, band):
        if band not in self.f:
            plan = self.plan(band)
            try:
                self.f[band] = blocks.held_frequency(self.env, self.folder, band, icpscale.TEST_N, self.vmid, plan,
                                                     T_MEASURE, SCALE, margin=PLAN_MARGIN)
            except blocks.PlanError:
                # Run again at the plan for every band when the ring outran its own plan
                if plan >= F_PLAN:
                    raise
                print(f"band {band}: faster than its plan of {plan / 1e6:.0f} MHz, run again", flush=True)
                self.f[band] = blocks.held_frequency(self.env, self.folder, band, icpscale.TEST_N, self.vmid, F_PLAN,
                                                     T_MEASURE, SCALE, margin=PLAN_MARGIN)
        return self.f[band]


def main():
    start = time.time()
    env = ngrun.signoff_env()
    folder = Path(env["SIGNOFF_DIR"])

    # Move the corner to the test's conditions
    header = folder / "test_header.spice"
    header.write_text(test_header(Path(env["SIGNOFF_HEADER"]).read_text()))
    test = dict(env, SIGNOFF_HEADER=str(header), SIGNOFF_VDD=f"{icpscale.TEST_VDD}", SIGNOFF_TEMP=f"{icpscale.TEST_TEMP}")

    # Start the bias for vmid, then run the search
    vmid = blocks.measure_bias(test, folder, SCALE)["vmid_startup"]
    bands = HeldBands(test, folder, vmid)
    chosen = {n: blocks.band_search(bands, n) for n in icpscale.TEST_NS}
    total = sum(chosen.values())
    code = icpscale.for_band_sum(total)
    key = icpscale.process_key(env)
    table = icpscale.read_table()

    print(f"test_vmid_v = {vmid:.4f}")
    for b in sorted(bands.f):
        print(f"test_f_b{b:02d}_mhz = {bands.f[b] / 1e6:.2f}")
    for n, band in chosen.items():
        print(f"test_band_n{n} = {band}")
    print(f"test_band_sum = {total}")
    print(f"icpscale_code = {code}")
    # A process that the table does not list fails the row, with its sum printed for the table
    if key in table:
        print(f"table_band_sum = {table[key][0]}")
        print(f"table_code = {table[key][1]}")
    else:
        print(f"process {key} is not in {icpscale.TABLE.name}: run make icpscale")
    print(f"icpscale_table_ok = {int(table.get(key) == (total, code))}")
    ngrun.print_tally()
    print(f"cpu_s = {blocks.child_cpu() + time.process_time():.0f}")
    print(f"runtime_s = {time.time() - start:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngrun.SimulationError, measure.MeasureError, icpscale.ScaleError) as error:
        print(f"process step bench failed: {error}", file=sys.stderr)
        sys.exit(1)
