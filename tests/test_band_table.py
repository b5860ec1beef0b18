"""Band table: its parser, the lookup by conditions, the guard figure and the generator"""
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))
import band_table  # noqa: E402
import blocks  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = Path(__file__).parent / "cases"
OK = CASES / "band_table_ok.txt"
# The model bench's tt folder of a sign-off run, with its paths made relative to the run and the kit
RUN = CASES / "band_table_run"
POINT = RUN / "spec/model/tt"
TT_KEY = {"process": "tt", "vdd": "0.05", "temp": "27", "res": "typical", "cap": "typical", "icpscale": "0",
          "models": "0123456789ab", "cells": "ba9876543210"}


# parser

def test_parser_reads_points():
    table = blocks.read_band_table(OK)
    assert table["run"] == "none, values made up for the parser and the lookup"
    assert list(table["points"]) == ["tt", "ss_temp_-40"]
    point = table["points"]["tt"]
    assert point["key"] == TT_KEY
    assert np.array_equal(point["grid"], [0.0, 0.025, 0.05])
    assert sorted(point["rows"]) == list(range(16))
    assert np.array_equal(point["rows"][1], [9.6e8, 8.64e8, 7.68e8])
    assert np.array_equal(point["rows"][15], [4e8, 3.6e8, 0.0])


def test_parser_refuses_garbled_value():
    with pytest.raises(MeasureError, match="band_table_garbled.txt:11: a value is not a number"):
        blocks.read_band_table(CASES / "band_table_garbled.txt")


def test_parser_refuses_wrong_column_count():
    with pytest.raises(MeasureError, match="band 9 of point ss_temp_-40 has 2 values on a grid of 3"):
        blocks.read_band_table(CASES / "band_table_columns.txt")


def test_parser_refuses_missing_band():
    with pytest.raises(MeasureError, match="point tt lacks band 7"):
        blocks.read_band_table(CASES / "band_table_no_band.txt")


def test_parser_refuses_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        blocks.read_band_table(tmp_path / "band_table.txt")


def test_parser_refuses_table_without_run(tmp_path):
    lines = OK.read_text().splitlines()
    path = tmp_path / "band_table.txt"
    path.write_text("\n".join([lines[0], "# run: "] + lines[2:]) + "\n")
    with pytest.raises(MeasureError, match="names no run"):
        blocks.read_band_table(path)


def test_parser_refuses_conditions_twice(tmp_path):
    lines = OK.read_text().splitlines()
    path = tmp_path / "band_table.txt"
    path.write_text("\n".join(lines + [line.replace("point tt ", "point tt2 ") for line in lines[3:21]]) + "\n")
    with pytest.raises(MeasureError, match="a second time"):
        blocks.read_band_table(path)


def test_committed_table_reads():
    table = blocks.read_band_table(blocks.BAND_TABLE)
    assert "make bands" in table["run"]
    assert {"tt", "ss", "ff"} <= set(table["points"])
    for point in table["points"].values():
        assert np.array_equal(point["grid"], blocks.band_grid(float(point["key"]["vdd"])))


# lookup by conditions

def test_lookup_by_conditions():
    table = blocks.read_band_table(OK)
    assert blocks.find_point(table, TT_KEY)["name"] == "tt"
    assert blocks.find_point(table, {**TT_KEY, "process": "ss", "temp": "-40", "res": "high",
                                     "cap": "high"})["name"] == "ss_temp_-40"


@pytest.mark.parametrize("field, value", [("vdd", "0.06"), ("temp", "125"), ("res", "high"), ("icpscale", "2"),
                                          ("cells", "000000000000")])
def test_point_not_in_table_gives_none(field, value):
    assert blocks.find_point(blocks.read_band_table(OK), {**TT_KEY, field: value}) is None


def test_header_conditions_of_a_run():
    found = blocks.header_conditions((POINT / "header.spice").read_text())
    assert {name: found[name] for name in ("process", "vdd", "temp", "res", "cap")} == {
        "process": "tt", "vdd": "1.8", "temp": "27", "res": "typical", "cap": "typical"}


