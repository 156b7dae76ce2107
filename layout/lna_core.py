"""lna_core drawn by hand: device groups, resistors and MIMs placed and wired, with pins."""

import argparse
import math
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))

import mos  # noqa: E402
import passives  # noqa: E402
from currents import LS, SIDE, STACK  # noqa: E402
from layers import MET1, MET2, MET3, MET4, PSDM, em_width, label, pin, rect, snap, via_stack  # noqa: E402

MIRROR_FINGERS = 6              # M1D's fingers in each M1 row, and M2D's in M2's row
DUMMIES = 4                     # dummy gates at each end of the cascode's rows

# sizes the schematic still trims, as in netlist/lna_core.sp: a MIM's side, a switch's W and
# fingers, a resistor's w and l (um)
SIZE = {
    "XC1": 4,
    "XCL1": 13.8,
    "XCBI": 21,
    "XCBT": 10.5,
    "XMBI": (180, 36),
    "XMBT": (90, 18),
    "XRBIG": (0.35, 30),
    "XRBIH": (0.35, 100),
    "XRBTG": (0.35, 30),
    "XRBTH": (0.35, 100),
}
PITCH = 1.1                     # folded resistor segments, close enough that their rpm merges


class Core:
    """The top cell, with placement that carries each part's terminals into top coordinates."""

    def __init__(self):
        self.library = gdstk.Library(unit=1e-6, precision=5e-9)
        self.cell = self.library.new_cell("lna_core")

    def place(self, part, x, y, mirror=False, flip=False):
        """A reference to part's cell at (x, y), mirrored left to right and/or flipped top to bottom."""
        cell, terminals = part
        self.library.add(cell, *cell.dependencies(True))
        if mirror and flip:
            reference = gdstk.Reference(cell, (x, y), rotation=math.pi)
        elif mirror:
            reference = gdstk.Reference(cell, (x, y), rotation=math.pi, x_reflection=True)
        elif flip:
            reference = gdstk.Reference(cell, (x, y), x_reflection=True)
        else:
            reference = gdstk.Reference(cell, (x, y))
        self.cell.add(reference)

        def move(box):
            x0, y0, x1, y1 = box
            if mirror:
                x0, x1 = -x1, -x0
            if flip:
                y0, y1 = -y1, -y0
            return (snap(x + x0), snap(y + y0), snap(x + x1), snap(y + y1))

        return {net: [(layer, move(box)) for layer, box in pieces] for net, pieces in terminals.items()}

    def wire(self, layer, x0, y0, x1, y1):
        return rect(self.cell, layer, x0, y0, x1, y1)

    def via(self, bottom, top, x0, y0, x1, y1, current=0.0):
        return via_stack(self.cell, bottom, top, x0, y0, x1, y1, current)


def resistor(name, width, length, current=0.0):
    cell, low, high = passives.resistor(name, width, length, current)
    return cell, {"low": [(MET1, low)], "high": [(MET1, high)]}


def capacitor(name, size):
    cell, top, bottom = passives.capacitor(name, size, size)
    return cell, {"top": [(MET4, top)], "bottom": [(MET3, bottom)]}


def box(terminals, net, index=0):
    return terminals[net][index][1]


def folded(name, size, room, odd):
    """A resistor in the fewest segments of the given parity that keep each body within room."""
    width, length = size
    count = 1 if odd else 2
    while length / count > room:
        count += 2
    cell, first, last = passives.folded_resistor(name, width, length, count, PITCH)
    return cell, {"first": [(MET1, first)], "last": [(MET1, last)]}


def outline(part):
    """The outer edge of a device group's tap ring, in the group's own coordinates."""
    ring = [piece for _, piece in part[1]["VSS"]]
    return (min(p[0] for p in ring), min(p[1] for p in ring), max(p[2] for p in ring), max(p[3] for p in ring))


