# SKY130 drawing layers

import klayout.db as db

# Layer and datatype pairs of the kit's GDS map
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
LVTN = (125, 44)
HVTP = (78, 44)
RPM = (86, 20)
POLYRES = (66, 13)
BOUNDARY = (235, 4)

# Labels and pins of each metal
LABEL = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5), LI: (67, 5)}
PIN = {MET1: (68, 16), MET2: (69, 16), MET3: (70, 16), MET4: (71, 16), LI: (67, 16)}

UM = 1000


def dbu(value):
    return int(round(value * UM))


def snap(value):
    """Round to the 5 nm manufacturing grid."""
    return round(value / 0.005) * 0.005


def box(cell, layer, x1, y1, x2, y2):
    layout = cell.layout()
    index = layout.layer(*layer)
    cell.shapes(index).insert(db.Box(dbu(min(x1, x2)), dbu(min(y1, y2)), dbu(max(x1, x2)), dbu(max(y1, y2))))


def cuts(cell, layer, x1, y1, x2, y2, size, space):
    """Fill the box with square cuts on a centred grid, at least one."""
    columns = max(1, int((x2 - x1 + space) // (size + space)))
    rows = max(1, int((y2 - y1 + space) // (size + space)))
    left = (x1 + x2) / 2 - (columns * size + (columns - 1) * space) / 2
    bottom = (y1 + y2) / 2 - (rows * size + (rows - 1) * space) / 2
    for column in range(columns):
        for row in range(rows):
            x = snap(left + column * (size + space))
            y = snap(bottom + row * (size + space))
            box(cell, layer, x, y, x + size, y + size)


def pin(cell, metal, name, x1, y1, x2, y2):
    """Draw a metal pin with its label at the centre."""
    box(cell, metal, x1, y1, x2, y2)
    box(cell, PIN[metal], x1, y1, x2, y2)
    layout = cell.layout()
    text = db.Text(name, db.Trans(dbu((x1 + x2) / 2), dbu((y1 + y2) / 2)))
    cell.shapes(layout.layer(*LABEL[metal])).insert(text)
