# Resistors, MIMs and the trim array

import math
import pathlib
import sys

import klayout.db as db

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "cells"))

from layers import (BOUNDARY, CAPM, LI, LICON, MCON, MET1, MET2, MET3, MET4, NPC, POLY, POLYRES, PSDM, RPM, TAP,
                    VIA1, VIA2, VIA3, box, cuts, snap)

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
END_GAP = 0.52

# Tie ring and cut rules
RING_WIDTH = 0.6
RING_CLEARANCE = 1.2
MCON_SIZE, MCON_SPACE, MCON_INSET = 0.17, 0.19, 0.06
VIA_SIZE, VIA_SPACE, VIA_INSET = 0.15, 0.17, 0.1
VIA2_SIZE, VIA2_SPACE, VIA2_INSET = 0.2, 0.2, 0.1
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


def tie_ring(cell, outer, width=RING_WIDTH):
    """Draw a substrate tap ring inside the outer box, contacted up to metal 1."""
    inner = grow(outer, -width)
    sides = [dbox(outer.left, outer.bottom, outer.right, inner.bottom),
             dbox(outer.left, inner.top, outer.right, outer.top),
             dbox(outer.left, inner.bottom, inner.left, inner.top),
             dbox(inner.right, inner.bottom, outer.right, inner.top)]
    for side in sides:
        for layer in (TAP, LI, MET1):
            fill(cell, layer, side)
        fill(cell, PSDM, grow(side, 0.125))
        margin = (width - 0.17) / 2
        if side.width() > side.height():
            cut_area = grow(side, -margin - 0.1, -margin)
        else:
            cut_area = grow(side, -margin, -margin - 0.3)
        cuts(cell, LICON, cut_area.left, cut_area.bottom, cut_area.right, cut_area.top, 0.17, 0.17)
        cuts(cell, MCON, cut_area.left, cut_area.bottom, cut_area.right, cut_area.top, MCON_SIZE, MCON_SPACE)
    return sides


def via_column(cell, area):
    """Join metal 1 to metal 2 over an area."""
    via1s(cell, area)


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