def land(core, head, top):
    """Via1 on a resistor head, under a met2 pad 0.8 um wide that stacks up to top."""
    x0, y0, x1, y1 = head
    core.via(MET1, MET2, x0, y0, x1, y1)
    middle = (x0 + x1) / 2
    pad = (snap(middle - 0.4), y0, snap(middle + 0.4), y1)
    if top == MET2:
        core.wire(MET2, *pad)
    else:
        core.via(MET2, top, *pad)
    return pad


def input_bank(core, finger, bar):
    """C1 and the input bank under the cascode, from g1 (C_B's last finger) to LS's met3 bar.

    C1 hangs from the bar with the bank's MIM below it. The switch sits beside C1 with its source
    band under the bar, the hold resistor stands under the switch and the gate resistor at its right.
    """
    wire, via = core.wire, core.via

    # MIMs
    c1_side, bank_side = SIZE["XC1"], SIZE["XCBI"]
    c1_bottom = bar[0] - 0.4 - c1_side
    bank_top = c1_bottom - 1.2
    c1 = core.place(capacitor("cap_c1", c1_side), 78.6, bar[0] - 0.2 - c1_side)
    cbi = core.place(capacitor("cap_cbi", bank_side), 78.6, bank_top - 0.2 - bank_side)
    if bank_top - 0.4 - bank_side < 72.5:
        raise ValueError("C1 and the input bank's MIM reach the VSS plane")

    # switch beside C1, its ring just under the cascode's
    width, fingers = SIZE["XMBI"]
    part = mos.bank_switch(width, fingers, "LS", "bi", "gbi", "top", "bi", name="lna_bank_in_switch")
    ring = outline(part)
    # the hold resistor under the switch sets its place once the bank's MIM outgrows C1
    left = 78.6 + max(c1_side, bank_side - 9.5) + 0.5
    switch = core.place(part, left + ring[2], 117.5 - ring[3], mirror=True)
    ring = outline((None, switch))

    # hold resistor under the switch, folded short enough to clear the bi bus with its heads (2.28
    # each end) and far enough right that its met3 pad clears the MIM by capm.11's 1.34 um, and
    # the gate resistor right of the switch with its rpm 0.84 above RX's
    floor = 81.25
    bus = (bank_top - 1.0, bank_top)
    part = folded("res_rbih", SIZE["XRBIH"], bus[0] - 1.0 - floor - 2 * 2.28, odd=False)
    hold = core.place(part, snap(78.6 + bank_side + 1.7), floor + part[0].bounding_box()[1][1], flip=True)
    if box(hold, "last")[2] + 0.7 > ring[2]:
        raise ValueError("the input bank's hold resistor runs past the switch")
    column = snap(ring[2] + 0.7)
    part = folded("res_rbig", SIZE["XRBIG"], 30.6, odd=True)
    gate = core.place(part, column, floor - part[0].bounding_box()[0][1])
    if column + 0.35 > 112.3:
        raise ValueError("the input bank's gate resistor runs into C4")

    # g1: both top plates from C_B's last finger
    for mim in (c1, cbi):
        x0, y0, _, y1 = box(mim, "top")
        wire(MET4, finger, y0, x0, y1)

    # LS: the switch's source band up to the bar, and the hold resistor up to the band on met4
    # over the bi plate
    band = box(switch, "LS")
    via(MET2, MET3, *band)
    wire(MET3, 78.6 + c1_side, band[1], band[2], bar[1])
    pad = land(core, box(hold, "last"), MET4)
    wire(MET4, pad[0], pad[1], pad[2], band[3])
    via(MET3, MET4, pad[0], band[1], pad[2], band[3])

    # bi: the MIM's plate, widened along its top to the switch's drain band and the hold resistor
    pad = land(core, box(hold, "first"), MET3)
    wire(MET3, 78.6, bus[0], pad[2], bus[1])
    wire(MET3, pad[0], pad[1], pad[2], bus[1])
    band = box(switch, "bi")
    via(MET2, MET3, *band)
    wire(MET3, band[0], bus[0], band[2], band[3])

    # gbi and BANK_IN, the pin's lane clear of RX's heads
    gate_drive(core, switch, gate, "gbi", "BANK_IN", (108.6, 109.1))

    # ring to the cascode's ring
    middle = snap((ring[0] + ring[2]) / 2)
    wire(MET1, middle - 0.5, ring[3] - mos.RING, middle + 0.5, 120.0)
    return c1


