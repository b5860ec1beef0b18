"""Known answers of the loop model (model/*.sv with the logic, in Icarus): the sign of the first
correction after a phase step, the settled frequency, and the static phase error that a planted
pump mismatch leaves (t_rst * mismatch / kpd, fb lagging when the source is the strong side)."""
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import loop_model  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
PRESET = dict(n=13, cfg_mode=7, cfg_band=5, vctl0=0.626, tstop=6e-6)


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    return folder, loop_model.compile(folder)


def run(compiled, name, params=None, **plusargs):
    folder, image = compiled
    params_file = CASES / "model_tt.params"
    if params:
        values = {}
        for line in params_file.read_text().splitlines():
            words = line.split("#")[0].split()
            if words:
                values[words[0]] = float(words[1])
        values.update(params)
        params_file = loop_model.write_params(folder / f"{name}.params", values)
    figures = loop_model.run(image, folder, params_file, CASES / "model_tt.bands", name=name, **dict(PRESET, **plusargs))
    return figures, loop_model.read_cycles(figures["out"])


def test_phase_step_corrects_the_right_way_and_settles(compiled):
    figures, rows = run(compiled, "step", phase0=1.0e-9)
    first = next(k for k, row in enumerate(rows) if abs(row["phase_error_s"] - 1.0e-9) < 50e-12)
    assert rows[first + 2]["vctl"] < 0.626                           # fb lags: pump sinks, vctl falls, ring speeds up
    assert rows[first + 2]["phase_error_s"] < rows[first]["phase_error_s"]
    assert abs(rows[-1]["phase_error_s"]) < 5e-12
    assert figures["f_mhz"] == pytest.approx(650.0, abs=0.01)
    assert figures["kvco_mhz_per_v"] == pytest.approx(-389.0, rel=0.03)     # the table's slope at the lock point
    assert figures["failures"] == 0


@pytest.mark.parametrize("offset", [0.010, -0.010])
def test_filter_preset_with_c1_apart_from_vctl(compiled, offset):
    print("C1 preset 10 mV from vctl pulls vctl towards it through R, and fb lags when vctl rises")
    figures, rows = run(compiled, f"vc1_{offset}", phase0=0.0, vc1_0=0.626 + offset, tstop=1e-6)
    first = next(k for k, row in enumerate(rows) if abs(row["phase_error_s"]) < 5e-12)

    # Share the charge: vctl -> (C1 v1 + C2 v) / (C1 + C2) with tau = R C1 C2 / (C1 + C2), 20 ns on
    r, c1, c2 = 13.5e3, 47e-12, 1.9e-12
    final = (c1 * (0.626 + offset) + c2 * 0.626) / (c1 + c2)
    expected = final - (final - 0.626) * math.exp(-20e-9 / (r * c1 * c2 / (c1 + c2)))
    assert rows[first + 1]["vctl"] == pytest.approx(expected, abs=0.1 * abs(offset))
    assert math.copysign(1, rows[first + 2]["phase_error_s"]) == math.copysign(1, offset)
    assert figures["failures"] == 0


@pytest.mark.parametrize("mismatch", [0.10, -0.05])
def test_static_phase_error_of_a_pump_mismatch(compiled, mismatch):
    figures, rows = run(compiled, f"mismatch{mismatch}", params=dict(src_mismatch=mismatch), phase0=0.0)
    # Equal charge: I_snk (t_rst + kpd e) = I_src t_rst, with e > 0 when fb lags
    expected = 250e-12 * mismatch / 1.10
    assert rows[-1]["phase_error_s"] == pytest.approx(expected, rel=0.02)
    assert math.copysign(1, rows[-1]["phase_error_s"]) == math.copysign(1, mismatch)


@pytest.mark.parametrize("bands", ["0 0.0 1e9\n0 0.9 x\n", "0 0.5 1e9\n0 0.4 9e8\n", "3 0.0 1e9\n3 1.8 5e8\n"])
def test_garbled_band_table_fails(compiled, tmp_path, bands):
    folder, image = compiled
    path = tmp_path / "bad.bands"
    path.write_text(bands)
    with pytest.raises(loop_model.ModelError):
        loop_model.run(image, folder, CASES / "model_tt.params", path, name="bad_bands", **PRESET)


