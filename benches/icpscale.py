"""Pump-current scale"""
# The process step of the pump current (ICPSCALE, bias pins sc0..sc3). The driver sets it once,
# at the production test (27 C, 1.8 V), from the sum of the bands that the search picks at
# N = 10 to 16 (one band alone moves in steps of 6 %); the benches tie the bias pins to the code
# of their process from the table that the pstep bench checks at every corner.
import os
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TABLE = ROOT / "benches" / "icpscale.txt"
TEST_N = 13                 # the held runs' divider ratio
TEST_NS = range(10, 17)
TEST_TEMP = 27
TEST_VDD = 1.8

# Design table: the least band sum of each code, largest first (as sw/pll_driver.c,
# pll_icpscale_for_band_sum). A faster process picks slower bands and needs a larger PTAT
# share taken out of the pump current. The search's floor counts give sums of 19, 30 and 43 at
# ss, tt and ff, and a window's phase can add one band at each N (7 in all), so each step lies
# above the sum below it plus 7.
SUM_CODES = ((38, 2), (0, 0))


class ScaleError(Exception):
    """The code of a process cannot be found."""


def for_band_sum(total):
    """ICPSCALE for the sum of the bands that the search picks at N = 10 to 16 at the test."""
    top = 15 * len(TEST_NS)
    if not 0 <= total <= top:
        raise ScaleError(f"band sum {total} is outside 0 to {top}")
    for least, value in SUM_CODES:
        if total >= least:
            return value
    raise ScaleError(f"band sum {total} is below every step of the table")


def process_key(env):
    """(process, res, cap) of a corner; a corner without resistor or capacitor corner is typical."""
    return (env.get("SIGNOFF_PROCESS") or os.environ.get("SIGNOFF_PROCESS", ""),
            env.get("SIGNOFF_RES") or os.environ.get("SIGNOFF_RES") or "typ",
            env.get("SIGNOFF_CAP") or os.environ.get("SIGNOFF_CAP") or "typ")


def read_table(path=TABLE, design_codes=True):
    """{(process, res, cap): (band sum, code)} from the generated table; with design_codes, each
    code must be the design table's for its band sum."""
    path = Path(path)
    if not path.is_file():
        raise ScaleError(f"{path} is missing")
    table = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        fields = line.split()
        if len(fields) != 5 or not fields[3].isdigit() or not fields[4].isdigit():
            raise ScaleError(f"{path}:{number}: not 'process res cap band_sum code': {line!r}")
        key = tuple(fields[:3])
        if key in table:
            raise ScaleError(f"{path}:{number}: {key} listed twice")
        band, code = int(fields[3]), int(fields[4])
        if design_codes and code != for_band_sum(band):
            raise ScaleError(f"{path}:{number}: code {code} is not the design table's {for_band_sum(band)} for band sum {band}")
        table[key] = (band, code)
    if not table:
        raise ScaleError(f"{path} lists no process")
    return table


def code(env, path=TABLE):
    """The ICPSCALE code of the corner's process."""
    key = process_key(env)
    table = read_table(path)
    if key not in table:
        raise ScaleError(f"process {key} is not in {path}: run make icpscale")
    return table[key][1]


def ties(value, prefix=""):
    """Deck lines that tie the bias pins sc0..sc3 to a code."""
    if not 0 <= value <= 15:
        raise ScaleError(f"ICPSCALE {value} is outside 0 to 15")
    return [f"R{prefix}sc{k} {prefix}sc{k} {'vdd' if (value >> k) & 1 else 'vss'} 1k $ ICPSCALE bit {k}"
            for k in range(4)]


def bias(iu="iu", en="en", value=None):
    """The bias block's instance with its scale pins tied to a code (by default the code of the
    process that sign-off runs)."""
    if value is None:
        value = code(os.environ)
    return [f"xbias {en} sc0 sc1 sc2 sc3 {iu} ibuf vmid vdd vss bias"] + ties(value)