def gate_drive(core, switch, gate, net, name, lane):
    """A bank switch's gate to its gate resistor's "last" head, and the resistor's "first" head to
    the pin on the core's bottom edge, on met2 in a lane of its own."""
    wire = core.wire

    stub = box(switch, net)
    pad = land(core, box(gate, "last"), MET2)
    wire(MET2, min(stub[0], pad[0]), stub[1], max(stub[2], pad[2]), stub[3])
    wire(MET2, pad[0], pad[1], pad[2], stub[3])
    label(core.cell, MET2, net, pad[0], stub[1], pad[2], stub[3])

    pad = land(core, box(gate, "first"), MET2)
    wire(MET2, min(lane[0], pad[0]), pad[1], max(lane[1], pad[2]), pad[1] + 0.5)
    wire(MET2, lane[0], 0.0, lane[1], pad[1] + 0.5)
    pin(core.cell, MET2, name, lane[0], 0.0, lane[1], 1.0)


def tail_bank(core, cascode, s_band):
    """The tail bank over the cascode, from X (the cascode's X bar) to S (s_band, the pair's source band).

    The switch stands on the X bar with its drain band dropping to it on met4, the MIM beside it, and
    the two resistors at the left. S runs on met3 along the MIM's foot and down beside C_L1.
    """
    wire, via = core.wire, core.via
    x_bar = box(cascode, "X")

    # switch, its drain band's right end over the X bar
    width, fingers = SIZE["XMBT"]
    part = mos.bank_switch(width, fingers, "X", "bt", "gbt", "top", "X", lvt=True, name="lna_bank_tail_switch")
    right = 96.4
    switch = core.place(part, right - box(part[1], "X")[2] - 0.025, 143.62 - outline(part)[1])
    ring = outline((None, switch))

    # MIM beside it, its bottom-plate strip on the right
    side = SIZE["XCBT"]
    mim_left = snap(right + 1.4)            # capm 1.34 clear of the switch's met3
    mim = core.place(capacitor("cap_cbt", side), mim_left + side, 144.2, mirror=True)
    strip = box(mim, "bottom")
    if strip[2] > 126.0:
        raise ValueError("the tail bank's MIM runs into RF_OUTN's coupling capacitor")

    # X: the drain band down to the bar on met4, clear of the current-density probe at x 97
    band = box(switch, "X")
    via(MET2, MET4, *band)
    wire(MET4, max(band[0], x_bar[0] + 0.2), x_bar[1], band[2], band[3])

    # bt: the source band to the MIM's first finger
    band = box(switch, "bt")
    via(MET2, MET4, *band)
    wire(MET4, band[2] - 0.5, band[1], mim_left + 1.4, band[3])

    # S: along the MIM's foot, then down beside C_L1 onto the pair's source band
    wire(MET3, strip[0], 144.0, 148.7, 146.0)
    wire(MET3, 146.7, s_band[1], 148.7, 146.0)

    # hold resistor, its X end first and on the right, and the gate resistor left of it
    floor = 143.9
    part = folded("res_rbth", SIZE["XRBTH"], 31.0, odd=True)
    origin = snap(ring[0] - 0.96)
    hold = core.place(part, origin, floor - part[0].bounding_box()[0][1], mirror=True)
    part = folded("res_rbtg", SIZE["XRBTG"], 31.0, odd=True)
    column = snap(box(hold, "last")[0] - 0.46 - 0.84 - 0.81)
    gate = core.place(part, column, floor + part[0].bounding_box()[1][1], flip=True)

    # hold resistor's X end: met4 into the drain band
    band = box(switch, "X")
    pad = land(core, box(hold, "first"), MET4)
    wire(MET4, pad[0], band[1], band[0] + 1.0, min(pad[3], band[3]))

    # hold resistor's bt end: met4 back to the source band
    band = box(switch, "bt")
    pad = land(core, box(hold, "last"), MET4)
    wire(MET4, pad[0], pad[1], band[0] + 1.2, pad[3])
    wire(MET4, band[0], band[1], band[0] + 1.2, pad[3])

    # gbt and BANK_TAIL, the pin's lane down the cascode's left
    gate_drive(core, switch, gate, "gbt", "BANK_TAIL", (70.8, 71.3))

    # ring to the cascode's ring, their psdm merged
    wire(MET1, ring[0] + 1.0, 143.0, ring[0] + 2.0, ring[1] + mos.RING)
    rect(core.cell, PSDM, ring[0] - 0.125, 143.2, ring[2] + 0.125, ring[1] + 0.2)