def without(tmp_path, prefix):
    """The typical parameter file less the lines that start with prefix."""
    path = tmp_path / f"no_{prefix}.params"
    path.write_text("\n".join(line for line in (CASES / "model_tt.params").read_text().splitlines()
                              if not line.startswith(prefix)) + "\n")
    return path


@pytest.mark.parametrize("prefix", ["kpd", "clamp_hi_i1"])
def test_missing_parameter_fails(compiled, tmp_path, prefix):
    folder, image = compiled
    with pytest.raises(loop_model.ModelError):
        loop_model.run(image, folder, without(tmp_path, prefix), CASES / "model_tt.bands",
                       name=f"no_{prefix}", **PRESET)


def test_verilator_run_matches_icarus(compiled, tmp_path):
    folder, image = compiled
    binary = loop_model.compile_verilator(tmp_path)
    plus = dict(n=13, cfg_mode=3, tstop=15e-6)
    icarus = loop_model.run(image, folder, CASES / "model_tt.params", CASES / "model_tt.bands", name="cold_icarus", **plus)
    verilator = loop_model.run(binary, tmp_path, CASES / "model_tt.params", CASES / "model_tt.bands", name="cold_verilator", **plus)
    assert verilator["lock_us"] == icarus["lock_us"] > 0
    assert verilator["out"].read_text() == icarus["out"].read_text()


# ---- clamp curve

LEAK = {"lo": dict(clamp_lo_v0=0.25, clamp_lo_i0=1e-3, clamp_lo_v1=0.50, clamp_lo_i1=300e-9, clamp_lo_v2=0.75,
                   clamp_lo_i2=0.0),
        "hi": dict(clamp_hi_v0=0.55, clamp_hi_i0=0.0, clamp_hi_v1=0.56, clamp_hi_i1=-150e-9, clamp_hi_v2=1.20,
                   clamp_hi_i2=-150e-9, clamp_hi_v3=1.27, clamp_hi_i3=-1e-3)}


@pytest.mark.parametrize("side", ["lo", "hi"])
def test_static_phase_error_of_a_clamp_leak(compiled, side):
    print(f"the {side} clamp's curve leaks into vctl at the lock point; the pump cancels it with a phase error")
    params = dict(LEAK[side])
    if side == "lo":
        # 300 nA at 0.50 V falling to 0 at 0.75 V: 148.8 nA at 0.626 V
        params.update(clamp_hi_v0=1.26, clamp_hi_i0=0.0, clamp_hi_v1=1.27, clamp_hi_i1=-1e-3)
        leak = 300e-9 * (0.75 - 0.626) / 0.25
    else:
        params.update(clamp_lo_v0=0.29, clamp_lo_i0=1e-3, clamp_lo_v1=0.30, clamp_lo_i1=0.0)
        leak = -150e-9
    figures, rows = run(compiled, f"leak_{side}", params=params, phase0=0.0)

    # Cancel the leak: I kpd e = I_leak Tref, fb lagging when the leak raises vctl
    expected = leak * 20e-9 / (13 * 1.5e-6 * 1.10)
    assert rows[-1]["phase_error_s"] == pytest.approx(expected, rel=0.03)
    assert figures["failures"] == 0


def test_clamp_holds_against_vmid_once_the_bias_is_ready(compiled):
    print("enable alone: pre pulls vctl towards vmid = 0.20 V through 400 ohm, the low clamp (0.1 S) holds it")
    figures, rows = run(compiled, "clamp_hold", params=dict(vmid=0.20), cfg_mode=1, vctl0=0.25, tstop=4e-6)
    assert rows[0]["vctl"] == pytest.approx(0.25, abs=1e-6)          # clamps off until the bias is ready

    # Balance (vmid - v) / r_vmid + 0.1 S (0.30 - v) = 0 on the clamp's piece from 0.29 to 0.30 V
    expected = (0.20 / 400 + 0.1 * 0.30) / (1 / 400 + 0.1)
    assert figures["vctl_v"] == pytest.approx(expected, abs=2e-4)
    assert figures["failures"] == 0


@pytest.mark.parametrize("change", [dict(clamp_lo_v1=0.28), dict(clamp_lo_i1=2e-3), dict(clamp_hi_i1=1e-6),
                                    dict(clamp_hi_v3=1.30), dict(clamp_lo_i0=float("nan"))])
def test_garbled_clamp_curve_fails(compiled, change):
    with pytest.raises(loop_model.ModelError):
        run(compiled, "bad_clamp", params=change, tstop=1e-6)


