"""README results table tests."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import results_table  # noqa: E402

SETTINGS = {"cell": [{"name": "ring", "layout": "build/gds/ring.gds"}, {"name": "bias", "layout": ""}],
            "bench": [{"name": "osc", "cell": ["ring", "bias"]}, {"name": "vmid", "cell": ["bias"]},
                      {"name": "model", "cell": ["ring"]}, {"name": "logic"}, {"name": "core", "cell": "ring"}]}


def test_drawn_cells_by_bench():
    print("only cells with a layout count as drawn, a single cell name as well as a list")
    assert results_table.drawn_in(SETTINGS) == {"osc": ["ring"], "vmid": [], "model": ["ring"], "logic": [],
                                                "core": ["ring"]}


def test_source_names_the_extracted_cell():
    print("a schematic figure from a bench with a drawn cell names that cell as extracted")
    drawn = results_table.drawn_in(SETTINGS)
    assert results_table.source_of({"figure": "osc.fmax_mhz"}, "osc", "schematic", drawn) == "schematic, ring extracted"
    assert results_table.source_of({"figure": "vmid.vmid_drop_mv"}, "vmid", "schematic", drawn) == "schematic"
    assert results_table.source_of({"figure": "model.jitter_ps"}, "model", "schematic", drawn) == "model, ring extracted"
    assert results_table.source_of({"figure": "core.fmax_mhz"}, "core", "extracted", drawn) == "extracted"
    assert results_table.source_of({"figure": "logic.failures"}, "logic", "schematic", drawn) == "logic around the model"
    pump = results_table.source_of({"figure": "pump.spur_dbc"}, "pump", "schematic", drawn)
    assert "bench oscillator" in pump and "extracted" not in pump


def test_source_of_the_loop_flow_and_a_drawn_cell():
    drawn = results_table.drawn_in({"cell": SETTINGS["cell"], "bench": SETTINGS["bench"] + [
        {"name": "loop", "cell": ["ring", "bias"]}, {"name": "flow"}]})
    print("the loop's model comparison is against the ten transistor cycles, whose ring is extracted")
    assert (results_table.source_of({"figure": "loop.step_error_pct"}, "loop", "schematic", drawn)
            == "model against ten transistor cycles (ring extracted)")
    assert results_table.source_of({"figure": "flow.setup_slack_ns"}, "flow", "configured", drawn) == \
        "logic through the stock OpenROAD flow"
    print("signoff names a drawn cell's own netlist 'layout'; the table says extracted")
    assert results_table.source_of({"figure": "core.fmax_mhz"}, "core", "layout", drawn) == "extracted"


def test_source_of_the_model_at_both_temperature_ends():
    drawn = results_table.drawn_in({"cell": SETTINGS["cell"], "bench": SETTINGS["bench"] + [
        {"name": "model_temp", "cell": ["ring", "bias"]}, {"name": "pstep", "cell": ["ring", "bias"]}]})
    print("the budget-only model bench is the model; the process-step bench is transistors")
    assert (results_table.source_of({"figure": "model_temp.bw_min_mhz"}, "model_temp", "schematic", drawn)
            == "model, ring extracted")
    assert (results_table.source_of({"figure": "pstep.icpscale_table_ok"}, "pstep", "schematic", drawn)
            == "schematic, ring extracted")


def test_loop_sources_name_the_stand_ins_and_the_extracted_ring_apart():
    drawn = results_table.drawn_in({"cell": SETTINGS["cell"], "bench": [{"name": "loop", "cell": ["ring", "bias"]}]})
    locked = results_table.source_of({"figure": "loop.locked"}, "loop", "schematic", drawn)
    print(locked)
    assert locked == ("settling run (ring, buffers and divider fitted stand-ins) and ten transistor cycles "
                      "(ring extracted)")
    assert locked.count("extracted") == 1 and locked.index("stand-ins") < locked.index("ten transistor cycles")
    assert results_table.source_of({"figure": "loop.power_mw"}, "loop", "schematic", drawn) == \
        "ten transistor cycles (ring extracted)"
    print("with no drawn cell the ten cycles name nothing extracted, the stand-ins stay named")
    plain = results_table.drawn_in({"cell": [{"name": "ring"}], "bench": [{"name": "loop", "cell": ["ring"]}]})
    locked = results_table.source_of({"figure": "loop.locked"}, "loop", "schematic", plain)
    assert "extracted" not in locked and "fitted stand-ins" in locked


def test_loop_table_names_both_runs_sources(tmp_path):
    log = tmp_path / "pll" / "spec" / "loop"
    for corner in ("tt", "ss", "ff"):
        (log / corner).mkdir(parents=True)
        (log / corner / "command.log").write_text("band = 4\nstep_error_pct = 17.5\nlocked = 1\nruntime_s = 480\n")
    text = results_table.loop_table(tmp_path, ["ring"])
    first = text.splitlines()[0]
    print(first)
    assert "fitted stand-ins" in first and first.index("stand-ins") < first.index("Ten cycles")
    assert first.endswith("with the ring extracted.") and first.count("extracted") == 1
    assert "| tt, 1.8 V, 27 C | 4 |" in text and "| 17.5 |" in text
    (log / "ff" / "command.log").unlink()
    with pytest.raises(SystemExit, match="at ff"):
        results_table.loop_table(tmp_path, ["ring"])


# ---- a sign-off folder

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parents[1]


def bench_names(config):
    return [bench["name"] for bench in results_table.tomllib.loads((ROOT / f"signoff/{config}.toml").read_text())["bench"]]


def make_run(root, skip=()):
    """A sign-off folder as signoff run leaves it: report.json, spec/values.csv and a folder for
    each bench and point. The pll values hold the rows of signoff sim of the vmid and pfdarb
    benches at tt (build/h-docs) and typed-in rows; the reports and loop logs are typed in."""
    for config in ("pll", "ring"):
        spec = root / config / "spec"
        for bench in bench_names(config):
            if bench not in skip:
                (spec / bench / "tt").mkdir(parents=True)
        (root / config / "report.json").write_text((CASES / f"signoff_report_{config}.json").read_text())
        (spec / "values.csv").write_text((CASES / f"signoff_values_{config}.csv").read_text())
    if "loop" not in skip:
        for corner in ("tt", "ss", "ff"):
            (root / "pll/spec/loop" / corner).mkdir(parents=True, exist_ok=True)
            (root / "pll/spec/loop" / corner / "command.log").write_text((CASES / "loop_command_tt.log").read_text())
    return root


def readme_copy(tmp_path):
    path = tmp_path / "README.md"
    path.write_text((ROOT / "README.md").read_text())
    return path


def test_tables_from_a_signoff_folder(tmp_path):
    readme = readme_copy(tmp_path)
    results_table.main(make_run(tmp_path / "run"), readme)
    text = readme.read_text()
    print(text[text.index(results_table.BEGIN):text.index(results_table.END)][:400])
    assert "(pll SIGNOFF OPEN, ring SIGNOFF PASS)" in text
    assert "| pll | vmid_regulation (project's own row) | ≤ 10 mV | 3.174 mV | tt | schematic | met |" in text
    assert "| pll | range_low | ≤ 500 MHz | 377.1 MHz | ff temp=-40 | schematic, ring extracted | met |" in text
    assert "| ring | core_range_high | ≥ 800 MHz | 821.8 MHz | ss temp=125 | extracted | met |" in text
    print("a row whose bench ran but printed no value says so, never a blank")
    assert "| pll | band_overlap | ≥ 5 % | — | — | — | no figure" in text
    assert "| ss, 1.71 V, 125 C | 4 | 0.515 | -384 | -16.5 | — |" in text


@pytest.mark.parametrize("skip, message", [(("osc",), "bench osc of row range_low did not run"),
                                           (("loop",), "bench loop of row lock_tt did not run")])
def test_missing_bench_fails(tmp_path, skip, message):
    print(f"a run without bench {skip[0]} is refused")
    with pytest.raises(SystemExit, match=message):
        results_table.main(make_run(tmp_path / "run", skip), readme_copy(tmp_path))


@pytest.mark.parametrize("case, message", [(None, "missing"), ("signoff_report_no_verdict.json", "no verdict"),
                                           ("signoff_report_cut.json", "not JSON")])
def test_missing_or_garbled_report_fails(tmp_path, case, message):
    root = make_run(tmp_path / "run")
    report = root / "pll" / "report.json"
    report.unlink()
    if case:
        report.write_text((CASES / case).read_text())
    print(f"report.json {case or 'missing'}: refused")
    with pytest.raises(SystemExit, match=message):
        results_table.main(root, readme_copy(tmp_path))


def test_garbled_values_fail(tmp_path):
    root = make_run(tmp_path / "run")
    (root / "pll/spec/values.csv").write_text((CASES / "signoff_values_garbled.csv").read_text())
    with pytest.raises(SystemExit, match="not a values table"):
        results_table.main(root, readme_copy(tmp_path))


def test_unfinished_loop_log_fails(tmp_path):
    root = make_run(tmp_path / "run")
    (root / "pll/spec/loop/ss/command.log").write_text((CASES / "loop_command_unfinished.log").read_text())
    print("a loop log without its locked line is refused")
    with pytest.raises(SystemExit, match="did not finish at ss"):
        results_table.loop_table(root, ["ring"])


def test_readme_without_markers_fails(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text("# README\n\nno tables\n")
    with pytest.raises(SystemExit, match="no results markers"):
        results_table.main(make_run(tmp_path / "run"), readme)


# ---- run record

def test_run_record_matches_the_tree():
    print("the README's run record holds the hash of cells/ and rtl/, the kit and ngspice of this tree and machine")
    assert results_table.check_record((ROOT / "README.md").read_text()) == []


def test_kit_version_from_its_nodeinfo():
    assert results_table.kit_version(CASES / "pdk_ok") == \
        "sky130A, open_pdks 1.0.400, sky130_fd_pr 0123456789abcdef0123456789abcdef01234567"
    for case in ("pdk_garbled", "no_such_pdk"):
        print(f"{case}: no version to read")
        with pytest.raises(SystemExit, match="nodeinfo.json"):
            results_table.kit_version(CASES / case)


def test_record_written_then_read():
    values = dict(zip(results_table.RECORD_KEYS, ("clean-clone .ci/run of commit c30be37", "c" * 40, "0" * 64,
                                                  "sky130A, open_pdks 1.0.400, sky130_fd_pr 0123456", "ngspice-45")))
    begin, end = results_table.RECORD
    text = f"# README\n\n{begin}\n\n{results_table.record_text(values)}\n\n{end}\n"
    assert results_table.read_record(text) == values
    print("a record of another tree differs in its hash, whatever the machine")
    assert any(line.startswith("cells/ and rtl/") for line in results_table.check_record(text))


@pytest.mark.parametrize("case, message", [("readme_record_no_markers.md", "no run record"),
                                           ("readme_record_no_ngspice.md", "no ngspice"),
                                           ("readme_record_short_hash.md", "not hex"),
                                           ("readme_record_extra_row.md", "unreadable row")])
def test_missing_or_garbled_record_fails(case, message):
    print(f"{case}: refused")
    with pytest.raises(SystemExit, match=message):
        results_table.check_record((CASES / case).read_text())


@pytest.mark.parametrize("commit", ["", "HEAD~1", "not-a-commit"])
def test_record_needs_a_commit(commit):
    with pytest.raises(SystemExit, match="COMMIT"):
        results_table.record_values("a run", commit)
