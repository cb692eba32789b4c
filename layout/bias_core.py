# Bias core layout

import os
import pathlib
import sys

import klayout.db as db
import klayout.lay as lay

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import mos
import passives
from layers import LABEL, MET1, MET2, MET3, MET4, VIA1, VIA2, VIA3, box, dbu, pin

ROOT = pathlib.Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "layout" / "bias_core.gds"
PLOT = ROOT / "doc" / "bias_core_layout.png"

# Wire widths, metal 3 vertical and metal 4 horizontal
DROP = 0.5
TRACK = 0.6
LANDING = 0.6
SPINE = 1.2

# Floorplan (um)
# The rows above the strips keep 1.5 um between them, for the n-well
# spacing and for the OTA's tracks between its two rows.
GAP = 1.0
ROW_GAP = 1.5
ROW_X = 4.0
STRIPS_X = 8.0
MIM_X = 132.0
MIM_GAP = 1.3
OA_LANE = 126.5
OA_BESIDE_PG = 3.0
MIM_CLEARANCE = 2.0
VSS_SPINE = (0.0, SPINE)
VDD_SPINE = (1.8, 1.8 + SPINE)


class Placed:
    """A group instance with its ports moved into the core's frame."""

    def __init__(self, top, group, x, y):
        cell, ports = group
        trans = db.DCplxTrans(1, 0, False, x, y)
        top.insert(db.DCellInstArray(cell.cell_index(), trans))
        self.box = cell.dbbox().transformed(trans)
        self.ports = {net: [(layer, area.transformed(trans)) for layer, area in points] for net, points in ports.items()}

    def pad(self, net):
        return self.ports[net][0][1]

    def side(self, net, which):
        """One side of a tie ring: "bottom", "top", "left" or "right"."""
        return self.ports[net][("bottom", "top", "left", "right").index(which)][1]


# Wiring helpers

