#!/usr/bin/env python3
# Drawn trim array resistance against code

import os
import pathlib
import re
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "trim_resistance"
sys.path.insert(0, str(ROOT / "layout"))
sys.path.insert(0, str(ROOT / "cells"))

# Corners of the trim at 27 C: process, resistor corner, supply on the gates,
# exponent of the core current in R, and the schematic currents at codes 0 and
# 31 (uA) from signoff sim signoff/bias.toml trimsweep --corner tt,slow_cold,fast_hot
CORNERS = {
    "tt": ("tt", "typical", 1.8, -1.91, 7.0975, 13.639),
    "slow_cold": ("ss", "low", 1.62, -2.02, 9.6182, 19.210),
    "fast_hot": ("ff", "high", 1.98, -1.805, 5.6174, 10.410),
}
TEST_CURRENT = 10e-6

CONFIG = """kind = "analog"
kit = "sky130"

[library]
cells = ["{cell}"]
layout = "build/trim_resistance/{cell}.gds"
schematic = "{schematic}"
parasitics = "rc"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27
"""


def write_layouts():
    import klayout.db as db
    import layers
    import passives
    import trim_array

    layout = db.Layout()
    layout.dbu = 0.001
    cell, ports = passives.trim_array(layout)
    names = {"ns": "top", "rgnd": "bot"}
    for net, points in ports.items():
        layer, area = points[0]
        layers.pin(cell, layer, names.get(net, net), area.left, area.bottom, area.right, area.top)
    layout.write(str(BUILD / "trim_array.gds"))

    # one unit alone, reached on the metal 1 of its heads
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("trim_unit")
    heads = passives.trim_unit(cell, 0, 0)
    passives.resistor_implants(cell, db.DBox(0, 0, passives.unit_width(), heads[1].top))
    for name, head in zip(("a", "b"), heads):
        layers.pin(cell, layers.MET1, name, head.left, head.bottom, head.right, head.top)
    strip = db.DBox(0, -1.6, passives.unit_width(), -1.0)
    passives.tap_strip(cell, strip)
    layers.pin(cell, layers.MET1, "vss", strip.left, strip.bottom, strip.right, strip.top)
    layout.write(str(BUILD / "trim_unit.gds"))
    stripes = "\n".join(trim_array.unit("x", "a", "b"))
    (BUILD / "trim_unit.sp").write_text(f".subckt trim_unit a b vss\n{stripes}\n.ends\n")


def extract(cell, schematic):
    config = BUILD / f"{cell}.toml"
    config.write_text(CONFIG.format(cell=cell, schematic=schematic))
    result = subprocess.run(["signoff", "extract", str(config.relative_to(ROOT))], cwd=ROOT, capture_output=True,
                            text=True)
    if result.returncode != 0:
        sys.exit(f"signoff extract failed:\n{result.stdout}{result.stderr}")
    netlist = ROOT / "build" / "extracted" / f"{cell}.spice"
    # Name the units as the schematic does. Magic calls them by their fixed-width
    # models, whose end resistance and corners differ from the schematic's device,
    # and only the wiring is to be compared here.
    text = re.sub(r"sky130_fd_pr__res_high_po_(\d+)p(\d+)", r"sky130_fd_pr__res_high_po w=\1.\2", netlist.read_text())
    kept = BUILD / f"{cell}_rc.spice"
    kept.write_text(text)
    return kept


def models(process, resistor):
    library = pathlib.Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "ngspice"
    passive = f"res_{resistor}__cap_{resistor}"
    return "\n".join([
        ".param mc_mm_switch=0 mc_pr_switch=0",
        f'.include "{library}/corners/{process}.spice"',
        f'.include "{library}/r+c/{passive}.spice"',
        f'.include "{library}/r+c/{passive}__lin.spice"',
        f'.include "{library}/corners/{process}/specialized_cells.spice"',
    ])


def unit_resistance(netlist, process, resistor):
    """Resistance of one unit from head metal to head metal."""
    deck = f"""* unit resistance
{models(process, resistor)}
.include "{netlist}"
.temp 27
xunit a 0 0 trim_unit
itest 0 a {TEST_CURRENT}
.control
op
let ohms = v(a) / {TEST_CURRENT}
echo "unit ohms $&ohms"
quit
.endc
.end
"""
    return float(re.search(r"unit ohms ([-+\d.eE]+)", simulate(deck))[1])


