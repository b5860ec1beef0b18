#!/usr/bin/env python3
"""Band table generator

Usage: band_table.py --run TEXT SOURCE [SOURCE ...] [--out FILE]
Each SOURCE is a sign-off run folder (holding spec/model/POINT/ and spec/model_temp/POINT/) or one
point's folder of the model bench. Writes the band table that each point's ramps measured to
benches/band_table.txt, keyed by the point's conditions, with TEXT as the run that made it. The rows
are those of band_rows.txt where the run wrote it (full precision), else of model_bands.txt.
"""
import argparse
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import blocks  # noqa: E402
from measure import MeasureError  # noqa: E402

TABLE = ROOT / "benches/band_table.txt"
BENCHES = ("model", "model_temp")
FORMAT = ("# Each point: its conditions, the vctl grid in V, then f in Hz of bands 0 to 15 on the grid, "
          "0 where the ring stops.")
BAND_LINE = re.compile(r"(?m)^band (\d+): ([\d.]+) \.\. ([\d.]+) MHz, ramp lag [\d.]+ %$")
TIE = re.compile(r"(?m)^Rsc(\d) sc\d (vdd|vss) ")


class TableError(Exception):
    """The run folders do not give a table."""


def find_points(sources):
    """The point folders of the sources, the model bench's before the model_temp bench's; a point
    named twice, or a source without one, raises."""
    found = []
    for source in map(Path, sources):
        if (source / "model_bands.txt").is_file():
            points = [source]
        else:
            points = [folder for bench in BENCHES for folder in sorted((source / "spec" / bench).glob("*/"))
                      if (folder / "model_bands.txt").is_file()]
        if not points:
            raise TableError(f"{source}: no model bench folder with model_bands.txt")
        found += points
    names = [folder.name for folder in found]
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise TableError(f"points named twice: {', '.join(twice)}")
    return found


def read_text(path):
    if not path.is_file():
        raise TableError(f"{path} is missing")
    return path.read_text(errors="replace")


def ramped_bands(folder):
    """{band: (top, bottom) in MHz} as the bench's log printed each ramp (the last ramp of a band
    counts); a run that did not end or did not ramp every band raises."""
    path = folder / "command.log"
    text = read_text(path)
    if not re.search(r"(?m)^runtime_s\s*=", text):
        raise TableError(f"{path}: the run did not end (no runtime_s)")
    ramps = {int(band): (float(top), float(bottom)) for band, top, bottom in BAND_LINE.findall(text)}
    if sorted(ramps) != list(range(blocks.BANDS)):
        raise TableError(f"{path}: bands {', '.join(map(str, sorted(ramps))) or 'none'} ramped, not every band "
                         "(a run that took the rest from the table; run it with BAND_TABLE=measure)")
    return ramps


def ramp_code(folder):
    """The ICPSCALE code that every band's ramp deck ties."""
    codes = set()
    for band in range(blocks.BANDS):
        path = folder / f"band{band:02d}.sp"
        ties = dict(TIE.findall(read_text(path)))
        if sorted(ties) != ["0", "1", "2", "3"]:
            raise TableError(f"{path}: not four ICPSCALE ties")
        codes.add(sum(1 << int(bit) for bit, rail in ties.items() if rail == "vdd"))
    if len(codes) != 1:
        raise TableError(f"{folder}: the ramp decks tie ICPSCALE codes {sorted(codes)}")
    return codes.pop()


def read_bands(folder, grid):
    """{band: [f as written]} of the point's model_bands.txt, each on the grid (vctl as written, %.4f)."""
    path = folder / "model_bands.txt"
    rows = {}
    for number, line in enumerate(read_text(path).splitlines(), 1):
        if line.startswith("#"):
            continue
        words = line.split()
        try:
            if len(words) != 3:
                raise ValueError
            band, vctl, f = int(words[0]), float(words[1]), float(words[2])
        except ValueError:
            raise TableError(f"{path}:{number}: not 'band vctl_v f_hz': {line!r}") from None
        if not 0 <= band < blocks.BANDS or not 0 <= f < float("inf"):
            raise TableError(f"{path}:{number}: band or frequency out of range: {line!r}")
        row = rows.setdefault(band, [])
        if len(row) >= len(grid) or abs(vctl - grid[len(row)]) > 1e-9:
            raise TableError(f"{path}:{number}: vctl {words[1]} is off the bench's grid for band {band}")
        row.append(words[2])
    missing = [band for band in range(blocks.BANDS) if len(rows.get(band, [])) != len(grid)]
    if missing:
        raise TableError(f"{path}: bands {missing} lack grid points")
    return rows


