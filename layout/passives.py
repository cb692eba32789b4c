# Resistors, MIMs and the trim array

import math
import pathlib
import sys

import klayout.db as db

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "cells"))

import mos
import trim_array as trim_netlist
from layers import CAPM, TAP, LI, LICON, MCON, MET1, MET2, MET3, MET4, NPC, POLY, POLYRES, PSDM, RPM, VIA1, VIA3, box, cuts, snap

# res_high_po heads
# The head runs 2.16 um past the resistor body, as Magic's extend rule asks,
# and carries the kit's 0.19 x 2.0 poly resistor contacts at 0.52 um.
HEAD = 2.16
SLOT_WIDTH = 0.19
SLOT_LENGTH = 2.0
SLOT_SPACE = 0.52
SLOT_MARGIN = 0.08

# Implant margins round the resistor poly
PSDM_MARGIN = 0.11
NPC_MARGIN = 0.095
RPM_MARGIN = 0.2
RPM_WIDTH = 1.27

# Gaps between resistor units, side by side and end to end
SIDE_GAP = 0.48
END_GAP = 0.4

# Trim array
UNIT_W, UNIT_L = (float(word.split("=")[1]) for word in trim_netlist.UNIT.split()[1:])
TRIM_COLUMNS = 12
TRIM_ROWS = (trim_netlist.FIXED_UNITS + sum(2 ** bit for bit in trim_netlist.SWITCH_FINGERS)) // TRIM_COLUMNS
SWITCH_PITCH = 12.6
SWITCH_TRACK = 0.6

# Clearance from resistor poly to the tie ring
RING_CLEARANCE = 1.2

# Cut rules
MCON_SIZE, MCON_SPACE, MCON_INSET = 0.17, 0.19, 0.06
VIA_SIZE, VIA_SPACE, VIA_INSET = 0.15, 0.17, 0.1
VIA3_SIZE, VIA3_SPACE, VIA3_INSET = 0.2, 0.2, 0.1


def dbox(x1, y1, x2, y2):
    return db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


def fill(cell, layer, area):
    box(cell, layer, area.left, area.bottom, area.right, area.top)


def grow(area, dx, dy=None):
    dy = dx if dy is None else dy
    return db.DBox(area.left - dx, area.bottom - dy, area.right + dx, area.top + dy)


def mcons(cell, area):
    cuts(cell, MCON, area.left + MCON_INSET, area.bottom + MCON_INSET, area.right - MCON_INSET, area.top - MCON_INSET,
         MCON_SIZE, MCON_SPACE)


def via1s(cell, area):
    """Fill an area with via1 cuts, metal 1 and metal 2 included."""
    fill(cell, MET1, area)
    fill(cell, MET2, area)
    cuts(cell, VIA1, area.left + VIA_INSET, area.bottom + VIA_INSET, area.right - VIA_INSET, area.top - VIA_INSET,
         VIA_SIZE, VIA_SPACE)


def resistor_implants(cell, area):
    """Cover resistor poly with psdm, npc and rpm, rpm at least its minimum width."""
    fill(cell, PSDM, grow(area, PSDM_MARGIN))
    fill(cell, NPC, grow(area, NPC_MARGIN))
    rpm = grow(area, RPM_MARGIN)
    extra_x = max(0, (RPM_WIDTH - rpm.width()) / 2)
    extra_y = max(0, (RPM_WIDTH - rpm.height()) / 2)
    fill(cell, RPM, grow(rpm, snap(extra_x + 0.0025), snap(extra_y + 0.0025)))


