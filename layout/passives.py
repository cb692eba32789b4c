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

# Gap between resistor strips side by side
SIDE_GAP = 0.48

# Trim array
# Units stand in columns with the stripes along y, so that units meet head
# to head down a column. Spare slots, if any, hold dummy units at the top of
# the first column.
STRIPE_W = trim_netlist.STRIPE_WIDTH
STRIPE_L = trim_netlist.STRIPE_LENGTH
TRIM_ROWS = 12
TRIM_UNITS = trim_netlist.FIXED_UNITS + 2 ** len(trim_netlist.SWITCHES) - 1
TRIM_COLUMNS = -(-TRIM_UNITS // TRIM_ROWS)
TRIM_SPARES = TRIM_COLUMNS * TRIM_ROWS - TRIM_UNITS

# Gaps round the stripes
# The stripes stand 0.28 um apart, the spacing that the wide metal 1 over
# the heads needs. The end dummies keep a body of 0.6 um, because Magic
# takes 0.08 um off each end of a body and wants 0.35 um left.
STRIPE_GAP = 0.28
DUMMY_BODY = 0.6
TRIM_CLEARANCE = 0.8

# Switches and taps
SWITCH_GAP = 2.6
SWITCH_TRACK = 0.6
TAP_WIDTH = 1.0
TAP_PITCH = 1.5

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


def stripe_pitch():
    return STRIPE_W + STRIPE_GAP


def unit_width():
    return trim_netlist.STRIPES * stripe_pitch() - STRIPE_GAP


def row_pitch():
    return 2 * HEAD + STRIPE_L + STRIPE_GAP


def trim_unit(cell, x, y, spare=False):
    """Draw one unit of parallel stripes from its lower left poly corner.

    Returns the metal 1 of its lower and upper heads, each across every
    stripe. A spare unit is covered in metal 1 as a dummy."""
    heads = []
    for stripe in range(trim_netlist.STRIPES):
        _, pair = res_high_po(cell, x + stripe * stripe_pitch(), y, STRIPE_W, STRIPE_L, vertical=True,
                              implants=False)
        heads.append(pair)
    lower = dbox(x, heads[0][0].bottom, x + unit_width(), heads[0][0].top)
    upper = dbox(x, heads[0][1].bottom, x + unit_width(), heads[0][1].top)
    fill(cell, MET1, lower)
    fill(cell, MET1, upper)
    if spare:
        fill(cell, MET1, lower + upper)
    return lower, upper


def trim_units(cell):
    """Place the units in a serpentine of columns inside a ring of dummy stripes.

    The string runs down the first column, up the second and so on. Returns
    the entry and exit head metal of every unit in string order, the poly
    outline and the metal-1 frame of the dummies."""
    end = 2 * HEAD + DUMMY_BODY
    column_pitch = unit_width() + STRIPE_GAP
    left = stripe_pitch()
    bottom = end + STRIPE_GAP
    width = left + TRIM_COLUMNS * column_pitch + STRIPE_W
    height = bottom + TRIM_ROWS * row_pitch() + end

    def corner(column, row):
        return left + column * column_pitch, bottom + (TRIM_ROWS - 1 - row) * row_pitch()

    # units in string order, after the spare slots
    heads = []
    for slot in range(TRIM_COLUMNS * TRIM_ROWS):
        column, step = divmod(slot, TRIM_ROWS)
        downward = column % 2 == 0
        row = step if downward else TRIM_ROWS - 1 - step
        lower, upper = trim_unit(cell, *corner(column, row), spare=slot < TRIM_SPARES)
        if slot >= TRIM_SPARES:
            heads.append((upper, lower) if downward else (lower, upper))
    if TRIM_SPARES:
        fill(cell, MET1, dbox(0, corner(0, TRIM_SPARES - 1)[1], left + unit_width(), height))

    # dummy stripes round the block, each one covered in metal 1
    dummies = []
    for row in range(TRIM_ROWS):
        for x in (0, width - STRIPE_W):
            dummies.append(res_high_po(cell, x, corner(0, row)[1], STRIPE_W, STRIPE_L, vertical=True,
                                       implants=False)[0])
    columns = [0, width - STRIPE_W] + [left + k * stripe_pitch() for k in range(TRIM_COLUMNS * trim_netlist.STRIPES)]
    for x in columns:
        for y in (0, height - end):
            dummies.append(res_high_po(cell, x, y, STRIPE_W, DUMMY_BODY, vertical=True, implants=False)[0])
    for poly in dummies:
        fill(cell, MET1, poly)
    outline = dbox(0, 0, width, height)
    resistor_implants(cell, outline)

    # join the dummies in a metal-1 frame
    frame = [dbox(0, 0, width, end), dbox(0, height - end, width, height), dbox(0, 0, STRIPE_W, height),
             dbox(width - STRIPE_W, 0, width, height)]
    for side in frame:
        fill(cell, MET1, side)

    # join the units head to head, turns also on metal 2
    for index in range(len(heads) - 1):
        joint = heads[index][1] + heads[index + 1][0]
        fill(cell, MET1, joint)
        if joint.width() > unit_width() + 1:
            via1s(cell, grow(joint, -0.1))
    return heads, outline, frame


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


def switch_stack(cell, x, y):
    """Stack the switches from bit 0 upwards, every other one flipped.

    Neighbouring switches share a node, so the facing bars are joined in one
    wide metal-1 bar. Returns the devices and the six bars from the ground
    end up."""
    bits = sorted(trim_netlist.SWITCHES)
    devices = []
    for bit in bits:
        width, fingers = trim_netlist.SWITCHES[bit]
        gate = "top" if bit % 2 == 0 else "bottom"
        device = mos.mos(cell, "nfet_01v8", width, 0.15, fingers, x, y, gate=gate, join=True)
        devices.append(device)
        y = device.diffusion[3] + SWITCH_GAP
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
    return devices, bars


def trim_array(layout):
    cell = layout.create_cell("trim_array")
    bits = sorted(trim_netlist.SWITCHES)
    heads, outline, frame = trim_units(cell)

    # switches beside the ground end, bit 0 lowest
    # The lowest bar lines up with the ground end's head, so that the ground
    # tap runs straight across.
    strip_x = outline.right + TRIM_CLEARANCE
    switch_x = strip_x + mos.RING + 1.9
    ground = heads[-1][1]
    devices, bars = switch_stack(cell, switch_x, ground.center().y + mos.JOIN_GAP + (mos.JOIN_BAR + 0.7) / 2)

    # substrate strip between the resistors and the switches, tied to the frame
    strip = dbox(strip_x, outline.bottom - TRIM_CLEARANCE, strip_x + mos.RING, outline.top + TRIM_CLEARANCE)
    tap_strip(cell, strip)
    fill(cell, MET1, dbox(frame[3].left, outline.bottom, strip.right, outline.top))

    # gate tracks down the right side, bit 0 innermost
    track_x = switch_x + max(device.diffusion[2] - switch_x for device in devices) + 2.0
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
    # A tap higher up the string runs higher and turns down nearer the
    # switches, so each tap must run above the tap below it and above that
    # tap's bar. A tap that would not climbs in its own column by whole rows,
    # as the fixed string's tap does to pass above the bit-4 tap.
    ends = [trim_netlist.FIXED_UNITS - 1]
    for bit in reversed(bits[1:]):
        ends.append(ends[-1] + 2 ** bit)
    lanes = []
    for index, lower in zip(reversed(ends), bars):
        node = junction(heads, index)
        lane = node.center().y
        floor = max(lanes[-1] + row_pitch() / 2 if lanes else lane, lower.top + TAP_WIDTH)
        while lane < floor:
            lane += row_pitch()
        lanes.append(lane)
        landing = dbox(node.right - 3.0, node.center().y - 1.5, node.right - 0.2, node.center().y + 1.5)
        via1s(cell, landing)
        fill(cell, MET2, dbox(landing.left, min(landing.bottom, lane - TAP_WIDTH / 2), landing.right,
                              max(landing.top, lane + TAP_WIDTH / 2)))
    lanes.reverse()
    channel = outline.right - STRIPE_W + 0.3
    for number, (index, lane, bar) in enumerate(zip(ends, lanes, reversed(bars[1:]))):
        node = junction(heads, index)
        turn = channel + (len(ends) - 1 - number) * TAP_PITCH
        fill(cell, MET2, dbox(node.right - 3.0, lane - TAP_WIDTH / 2, turn + TAP_WIDTH, lane + TAP_WIDTH / 2))
        fill(cell, MET2, dbox(turn, min(lane, bar.center().y) - TAP_WIDTH / 2, turn + TAP_WIDTH,
                              max(lane, bar.center().y) + TAP_WIDTH / 2))
        fill(cell, MET2, dbox(turn, bar.bottom, switch_x + 2.0, bar.top))
        via1s(cell, dbox(switch_x + 0.2, bar.bottom, switch_x + 2.0, bar.top))

    # ground end straight across to the lowest bar
    via1s(cell, dbox(ground.right - 3.0, ground.bottom, ground.right - 0.2, ground.top))
    fill(cell, MET2, dbox(ground.right - 3.0, bars[0].bottom, switch_x + 2.3, bars[0].top))
    via1s(cell, dbox(switch_x + 0.2, bars[0].bottom, switch_x + 2.3, bars[0].top))

    # substrate ring round the whole group, tied to the frame on the left
    inner = dbox(outline.left - TRIM_CLEARANCE, outline.bottom - TRIM_CLEARANCE,
                 tracks[-1].right + 0.8, outline.top + TRIM_CLEARANCE)
    sides, _ = mos.ring(cell, "p", inner.left, inner.bottom, inner.right, inner.top)
    fill(cell, MET1, dbox(inner.left - mos.RING, outline.bottom, frame[2].right, outline.top))
    bottom_edge = inner.bottom - mos.RING
    top_edge = inner.top + mos.RING

    # ports at the edges
    first = heads[0][0]
    via1s(cell, dbox(first.left + 0.1, first.bottom + 0.3, first.left + 3.0, first.top - 0.3))
    fill(cell, MET2, dbox(first.left + 0.1, first.bottom + 0.3, first.left + 3.0, top_edge))
    ports = {"ns": [(MET2, dbox(first.left + 0.1, top_edge - 1.0, first.left + 3.0, top_edge))]}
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
