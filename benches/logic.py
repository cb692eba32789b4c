#!/usr/bin/env python3
# Decoder logic bench

import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
PDK_ROOT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
CELLS = PDK_ROOT / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
LIBERTY = CELLS / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"
CELL_MODELS = [CELLS / "verilog" / "primitives.v", CELLS / "verilog" / "sky130_fd_sc_hd.v"]
TESTBENCH = ROOT / "benches" / "bias_ctrl_tb.sv"
RTL = ROOT / "rtl" / "bias_ctrl.sv"

SELECT_CODES = 32
STEP_NS = 20

# Trim and ptrim patterns for the SPICE table
# Both buses are plain buffers, independent of test and sel, so the SPICE
# cell walks a one and a zero through the ten bits under every select code
# instead of counting through all 1024 codes.
BUS_PATTERNS = [0, 1023] + [1 << bit for bit in range(10)] + [1023 ^ 1 << bit for bit in range(10)]
SPICE_STEPS = SELECT_CODES * len(BUS_PATTERNS)


def run(command, log):
    """Run a tool in the log's folder, keep its output and stop the bench if it fails."""
    try:
        result = subprocess.run(command, capture_output=True, text=True, cwd=log.parent)
    except FileNotFoundError:
        sys.exit(f"logic: {command[0]} is not installed")
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.exit(f"logic: {command[0]} failed, see {log}")
    return result.stdout


def figure(text, name, source):
    """Read one 'name = N' line that a tool printed."""
    found = re.findall(rf"^{name} = (\d+)$", text, re.MULTILINE)
    if len(found) != 1:
        sys.exit(f"logic: {source} printed no single '{name} = N' line")
    return int(found[0])


def testbench(name, sources, work, defines=()):
    """Compile and run the testbench on one netlist of the decoder."""
    binary = work / f"{name}.vvp"
    run(["iverilog", "-g2012", *defines, "-o", str(binary), str(TESTBENCH), *map(str, sources)],
        work / f"{name}_compile.log")
    output = run(["vvp", "-n", str(binary)], work / f"{name}_sim.log")
    for line in output.splitlines():
        if line.startswith(("reset:", "table:", "fail:")):
            print(f"logic: {name} {line}")
    return figure(output, "failures", name), figure(output, "reset_unknown", name)


def synthesise(work):
    """Map the RTL onto the kit's cells with yosys."""
    netlist = work / "bias_ctrl_gates.v"
    script = (
        f"read_liberty -lib {LIBERTY}; read_verilog -sv {RTL}; synth -flatten -top bias_ctrl; "
        f"abc -liberty {LIBERTY}; opt_clean; insbuf -buf sky130_fd_sc_hd__buf_1 A X; "
        f"check -assert; stat; write_verilog -noattr -noexpr {netlist}"
    )
    run(["yosys", "-q", "-p", script], work / "yosys.log")

    # Refuse a netlist that still holds yosys's own gates
    text = netlist.read_text()
    if "$_" in text:
        sys.exit("logic: the gate netlist holds unmapped yosys cells")
    cells = len(re.findall(r"^\s*sky130_fd_sc_hd__\w+\s", text, re.MULTILINE))
    print(f"logic: gates, {cells} kit cells from yosys on {LIBERTY.name}")
    return netlist


def expected(test, select, trim, ptrim):
    """Decoder outputs for one combination of its inputs."""
    enables = [1 if test and k == select else 0 for k in range(10)]
    return enables + [1 - e for e in enables] + [(trim >> k) & 1 for k in range(5)] + [(ptrim >> k) & 1 for k in range(5)]