def lift(cell, x, y):
    """Land a metal-2 pad on metal 3 through one via2."""
    box(cell, VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    box(cell, MET3, x - LANDING / 2, y - LANDING / 2, x + LANDING / 2, y + LANDING / 2)


def drop(cell, x, y1, y2):
    box(cell, MET3, x - DROP / 2, min(y1, y2) - 0.3, x + DROP / 2, max(y1, y2) + 0.3)


def hop(cell, x, y):
    """Join a metal-3 vertical to a metal-4 track through one via3."""
    box(cell, VIA3, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    box(cell, MET3, x - DROP / 2, y - 0.3, x + DROP / 2, y + 0.3)
    box(cell, MET4, x - 0.3, y - TRACK / 2, x + 0.3, y + TRACK / 2)


def track(cell, x1, x2, y):
    box(cell, MET4, min(x1, x2) - 0.3, y - TRACK / 2, max(x1, x2) + 0.3, y + TRACK / 2)


def tie(cell, pads, y, reach=()):
    """Bring metal-2 pads up on metal 3 to one metal-4 track at height y.

    reach lists further x positions that the track must span.
    """
    xs = list(reach)
    for area in pads:
        x, pad_y = area.center().x, area.center().y
        lift(cell, x, pad_y)
        drop(cell, x, pad_y, y)
        hop(cell, x, y)
        xs.append(x)
    track(cell, min(xs), max(xs), y)


def link(cell, x, y1, y2):
    """Join two metal-4 tracks by a metal-3 vertical at x."""
    drop(cell, x, y1, y2)
    hop(cell, x, y1)
    hop(cell, x, y2)


def ring_via(cell, x, y, horizontal):
    """Land metal 2 on a 0.41 um metal-1 ring side through via1."""
    if horizontal:
        mos.vias(cell, x - 0.3, y - 0.16, x + 0.3, y + 0.16)
    else:
        mos.vias(cell, x - 0.16, y - 0.3, x + 0.16, y + 0.3)


def strap(cell, ring_side, spine):
    """Tie the left side of a ring to a metal-3 spine by a metal-2 run at its middle."""
    x, y = ring_side.center().x, ring_side.center().y
    ring_via(cell, x, y, horizontal=False)
    box(cell, MET2, spine[0], y - 0.3, x + 0.16, y + 0.3)
    for offset in (-0.2, 0.2):
        centre = (spine[0] + spine[1]) / 2 + offset
        box(cell, VIA2, centre - 0.1, y - 0.1, centre + 0.1, y + 0.1)


def label(cell, metal, name, x, y):
    cell.shapes(cell.layout().layer(*LABEL[metal])).insert(db.Text(name, db.Trans(dbu(x), dbu(y))))


def draw(layout):
    top = layout.create_cell("bias_core")

    # Place the trim array, the strips and the MOS rows from the bottom
    # The M1/M2 row sits beside the OTA load, so that the rows fit above the
    # trim array within the core's height. It stands 3 um clear of the load,
    # where its ns drop passes the OTA's oa drop.
    trim = Placed(top, passives.trim_array(layout), 0, 0)
    strips = Placed(top, passives.resistor_strips(layout), STRIPS_X, trim.box.top + GAP)
    row = strips.box.top + GAP
    ota_n = Placed(top, mos.ota_n(layout), ROW_X, row)
    start = Placed(top, mos.startup(layout), ota_n.box.right + GAP, row)
    ota_p = Placed(top, mos.ota_p(layout), ROW_X, ota_n.box.top + ROW_GAP)
    mirror_n = Placed(top, mos.mirror_n(layout), ota_p.box.right + 3.0, ota_n.box.top + ROW_GAP)
    mirror_p = Placed(top, mos.mirror_p(layout), ROW_X, max(ota_p.box.top, mirror_n.box.top) + ROW_GAP)

    # Place the MIMs beside the strips, Cc first
    cc = Placed(top, passives.miller_capacitor(layout), MIM_X, strips.box.bottom)
    cf = Placed(top, passives.filter_capacitor(layout), cc.box.right + MIM_GAP, strips.box.bottom)
    height = mirror_p.box.top
    width = max(cf.box.right, trim.box.right)

    # Choose the track heights
    mirror_y = (max(ota_p.box.top, mirror_n.box.top) + mirror_p.box.bottom) / 2
    ns_y = ota_n.box.top - 1.4
    lower_y = (strips.box.top + ota_n.box.bottom) / 2
    first_y = ota_p.box.bottom - 0.6
    diode_y = ota_n.box.top - 0.3
    oa_y = ota_n.box.top - 2.5
    na_y = ota_n.box.top - 4.0
    vdd_y = ota_n.box.bottom + 3.0
    pg_y = mirror_p.box.top - 3.7
    strips_y = strips.box.bottom + 1.4
    bias_y = cc.box.top + MIM_CLEARANCE

    # Connect na
    tie(top, [strips.pad("na"), ota_n.pad("na"), mirror_n.pad("na"), mirror_p.pad("na"), start.pad("na")], na_y)
    na = strips.pad("na").center().x
    label(top, MET4, "na", na, na_y)

    # Connect nb, from the mirror rows down to the OTA and Rab
    # The link drops under MP2's pad, left of the sink's bias pad, because
    # nb and bias share the lower track height.
    nb_link = mirror_p.pad("nb").center().x
    tie(top, [mirror_n.pad("nb"), mirror_p.pad("nb")], mirror_y)
    tie(top, [strips.pad("nb"), ota_n.pad("nb")], lower_y, reach=[nb_link])
    link(top, nb_link, lower_y, mirror_y)
    label(top, MET4, "nb", strips.pad("nb").center().x, lower_y)

    # Connect ns to the top of the trim array, with its pin on the left edge
    tie(top, [mirror_n.pad("ns"), trim.pad("ns")], ns_y, reach=[0.3])
    pin(top, MET4, "ns", 0, ns_y - TRACK / 2, 1.0, ns_y + TRACK / 2)

    # Connect the OTA's inner nodes, first on to the start-up's clamp
    tie(top, [ota_p.pad("diode"), ota_n.pad("diode")], diode_y)
    first_riser = strips.pad("first").center().x + 4.0
    tie(top, [ota_p.pad("first"), ota_n.pad("first"), start.pad("first")], first_y, reach=[first_riser])
    tie(top, [strips.pad("first")], strips_y, reach=[first_riser])
    link(top, first_riser, strips_y, first_y)

    # Connect bias from the sink's gate to the filter resistor and its capacitor
    bias = strips.pad("bias")
    tie(top, [ota_n.pad("bias"), bias], lower_y)

    # Bring bias over the Miller capacitor to the filter capacitor's top plate
    # No other net may pass within 0.5 um of a MIM, so bias climbs above Cc.
    plate = cf.pad("bias")
    plate_x = plate.center().x
    drop(top, bias.center().x, lower_y, bias_y)
    hop(top, bias.center().x, bias_y)
    track(top, bias.center().x, plate_x, bias_y)
    box(top, MET4, plate_x - 0.3, plate.top - 1.0, plate_x + 0.3, bias_y)

    # Connect cz from Rz along the strips to the Miller capacitor's top plate
    cz = strips.pad("cz")
    cz_lane = cc.pad("cz").left + 1.0
    lift(top, cz.center().x, cz.center().y)
    drop(top, cz.center().x, cz.center().y, strips_y)
    hop(top, cz.center().x, strips_y)
    track(top, cz.center().x, cz_lane, strips_y)
    box(top, MET4, cz_lane - 0.3, strips_y, cz_lane + 0.3, cc.pad("cz").bottom + 1.0)

    # Connect pg from the mirror gates to the start-up, with its pin on the top edge
    gate = mirror_p.pad("pg")
    pg_x = gate.center().x
    tie(top, [gate, start.pad("pg")], pg_y)
    drop(top, pg_x, gate.center().y, height - 0.3)
    pin(top, MET3, "pg", pg_x - DROP / 2, height - 1.0, pg_x + DROP / 2, height)

    # Connect oa to the Miller capacitor's bottom plate, with its pin beside pg
    # The two pins sit side by side, so the strap that closes the loop in the
    # level above is a few microns of metal.
    oa_x = pg_x + OA_BESIDE_PG
    tie(top, [ota_p.pad("oa"), ota_n.pad("oa")], oa_y, reach=[OA_LANE, oa_x])
    landing = cc.pad("oa")
    hop(top, OA_LANE, oa_y)
    box(top, MET3, OA_LANE - DROP / 2, landing.bottom, OA_LANE + DROP / 2, oa_y + 0.3)
    box(top, MET3, OA_LANE - DROP / 2, landing.bottom, landing.left + 0.5, landing.top)
    hop(top, oa_x, oa_y)
    drop(top, oa_x, oa_y, height - 0.3)
    pin(top, MET3, "oa", oa_x - DROP / 2, height - 1.0, oa_x + DROP / 2, height)

    # Label the start-up's sense node and the OTA's inner nodes for the benches
    sense = start.pad("sense")
    label(top, MET2, "sense", sense.center().x, sense.center().y)
    awake = start.pad("awake")
    label(top, MET2, "awake", awake.center().x, awake.center().y)
    label(top, MET4, "first", first_riser, first_y)
    label(top, MET4, "diode", ota_n.pad("diode").center().x, diode_y)
    label(top, MET4, "bias", bias.center().x, lower_y)
    label(top, MET4, "cz", cz.center().x, strips_y)

    # Run the supply spines up the left edge
    box(top, MET3, VSS_SPINE[0], trim.box.top - 0.6, VSS_SPINE[1], ota_n.box.top)
    box(top, MET3, VDD_SPINE[0], vdd_y - 0.3, VDD_SPINE[1], height)
    pin(top, MET3, "vss", VSS_SPINE[0], lower_y - 0.5, VSS_SPINE[1], lower_y + 0.5)
    pin(top, MET3, "vdd", VDD_SPINE[0], height - 1.0, VDD_SPINE[1], height)

    # Tie the rings to the spines, and the M1/M2 ring to the OTA's below it
    strap(top, ota_n.side("vss", "left"), VSS_SPINE)
    for x in (mirror_n.box.left + 5.0, ota_n.box.right - 5.0):
        box(top, MET1, x, ota_n.side("vss", "top").bottom, x + 1.0, mirror_n.side("vss", "bottom").top)
    for group in (ota_p, mirror_p):
        strap(top, group.side("vdd", "left"), VDD_SPINE)
    ring_top = trim.side("vss", "top")
    ring_via(top, 2.6, ring_top.center().y, horizontal=True)
    box(top, MET2, VSS_SPINE[0], ring_top.center().y - 0.3, 2.9, ring_top.center().y + 0.3)
    box(top, VIA2, 0.5, ring_top.center().y - 0.1, 0.7, ring_top.center().y + 0.1)

    # Join the strips' ring to the trim array's and the start-up's to the OTA's
    for x in (30.0, 60.0, 90.0):
        box(top, MET1, x, trim.side("vss", "top").bottom, x + 1.0, strips.side("vss", "bottom").top)
    box(top, MET1, ota_n.side("vss", "right").left, ota_n.side("vss", "bottom").bottom,
        start.side("vss", "left").right, ota_n.side("vss", "bottom").top)

    # Tie the start-up's n-well ring to vdd on its own track
    well = start.side("vdd", "bottom")
    well_x, well_y = well.left + 4.0, well.center().y
    ring_via(top, well_x - 0.5, well_y, horizontal=True)
    box(top, MET2, well_x - 0.8, well_y - 0.16, well_x + 0.3, well_y + 0.16)
    box(top, VIA2, well_x - 0.1, well_y - 0.1, well_x + 0.1, well_y + 0.1)
    box(top, MET3, well_x - 0.3, well_y - 0.3, well_x + 0.3, well_y + 0.3)
    drop(top, well_x, well_y, vdd_y)
    hop(top, well_x, vdd_y)
    hop(top, sum(VDD_SPINE) / 2, vdd_y)
    track(top, sum(VDD_SPINE) / 2, well_x, vdd_y)

    # Tie the filter capacitor's bottom plate down to the trim array's ring
    ground = cf.pad("vss")
    ring = trim.side("vss", "top")
    x, y = ground.center().x, ring.center().y
    box(top, MET3, x - 0.3, y - 0.3, x + 0.3, ground.top)
    box(top, VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    box(top, MET2, x - 0.3, y - 0.3, x + 0.3, y + 0.3)
    ring_via(top, x, y, horizontal=True)

    # Pin the trim array's ground end and code inputs at the bottom edge
    for net in ("rgnd", "t0", "t1", "t2", "t3", "t4"):
        area = trim.pad(net)
        pin(top, MET2, net, area.left, 0, area.right, area.top)
    return top, width, height


def plot(layout, top):
    """Write the small PNG of the layout in the kit's colours."""
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.show_layout(layout, False)
    view.active_cellview().cell = top
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(PLOT), 512, 512)


def main():
    layout = db.Layout()
    layout.dbu = 0.001
    print("drawing bias_core")
    top, width, height = draw(layout)
    print(f"bias_core is {width:.2f} x {height:.2f} um")
    GDS.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(GDS))
    print(f"wrote {GDS.relative_to(ROOT)}")

    # Write the plot of the layout to doc/
    plot(layout, top)
    print(f"wrote {PLOT.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