def draw():
    core = Core()
    wire, via = core.wire, core.via

    # placement
    # A capacitor's origin is its capm's lower left corner, or the mirrored corner. Those whose
    # bottom plate is VSS sit on one met3 plane along the bottom and up the right edge.
    cb = core.place(capacitor("cap_cb", 63), 3.5, 82)
    cb1 = core.place(capacitor("cap_cb1", 31.5), 78, 2)
    cv2 = core.place(capacitor("cap_cv2", 31.5), 78, 38)
    cx = core.place(capacitor("cap_cx", 70), 113, 2)
    cgf = core.place(capacitor("cap_cgf", 50), 187, 2)
    cg3 = core.place(capacitor("cap_cg3", 50), 187.5, 72.4)
    cdec1 = core.place(capacitor("cap_cdec1", 70), 241, 2)
    cdec2 = core.place(capacitor("cap_cdec2", 70), 241, 76)
    c4 = core.place(capacitor("cap_c4", 31.5), 144.5, 84, mirror=True)
    con = core.place(capacitor("cap_con", 31.5), 128, 179.5, flip=True)
    cop = core.place(capacitor("cap_cop", 31.5), 195, 179.5, mirror=True, flip=True)

    cascode = core.place(mos.cascode(MIRROR_FINGERS, DUMMIES, STACK, LS), 81.5, 121.0)
    pair = core.place(mos.balun_pair(SIDE), 166.755, 120, mirror=True)
    bias = core.place(mos.bias_devices(), 50, 60)

    rb1 = core.place(resistor("res_rb1", 0.69, 21), 69.5, 84)
    rb2 = core.place(resistor("res_rb2", 1.0, 38), 44, 10)
    rv2 = core.place(resistor("res_rv2", 0.69, 10.5), 68, 48)
    rx = core.place(resistor("res_rx", 5.73, 1.6), 110.5, 76.5)
    # the pair's gate bias on the far side from the RF path, its two gate resistors mirror images
    rgf = core.place(resistor("res_rgf", 0.35, 64), 184.6, 74.6)
    ring = [piece for _, piece in pair["VSS"]]
    pair_left, pair_right = min(piece[0] for piece in ring), max(piece[2] for piece in ring)
    rg4_x, rg3_x = snap(pair_left - 3.58), snap(pair_right + 2.89)
    rg4 = core.place(resistor("res_rg4", 0.69, 4), rg4_x, 114)
    rg3 = core.place(resistor("res_rg3", 0.69, 4), rg3_x, 114)
    # loads side by side, symmetric about the pair's centre line, RL_N the longer
    centre = (box(pair, "outn")[0] + box(pair, "outp")[2]) / 2
    rln = core.place(resistor("res_rln", 5.73, 3.0, SIDE), snap(centre - 0.62 - 5.73), 134.86)
    rlp = core.place(resistor("res_rlp", 5.73, 2.45, SIDE), snap(centre + 0.62), 134.86)

    # RF_IN: C_B's bottom plate, the one with the larger capacitance to the substrate
    wire(MET3, 0.0, 143.6, box(cb, "bottom")[2], 144.8)

    # g1: C_B's top plate, whose last finger takes RB1, M1's gate, and C1's and the bank's top plates
    # on met4
    finger = box(cb, "top")[2] - passives.FINGER_WIDTH
    x0, y0, x1, y1 = box(cascode, "g1")
    via(MET2, MET4, x0, y0, x1, y1)
    wire(MET4, finger, y0, x1, y1)
    _, y0, x1, y1 = box(rb1, "high")
    via(MET1, MET4, *box(rb1, "high"))
    wire(MET4, finger, y0, x1, y1)

    # LS: M1's sources down both sides of the cascode onto a met3 bar, with C1's bottom plate
    # hanging from it
    bar = wire(MET3, box(cascode, "LS", 0)[0], 117.1, box(cascode, "LS", 1)[2], 119.1)
    for index in (0, 1):
        x0, _, x1, y1 = box(cascode, "LS", index)
        wire(MET2, x0, bar[1], x1, y1)
        via(MET2, MET3, x0, bar[1], x1, bar[3], current=LS / 2)

    # the banks
    input_bank(core, finger, (bar[1], bar[3]))

    # X: M2's drains, C_L1, C4 and RX, on met4
    x_route = (140.2, 140.2 + em_width(MET4, STACK))
    wire(MET4, box(cascode, "X")[2], x_route[0], 132.15, x_route[1])
    wire(MET4, 116.0, box(c4, "top")[1], 117.6, x_route[1])
    via(MET1, MET4, *box(rx, "high"))
    wire(MET4, 113.2, box(rx, "high")[3], 114.4, 84.2)

    # rx: RX to C_X's top plate
    via(MET1, MET4, *box(rx, "low"))
    wire(MET4, 113.2, 70.6, 116.23, 76.58)

    # S: the pair's sources and C_L1's bottom plate, with a met3 strap over the whole band
    source = box(pair, "S", 1)
    strap = (snap(pair_left - 6.38), snap(pair_left - 4.68))
    wire(MET2, strap[0], source[1], source[2], source[3])
    wire(MET3, strap[0], source[1], strap[1], source[3])
    via(MET2, MET3, strap[1], source[1], box(pair, "S", 0)[2], source[3], current=STACK)

    # tail bank across L1 beside C_L1
    tail_bank(core, cascode, source)

    # C_L1 across L1, from X to S
    cl1 = core.place(capacitor("cap_cl1", SIZE["XCL1"]), snap(pair_left - 6.58), 118, mirror=True)
    x0, y0, _, _ = box(cl1, "top")
    wire(MET4, x0, y0, x0 + 1.2, x_route[1])
    via(MET2, MET3, strap[0], source[1], strap[1] - 0.2, source[3])

    # g4: M4's gate, C4's bottom plate and RG4
    wire(MET2, 145.0, 118.89, box(pair, "g4")[2], 119.29)
    wire(MET2, 145.0, 114.7, 146.0, 119.29)
    via(MET2, MET3, 145.0, 114.7, 146.0, 115.7)
    via(MET1, MET2, rg4_x, 118.89, rg4_x + 0.69, 119.29)

    # g3: M3's gate, RG3 and C_G3's top plate
    wire(MET2, box(pair, "g3")[0], 118.89, 183.6, 119.29)
    via(MET1, MET2, rg3_x, 118.89, rg3_x + 0.69, 119.29)
    via(MET2, MET4, 182.4, 118.6, 183.6, 119.8)
    wire(MET4, 182.4, 118.6, 183.6, 122.2)
    wire(MET4, 182.4, box(cg3, "top")[1], box(cg3, "top")[0], box(cg3, "top")[3])

    # gate_bias: RG3, RG4, RGF and C_GF's top plate
    x0, y0, x1, y1 = box(rgf, "low")
    wire(MET1, 184.3, y0, 185.3, y1)
    via(MET1, MET4, 184.3, 72.6, 185.3, 74.6)
    wire(MET4, 184.3, box(cgf, "top")[1], 185.5, 74.6)
    wire(MET4, 184.3, box(cgf, "top")[1], box(cgf, "top")[0], box(cgf, "top")[3])
    wire(MET2, rg4_x, 112.5, 185.3, 113.5)
    wire(MET2, 184.3, 72.6, 185.3, 113.5)
    for head in (rg4, rg3):
        x0, _, x1, _ = box(head, "low")
        via(MET1, MET2, x0, 112.5, x1, 113.5)

    # outp and outn: drains to the loads, then on met4 to the output capacitors, mirror images.
    # The met4 risers sit inside the exits, clear of their via1.
    for net, load, riser in (("outn", rln, (158.09, 159.29)), ("outp", rlp, (163.7, 164.9))):
        x0, y0, x1, _ = box(pair, net)
        _, low, _, high = box(load, "low")
        wire(MET2, x0, y0, x1, high)
        via(MET1, MET2, x0, low, x1, high, current=SIDE)
        via(MET1, MET4, riser[0], low, riser[1], high)
        wire(MET4, riser[0], low, riser[1], 149.4)

    # VDD: loads and RGF on a met3 rail, then on met4 to the pin and the decoupling capacitors
    rail = (139.3, 139.3 + em_width(MET3, STACK))
    route = em_width(MET4, STACK)
    wire(MET3, 156.5, rail[0], 236.4, rail[1])
    for load, (x0, x1) in ((rln, (157.0, 160.875)), (rlp, (162.115, 165.99))):
        wire(MET1, x0, box(load, "high")[1], x1, rail[1])
        via(MET1, MET3, x0, rail[0], x1, rail[1], current=SIDE)
    x0, y0, x1, y1 = box(rgf, "high")
    wire(MET1, 184.3, y0, 185.3, y1)
    via(MET1, MET3, 184.3, rail[0], 185.3, y1)
    via(MET3, MET4, 234.0, rail[0], 236.4, 141.7, current=STACK)
    # The route widens away from the decoupling capacitors, whose capm it must not reach.
    top = (146.705, 146.705 + route)
    side = (311.505, 311.505 + route)
    wire(MET4, 234.0, rail[0], 234.0 + route, top[1])
    wire(MET4, 234.0, top[0], side[1], top[1])
    wire(MET4, side[0], 70.6, side[1], top[1])
    wire(MET4, 310.8, 70.6, side[0], 71.8)
    wire(MET4, 310.8, 144.6, side[0], 145.8)

    # VSS: one met3 plane under the bypass capacitors, and straps from each tap ring
    wire(MET3, 72.0, 0.0, 311.2, 72.2)
    wire(MET3, 239.3, 72.2, 311.2, 75.8)
    ring = box(cascode, "VSS", 0)
    wire(MET1, 72.5, ring[1] + 3.0, ring[2], ring[1] + 4.0)
    wire(MET1, 72.5, 71.0, 73.5, ring[1] + 4.0)
    via(MET1, MET3, 72.0, 71.0, 74.0, 72.2)
    ring = box(bias, "VSS", 2)
    wire(MET1, ring[0], ring[1] - 0.6, 74.0, ring[1] + 0.09)
    via(MET1, MET3, 72.0, ring[1] - 0.6, 74.0, ring[1] + 0.09)
    x0, _, x1, _ = box(cg3, "bottom")
    wire(MET1, pair_right - mos.RING, 121.0, x1, 122.0)
    via(MET1, MET3, x0 + 0.1, 121.0, x1 - 0.1, 122.0)
    wire(MET1, 44.0, 8.5, 74.0, 9.5)
    via(MET1, MET3, 72.0, 8.5, 74.0, 9.5)

    # IREF_M1: bias devices, RB1, C_B1's top plate and the mirror in the cascode
    _, y0, x1, y1 = box(bias, "IREF_M1", 1)
    wire(MET2, x1, y0, 63.5, y1)
    via(MET2, MET3, 62.5, y0, 63.5, y1)
    wire(MET3, 62.5, 32.1, 63.5, 80.5)
    x0, _, x1, y1 = box(cascode, "IREF_M1")
    wire(MET3, x0, 79.5, x1, y1)
    wire(MET3, 62.5, 79.5, x1, 80.5)
    wire(MET1, 69.5, 79.5, 70.19, 84.08)
    via(MET1, MET3, 69.5, 79.5, 70.19, 80.5)
    via(MET3, MET4, 62.5, 32.1, 63.5, 33.3)
    wire(MET4, 62.5, 32.1, 78.2, 33.3)

    # vb2: bias devices, RV2, C_V2's top plate and M2's gate, on met2 down the cascode's left,
    # joining met4 above the VSS plane
    _, y0, x1, y1 = box(bias, "vb2", 1)
    wire(MET2, x1, y0, 66.5, y1)
    via(MET2, MET3, 65.5, y0, 66.5, y1)
    wire(MET3, 65.5, 59.5, 66.5, 69.3)
    wire(MET1, 65.5, 59.5, 68.69, 60.5)
    via(MET1, MET3, 65.5, 59.5, 66.5, 60.5)
    via(MET3, MET4, 65.5, 68.1, 66.5, 69.3)
    wire(MET4, 65.5, 68.1, 78.2, 69.3)
    _, y0, x1, y1 = box(cascode, "vb2")
    column = (box(cascode, "g1")[0] - 1.3, box(cascode, "g1")[0] - 0.3)
    wire(MET2, column[0], y0, x1, y1)
    wire(MET2, column[0], 72.6, column[1], y1)
    via(MET2, MET4, column[0], 72.6, column[1], 73.8)
    wire(MET4, column[0], 68.1, column[1], 73.8)

    # IREF_B2: bias devices and RV2
    _, y0, x1, y1 = box(bias, "IREF_B2", 1)
    wire(MET2, x1, y0, 64.8, y1)
    via(MET2, MET3, 64.2, y0, 64.8, y1)
    wire(MET3, 64.2, 46.5, 64.8, y1)
    wire(MET3, 64.2, 46.5, 68.69, 47.5)
    via(MET1, MET3, 68.0, 46.5, 68.69, 47.5)

    # sb2: M2R's source to RB2
    x0, y0, x1, y1 = box(bias, "sb2")
    wire(MET2, 44.0, y0, x1, y1)
    via(MET1, MET2, 44.0, y0, 45.0, y1)
    wire(MET1, 44.0, 47.92, 45.0, y1)

    # pins
    for net in ("IREF_M1", "BIAS_EN_B", "IREF_B2"):
        _, y0, x1, y1 = box(bias, net)
        wire(MET2, 0.0, y0, x1, y1)
        pin(core.cell, MET2, net, 0.0, y0, 1.0, y1)
    pin(core.cell, MET3, "RF_IN", 0.0, 143.6, 1.0, 144.8)
    pin(core.cell, MET3, "RF_OUTN", 126.3, 177.0, 127.8, 179.7)
    pin(core.cell, MET3, "RF_OUTP", 195.2, 177.0, 196.7, 179.7)
    pin(core.cell, MET3, "LS", bar[0], bar[1], box(cascode, "LS", 0)[2], bar[3])
    pin(core.cell, MET4, "X", 104.0, x_route[0], 106.0, x_route[1])
    pin(core.cell, MET3, "S", strap[1] + 0.1, source[1], strap[1] + 1.1, source[3])
    pin(core.cell, MET4, "VDD", side[0], 100.0, side[1], 102.0)
    pin(core.cell, MET3, "VSS", 150.0, 0.0, 160.0, 1.0)
    return core


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output", type=Path)
    arguments = parser.parse_args()
    core = draw()
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    core.library.write_gds(str(arguments.output))


if __name__ == "__main__":
    main()
