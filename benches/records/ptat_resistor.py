# PTAT trim law and proportionality under both definitions of the resistor unit
import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "cells"))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import ptrim_array  # noqa: E402
import resistor  # noqa: E402
import trim_array  # noqa: E402
from model.blocks import Simulator, read_figures  # noqa: E402

TRIM_TEMP = 27
BENCHES = {
    "ptat_trimsweep": ("PTAT trim sweep", ("i_code0_ua", "i_code16_ua", "i_code31_ua", "step_min_pct",
                                           "step_max_pct", "span_margin_pct")),
    "ptat_prop": ("PTAT proportionality", ("trimmed_code", "departure_0_pct", "departure_110_pct", "prop_pct")),
}


def say(text):
    print(f"ptat_resistor: {text}", flush=True)


def least_stripes():
    """The 5.73 um stripes of the core's array and of the PTAT array together."""
    core = trim_array.STRIPES * (trim_array.FIXED_UNITS + 2 ** len(trim_array.SWITCHES) - 1)
    return core + ptrim_array.FIXED_UNITS + 2 ** len(ptrim_array.SWITCHES) - 1


def bench_body(path):
    """A bench deck without its title and includes, to run on the record's own header and netlist."""
    lines = pathlib.Path(path).read_text().splitlines()
    if not lines or not lines[0].startswith("*"):
        raise ValueError(f"{path} has no title line")
    body = [line for line in lines[1:] if not line.lower().startswith(".include")]
    if not any(line.strip().lower() == ".control" for line in body):
        raise ValueError(f"{path} has no control section")
    return "\n".join(body) + "\n"


def run(folder, header, netlist, vdd):
    kit = pathlib.Path(os.environ["PDK_ROOT"])
    header_text = pathlib.Path(header).read_text()
    netlist_text = pathlib.Path(netlist).read_text()
    corner, capacitor = resistor.resistor_corner(header_text)
    say(f"resistor corner {corner}, supply {vdd:g} V")
    say("both trim arrays move to the plain definition; Rab, Rz and the filter resistor stay generic")

    # Write the plain definition at the corner and the netlist that uses it
    model, var_mult = resistor.plain_subcircuit(kit, corner, capacitor)
    model_path = folder / f"{resistor.PLAIN}_corner.spice"
    model_path.write_text(model)
    rewritten, count = resistor.plain_netlist(netlist_text, model_path)
    if count < least_stripes():
        raise ValueError(f"found {count} trim stripes in the netlist, fewer than the arrays' {least_stripes()}")
    plain_path = folder / "netlist_plain.spice"
    plain_path.write_text(rewritten)
    say(f"wrote {model_path.name} (var_mult {var_mult:g}) and moved {count} stripes to it")

    definitions = {"generic": Simulator(header, netlist, folder / "generic"),
                   "plain": Simulator(header, plain_path, folder / "plain")}
    for name, simulator in definitions.items():
        for bench, (title, figures) in BENCHES.items():
            say(f"{bench} on the {name} definition")
            deck = simulator.deck(title, bench_body(ROOT / "benches" / f"{bench}.sp"), TRIM_TEMP, vdd)
            found = read_figures(simulator.run(bench, deck), figures)
            for figure in figures:
                print(f"{name}_{figure} = {found[figure]:.4f}", flush=True)


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve()
    run(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_VDD"]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
