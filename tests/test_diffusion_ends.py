# Drawn diffusion ends
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "layout"))
import diffusion_ends  # noqa: E402
import layers  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
NETLIST = (CASES / "diffusion_ends.spice").read_text()
GAP = 0.29
LONG = 8.58


class Drawing:
    """A flat synthetic layout in the kit's layers."""

    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell("ends")

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*layer)
        self.cell.shapes(index).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def text(self, layer, name, x, y):
        self.cell.shapes(self.layout.layer(*layer)).insert(db.DText(name, db.DTrans(x, y)))

    def write(self, folder):
        path = folder / "ends.gds"
        self.layout.write(str(path))
        return path


def device(drawing, x, y, model, w, l, ends, nets, gates, turned=False):
    """Fingers on one island from (x, y), ends beyond the outer gates and GAP between fingers.

    nets names each source or drain from the low end (None leaves it
    unlabelled) and gates each finger's gate. Turned runs the channel along y.
    """
    def put(layer, u1, v1, u2, v2):
        if turned:
            drawing.box(layer, x - v2, y + u1, x - v1, y + u2)
        else:
            drawing.box(layer, x + u1, y + v1, x + u2, y + v2)

    def label(name, u, v):
        # Contact a point up to li and label it there
        put(layers.LICON, u - 0.085, v - 0.085, u + 0.085, v + 0.085)
        put(layers.LI, u - 0.15, v - 0.15, u + 0.15, v + 0.15)
        drawing.text(layers.LABEL[layers.LI], name, x - v if turned else x + u, y + u if turned else y + v)

    length = ends[0] + len(gates) * l + (len(gates) - 1) * GAP + ends[1]
    put(layers.DIFF, 0, 0, length, w)
    p_type = model.startswith("pfet")
    put(layers.PSDM if p_type else layers.NSDM, -0.2, -0.2, length + 0.2, w + 0.2)
    if p_type:
        put(layers.NWELL, -0.4, -0.4, length + 0.4, w + 0.4)
    if model.endswith("_lvt"):
        put(layers.LVTN, -0.3, -0.3, length + 0.3, w + 0.3)

    # Draw each gate with a contact pad above the island
    starts = [ends[0] + index * (l + GAP) for index in range(len(gates))]
    for start, gate in zip(starts, gates):
        put(layers.POLY, start, -0.13, start + l, w + 0.4)
        middle = start + l / 2
        put(layers.POLY, middle - 0.2, w + 0.3, middle + 0.2, w + 0.8)
        label(gate, middle, w + 0.55)

    # Label the sources and drains
    edges = [0.0] + [value for start in starts for value in (start, start + l)] + [length]
    for (low, high), net in zip(zip(edges[::2], edges[1::2]), nets):
        if net is not None:
            label(net, (low + high) / 2, w / 2)


def synthetic(drawing):
    """The layout of tests/cases/diffusion_ends.spice."""
    device(drawing, 0, 0, "nfet_01v8", 2, 1, (GAP, LONG), ["s1", "d1"], ["g1"])
    device(drawing, 0, 10, "nfet_01v8", 2, 1, (LONG, GAP), ["s2", "d2"], ["g2"])
    device(drawing, 0, 20, "pfet_01v8", 1, 0.5, (GAP, GAP), ["p", "q", "p", "q", "p"], ["gp"] * 4)
    device(drawing, 30, 0, "nfet_01v8_lvt", 3, 0.5, (GAP, LONG), ["s4", "d4"], ["g4"], turned=True)
    device(drawing, 0, 30, "nfet_01v8", 1, 0.15, (GAP, GAP), ["a5", None, "b5"], ["ga5", "gb5"])
    device(drawing, 0, 40, "nfet_01v8", 2, 1, (GAP, GAP), ["vss", "vss"], ["vss"])


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    drawing = Drawing()
    synthetic(drawing)
    path = drawing.write(tmp_path_factory.mktemp("ends"))
    print(f"wrote the synthetic layout {path}")
    return path


