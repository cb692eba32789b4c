# Trim array netlist
import importlib.util
import re
from pathlib import Path

CELLS = Path(__file__).resolve().parents[1] / "cells"


def load_writer():
    spec = importlib.util.spec_from_file_location("trim_array", CELLS / "trim_array.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_committed_netlist_is_the_writers():
    print("comparing cells/trim_array.sp with its writer")
    assert load_writer().netlist() == (CELLS / "trim_array.sp").read_text()


def test_segments_are_binary_weighted():
    writer = load_writer()
    text = writer.netlist()
    for bit in range(5):
        units = len(re.findall(rf"(?m)^xrs{bit}_\d+ ", text))
        assert units == 2 ** bit
    assert len(re.findall(r"(?m)^xrf\d+ ", text)) == writer.FIXED_UNITS
