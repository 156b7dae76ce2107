"""High-resistance poly resistors and MIM capacitors."""

import math

import gdstk

from layers import (CAPM, CUTS, GRID, LI, LICON, MET1, MET3, MET4, NPC, POLY, POLY_RES, PSDM, RPM,
                    cut_array, rect, snap, via_stack)

# The kit contacts a res_high_po head through 0.19 x 2.0 um poly slots, not square licons.
# They sit 0.52 um apart as in Magic's generator, with 0.08 um of poly around them.
SLOT_WIDTH = 0.19
SLOT_LENGTH = 2.0
SLOT_SPACE = 0.52
SLOT_BORDER = 0.08
HEAD = SLOT_LENGTH + SLOT_BORDER

# res_high_po implants around the poly
RPM_MARGIN = 0.2
RPM_WIDTH = 1.27  # least rpm width, wider than a 0.69 um body with its margins
PSDM_MARGIN = 0.11
NPC_MARGIN = 0.095

# MIM plates
M3_MARGIN = 0.2  # the kit needs 0.14 of met3 around the capm
M4_INSET = 0.2
VIA3_INSET = 0.1  # via3 then lands 0.3 um inside the capm, where the kit needs 0.14
FINGER_WIDTH = 1.2
FINGER_PITCH = 10.0


def resistor(name, width, length, current=0.0):
    """A res_high_po whose body runs from (0, 0) to (width, length).

    Returns the cell and the met1 boxes of the head below the body and the head above it. current (mA)
    sizes the heads' mcon arrays; the kit gives no limit for the poly slots."""
    cell = gdstk.Cell(name)
    width, length = snap(width), snap(length)

    # body and heads
    rect(cell, POLY, 0, -HEAD, width, length + HEAD)
    rect(cell, POLY_RES, 0, 0, width, length)

    # implants and markers
    rpm_side = max(RPM_MARGIN, math.ceil((RPM_WIDTH - width) / 2 / GRID - 1e-6) * GRID)
    rect(cell, RPM, -rpm_side, -HEAD - RPM_MARGIN, width + rpm_side, length + HEAD + RPM_MARGIN)
    rect(cell, PSDM, -PSDM_MARGIN, -HEAD - PSDM_MARGIN, width + PSDM_MARGIN, length + HEAD + PSDM_MARGIN)
    rect(cell, NPC, -NPC_MARGIN, -HEAD - NPC_MARGIN, width + NPC_MARGIN, length + HEAD + NPC_MARGIN)

    # head contacts up to met1
    terminals = []
    for bottom in (-SLOT_LENGTH, length):
        slots(cell, width, bottom)
        terminals.append(via_stack(cell, LI, MET1, 0, bottom - SLOT_BORDER, width, bottom + HEAD, current))
    return cell, terminals[0], terminals[1]


def slots(cell, width, bottom):
    """One head's row of poly slots, centred across the width."""
    pitch = SLOT_WIDTH + SLOT_SPACE
    count = max(1, math.floor((width - 2 * SLOT_BORDER + SLOT_SPACE) / pitch + 1e-9))
    left = snap((width - count * pitch + SLOT_SPACE) / 2)
    for index in range(count):
        x = left + index * pitch
        rect(cell, LICON, x, bottom, x + SLOT_WIDTH, bottom + SLOT_LENGTH)


def capacitor(name, width, length, strip=1.5):
    """A cap_mim_m3_1 whose capm runs from (0, 0) to (width, length).

    Returns the cell, the met4 bar that joins the top plate's fingers and the met3 box of a strip of the bottom
    plate left of the capm, where vias can land clear of it. Magic extracts the top plate as
    the device's first terminal."""
    cell = gdstk.Cell(name)
    width, length = snap(width), snap(length)

    # bottom plate
    rect(cell, CAPM, 0, 0, width, length)
    rect(cell, MET3, -M3_MARGIN - strip, -M3_MARGIN, width + M3_MARGIN, length + M3_MARGIN)
    bottom = (snap(-M3_MARGIN - strip), snap(-M3_MARGIN), snap(-M3_MARGIN), snap(length + M3_MARGIN))

    # top plate
    # Met4 reaches the capm as a comb of narrow fingers, not a full plate, because
    # Magic's extraction sees met4 over met3 through the capm and adds 84 aF/um2
    # across the device (4.5% of its value under a full plate).
    cut, size, space, _, _ = CUTS[MET3]
    span = width - 2 * M4_INSET
    fingers = max(2, math.ceil((span - FINGER_WIDTH) / FINGER_PITCH) + 1)
    pitch = (span - FINGER_WIDTH) / (fingers - 1)
    top = rect(cell, MET4, M4_INSET, length - M4_INSET - FINGER_WIDTH, width - M4_INSET, length - M4_INSET)
    for index in range(fingers):
        x = M4_INSET + index * pitch
        finger = rect(cell, MET4, x, M4_INSET, x + FINGER_WIDTH, length - M4_INSET)
        cut_array(cell, cut, size, space, finger[0] + VIA3_INSET, finger[1] + VIA3_INSET,
                  finger[2] - VIA3_INSET, finger[3] - VIA3_INSET)
    return cell, top, bottom


def folded_resistor(name, width, length, segments, pitch):
    """A res_high_po of the given length in equal segments side by side, joined head to head on met1.

    LVS merges the series segments into one device. Returns the cell, the first segment's lower head
    and the last segment's far head, which is an upper one for an odd count."""
    cell = gdstk.Cell(name)
    segment, low, high = resistor(f"{name}_segment", width, length / segments)
    heads = []
    for index in range(segments):
        x = snap(index * pitch)
        cell.add(gdstk.Reference(segment, (x, 0)))
        heads.append([(snap(x + box[0]), box[1], snap(x + box[2]), box[3]) for box in (low, high)])
    for index in range(segments - 1):
        end = (index + 1) % 2
        left, right = heads[index][end], heads[index + 1][end]
        rect(cell, MET1, left[0], left[1], right[2], left[3])
    return cell, heads[0][0], heads[-1][segments % 2]
