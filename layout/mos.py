# MOS devices, tie rings and transistor groups

import klayout.db as db

from layers import (DIFF, TAP, POLY, LICON, LI, MCON, MET1, VIA1, MET2, NWELL, NSDM, PSDM, NPC,
                    LVTN, box, snap)

# Device kinds: implant, n-well, low-threshold marker
DEVICES = {
    "nfet_01v8": (NSDM, False, False),
    "nfet_01v8_lvt": (NSDM, False, True),
    "pfet_01v8": (PSDM, True, False),
    "pfet_01v8_lvt": (PSDM, True, True),
}

# Rules (um)
SD = 0.29
CUT = 0.17
LICON_SPACE = 0.17
MCON_SPACE = 0.19
VIA = 0.15
VIA_SPACE = 0.17
VIA_ENCLOSURE = 0.085
STRAP = 0.28
ENDCAP = 0.13
IMPLANT_ENCLOSURE = 0.125
WELL_ENCLOSURE = 0.18
LVT_ENCLOSURE = 0.18
RING = 0.41

# Gate contact row above the diffusion
# The row sits 0.30 um off the diffusion, which covers licon.14 (0.19), the
# 0.235 um to p+ diffusion and the npc spacing to the diffusion contacts.
GATE_ROW = 0.30
GATE_M1 = (0.25, 0.52)
JOIN_GAP = 0.40
JOIN_BAR = 0.30
GATE_END = 0.60


class Shapes:
    """Boxes drawn in a device's own frame, placed once complete."""

    def __init__(self):
        self.items = []

    def add(self, layer, x1, y1, x2, y2):
        self.items.append((layer, (min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))))
        return self.items[-1][1]


class Device:
    """Placed device in cell coordinates.

    terminals holds the metal-1 strap of each source and drain from the left,
    gate the gate's metal-1 boxes, source and drain the joining bars (or
    None), extent the outline with implants and well, drawn the outline
    without them.
    """

    def __init__(self):
        self.terminals = []
        self.gate = []
        self.source = None
        self.drain = None
        self.diffusion = None
        self.extent = None
        self.drawn = None