def res_high_po(cell, x, y, w, l, vertical=False, implants=True):
    """Draw one res_high_po unit from its lower-left poly corner.

    The body runs along x (along y if vertical). Returns the poly outline and
    the metal 1 of the two heads, first the one nearer the origin."""
    along = 2 * HEAD + l

    def place(u1, v1, u2, v2):
        if vertical:
            return dbox(x + v1, y + u1, x + v2, y + u2)
        return dbox(x + u1, y + v1, x + u2, y + v2)

    poly = place(0, 0, along, w)
    fill(cell, POLY, poly)
    fill(cell, POLYRES, place(HEAD, 0, HEAD + l, w))

    # fill both heads with contacts
    slots = max(1, math.floor((w - 2 * SLOT_MARGIN + SLOT_SPACE) / (SLOT_WIDTH + SLOT_SPACE)))
    span = slots * SLOT_WIDTH + (slots - 1) * SLOT_SPACE
    heads = []
    for start in (0, HEAD + l):
        head = place(start, 0, start + HEAD, w)
        for slot in range(slots):
            v = snap((w - span) / 2 + slot * (SLOT_WIDTH + SLOT_SPACE))
            fill(cell, LICON, place(start + SLOT_MARGIN, v, start + SLOT_MARGIN + SLOT_LENGTH, v + SLOT_WIDTH))
        fill(cell, LI, head)
        mcons(cell, head)
        fill(cell, MET1, head)
        heads.append(head)

    if implants:
        resistor_implants(cell, poly)
    return poly, heads


def trim_units(cell, origin):
    """Place the trim units in a serpentine with a ring of dummies.

    Rows run from the top, left to right and back. Returns the head metal of
    every unit in string order, the dummy outline and the array outline."""
    w, l = UNIT_W, UNIT_L
    pitch_x = 2 * HEAD + l + END_GAP
    pitch_y = w + SIDE_GAP
    columns, rows = TRIM_COLUMNS + 2, TRIM_ROWS + 2
    x0, y0 = origin

    def corner(row, column):
        return x0 + column * pitch_x, y0 + (rows - 1 - row) * pitch_y

    # active units in string order
    heads = []
    for index in range(TRIM_COLUMNS * TRIM_ROWS):
        row = 1 + index // TRIM_COLUMNS
        step = index % TRIM_COLUMNS
        rightward = row % 2 == 1
        column = 1 + step if rightward else TRIM_COLUMNS - step
        _, (left, right) = res_high_po(cell, *corner(row, column), w, l, implants=False)
        heads.append((left, right) if rightward else (right, left))

    # dummy ring, every terminal on metal 1 to vss
    dummies = []
    for row in range(rows):
        for column in range(columns):
            if 0 < row < rows - 1 and 0 < column < columns - 1:
                continue
            poly, _ = res_high_po(cell, *corner(row, column), w, l, implants=False)
            fill(cell, MET1, poly)
            dummies.append(poly)

    outline = dbox(x0, y0, x0 + columns * pitch_x - END_GAP, y0 + rows * pitch_y - SIDE_GAP)
    resistor_implants(cell, outline)

    # join the dummies round the ring
    fill(cell, MET1, dbox(outline.left, outline.top - w, outline.right, outline.top))
    fill(cell, MET1, dbox(outline.left, outline.bottom, outline.right, outline.bottom + w))
    fill(cell, MET1, dbox(outline.left, outline.bottom, outline.left + pitch_x - END_GAP, outline.top))
    fill(cell, MET1, dbox(outline.right - pitch_x + END_GAP, outline.bottom, outline.right, outline.top))

    # join the units head to head
    for index in range(len(heads) - 1):
        fill(cell, MET1, heads[index][1] + heads[index + 1][0])
    return heads, outline


def tap_strip(cell, area):
    """Draw a straight substrate tap strip contacted up to metal 1."""
    for layer in (TAP, LI, MET1):
        fill(cell, layer, area)
    fill(cell, PSDM, grow(area, mos.IMPLANT_ENCLOSURE))
    margin = (area.width() - 0.17) / 2
    cuts(cell, LICON, area.left + margin, area.bottom + 0.3, area.right - margin, area.top - 0.3, 0.17, 0.17)
    cuts(cell, MCON, area.left + margin, area.bottom + 0.3, area.right - margin, area.top - 0.3, MCON_SIZE, MCON_SPACE)


def junction(heads, index):
    """Metal 1 joining unit index to the next one."""
    return heads[index][1] + heads[index + 1][0]