def test_header_conditions_ignore_number_form_and_kit_place():
    text = (POINT / "header.spice").read_text()
    same = text.replace(".temp 27", ".temp 27.0").replace(" sky130A/", " elsewhere/pdk/sky130A/")
    assert same != text
    assert blocks.header_conditions(same) == blocks.header_conditions(text)


def test_header_conditions_see_models_and_parameters():
    text = (POINT / "header.spice").read_text()
    base = blocks.header_conditions(text)["models"]
    assert blocks.header_conditions(text.replace("MC_MM_SWITCH=0", "MC_MM_SWITCH=1"))["models"] != base
    assert blocks.header_conditions(text.replace("seed=1", "seed=2"))["models"] != base
    assert blocks.header_conditions(text + ".param vddio=3.0\n")["models"] != base


def test_header_without_temperature_fails():
    text = (POINT / "header.spice").read_text().replace(".temp 27\n", "")
    with pytest.raises(MeasureError, match="no temp"):
        blocks.header_conditions(text)


NETLIST = """* cells
.subckt ring vctl o vdd vss
x1 a o vdd vss inv $ first stage
x2 o a vdd vss inv
.ends
.subckt inv a y vdd vss
XM1 y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XM2 y a vdd vdd sky130_fd_pr__pfet_01v8 w=2
+ l=0.15
.ends
.subckt bias iu vdd vss
R1 iu vss 10k
.ends
.subckt buf a y vdd vss
x1 a y vdd vss inv
.ends
.subckt lpf vctl vdd vss
C1 vctl vdd 1p
.ends
"""


def test_cells_digest_follows_the_ramp_cells():
    base = blocks.cells_digest(NETLIST)
    assert blocks.cells_digest(NETLIST.replace("$ first stage", "$ another note")) == base
    assert blocks.cells_digest(NETLIST.replace("C1 vctl vdd 1p", "C1 vctl vdd 2p")) == base
    assert blocks.cells_digest(NETLIST.replace("w=2\n+ l=0.15", "w=2\n+ l=0.18")) != base
    assert blocks.cells_digest(NETLIST.replace("R1 iu vss 10k", "R1 iu vss 11k")) != base


def test_cells_digest_needs_every_ramp_cell():
    with pytest.raises(MeasureError, match="no cell buf"):
        blocks.cells_digest(NETLIST.replace(".subckt buf", ".subckt buffer"))


def test_committed_point_of_the_reference_run():
    key = blocks.point_key((POINT / "header.spice").read_text(), 0, (POINT / "cells.spice").read_text())
    point = blocks.find_point(blocks.read_band_table(blocks.BAND_TABLE), key)
    assert point is not None and point["name"] == "tt"


# guard figure

def test_guard_figure_known_answer():
    table = {0: np.array([1e9, 9e8, 8e8]), 15: np.array([4e8, 3e8, 0.0])}
    assert blocks.table_deviation({0: table[0] * 1.01, 15: table[15]}, table) == (pytest.approx(1.0), 0)
    assert blocks.table_deviation({0: table[0], 15: table[15] * 0.99}, table) == (pytest.approx(1.0), 0)
    assert blocks.table_deviation({0: table[0] * 2}, table)[0] == pytest.approx(100.0)
    assert blocks.table_deviation(dict(table), table) == (0.0, 0)


def test_guard_figure_counts_points_where_one_runs():
    table = {15: np.array([4e8, 3e8, 0.0])}
    assert blocks.table_deviation({15: np.array([4e8, 0.0, 2e8])}, table) == (0.0, 2)


def test_guard_figure_fails_without_a_shared_running_point():
    with pytest.raises(MeasureError, match="band 0 runs at no grid point"):
        blocks.table_deviation({0: np.zeros(3)}, {0: np.array([1e9, 9e8, 8e8])})


# the bench's choice between the table and the ramps

@pytest.fixture
def ramps(monkeypatch):
    """measure_bands replaced by rows from the case table, times a scale; records each call."""
    rows = blocks.read_band_table(OK)["points"]["tt"]["rows"]
    calls = []

    def fake(env, folder, log=print, bands=range(16), f_top=None):
        calls.append((list(bands), f_top))
        return blocks.band_grid(0.05), {b: rows[b] * ramps.scale for b in bands}, {b: 0.5 + b for b in bands}

    ramps = type("Ramps", (), {"calls": calls, "scale": 1.0})
    monkeypatch.setattr(blocks, "measure_bands", fake)
    monkeypatch.setattr(blocks, "run_point", lambda env: dict(TT_KEY))
    monkeypatch.delenv("BAND_TABLE", raising=False)
    return ramps


