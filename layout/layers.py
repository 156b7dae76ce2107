"""SKY130 GDS layers, the few rules the drawing needs, and a via stack."""

import math

import gdstk

from currents import DERATE

GRID = 0.005

# drawing layers (layer, datatype)
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
POLY_RES = (66, 13)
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
RPM = (86, 20)
LVTN = (125, 44)

# pin and label purposes of the routing layers
PIN = {LI: (67, 16), MET1: (68, 16), MET2: (69, 16), MET3: (70, 16), MET4: (71, 16)}
LABEL = {LI: (67, 5), MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}

METALS = [LI, MET1, MET2, MET3, MET4]

# least width and spacing of each metal
WIDTH = {LI: 0.17, MET1: 0.14, MET2: 0.14, MET3: 0.3, MET4: 0.3}
SPACE = {LI: 0.17, MET1: 0.14, MET2: 0.14, MET3: 0.3, MET4: 0.3}

# Electromigration limits from the kit's techlef (DCCURRENTDENSITY AVERAGE at Tj 90 C), in mA per um of
# width for a metal and mA per cut for a via, each divided by DERATE where used. The techlef gives none
# for li or licon.
EM_LIMIT = {MET1: 2.8, MET2: 2.8, MET3: 6.8, MET4: 6.8, MCON: 0.36, VIA1: 0.29, VIA2: 0.48, VIA3: 0.48}

# cut between a metal and the one above: size, spacing, enclosure below and above.
# Each enclosure is the larger of the kit's two, taken on every side.
CUTS = {
    LI: (MCON, 0.17, 0.19, 0.0, 0.06),
    MET1: (VIA1, 0.15, 0.17, 0.085, 0.085),
    MET2: (VIA2, 0.2, 0.2, 0.085, 0.065),
    MET3: (VIA3, 0.2, 0.2, 0.09, 0.065),
}


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def em_width(layer, current):
    """Least width of a strap on layer that carries current (mA) at 125 C, on the grid."""
    return round(math.ceil(current * DERATE / EM_LIMIT[layer] / GRID - 1e-6) * GRID, 3)


def em_cuts(cut, current):
    """Least number of cuts that carry current (mA) at 125 C."""
    return max(1, math.ceil(current * DERATE / EM_LIMIT[cut] - 1e-9))


def rect(cell, layer, x0, y0, x1, y1):
    """A rectangle on the grid, corners in any order."""
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))
    return (x0, y0, x1, y1)


def cut_array(cell, cut, size, space, x0, y0, x1, y1, current=0.0):
    """As many cuts as fit in the box, centred, returning the box that they cover.

    With a current (mA), fewer cuts than em_cuts asks for is an error."""
    pitch = size + space
    columns = math.floor((x1 - x0 - size) / pitch + 1e-9) + 1
    rows = math.floor((y1 - y0 - size) / pitch + 1e-9) + 1
    if columns < 1 or rows < 1:
        raise ValueError(f"no {cut} cut fits in {x1 - x0:.3f} x {y1 - y0:.3f} um")
    if current and columns * rows < em_cuts(cut, current):
        raise ValueError(f"{columns * rows} {cut} cuts at ({x0:.2f}, {y0:.2f}) for {current} mA, "
                         f"{em_cuts(cut, current)} needed")
    left = snap((x0 + x1 - (columns - 1) * pitch - size) / 2)
    bottom = snap((y0 + y1 - (rows - 1) * pitch - size) / 2)
    for column in range(columns):
        for row in range(rows):
            x = left + column * pitch
            y = bottom + row * pitch
            rect(cell, cut, x, y, x + size, y + size)
    return (left, bottom, snap(left + (columns - 1) * pitch + size), snap(bottom + (rows - 1) * pitch + size))


def via_stack(cell, bottom, top, x0, y0, x1, y1, current=0.0):
    """Metal on every layer from bottom to top over the box, with cut arrays between them."""
    low, high = METALS.index(bottom), METALS.index(top)
    for layer in METALS[low:high + 1]:
        rect(cell, layer, x0, y0, x1, y1)
    for layer in METALS[low:high]:
        cut, size, space, below, above = CUTS[layer]
        margin = max(below, above)
        cut_array(cell, cut, size, space, x0 + margin, y0 + margin, x1 - margin, y1 - margin, current)
    return (snap(x0), snap(y0), snap(x1), snap(y1))


def pin(cell, layer, name, x0, y0, x1, y1):
    """A port: the shape on the pin purpose and its text on the label purpose, over drawn metal."""
    rect(cell, layer, x0, y0, x1, y1)
    rect(cell, PIN[layer], x0, y0, x1, y1)
    cell.add(gdstk.Label(name, ((x0 + x1) / 2, (y0 + y1) / 2), layer=LABEL[layer][0], texttype=LABEL[layer][1]))


def label(cell, layer, name, x0, y0, x1, y1):
    """A net name on the metal's label purpose, with no pin shape, so that it marks no port."""
    cell.add(gdstk.Label(name, ((x0 + x1) / 2, (y0 + y1) / 2), layer=LABEL[layer][0], texttype=LABEL[layer][1]))
