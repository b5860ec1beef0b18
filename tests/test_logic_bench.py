"""Tests of the logic bench's and the model runner's reading of a run: verdicts, figures and the
per-cycle file (a garbled or missing one must fail), and known answers of the band tables."""
import math
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import logic  # noqa: E402
import loop_model  # noqa: E402

GOOD = "lock_us = 12.1750\nvctl_v = 0.6260\nfailures = 0\ncheck cold: pass (x)\nverdict = pass\n"


# --- verdicts

def test_verdict_pass_and_fail():
    assert logic.verdict(GOOD) is True
    assert logic.verdict(GOOD.replace("verdict = pass", "verdict = fail")) is False


@pytest.mark.parametrize("text", [
    "lock_us = 1\nfailures = 0\n",                             # no verdict
    GOOD + "verdict = pass\n",                                  # two verdicts
    GOOD.replace("verdict = pass", "verdict = maybe"),          # garbled
    GOOD.replace("verdict = pass", "verdict = "),               # empty
])
def test_verdict_missing_or_garbled_fails(text):
    with pytest.raises(logic.BenchError):
        logic.verdict(text)


# --- figures

def test_parse_reads_numbers():
    figures = loop_model.parse(GOOD)
    assert figures["lock_us"] == pytest.approx(12.175)
    assert figures["failures"] == 0
    assert "verdict" not in figures


@pytest.mark.parametrize("text", [
    "lock_us = 12\n",                               # no failures line
    "failures = 0\n",                               # no lock_us line
    "lock_us = 12\nfailures = x3\n",                # garbled number
    "lock_us = nan\nfailures = 0\n",                # not finite
    "lock_us = 1\nfailures = -1\n",                 # inputs unreadable
])
def test_parse_missing_or_garbled_fails(text):
    with pytest.raises(loop_model.ModelError):
        loop_model.parse(text)


# --- a run through a stand-in for vvp

def fake_vvp(monkeypatch, stdout, returncode=0, write_out=True):
    def run(command, **kwargs):
        if write_out:
            out = next(arg for arg in command if arg.startswith("+out="))[len("+out="):]
            Path(out).write_text("# t_ref_s phase_error_s vctl band trim lock pre\n1e-7 1e-12 0.6 5 16 1 0\n")
        return subprocess.CompletedProcess(command, returncode, stdout, "")
    monkeypatch.setattr(loop_model.subprocess, "run", run)


def case_files(tmp_path):
    params = tmp_path / "p.params"
    params.write_text("fref 50e6\n")
    bands = tmp_path / "b.bands"
    bands.write_text("0 0 1e9\n0 1.8 5e8\n")
    return params, bands


def test_run_case_pass_and_fail(monkeypatch, tmp_path):
    params, bands = case_files(tmp_path)
    tables = {"tt": bands}
    monkeypatch.setattr(logic, "params", lambda mismatch=0.0: {key: 1.0 for key in loop_model.PARAMS})
    case = dict(name="c", check="cold", table="tt", plus=dict(n=13), bench={})
    fake_vvp(monkeypatch, GOOD)
    passed, figures, failed = logic.run_case("x.vvp", tmp_path, case, tables)
    assert passed and figures["lock_us"] == pytest.approx(12.175) and failed == []
    fake_vvp(monkeypatch, GOOD.replace("check cold: pass", "check cold: FAIL").replace("= pass", "= fail"))
    passed, _, failed = logic.run_case("x.vvp", tmp_path, case, tables)
    assert not passed and len(failed) == 1


@pytest.mark.parametrize("stdout, code, write_out", [
    ("lock_us = 1\nfailures = 0\n", 0, True),        # no verdict
    (GOOD, 1, True),                                  # simulator exit code
    (GOOD, 0, False),                                 # no per-cycle file
    ("error: parameter kpd missing\n" + GOOD, 0, True),
    ("", 0, True),                                    # nothing printed
])
def test_run_case_that_cannot_be_judged_raises(monkeypatch, tmp_path, stdout, code, write_out):
    params, bands = case_files(tmp_path)
    monkeypatch.setattr(logic, "params", lambda mismatch=0.0: {key: 1.0 for key in loop_model.PARAMS})
    case = dict(name="c", check="cold", table="tt", plus=dict(n=13), bench={})
    fake_vvp(monkeypatch, stdout, code, write_out)
    with pytest.raises((logic.BenchError, loop_model.ModelError)):
        logic.run_case("x.vvp", tmp_path, case, {"tt": bands})


def test_unknown_plusarg_refused(tmp_path):
    params, bands = case_files(tmp_path)
    with pytest.raises(loop_model.ModelError):
        loop_model.run("x.vvp", tmp_path, params, bands, nn=13)


def test_write_params_refuses_missing_key(tmp_path):
    values = {key: 1.0 for key in loop_model.PARAMS if key != "kpd"}
    with pytest.raises(loop_model.ModelError):
        loop_model.write_params(tmp_path / "p", values)


