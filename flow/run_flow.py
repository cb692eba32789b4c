#!/usr/bin/env python3
# Decoder through the stock OpenROAD flow

import os
import pathlib
import re
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
FLOW_DIR = ROOT / "flow"
FLOW_HOME = pathlib.Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
PDK_ROOT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
CELLS = PDK_ROOT / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
CELL_MODELS = [CELLS / "verilog" / "primitives.v", CELLS / "verilog" / "sky130_fd_sc_hd.v"]
CORNER_LIBS = {
    "slow": CELLS / "lib" / "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast": CELLS / "lib" / "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}
THREADS = 2
PERIOD_NS = 10.0


def fail(message):
    sys.exit(f"flow: {message}")


def run(command, log, env=None):
    """Run a tool, keep its output in a log and stop the flow if it fails."""
    with open(log, "w") as handle:
        try:
            result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, env=env, cwd=log.parent)
        except FileNotFoundError:
            fail(f"{command[0]} is not installed")
    if result.returncode != 0:
        fail(f"{pathlib.Path(command[0]).name} failed, see {log}")
    return log.read_text()


def value(text, name, source):
    """Read the one number that a report gives under a name."""
    found = re.findall(rf"^{name} (-?[\d.]+(?:e-?\d+)?)$", text, re.MULTILINE)
    if len(found) != 1:
        fail(f"{source} gave no single '{name}' line")
    return float(found[0])


def stock_flow(work):
    """Run the stock flow from synthesis to the final GDS and its DRC."""
    make = [
        "make", "-C", str(FLOW_HOME),
        f"DESIGN_CONFIG={FLOW_DIR / 'config.mk'}",
        f"BIAS_FLOW_DIR={FLOW_DIR}",
        f"WORK_HOME={work}",
        f"NUM_CORES={THREADS}",
    ]
    start = time.monotonic()
    print("flow: synthesis, floorplan, placement, routing and finish")
    run(make + ["finish"], work / "make_finish.log")
    print(f"flow: finished in {time.monotonic() - start:.0f} s")
    print("flow: KLayout DRC of the final GDS")
    run(make + ["drc"], work / "make_drc.log")


def corner_report(work, results, corner):
    """Time the final design at one Liberty corner and count its net misses."""
    env = dict(os.environ, RESULTS_DIR=str(results), TIMING_LIB=str(CORNER_LIBS[corner]),
               TIMING_SDC=str(FLOW_DIR / "constraint.sdc"))
    log = work / f"report_{corner}.log"
    text = run(["openroad", "-exit", "-no_init", "-threads", "1", str(FLOW_DIR / "report.tcl")], log, env)
    report = {name: value(text, name, log.name) for name in (
        "setup_slack_ns", "hold_slack_ns", "slew_violations",
        "capacitance_violations", "fanout_violations", "antenna_violations")}
    if max(report["setup_slack_ns"], report["hold_slack_ns"]) > PERIOD_NS:
        fail(f"{corner} slack is beyond the {PERIOD_NS} ns frame, so no path was timed")
    print(f"flow: {corner}, setup slack {report['setup_slack_ns']:.3f} ns, "
          f"hold slack {report['hold_slack_ns']:.3f} ns")
    return report


def route_markers(reports):
    """Count the detailed router's DRC markers."""
    report = reports / "5_route_drc.rpt"
    if not report.exists():
        fail(f"no {report.name}")
    return len(re.findall(r"violation type", report.read_text(), re.IGNORECASE))


def klayout_markers(reports):
    """Count the KLayout DRC items on the final GDS."""
    database = reports / "6_drc.lyrdb"
    if not database.exists():
        fail(f"no {database.name}")
    text = database.read_text()
    if "</report-database>" not in text:
        fail(f"{database.name} is cut short")
    return text.count("<item>")


def netlist_failures(work, results):
    """Run the decoder testbench on the flow's final netlist."""
    binary = work / "final.vvp"
    sources = [ROOT / "benches" / "bias_ctrl_tb.sv", results / "6_final.v", *CELL_MODELS]
    run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-o", str(binary), *map(str, sources)],
        work / "final_compile.log")
    text = run(["vvp", "-n", str(binary)], work / "final_sim.log")
    found = re.findall(r"^(failures|reset_unknown) = (\d+)$", text, re.MULTILINE)
    if len(found) != 2:
        fail("the testbench on the final netlist printed no result")
    return sum(int(count) for _, count in found)


def main():
    work = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")) / "orfs"
    work.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()

    stock_flow(work)
    results = work / "results" / "sky130hd" / "bias_ctrl" / "base"
    reports = work / "reports" / "sky130hd" / "bias_ctrl" / "base"

    # Time both corners on the final design
    slow = corner_report(work, results, "slow")
    fast = corner_report(work, results, "fast")

    # Count what the flow left
    routing = route_markers(reports)
    drc = klayout_markers(reports)
    antenna = int(slow["antenna_violations"])
    nets = sum(int(report[name]) for report in (slow, fast)
               for name in ("slew_violations", "capacitance_violations", "fanout_violations"))
    print(f"flow: {routing} router markers, {drc} KLayout DRC items, {antenna} antenna "
          f"and {nets} slew, capacitance or fanout misses")

    # Check the final netlist against the truth table
    mismatches = netlist_failures(work, results)
    print(f"flow: final netlist, {mismatches} testbench failures")
    if mismatches:
        fail("the final netlist does not do what the RTL does, so its figures stand for nothing")

    print(f"flow: {time.monotonic() - start:.0f} s in all")
    print(f"route_markers = {routing}")
    print(f"drc_items = {drc}")
    print(f"antenna_violations = {antenna}")
    print(f"net_violations = {nets}")
    print(f"violations = {routing + drc + antenna + nets}")
    print(f"setup_slow_ns = {slow['setup_slack_ns']:.3f}")
    print(f"hold_slow_ns = {slow['hold_slack_ns']:.3f}")
    print(f"setup_fast_ns = {fast['setup_slack_ns']:.3f}")
    print(f"hold_fast_ns = {fast['hold_slack_ns']:.3f}")
    print(f"slack_slow_ns = {min(slow['setup_slack_ns'], slow['hold_slack_ns']):.3f}")
    print(f"slack_fast_ns = {min(fast['setup_slack_ns'], fast['hold_slack_ns']):.3f}")


if __name__ == "__main__":
    main()
