# Trim sweep under both definitions of the resistor unit
import os
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "cells"))

import trim_array  # noqa: E402
from model.blocks import Simulator, read_figures  # noqa: E402

SWEEP = ROOT / "benches" / "trimsweep.sp"
TRIM_TEMP = 27
TEST_CURRENT = 10e-6
KIT_MODEL = "sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__res_high_po_5p73.model.spice"
KIT_CORNERS = "sky130A/libs.tech/ngspice/r+c"
FIXED_WIDTH = "sky130_fd_pr__res_high_po_5p73"
PLAIN = "plain_res_high_po_5p73"
SWEEP_FIGURES = ("i_code0_ua", "i_code16_ua", "i_code31_ua", "step_min_pct", "step_max_pct", "span_margin_pct")

# Trim stripes as Magic names them, or as the schematic writes them
STRIPE = re.compile(rf"\b(?:{FIXED_WIDTH}\b|sky130_fd_pr__res_high_po w={trim_array.STRIPE_WIDTH}(?![\d.]))")
RESCAP = re.compile(r"rescap/res_(low|typical|high)__cap_(low|typical|high)(__lin)?\.spice")
PARAMETERS = re.compile(r"parameters_(?:(res|cap)_(?:low|nom|high)|fet_(tt|ss|ff|sf|fs))\.spice")
SUBCIRCUIT_PARAMETERS = re.compile(r"^\.param\s+w\s*=.*$", re.MULTILINE)


def say(text):
    print(f"resistor: {text}", flush=True)


def resistor_corner(header):
    """The resistor and capacitor corner of the header's model files."""
    found = {match[:2] for match in RESCAP.findall(header)}
    if len(found) != 1:
        raise ValueError(f"the header names {len(found)} resistor corners, not one")
    return found.pop()


def typical_header(header):
    """The header with the typical resistor, capacitor and transistor parameters in place of the corner's.

    The generic resistor's width follows the transistors' poly bias, so the
    transistor parameters must be typical too."""
    if len(PARAMETERS.findall(header)) != 3:
        raise ValueError("the header has no resistor, capacitor and transistor parameter files")
    resistor_corner(header)
    text = PARAMETERS.sub(lambda match: f"parameters_{match[1]}_nom.spice" if match[1] else "parameters_fet_tt.spice",
                          header)
    return RESCAP.sub(lambda match: f"rescap/res_typical__cap_typical{match[3] or ''}.spice", text)


def kit_parameter(text, name):
    match = re.search(rf"^\+?\s*{name}\s*=\s*([-+0-9.eE]+)", text, re.MULTILINE)
    if not match:
        raise ValueError(f"no value of {name} in the kit's corner file")
    return float(match[1])


def plain_subcircuit(kit, resistor, capacitor):
    """The kit's plain fixed-width model, renamed, with the corner's spread and capacitances of its own."""
    model = (kit / KIT_MODEL).read_text()
    spread = (kit / KIT_CORNERS / f"res_{resistor}__cap_{capacitor}__lin.spice").read_text()
    capacitances = (kit / KIT_CORNERS / f"res_{resistor}__cap_{capacitor}.spice").read_text()
    values = {
        "var_mult": kit_parameter(spread, "sky130_fd_pr__res_high_po__var_mult"),
        "crpf_precision": kit_parameter(capacitances, "crpf_precision"),
        "crpfsw_precision_16_2": kit_parameter(capacitances, "crpfsw_precision_16_2"),
    }
    if len(SUBCIRCUIT_PARAMETERS.findall(model)) != 1 or f".subckt  {FIXED_WIDTH} " not in model:
        raise ValueError("the kit's plain model is not laid out as expected")

    # Give the subcircuit its own copies, so that the combined set's globals of the same names stay untouched
    text = model.replace(FIXED_WIDTH, PLAIN).replace("sky130_fd_pr__res_high_po__var_mult", "var_mult")
    own = "+ " + " ".join(f"{name} = {value:g}" for name, value in values.items())
    text = SUBCIRCUIT_PARAMETERS.sub(lambda match: f"{match[0]}\n{own}", text)
    return text, values["var_mult"]