def simulate(deck):
    with tempfile.NamedTemporaryFile("w", suffix=".sp", dir=BUILD, delete=False) as handle:
        handle.write(deck)
    result = subprocess.run(["ngspice", "-b", handle.name], capture_output=True, text=True)
    return result.stdout + result.stderr


def units_in_path(code):
    """Units left in the string at a code."""
    import passives
    return passives.TRIM_UNITS - code


def sweep(netlist, process, resistor, vdd):
    """Resistance from top to bot at every code, with 10 uA forced into top."""
    deck = f"""* trim array resistance
{models(process, resistor)}
.include "{netlist}"
.temp 27
xarray top 0 t0 t1 t2 t3 t4 0 trim_array
itest 0 top {TEST_CURRENT}
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
.control
let code = 0
while code < 32
  alter vt0 dc = {vdd} * (floor(code / 1) - 2 * floor(code / 2))
  alter vt1 dc = {vdd} * (floor(code / 2) - 2 * floor(code / 4))
  alter vt2 dc = {vdd} * (floor(code / 4) - 2 * floor(code / 8))
  alter vt3 dc = {vdd} * (floor(code / 8) - 2 * floor(code / 16))
  alter vt4 dc = {vdd} * (floor(code / 16) - 2 * floor(code / 32))
  op
  let ohms = v(top) / {TEST_CURRENT}
  echo "code $&code ohms $&ohms"
  let code = code + 1
end
quit
.endc
.end
"""
    output = simulate(deck)
    found = {int(code): float(ohms) for code, ohms in re.findall(r"code (\d+) ohms ([-+\d.eE]+)", output)}
    if len(found) != 32:
        sys.exit(f"ngspice gave {len(found)} codes for {netlist}:\n{output[-3000:]}")
    return found


def main():
    BUILD.mkdir(parents=True, exist_ok=True)
    print("writing the trim array and a lone unit")
    write_layouts()
    print("extracting both with wire resistance (signoff extract, parasitics rc)")
    drawn_netlist = extract("trim_array", "cells/trim_array.sp")
    unit_netlist = extract("trim_unit", "build/trim_resistance/trim_unit.sp")
    schematic_netlist = ROOT / "cells" / "trim_array.sp"

    for name, (process, resistor, vdd, exponent, code0_ua, code31_ua) in CORNERS.items():
        print(f"\n{name}: {process}, resistor {resistor}, gates at {vdd} V, 27 C")
        schematic = sweep(schematic_netlist, process, resistor, vdd)
        extracted = sweep(drawn_netlist, process, resistor, vdd)

        # Take off the head resistance that Magic adds on top of the model's own,
        # measured on the lone unit, once for every unit left in the string.
        head = unit_resistance(unit_netlist, process, resistor) - unit_resistance(
            BUILD / "trim_unit.sp", process, resistor)
        print(f"Magic's heads add {head:.3f} ohm a unit on top of the model")
        drawn = {code: extracted[code] - units_in_path(code) * head for code in extracted}
        print(f"{'code':>4} {'schematic (ohm)':>16} {'drawn (ohm)':>12} {'difference (ohm)':>17} {'(%)':>7}")
        for code in range(32):
            difference = drawn[code] - schematic[code]
            print(f"{code:>4} {schematic[code]:>16.2f} {drawn[code]:>12.2f} {difference:>17.2f} "
                  f"{100 * difference / schematic[code]:>7.3f}")

        # rescale the end currents by the drawn resistance
        low = code0_ua * (drawn[0] / schematic[0]) ** exponent
        high = code31_ua * (drawn[31] / schematic[31]) ** exponent
        margin = 10 * min(10 - code0_ua, code31_ua - 10)
        drawn_margin = 10 * min(10 - low, high - 10)
        print(f"span margin: schematic {margin:.3f} %, drawn {drawn_margin:.3f} % "
              f"(code 0 {low:.4f} uA, code 31 {high:.4f} uA)")


if __name__ == "__main__":
    main()
