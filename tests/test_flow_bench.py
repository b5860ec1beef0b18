"""Flow bench report reading"""
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import flow  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


# --- detailed route log

def test_clean_route_reads_last_count_and_final_antenna_check():
    log = case("flow_route_clean.log")
    assert flow.routing_violations(log) == 0
    assert flow.antenna_violations(log) == 0


def test_rerouted_log_reads_the_last_route_only():
    # The last route ends on 3 after 1 and 9; its antenna check finds 2 pins, the earlier ones 4 and 5.
    log = case("flow_route_rerouted.log")
    assert flow.routing_violations(log) == 3
    assert flow.antenna_violations(log) == 2


def test_unfinished_route_fails():
    log = case("flow_route_unfinished.log")
    with pytest.raises(flow.ReportError):
        flow.routing_violations(log)
    with pytest.raises(flow.ReportError):
        flow.antenna_violations(log)


@pytest.mark.parametrize("edit", [
    lambda log: "",                                                                        # empty log
    lambda log: log.replace("Number of violations = 0.", "Number of violations = O."),    # garbled count
    lambda log: log.replace("Number of violations = 0.", "Number of violations = -1."),   # negative count
    lambda log: log.replace("[INFO DRT-0194] Start detail routing.\n", ""),               # no start line
])
def test_garbled_route_count_fails(edit):
    with pytest.raises(flow.ReportError):
        flow.routing_violations(edit(case("flow_route_clean.log")))


@pytest.mark.parametrize("edit", [
    lambda log: log.split("[INFO DRT-0180]")[0],                                           # no check after the route
    lambda log: log.replace("Found 0 pin violations.", "Found many pin violations."),      # garbled
    lambda log: log.replace("[INFO ANT-0001] Found 0 pin violations.\n", ""),              # pin line missing
    lambda log: log.replace("Found 0 net violations.", "Found 3 net violations."),         # nets without pins
])
def test_garbled_antenna_check_fails(edit):
    with pytest.raises(flow.ReportError):
        flow.antenna_violations(edit(case("flow_route_clean.log")))


# --- timing reports

def test_timing_known_answer_keeps_sign_and_section():
    assert flow.timing(case("flow_timing_slow.log"), "slow") == (pytest.approx(-0.070), pytest.approx(0.552))
    assert flow.timing(case("flow_timing_fast.log"), "fast") == (pytest.approx(1.333), pytest.approx(0.096))


def test_timing_of_the_wrong_corner_fails():
    with pytest.raises(flow.ReportError):
        flow.timing(case("flow_timing_slow.log"), "fast")


@pytest.mark.parametrize("edit", [
    lambda report: "",                                                              # empty report
    lambda report: case("flow_timing_cut.log"),                                     # cut short
    lambda report: report.replace("worst slack max -0.070", "worst slack max INF"),  # no path timed
    lambda report: report.replace("worst slack min 0.552", "worst slack min 0.5.2"),  # garbled
    lambda report: report.replace("worst slack min 0.552\n", ""),                   # hold line missing
    lambda report: report.replace("section hold\n", ""),                            # hold section missing
    lambda report: report.replace("worst slack min 0.552", "worst slack max 0.552"),  # hold read as setup
    lambda report: report + "corner fast\n",                                        # two corners in one
])
def test_garbled_timing_fails(edit):
    with pytest.raises(flow.ReportError):
        flow.timing(edit(case("flow_timing_slow.log")), "slow")


@pytest.mark.parametrize("slacks, expected", [
    ({"slow": (-0.070, 0.552), "fast": (1.333, 0.096)}, (-0.070, 0.096)),
    ({"fast": (1.333, 0.096), "slow": (-0.070, 0.552)}, (-0.070, 0.096)),
    ({"slow": (2.0, -0.010), "fast": (0.5, 0.300)}, (0.5, -0.010)),
    ({"fast": (0.5, 0.300), "slow": (2.0, -0.010)}, (0.5, -0.010)),
])
def test_worst_over_corners_in_either_order(slacks, expected):
    assert flow.worst(slacks) == pytest.approx(expected)


def test_worst_of_no_corner_fails():
    with pytest.raises(flow.ReportError):
        flow.worst({})


