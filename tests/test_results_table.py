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
