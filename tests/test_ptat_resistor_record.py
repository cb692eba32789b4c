# Record of the PTAT part under both resistor definitions
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def load():
    spec = importlib.util.spec_from_file_location("ptat_resistor", ROOT / "benches" / "records" / "ptat_resistor.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


record = load()


def test_bench_body_drops_title_and_includes(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* Some bench\n.include client.sp\n.INCLUDE ../cells/x.sp\nvdd vdd 0 {vdd}\n.control\nop\n.endc\n.end\n")
    body = record.bench_body(deck)
    print(body)
    assert body == "vdd vdd 0 {vdd}\n.control\nop\n.endc\n.end\n"


def test_bench_body_of_the_real_benches():
    for bench in record.BENCHES:
        print(f"reading {bench}")
        body = record.bench_body(ROOT / "benches" / f"{bench}.sp")
        assert ".include" not in body.lower() and "ptat_core" in body


def test_bench_body_without_title_or_control_fails(tmp_path):
    untitled = tmp_path / "untitled.sp"
    untitled.write_text("vdd vdd 0 1.8\n.control\nop\n.endc\n")
    with pytest.raises(ValueError, match="title"):
        record.bench_body(untitled)
    empty = tmp_path / "empty.sp"
    empty.write_text("")
    with pytest.raises(ValueError, match="title"):
        record.bench_body(empty)
    plain = tmp_path / "plain.sp"
    plain.write_text("* Title\nvdd vdd 0 1.8\n.op\n.end\n")
    with pytest.raises(ValueError, match="control"):
        record.bench_body(plain)


def test_least_stripes_counts_both_arrays():
    core = 3 * (76 + 31)
    ptat = record.ptrim_array.FIXED_UNITS + 31
    print(f"core {core} stripes, PTAT {ptat}")
    assert record.least_stripes() == core + ptat


def test_both_arrays_move_to_the_plain_model():
    width = record.ptrim_array.STRIPE_WIDTH
    length = record.ptrim_array.STRIPE_LENGTH
    netlist = "\n".join([
        "xrf1a top f1 vss sky130_fd_pr__res_high_po w=5.73 l=5.825",
        f"xrs0_1 s1_2 bot vss sky130_fd_pr__res_high_po w={width} l={length}",
        "xrz first cz vss sky130_fd_pr__res_high_po w=0.5 l=105",
    ])
    text, count = record.resistor.plain_netlist(netlist, Path("/run/plain.spice"))
    print(text)
    assert count == 2
    assert f"xrs0_1 s1_2 bot vss {record.resistor.PLAIN} l={length}" in text
    assert "w=0.5 l=105" in text
