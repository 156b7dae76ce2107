"""NMOS rows, substrate tap rings and the three device groups of lna_core."""

from dataclasses import dataclass, field

import gdstk

from layers import (DIFF, LI, LICON, LVTN, MCON, MET1, MET2, MET3, MET4, NPC, NSDM, POLY, PSDM, TAP, VIA1,
                    VIA2, VIA3, cut_array, em_width, rect, snap, via_stack)

# contacted diffusion strips, as Magic's generator draws them
STRIP = 0.33            # licon plus 0.08 to each gate
END = 0.31              # outer strip, 0.06 of diffusion beyond the licon
CONTACT = 0.165         # gate edge to strip contact centre
ENDCAP = 0.13

# contact cut size and spacing
LICON_CUT = (0.17, 0.17)
MCON_CUT = (0.17, 0.19)
VIA1_CUT = (0.15, 0.17)

# gate strap, as distances outward from the diffusion edge
STRAP = (0.11, 0.44)
GATE_CONTACT = (0.19, 0.36)     # 0.19 keeps the poly licon off the diffusion
GATE_METAL = (0.16, 0.39)
GATE_NPC = (0.09, 0.46)

STRIP_METAL = 0.26      # wide enough for via1 with 0.055 on both sides
VIA1_END = 0.085        # via1 enclosure on the long side of a strap
WIDE_SPACE = 0.3        # covers the 0.28 spacing that metal over 3 um wide asks for
LAND = 1.0              # terminal stub beyond the tap ring

RING = 0.29             # licon plus 0.06 on both sides
DUMMY = "DUMMY"         # a dummy's gate and strips, tied to VSS through li
TAP_GAP = 0.4           # diffusion to tap, room for both implants' 0.125


@dataclass(eq=False)
class Device:
    """Where the primitive put the diffusion, the strips and the gate contacts."""
    x0: float
    y0: float
    x1: float
    y1: float
    strips: list
    gates: list
    pads: dict = field(default_factory=dict)
    ties: dict = field(default_factory=dict)

    def strip_x(self, net):
        return [x for name, x in self.strips if name == net]


def via1(cell, x0, y0, x1, y1, current=0.0):
    """Via1 cuts over a met1/met2 overlap, 0.085 inside it."""
    return cut_array(cell, VIA1, *VIA1_CUT, x0 + VIA1_END, y0 + VIA1_END, x1 - VIA1_END, y1 - VIA1_END, current)


def strip_vias(cell, x, y0, y1, current=0.0):
    """A via1 column centred at x on a strip or riser, between y0 and y1."""
    return cut_array(cell, VIA1, *VIA1_CUT, x - 0.075, y0 + VIA1_END, x + 0.075, y1 - VIA1_END, current)


def mos(cell, x, y, width, length, strips, gates, lvt=False, bottom=(), top=(), side=False, metal=True,
        li_gates=(), strip_metal=STRIP_METAL, strip=STRIP, end_metal=None):
    """One island of nfet_01v8 fingers (nfet_01v8_lvt with lvt), diffusion's lower left corner at (x, y).

    strips holds the net of each source and drain strip from left to right, gates the net of each
    finger between them. bottom and top name the gate nets contacted at that end, or map a net to how
    much further out its mcon and met1 sit, over an li jumper that passes under a neighbour's gate bar.
    With side, the gate contact sits past the island's right end, clear of the strip metal. Without
    metal, strips and gates stop at li, as a dummy's do; li_gates stop only those gates' straps at li.
    strip is the diffusion between two gates, and end_metal the met1 width of the two outer strips
    where it differs from strip_metal.
    """
    if len(strips) != len(gates) + 1:
        raise ValueError("a row needs one strip more than gates")
    pitch = length + strip
    count = len(gates)
    x1 = snap(x + count * pitch + 2 * END - strip)
    y1 = snap(y + width)
    gate_left = [snap(x + END + i * pitch) for i in range(count)]
    strip_x = ([snap(x + END - CONTACT)] + [snap(left - strip / 2) for left in gate_left[1:]]
               + [snap(x1 - END + CONTACT)])
    device = Device(snap(x), snap(y), x1, y1, list(zip(strips, strip_x)), list(zip(gates, gate_left)))

    # diffusion and implants
    rect(cell, DIFF, x, y, x1, y1)
    rect(cell, NSDM, x - 0.125, y - 0.125, x1 + 0.125, y1 + 0.125)
    if lvt:
        rect(cell, LVTN, gate_left[0] - 0.18, y - 0.18, gate_left[-1] + length + 0.18, y1 + 0.18)

    # source and drain strips
    for index, center in enumerate(strip_x):
        rect(cell, LI, center - 0.085, y - 0.02, center + 0.085, y1 + 0.02)
        cut_array(cell, LICON, *LICON_CUT, center - 0.085, y + 0.06, center + 0.085, y1 - 0.06)
        if metal:
            half = (end_metal or strip_metal) / 2 if index in (0, count) else strip_metal / 2
            rect(cell, MET1, center - half, y, center + half, y1)
            cut_array(cell, MCON, *MCON_CUT, center - 0.085, y + 0.06, center + 0.085, y1 - 0.06)

    # gate fingers and straps
    ends = {"bottom": _reach(bottom), "top": _reach(top)}
    for net, left in device.gates:
        low = STRAP[1] if net in ends["bottom"] else ENDCAP
        high = STRAP[1] if net in ends["top"] else ENDCAP
        rect(cell, POLY, left, y - low, left + length, y1 + high)
    for end, reach in ends.items():
        if reach:
            _straps(cell, device, length, strip, end, reach, side, metal, li_gates)
    return device


