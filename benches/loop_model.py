"""Loop model runner: compiles the real-number model (model/*.sv) with the logic (rtl/*.sv) in
Icarus (or Verilator) and runs it with a parameter file, a band table and plusargs.

    compiled = loop_model.compile(folder)
    figures = loop_model.run(compiled, folder, params_file, bands_file, n=13, tstop=25e-6)

run() returns the figures that the model prints ("name = number") and, under "out", the path
of its per-cycle file (t_ref_s phase_error_s vctl band trim lock pre). Any failure to compile,
run or report raises ModelError; nothing is read as a pass by default. A failed assertion is no
such failure: the run goes on, prints its $error and counts it in the figure failures.
"""
import math
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# Model sources in compile order (the package first, the top last).
MODEL = ["pll_model_pkg.sv", "pll_reference.sv", "pll_bias.sv", "pll_vmid.sv", "pll_pump.sv",
         "pll_pfd.sv", "pll_arbiter.sv", "pll_divider.sv", "pll_filter.sv", "pll_vco.sv", "pll_model.sv"]

# Keys that the parameter file must hold (SI units). Each clamp's curve is given by points K = 0 .. 7
# (clamp_lo_vK, clamp_lo_iK and clamp_hi_vK, clamp_hi_iK), vctl rising, current into vctl; at least
# the first two points of each clamp are required.
CLAMP_KEYS = [f"clamp_{side}_{kind}{k}" for side in ("lo", "hi") for k in (0, 1) for kind in "vi"]
PARAMS = ["fref", "kpd", "t_rst", "iu", "trim_step", "src_mismatch", "r_lpf", "c1", "c2", "vmid",
          "r_vmid", "vlo", "vhi", "arb_offset", "div_fmax", "t_bias", "vdd"] + CLAMP_KEYS

# Plusargs that the model reads; the last four warm the blocks while the loop runs.
PLUSARGS = ["n", "cfg_mode", "cfg_band", "cfg_trim", "vctl0", "vc1_0", "phase0", "tstop", "ref_stop_at",
            "ref_back_at", "ring_scale", "seed", "write_at", "write_addr", "write_data",
            "params_warm", "bands_warm", "warm_at", "warm_time"]

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")

# A failed immediate assertion's $error, as Icarus and Verilator print it
ASSERTION = re.compile(r"^(ERROR: \S+\.sv:\d+: |\[\d+\] %Error: \S+:\d+: Assertion failed in )", re.M)

# Verilator stops at the first $error unless its limit is raised; the model counts them itself
VERILATOR_ERROR_LIMIT = "+verilator+error+limit+1000000000"


class ModelError(Exception):
    """The model could not be compiled, run or read: its figures are void."""


def logic_sources(root=ROOT):
    """The logic's sources: packages first, the d_cosim wrapper left out."""
    files = sorted((root / "rtl").glob("*.sv"))
    files = [path for path in files if not path.name.endswith("_cosim.sv")]
    if not any(path.name == "pll_ctrl.sv" for path in files):
        raise ModelError(f"no rtl/pll_ctrl.sv under {root}")
    return [path for path in files if path.name.endswith("_pkg.sv")] + \
           [path for path in files if not path.name.endswith("_pkg.sv")]


def sources(root=ROOT, extra=()):
    return [root / "model" / name for name in MODEL] + logic_sources(root) + [Path(path) for path in extra]


def compile(folder, top="pll_model", extra=(), root=ROOT):
    """Compile the model and the logic (and extra files, e.g. a testbench) into folder/TOP.vvp."""
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise ModelError("iverilog or vvp is not installed")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    output = folder / f"{top}.vvp"
    command = ["iverilog", "-g2012", "-gassertions", "-s", top, "-o", str(output)]
    command += [str(path) for path in sources(root, extra)]
    done = subprocess.run(command, capture_output=True, text=True)
    (folder / f"{top}.compile.log").write_text(" ".join(command) + "\n" + done.stdout + done.stderr)
    if done.returncode != 0 or not output.is_file():
        raise ModelError(f"iverilog failed ({done.returncode}): {(done.stdout + done.stderr).strip()[:2000]}")
    return output