@pytest.fixture(scope="module")
def matched(gds):
    fingers = diffusion_ends.measure(gds)
    lines = diffusion_ends.read_mos(NETLIST, "ends")
    matches, spare = diffusion_ends.match(fingers, lines)
    return {item.line.name: item for item in matches}, spare


def ends_of(matched, name):
    item = matched[0][name]
    return pytest.approx(item.sa, abs=1e-3), pytest.approx(item.sb, abs=1e-3)


# Measurement

def test_one_finger_ends_in_both_orders(gds):
    print("measuring a one-finger island with its ends in both orders")
    fingers = {finger.gate: finger for finger in diffusion_ends.measure(gds)}
    assert fingers["g1"].ends == pytest.approx((0.29, 8.58), abs=1e-3)
    assert fingers["g2"].ends == pytest.approx((8.58, 0.29), abs=1e-3)
    assert (fingers["g1"].w, fingers["g1"].l) == pytest.approx((2, 1))


def test_multi_finger_island(gds):
    print("measuring four fingers on one island")
    fingers = sorted((finger for finger in diffusion_ends.measure(gds) if finger.gate == "gp"),
                     key=lambda finger: finger.centre)
    pitch = 0.5 + GAP
    expected = [(GAP + index * pitch, GAP + (3 - index) * pitch) for index in range(4)]
    assert [finger.ends for finger in fingers] == [pytest.approx(pair, abs=1e-3) for pair in expected]
    assert [finger.sides for finger in fingers] == [("p", "q"), ("q", "p"), ("p", "q"), ("q", "p")]


def test_turned_device(gds):
    print("measuring a device turned by 90 degrees")
    finger = next(finger for finger in diffusion_ends.measure(gds) if finger.gate == "g4")
    assert finger.along == "y"
    assert (finger.w, finger.l) == pytest.approx((3, 0.5))
    assert finger.ends == pytest.approx((0.29, 8.58), abs=1e-3)
    assert finger.sides == ("s4", "d4")


def test_nfet_and_pfet_models(gds):
    print("naming each finger's model from its implant, well and threshold marker")
    models = {finger.gate: finger.model for finger in diffusion_ends.measure(gds)}
    assert models["g1"] == "nfet_01v8"
    assert models["gp"] == "pfet_01v8"
    assert models["g4"] == "nfet_01v8_lvt"


def test_missing_layout_fails(tmp_path):
    print("refusing a missing layout")
    with pytest.raises(diffusion_ends.DiffusionError, match="no layout"):
        diffusion_ends.measure(tmp_path / "absent.gds")


def test_garbled_layout_fails(tmp_path):
    print("refusing a layout that is not GDS")
    path = tmp_path / "garbled.gds"
    path.write_text("not a layout\n")
    with pytest.raises(diffusion_ends.DiffusionError):
        diffusion_ends.measure(path)


def test_resistor_body_does_not_conduct(tmp_path):
    print("keeping a gate apart from the far head of a poly resistor")
    drawing = Drawing()
    device(drawing, 0, 0, "nfet_01v8", 2, 1, (GAP, GAP), ["s", "d"], ["g"])
    drawing.box(layers.POLY, 0.7, 2.7, 0.9, 8.0)
    drawing.box(layers.POLYRES, 0.6, 4.0, 1.0, 6.0)
    drawing.box(layers.LICON, 0.715, 7.0, 0.885, 7.17)
    drawing.box(layers.LI, 0.6, 6.9, 1.0, 7.3)
    drawing.text(layers.LABEL[layers.LI], "far", 0.8, 7.1)
    finger, = diffusion_ends.measure(drawing.write(tmp_path))
    assert finger.gate == "g"


