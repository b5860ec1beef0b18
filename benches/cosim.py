"""Control logic in ngspice decks through d_cosim."""
import hashlib
import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# The wrapper comes first, so its timescale holds for every file after it.
RTL = ["pll_ctrl_cosim.sv", "pll_pkg.sv", "pll_reset_sync.sv", "pll_fbcount.sv", "pll_watchdog.sv",
       "pll_regs.sv", "pll_trim.sv", "pll_seq.sv", "pll_ctrl.sv"]
VVP_NAME = "pll_ctrl_cosim.vvp"
KIT_BUFFER = "sky130_fd_sc_hd__buf_2"

# Bit order of the d_cosim vectors: index 0 is the vector's most significant bit.
INPUTS = (["ref", "rst_n", "fb", "pherr", "early"]
          + [f"mode{k}" for k in range(3, -1, -1)] + [f"cfg_n{k}" for k in range(4, -1, -1)]
          + [f"cfg_band{k}" for k in range(3, -1, -1)] + [f"cfg_trim{k}" for k in range(4, -1, -1)])
OUTPUTS = ([f"band{k}" for k in range(3, -1, -1)] + [f"trim{k}" for k in range(4, -1, -1)]
           + [f"n{k}" for k in range(4, -1, -1)] + ["pre", "en", "rstb", "lock", "ref_lost"]
           + [f"icp_scale{k}" for k in range(3, -1, -1)] + [f"status{k}" for k in range(7, -1, -1)])
ANALOG_INPUTS = ["ref", "rst_n", "fb", "pherr", "early"]
CODES = [f"band{k}" for k in range(4)] + [f"trim{k}" for k in range(5)] + [f"n{k}" for k in range(5)] + [
    "pre", "en", "rstb"]
MODE_BITS = {"enable": 0, "start": 1, "start_in_acquire": 2, "trim_en": 3}
EDGE = 100e-12            # dac_bridge rise and fall time
BRIDGE_DELAY = 1e-12      # adc_bridge and d_cosim delays (the XSPICE default is 1 ns)


class CosimError(Exception):
    """The logic could not be built or put into a deck."""


def _tool(name):
    path = shutil.which(name)
    if not path:
        raise CosimError(f"{name} not found: the logic cannot be co-simulated")
    return path


