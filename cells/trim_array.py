#!/usr/bin/env python3
# Trim array netlist writer

import pathlib

FIXED_UNITS = 76

# Resistor unit
# A unit is three parallel stripes that are mostly body, because the kit's
# two definitions of res_high_po_5p73 differ in the end term: a 1 um unit
# spreads about ±24 % under the plain one and ±14 % under the generic one.
# The stripe length centres the code range on the untrimmed spread.
STRIPES = 3
STRIPE_WIDTH = 5.73
STRIPE_LENGTH = 5.825
STRIPE = f"sky130_fd_pr__res_high_po w={STRIPE_WIDTH} l={STRIPE_LENGTH}"
STRIPE_NAMES = "abc"

# Switch fingers of each bit, width and count
# Bit 0 takes 20 um fingers so that its switch is no wider than bit 1's.
SWITCHES = {0: (20, 18), 1: (10, 18), 2: (10, 9), 3: (10, 5), 4: (10, 3)}


def switch(name, drain, gate, source, w):
    area = round(w * 0.29, 3)
    perimeter = round(2 * (w + 0.29), 3)
    return (f"{name} {drain} {gate} {source} vss sky130_fd_pr__nfet_01v8 "
            f"w={w} l=0.15 ad={area} as={area} pd={perimeter} ps={perimeter}")


def unit(name, start, end):
    return [f"{name}{letter} {start} {end} vss {STRIPE}" for letter in STRIPE_NAMES[:STRIPES]]


def netlist():
    lines = ["* Trim resistor array", "* Written by trim_array.py: edit the generator, not this file",
             f"* Each unit is {STRIPES} parallel stripes of {STRIPE_WIDTH} by {STRIPE_LENGTH} um",
             ".subckt trim_array top bot t0 t1 t2 t3 t4 vss", ""]

    print(f"writing {FIXED_UNITS} fixed units of {STRIPES} stripes, {STRIPE_WIDTH} by {STRIPE_LENGTH} um")
    lines.append(f"* Fixed string, {FIXED_UNITS} units")
    node = "top"
    for k in range(FIXED_UNITS):
        following = f"f{k + 1}"
        lines += unit(f"xrf{k + 1}", node, following)
        node = following
    lines.append("")

    # Switched segments run from the largest down to the ground end, so every
    # switch source sits within a few tens of millivolts of vss.
    for bit in (4, 3, 2, 1, 0):
        units = 2 ** bit
        width, fingers = SWITCHES[bit]
        print(f"writing bit {bit}: {units} units, {fingers} switch fingers of {width} um")
        lines.append(f"* Segment of bit {bit}, {units} units")
        start = node
        for k in range(units):
            following = "bot" if bit == 0 and k == units - 1 else f"s{bit}_{k + 1}"
            lines += unit(f"xrs{bit}_{k + 1}", node, following)
            node = following
        lines.append(f"* Switch of bit {bit}, under 2.5% of its segment at 1.62 V")
        for finger in range(fingers):
            lines.append(switch(f"xsw{bit}_{finger + 1}", start, f"t{bit}", node, width))
        lines.append("")

    lines.append(".ends trim_array")
    return "\n".join(lines) + "\n"


def main():
    target = pathlib.Path(__file__).with_suffix(".sp")
    target.write_text(netlist())
    print(f"wrote {target}")


if __name__ == "__main__":
    main()
