"""README results table tests."""
import sys
from pathlib import Path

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


def test_source_of_the_loop_flow_and_a_drawn_cell():
    drawn = results_table.drawn_in({"cell": SETTINGS["cell"], "bench": SETTINGS["bench"] + [
        {"name": "loop", "cell": ["ring", "bias"]}, {"name": "flow"}]})
    print("the loop's model comparison is against the ten transistor cycles, whose ring is extracted")
    assert (results_table.source_of({"figure": "loop.step_error_pct"}, "loop", "schematic", drawn)
            == "model against ten transistor cycles, ring extracted")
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