def _reach(nets):
    return dict(nets) if isinstance(nets, dict) else {net: 0.0 for net in nets}


def _straps(cell, device, length, strip, end, reach, side, metal, li_gates):
    """Poly straps over each run of same-net gates at one end, with licon, li, mcon and met1."""
    sign, edge = (-1, device.y0) if end == "bottom" else (1, device.y1)

    def span(near, far):
        a, b = edge + sign * near, edge + sign * far
        return min(a, b), max(a, b)

    runs = []
    for net, left in device.gates:
        if runs and runs[-1][0] == net and abs(runs[-1][2] - left + strip) < 1e-6:
            runs[-1][2] = left + length
        else:
            runs.append([net, left, left + length])

    npc = []
    for net, left, right in runs:
        if net not in reach:
            continue
        if side:
            if abs(right - (device.x1 - END)) > 1e-6:
                raise ValueError("side contacts need the run to end at the island's right end")
            contact = (device.x1 + 0.21, device.x1 + 0.38)
            left_poly, right_poly = left, contact[1] + 0.05
        else:
            widen = max(0.0, (0.27 - (right - left)) / 2)    # room for one licon and 0.05 of poly
            left_poly, right_poly = left - widen, right + widen
            contact = (left_poly + 0.05, right_poly - 0.05)
        low, high = span(*STRAP)
        rect(cell, POLY, left_poly, low, right_poly, high)
        low, high = span(*GATE_CONTACT)
        licons = cut_array(cell, LICON, *LICON_CUT, contact[0], low, contact[1], high)
        npc.append((licons[0] - 0.1, licons[2] + 0.1))
        jumper = reach[net]
        li_low, li_high = span(GATE_CONTACT[0], GATE_CONTACT[1] + jumper)
        li = rect(cell, LI, licons[0] - 0.08, li_low, licons[2] + 0.08, li_high)
        if not metal or net in li_gates:
            device.ties.setdefault((end, net), []).append(li)
            continue
        low, high = span(GATE_CONTACT[0] + jumper, GATE_CONTACT[1] + jumper)
        mcons = cut_array(cell, MCON, *MCON_CUT, licons[0] - 0.08, low, licons[2] + 0.08, high)
        low, high = span(GATE_METAL[0] + jumper, GATE_METAL[1] + jumper)
        pad = rect(cell, MET1, mcons[0] - 0.06, low, mcons[2] + 0.06, high)
        device.pads.setdefault((end, net), []).append(pad)

    # one npc over the whole end, since npc pieces under 0.27 apart must merge
    if npc:
        low, high = span(*GATE_NPC)
        rect(cell, NPC, min(a for a, _ in npc), low, max(b for _, b in npc), high)


def tap_ring(cell, x0, y0, x1, y1):
    """P+ tap ring just outside the box, with li and a met1 strap, returning the four met1 sides."""
    t = RING
    sides = [
        (x0 - t, y0 - t, x0, y1 + t, "column"),
        (x1, y0 - t, x1 + t, y1 + t, "column"),
        (x0, y0 - t, x1, y0, "row"),
        (x0, y1, x1, y1 + t, "row"),
    ]
    metal = []
    for a, b, c, d, kind in sides:
        rect(cell, TAP, a, b, c, d)
        rect(cell, LI, a, b, c, d)
        metal.append(rect(cell, MET1, a, b, c, d))
        # licon.7 wants 0.12 of tap beyond the licons along the ring
        if kind == "column":
            cut_array(cell, LICON, *LICON_CUT, a + 0.06, b + 0.12, c - 0.06, d - 0.12)
            cut_array(cell, MCON, *MCON_CUT, a + 0.06, b + 0.06, c - 0.06, d - 0.06)
        else:
            cut_array(cell, LICON, *LICON_CUT, a + 0.12, b + 0.06, c - 0.12, d - 0.06)
            cut_array(cell, MCON, *MCON_CUT, a + 0.13, b + 0.06, c - 0.13, d - 0.06)
    s = 0.125
    rect(cell, PSDM, x0 - t - s, y0 - t - s, x0 + s, y1 + t + s)
    rect(cell, PSDM, x1 - s, y0 - t - s, x1 + t + s, y1 + t + s)
    rect(cell, PSDM, x0 + s, y0 - t - s, x1 - s, y0 + s)
    rect(cell, PSDM, x0 + s, y1 - s, x1 - s, y1 + t + s)
    return metal