def compile_verilator(folder, top="pll_model", extra=(), root=ROOT):
    """Build the model and the logic with Verilator (--timing) into folder/verilator/; returns the
    binary, which run() takes in place of an Icarus image. The logic's files carry no timescale, so
    1ns/1ps is given for them; the model's own files set 1ns/1fs."""
    if shutil.which("verilator") is None:
        raise ModelError("verilator is not installed")
    folder = Path(folder)
    build = folder / "verilator"
    build.mkdir(parents=True, exist_ok=True)
    command = ["verilator", "--binary", "--timing", "--timescale", "1ns/1ps", "-Wno-fatal", "-Wno-lint",
               "-Wno-style", "-Wno-ZERODLY", "--top-module", top, "-Mdir", str(build), "-j", "1"]
    command += [str(path) for path in sources(root, extra)]
    done = subprocess.run(command, capture_output=True, text=True)
    (folder / f"{top}.verilator.log").write_text(" ".join(command) + "\n" + done.stdout + done.stderr)
    binary = build / f"V{top}"
    if done.returncode != 0 or not binary.is_file():
        raise ModelError(f"verilator failed ({done.returncode}); see {folder / (top + '.verilator.log')}")
    return binary


def write_params(path, values):
    """Write a parameter file from a dict; every required key must be there."""
    missing = [key for key in PARAMS if key not in values]
    if missing:
        raise ModelError("parameters missing: " + ", ".join(missing))
    lines = [f"{key} {float(value):.9g}" for key, value in values.items()]
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def write_bands(path, table, header=""):
    """Write a band table from {band: [(vctl, f_hz), ...]} (vctl rising, f = 0 where the ring stops)."""
    lines = [f"# {line}" for line in header.splitlines()]
    for band in sorted(table):
        for vctl, f in table[band]:
            lines.append(f"{band} {vctl:.4f} {max(f, 0.0):.6e}")
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def parse(text):
    """The figures that a run printed; lock_us and failures must be there and be numbers."""
    figures = {}
    for line in text.splitlines():
        found = FIGURE.match(line)
        if found and found.group(1) != "verdict":
            try:
                figures[found.group(1)] = float(found.group(2))
            except ValueError:
                raise ModelError(f"figure {found.group(1)} is not a number: {found.group(2)}") from None
    for name in ("lock_us", "failures"):
        if name not in figures or not math.isfinite(figures[name]):
            raise ModelError(f"the model printed no {name}")
    if figures["failures"] < 0:
        raise ModelError("the model could not read its inputs")
    return figures


def run(compiled, folder, params_file, bands_file, name="model", bench_args=None, **plusargs):
    """Run a compiled model; returns its figures, with the per-cycle file's path under 'out' and
    the run's printed text under 'log'. bench_args are plusargs for a testbench around the model."""
    unknown = [key for key in plusargs if key not in PLUSARGS]
    if unknown:
        raise ModelError("unknown plusargs: " + ", ".join(unknown))
    folder = Path(folder)
    out = folder / f"{name}.cycles.txt"
    compiled = Path(compiled)
    simulator = ["vvp", "-n", str(compiled)] if compiled.suffix == ".vvp" else [str(compiled.resolve()),
                                                                               VERILATOR_ERROR_LIMIT]
    command = simulator + [f"+params={Path(params_file).resolve()}",
               f"+bands={Path(bands_file).resolve()}", f"+out={out.resolve()}"]
    command += [f"+{key}={value}" for key, value in plusargs.items()]
    command += [f"+{key}={value}" for key, value in (bench_args or {}).items()]
    done = subprocess.run(command, capture_output=True, text=True, cwd=folder)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(" ".join(command) + "\n" + log)
    reports = len(ASSERTION.findall(log))
    if done.returncode != 0 or re.search(r"(?m)^(error|ERROR|VVP ERROR|FATAL|%Error)", ASSERTION.sub("", log)):
        raise ModelError(f"model run {name} failed ({done.returncode}); see {folder / (name + '.log')}")
    figures = parse(log)
    if reports > figures["failures"]:
        raise ModelError(f"model run {name}: {reports} failed assertions reported, failures = "
                         f"{figures['failures']:.0f}; see {folder / (name + '.log')}")
    if not out.is_file():
        raise ModelError(f"model run {name} wrote no {out.name}")
    figures["out"] = out
    figures["log"] = done.stdout
    return figures


def read_cycles(path):
    """The per-cycle file as a list of dicts (phase_error_s is nan where no fb edge was near)."""
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split()
        if len(words) != 7:
            raise ModelError(f"{path}:{number}: {len(words)} columns, not 7")
        try:
            rows.append({"t_ref_s": float(words[0]), "phase_error_s": float(words[1]), "vctl": float(words[2]),
                         "band": int(words[3]), "trim": int(words[4]), "lock": int(words[5]), "pre": int(words[6])})
        except ValueError:
            raise ModelError(f"{path}:{number}: a value that is not a number") from None
    if not rows:
        raise ModelError(f"{path}: no cycles")
    return rows