# --- per-cycle file

def test_read_cycles(tmp_path):
    path = tmp_path / "c.txt"
    path.write_text("# header\n1.0e-7 -2.5e-11 0.6260 5 16 1 0\n1.2e-7 nan 0.6 5 16 0 1\n")
    rows = loop_model.read_cycles(path)
    assert rows[0]["phase_error_s"] == pytest.approx(-25e-12) and rows[0]["lock"] == 1
    assert math.isnan(rows[1]["phase_error_s"]) and rows[1]["pre"] == 1


@pytest.mark.parametrize("text", ["# only a header\n", "1e-7 1e-12 0.6 5 16 1\n", "1e-7 1e-12 0.6 5 x 1 0\n"])
def test_read_cycles_garbled_fails(tmp_path, text):
    path = tmp_path / "c.txt"
    path.write_text(text)
    with pytest.raises(loop_model.ModelError):
        loop_model.read_cycles(path)


# --- band tables

def frequency(table, band, v):
    points = dict(table[band])
    return points[min(points, key=lambda x: abs(x - v))]


def test_tt_table_known_answers():
    table = logic.tt_table()
    f_lock = frequency(table, 5, 0.62)
    kvco = (frequency(table, 5, 0.64) - frequency(table, 5, 0.60)) / 0.04
    assert f_lock == pytest.approx(650e6 * math.exp(-0.6 * (0.62 - 0.626)), rel=1e-6)
    assert kvco == pytest.approx(-389e6, rel=0.03)                     # falls with vctl: Kvco < 0
    assert frequency(table, 0, 0.3) > frequency(table, 15, 0.3) * 3    # code 0 fastest


def test_overlap_table_places_the_target():
    table, info = logic.overlap_table()
    assert info["overlap"] == pytest.approx(0.05, abs=1e-9)
    assert info["f_c1_vmid"] < 650e6 < info["f_c_vhi"]
    c = info["band"]
    assert frequency(table, c + 1, 0.3) > 650e6 > frequency(table, c + 1, 0.54)


def test_slow_table_reaches_the_target_at_the_clamp():
    table = logic.slow_table()
    assert frequency(table, 6, 0.30) == pytest.approx(650e6, rel=1e-9)
    assert frequency(table, 6, 0.30) * 0.997 < 650e6                   # slow on the clamp once scaled
    assert abs(frequency(table, 6, 0.55) - 650e6) < abs(frequency(table, 5, 0.55) - 650e6)


def test_dead_and_low_tables():
    assert frequency(logic.dead_table(), 5, 0.40) == 0.0 and frequency(logic.dead_table(), 5, 0.44) > 0.0
    assert max(f for points in logic.low_table().values() for _, f in points if _ >= 0.3) < 800e6


# --- trim plan, null and cycle count

def test_trim_plan_known_answers():
    assert [logic.trim_settle(step) for step in (0, 1, 2, 3, 4, 8, 15, 16)] == [16, 16, 24, 24, 32, 40, 40, 48]
    assert logic.trim_plan(5) == 80 + 1 + (16 + 40 + 32 + 24 + 16) + 5 * 16 == 289
    assert logic.trim_plan(5, tail=0) == 209                    # start in acquire
    assert logic.trim_plan(6) == 321                            # sixth vote at code 0
    assert logic.trim_plan(5, preset=31) == 313                 # first trial 15 codes from the preset


def test_case_params_place_the_null(monkeypatch):
    monkeypatch.setattr(logic, "params", lambda mismatch=0.0: {"trim_step": 0.0155})
    strong = dict(name="s", check="trim", mismatch=0.20, trim=True, bench={})
    values, bench = logic.case_params(strong)
    assert values["src_mismatch"] == 0.20
    assert float(bench["null_code"]) == pytest.approx(16 - 0.20 / 0.0155)   # a strong source needs a lower code
    weak = dict(strong, mismatch=-0.20)
    assert float(logic.case_params(weak)[1]["null_code"]) == pytest.approx(16 + 0.20 / 0.0155)
    half = dict(name="h", check="trim", mismatch_codes=5.5, trim=True, bench={})
    values, bench = logic.case_params(half)
    assert values["src_mismatch"] == pytest.approx(5.5 * 0.0155) and float(bench["null_code"]) == pytest.approx(10.5)
    plain = dict(name="c", check="cold", bench={})
    assert "null_code" not in logic.case_params(plain)[1]


def test_trim_cycles_read():
    assert logic.trim_cycles({"trim_cycles": 289.0}, "c") == 289
    assert logic.trim_cycles({"trim_cycles": -1.0}, "c") == -1      # never ended: the case's checks fail it


@pytest.mark.parametrize("figures", [{}, {"trim_cycles": 12.5}, {"trim_cycles": -7.0}])
def test_trim_cycles_missing_or_garbled_fails(figures):
    with pytest.raises(logic.BenchError):
        logic.trim_cycles(figures, "c")