def _terminal(cell, side, inner, outer, low, high):
    """A met2 stub from inside the ring to LAND past its outer edge, returning the landing piece."""
    if side == "left":
        rect(cell, MET2, outer - LAND, low, inner, high)
        return (MET2, (snap(outer - LAND), snap(low), snap(outer), snap(high)))
    if side == "right":
        rect(cell, MET2, inner, low, outer + LAND, high)
        return (MET2, (snap(outer), snap(low), snap(outer + LAND), snap(high)))
    if side == "bottom":
        rect(cell, MET2, low, outer - LAND, high, inner)
        return (MET2, (snap(low), snap(outer - LAND), snap(high), snap(outer)))
    rect(cell, MET2, low, inner, high, outer + LAND)
    return (MET2, (snap(low), snap(outer), snap(high), snap(outer + LAND)))


def mirror_row(nd, halves, side, side_gate, middle, middle_gate):
    """Nets of a row: dummies, a half, a break, the mirror's fingers, a break, the other half, dummies."""
    half = [side[i % 2] for i in range(halves + 1)]
    strips = [DUMMY] * nd + half + middle + half + [DUMMY] * nd
    gates = ([DUMMY] * nd + [side_gate] * halves + [DUMMY] + [middle_gate] * (len(middle) - 1) + [DUMMY]
             + [side_gate] * halves + [DUMMY] * nd)
    return strips, gates