def spice_step(step):
    """test, sel, trim and ptrim at one step of the SPICE table, select code fastest."""
    select_code = step % SELECT_CODES
    bus = BUS_PATTERNS[step // SELECT_CODES]
    return select_code >> 4, select_code & 15, bus & 31, bus >> 5


def spice_deck(work):
    """Write the transistor-level deck that steps through the table."""
    select_pins = [f"sel{k}" for k in range(4)] + ["test"]
    bus_pins = [f"trim{k}" for k in range(5)] + [f"ptrim{k}" for k in range(5)]
    outputs = ([f"en{k}" for k in range(10)] + [f"en_b{k}" for k in range(10)]
               + [f"t{k}" for k in range(5)] + [f"pt{k}" for k in range(5)])
    stop = SPICE_STEPS * STEP_NS
    lines = [
        "* Decoder truth table on kit cells",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        "",
        "vdd vdd 0 {vdd}",
    ]

    # Count through the select codes with sel0 fastest
    lines.append("* select pins counting through every code behind 1 kOhm drivers")
    for bit, pin in enumerate(select_pins):
        half = STEP_NS * 2**bit
        lines.append(f"v{pin} {pin}_drive 0 pulse(0 {{vdd}} {half}n 1n 1n {half - 1}n {2 * half}n)")
        lines.append(f"r{pin} {pin}_drive {pin} 1k")

    # Walk the trim buses, one pattern for each pass of the select codes
    lines.append("* trim and ptrim pins walking a one and a zero behind 1 kOhm drivers")
    for bit, pin in enumerate(bus_pins):
        points = [f"0 {{vdd*{BUS_PATTERNS[0] >> bit & 1}}}"]
        for index in range(1, len(BUS_PATTERNS)):
            before, after = (BUS_PATTERNS[index - 1] >> bit & 1, BUS_PATTERNS[index] >> bit & 1)
            if before != after:
                edge = index * SELECT_CODES * STEP_NS
                points += [f"{edge}n {{vdd*{before}}}", f"{edge + 1}n {{vdd*{after}}}"]
        lines.append(f"v{pin} {pin}_drive 0 pwl(" + " ".join(points) + ")")
        lines.append(f"r{pin} {pin}_drive {pin} 1k")

    lines.append("")
    lines.append("xdut vdd 0 test sel0 sel1 sel2 sel3 trim0 trim1 trim2 trim3 trim4")
    lines.append("+ ptrim0 ptrim1 ptrim2 ptrim3 ptrim4")
    lines.append("+ " + " ".join(outputs) + " bias_ctrl")

    # Load each enable with the gates of one sink
    # Every en and en_b line drives one nfet_01v8_lvt 6/0.15, two
    # pfet_01v8_lvt 24/0.35 and one nfet_01v8 0.42/1 in its sink.
    lines.append("")
    lines.append("* sink gates on the enables")
    for name in outputs[:20]:
        lines += [
            f"xln_{name} 0 {name} 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58",
            f"xlp_{name} vdd {name} vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 ad=13.92 as=13.92 pd=96.58 ps=96.58",
            f"xld_{name} 0 {name} 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42",
        ]

    # Load each trim line with its switch fingers
    lines.append("* trim switches, 36, 18, 9, 5 and 3 fingers of nfet_01v8 10/0.15")
    for bit, fingers in enumerate([36, 18, 9, 5, 3]):
        width = 10 * fingers
        lines.append(
            f"xlt{bit} 0 t{bit} 0 0 sky130_fd_pr__nfet_01v8 w={width} l=0.15 "
            f"ad={0.29 * width:.2f} as={0.29 * width:.2f} pd={2 * width + 0.58:.2f} ps={2 * width + 0.58:.2f}"
        )
    lines.append("* ptrim switches, 260, 120, 60, 40 and 20 um of nfet_01v8_lvt at l 0.15")
    for bit, width in enumerate([260, 120, 60, 40, 20]):
        lines.append(
            f"xlpt{bit} 0 pt{bit} 0 0 sky130_fd_pr__nfet_01v8_lvt w={width} l=0.15 "
            f"ad={0.29 * width:.2f} as={0.29 * width:.2f} pd={2 * width + 0.58:.2f} ps={2 * width + 0.58:.2f}"
        )

    lines += [
        "",
        ".options interp",
        ".control",
        "set num_threads=1",
        f"tran 1n {stop}n",
        f"wrdata {work / 'truth.txt'} " + " ".join(f"v({name})" for name in outputs),
        ".endc",
        ".end",
    ]
    deck = work / "truth.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck, outputs


def spice_table(work):
    """Check the SPICE cell against the truth table in ngspice."""
    deck, outputs = spice_deck(work)
    run(["ngspice", "-b", str(deck)], work / "ngspice.log")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))

    # Read each code at the end of its step
    rows = []
    for line in (work / "truth.txt").read_text().splitlines():
        values = line.split()
        if values:
            rows.append([float(v) for v in values[1::2]])
    if len(rows) < SPICE_STEPS * STEP_NS or any(len(row) != len(outputs) for row in rows):
        sys.exit("logic: ngspice wrote a short or garbled table")

    failures = 0
    for step in range(SPICE_STEPS):
        sample = rows[(step + 1) * STEP_NS - 2]
        levels = [1 if v > 0.8 * vdd else 0 if v < 0.2 * vdd else None for v in sample]
        if levels != expected(*spice_step(step)):
            failures += 1
            if failures <= 8:
                print(f"logic: spice fail at test, sel, trim, ptrim {spice_step(step)}: {sample}")
    print(f"logic: spice table, {SPICE_STEPS} steps, {SELECT_CODES} select codes under "
          f"{len(BUS_PATTERNS)} trim patterns, {failures} failed")
    return failures


def main():
    work = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    work.mkdir(parents=True, exist_ok=True)

    # Run the testbench on the RTL
    print("logic: testbench on the RTL")
    rtl_failures, rtl_unknown = testbench("rtl", [RTL], work)

    # Run the same testbench on the gate netlist
    print("logic: testbench on the gate netlist")
    netlist = synthesise(work)
    gate_failures, gate_unknown = testbench(
        "gates", [netlist, *CELL_MODELS], work, ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"]
    )

    # Check the SPICE cell
    print(f"logic: SPICE cell in ngspice at {os.environ.get('SIGNOFF_CORNER', 'tt')}")
    spice_failures = spice_table(work)

    print(f"rtl_failures = {rtl_failures}")
    print(f"gate_failures = {gate_failures}")
    print(f"spice_failures = {spice_failures}")
    print(f"failures = {rtl_failures + gate_failures + spice_failures}")
    print(f"rtl_reset_unknown = {rtl_unknown}")
    print(f"gate_reset_unknown = {gate_unknown}")
    print(f"reset_unknown = {rtl_unknown + gate_unknown}")


if __name__ == "__main__":
    main()