def read_full_rows(folder, rows):
    """The rows of the run's band_rows.txt (full precision), each of whose values must be the
    one in model_bands.txt to its 7 digits; rows as they are where the run wrote no band_rows.txt."""
    path = folder / blocks.BAND_ROWS
    if not path.is_file():
        return rows
    full = {}
    for number, line in enumerate(read_text(path).splitlines(), 1):
        if line.startswith("#"):
            continue
        words = line.split()
        band = len(full)
        if words[:2] != ["band", str(band)] or len(words) != 2 + len(rows[0]):
            raise TableError(f"{path}:{number}: not band {band} with {len(rows[0])} values")
        try:
            same = [f"{float(word):.6e}" == written for word, written in zip(words[2:], rows[band])]
        except ValueError:
            raise TableError(f"{path}:{number}: a value is not a number") from None
        if not all(same):
            raise TableError(f"{path}:{number}: band {band} is not the one in model_bands.txt")
        full[band] = words[2:]
    if sorted(full) != list(range(blocks.BANDS)):
        raise TableError(f"{path}: not every band")
    return full


def read_point(folder):
    """One point of the table from its model bench folder: {name, key, grid, rows}, its rows as the
    bench wrote them and checked against the tops and bottoms in its log."""
    folder = Path(folder)
    ramps = ramped_bands(folder)
    try:
        key = blocks.point_key(read_text(folder / "header.spice"), ramp_code(folder),
                               read_text(folder / "cells.spice"))
    except MeasureError as error:
        raise TableError(f"{folder}: {error}") from None
    grid = blocks.band_grid(float(key["vdd"]))
    rows = read_bands(folder, grid)
    for band, (top, bottom) in ramps.items():
        values = [float(f) for f in rows[band] if float(f) > 0]
        if not values or abs(max(values) / 1e6 - top) > 0.051 or abs(min(values) / 1e6 - bottom) > 0.051:
            raise TableError(f"{folder}: band {band} of model_bands.txt is not the ramp of its log "
                             f"({top} .. {bottom} MHz)")
    return {"name": folder.name, "key": key, "grid": grid, "rows": read_full_rows(folder, rows)}


def merge(points, point):
    """points with point added. A point at the conditions of one before it (ss of the model bench is
    ss at 125 C of the model_temp bench) must have its rows, and is left out."""
    for other in points:
        if other["key"] == point["key"]:
            if other["rows"] != point["rows"]:
                raise TableError(f"points {other['name']} and {point['name']} share their conditions but not their rows")
            print(f"band_table: point {point['name']} is point {other['name']}, with the same rows", flush=True)
            return points
    return points + [point]


def table_text(points, run):
    """The table, with the run that made it in its header."""
    if not run.strip() or "\n" in run:
        raise TableError("the run must be named on one line")
    lines = [f"{blocks.BAND_TABLE_TITLE} at each point of the model benches: generated by "
             "scripts/band_table.py from the model bench's band_rows.txt or model_bands.txt files; do not edit.",
             f"# run: {run.strip()}", FORMAT]
    for point in points:
        lines.append(f"point {point['name']} {blocks.key_text(point['key'])}")
        lines.append("vctl " + " ".join(f"{v:.4f}" for v in point["grid"]))
        lines += [f"band {band} " + " ".join(point["rows"][band]) for band in range(blocks.BANDS)]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Band table from the model benches' run folders")
    parser.add_argument("sources", nargs="+", help="run folders or model bench point folders")
    parser.add_argument("--run", required=True, help="the run that made the folders, for the header")
    parser.add_argument("--out", default=str(TABLE))
    args = parser.parse_args(argv)
    out = Path(args.out)
    new = out.with_name(out.name + ".new")
    try:
        points = []
        for folder in find_points(args.sources):
            point = read_point(folder)
            print(f"band_table: point {folder.name} from {folder}: {blocks.key_text(point['key'])}", flush=True)
            points = merge(points, point)
        text = table_text(points, args.run)

        # Read the table back before it replaces the old one
        new.write_text(text)
        blocks.read_band_table(new)
    except (TableError, MeasureError) as error:
        new.unlink(missing_ok=True)
        print(f"band_table: {error}", file=sys.stderr)
        return 1
    os.replace(new, out)
    print(f"band_table: wrote {out}, points: {len(points)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