def trim_array(layout):
    cell = layout.create_cell("trim_array")
    total = TRIM_COLUMNS * TRIM_ROWS
    bits = sorted(trim_netlist.SWITCH_FINGERS)
    assert total == trim_netlist.FIXED_UNITS + sum(2 ** bit for bit in bits)
    heads, outline = trim_units(cell, (0, 0))
    pitch_x = 2 * HEAD + UNIT_L + END_GAP

    def gap_centre(column):
        return outline.left + (column + 1) * pitch_x - END_GAP / 2

    # switches stacked beside the ground end, bit 0 lowest
    # Neighbouring switches share a node, so every other one is flipped and
    # the facing bars are joined in one wide metal-1 bar.
    switch_x = outline.right + 3.5
    base_y = 1.5
    devices = []
    for bit in bits:
        gate = "top" if bit % 2 == 0 else "bottom"
        device = mos.mos(cell, "nfet_01v8", trim_netlist.SWITCH_FINGER_W, 0.15, trim_netlist.SWITCH_FINGERS[bit],
                         switch_x, base_y + bit * SWITCH_PITCH, gate=gate, join=True)
        devices.append(device)
    widths = [device.diffusion[2] - switch_x for device in devices]
    facing = [(device.drain, device.source) if bit % 2 == 0 else (device.source, device.drain)
              for bit, device in zip(bits, devices)]
    source = devices[0].source
    bars = [dbox(source[0], source[1] - 0.7, source[2], source[3])]
    for bit in bits[:-1]:
        below, above = facing[bit][0], facing[bit + 1][1]
        bars.append(dbox(max(below[0], above[0]), below[1], min(below[2], above[2]), above[3]))
    drain = devices[-1].drain
    bars.append(dbox(drain[0], drain[1], drain[2], drain[3] + 0.7))
    for bar in bars:
        fill(cell, MET1, bar)

    # substrate strip between the resistors and the switches
    tap_strip(cell, dbox(outline.right + RING_CLEARANCE, outline.bottom - RING_CLEARANCE,
                         outline.right + RING_CLEARANCE + mos.RING, outline.top + RING_CLEARANCE))

    # gate tracks down the right side, bit 0 innermost
    track_x = switch_x + max(widths) + 2.0
    tracks = []
    for bit, device in zip(bits, devices):
        gate = device.gate[-1]
        middle = (gate[1] + gate[3]) / 2
        fill(cell, MET1, dbox(gate[0], gate[1], gate[2] + 1.0, gate[3]))
        pad = dbox(gate[2] + 0.1, middle - 0.25, gate[2] + 1.0, middle + 0.25)
        via1s(cell, pad)
        left = track_x + bit * 1.0
        fill(cell, MET2, dbox(pad.left, pad.bottom, left + SWITCH_TRACK, pad.top))
        tracks.append(dbox(left, 0, left + SWITCH_TRACK, pad.top))

    # taps from the string to the switch bars, nested so that none cross
    # Each tap turns up further right than the tap above it.
    rows = TRIM_ROWS + 2
    pitch_y = UNIT_W + SIDE_GAP

    def band(row):
        bottom = outline.bottom + (rows - 1 - row) * pitch_y
        return bottom + 0.3, bottom + UNIT_W - 0.3

    ends = [trim_netlist.FIXED_UNITS - 1]
    for bit in reversed(bits[1:]):
        ends.append(ends[-1] + 2 ** bit)
    taps = {}
    for index, turn in zip(ends, (5, 6, 7, 9, 11)):
        node = junction(heads, index)
        row = 1 + index // TRIM_COLUMNS
        low, high = band(row)
        taps[index] = (node, low, high, gap_centre(turn))
    names = ["f77", "s4_16", "s3_8", "s2_4", "s1_2"]
    for name, index, bar in zip(names, ends, reversed(bars[1:])):
        node, low, high, turn = taps[index]
        via1s(cell, dbox(node.left + 0.2, low, node.right - 0.2, high))
        fill(cell, MET2, dbox(node.left + 0.2, low, turn + 1.5, high))
        fill(cell, MET2, dbox(turn - 1.5, min(low, bar.bottom), turn + 1.5, max(high, bar.top)))
        fill(cell, MET2, dbox(turn - 1.5, bar.bottom, switch_x + 2.0, bar.top))
        via1s(cell, dbox(switch_x + 0.2, bar.bottom, switch_x + 2.0, bar.top))

    # ground end to the lowest bar
    last = heads[-1][1]
    low, high = band(TRIM_ROWS)
    high = min(high, bars[1].bottom - 0.6)
    via1s(cell, dbox(last.left + 0.1, low, last.right - 0.1, high))
    fill(cell, MET2, dbox(last.left + 0.1, bars[0].bottom, last.right - 0.1, high))
    fill(cell, MET2, dbox(last.left + 0.1, bars[0].bottom, switch_x + 2.3, bars[0].top))
    via1s(cell, dbox(switch_x + 0.2, bars[0].bottom, switch_x + 2.3, bars[0].top))

    # substrate ring round the whole group
    inner = dbox(outline.left - RING_CLEARANCE, outline.bottom - RING_CLEARANCE,
                 tracks[-1].right + 0.8, outline.top + RING_CLEARANCE)
    sides, _ = mos.ring(cell, "p", inner.left, inner.bottom, inner.right, inner.top)

    # tie the dummy ring to the substrate ring
    # Left alone, the dummies' metal is a net of its own that only
    # capacitance reaches, and the operating point goes singular on it.
    fill(cell, MET1, dbox(inner.left - mos.RING, outline.bottom, outline.left + 0.5, outline.top))
    bottom_edge = inner.bottom - mos.RING
    top_edge = inner.top + mos.RING

    # ports at the edges
    first = heads[0][0]
    via1s(cell, dbox(first.left + 0.1, first.bottom + 0.3, first.right - 0.1, first.top - 0.3))
    fill(cell, MET2, dbox(first.left + 0.1, first.bottom + 0.3, first.right - 0.1, top_edge))
    ports = {"ns": [(MET2, dbox(first.left + 0.1, top_edge - 1.0, first.right - 0.1, top_edge))]}
    bot = dbox(switch_x + 0.3, bottom_edge, switch_x + 2.3, bars[0].top)
    fill(cell, MET2, bot)
    ports["rgnd"] = [(MET2, dbox(bot.left, bottom_edge, bot.right, bottom_edge + 1.0))]
    for bit, track in zip(bits, tracks):
        fill(cell, MET2, dbox(track.left, bottom_edge, track.right, track.top))
        ports[f"t{bit}"] = [(MET2, dbox(track.left, bottom_edge, track.right, bottom_edge + 1.0))]
    ports["vss"] = [(MET1, dbox(*side)) for side in sides]
    return origin(cell, ports)


