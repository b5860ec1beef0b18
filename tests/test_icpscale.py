"""Process step of the pump current"""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))
import blocks  # noqa: E402
import icpscale  # noqa: E402
import icpscale_table  # noqa: E402
import pstep  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = ROOT / "tests" / "cases"
TT = {"SIGNOFF_PROCESS": "tt"}
SS = {"SIGNOFF_PROCESS": "ss", "SIGNOFF_RES": "high", "SIGNOFF_CAP": "high"}


# ---- design table

def test_steps_at_their_edges():
    # Each step starts at its least sum; the sum below it gives the code below
    assert [icpscale.for_band_sum(s) for s in (0, 37, 38, 105)] == [0, 0, 2, 2]


def test_process_sums_keep_their_code_with_a_band_more_at_each_n():
    # ss, tt and ff read 19, 30 and 43 on the floor counts; a window's phase adds up to 7
    for floor, code in ((19, 0), (30, 0), (43, 2)):
        assert icpscale.for_band_sum(floor) == icpscale.for_band_sum(floor + 7) == code


def test_sum_out_of_range_fails():
    for total in (-1, 106):
        with pytest.raises(icpscale.ScaleError):
            icpscale.for_band_sum(total)


# ---- committed table

def test_committed_table_reads():
    table = icpscale.read_table()
    assert {("tt", "typ", "typ"), ("ss", "high", "high"), ("ff", "low", "low")} <= set(table)
    assert {("ss", "low", "low"), ("ff", "high", "high")} <= set(table)


def test_code_by_process_in_both_orders():
    path = CASES / "icpscale_ok.txt"
    assert icpscale.code(TT, path) == 0
    assert icpscale.code(SS, path) == 0
    assert icpscale.code({"SIGNOFF_PROCESS": "ff", "SIGNOFF_RES": "low", "SIGNOFF_CAP": "low"}, path) == 2
    assert icpscale.code({"SIGNOFF_PROCESS": "ff", "SIGNOFF_RES": "high", "SIGNOFF_CAP": "high"}, path) == 0


def test_unknown_process_fails():
    with pytest.raises(icpscale.ScaleError, match="not in"):
        icpscale.code({"SIGNOFF_PROCESS": "nokit"}, CASES / "icpscale_ok.txt")


@pytest.mark.parametrize("name", ["icpscale_wrong_code.txt", "icpscale_garbled.txt", "no_such_table.txt"])
def test_bad_table_fails(name):
    with pytest.raises(icpscale.ScaleError):
        icpscale.read_table(CASES / name)


def test_ties_set_the_bits_lsb_first():
    lines = icpscale.ties(6)
    assert [line.split()[2] for line in lines] == ["vss", "vdd", "vdd", "vss"]
    with pytest.raises(icpscale.ScaleError):
        icpscale.ties(16)


def test_bias_instance_names_its_scale_pins():
    lines = icpscale.bias(iu="iub", en="vdd", value=2)
    assert lines[0] == "xbias vdd sc0 sc1 sc2 sc3 iub ibuf vmid vdd vss bias"
    assert len(lines) == 5


# ---- test conditions and the search

HEADER = "* ss\n.include models.spice\n.option seed=1\n.temp 125\n.param vdd=1.71\n"


def test_header_moves_to_the_test():
    text = pstep.test_header(HEADER)
    assert ".temp 27\n" in text and ".param vdd=1.8\n" in text
    assert ".temp 125" not in text and "1.71" not in text


@pytest.mark.parametrize("text", [HEADER.replace(".temp 125\n", ""), HEADER.replace(".param vdd=1.71\n", ""),
                                  HEADER + ".temp 27\n"])
def test_header_without_one_temp_and_vdd_fails(text):
    with pytest.raises(MeasureError):
        pstep.test_header(text)


def test_lazy_search_visits_few_bands_and_agrees():
    # Bands from 900 MHz down in steps of 6 %: the search at N = 13 visits five at most
    f = [900e6 * 0.94 ** b for b in range(blocks.BANDS)]
    asked = []

    class Lazy:
        def __len__(self):
            return blocks.BANDS

        def __getitem__(self, band):
            asked.append(band)
            return f[band]

    assert blocks.band_search(Lazy(), 13) == blocks.band_search(list(f), 13)
    assert len(set(asked)) <= 5
    # A slower process (every band 15 % lower) picks faster bands
    assert blocks.band_search([x * 0.85 for x in f], 13) < blocks.band_search(f, 13)



