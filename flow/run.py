"""Calibration logic through the stock OpenROAD flow and OpenSTA."""

import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "flow"
NUMBER = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"


def fail(message):
    sys.exit(f"flow: {message}")


def read(path):
    if not path.is_file():
        fail(f"missing report {path.relative_to(ROOT)}")
    return path.read_text()


def main():
    flow_home = os.environ.get("FLOW_HOME", "")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        fail("FLOW_HOME does not hold OpenROAD-flow-scripts")
    platform = Path(flow_home) / "platforms" / "ihp-sg13g2"
    for tool in ("make", "yosys", "openroad", "klayout"):
        if shutil.which(tool) is None:
            fail(f"missing tool {tool}")

    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    results = WORK / "results" / "ihp-sg13g2" / "calibration" / "base"
    logs = WORK / "logs" / "ihp-sg13g2" / "calibration" / "base"
    reports = WORK / "reports" / "ihp-sg13g2" / "calibration" / "base"

    # yosys's abc hangs under a long TMPDIR
    env = dict(os.environ, TMPDIR="/tmp", KAPMOD_ROOT=str(ROOT), WORK_HOME=str(WORK), NUM_CORES="2")
    start = time.monotonic()
    with open(WORK / "flow.log", "w") as log:
        make = subprocess.run(["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={ROOT}/flow/config.mk",
                               "finish"], cwd=WORK, env=env, stdout=log, stderr=subprocess.STDOUT)
    if make.returncode != 0:
        print("".join(read(WORK / "flow.log").splitlines(keepends=True)[-30:]))
        fail(f"make finish exited with {make.returncode}, log in build/flow/flow.log")

    # detailed router: its last iteration and its report must agree
    route_log = read(logs / "5_2_route.log")
    counts = re.findall(r"Number of violations = (\d+)", route_log)
    if not counts:
        fail("no violation count in 5_2_route.log")
    listed = len(re.findall(r"^violation type:", read(reports / "5_route_drc.rpt"), re.M))
    if listed != int(counts[-1]):
        fail(f"route report lists {listed} violations against {counts[-1]} in the log")

    # one corner loaded at a time
    slacks = {}
    for corner, lib in (("slow", "sg13g2_stdcell_slow_1p08V_125C.lib"),
                        ("fast", "sg13g2_stdcell_fast_1p32V_m40C.lib")):
        sta_env = dict(env, RESULTS_DIR=str(results), CORNER=corner, CORNER_LIB=str(platform / "lib" / lib))
        sta = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", "-threads", "1",
                              str(ROOT / "flow" / "sta.tcl")], cwd=WORK, env=sta_env,
                             capture_output=True, text=True)
        output = sta.stdout + sta.stderr
        (WORK / f"sta_{corner}.log").write_text(output)
        if sta.returncode != 0:
            fail(f"OpenSTA at {corner} exited with {sta.returncode}, log in build/flow/sta_{corner}.log")
        warnings = [line for line in output.splitlines() if re.match(r"(Warning|Error|\[(WARNING|ERROR))", line)]
        if warnings:
            print("\n".join(warnings))
            fail(f"OpenSTA at {corner} warned, log in build/flow/sta_{corner}.log")
        match = re.search(rf"^corner {corner} setup_ns {NUMBER} hold_ns {NUMBER}$", output, re.M)
        if not match:
            fail(f"no slack line from OpenSTA at {corner}")
        slacks[corner] = (float(match.group(1)), float(match.group(2)))
        print(f"{corner}: setup slack {slacks[corner][0]:.3f} ns, hold slack {slacks[corner][1]:.3f} ns")

    # cells other than fillers
    report = read(logs / "6_report.log")
    total = re.search(r"^\s*Total\s+(\d+)\s", report, re.M)
    fill = re.search(r"^\s*Fill cell\s+(\d+)\s", report, re.M)
    if not total or not fill:
        fail("no cell type report in 6_report.log")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow time: wall {time.monotonic() - start:.0f} s, cpu {usage.ru_utime + usage.ru_stime:.0f} s")
    print(f"cell_count = {int(total.group(1)) - int(fill.group(1))}")
    print(f"setup_slack_ns = {min(setup for setup, _ in slacks.values()):.3f}")
    print(f"hold_slack_ns = {min(hold for _, hold in slacks.values()):.3f}")
    print(f"route_violations = {counts[-1]}")


if __name__ == "__main__":
    main()
