# Record of the trim unit under both definitions
import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
KIT = ROOT / "tests" / "cases" / "resistor_kit"
HEADER = """* run at slow_cold
.param corner_factor=1
.include /kit/combined/continuous/parameters_fet_ss.spice
.include /kit/combined/continuous/parameters_res_low.spice
.include /kit/combined/continuous/parameters_cap_low.spice
.include /kit/combined/rescap/res_low__cap_low.spice
.include /kit/combined/rescap/res_low__cap_low__lin.spice
.temp 0
"""


def load():
    spec = importlib.util.spec_from_file_location("resistor", ROOT / "benches" / "records" / "resistor.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


record = load()


def test_reads_the_resistor_corner():
    print("reading the corner of a slow_cold header")
    assert record.resistor_corner(HEADER) == ("low", "low")
    assert record.resistor_corner(HEADER.replace("low", "high")) == ("high", "high")


def test_header_without_one_corner_fails():
    with pytest.raises(ValueError, match="0 resistor corners"):
        record.resistor_corner("* nothing\n.temp 27\n")
    mixed = HEADER.replace("res_low__cap_low__lin", "res_high__cap_high__lin")
    with pytest.raises(ValueError, match="2 resistor corners"):
        record.resistor_corner(mixed)


def test_typical_header_swaps_the_parameter_files():
    text = record.typical_header(HEADER)
    print(text)
    assert "parameters_res_nom.spice" in text and "parameters_cap_nom.spice" in text
    assert "parameters_fet_tt.spice" in text and "_ss" not in text
    assert "rescap/res_typical__cap_typical.spice" in text
    assert "rescap/res_typical__cap_typical__lin.spice" in text
    assert "_low" not in text and ".param corner_factor=1" in text
    assert record.resistor_corner(text) == ("typical", "typical")
    with pytest.raises(ValueError, match="parameter files"):
        record.typical_header(HEADER.replace("parameters_cap_low.spice", "other.spice"))


def test_kit_parameter_known_missing_and_garbled():
    text = "+ crpf_precision=  8.84e-5   ; Units\n+ var = -5.0\n"
    assert record.kit_parameter(text, "crpf_precision") == pytest.approx(8.84e-5)
    assert record.kit_parameter(text, "var") == -5.0
    with pytest.raises(ValueError, match="crpfsw"):
        record.kit_parameter(text, "crpfsw_precision_16_2")
    with pytest.raises(ValueError, match="var"):
        record.kit_parameter("+ var = minus\n", "var")


@pytest.mark.parametrize("corner, mult", [("low", -5.0), ("typical", 0.0), ("high", 5.0)])
def test_plain_copy_is_renamed_with_the_corner_spread(corner, mult):
    text, var_mult = record.plain_subcircuit(KIT, corner, corner)
    print(text)
    assert var_mult == mult
    assert "sky130_fd_pr__res_high_po_5p73" not in text and "__var_mult" not in text
    assert f".subckt  {record.PLAIN} r0 r1 b" in text
    assert f"+ var_mult = {mult:g} crpf_precision = 8.84e-05 crpfsw_precision_16_2 = 6.54e-11" in text
    assert text.index(".param  w") < text.index("+ var_mult") < text.index("+ rcon")


def test_plain_copy_of_a_garbled_kit_fails(tmp_path):
    kit = tmp_path / "kit"
    shutil.copytree(KIT, kit)
    model = kit / record.KIT_MODEL
    model.write_text(model.read_text().replace(".param  w = 5.730", ".param  width = 5.730"))
    with pytest.raises(ValueError, match="not laid out"):
        record.plain_subcircuit(kit, "low", "low")
    with pytest.raises(FileNotFoundError):
        record.plain_subcircuit(KIT, "slow", "slow")


def test_netlist_moves_only_the_trim_stripes():
    netlist = "\n".join([
        "X1 xtrim_f1 xtrim_f2 vss sky130_fd_pr__res_high_po_5p73 l=5.825",
        "xrf1a top f1 vss sky130_fd_pr__res_high_po w=5.73 l=5.825",
        "xrz cz oa vss sky130_fd_pr__res_high_po w=0.5 l=105",
        "xwide a b vss sky130_fd_pr__res_high_po w=5.735 l=2",
        "X2 na nb vss sky130_fd_pr__res_high_po_0p69 l=105",
        "* X3 a b vss sky130_fd_pr__res_high_po_5p73 l=1",
    ])
    text, count = record.plain_netlist(netlist, Path("/run/plain.spice"))
    print(text)
    lines = text.splitlines()
    assert count == 2
    assert lines[0] == ".include /run/plain.spice"
    assert lines[1] == f"X1 xtrim_f1 xtrim_f2 vss {record.PLAIN} l=5.825"
    assert lines[2] == f"xrf1a top f1 vss {record.PLAIN} l=5.825"
    assert lines[3:] == netlist.splitlines()[2:]


def test_spread_sign_and_size():
    assert record.spread_pct(114.5, 133.5) == pytest.approx(-14.232, abs=1e-3)
    assert record.spread_pct(151.7, 133.5) == pytest.approx(13.633, abs=1e-3)


def test_sweep_body_has_no_title_or_includes():
    body = record.sweep_body()
    assert ".include" not in body.lower()
    assert "Trim law" not in body and "span_margin_pct" in body