def cascode(k, nd, stack, ls, name="lna_cascode"):
    """M1 in two rows of 48 fingers with M2 in one row above, each row with its mirror device in the middle.

    M1D takes k fingers in the middle of each M1 row and M2D k fingers in the middle of M2's row, one
    dummy gate from each half, with nd dummies at each row end, all on one diffusion per row. Every row
    carries its source on met2 over the lower half of the fingers and its drain over the upper half,
    so the drains of M1's upper row and the sources of M2's row form one d1 plate on each side and one
    dd1 plate in the middle. The middle's nets run on met3 columns, and d1's sides join on met4.
    M1D's sources are LS strips, so each M1 row's source band runs whole from one LS spine to the other.
    stack and ls are the highest currents (mA) of the stack and of LS that the straps and cuts are sized for.
    """
    cell = gdstk.Cell(name)
    width, length, halves = 6.0, 0.15, 24
    zone = 2.85                     # each band, 0.3 apart over the 6 um fingers
    bar_g1, bar_vb2 = 0.4, 0.4
    reach = bar_g1 + 0.2            # IREF_M1's pads sit 0.2 past the g1 bar
    column = 1.0                    # met3 columns and straps

    # currents
    finger = stack / (4 * halves)
    quarter = stack / 4             # half of one M1 row
    side = stack / 2                # each side of the cascode
    mirror = 2 * k * finger

    # rows, with one IREF_M1 bar between the two M1 rows that both reach over their g1 bars
    m1d = [("LS", "dd1")[i % 2] for i in range(k + 1)]
    m2d = [("IREF_M1", "dd1")[i % 2] for i in range(k + 1)]
    m1 = dict(zip(("strips", "gates"), mirror_row(nd, halves, ("LS", "d1"), "g1", m1d, "IREF_M1")))
    m2 = dict(zip(("strips", "gates"), mirror_row(nd, halves, ("d1", "X"), "vb2", m2d, "vb2")))
    gap_ab = snap(GATE_METAL[0] + GATE_METAL[1] + 2 * reach)
    row_b = width + gap_ab
    row_c = snap(row_b + width + GATE_METAL[0] + bar_g1 + WIDE_SPACE + bar_vb2 + GATE_METAL[0])
    iref = {"g1": 0.0, "IREF_M1": reach}
    a = mos(cell, 0, 0, width, length, bottom=["g1", DUMMY], top=iref, li_gates=[DUMMY], **m1)
    b = mos(cell, 0, row_b, width, length, bottom=iref, top=["g1", DUMMY], li_gates=[DUMMY], **m1)
    c = mos(cell, 0, row_c, width, length, bottom=["vb2"], top=["vb2", DUMMY], li_gates=[DUMMY], **m2)
    left, right = a.x0, a.x1
    x = [x for _, x in a.strips]
    first, last = nd + halves + 1, nd + halves + 1 + k
    regions = {"left": range(nd, first), "middle": range(first, last + 1), "right": range(last + 1, len(x) - nd)}

    def xs(row, net, region):
        return [x[i] for i in regions[region] if row.strips[i][0] == net]

    # npc between the two M1 rows' straps
    rect(cell, NPC, left, a.y1 + GATE_NPC[0], right, b.y0 - GATE_NPC[0])

    # via1 columns in each strip's band
    def lower(row):
        return (row.y0, row.y0 + zone)

    def upper(row):
        return (row.y1 - zone, row.y1)

    m1_bands = {"LS": lower, "d1": upper, "dd1": upper}
    m2_bands = {"d1": lower, "dd1": lower, "X": upper, "IREF_M1": upper}
    for row, bands, share in ((a, m1_bands, finger), (b, m1_bands, finger), (c, m2_bands, 2 * finger)):
        for net, center in row.strips:
            if net != DUMMY:
                strip_vias(cell, center, *bands[net](row), current=2 * share)

    # side spines
    ls_width = em_width(MET2, ls / 2)
    ls_left = (left - WIDE_SPACE - ls_width, left - WIDE_SPACE)
    ls_right = (right + WIDE_SPACE, right + WIDE_SPACE + ls_width)
    g1_spine = vb2_spine = (ls_left[0] - WIDE_SPACE - 1.0, ls_left[0] - WIDE_SPACE)

    # met2 pieces over the bands: a met2 piece reaches 0.13 past its outer via1 columns
    def piece(rows, net, region, bands, x0=None, x1=None):
        found = [x_ for row in rows for x_ in xs(row, net, region)]
        low, high = bands[0](rows[0])[0], bands[-1](rows[-1])[1]
        return rect(cell, MET2, min(found) - 0.13 if x0 is None else x0, low,
                    max(found) + 0.13 if x1 is None else x1, high)

    pieces = {}
    for row in (a, b):
        pieces[row, "LS"] = piece([row], "LS", "middle", [lower], x0=ls_left[0], x1=ls_right[1])
    for region in ("left", "right"):
        pieces[a, "d1", region] = piece([a], "d1", region, [upper])
        pieces[b, "d1", region] = piece([b, c], "d1", region, [upper, lower])
        pieces[c, "X", region] = piece([c], "X", region, [upper])
    pieces[a, "dd1"] = piece([a], "dd1", "middle", [upper])
    pieces[b, "dd1"] = piece([b, c], "dd1", "middle", [upper, lower])
    pieces[c, "IREF_M1"] = piece([c], "IREF_M1", "middle", [upper])
    for low, high in (ls_left, ls_right):
        rect(cell, MET2, low, a.y0, high, b.y0 + zone)

    # gate bars and spines
    g1_bars = [
        rect(cell, MET1, g1_spine[0], a.y0 - GATE_METAL[0] - bar_g1, right, a.y0 - GATE_METAL[0]),
        rect(cell, MET1, g1_spine[0], a.y1 + GATE_METAL[0], right, a.y1 + GATE_METAL[0] + bar_g1),
        rect(cell, MET1, g1_spine[0], b.y0 - GATE_METAL[0] - bar_g1, right, b.y0 - GATE_METAL[0]),
        rect(cell, MET1, g1_spine[0], b.y1 + GATE_METAL[0], right, b.y1 + GATE_METAL[0] + bar_g1),
    ]
    rect(cell, MET1, g1_spine[0], g1_bars[0][1], g1_spine[1], g1_bars[3][3])
    vb2_bars = [
        rect(cell, MET1, vb2_spine[0], c.y0 - GATE_METAL[0] - bar_vb2, right, c.y0 - GATE_METAL[0]),
        rect(cell, MET1, vb2_spine[0], c.y1 + GATE_METAL[0], right, c.y1 + GATE_METAL[0] + bar_vb2),
    ]
    rect(cell, MET1, vb2_spine[0], vb2_bars[0][1], vb2_spine[1], vb2_bars[1][3])

    # middle columns on met3, IREF_M1 and dd1
    # A third column's place stays empty, so that the d1 straps sit symmetric about the mirror.
    middle = (x[first] + x[last]) / 2
    start = middle - 1.5 * column - WIDE_SPACE
    iref_column, dd1_column, clear_column = [(snap(start + i * (column + WIDE_SPACE)),
                                            snap(start + i * (column + WIDE_SPACE) + column)) for i in range(3)]

    def land(top, box, current, cut=VIA2):
        """Cuts over the overlap of a met3 shape and a met2 piece, or of a met4 shape and a met3 one."""
        x0, y0 = max(top[0], box[0]) + 0.09, max(top[1], box[1]) + 0.09
        x1, y1 = min(top[2], box[2]) - 0.09, min(top[3], box[3]) - 0.09
        cut_array(cell, cut, 0.2, 0.2, x0, y0, x1, y1, current)

    exit_low = a.y0 + 0.5
    iref_column = rect(cell, MET3, iref_column[0], exit_low, iref_column[1], c.y1)
    land(iref_column, pieces[c, "IREF_M1"], mirror)
    dd1_column = rect(cell, MET3, dd1_column[0], a.y1 - zone, dd1_column[1], b.y1)
    land(dd1_column, pieces[a, "dd1"], mirror / 2)
    land(dd1_column, pieces[b, "dd1"], mirror)

    # IREF_M1 bar between the M1 rows, up to its column through a met2 pad
    pads = a.pads[("top", "IREF_M1")] + b.pads[("bottom", "IREF_M1")]
    bar = rect(cell, MET1, iref_column[0], g1_bars[1][3] + 0.14, max(p[2] for p in pads), g1_bars[2][1] - 0.14)
    stack = rect(cell, MET2, iref_column[0], a.y1 + WIDE_SPACE, iref_column[2], b.y0 - WIDE_SPACE)
    via1(cell, iref_column[0], bar[1], iref_column[2], bar[3])
    land(iref_column, stack, 0.0)

    # d1's met3 straps at the inner end of each side, joined on met4 over the middle
    bridge = (b.y0 + 0.8, b.y0 + 2.4)
    straps = []
    for region, sign in (("left", -1), ("right", 1)):
        near = pieces[a, "d1", region][2] if sign < 0 else pieces[a, "d1", region][0]
        edge = min(iref_column[0] - WIDE_SPACE, near) if sign < 0 else max(clear_column[1] + WIDE_SPACE, near)
        strap = rect(cell, MET3, edge - column if sign < 0 else edge, a.y1 - zone, edge if sign < 0 else edge + column,
                     b.y1)
        land(strap, pieces[a, "d1", region], quarter)
        land(strap, pieces[b, "d1", region], quarter)
        land(strap, (strap[0], bridge[0], strap[2], bridge[1]), quarter, VIA3)
        straps.append(strap)
    rect(cell, MET4, straps[0][0], bridge[0], straps[1][2], bridge[1])

    # X's sides up to one met4 bar at their inner ends
    stack_width = 2.0
    x_left = pieces[c, "X", "left"][2]
    x_right = pieces[c, "X", "right"][0]
    via_stack(cell, MET2, MET4, x_left - stack_width, c.y1 - zone, x_left, c.y1, current=side)
    via_stack(cell, MET2, MET4, x_right, c.y1 - zone, x_right + stack_width, c.y1, current=side)
    x_bar = rect(cell, MET4, x_left - stack_width, c.y1 - zone, x_right + stack_width, c.y1)

    # tap ring, near enough to every finger that the rows need no tap strips between them
    inner = (g1_spine[0] - WIDE_SPACE, g1_bars[0][1] - WIDE_SPACE, ls_right[1] + WIDE_SPACE,
             vb2_bars[1][3] + WIDE_SPACE)
    ring = tap_ring(cell, *inner)
    outer = (inner[0] - RING, inner[1] - RING, inner[2] + RING, inner[3] + RING)

    # dummies to VSS through li: to the ring from the outer rows, through the row's own strips in row b
    for row, end in ((a, "bottom"), (c, "top")):
        for li in row.ties[(end, DUMMY)]:
            low, high = (outer[1] + RING / 2, li[3]) if end == "bottom" else (li[1], outer[3] - RING / 2)
            rect(cell, LI, li[0], low, li[2], high)
    for row, end in ((a, "bottom"), (b, "top"), (c, "top")):
        _tie_strips(cell, row, end, [x[i] for i in range(nd)] + [x[-1 - i] for i in range(nd)])
    # Row b's two dummies beside M1D have no path to VSS past the g1 straps, so they take their gates
    # from the LS strips beside them, every terminal on LS.
    _tie_strips(cell, b, "top", [x[first], x[last]])
    level = b.y0 + width / 2
    rect(cell, LI, outer[0] + RING / 2, level - 0.15, x[0] + 0.085, level + 0.15)
    rect(cell, LI, x[-1] - 0.085, level - 0.15, outer[2] - RING / 2, level + 0.15)

    # terminals
    terminals = {"VSS": [(MET1, box) for box in ring]}
    middle_gap = (a.y1 + b.y0) / 2
    rect(cell, MET2, g1_spine[0], middle_gap - 0.5, g1_spine[1], middle_gap + 0.5)
    via1(cell, g1_spine[0], middle_gap - 0.5, g1_spine[1], middle_gap + 0.5)
    terminals["g1"] = [_terminal(cell, "left", g1_spine[1], outer[0], middle_gap - 0.5, middle_gap + 0.5)]
    terminals["LS"] = [_terminal(cell, "bottom", b.y0 + zone, outer[1], *ls_left),
                       _terminal(cell, "bottom", b.y0 + zone, outer[1], *ls_right)]
    level = (c.y0 + c.y1) / 2
    rect(cell, MET2, vb2_spine[0], level - 0.5, vb2_spine[1], level + 0.5)
    via1(cell, vb2_spine[0], level - 0.5, vb2_spine[1], level + 0.5)
    terminals["vb2"] = [_terminal(cell, "left", vb2_spine[1], outer[0], level - 0.5, level + 0.5)]
    terminals["X"] = [(MET4, x_bar)]
    exit_box = rect(cell, MET3, outer[0] - LAND, exit_low, iref_column[2], exit_low + column)
    terminals["IREF_M1"] = [(MET3, (exit_box[0], exit_box[1], snap(outer[0]), exit_box[3]))]
    return cell, terminals