ENV = {"SIGNOFF_VDD": "0.05"}


def test_point_in_table_ramps_guard_bands(tmp_path, ramps):
    said = []
    grid, table, lags, ramped, deviation = blocks.band_table(ENV, tmp_path, said.append, OK)
    rows = blocks.read_band_table(OK)["points"]["tt"]["rows"]
    assert ramps.calls == [([0], None), ([15], pytest.approx(1.05 * 4.4e8))]
    assert ramped == [0, 15] and deviation == 0.0 and lags == {0: 0.5, 15: 15.5}
    assert all(np.array_equal(table[b], rows[b]) for b in range(16))
    assert "band_table_dev_pct = 0.0000" in said
    assert not (tmp_path / blocks.BAND_ROWS).exists()


def test_guard_off_the_table_ramps_every_band(tmp_path, ramps):
    ramps.scale = 1.01
    said = []
    _, _, lags, ramped, deviation = blocks.band_table(ENV, tmp_path, said.append, OK)
    assert deviation == pytest.approx(1.0)
    assert ramps.calls[-1] == (list(range(16)), None) and ramped == list(range(16)) and len(lags) == 16
    assert "band_table_dev_pct = 1.0000" in said


def test_point_not_in_table_ramps_every_band(tmp_path, ramps, monkeypatch):
    monkeypatch.setattr(blocks, "run_point", lambda env: {**TT_KEY, "temp": "125"})
    said = []
    _, _, _, ramped, deviation = blocks.band_table(ENV, tmp_path, said.append, OK)
    assert ramps.calls == [(list(range(16)), None)] and ramped == list(range(16)) and deviation is None
    assert any(line.startswith("band table: every band ramped, because band_table_ok.txt has no point") for line in said)
    assert any(line.startswith("band_table_dev_pct: no value") for line in said)


def test_garbled_table_ramps_every_band(tmp_path, ramps):
    said = []
    _, _, _, ramped, deviation = blocks.band_table(ENV, tmp_path, said.append, CASES / "band_table_garbled.txt")
    assert ramped == list(range(16)) and deviation is None
    assert any("not a number" in line for line in said if line.startswith("band_table_dev_pct: no value"))


def test_measure_mode_ramps_every_band_against_the_table(tmp_path, ramps, monkeypatch):
    monkeypatch.setenv("BAND_TABLE", "measure")
    said = []
    _, _, _, ramped, deviation = blocks.band_table(ENV, tmp_path, said.append, OK)
    assert ramps.calls == [(list(range(16)), None)] and ramped == list(range(16)) and deviation == 0.0
    rows = (tmp_path / blocks.BAND_ROWS).read_text().splitlines()
    assert len(rows) == 17 and rows[2] == "band 1 960000000.0 864000000.0 768000000.0"


def test_unknown_mode_fails(tmp_path, ramps, monkeypatch):
    monkeypatch.setenv("BAND_TABLE", "skip")
    with pytest.raises(MeasureError, match="table or measure"):
        blocks.band_table(ENV, tmp_path, print, OK)


# generator

def test_generator_reproduces_the_committed_point(tmp_path):
    out = tmp_path / "band_table.txt"
    assert band_table.main([str(RUN), "--run", "cases", "--out", str(out)]) == 0
    made = out.read_text().splitlines()
    committed = blocks.BAND_TABLE.read_text().splitlines()
    assert made[0] == committed[0] and made[1] == "# run: cases" and made[2] == committed[2]
    start = next(k for k, line in enumerate(committed) if line.startswith("point tt "))
    assert made[3:] == committed[start:start + 18]


def test_generator_keeps_the_bench_values():
    point = band_table.read_point(POINT)
    table = blocks.read_band_table(blocks.BAND_TABLE)
    assert float(point["rows"][0][0]) == pytest.approx(1.252849e9, rel=1e-6)
    assert blocks.find_point(table, point["key"])["rows"][0][0] == float(point["rows"][0][0])


