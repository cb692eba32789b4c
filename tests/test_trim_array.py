# Trim array netlist
import importlib.util
import re
from pathlib import Path

CELLS = Path(__file__).resolve().parents[1] / "cells"
STRIPE_LINE = re.compile(r"(?m)^(xr[fs]\S*?)([a-z]) (\S+) (\S+) vss sky130_fd_pr__res_high_po w=(\S+) l=(\S+)$")


def load_writer():
    spec = importlib.util.spec_from_file_location("trim_array", CELLS / "trim_array.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def units(text):
    """Each unit's name with its stripes as (start, end, w, l)."""
    found = {}
    for name, _, start, end, w, l in STRIPE_LINE.findall(text):
        found.setdefault(name, []).append((start, end, float(w), float(l)))
    return found


def test_committed_netlist_is_the_writers():
    print("comparing cells/trim_array.sp with its writer")
    assert load_writer().netlist() == (CELLS / "trim_array.sp").read_text()


def test_segments_are_binary_weighted():
    writer = load_writer()
    found = units(writer.netlist())
    for bit in range(5):
        print(f"counting the units of bit {bit}")
        assert len([name for name in found if name.startswith(f"xrs{bit}_")]) == 2 ** bit
    assert len([name for name in found if name.startswith("xrf")]) == writer.FIXED_UNITS


def test_every_unit_is_parallel_stripes_of_one_size():
    writer = load_writer()
    text = writer.netlist()
    found = units(text)
    print(f"checking {len(found)} units of {writer.STRIPES} stripes")
    assert len(STRIPE_LINE.findall(text)) == len(text.split("sky130_fd_pr__res_high_po")) - 1
    for name, stripes in found.items():
        assert len(stripes) == writer.STRIPES, name
        assert len(set(stripes)) == 1, name
        start, end, w, l = stripes[0]
        assert start != end
        assert (w, l) == (writer.STRIPE_WIDTH, writer.STRIPE_LENGTH)


def test_string_runs_from_top_to_bot():
    found = units(load_writer().netlist())
    ends = [(stripes[0][0], stripes[0][1]) for stripes in found.values()]
    for (_, end), (start, _) in zip(ends, ends[1:]):
        assert end == start
    assert ends[0][0] == "top" and ends[-1][1] == "bot"


def test_switch_width_halves_with_the_segment():
    writer = load_writer()
    text = writer.netlist()
    widths = {}
    for bit in range(5):
        lines = re.findall(rf"(?m)^xsw{bit}_\d+ .* w=(\S+) l=0.15 ", text)
        widths[bit] = sum(float(w) for w in lines)
        width, fingers = writer.SWITCHES[bit]
        assert widths[bit] == width * fingers
    print(f"switch widths {widths}")
    assert widths[0] == 2 * widths[1] == 4 * widths[2]
    assert widths[2] > widths[3] > widths[4]