def _tie_strips(cell, row, end, strips):
    """Li from each listed strip to the li of the dummy gate contacts at that end of the row."""
    sign, edge = (-1, row.y0) if end == "bottom" else (1, row.y1)
    pads = row.ties[(end, DUMMY)]
    for center in strips:
        low, high = sorted((edge, edge + sign * GATE_CONTACT[1]))
        rect(cell, LI, center - 0.085, low, center + 0.085, high)
        pad = min(pads, key=lambda p: abs((p[0] + p[2]) / 2 - center))
        low, high = sorted((edge + sign * GATE_CONTACT[0], edge + sign * GATE_CONTACT[1]))
        rect(cell, LI, min(center - 0.085, pad[0]), low, max(center + 0.085, pad[2]), high)


def balun_pair(side, name="lna_balun_pair"):
    """M3 and M4 in common centroid, one row of S D S pairs with dummies, in a tap ring.

    Pair slots are two finger pitches apart. With A for M3 and B for M4, the first island holds
    slots 0, 1 and 2 as A B B, and the second holds slots 4, 5 and 6 as A A B, one slot further right
    than a continuous row would put it, which leaves 1.48 um between the islands. The centroids of A
    (0 + 4 + 5) / 3 and B (1 + 2 + 6) / 3 both fall on slot 3, and the mirror about slot 3 swaps A
    and B. Every drain is an inner strip, and each half owns two island ends, one whole inner source
    and two shared ones. The dummy pairs in slots -2 and 8 stand 1.48 um off as well. side is the
    highest current (mA) of each half, which sizes the straps and cuts.
    """
    cell = gdstk.Cell(name)
    width, length = 6.0, 0.15
    finger = side / 6
    # A strip shared by two fingers carries both at 125 C only with two via1 columns and met1 as wide,
    # so the inner strips are 0.6 um and the outer ones keep Magic's 0.31 with one column.
    strip = 0.6
    strip_metal = 0.6
    end_metal = 0.34
    pair = 2 * (length + strip)
    bar = 0.4
    reach = snap(bar + 0.15)        # outer pads 0.15 clear of the inner bar

    # islands
    islands = [(0, "ABB"), (4, "AAB")]
    drains = {"A": "outp", "B": "outn"}
    gates = {"A": "g3", "B": "g4"}
    devices = []
    for slot, order in islands:
        strips, fingers = [], []
        for half in order:
            strips += ["S", drains[half]]
            fingers += [gates[half]] * 2
        devices.append(mos(cell, slot * pair, 0, width, length, strips + ["S"], fingers, lvt=True,
                           bottom={"g4": 0.0, "g3": reach}, top={"g3": 0.0, "g4": reach},
                           strip_metal=strip_metal, strip=strip, end_metal=end_metal))
    dummies = [mos(cell, slot * pair, 0, width, length, ["VSS"] * 3, ["VSS"] * 2, lvt=True,
                   bottom=["VSS"], metal=False, strip=strip) for slot in (-2, 8)]
    first, second = devices
    left, right = first.x0, second.x1
    y0, y1 = first.y0, first.y1

    # one lvtn over the row
    first_gate, last_gate = dummies[0].gates[0][1], dummies[1].gates[-1][1] + length
    rect(cell, LVTN, first_gate - 0.18, y0 - 0.18, last_gate + 0.18, y1 + 0.18)

    # gate spines and bars
    # Each net has its pads at the strap on one end and reaches past the other net's bar through li
    # jumpers on the other end, so both gates see the same wiring.
    g3_spine = (dummies[0].x0 - WIDE_SPACE - 0.6, dummies[0].x0 - WIDE_SPACE)
    g4_spine = (dummies[1].x1 + WIDE_SPACE, dummies[1].x1 + WIDE_SPACE + 0.6)
    inner = (GATE_METAL[0], GATE_METAL[0] + bar)
    outer = (GATE_METAL[0] + reach, GATE_METAL[0] + reach + bar)
    g3_reach = (g3_spine[0], g4_spine[0] - WIDE_SPACE)
    g4_reach = (g3_spine[1] + WIDE_SPACE, g4_spine[1])
    rect(cell, MET1, g4_reach[0], y0 - inner[1], g4_reach[1], y0 - inner[0])
    rect(cell, MET1, g3_reach[0], y0 - outer[1], g3_reach[1], y0 - outer[0])
    rect(cell, MET1, g3_reach[0], y1 + inner[0], g3_reach[1], y1 + inner[1])
    rect(cell, MET1, g4_reach[0], y1 + outer[0], g4_reach[1], y1 + outer[1])
    rect(cell, MET1, g3_spine[0], y0 - outer[1], g3_spine[1], y1 + inner[1])
    rect(cell, MET1, g4_spine[0], y0 - outer[1], g4_spine[1], y1 + outer[1])

    # dummies tied to the ring through li
    ring_left, ring_right = g3_spine[0] - WIDE_SPACE, g4_spine[1] + WIDE_SPACE
    rect(cell, LI, ring_left - RING / 2, y0 - GATE_CONTACT[1], dummies[0].x1, y0)
    rect(cell, LI, dummies[1].x0, y0 - GATE_CONTACT[1], ring_right + RING / 2, y0)

    # via1 on the strips, two columns on the inner ones
    ends = {x for device in devices for x in (device.strips[0][1], device.strips[-1][1])}

    def strip_cuts(x, low, high):
        if x in ends:
            return strip_vias(cell, x, low, high, current=finger)
        return cut_array(cell, VIA1, *VIA1_CUT, x - strip_metal / 2 + 0.065, low + VIA1_END,
                         x + strip_metal / 2 - 0.065, high - VIA1_END, 2 * finger)

    # source band over the lower fingers, out to both sides, under a met3 strap in the top cell
    drain = 2.45                    # top of the fingers left to the drain vias
    source = (y0 + 0.1, y1 - drain - WIDE_SPACE)
    for device in devices:
        for x in device.strip_x("S"):
            strip_cuts(x, *source)
    rect(cell, MET2, left, source[0], right, source[1])

    # drain risers and tracks
    # Met2 risers cross the top gate bars to met1 tracks, outp's below outn's. Every riser reaches the
    # upper track, so that each net runs two risers across the other's track, and the outer risers
    # in slots 0 and 6 carry on as exits, widened outwards from the lower track for the side's current.
    # A 0.64 um met2 riser falls short of the drain's current at 125 C, so the risers take met3 over
    # their met2, 0.4 clear of the source band's met3 strap.
    riser = 0.64                                        # two via1 columns
    track = em_width(MET1, 4 * finger)                  # two risers' current towards the exit
    exit = em_width(MET2, side)
    lower = (y1 + outer[1] + WIDE_SPACE, y1 + outer[1] + WIDE_SPACE + track)
    upper = (lower[1] + WIDE_SPACE, lower[1] + WIDE_SPACE + track)
    drain_x = {net: [x for device in devices for x in device.strip_x(net)] for net in ("outp", "outn")}
    # each exit stops 0.3 short of the other net's next riser
    inner_outp = min(x for x in drain_x["outn"] if x > min(drain_x["outp"])) - riser / 2 - WIDE_SPACE
    inner_outn = max(x for x in drain_x["outp"] if x < max(drain_x["outn"])) + riser / 2 + WIDE_SPACE
    exits = {"outp": (inner_outp - exit, inner_outp), "outn": (inner_outn, inner_outn + exit)}
    tracks = {"outp": lower, "outn": upper}
    for net, xs in drain_x.items():
        low, high = tracks[net]
        rect(cell, MET1, min(min(xs) - riser / 2, exits[net][0]), low, max(max(xs) + riser / 2, exits[net][1]), high)
        outer_x = min(xs) if net == "outp" else max(xs)
        for x in xs:
            strip_cuts(x, y1 - drain, y1)
            rect(cell, MET2, x - riser / 2, y1 - drain, x + riser / 2, upper[1])
            via_stack(cell, MET2, MET3, x - riser / 2, y1 - drain + 0.1, x + riser / 2, upper[1])
            if x != outer_x:
                via1(cell, x - riser / 2, low, x + riser / 2, high, current=2 * finger)
        via1(cell, exits[net][0], low, exits[net][1], high, current=4 * finger)

    # tap ring
    box = (ring_left, y0 - outer[1] - WIDE_SPACE, ring_right, upper[1] + WIDE_SPACE)
    ring = tap_ring(cell, *box)
    edge = (box[0] - RING, box[1] - RING, box[2] + RING, box[3] + RING)

    # terminals
    terminals = {"VSS": [(MET1, b) for b in ring]}
    terminals["S"] = [_terminal(cell, "left", left, edge[0], *source),
                      _terminal(cell, "right", right, edge[2], *source)]
    for net in ("outp", "outn"):
        terminals[net] = [_terminal(cell, "top", lower[0], edge[3], *exits[net])]
    low = y0 - outer[1]
    for net, spine in (("g3", g3_spine), ("g4", g4_spine)):
        rect(cell, MET2, spine[0], low, spine[1], low + bar)
        via1(cell, spine[0], low, spine[1], low + bar)
    terminals["g3"] = [_terminal(cell, "left", g3_spine[1], edge[0], low, low + bar)]
    terminals["g4"] = [_terminal(cell, "right", g4_spine[0], edge[2], low, low + bar)]
    return cell, terminals


