#!/usr/bin/env python3
# PTAT trim array netlist writer

import pathlib

FIXED_UNITS = 25

# Resistor unit
# One 5.73 um stripe that is mostly body, so that the kit's generic and plain
# definitions of res_high_po_5p73 spread alike at the resistor corners.
STRIPE_WIDTH = 5.73
STRIPE_LENGTH = 14.9
STRIPE = f"sky130_fd_pr__res_high_po w={STRIPE_WIDTH} l={STRIPE_LENGTH}"

# Switch fingers of each bit, width and count
# The string sits on Q2's emitter, 0.5 to 0.75 V above vss, so the switches
# are lvt devices and several times wider than the core's.
SWITCH = "sky130_fd_pr__nfet_01v8_lvt"
SWITCHES = {0: (20, 10), 1: (20, 5), 2: (10, 5), 3: (10, 3), 4: (10, 2)}


def switch(name, drain, gate, source, w):
    area = round(w * 0.29, 3)
    perimeter = round(2 * (w + 0.29), 3)
    return (f"{name} {drain} {gate} {source} vss {SWITCH} "
            f"w={w} l=0.15 ad={area} as={area} pd={perimeter} ps={perimeter}")


def unit(name, start, end):
    return f"{name} {start} {end} vss {STRIPE}"


def netlist():
    lines = ["* PTAT trim resistor array", "* Written by ptrim_array.py: edit the generator, not this file",
             f"* Each unit is one stripe of {STRIPE_WIDTH} by {STRIPE_LENGTH} um",
             ".subckt ptrim_array top bot pt0 pt1 pt2 pt3 pt4 vss", ""]

    print(f"writing {FIXED_UNITS} fixed units, {STRIPE_WIDTH} by {STRIPE_LENGTH} um")
    lines.append(f"* Fixed string, {FIXED_UNITS} units")
    node = "top"
    for k in range(FIXED_UNITS):
        following = f"f{k + 1}"
        lines.append(unit(f"xrf{k + 1}", node, following))
        node = following
    lines.append("")

    # Switched segments run from the largest down to the emitter end
    for bit in (4, 3, 2, 1, 0):
        units = 2 ** bit
        width, fingers = SWITCHES[bit]
        print(f"writing bit {bit}: {units} units, {fingers} switch fingers of {width} um")
        lines.append(f"* Segment of bit {bit}, {units} units")
        start = node
        for k in range(units):
            following = "bot" if bit == 0 and k == units - 1 else f"s{bit}_{k + 1}"
            lines.append(unit(f"xrs{bit}_{k + 1}", node, following))
            node = following
        lines.append(f"* Switch of bit {bit}, under 2.5% of its segment at 1.62 V")
        for finger in range(fingers):
            lines.append(switch(f"xsw{bit}_{finger + 1}", start, f"pt{bit}", node, width))
        lines.append("")

    lines.append(".ends ptrim_array")
    return "\n".join(lines) + "\n"


def main():
    target = pathlib.Path(__file__).with_suffix(".sp")
    target.write_text(netlist())
    print(f"wrote {target}")


if __name__ == "__main__":
    main()