def plain_netlist(text, model_path):
    """The netlist with every trim stripe on the plain model, and the other resistors as they were."""
    lines = [f".include {model_path}"]
    count = 0
    for line in text.splitlines():
        if not line.lstrip().startswith("*") and STRIPE.search(line):
            line = STRIPE.sub(PLAIN, line)
            count += 1
        lines.append(line)
    return "\n".join(lines) + "\n", count


def sweep_body():
    """The trim sweep testbench without its title and includes."""
    lines = SWEEP.read_text().splitlines()[1:]
    return "\n".join(line for line in lines if not line.lower().startswith(".include")) + "\n"


def unit_body(model):
    stripes = "\n".join(f"x{letter} a 0 0 {model} l={trim_array.STRIPE_LENGTH}"
                        for letter in trim_array.STRIPE_NAMES[:trim_array.STRIPES])
    return f"""{stripes}
itest 0 a {TEST_CURRENT}
.control
op
let unit_ohm = v(a)/{TEST_CURRENT}
echo unit_ohm = $&unit_ohm
.endc
.end
"""


def spread_pct(value, typical):
    return 100 * (value / typical - 1)


def run(folder, header, netlist, vdd):
    kit = pathlib.Path(os.environ["PDK_ROOT"])
    header_text = pathlib.Path(header).read_text()
    netlist_text = pathlib.Path(netlist).read_text()
    resistor, capacitor = resistor_corner(header_text)
    say(f"trim sweep at {TRIM_TEMP} C and {vdd:g} V, resistor corner {resistor}")
    say("Rab, Rz and the filter resistor stay on the generic definition in both runs")

    # Write the plain definition at the corner and at typical, and the netlists that use them
    paths = {}
    for label, corner in (("corner", (resistor, capacitor)), ("typical", ("typical", "typical"))):
        model, var_mult = plain_subcircuit(kit, *corner)
        model_path = folder / f"{PLAIN}_{label}.spice"
        model_path.write_text(model)
        rewritten, count = plain_netlist(netlist_text, model_path)
        least = trim_array.STRIPES * (trim_array.FIXED_UNITS + 2 ** len(trim_array.SWITCHES) - 1)
        if count < least:
            raise ValueError(f"found {count} trim stripes in the netlist, fewer than the array's {least}")
        paths[label] = folder / f"netlist_plain_{label}.spice"
        paths[label].write_text(rewritten)
        say(f"wrote {model_path.name} (var_mult {var_mult:g}) and moved {count} stripes to it")
    typical_path = folder / "header_typical.spice"
    typical_path.write_text(typical_header(header_text))

    # Simulate the unit and the sweep under each definition
    definitions = {
        "generic": (Simulator(header, netlist, folder / "generic"),
                    Simulator(typical_path, netlist, folder / "generic_typical"), FIXED_WIDTH),
        "plain": (Simulator(header, paths["corner"], folder / "plain"),
                  Simulator(header, paths["typical"], folder / "plain_typical"), PLAIN),
    }
    for name, (corner, typical, model) in definitions.items():
        say(f"{name} definition")
        unit = read_figures(corner.run("unit", corner.deck("Unit", unit_body(model), TRIM_TEMP, vdd)), ["unit_ohm"])
        reference = read_figures(typical.run("unit", typical.deck("Unit", unit_body(model), TRIM_TEMP, vdd)),
                                 ["unit_ohm"])
        figures = read_figures(corner.run("trimsweep", corner.deck("Trim sweep", sweep_body(), TRIM_TEMP, vdd)),
                               SWEEP_FIGURES)
        print(f"{name}_unit_ohm = {unit['unit_ohm']:.3f}")
        print(f"{name}_unit_typical_ohm = {reference['unit_ohm']:.3f}")
        print(f"{name}_unit_spread_pct = {spread_pct(unit['unit_ohm'], reference['unit_ohm']):.3f}")
        for figure in SWEEP_FIGURES:
            print(f"{name}_{figure} = {figures[figure]:.4f}", flush=True)


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve()
    run(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_VDD"]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