def bias_devices(name="lna_bias"):
    """M2R, MOFF1 and MOFF2 in one row under met2 tracks, in a tap ring.

    The islands hang from a common top edge with their gate contacts past their right ends, so that
    every strip and gate rises on met1 to its net's track. Sources on VSS drop to the ring instead.
    """
    cell = gdstk.Cell(name)
    length = 0.15
    islands = [
        (1.0, ["IREF_M1", "VSS", "vb2"], ["BIAS_EN_B"] * 2),        # MOFF1 and MOFF2 share their source
        (1.8, ["sb2", "IREF_B2"], ["IREF_B2"]),                     # M2R
    ]
    gap = 0.8                       # clears the side pad's li and met1
    devices, x = [], 0.0
    for width, strips, gates in islands:
        device = mos(cell, x, -width, width, length, strips, gates, top=[gates[0]], side=True)
        devices.append(device)
        x = device.x1 + gap
    left = devices[0].x0
    right = max(pad[2] for pads in devices[-1].pads.values() for pad in pads)
    deepest = min(device.y0 for device in devices)

    # tracks
    nets = ["IREF_M1", "vb2", "BIAS_EN_B", "IREF_B2", "sb2"]
    track, pitch = 0.4, 0.7
    levels = {net: (0.6 + i * pitch, 0.6 + i * pitch + track) for i, net in enumerate(nets)}
    box = (left - WIDE_SPACE, deepest - TAP_GAP, right + WIDE_SPACE, levels[nets[-1]][1] + WIDE_SPACE)

    # risers, with VSS sources dropping to the ring
    risers = {net: [] for net in nets}
    half = STRIP_METAL / 2
    for device in devices:
        for net, center in device.strips:
            if net == "VSS":
                rect(cell, MET1, center - half, box[1] - RING / 2, center + half, device.y0)
                continue
            risers[net].append(rect(cell, MET1, center - half, device.y1, center + half, levels[net][1]))
        for (_, net), pads in device.pads.items():
            for pad in pads:
                risers[net].append(rect(cell, MET1, pad[0], pad[1], pad[2], levels[net][1]))
    for net, boxes in risers.items():
        for box_x0, _, box_x1, _ in boxes:
            strip_vias(cell, (box_x0 + box_x1) / 2, *levels[net])

    # tap ring
    ring = tap_ring(cell, *box)
    edge = (box[0] - RING, box[1] - RING, box[2] + RING, box[3] + RING)

    # terminals on both sides
    terminals = {"VSS": [(MET1, b) for b in ring]}
    for net in nets:
        low, high = levels[net]
        rect(cell, MET2, box[0], low, box[2], high)
        terminals[net] = [_terminal(cell, "left", box[0], edge[0], low, high),
                          _terminal(cell, "right", box[2], edge[2], low, high)]
    return cell, terminals