def origin(cell, ports):
    """Move the cell's lower left corner to the origin and its ports with it."""
    bounds = cell.dbbox()
    shift = db.DVector(-bounds.left, -bounds.bottom)
    cell.transform(db.DTrans(shift))
    return cell, {net: [(layer, area.moved(shift)) for layer, area in points] for net, points in ports.items()}


# Resistor strips

STRIP_ROW_GAP = 1.0


def strip_row(cell, bottom, w, l, units, from_right=False):
    """Stack units as parallel strips joined at alternate ends, a dummy above and below.

    The first unit is at the bottom, entered from the left unless from_right.
    Returns the entry head of the first unit, the exit head of the last one
    and the row's top edge."""
    pitch = w + SIDE_GAP
    along = 2 * HEAD + l
    heads = []
    for index in range(units + 2):
        y = bottom + index * pitch
        poly, pair = res_high_po(cell, 0, y, w, l, implants=False)
        if index in (0, units + 1):
            fill(cell, MET1, dbox(-RING_CLEARANCE, poly.bottom, along, poly.top))
        else:
            heads.append(pair if (len(heads) % 2 == 0) != from_right else pair[::-1])
    for index in range(units - 1):
        fill(cell, MET1, heads[index][1] + heads[index + 1][0])
    return heads[0][0], heads[-1][1], bottom + (units + 2) * pitch - SIDE_GAP


