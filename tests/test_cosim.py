"""Co-simulation of the control logic."""
import os
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import cosim  # noqa: E402
from measure import crossings, read_wrdata  # noqa: E402
from ngrun import run  # noqa: E402

VDD = 1.8
PERIOD = 20e-9
T_REF = 10e-9             # first reference rising edge
T_RESET = 100e-9          # rst_n released
T_STOP = 1.6e-6
STRAPS = {"n": 13, "band": 5, "trim": 17, "enable": 1, "start": 1, "start_in_acquire": 1}
WRITES = [(20, 0, 0x27), (22, 3, 9)]      # CTRL: enable, start, start-in-acquire, trim_ovr; TRIM = 9
# Preset levels held until T_HOLD: band 6, n 11, trim 0, en, no pre, divider in reset; the
# straps load later, at ref's first falling edge.
HOLD = {**{f"band{k}": (6 >> k) & 1 for k in range(4)}, **{f"n{k}": (11 >> k) & 1 for k in range(5)},
        **{f"trim{k}": 0 for k in range(5)}, "en": 1, "pre": 0, "rstb": 0}
T_HOLD = 2e-9
# Ref falling edge to a code's crossing at the kit buffer's output: bridge, buffer and edge.
CODE_DELAY_MAX = 1.0e-9
# Lock: reset synchroniser and idle (5 cycles), then three windows of 16 cycles.
LOCK_EXPECTED = T_RESET + (5 + 3 * 16) * PERIOD
CODE_NODES = [f"b{k}" for k in range(4)] + [f"t{k}" for k in range(5)] + [f"n{k}" for k in range(5)] + [
    "pre", "en", "rstb"]


def node_map():
    nodes = {f"band{k}": f"b{k}" for k in range(4)}
    nodes.update({f"trim{k}": f"t{k}" for k in range(5)})
    nodes.update({f"n{k}": f"n{k}" for k in range(5)})
    nodes.update({name: name for name in ("pre", "en", "rstb", "lock", "ref", "rst_n", "fb", "pherr", "early")})
    nodes["vss"] = "0"
    return nodes


def clock(delay):
    return f"PULSE(0 {VDD} {delay - 50e-12:.6e} 100p 100p {PERIOD / 2 - 100e-12:.6e} {PERIOD:.6e})"


def deck(so_path):
    pdk = os.environ["PDK_ROOT"]
    body = cosim.lines(so_path, node_map(), STRAPS, writes=WRITES, vdd=VDD, hold=HOLD, hold_until=T_HOLD)
    return "\n".join([
        "* co-simulation smoke test of the control logic",
        f".lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice tt",
        ".option method=trap",
        f"Vdd vdd 0 {VDD}",
        "* bench clocks: pulses through 1 kohm into kit buffers; fb in phase, 50 ps after ref",
        f"Vref aref 0 {clock(T_REF)}",
        "Rref aref bref 1k",
        "Xbref bref 0 0 vdd vdd ref sky130_fd_sc_hd__buf_2",
        f"Vfb afb 0 {clock(T_REF + 50e-12)}",
        "Rfb afb bfb 1k",
        "Xbfb bfb 0 0 vdd vdd fb sky130_fd_sc_hd__buf_2",
        f"Vrst arst 0 PWL(0 0 {T_RESET:.6e} 0 {T_RESET + 100e-12:.6e} {VDD})",
        "Rrst arst rst_n 1k",
        "Vpherr pherr 0 0",
        "Vearly early 0 0",
        *body,
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 50p {T_STOP:.4e} 0 50p",
        "wrdata cosim.dat v(ref) v(lock) " + " ".join(f"v({node})" for node in CODE_NODES),
        ".endc",
        ".end",
    ]) + "\n"


def level(data, node, t):
    return float(np.interp(t, data["time"], data[f"v({node})"])) > VDD / 2


def code_value(data, prefix, width, t):
    return sum(level(data, f"{prefix}{k}", t) << k for k in range(width))


@pytest.fixture(scope="module")
def waves(tmp_path_factory):
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT not set: the smoke test needs the kit")
    folder = tmp_path_factory.mktemp("cosim")
    print("building the logic for d_cosim", flush=True)
    so_path = cosim.build(folder)
    print("running the co-simulation deck", flush=True)
    run(deck(so_path), folder, "cosim_smoke")
    return read_wrdata(folder / "cosim.dat")


def test_straps_reach_the_analog_nodes(waves):
    t = T_RESET + 10 * PERIOD
    assert code_value(waves, "b", 4, t) == 5
    assert code_value(waves, "t", 5, t) == 17
    assert code_value(waves, "n", 5, t) == 13
    assert level(waves, "en", t) and level(waves, "rstb", t) and not level(waves, "pre", t)