def build(folder):
    """Compile the logic for d_cosim into folder; return the path of the compiled object."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    iverilog = _tool("iverilog")

    # Find the Icarus shim beside ngspice's installation, where d_cosim loads it from
    library = Path(_tool("ngspice")).resolve().parents[1] / "lib" / "ngspice"
    for name in ("ivlng.so", "ivlng.vpi", "libvvp.so"):
        if not (library / name).is_file():
            raise CosimError(f"{library / name} missing: ngspice has no Icarus co-simulation")
    sources = [ROOT / "rtl" / name for name in RTL]
    missing = [str(path) for path in sources if not path.is_file()]
    if missing:
        raise CosimError("logic sources missing: " + ", ".join(missing))
    target = folder / VVP_NAME
    print(f"cosim: compiling the logic into {target}", flush=True)
    done = subprocess.run([iverilog, "-g2012", "-s", "pll_ctrl_cosim", "-o", str(target)] + [str(s) for s in sources],
                          capture_output=True, text=True)
    if done.returncode != 0 or not target.is_file():
        raise CosimError(f"iverilog failed ({done.returncode}):\n{done.stdout}{done.stderr}")
    return target


def mode_bits(cfg):
    """cfg_mode from cfg: either "mode" (an integer) or the flags enable, start,
    start_in_acquire and trim_en."""
    if "mode" in cfg:
        mode = int(cfg["mode"])
    else:
        flags = set(cfg) & set(MODE_BITS)
        mode = sum(1 << MODE_BITS[name] for name in flags if cfg[name])
    if not 0 <= mode < 16:
        raise CosimError(f"cfg mode {mode} is not a 4-bit value")
    return mode


def _straps(cfg):
    for key in ("n", "band", "trim"):
        if key not in cfg:
            raise CosimError(f"cfg lacks {key!r}")
    n, band, trim = int(cfg["n"]), int(cfg["band"]), int(cfg["trim"])
    if not (0 <= n < 32 and 0 <= band < 16 and 0 <= trim < 32):
        raise CosimError(f"strap out of range: n={n} band={band} trim={trim}")
    values = {"mode": (mode_bits(cfg), 4), "cfg_n": (n, 5), "cfg_band": (band, 4), "cfg_trim": (trim, 5)}
    bits = {}
    for name, (value, width) in values.items():
        for k in range(width):
            bits[f"{name}{k}"] = (value >> k) & 1
    return bits


def _writes_file(folder, writes):
    """Write the register writes as lines "cycle address value"; cycles count reference
    rising edges from the release of rst_n and must be 5 or more (the straps load before)."""
    rows = []
    last = 4
    for cycle, address, value in writes:
        cycle, address, value = int(cycle), int(address), int(value)
        if cycle <= last:
            raise CosimError(f"register write at cycle {cycle}: cycles must rise and start at 5")
        if not (0 <= address < 16 and 0 <= value < 256):
            raise CosimError(f"register write {address}, {value} out of range")
        rows.append(f"{cycle} {address} {value}")
        last = cycle
    text = "\n".join(rows) + "\n"
    path = Path(folder) / f"cosim_writes_{hashlib.sha1(text.encode()).hexdigest()[:10]}.txt"
    path.write_text(text)
    return path


def kit_include(folder, netlist=None):
    """The .include line of the kit buffer cell, written into folder, where no netlist is given;
    a netlist must hold it (its extracted layout, as the bench lists it)."""
    if netlist:
        if not re.search(rf"(?im)^\s*\.subckt\s+{KIT_BUFFER}\s", Path(netlist).read_text()):
            raise CosimError(f"{KIT_BUFFER} not in {netlist}: list it in the bench's cell")
        return []
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise CosimError("PDK_ROOT not set: no kit buffer cell")
    lib = Path(pdk) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    if not lib.is_file():
        raise CosimError(f"{lib} missing")
    text = lib.read_text()
    match = re.search(rf"(?ims)^\.subckt\s+{KIT_BUFFER}\s.*?^\.ends", text)
    if not match:
        raise CosimError(f"{KIT_BUFFER} not in {lib}")
    path = Path(folder) / "cosim_kit.spice"
    path.write_text(f"* kit cell of the logic's code outputs\n{match.group(0)}\n")
    return [f".include {path}"]


def lines(so_path, nodes, cfg, writes=None, vdd=1.8, netlist=None, hold=None, hold_until=1e-9):
    """Deck lines that put the logic into a deck.

    nodes: analog node names by key (band0..3, trim0..4, n0..4, pre, en, rstb, lock, ref,
    rst_n, fb, pherr, early; optional vdd and vss, default "vdd" and "0"; any other output
    of OUTPUTS, such as ref_lost or status4, is brought out through a dac_bridge alone).
    cfg: straps n, band, trim and the mode (see mode_bits). writes: optional register
    writes [(cycle, address, value)]. vdd: the supply in volts, for the bridges.
    netlist: the deck's cell netlist, to skip the kit buffer cell if it has it already.
    hold: optional preset levels {code: 0 or 1} that the code outputs keep from t = 0 to
    hold_until, while the logic's own outputs are still 0 before its straps load.
    """
    so_path = Path(so_path)
    if not so_path.is_file():
        raise CosimError(f"{so_path}: no compiled logic (run cosim.build first)")
    need = CODES + ["lock"] + ANALOG_INPUTS
    missing = [key for key in need if key not in nodes]
    if missing:
        raise CosimError("nodes missing: " + ", ".join(missing))
    unknown = [key for key in nodes if key not in OUTPUTS and key not in ANALOG_INPUTS and key not in ("vdd", "vss")]
    if unknown:
        raise CosimError("unknown node keys: " + ", ".join(unknown))
    supply, ground = nodes.get("vdd", "vdd"), nodes.get("vss", "0")
    straps = _straps(cfg)
    vdd = float(vdd)

    args = [str(so_path)]
    if writes:
        args.append(f"+writes+{_writes_file(so_path.parent, writes)}")
    sim_args = " ".join(f'"{arg}"' for arg in args)

    hold = dict(hold or {})
    wrong = [name for name in hold if name not in CODES or hold[name] not in (0, 1)]
    if wrong:
        raise CosimError("hold levels not 0 or 1 on a code output: " + ", ".join(wrong))
    high = [name for name in CODES if hold.get(name) == 1]
    low = [name for name in CODES if hold.get(name) == 0]

    inputs = [f"cosim_{name}" for name in ANALOG_INPUTS] + [
        "cosim_one" if straps[name] else "cosim_zero" for name in INPUTS[len(ANALOG_INPUTS):]]
    brought = [name for name in OUTPUTS if name in nodes]
    out = ["* control logic in co-simulation (bench elements: bridges and the Icarus model)"]
    out += kit_include(so_path.parent, netlist)
    out += [
        f"acosim_adc [{' '.join(nodes[name] for name in ANALOG_INPUTS)}] "
        f"[{' '.join(f'cosim_{name}' for name in ANALOG_INPUTS)}] cosim_adc",
        f".model cosim_adc adc_bridge in_low={vdd / 2:.4g} in_high={vdd / 2:.4g} "
        f"rise_delay={BRIDGE_DELAY:.3g} fall_delay={BRIDGE_DELAY:.3g}",
        "acosim_one cosim_one cosim_pullup",
        ".model cosim_pullup d_pullup",
        "acosim_zero cosim_zero cosim_pulldown",
        ".model cosim_pulldown d_pulldown",
        f"acosim [{' '.join(inputs)}] [{' '.join(f'cosim_{name}' for name in OUTPUTS)}] cosim_logic",
        f".model cosim_logic d_cosim simulation=\"ivlng\" sim_args=[{sim_args}] delay={BRIDGE_DELAY:.3g}",
        f"acosim_dac [{' '.join(f'cosim_h{name}' if name in hold else f'cosim_{name}' for name in brought)}] "
        f"[{' '.join(f'cosim_a{name}' if name in CODES else nodes[name] for name in brought)}] cosim_dac",
        f".model cosim_dac dac_bridge out_low=0 out_high={vdd:.4g} out_undef={vdd / 2:.4g} "
        f"t_rise={EDGE:.3g} t_fall={EDGE:.3g}",
    ]
    # Hold the preset codes until the straps have loaded
    # d_cosim's outputs are unknown until the logic loads its straps on the reference's first
    # falling edge, and the bridge gives an unknown half the supply; without the hold the pump's
    # N code would dip and discharge its sink gates.
    if hold:
        out += [f"Vcosim_hold cosim_vhold {ground} pwl(0 {vdd:.4g} {hold_until:.4g} {vdd:.4g} "
                f"{hold_until + EDGE:.4g} 0) $ bench element: preset hold",
                "acosim_hadc [cosim_vhold] [cosim_hold] cosim_adc",
                "acosim_hinv cosim_hold cosim_holdn cosim_inv"]
        out += [f"acosim_h{name} [cosim_{name} cosim_hold] cosim_h{name} cosim_or" for name in high]
        out += [f"acosim_h{name} [cosim_{name} cosim_holdn] cosim_h{name} cosim_and" for name in low]
        out += [f".model {name} {kind} rise_delay={BRIDGE_DELAY:.3g} fall_delay={BRIDGE_DELAY:.3g}"
                for name, kind in (("cosim_or", "d_or"), ("cosim_and", "d_and"), ("cosim_inv", "d_inverter"))]

    # Drive every code through its own kit buffer cell
    for name in CODES:
        out.append(f"Xcosim_b{name} cosim_a{name} {ground} {ground} {supply} {supply} {nodes[name]} {KIT_BUFFER}")
    return out