def bank_switch(width, fingers, ends, inner, gate, gate_end, lower, lvt=False, name="lna_bank_switch"):
    """A band bank's switch: one island in a tap ring, its gate strapped along one end.

    The strips alternate between ends, which also takes both outer strips, and inner. The net lower
    runs on a met2 band over the lower part of the fingers and the other net over the upper part,
    each band ending 0.13 past its outer via1 columns. The gate leaves the ring on met2 past the
    island's left end.
    """
    cell = gdstk.Cell(name)
    length = 0.15
    finger = snap(width / fingers)
    gap = 0.45                      # the bands' met3 and met4 join wide plates, which need 0.4
    zone = snap((finger - gap) / 2)
    bar = 0.4
    strips = [ends if index % 2 == 0 else inner for index in range(fingers + 1)]
    straps = {"bottom": [gate] if gate_end == "bottom" else [], "top": [gate] if gate_end == "top" else []}
    device = mos(cell, 0, 0, finger, length, strips, [gate] * fingers, lvt=lvt, **straps)

    # bands
    upper = ends if lower == inner else inner
    bands = {lower: (device.y0, device.y0 + zone), upper: (device.y1 - zone, device.y1)}
    terminals = {}
    for net, (low, high) in bands.items():
        xs = device.strip_x(net)
        for center in xs:
            strip_vias(cell, center, low, high)
        terminals[net] = [(MET2, rect(cell, MET2, min(xs) - 0.13, low, max(xs) + 0.13, high))]

    # gate bar, out past the left end to a via1 pad
    sign, edge = (-1, device.y0) if gate_end == "bottom" else (1, device.y1)
    low, high = sorted((edge + sign * GATE_METAL[0], edge + sign * (GATE_METAL[0] + bar)))
    pad = (device.x0 - 0.9, device.x0 - 0.4)
    rect(cell, MET1, pad[0], low, device.x1, high)
    rect(cell, MET2, pad[0], low, pad[1], high)
    via1(cell, pad[0], low, pad[1], high)

    # tap ring
    far = (edge + sign * (GATE_METAL[0] + bar + WIDE_SPACE), edge - sign * (finger + TAP_GAP))
    inner_box = (pad[0] - WIDE_SPACE, min(far), device.x1 + TAP_GAP, max(far))
    ring = tap_ring(cell, *inner_box)
    outer = (inner_box[0] - RING, inner_box[1] - RING, inner_box[2] + RING, inner_box[3] + RING)
    terminals["VSS"] = [(MET1, side) for side in ring]
    terminals[gate] = [_terminal(cell, "left", pad[1], outer[0], low, high)]
    return cell, terminals