def test_via3_over_a_mim_lands_on_its_top_plate(tmp_path):
    print("joining metal 4 to a MIM's top plate, not to metal 3 below it")
    drawing = Drawing()
    device(drawing, 0, 0, "nfet_01v8", 2, 1, (GAP, GAP), ["s", None], ["g"])
    stack = [(layers.LICON, 0.085), (layers.LI, 0.15), (layers.MCON, 0.085), (layers.MET1, 0.2), (layers.VIA1, 0.075),
             (layers.MET2, 0.2), (layers.VIA2, 0.1), (layers.MET3, 3.0)]
    for layer, half in stack:
        drawing.box(layer, 1.435 - half, 1 - half, 1.435 + half, 1 + half)
    drawing.text(layers.LABEL[layers.MET3], "bottom", 1.435, 1)
    drawing.box(layers.CAPM, 0.5, -0.5, 3.5, 2.5)
    drawing.box(layers.VIA3, 1.9, 0.9, 2.1, 1.1)
    drawing.box(layers.MET4, 0.6, -0.4, 3.4, 2.4)
    drawing.text(layers.LABEL[layers.MET4], "top", 2.0, 1.0)
    finger, = diffusion_ends.measure(drawing.write(tmp_path))
    assert finger.sides == ("s", "bottom")


# Netlist

def test_reads_one_line_a_finger():
    print("reading MOS lines, a continuation line included")
    lines = {line.name: line for line in diffusion_ends.read_mos(NETLIST, "ends")}
    assert len(lines) == 9
    assert (lines["X4"].model, lines["X4"].w, lines["X4"].l) == ("nfet_01v8_lvt", 3, 0.5)
    assert (lines["X1"].drain, lines["X1"].gate, lines["X1"].source) == ("d1", "g1", "s1")


def test_multiplied_line_fails():
    print("refusing a line of more than one finger")
    with pytest.raises(diffusion_ends.DiffusionError, match="not one gate finger"):
        diffusion_ends.read_mos(NETLIST.replace("w=2 l=1\n", "w=2 l=1 m=2\n", 1), "ends")


def test_missing_subcircuit_fails():
    with pytest.raises(diffusion_ends.DiffusionError, match="no subcircuit"):
        diffusion_ends.read_mos(NETLIST, "nokit_core")


# Matching

def test_sa_on_the_source_side(matched):
    print("giving sa to the source side of each line")
    assert ends_of(matched, "X1") == (0.29, 8.58)
    assert ends_of(matched, "X2") == (8.58, 0.29)
    assert ends_of(matched, "X4") == (0.29, 8.58)


def test_parallel_fingers_share_their_ends(matched):
    print("pairing four interchangeable fingers with four lines")
    items = [matched[0][name] for name in ("X3a", "X3b", "X3c", "X3d")]
    pairs = sorted(tuple(sorted((round(item.sa, 3), round(item.sb, 3)))) for item in items)
    assert pairs == [(0.29, 2.66), (0.29, 2.66), (1.08, 1.87), (1.08, 1.87)]
    for item in items:
        source_side = item.finger.sides.index(item.line.source)
        assert item.sa == pytest.approx(item.finger.ends[source_side])


def test_unlabelled_net_is_bound(matched):
    print("binding the unlabelled node between two series fingers")
    assert ends_of(matched, "X5a") == (0.29, 0.73)
    assert ends_of(matched, "X5b") == (0.73, 0.29)
    assert matched[0]["X5a"].finger.sides[1].startswith("$")


def test_dummy_without_line_is_kept_apart(matched):
    spare = matched[1]
    assert [finger.nets() for finger in spare] == [("vss", "vss", "vss")]


def test_line_without_finger_fails(gds):
    print("refusing a netlist device with no drawn finger")
    extra = NETLIST.replace(".ends ends", "X6 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 w=2 l=1\n.ends ends")
    with pytest.raises(diffusion_ends.DiffusionError, match="X6"):
        diffusion_ends.match(diffusion_ends.measure(gds), diffusion_ends.read_mos(extra, "ends"))


def test_finger_without_line_fails(gds):
    print("refusing a drawn active finger with no line")
    short = "\n".join(row for row in NETLIST.splitlines() if not row.startswith("X2 "))
    with pytest.raises(diffusion_ends.DiffusionError, match="find no MOS line"):
        diffusion_ends.match(diffusion_ends.measure(gds), diffusion_ends.read_mos(short, "ends"))