def fill(low, high, size, space):
    """Start coordinates of cuts centred in [low, high], at least one."""
    count = max(1, int((high - low + space + 1e-9) // (size + space)))
    start = snap((low + high) / 2 - (count * size + (count - 1) * space) / 2)

    # Step in whole nanometres, because rounding each cut alone can pull one 5 nm closer
    step = int(round((size + space) * 1000))
    origin = int(round(start * 1000))
    return [(origin + index * step) / 1000 for index in range(count)]


def outline(boxes):
    return (min(b[0] for b in boxes), min(b[1] for b in boxes),
            max(b[2] for b in boxes), max(b[3] for b in boxes))


def grow(b, margin):
    return (b[0] - margin, b[1] - margin, b[2] + margin, b[3] + margin)


def vias(cell, x1, y1, x2, y2):
    """Fill a metal-1 to metal-2 overlap with via1 cuts, both metals drawn."""
    box(cell, MET1, x1, y1, x2, y2)
    box(cell, MET2, x1, y1, x2, y2)
    for x in fill(x1 + VIA_ENCLOSURE, x2 - VIA_ENCLOSURE, VIA, VIA_SPACE):
        for y in fill(y1 + VIA_ENCLOSURE, y2 - VIA_ENCLOSURE, VIA, VIA_SPACE):
            box(cell, VIA1, x, y, x + VIA, y + VIA)


def gate_row(shapes, left, right, side, w, ends):
    """Contact a stretch of gate poly on side "t" or "b" up to metal 1.

    With ends, metal 1 covers only the two ends of the row. Returns the
    metal-1 boxes and the x extent of the licons.
    """
    row = w + GATE_ROW if side == "t" else -GATE_ROW - CUT
    metal_low, metal_high = (w + GATE_M1[0], w + GATE_M1[1]) if side == "t" else (-GATE_M1[1], -GATE_M1[0])
    licons = fill(left + 0.05, right - 0.05, CUT, LICON_SPACE)
    for start in licons:
        shapes.add(LICON, start, row, start + CUT, row + CUT)
    li_left, li_right = licons[0] - 0.08, licons[-1] + CUT + 0.08
    shapes.add(LI, li_left, row - 0.02, li_right, row + CUT + 0.02)
    spans = [(li_left, li_left + 0.40), (li_right - 0.40, li_right)] if ends else [(li_left, li_right)]
    metal = []
    for span_left, span_right in spans:
        mcons = fill(span_left + 0.06, span_right - 0.06, CUT, MCON_SPACE)
        metal_left, metal_right = mcons[0] - 0.06, mcons[-1] + CUT + 0.06
        if metal_right - metal_left < 0.32:
            middle = (metal_left + metal_right) / 2
            metal_left, metal_right = snap(middle - 0.16), snap(middle + 0.16)
        for start in mcons:
            shapes.add(MCON, start, row, start + CUT, row + CUT)
        metal.append(shapes.add(MET1, metal_left, metal_low, metal_right, metal_high))
    return metal, (licons[0], licons[-1] + CUT)


def mos(cell, device, w, l, fingers=1, x=0.0, y=0.0, gate="top", join=False, end=SD):
    """Draw a MOS device of parallel fingers sharing diffusion.

    (x, y) is the lower left corner of the diffusion, and the diffusion runs
    end past the outer gate edges. Terminals alternate
    from the left, source first. The gate fingers meet in a poly bar with
    its contact row on the side named by gate ("top" or "bottom"). A gate
    string of one letter a finger ("t" or "b", as "tbbt") instead contacts
    each finger on its own side, and for long fingers leaves room for the
    straps to pass the contacts. With join,
    the sources meet in a metal-1 bar on the far side from the gate, the
    drains in a metal-1 bar beyond the gate row, and the gate is reached on
    metal 1 at both ends of its row.
    """
    implant, well, low = DEVICES[device]
    shapes = Shapes()
    pitch = SD + l
    length = 2 * end + (fingers - 1) * SD + fingers * l
    device_box = shapes.add(DIFF, 0, 0, length, w)
    gates = [end + index * pitch for index in range(fingers)]

    # Source and drain contacts
    centres = [end / 2] + [left + l + SD / 2 for left in gates[:-1]] + [gates[-1] + l + end / 2]
    licons = fill(0.04, w - 0.04, CUT, LICON_SPACE)
    straps = []
    for centre in centres:
        left = snap(centre - CUT / 2)
        for bottom in licons:
            shapes.add(LICON, left, bottom, left + CUT, bottom + CUT)
        li_low, li_high = licons[0] - 0.08, licons[-1] + CUT + 0.08
        if li_high - li_low < 0.36:
            middle = (li_low + li_high) / 2
            li_low, li_high = snap(middle - 0.18), snap(middle + 0.18)
        shapes.add(LI, left, li_low, left + CUT, li_high)
        m1_low, m1_high = min(0, li_low), max(w, li_high)
        for bottom in fill(max(li_low, m1_low + 0.06), min(li_high, m1_high - 0.06), CUT, MCON_SPACE):
            shapes.add(MCON, left, bottom, left + CUT, bottom + CUT)
        straps.append([snap(centre - STRAP / 2), m1_low, snap(centre + STRAP / 2), m1_high])

    # Gate fingers and their contact rows
    reach = GATE_ROW + CUT + 0.08
    gate_metal = []
    if gate in ("top", "bottom"):
        for left in gates:
            shapes.add(POLY, left, -ENDCAP, left + l, w + reach)
        bar_left, bar_right = gates[0], gates[-1] + l
        if join:
            bar_left, bar_right = -GATE_END, length + GATE_END
        elif bar_right - bar_left < CUT + 0.1:
            middle = (bar_left + bar_right) / 2
            bar_left, bar_right = snap(middle - 0.135), snap(middle + 0.135)
        shapes.add(POLY, bar_left, w + GATE_ROW - 0.08, bar_right, w + reach)
        gate_metal, span = gate_row(shapes, bar_left, bar_right, "t", w, join)
        shapes.add(NPC, span[0] - 0.1, w + GATE_ROW - 0.1, span[1] + 0.1, w + GATE_ROW + CUT + 0.1)
    else:
        # Contact each finger on its own side, inset so that straps pass
        inset = 0.2 if l >= 0.77 else 0.0
        spans = {}
        for left, side in zip(gates, gate):
            if side == "t":
                shapes.add(POLY, left, -ENDCAP, left + l, w + reach)
            else:
                shapes.add(POLY, left, -reach, left + l, w + ENDCAP)
            metal, span = gate_row(shapes, left + inset, left + l - inset, side, w, False)
            gate_metal += metal
            spans.setdefault(side, []).append(span)
        for side, found in spans.items():
            row = w + GATE_ROW if side == "t" else -GATE_ROW - CUT
            first, last = min(span[0] for span in found), max(span[1] for span in found)
            shapes.add(NPC, first - 0.1, row - 0.1, last + 0.1, row + CUT + 0.1)

    # Source and drain bars
    source_bar = drain_bar = None
    if join:
        source_bar = (centres[0] - STRAP / 2, -JOIN_GAP - JOIN_BAR, centres[-1 if fingers % 2 == 0 else -2] + STRAP / 2, -JOIN_GAP)
        top = w + GATE_M1[1] + 0.18
        drain_bar = (centres[1] - STRAP / 2, top, centres[-1 if fingers % 2 == 1 else -2] + STRAP / 2, top + JOIN_BAR)
        for index, strap in enumerate(straps):
            if index % 2 == 0:
                strap[1] = source_bar[1]
            else:
                strap[3] = drain_bar[3]
        shapes.add(MET1, *source_bar)
        shapes.add(MET1, *drain_bar)
    for strap in straps:
        shapes.add(MET1, *strap)

    # Implant, well and threshold marker
    drawn = outline([item[1] for item in shapes.items])
    shapes.add(implant, *grow(device_box, IMPLANT_ENCLOSURE))
    if low:
        shapes.add(LVTN, *grow(device_box, LVT_ENCLOSURE))
    if well:
        shapes.add(NWELL, *grow(device_box, WELL_ENCLOSURE))

    # Place in the cell
    flip = gate == "bottom"

    def place(b):
        if flip:
            b = (b[0], w - b[3], b[2], w - b[1])
        return (snap(b[0] + x), snap(b[1] + y), snap(b[2] + x), snap(b[3] + y))

    for layer, b in shapes.items:
        box(cell, layer, *place(b))
    placed = Device()
    placed.terminals = [place(strap) for strap in straps]
    placed.gate = [place(b) for b in gate_metal]
    placed.source = place(source_bar) if source_bar else None
    placed.drain = place(drain_bar) if drain_bar else None
    placed.diffusion = place(device_box)
    placed.extent = place(outline([item[1] for item in shapes.items]))
    placed.drawn = place(drawn)
    return placed


def ring(cell, well, x1, y1, x2, y2, width=RING):
    """Draw a tap ring round the box (x1, y1, x2, y2), which is its inner edge.

    well "p" draws a substrate tap ring, "n" an n-well tap ring with the
    n-well over the ring and everything inside it. Returns the four metal-1
    sides and the ring's outer extent including implant and well.
    """
    implant = PSDM if well == "p" else NSDM
    outer = (x1 - width, y1 - width, x2 + width, y2 + width)
    sides = [
        (outer[0], outer[1], outer[2], y1),
        (outer[0], y2, outer[2], outer[3]),
        (outer[0], y1, x1, y2),
        (x2, y1, outer[2], y2),
    ]
    for side in sides:
        for layer in (TAP, LI, MET1):
            box(cell, layer, *side)
        box(cell, implant, *grow(side, IMPLANT_ENCLOSURE))
    extent = grow(outer, IMPLANT_ENCLOSURE)
    if well == "n":
        extent = grow(outer, WELL_ENCLOSURE)
        box(cell, NWELL, *extent)

    # Contact rows, clear of the corners
    margin = (width - CUT) / 2
    for side in sides[:2]:
        bottom = snap(side[1] + margin)
        for left in fill(side[0] + margin, side[2] - margin, CUT, LICON_SPACE):
            box(cell, LICON, left, bottom, left + CUT, bottom + CUT)
        for left in fill(side[0] + margin, side[2] - margin, CUT, MCON_SPACE):
            box(cell, MCON, left, bottom, left + CUT, bottom + CUT)
    for side in sides[2:]:
        left = snap(side[0] + margin)
        for bottom in fill(y1 + CUT - margin + 0.05, y2 - CUT + margin - 0.05, CUT, LICON_SPACE):
            box(cell, LICON, left, bottom, left + CUT, bottom + CUT)
        for bottom in fill(y1 + MCON_SPACE - margin + 0.05, y2 - MCON_SPACE + margin - 0.05, CUT, MCON_SPACE):
            box(cell, MCON, left, bottom, left + CUT, bottom + CUT)
    return sides, extent


# Group helpers

PAD = 0.6
BUS = 0.4


def dummy(cell, device, w, l, x, y, gate="top", end=SD):
    """Draw a one-finger dummy whose gate is strapped to its left terminal."""
    unit = mos(cell, device, w, l, 1, x, y, gate, end=end)
    bridge(cell, unit.terminals[0], unit.gate[0])
    return unit


def cover(cell, devices, layer, margin):
    """Draw one layer box over the diffusions of a row, so that no narrow gaps remain."""
    box(cell, layer, *grow(outline([unit.diffusion for unit in devices]), margin))


def extend(cell, strap, y):
    """Stretch a metal-1 strap to the height y."""
    box(cell, MET1, strap[0], min(strap[1], y), strap[2], max(strap[3], y))


def bus(cell, straps, y):
    """Join straps on a horizontal metal-2 bus at height y through via1."""
    for strap in straps:
        via_on(cell, middle(strap), y)
    left = min(strap[0] for strap in straps) - 0.02
    right = max(strap[2] for strap in straps) + 0.02
    box(cell, MET2, left, y - BUS / 2, right, y + BUS / 2)
    return (left, y - BUS / 2, right, y + BUS / 2)


def stub(cell, x, y_from, y_to):
    """Draw a metal-2 run of pad width from y_from to a pad ending at y_to."""
    box(cell, MET2, x - PAD / 2, min(y_from, y_to), x + PAD / 2, max(y_from, y_to))
    low = y_to if y_to < y_from else y_to - PAD
    return (x - PAD / 2, low, x + PAD / 2, low + PAD)


def gate_pad(cell, metal, x, up=True):
    """Stack a metal-2 pad on a gate's metal-1 bar, growing away from the device."""
    if up:
        pad = (x - PAD / 2, metal[1], x + PAD / 2, metal[1] + PAD)
    else:
        pad = (x - PAD / 2, metal[3] - PAD, x + PAD / 2, metal[3])
    vias(cell, *pad)
    return pad


def finish(cell, ports, supplies):
    """Move the cell's lower left corner to the origin and return its ports as DBoxes."""
    bounds = cell.dbbox()
    dx, dy = -bounds.left, -bounds.bottom
    cell.transform(db.Trans(db.Vector(int(round(dx * 1000)), int(round(dy * 1000)))))
    result = {}
    for net, boxes in ports.items():
        result[net] = [(MET2, db.DBox(b[0] + dx, b[1] + dy, b[2] + dx, b[3] + dy)) for b in boxes]
    for net, boxes in supplies.items():
        result[net] = [(MET1, db.DBox(b[0] + dx, b[1] + dy, b[2] + dx, b[3] + dy)) for b in boxes]
    return result


def middle(b):
    return (b[0] + b[2]) / 2


def via_on(cell, x, y):
    """Land a metal-1 vertical at x on a metal-2 track at height y."""
    vias(cell, x - 0.16, y - BUS / 2, x + 0.16, y + BUS / 2)


def rise(cell, x, y_from, y_to):
    """Draw a metal-1 vertical of strap width from y_from to y_to."""
    box(cell, MET1, x - STRAP / 2, min(y_from, y_to), x + STRAP / 2, max(y_from, y_to))


def track(cell, x1, x2, y):
    """Draw a horizontal metal-2 track between x1 and x2."""
    box(cell, MET2, min(x1, x2) - 0.16, y - BUS / 2, max(x1, x2) + 0.16, y + BUS / 2)


def top_pad(cell, x, y_from, y_pad):
    """Run metal 1 up from y_from at x to a metal-2 pad whose bottom is y_pad."""
    rise(cell, x, y_from, y_pad + PAD)
    pad = (x - PAD / 2, y_pad, x + PAD / 2, y_pad + PAD)
    vias(cell, *pad)
    return pad


def bridge(cell, strap, metal):
    """Strap a terminal to the gate bar beside it."""
    box(cell, MET1, strap[0], min(strap[1], metal[1]), strap[2], max(strap[3], metal[3]))
    box(cell, MET1, min(strap[0], metal[0] + 0.1), metal[1], max(strap[2], metal[2] - 0.1), metal[3])



def enclose(boxes, margin):
    return grow(outline(boxes), margin)


# Matched rows
# Every unit of a matched row sits on its own island of one shape, with a
# dummy of the same shape at each end, so that every gate sees the same
# diffusion on both sides. The models move threshold and mobility with the
# distance from a gate to the end of its diffusion, and the extraction does
# not pass that distance on. Ends of 1 um on the 8/8 units keep the stress
# shift of the branch current near 0.3 %.
MATCHED_END = 1.0
ISLAND_GAP = 0.5


def island_row(cell, device, w, l, sides, end=SD, x=0.0):
    """Draw one unit an island between two dummies, every unit source left.

    sides holds the gate contact side of each unit ("t" or "b"), or is a
    count for units contacted on top. Returns every device from the left
    and the units alone."""
    if isinstance(sides, int):
        sides = "t" * sides
    devices = [dummy(cell, device, w, l, x, 0, end=end)]
    for side in sides:
        devices.append(mos(cell, device, w, l, 1, devices[-1].diffusion[2] + ISLAND_GAP, 0, gate=side, end=end))
    devices.append(dummy(cell, device, w, l, devices[-1].diffusion[2] + ISLAND_GAP, 0, end=end))
    return devices, devices[1:-1]


def gate_bar(cell, units, reach=()):
    """Join the top gate contacts of a row of units in one metal-1 bar.

    The bar also spans the straps in reach, which are to be joined to it."""
    first, last = units[0].gate[0], units[-1].gate[0]
    bar = (min([first[0]] + [strap[0] for strap in reach]), first[1],
           max([last[2]] + [strap[2] for strap in reach]), first[3])
    box(cell, MET1, *bar)
    return bar


def drains(units, pattern, name):
    return [unit.terminals[1] for unit, kind in zip(units, pattern) if kind == name]


# Mirror MP1 and MP2

def mirror_p(layout):
    cell = layout.create_cell("mirror_p")
    device, w, l = "pfet_01v8_lvt", 8, 8
    pattern = "ABBAABBA"

    # Draw the row D A B B A A B B A D
    devices, units = island_row(cell, device, w, l, len(pattern), MATCHED_END)
    for layer, margin in ((PSDM, IMPLANT_ENCLOSURE), (LVTN, LVT_ENCLOSURE), (NWELL, WELL_ENCLOSURE)):
        cover(cell, devices, layer, margin)
    gate = gate_bar(cell, units)

    # Join the drains on metal 2
    na_drains, nb_drains = drains(units, pattern, "A"), drains(units, pattern, "B")
    na = bus(cell, na_drains, 0.75 * w)
    nb = bus(cell, nb_drains, 0.25 * w)
    top = gate[1] + PAD
    pads = {
        "na": [stub(cell, middle(na_drains[1]), na[1], top)],
        "nb": [stub(cell, middle(nb_drains[1]), nb[3], -0.3 - PAD)],
        "pg": [gate_pad(cell, gate, middle(units[2].gate[0]))],
    }

    # Tie the sources and dummies to the n-well ring
    inner = enclose([unit.extent for unit in devices] + [b for boxes in pads.values() for b in boxes], 0.35)
    sides, _ = ring(cell, "n", *inner)
    for strap in [unit.terminals[0] for unit in units] + devices[0].terminals + devices[-1].terminals:
        extend(cell, strap, inner[1])
    return cell, finish(cell, pads, {"vdd": sides})


# Mirror M1 and M2

def mirror_n(layout):
    cell = layout.create_cell("mirror_n")
    device, w, l = "nfet_01v8", 8, 8
    pattern = "BBABB"

    # Draw the row D M2 M2 M1 M2 M2 D
    devices, units = island_row(cell, device, w, l, len(pattern), MATCHED_END)
    cover(cell, devices, NSDM, IMPLANT_ENCLOSURE)
    diode = units[pattern.index("A")]
    others = [unit for unit, kind in zip(units, pattern) if kind == "B"]

    # Join the gates and the diode's drain
    gate = gate_bar(cell, units)
    extend(cell, diode.terminals[1], gate[1] + 0.1)

    # Join the M2 drains and sources on metal 2
    nb = bus(cell, [unit.terminals[1] for unit in others], 0.75 * w)
    ns = bus(cell, [unit.terminals[0] for unit in others], 0.25 * w)
    top = gate[1] + PAD
    pads = {
        "na": [gate_pad(cell, gate, middle(diode.gate[0]))],
        "nb": [stub(cell, middle(others[0].terminals[1]), nb[1], top)],
        "ns": [stub(cell, middle(others[0].terminals[0]), ns[3], -0.3 - PAD)],
    }

    # Tie M1's source and the dummies to the substrate ring
    inner = enclose([unit.extent for unit in devices] + [b for boxes in pads.values() for b in boxes], 0.35)
    sides, _ = ring(cell, "p", *inner)
    for strap in [diode.terminals[0]] + devices[0].terminals + devices[-1].terminals:
        extend(cell, strap, inner[1])
    return cell, finish(cell, pads, {"vss": sides})


# OTA input pair, tail and second-stage sink

def ota_n(layout):
    cell = layout.create_cell("ota_n")
    device = "nfet_01v8_lvt"
    gap = 1.0

    # Draw D A B B A D, then the tail and the sink
    # The pair is four halves of 0.5/10, A (xinn) contacted above and B (xinp) below.
    devices, halves = island_row(cell, device, 0.5, 10, "tbbt")
    tail = mos(cell, device, 1, 10, 1, devices[-1].diffusion[2] + gap, 0, gate="t")
    sink = mos(cell, device, 3, 10, 1, tail.diffusion[2] + gap, 0, gate="t")
    units = devices + [tail, sink]
    cover(cell, units, NSDM, IMPLANT_ENCLOSURE)
    cover(cell, units, LVTN, LVT_ENCLOSURE)
    a_left, b_left, b_right, a_right = halves

    # Route the top channel: diode, na and first tracks, pads above them
    roof = max(unit.drawn[3] for unit in units)
    diode_y, na_y, first_y = roof + 0.6, roof + 1.4, roof + 2.2
    pad_y = first_y + 0.6
    for y, straps in ((diode_y, [a_left.terminals[1], a_right.terminals[1]]),
                      (first_y, [b_left.terminals[1], b_right.terminals[1]])):
        for strap in straps:
            rise(cell, middle(strap), strap[3], y)
            via_on(cell, middle(strap), y)
        track(cell, middle(straps[0]), middle(straps[1]), y)
    for metal in (a_left.gate[0], a_right.gate[0], tail.gate[0]):
        rise(cell, middle(metal), metal[3], na_y)
        via_on(cell, middle(metal), na_y)
    track(cell, middle(a_left.gate[0]), middle(tail.gate[0]), na_y)
    diode_x, na_x, first_x = middle(b_left.gate[0]), middle(b_right.gate[0]), middle(b_right.terminals[0])
    via_on(cell, diode_x, diode_y)
    via_on(cell, na_x, na_y)
    via_on(cell, first_x, first_y)
    pads = {
        "diode": [top_pad(cell, diode_x, diode_y, pad_y)],
        "na": [top_pad(cell, na_x, na_y, pad_y)],
        "first": [top_pad(cell, first_x, first_y, pad_y)],
        "oa": [top_pad(cell, middle(sink.terminals[1]), sink.terminals[1][3], pad_y)],
        "bias": [top_pad(cell, middle(sink.gate[0]), sink.gate[0][3], pad_y)],
    }

    # Route the bottom channel: tail and nb tracks
    tail_y, nb_y = -1.2, -2.0
    sources = [half.terminals[0] for half in halves] + [tail.terminals[1]]
    for strap in sources:
        rise(cell, middle(strap), strap[1], tail_y)
        via_on(cell, middle(strap), tail_y)
    track(cell, middle(sources[0]), middle(sources[-1]), tail_y)
    for metal in (b_left.gate[0], b_right.gate[0]):
        rise(cell, middle(metal), metal[1], nb_y)
        via_on(cell, middle(metal), nb_y)
    track(cell, middle(b_left.gate[0]), middle(b_right.gate[0]), nb_y)
    x = middle(b_left.gate[0])
    pads["nb"] = [(x - PAD / 2, nb_y - PAD, x + PAD / 2, nb_y)]
    box(cell, MET2, *pads["nb"][0])

    # Tie the dummies, the tail and the sink sources to the substrate ring
    inner = enclose([unit.extent for unit in units] + [b for boxes in pads.values() for b in boxes], 0.35)
    sides, _ = ring(cell, "p", *inner)
    for strap in devices[0].terminals + devices[-1].terminals + [tail.terminals[0], sink.terminals[0]]:
        extend(cell, strap, inner[1])
    return cell, finish(cell, pads, {"vss": sides})


# OTA mirror load and driver

def ota_p(layout):
    cell = layout.create_cell("ota_p")
    device = "pfet_01v8_lvt"
    gap = 1.0
    pattern = "ABBA"

    # Draw D A B B A D, then the driver with its gate below
    # The load is four halves of 0.5/8, A (xlda) and B (xldb), on one gate bar.
    devices, halves = island_row(cell, device, 0.5, 8, len(pattern))
    driver = mos(cell, device, 6.5, 4, 1, devices[-1].diffusion[2] + gap, 0, gate="bottom")
    units = devices + [driver]
    for layer, margin in ((PSDM, IMPLANT_ENCLOSURE), (LVTN, LVT_ENCLOSURE), (NWELL, WELL_ENCLOSURE)):
        cover(cell, units, layer, margin)
    diodes = drains(halves, pattern, "A")
    gate = gate_bar(cell, halves, reach=diodes)

    # Diode-connect the A halves
    for strap in diodes:
        extend(cell, strap, gate[1] + 0.1)

    # Join first below the row, from the B halves to the driver's gate
    first_y = -1.4
    first = drains(halves, pattern, "B") + [driver.gate[0]]
    for metal in first:
        rise(cell, middle(metal), metal[1], first_y)
        via_on(cell, middle(metal), first_y)
    track(cell, middle(first[0]), middle(first[-1]), first_y)
    x = middle(first[0])
    pads = {"first": [(x - PAD / 2, first_y - PAD, x + PAD / 2, first_y)]}
    box(cell, MET2, *pads["first"][0])

    # Bring diode and oa to pads above the row
    roof = max(unit.drawn[3] for unit in units)
    pad_y = roof + 0.4
    pads["diode"] = [top_pad(cell, middle(halves[1].gate[0]), gate[3], pad_y)]
    drain = driver.terminals[1]
    pads["oa"] = [top_pad(cell, middle(drain), drain[3], pad_y)]

    # Tie the sources and dummies to the n-well ring
    inner = enclose([unit.extent for unit in units] + [b for boxes in pads.values() for b in boxes], 0.35)
    sides, _ = ring(cell, "n", *inner)
    for strap in [half.terminals[0] for half in halves] + devices[0].terminals + devices[-1].terminals:
        extend(cell, strap, inner[1])
    extend(cell, driver.terminals[0], inner[3])
    return cell, finish(cell, pads, {"vdd": sides})


# Start-up

def startup(layout):
    cell = layout.create_cell("startup")

    # Draw the pull-down, the kick and the inverter's nfet, then the pfets above them
    # Each pfet's drain lines up over its nfet's, so that sense and awake cross
    # the n-well ring in straight metal-2 runs.
    pull_down = mos(cell, "nfet_01v8", 0.42, 4, 1, 0, 0, gate="t")
    kick = mos(cell, "nfet_01v8", 0.42, 4, 1, pull_down.diffusion[2] + 1.0, 0, gate="t")
    inverter_n = mos(cell, "nfet_01v8", 0.42, 1, 1, kick.diffusion[2] + 1.0, 0, gate="t")
    cover(cell, [pull_down, kick, inverter_n], NSDM, IMPLANT_ENCLOSURE)
    sense = middle(pull_down.terminals[1])
    x = sense - (SD + 20 + SD / 2)
    pull_up = mos(cell, "pfet_01v8", 0.42, 20, 1, x, 3.0, gate="b")
    inverter_p = mos(cell, "pfet_01v8", 0.42, 1, 1, inverter_n.diffusion[0], 3.0, gate="b")
    clamp = mos(cell, "pfet_01v8", 1, 1, 1, inverter_p.diffusion[2] + 1.0, 3.0, gate="b")

    # Feed sense to the kick's gate and on to the inverter's nfet
    bridge(cell, pull_down.terminals[1], kick.gate[0])
    box(cell, MET1, kick.gate[0][0], kick.gate[0][1], inverter_n.gate[0][2], kick.gate[0][3])

    # Feed awake to the clamp's gate
    bridge(cell, inverter_p.terminals[1], clamp.gate[0])

    # Cross the n-well ring on metal 2 with sense, awake, na and the inverter's gate
    drain = pull_up.terminals[1]
    via_on(cell, sense, (drain[1] + drain[3]) / 2)
    via_on(cell, sense, (pull_down.terminals[1][1] + pull_down.terminals[1][3]) / 2)
    box(cell, MET2, sense - 0.2, pull_down.terminals[1][1] + 0.01, sense + 0.2, drain[3] - 0.01)
    awake = middle(inverter_n.terminals[1])
    low, high = inverter_n.terminals[1], inverter_p.terminals[1]
    via_on(cell, awake, (low[1] + low[3]) / 2)
    via_on(cell, awake, (high[1] + high[3]) / 2)
    awake_run = (awake - 0.2, low[1] + 0.01, awake + 0.2, high[3] - 0.01)
    box(cell, MET2, *awake_run)
    gate = middle(pull_down.gate[0])
    na = (gate - PAD / 2, pull_down.gate[0][1], gate + PAD / 2, pull_up.gate[0][1] + PAD)
    vias(cell, gate - PAD / 2, pull_down.gate[0][1], gate + PAD / 2, pull_down.gate[0][1] + PAD)
    vias(cell, gate - PAD / 2, pull_up.gate[0][1], gate + PAD / 2, pull_up.gate[0][1] + PAD)
    box(cell, MET2, *na)

    # Keep the inverter's gate run narrow, because it passes 0.645 um from the awake run
    gate = middle(inverter_n.gate[0])
    vias(cell, gate - 0.2, inverter_n.gate[0][1], gate + 0.2, inverter_n.gate[0][1] + PAD)
    vias(cell, gate - 0.2, inverter_p.gate[0][1], gate + 0.2, inverter_p.gate[0][1] + PAD)
    box(cell, MET2, gate - 0.2, inverter_n.gate[0][1], gate + 0.2, inverter_p.gate[0][1] + PAD)

    # Bring sense and pg to pads below the row
    pad_y = -1.2
    pads = {"na": [na], "awake": [awake_run]}
    for net, strap in (("sense", pull_down.terminals[1]), ("pg", kick.terminals[1])):
        rise(cell, middle(strap), strap[1], pad_y)
        pads[net] = [(middle(strap) - PAD / 2, pad_y - PAD, middle(strap) + PAD / 2, pad_y)]
        vias(cell, *pads[net][0])

    # Tie the pfets to their n-well ring
    well_inner = enclose([pull_up.extent, inverter_p.extent, clamp.extent], 0.35)
    well_sides, well = ring(cell, "n", *well_inner)
    for strap in (pull_up.terminals[0], inverter_p.terminals[0], clamp.terminals[0]):
        extend(cell, strap, well_inner[3])

    # Bring first from the clamp's drain to a pad above the n-well ring
    strap = clamp.terminals[1]
    via_on(cell, middle(strap), (strap[1] + strap[3]) / 2)
    pads["first"] = [stub(cell, middle(strap), (strap[1] + strap[3]) / 2, well[3] + 0.4 + PAD)]

    # Tie the nfets to the substrate ring round everything
    inner = enclose([pull_down.extent, kick.extent, inverter_n.extent, well] + pads["sense"] + pads["pg"] + pads["first"], 0.35)
    sides, _ = ring(cell, "p", *inner)
    for strap in (pull_down.terminals[0], kick.terminals[0], inverter_n.terminals[0]):
        extend(cell, strap, inner[1])
    return cell, finish(cell, pads, {"vdd": well_sides, "vss": sides})