def test_size_known_answer_and_missing_section():
    assert flow.size(case("flow_timing_slow.log")) == (1209, pytest.approx(12263.0), pytest.approx(25600.0))
    with pytest.raises(flow.ReportError):
        flow.size(case("flow_timing_slow.log").replace("section size\n", ""))


# --- the bench around a stand-in flow

FAKE_FLOW = """timing:
\tmkdir -p $(RUN)/logs/sky130hd/pll_ctrl/base
\t@echo "Running floorplan.tcl, stage 2_1_floorplan"
\t{body}
"""


def bench_command(tmp_path, body):
    """benches/flow.py with a stand-in flow/Makefile, and sign-off's variables: (command, env)."""
    stand_in = tmp_path / "flow"
    stand_in.mkdir()
    (stand_in / "Makefile").write_text(FAKE_FLOW.format(body=body))
    tools = tmp_path / "bin"
    tools.mkdir()
    for name in ("yosys", "openroad"):
        (tools / name).write_text("#!/bin/sh\nexit 1\n")
        (tools / name).chmod(0o755)
    env = {"SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n", "SIGNOFF_DIR": str(tmp_path / "run"),
           "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27", "FLOW_HOME": str(tmp_path),
           "PDK_ROOT": str(tmp_path), "PATH": f"{tools}:/usr/bin:/bin"}
    code = (f"import sys; sys.path.insert(0, {str(Path(flow.__file__).parent)!r}); import flow; "
            f"from pathlib import Path; flow.FLOW = Path({str(stand_in)!r}); sys.exit(flow.main())")
    return [sys.executable, "-c", code], env


def run_bench(tmp_path, body):
    """Run benches/flow.py with a stand-in flow; returns the finished process."""
    command, env = bench_command(tmp_path, body)
    return subprocess.run(command, env=env, capture_output=True, text=True, timeout=60)


def test_bench_prints_figures_from_the_reports(tmp_path):
    body = (f"cp {CASES}/flow_route_rerouted.log $(RUN)/logs/sky130hd/pll_ctrl/base/5_2_route.log\n"
            f"\tcp {CASES}/flow_timing_slow.log $(RUN)/timing_slow.log\n"
            f"\tcp {CASES}/flow_timing_fast.log $(RUN)/timing_fast.log")
    done = run_bench(tmp_path, body)
    assert done.returncode == 0, done.stderr
    assert "flow: stage 2_1_floorplan" in done.stdout
    for line in ("violations = 5", "setup_slack_ns = -0.070", "hold_slack_ns = 0.096", "cells = 1209"):
        assert line in done.stdout.splitlines()


def test_bench_fails_when_the_flow_fails(tmp_path):
    done = run_bench(tmp_path, "false")
    assert done.returncode != 0
    assert "violations" not in done.stdout and "slack" not in done.stdout


def test_bench_kills_its_flow_on_sigterm(tmp_path):
    print("a SIGTERM, as sign-off's time-out sends, ends the bench and the flow under it")
    command, env = bench_command(tmp_path, "sleep 40")
    process = subprocess.Popen(command, env=env, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    assert "flow: stage 2_1_floorplan" in process.stdout.readline() + process.stdout.readline()
    below = flow.descendants(process.pid)
    assert below
    process.send_signal(signal.SIGTERM)
    assert process.wait(timeout=20) != 0
    alive = [pid for pid in below if Path(f"/proc/{pid}").exists()
             and Path(f"/proc/{pid}/stat").read_text().split(") ")[1][0] != "Z"]
    assert not alive
    assert "slack_ns" not in process.stdout.read()


def test_bench_fails_on_a_missing_report(tmp_path):
    body = (f"cp {CASES}/flow_route_clean.log $(RUN)/logs/sky130hd/pll_ctrl/base/5_2_route.log\n"
            f"\tcp {CASES}/flow_timing_slow.log $(RUN)/timing_slow.log")
    done = run_bench(tmp_path, body)
    assert done.returncode != 0
    assert "timing_fast.log" in done.stderr
    assert "slack_ns" not in done.stdout


def test_bench_fails_outside_signoff(tmp_path):
    done = subprocess.run([sys.executable, flow.__file__], env={"PATH": "/usr/bin:/bin"},
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "SIGNOFF_DIR" in done.stderr