def test_held_band_plans_from_the_nearest_measured_bands():
    # Plans: just above the nearest faster band, else 1.15 a band over the nearest slower one, at most F_PLAN
    held = pstep.HeldBands({}, Path("."), 0.55)
    assert held.plan(8) == pstep.F_PLAN
    held.f = {8: 500e6}
    assert held.plan(12) == pytest.approx(525e6)
    assert held.plan(6) == pytest.approx(500e6 * 1.15 ** 2)
    assert held.plan(0) == pstep.F_PLAN
    held.f = {8: 500e6, 4: 800e6}
    assert held.plan(6) == pytest.approx(840e6)
    assert held.plan(9) == pytest.approx(525e6)


def test_held_band_runs_again_when_it_outruns_its_plan(monkeypatch):
    plans = []

    def held(env, folder, band, n, vmid, plan, measure_time, scale, margin=1.3):
        plans.append(plan)
        if plan < pstep.F_PLAN:
            raise blocks.PlanError("under 50 steps a cycle")
        return 700e6

    monkeypatch.setattr(blocks, "held_frequency", held)
    bands = pstep.HeldBands({}, Path("."), 0.55)
    bands.f = {8: 500e6}
    assert bands[7] == 700e6
    assert plans == [pytest.approx(575e6), pstep.F_PLAN]
    bands.f = {}
    plans.clear()
    monkeypatch.setattr(blocks, "held_frequency", lambda *args, **kwargs: (_ for _ in ()).throw(blocks.PlanError("fast")))
    with pytest.raises(MeasureError):
        bands[3]


# ---- table generator

def test_generator_reads_the_sum():
    assert icpscale_table.band_sum(CASES / "pstep_log_ok.txt") == 28


@pytest.mark.parametrize("name", ["pstep_log_no_sum.txt", "no_such_log.txt"])
def test_generator_without_a_sum_fails(name):
    with pytest.raises(icpscale_table.TableError):
        icpscale_table.band_sum(CASES / name)


def test_generator_writes_each_process_once():
    keys = {"tt": ("tt", "typ", "typ"), "ss": ("ss", "high", "high"), "ff": ("ff", "low", "low")}
    text = icpscale_table.table_text({"tt": 30, "ss": 19, "ff": 43}, keys)
    rows = [line for line in text.splitlines() if line and not line.startswith("#")]
    assert rows == ["tt typ typ 30 0", "ss high high 19 0", "ff low low 43 2"]


def test_generator_refuses_two_sums_of_one_process():
    keys = {"a": ("tt", "typ", "typ"), "b": ("tt", "typ", "typ")}
    with pytest.raises(icpscale_table.TableError):
        icpscale_table.table_text({"a": 28, "b": 30}, keys)


def test_generator_reads_corners_through_includes():
    found = icpscale_table.corners(ROOT / "crossings" / "pll.toml")
    assert found["tt"] == ("tt", "typ", "typ") and found["ss"] == ("ss", "high", "high")
    assert found["ss_rc_low"] == ("ss", "low", "low") and found["ff_rc_high"] == ("ff", "high", "high")


def make_run(folder, corners):
    for name in corners:
        (folder / "spec" / "pstep" / name).mkdir(parents=True)
        (folder / "spec" / "pstep" / name / "command.log").write_text((CASES / "pstep_log_ok.txt").read_text())


def test_generator_takes_the_corners_that_ran(tmp_path):
    make_run(tmp_path, ["tt", "ss_rc_low"])
    sums, keys = icpscale_table.run_sums(ROOT / "crossings" / "pll.toml", tmp_path)
    assert sums == {"ss_rc_low": 28, "tt": 28}
    assert keys["ss_rc_low"] == ("ss", "low", "low")


def test_generator_refuses_an_unknown_or_empty_run(tmp_path):
    make_run(tmp_path / "a", ["nokit_corner"])
    with pytest.raises(icpscale_table.TableError, match="defines no corner"):
        icpscale_table.run_sums(ROOT / "signoff" / "pll.toml", tmp_path / "a")
    with pytest.raises(icpscale_table.TableError, match="holds no corner"):
        icpscale_table.run_sums(ROOT / "signoff" / "pll.toml", tmp_path / "b")