def test_generator_refuses_run_from_the_table(tmp_path):
    folder = tmp_path / "tt"
    shutil.copytree(POINT, folder)
    log = folder / "command.log"
    log.write_text("".join(line for line in log.read_text().splitlines(True)
                           if not line.startswith(tuple(f"band {b}:" for b in range(1, 15)))))
    with pytest.raises(band_table.TableError, match="bands 0, 15 ramped, not every band"):
        band_table.read_point(folder)


def test_generator_refuses_bands_file_of_another_run(tmp_path):
    folder = tmp_path / "tt"
    shutil.copytree(POINT, folder)
    bands = folder / "model_bands.txt"
    bands.write_text(bands.read_text().replace("0 0.0000 1.252849e+09", "0 0.0000 1.262849e+09"))
    with pytest.raises(band_table.TableError, match="band 0 of model_bands.txt is not the ramp of its log"):
        band_table.read_point(folder)


def test_generator_refuses_unfinished_run(tmp_path):
    folder = tmp_path / "tt"
    shutil.copytree(POINT, folder)
    log = folder / "command.log"
    log.write_text(log.read_text().replace("runtime_s", "runtime"))
    with pytest.raises(band_table.TableError, match="did not end"):
        band_table.read_point(folder)


def test_generator_reads_icpscale_from_the_decks(tmp_path):
    folder = tmp_path / "tt"
    shutil.copytree(POINT, folder)
    assert band_table.ramp_code(folder) == 0
    deck = folder / "band07.sp"
    deck.write_text(deck.read_text().replace("Rsc1 sc1 vss", "Rsc1 sc1 vdd"))
    with pytest.raises(band_table.TableError, match="codes"):
        band_table.ramp_code(folder)


def test_generator_takes_full_rows_where_the_run_wrote_them(tmp_path):
    folder = tmp_path / "tt"
    shutil.copytree(POINT, folder)
    (folder / blocks.BAND_ROWS).unlink()
    written = band_table.read_point(folder)["rows"]
    full = {band: np.array([float(f) for f in row]) * (1 + 2e-8) for band, row in written.items()}
    blocks.write_band_rows(folder / blocks.BAND_ROWS, full)
    rows = band_table.read_point(folder)["rows"]
    assert rows[0][0] == repr(1.252849e9 * (1 + 2e-8)) and rows[0][0] != written[0][0]


def test_generator_refuses_full_rows_of_another_run(tmp_path):
    folder = tmp_path / "tt"
    shutil.copytree(POINT, folder)
    written = band_table.read_point(folder)["rows"]
    full = {band: np.array([float(f) for f in row]) for band, row in written.items()}
    full[5] = full[5] * 1.001
    blocks.write_band_rows(folder / blocks.BAND_ROWS, full)
    with pytest.raises(band_table.TableError, match="band 5 is not the one in model_bands.txt"):
        band_table.read_point(folder)


def test_generator_merges_points_of_the_same_conditions():
    point = band_table.read_point(POINT)
    same = {**point, "name": "tt_temp_27"}
    assert band_table.merge([point], same) == [point]
    other = {**same, "rows": {**point["rows"], 3: ["0"] * len(point["grid"])}}
    with pytest.raises(band_table.TableError, match="not their rows"):
        band_table.merge([point], other)


def test_generator_fails_without_points(tmp_path):
    out = tmp_path / "band_table.txt"
    assert band_table.main([str(tmp_path), "--run", "x", "--out", str(out)]) == 1
    assert not out.exists()


# the model's bands file

def test_bands_file_names_its_source(tmp_path):
    import model
    from test_model_bench import full_found

    _, bands = model.write_model_files({**full_found(), "bands_ramped": [0, 15]}, tmp_path)
    assert bands.read_text().splitlines()[0].endswith("from band_table.txt, bands 0, 15 ramped against it")
    _, bands = model.write_model_files({**full_found(), "bands_ramped": list(range(16))}, tmp_path)
    assert bands.read_text().splitlines()[0].endswith("measured by the model bench")