def resistor_strips(layout):
    cell = layout.create_cell("resistor_strips")

    # rows from the bottom: Rz, the filter resistor, Rab
    first, cz, top = strip_row(cell, 0, 0.5, 105, 1)
    bias, filter_na, top = strip_row(cell, top + STRIP_ROW_GAP, 0.35, 100, 5, from_right=True)
    rab_na, nb, top = strip_row(cell, top + STRIP_ROW_GAP, 0.69, 105, 6)
    poly = dbox(0, 0, 2 * HEAD + 105, top)
    resistor_implants(cell, poly)

    # substrate ring
    inner = grow(poly, RING_CLEARANCE)
    sides, _ = mos.ring(cell, "p", inner.left, inner.bottom, inner.right, inner.top)
    bottom_edge, top_edge = inner.bottom - mos.RING, inner.top + mos.RING

    # ports, each on its own slice of the head metal
    def drop(head, left, right, edge):
        area = dbox(head.left + left, head.bottom, head.left + right, head.top)
        via1s(cell, area)
        fill(cell, MET2, area + dbox(area.left, edge, area.right, edge))
        low = edge if edge < head.bottom else edge - 1.0
        return [(MET2, dbox(area.left, low, area.right, low + 1.0))]

    ports = {"first": drop(first, 0.7, 1.5, bottom_edge), "cz": drop(cz, 0.7, 1.5, bottom_edge),
             "bias": drop(bias, 0.2, 1.0, bottom_edge), "nb": drop(nb, 1.2, 2.0, top_edge)}
    via1s(cell, dbox(filter_na.left + 0.1, filter_na.bottom, filter_na.left + 0.9, filter_na.top))
    ports["na"] = drop(rab_na, 0.1, 0.9, top_edge)
    fill(cell, MET2, dbox(filter_na.left + 0.1, filter_na.bottom, filter_na.left + 0.9, rab_na.top))
    ports["vss"] = [(MET1, dbox(*side)) for side in sides]
    return origin(cell, ports)


# MIM capacitors

CAPM_M3_MARGIN = 0.14
CAPM_VIA_MARGIN = 0.2
BOTTOM_LANDING = 2.0


def cap_mim_m3_1(cell, x, y, w, l):
    """Draw one MIM from its lower-left capm corner, the top plate filled with via3 to metal 4.

    Returns the metal 4 over the top plate and the metal 3 landing of the
    bottom plate, which runs out below the capm."""
    capm = dbox(x, y, x + w, y + l)
    fill(cell, CAPM, capm)
    bottom = dbox(x - CAPM_M3_MARGIN, y - CAPM_M3_MARGIN - BOTTOM_LANDING,
                  x + w + CAPM_M3_MARGIN, y + l + CAPM_M3_MARGIN)
    fill(cell, MET3, bottom)
    inside = grow(capm, -CAPM_VIA_MARGIN)
    cuts(cell, VIA3, inside.left, inside.bottom, inside.right, inside.top, VIA3_SIZE, VIA3_SPACE)
    fill(cell, MET4, grow(capm, -0.05))
    landing = dbox(bottom.left, bottom.bottom, bottom.right, y - CAPM_M3_MARGIN - 0.6)
    return grow(capm, -0.05), landing


def mim_group(layout, name, w, l, top_net, bottom_net):
    cell = layout.create_cell(name)
    top, landing = cap_mim_m3_1(cell, 0, 0, w, l)
    ports = {top_net: [(MET4, top)], bottom_net: [(MET3, landing)]}
    return origin(cell, ports)


def miller_capacitor(layout):
    return mim_group(layout, "miller_capacitor", 38, 38, "cz", "oa")


def filter_capacitor(layout):
    return mim_group(layout, "filter_capacitor", 27, 27, "bias", "vss")


def capacitors(layout):
    """Both MIMs, the Miller capacitor and the filter capacitor."""
    return miller_capacitor(layout), filter_capacitor(layout)
