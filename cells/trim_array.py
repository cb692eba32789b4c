#!/usr/bin/env python3
# Trim array netlist writer

import pathlib

FIXED_UNITS = 77
UNIT = "sky130_fd_pr__res_high_po w=5.73 l=1.055"
SWITCH_FINGER_W = 10
SWITCH_FINGERS = {0: 36, 1: 18, 2: 9, 3: 5, 4: 3}


def switch(name, drain, gate, source):
    w = SWITCH_FINGER_W
    area = round(w * 0.29, 3)
    perimeter = round(2 * (w + 0.29), 3)
    return (f"{name} {drain} {gate} {source} vss sky130_fd_pr__nfet_01v8 "
            f"w={w} l=0.15 ad={area} as={area} pd={perimeter} ps={perimeter}")


def netlist():
    lines = ["* Trim resistor array", "* Written by trim_array.py: edit the generator, not this file", ".subckt trim_array top bot t0 t1 t2 t3 t4 vss", ""]

    print(f"writing {FIXED_UNITS} fixed units")
    lines.append(f"* Fixed string, {FIXED_UNITS} units")
    node = "top"
    for k in range(FIXED_UNITS):
        following = f"f{k + 1}"
        lines.append(f"xrf{k + 1} {node} {following} vss {UNIT}")
        node = following
    lines.append("")

    # Switched segments run from the largest down to the ground end, so every
    # switch source sits within a few tens of millivolts of vss.
    for bit in (4, 3, 2, 1, 0):
        units = 2 ** bit
        print(f"writing bit {bit}: {units} units, {SWITCH_FINGERS[bit]} switch fingers")
        lines.append(f"* Segment of bit {bit}, {units} units")
        start = node
        for k in range(units):
            following = "bot" if bit == 0 and k == units - 1 else f"s{bit}_{k + 1}"
            lines.append(f"xrs{bit}_{k + 1} {node} {following} vss {UNIT}")
            node = following
        lines.append(f"* Switch of bit {bit}, under 2.5% of its segment at 1.62 V")
        for finger in range(SWITCH_FINGERS[bit]):
            lines.append(switch(f"xsw{bit}_{finger + 1}", start, f"t{bit}", node))
        lines.append("")

    lines.append(".ends trim_array")
    return "\n".join(lines) + "\n"


def main():
    target = pathlib.Path(__file__).with_suffix(".sp")
    target.write_text(netlist())
    print(f"wrote {target}")


if __name__ == "__main__":
    main()