def test_hold_keeps_the_preset_codes(waves):
    # Without the hold the logic's outputs are unknown here, half the supply at the bridges.
    t = 0.5 * T_HOLD
    assert code_value(waves, "b", 4, t) == 6
    assert code_value(waves, "n", 5, t) == 11
    assert code_value(waves, "t", 5, t) == 0
    assert level(waves, "en", t) and not level(waves, "pre", t) and not level(waves, "rstb", t)


def test_hold_on_a_wrong_output_or_level_is_refused(tmp_path):
    so_path = tmp_path / "x.vvp"
    so_path.write_text("")
    for hold in ({"lock": 1}, {"n0": 2}):
        with pytest.raises(cosim.CosimError):
            cosim.lines(so_path, node_map(), STRAPS, hold=hold)


def test_register_write_moves_the_trim(waves):
    assert code_value(waves, "t", 5, T_STOP - 1e-9) == 9
    assert code_value(waves, "b", 4, T_STOP - 1e-9) == 5


def test_codes_change_only_after_falling_edges(waves):
    t = waves["time"]
    falls = crossings(t, waves["v(ref)"], VDD / 2, "fall")
    changes = 0
    for node in CODE_NODES:
        # Judge from the first falling edge on, where the codes become valid
        for edge in crossings(t, waves[f"v({node})"], VDD / 2, "both"):
            before = falls[falls <= edge]
            if len(before) == 0 or (len(before) == 1 and edge - before[0] <= CODE_DELAY_MAX):
                continue
            lag = edge - before[-1]
            assert lag <= CODE_DELAY_MAX, f"{node} changed {lag * 1e9:.2f} ns after a falling edge"
            changes += 1
    # rstb rises, and the trim write flips bits
    assert changes >= 2


def test_start_in_acquire_runs_the_divider_in_reset_and_pre_stays_low(waves):
    assert level(waves, "rstb", T_RESET - 5e-9) and level(waves, "en", T_RESET - 5e-9)
    t = waves["time"]
    first_fall = crossings(t, waves["v(ref)"], VDD / 2, "fall")[0]
    after = t > first_fall + CODE_DELAY_MAX
    assert np.all(waves["v(pre)"][after] < VDD / 2)


def test_lock_rises_once_after_the_windows(waves):
    rises = crossings(waves["time"], waves["v(lock)"], VDD / 2, "rise")
    falls = crossings(waves["time"], waves["v(lock)"], VDD / 2, "fall")
    assert len(rises) == 1 and len(falls) == 0
    assert abs(rises[0] - LOCK_EXPECTED) < 3 * PERIOD


# --- refusals of benches/cosim.py

def test_missing_node_is_refused(tmp_path):
    so_path = tmp_path / "logic.vvp"
    so_path.write_text("")
    nodes = node_map()
    del nodes["pherr"]
    with pytest.raises(cosim.CosimError):
        cosim.lines(so_path, nodes, STRAPS)


def test_missing_build_is_refused(tmp_path):
    with pytest.raises(cosim.CosimError):
        cosim.lines(tmp_path / "none.vvp", node_map(), STRAPS)


@pytest.mark.parametrize("cfg", [{"band": 5, "trim": 16}, {"n": 13, "band": 16, "trim": 16},
                                 {"n": 13, "band": 5, "trim": 16, "mode": 16}])
def test_bad_straps_are_refused(tmp_path, cfg):
    so_path = tmp_path / "logic.vvp"
    so_path.write_text("")
    with pytest.raises(cosim.CosimError):
        cosim.lines(so_path, node_map(), cfg)


@pytest.mark.parametrize("writes", [[(30, 0, 7), (25, 3, 9)], [(4, 0, 7)], [(30, 16, 7)], [(30, 0, 256)]])
def test_bad_writes_are_refused(tmp_path, writes):
    so_path = tmp_path / "logic.vvp"
    so_path.write_text("")
    with pytest.raises(cosim.CosimError):
        cosim.lines(so_path, node_map(), STRAPS, writes=writes)


def test_mode_flags_and_integer_agree():
    assert cosim.mode_bits(STRAPS) == 0b0111
    assert cosim.mode_bits({"mode": 0b1011}) == 0b1011
    assert cosim.mode_bits({"trim_en": 1, "enable": 1}) == 0b1001


def test_missing_compiler_fails_loudly(tmp_path, monkeypatch):
    monkeypatch.setattr(shutil, "which", lambda name: None)
    with pytest.raises(cosim.CosimError):
        cosim.build(tmp_path)
