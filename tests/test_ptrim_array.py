# PTAT trim array netlist
import importlib.util
import re
from pathlib import Path

CELLS = Path(__file__).resolve().parents[1] / "cells"
UNIT_LINE = re.compile(r"(?m)^(xr[fs]\S*) (\S+) (\S+) vss sky130_fd_pr__res_high_po w=(\S+) l=(\S+)$")
SWITCH_LINE = re.compile(r"(?m)^xsw(\d)_\d+ (\S+) pt(\d) (\S+) vss sky130_fd_pr__nfet_01v8_lvt w=(\S+) l=0.15 ")


def load_writer():
    spec = importlib.util.spec_from_file_location("ptrim_array", CELLS / "ptrim_array.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_committed_netlist_is_the_writers():
    print("comparing cells/ptrim_array.sp with its writer")
    assert load_writer().netlist() == (CELLS / "ptrim_array.sp").read_text()


def test_segments_are_binary_weighted():
    writer = load_writer()
    names = [name for name, *_ in UNIT_LINE.findall(writer.netlist())]
    for bit in range(5):
        print(f"counting the units of bit {bit}")
        assert len([name for name in names if name.startswith(f"xrs{bit}_")]) == 2 ** bit
    assert len([name for name in names if name.startswith("xrf")]) == writer.FIXED_UNITS


def test_every_unit_is_one_stripe_of_one_size():
    writer = load_writer()
    text = writer.netlist()
    found = UNIT_LINE.findall(text)
    print(f"checking {len(found)} units")
    assert len(found) == len(text.split("sky130_fd_pr__res_high_po")) - 1
    for name, start, end, w, l in found:
        assert start != end, name
        assert (float(w), float(l)) == (writer.STRIPE_WIDTH, writer.STRIPE_LENGTH), name


def test_string_runs_from_top_to_bot():
    found = UNIT_LINE.findall(load_writer().netlist())
    for (_, _, end, _, _), (_, start, _, _, _) in zip(found, found[1:]):
        assert end == start
    assert found[0][1] == "top" and found[-1][2] == "bot"


def test_each_switch_shorts_its_own_segment():
    writer = load_writer()
    text = writer.netlist()
    units = UNIT_LINE.findall(text)
    for bit in range(5):
        segment = [unit for unit in units if unit[0].startswith(f"xrs{bit}_")]
        ends = {(segment[0][1], segment[-1][2])}
        switches = [found for found in SWITCH_LINE.findall(text) if found[0] == str(bit)]
        width, fingers = writer.SWITCHES[bit]
        print(f"bit {bit}: {len(switches)} fingers across {ends}")
        assert len(switches) == fingers
        for _, drain, gate, source, w in switches:
            assert gate == str(bit)
            assert {(drain, source)} == ends
            assert float(w) == width