def test_other_size_fails(gds):
    print("refusing a line whose length differs from the drawn finger")
    wrong = NETLIST.replace("X1 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 ad=0.58 as=0.58 pd=4.58 ps=4.58 w=2 l=1",
                            "X1 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 ad=0.58 as=0.58 pd=4.58 ps=4.58 w=2 l=2")
    with pytest.raises(diffusion_ends.DiffusionError, match="X1"):
        diffusion_ends.match(diffusion_ends.measure(gds), diffusion_ends.read_mos(wrong, "ends"))


def test_twin_unlabelled_nets_fail(tmp_path):
    print("refusing two unlabelled nets that nothing tells apart")
    drawing = Drawing()
    device(drawing, 0, 0, "nfet_01v8", 1, 0.15, (GAP, 1.0), ["a", None, "b"], ["ga", "gb"])
    device(drawing, 0, 10, "nfet_01v8", 1, 0.15, (GAP, GAP), ["a", None, "b"], ["ga", "gb"])
    text = """.subckt twins a b ga gb vss
X1 m1 ga a vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X2 b gb m1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X3 m2 ga a vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X4 b gb m2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends twins
"""
    with pytest.raises(diffusion_ends.DiffusionError, match="label it"):
        diffusion_ends.match(diffusion_ends.measure(drawing.write(tmp_path)), diffusion_ends.read_mos(text, "twins"))


# Annotation and groups

def test_annotation_adds_sa_and_sb(matched):
    print("writing sa and sb on every MOS line and nowhere else")
    text = diffusion_ends.annotate(NETLIST, matched[0].values())
    rows = text.splitlines()
    assert rows[3].endswith("w=2 l=1 sa=0.290 sb=8.580")
    assert rows[13].startswith("+ pd=6.58") and rows[13].endswith("sa=0.290 sb=8.580")
    assert sum(" sa=" in row for row in rows) == 9
    assert "R1 d1 vss 1k" in rows
    with pytest.raises(diffusion_ends.DiffusionError, match="already has sa"):
        diffusion_ends.annotate(text, matched[0].values())


def test_groups_by_nets():
    print("finding the matched groups by their nets")
    lines = diffusion_ends.read_mos((CASES / "diffusion_groups.spice").read_text(), "bias_core")
    found = {name: tuple(sorted(line.name for line in side) for side in sides)
             for name, sides in diffusion_ends.groups(lines).items()}
    assert found == {
        "m1_m2": (["X1"], ["X2", "X3"]),
        "mp1_mp2": (["X4", "X6"], ["X5"]),
        "ota_pair": (["X7"], ["X8"]),
        "ota_load": (["X10"], ["X11"]),
    }


def test_missing_group_fails():
    lines = diffusion_ends.read_mos((CASES / "diffusion_groups.spice").read_text(), "bias_core")
    with pytest.raises(diffusion_ends.DiffusionError, match="MP2"):
        diffusion_ends.groups([line for line in lines if line.name != "X5"])


def test_load_found_under_another_net_name():
    print("finding the OTA load by its diode connection when its nets are renamed")
    text = (CASES / "diffusion_groups.spice").read_text().replace("xota_diode", "diode").replace("xota_first", "first")
    lines = diffusion_ends.read_mos(text, "bias_core")
    sides = diffusion_ends.groups(lines)["ota_load"]
    assert [[line.name for line in side] for side in sides] == [["X10"], ["X11"]]


def test_two_load_diodes_fail():
    text = (CASES / "diffusion_groups.spice").read_text()
    text = text.replace("X11 vdd xota_diode xota_first vdd", "X11 vdd xota_first xota_first vdd")
    lines = diffusion_ends.read_mos(text, "bias_core")
    with pytest.raises(diffusion_ends.DiffusionError, match="diode-connected"):
        diffusion_ends.groups(lines)
