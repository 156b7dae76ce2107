"""The balun LNA in closed form: input match, both stages, noise and compression."""

import math
from dataclasses import dataclass

import numpy as np

from overt_balun.tones import Balance, wrap_degrees

from .errors import ModelError

K_BOLTZMANN = 1.380649e-23
T0 = 290.0
# The model's IP1dB is this rule for a memoryless cubic, never a compression run of its own.
IP1DB_BELOW_IIP3_DB = 9.6
ONE_DB_SQUARED = (1 - 10 ** (-1 / 20)) / 0.75
FIT_MARGIN_DB = 10.0

# extracted capacitance kept across an element; every other pair goes to ground at both ends
WIRE_NETS = ("RF_IN", "g1", "LS", "d1", "vb2", "X", "rx", "S", "g3", "g4", "outp", "outn",
             "RF_OUTP", "RF_OUTN")
WIRE_COUPLINGS = (("RF_IN", "g1"), ("g1", "LS"), ("g1", "d1"), ("LS", "d1"), ("d1", "X"),
                  ("d1", "vb2"), ("vb2", "X"), ("X", "S"), ("X", "g4"),
                  ("outp", "RF_OUTP"), ("outn", "RF_OUTN"),
                  ("g1", "bi"), ("bi", "LS"), ("X", "bt"), ("bt", "S"))
# the banks' inner nets, read where the extraction names them
BANK_NETS = ("bi", "bt")


def omega(f):
    return 2 * math.pi * f


def resistance(p, name):
    if p[name] <= 0:
        raise ModelError(f"resistor {name} is {p[name]} ohm")
    return p[name]


# device capacitances, each from its own terminal's charge row with overlap and junction

def gate_capacitances(p, m):
    """Cgs, Cgd and Cgb as the gate sees them: -dQg/dV of each terminal, with the overlaps."""
    return (p[f"Cgso{m}"] - p[f"Cq_gs{m}"],
            p[f"Cgdo{m}"] - p[f"Cq_gd{m}"],
            p[f"Cgbo{m}"] - p[f"Cq_gb{m}"])


def source_capacitances(p, m):
    """Csg and Csb as the source sees them."""
    return p[f"Cgso{m}"] - p[f"Cq_sg{m}"], p[f"Cjs{m}"] - p[f"Cq_sb{m}"]


def drain_capacitance(p, m):
    """The drain's own capacitance with the other terminals held."""
    return p[f"Cq_dd{m}"] + p[f"Cgdo{m}"] + p[f"Cjd{m}"]


def transconductance(p, m):
    """Current into the source per volt on it, gate and drain held: gm + gmb + gds."""
    return p[f"gm{m}"] + p[f"gmb{m}"] + p[f"gds{m}"]


# band banks

@dataclass
class Delta:
    """A two-terminal network with ground: the admittance across it and from each end to ground."""
    across: complex
    first: complex
    second: complex


def star_to_delta(Y_first, Y_second, Y_ground):
    """The delta of a star whose centre has Y_first, Y_second and Y_ground on its three arms."""
    total = Y_first + Y_second + Y_ground
    if total == 0:
        return Delta(0j, 0j, 0j)
    return Delta(across=Y_first * Y_second / total, first=Y_first * Y_ground / total,
                 second=Y_second * Y_ground / total)


def channel_conductance(p, m):
    """The switch's channel at VDS = 0, gds in series with its diffusion resistors."""
    if p[f"gds{m}"] <= 0:
        return 0.0
    return 1 / (1 / p[f"gds{m}"] + p[f"Rdrain{m}"] + p[f"Rsource{m}"])


def switch(p, w, m, gate_resistor):
    """A bank switch from drain to source at its operating point, on or off as its gate sits.

    gm and gmb are zero at VDS = 0, so the channel is gds alone. The gate resistor is far
    above the gate's own reactance, so Cgd and Cgs join drain and source through the gate,
    and Cgb with the resistor takes the rest of that path to ground.
    """
    Cgs, Cgd, Cgb = gate_capacitances(p, m)
    _, Csb = source_capacitances(p, m)
    Cdb = p[f"Cjd{m}"] - p[f"Cq_db{m}"]
    Y_gate = 1 / resistance(p, gate_resistor) + 1j * w * (Cgb + p[f"Cend_{gate_resistor}"])
    gate = star_to_delta(1j * w * Cgd, 1j * w * Cgs, Y_gate)
    return Delta(across=channel_conductance(p, m) + gate.across,
                 first=gate.first + 1j * w * Cdb,
                 second=gate.second + 1j * w * Csb)


@dataclass
class Bank:
    """A bank as its delta, and where a current across its switch lands at the bank's two ends."""
    network: Delta
    switch_first: complex
    switch_second: complex


def input_bank(p, w):
    """The input bank from g1 to LS: C_BI to bi, then the switch with R_BIH beside it.

    bi holds the switch's drain capacitance, R_BIH's end and the wiring to ground. Taking
    bi out leaves an admittance across g1 and LS beside C1 and one from each to ground. A
    current from LS into bi across the switch reaches g1 as Y_cap/total of itself and
    leaves LS less Y_switch/total.
    """
    device = switch(p, w, "BI", "R_BIG")
    Y_cap = 1j * w * (p["C_BI"] + p["Cw:g1:bi"])
    Y_switch = device.across + 1 / resistance(p, "R_BIH") + 1j * w * p["Cw:bi:LS"]
    Y_bi = device.first + 1j * w * (p["Cw:bi"] + p["Cend_R_BIH"])
    star = star_to_delta(Y_cap, Y_switch, Y_bi)
    total = Y_cap + Y_switch + Y_bi
    network = Delta(across=star.across, first=star.first,
                    second=star.second + device.second + 1j * w * p["Cend_R_BIH"])
    if total == 0:
        return Bank(network, 0j, 0j)
    return Bank(network, switch_first=Y_cap / total, switch_second=Y_switch / total - 1)


def tail_bank(p, w):
    """The tail bank from X to S: the lvt switch with R_BTH beside it to bt, then C_BT to S.

    bt holds the switch's source capacitance, R_BTH's end and the wiring to ground, and
    taking it out leaves part of that on S beside C_S. A current from X into bt across the
    switch reaches S as Y_cap/total of itself and leaves X less Y_switch/total.
    """
    device = switch(p, w, "BT", "R_BTG")
    Y_switch = device.across + 1 / resistance(p, "R_BTH") + 1j * w * p["Cw:X:bt"]
    Y_cap = 1j * w * (p["C_BT"] + p["Cw:bt:S"])
    Y_bt = device.second + 1j * w * (p["Cw:bt"] + p["Cend_R_BTH"])
    star = star_to_delta(Y_switch, Y_cap, Y_bt)
    total = Y_switch + Y_cap + Y_bt
    network = Delta(across=star.across, first=star.first + device.first + 1j * w * p["Cend_R_BTH"],
                    second=star.second)
    if total == 0:
        return Bank(network, 0j, 0j)
    return Bank(network, switch_first=Y_switch / total - 1, switch_second=Y_cap / total)


# stage one: input match

@dataclass
class InputNetwork:
    Zin: complex
    S11: complex
    G1: complex
    Ct: float
    Y_t: complex
    Rin: float


def drain_source(p, w, m, wire):
    """y_ds, the channel's gds with the extracted capacitance drawn across the device."""
    return p[f"gds{m}"] + 1j * w * p[f"Cw:{wire}"]


def mirror_source(p, w):
    """M1D at LS: its source admittance, and the share of its own drain noise that reaches LS.

    Its gate IREF_M1 is held by C_B1 alone, and M1D's current through M2D flows into
    that node, so v_ref = -i_D/Y_ref and both the gm and the noise fall by 1 + gm1D/Y_ref.
    Its gate-source capacitance is taken to ground.
    """
    Cgs, Cgd, Cgb = gate_capacitances(p, "1D")
    Csg, Csb = source_capacitances(p, "1D")
    Y_ref = 1 / resistance(p, "R_B1") + 1j * w * (p["C_B1"] + Cgs + Cgd + Cgb)
    share = 1 / (1 + p["gm1D"] / Y_ref)
    return transconductance(p, "1D") * share + 1j * w * (Csg + Csb), share


@dataclass
class GateLoop:
    """M1's gate loop with the network in front of it, as the pieces of the solution below."""
    Ct: float
    Y_t: complex
    bank: Bank
    gm1: complex
    g_s1: complex
    swing: complex
    Z_Ls: complex
    Z_S: complex
    Z_core: complex
    a: complex
    Y_cgd: complex
    Y_gate: complex
    Y_pad: complex
    Z_B: complex
    Z_Lg: complex
    Z_up: complex
    Z_d1: complex


def gate_loop(p, w, Z_d1):
    """Through Y_t the gate carries i_g; M1 adds gm1 i_g/Y_t at its source, so

        Z_core = 1/Y_t + Z_S (1 + gm1/Y_t),   Rin = Re Z_core = gm1 Ls/Ct when Y_t = jw Ct and Z_S = jw Ls.

    Y_t is Cgs1, C1 and the input bank from gate to source, so a closed switch's Ron
    adds its loss to Rin. d1 swings with the gate, so M1's y_ds works into Z_d1: gm1 and
    the source's conductance gmb1 + y_ds1 are both divided by 1 + y_ds1 Z_d1. M1D loads
    LS beside M1, and the bank puts its share of bi's capacitance on g1 and LS.
    """
    Cgs1, Cgd1, Cgb1 = gate_capacitances(p, "1")
    _, Csb1 = source_capacitances(p, "1")
    bank = input_bank(p, w)
    Y_t = 1j * w * (Cgs1 + p["C1"] + p["Cw:g1:LS"]) + bank.network.across

    # M1 against its drain load
    y_ds1 = drain_source(p, w, "1", "LS:d1")
    swing = 1 + y_ds1 * Z_d1
    gm1 = p["gm1"] / swing
    g_s1 = (p["gmb1"] + y_ds1) / swing

    # source node: Ls with its loss, the source's capacitance, the channel and M1D
    Z_Ls = p["R_Ls"] + 1j * w * p["Ls"]
    Y_1D, _ = mirror_source(p, w)
    Z_S = 1 / (1 / Z_Ls + 1j * w * (Csb1 + p["Cw:LS"]) + g_s1 + Y_1D + bank.network.second)
    Z_core = 1 / Y_t + Z_S * (1 + gm1 / Y_t)

    # drain current per volt on the gate
    a = (gm1 + g_s1) / (Y_t * Z_core) - g_s1

    # C_B and its wiring, the pad's capacitance, and Lg with its loss, seen from the gate
    Z_B = 1 / (1j * w * (p["C_B"] + p["Cw:RF_IN:g1"]))
    Y_pad = 1j * w * p["Cw:RF_IN"]
    Z_Lg = p["R_Lg"] + 1j * w * p["Lg"]
    return GateLoop(
        Ct=Y_t.imag / w, Y_t=Y_t, bank=bank, gm1=gm1, g_s1=g_s1, swing=swing, Z_Ls=Z_Ls, Z_S=Z_S,
        Z_core=Z_core, a=a,
        Y_cgd=1j * w * (Cgd1 + p["Cw:g1:d1"]),
        Y_gate=1j * w * (Cgb1 + p["Cw:g1"]) + 1 / resistance(p, "R_B1") + bank.network.first,
        Y_pad=Y_pad, Z_B=Z_B, Z_Lg=Z_Lg,
        Z_up=Z_B + 1 / (Y_pad + 1 / (p["Rs"] + Z_Lg)),
        Z_d1=Z_d1,
    )


def drain_current(p, w, loop, source=0.0, gate=0.0, ls=0.0, channel=0.0):
    """M1's drain current drawn from d1 for a voltage in series with Rs, currents into g1
    and LS, and a current in M1's own channel from drain to source.

    A current i_x into LS stands in the gate loop as a voltage Z_S i_x behind Z_core.
    M1's own channel current also enters LS, and it is divided by the swing as gm1 is.
    Cgd1 carries the gate against d1 = -i_d Z_d1 (Miller for the signal).
    """
    channel = channel / loop.swing
    i_x = ls + channel
    b = -(loop.gm1 + loop.g_s1) * loop.Z_S * i_x / (loop.Y_t * loop.Z_core) + channel
    v_th = source / (1 + loop.Y_pad * (p["Rs"] + loop.Z_Lg))
    v_g = ((v_th / loop.Z_up + gate + loop.Z_S * i_x / loop.Z_core - loop.Y_cgd * loop.Z_d1 * b)
           / (1 / loop.Z_up + loop.Y_gate + loop.Y_cgd * (1 + loop.a * loop.Z_d1) + 1 / loop.Z_core))
    return loop.a * v_g + b


def input_network(p, w, Z_d1):
    """Zin at the source side of Lg, S11 against Rs, and G1, M1's current per half EMF.

    The series network Rs, Lg, C_B, Z_core gives i_g = EMF/(Rs + Zin) and

        G1 = 2 gm1 / (Y_t (Rs + Zin)),   |G1| = 2 Rin/|Rs + Zin| / (w Ls),

    the second with Ct alone on the gate and a lossless bank.
    """
    loop = gate_loop(p, w, Z_d1)
    Y_g = loop.Y_gate + loop.Y_cgd * (1 + loop.a * Z_d1) + 1 / loop.Z_core
    Zin = loop.Z_Lg + 1 / (loop.Y_pad + 1 / (loop.Z_B + 1 / Y_g))
    S11 = (Zin - p["Rs"]) / (Zin + p["Rs"])
    G1 = drain_current(p, w, loop, source=2.0)
    return InputNetwork(Zin=Zin, S11=S11, G1=G1, Ct=loop.Ct, Y_t=loop.Y_t, Rin=Zin.real)


def g1_shortcut(Zin, Rs, w, Ls):
    """|G1| = 2 Rin/|Rs + Zin| times 1/(w Ls), exact for Ct alone on the gate and a lossless Ls."""
    return 2 * Zin.real / abs(Rs + Zin) / (w * Ls)


# stage one: cascode and the node X

def node_x(p, w):
    """Admittance at X of stage one's own parts: R_X with its MIM, M2's drain and the wiring."""
    Z_RX = resistance(p, "R_X") + 1 / (1j * w * (p["C_X"] + p["Cw:rx"] + p["Cend_R_X"]))
    C_X_node = drain_capacitance(p, "2") + p["Cw:X"] + p["Cend_R_X"]
    return 1 / Z_RX + 1j * w * C_X_node


@dataclass
class Cascode:
    alpha: complex
    Z_d1: complex
    C_d1: float


def cascode_gate(p, w):
    """M2's gate share of d1 and of X: vb2 is held by C_V2 alone, 63 ohm at f0."""
    Cgs2, Cgd2, Cgb2 = gate_capacitances(p, "2")
    C_d1 = Cgs2 + p["Cw:d1:vb2"]
    C_X = Cgd2 + p["Cw:vb2:X"]
    Y_vb2 = (1 / resistance(p, "R_V2")
             + 1j * w * (p["C_V2"] + p["Cend_R_V2"] + p["Cw:vb2"] + Cgb2 + C_d1 + C_X))
    return 1j * w * C_d1 / Y_vb2, 1j * w * C_X / Y_vb2


def cascode_conductances(p, w):
    """g2 and y_x, M2's channel current -g2 v_d1 + y_x v_X with its gate riding on vb2."""
    a, b = cascode_gate(p, w)
    y_ds2 = drain_source(p, w, "2", "d1:X")
    return p["gm2"] * (1 - a) + p["gmb2"] + y_ds2, y_ds2 + p["gm2"] * b


def cascode(p, w, Z_X):
    """M2 passes alpha of M1's current into Z_X, the rest charging C_d1.

    Its source takes Y_c = g2/(1 + y_x Z_X), so alpha = Y_c/(Y_c + jw C_d1),
    and M1's drain sees Z_d1 = 1/(Y_c + jw C_d1).
    """
    Csg2, Csb2 = source_capacitances(p, "2")
    C_d1 = drain_capacitance(p, "1") + Csg2 + Csb2 + p["Cw:d1"]
    g2, y_x = cascode_conductances(p, w)
    Y_c = g2 / (1 + y_x * Z_X)
    return Cascode(alpha=Y_c / (Y_c + 1j * w * C_d1), Z_d1=1 / (Y_c + 1j * w * C_d1), C_d1=C_d1)


@dataclass
class StageOne:
    input: InputNetwork
    cascode: Cascode
    Z_X: complex
    A_X: complex


def stage_one(p, w, Y_load):
    """X per half EMF, A_X = -G1 alpha Z_X, with Y_load of stage two on X."""
    Z_X = 1 / (node_x(p, w) + Y_load)
    stage = cascode(p, w, Z_X)
    one = input_network(p, w, stage.Z_d1)
    return StageOne(input=one, cascode=stage, Z_X=Z_X, A_X=-one.G1 * stage.alpha * Z_X)


def output_admittance(p, w):
    """Stage one's own admittance at X, M2's drain degenerated by d1.

    d1 holds C_d1 and M1's drain, y_ds1 over 1 + (gm1 + gmb1 + y_ds1) jw Ls, so M2 leaves
    y_x Y_D/(g2 + Y_D) on X.
    """
    stage = cascode(p, w, 0.0)
    y_ds1 = drain_source(p, w, "1", "LS:d1")
    Y_D = 1j * w * stage.C_d1 + y_ds1 / (1 + (p["gm1"] + p["gmb1"] + y_ds1) * 1j * w * p["Ls"])
    g2, y_x = cascode_conductances(p, w)
    return node_x(p, w) + y_x * Y_D / (g2 + Y_D)


# stage two: the balun pair

@dataclass
class Output:
    Z: complex
    coupling: complex


def mixer_input(p, w, side):
    """The mixer gate on RF_OUT: its bias resistor, Cgs and Cgb, and Miller Cgd into its load."""
    m = f"_mix{side}"
    Cgs, Cgd, Cgb = gate_capacitances(p, m)
    Z_load = 1 / (1 / resistance(p, f"R_mix_load_{side}") + p[f"gds{m}"]
                  + 1j * w * (drain_capacitance(p, m) + p[f"Cend_R_mix_load_{side}"]))
    gain = p[f"gm{m}"] * Z_load
    return (1 / resistance(p, f"R_mix_bias_{side}")
            + 1j * w * (Cgs + Cgb + Cgd * (1 + gain) + p[f"Cend_R_mix_bias_{side}"]))


def output(p, w, side):
    """Impedance at the pair's drain (outp or outn) and the share of its voltage on RF_OUT."""
    m, load, cap, net, pad = {"p": ("3", "RL_P", "C_OP", "outp", "RF_OUTP"),
                              "n": ("4", "RL_N", "C_ON", "outn", "RF_OUTN")}[side]
    Y_pad = mixer_input(p, w, side) + 1j * w * p[f"Cw:{pad}"]
    Z_cap = 1 / (1j * w * (p[cap] + p[f"Cw:{net}:{pad}"]))
    Y_drain = (1 / resistance(p, load) + 1j * w * (drain_capacitance(p, m) + p[f"Cw:{net}"] + p[f"Cend_{load}"])
               + 1 / (Z_cap + 1 / Y_pad))
    return Output(Z=1 / Y_drain, coupling=1 / (1 + Z_cap * Y_pad))


def tail(p, w):
    """Y_tail between X and S: L1 with its loss, C_L1, the wiring, Csg4 and the tail bank.

    C4 ties M4's gate to X, so its gate-source capacitance sits across the tail.
    """
    Csg4, _ = source_capacitances(p, "4")
    return (1 / (p["R_L1"] + 1j * w * p["L1"]) + 1j * w * (p["C_L1"] + p["Cw:X:S"] + Csg4)
            + tail_bank(p, w).network.across)


def source_capacitance(p):
    """C_S: both sources' junctions, M3's gate-source (its gate at AC ground) and the wiring."""
    Csg3, Csb3 = source_capacitances(p, "3")
    _, Csb4 = source_capacitances(p, "4")
    return Csb3 + Csb4 + Csg3 + p["Cw:S"]


def source_admittance(p, w):
    """Y_S from S to ground: jw C_S and the tail bank's share of bt."""
    return 1j * w * source_capacitance(p) + tail_bank(p, w).network.second


def gate_divider(p, w, v_N=0.0, v_S=0.0):
    """k, the share of X on M4's gate through C4.

    The gate also carries R_G4, Cgb4 and the wiring, Cgd4 against outn's swing v_N (Miller)
    and Cgs4 against S, both per volt at X.
    """
    Cgs4, Cgd4, Cgb4 = gate_capacitances(p, "4")
    Y_C4 = 1j * w * (p["C4"] + p["Cw:X:g4"])
    Y_g4 = (1 / resistance(p, "R_G4")
            + 1j * w * (Cgb4 + p["Cw:g4"] + p["Cend_R_G4"] + Cgd4 * (1 - v_N) + Cgs4 * (1 - v_S)))
    return Y_C4 / (Y_C4 + Y_g4)


def balance_ratio(Y_tail, gm, C_S, w):
    """i3/i4 = -(Y_tail + gm)/(gm + jw C_S) for an equal pair."""
    return -(Y_tail + gm) / (gm + 1j * w * C_S)


def current_ratio(Y_tail, G3, G4, B4, Y_S):
    """i3/i4 with i3 = -G3 v_S and i4 = B4 v_X - G4 v_S.

    KCL at S, Y_tail (v_X - v_S) + i3 + i4 = Y_S v_S, gives
    i3/i4 = -G3 (Y_tail + B4) / (Y_tail (B4 - G4) + B4 (G3 + Y_S)),
    which is balance_ratio where G3 = G4 = B4 = gm and Y_S = jw C_S.
    """
    return -G3 * (Y_tail + B4) / (Y_tail * (B4 - G4) + B4 * (G3 + Y_S))


@dataclass
class StageTwo:
    Y_in: complex
    A_p: complex
    A_n: complex
    i3: complex
    i4: complex
    Y_tail: complex
    Y_S: complex
    C_S: float
    ratio: complex


def pair_conductances(p, m, Z_out):
    """G, the device's current per volt on its source, and gm_e per volt on its gate.

    gds works into the drain's load Z_out plus the drain diffusion, and the source
    diffusion R_s degenerates the whole: G = g/(1 + g R_s + gds (Z_out + R_d)), g = gm + gmb + gds.
    """
    g = transconductance(p, m)
    divisor = 1 + g * p[f"Rsource{m}"] + p[f"gds{m}"] * (Z_out + p[f"Rdrain{m}"])
    return g / divisor, p[f"gm{m}"] / divisor


def pair(p, w, k, outp, outn):
    """v_S and the drain currents per volt at X, for a gate share k on M4."""
    Y_tail = tail(p, w)
    Y_S = source_admittance(p, w)
    G3, _ = pair_conductances(p, "3", outp.Z)
    G4, gm4 = pair_conductances(p, "4", outn.Z)
    B4 = k * gm4
    v_S = (Y_tail + B4) / (Y_tail + G3 + G4 + Y_S)
    return v_S, -G3 * v_S, B4 - G4 * v_S, current_ratio(Y_tail, G3, G4, B4, Y_S)


def stage_two(p, w):
    """The pair driven by 1 V at X: drain currents, RF outputs and its admittance at X.

    M4's gate share k takes Miller Cgd4 and Cgs4 from the swings of a first pass with
    the plain divider.
    """
    outp, outn = output(p, w, "p"), output(p, w, "n")
    v_S, _, i4, _ = pair(p, w, gate_divider(p, w), outp, outn)
    k = gate_divider(p, w, v_N=-i4 * outn.Z, v_S=v_S)
    v_S, i3, i4, ratio = pair(p, w, k, outp, outn)

    # M4's gate also drives outn through Cdg4, past the channel
    Cdg4 = p["Cgdo4"] - p["Cq_dg4"]
    i_n = i4 - 1j * w * Cdg4 * k

    # current drawn from X by the tail, the tail bank's share of bt and C4
    Y_tail = tail(p, w)
    Y_S = source_admittance(p, w)
    Y_in = (Y_tail * (1 - v_S) + tail_bank(p, w).network.first
            + 1j * w * (p["C4"] + p["Cw:X:g4"]) * (1 - k))
    return StageTwo(
        Y_in=Y_in,
        A_p=-i3 * outp.Z * outp.coupling,
        A_n=-i_n * outn.Z * outn.coupling,
        i3=i3,
        i4=i4,
        Y_tail=Y_tail,
        Y_S=Y_S,
        C_S=Y_S.imag / w,
        ratio=ratio,
    )


# balance

def balance(V_p, V_n):
    """Gain of V_p - V_n, and the signed imbalance and phase error of V_p against V_n.

    Swapping the sides flips the sign of both.
    """
    if V_p == 0 or V_n == 0:
        raise ModelError("an output is zero, so there is no balance")
    ratio = V_p / V_n
    return Balance(
        gain_db=20 * math.log10(abs(V_p - V_n)),
        imbalance_db=20 * math.log10(abs(ratio)),
        phase_error_deg=wrap_degrees(math.degrees(np.angle(ratio)) - 180.0),
        phase_deg=wrap_degrees(math.degrees(np.angle(V_p - V_n))),
    )


# whole macro

@dataclass
class Figures:
    frequency: float
    gain_db: float
    imbalance_db: float
    phase_error_deg: float
    phase_deg: float
    s11_db: float
    gain_x_db: float
    one: StageOne
    two: StageTwo


def evaluate(p, f):
    """Gain per half EMF along the path: stage one to X, then the pair to RF_OUT."""
    w = omega(f)
    two = stage_two(p, w)
    one = stage_one(p, w, two.Y_in)
    sides = balance(one.A_X * two.A_p, one.A_X * two.A_n)
    return Figures(
        frequency=f,
        gain_db=sides.gain_db,
        imbalance_db=sides.imbalance_db,
        phase_error_deg=sides.phase_error_deg,
        phase_deg=sides.phase_deg,
        s11_db=20 * math.log10(abs(one.input.S11)),
        gain_x_db=20 * math.log10(abs(one.A_X)),
        one=one,
        two=two,
    )


# noise

def friis(F1, F2, G_A1):
    if G_A1 <= 0:
        raise ModelError(f"available gain {G_A1} of stage one is not positive")
    return F1 + (F2 - 1) / G_A1


@dataclass
class Noise:
    F1: float
    F2: float
    G_A1: float
    F: float
    shares: dict


def thermal(p):
    """4kT at the run's temperature, for the resistors."""
    return 4 * K_BOLTZMANN * p["T"]


def m1_drain_admittance(p, w):
    """Current drawn from d1 per volt on it, d1 driven and everything else in place.

    The drive reaches M1's channel through y_ds1 and its gate through Cgd1, so it is
    solved as those two currents in the gate loop with d1 held.
    """
    loop = gate_loop(p, w, 0.0)
    y_ds1 = drain_source(p, w, "1", "LS:d1")
    return drain_current(p, w, loop, channel=y_ds1, gate=loop.Y_cgd) + loop.Y_cgd


def stage_one_noise(p, w):
    """Noise current densities (A^2/Hz) into X held at ground, each named by its source, and
    the source's own (Rs at T0).

    Every source but R_X reaches X through M1's drain current and the cascode's alpha.
    The input switch's channel and R_BIH beside it are currents from LS into bi, which
    the bank hands on to g1 and LS.
    M2's channel noise leaves through d1's own admittance, C_d1 and M1's drain, in
    proportion to it against M2's source conductance g2. X is shorted because the short-circuit currents need no load on X, while M2's
    drain conductance on an open X would share each current at X differently.
    """
    stage = cascode(p, w, 0.0)
    loop = gate_loop(p, w, stage.Z_d1)
    _, share_1D = mirror_source(p, w)
    g2, _ = cascode_conductances(p, w)
    Y_d1 = 1j * w * stage.C_d1 + m1_drain_admittance(p, w)
    kT = thermal(p)

    def at_x(**injection):
        return abs(stage.alpha * drain_current(p, w, loop, **injection)) ** 2

    Z_RX = resistance(p, "R_X") + 1 / (1j * w * (p["C_X"] + p["Cw:rx"] + p["Cend_R_X"]))
    bank = {"gate": loop.bank.switch_first, "ls": loop.bank.switch_second}
    terms = {
        "R_Lg": kT * p["R_Lg"] * at_x(source=1.0),
        "R_Ls": kT * p["R_Ls"] * at_x(ls=1 / loop.Z_Ls),
        "R_B1": kT / resistance(p, "R_B1") * at_x(gate=1.0),
        "M1": p["S_id1"] * at_x(channel=1.0),
        "M1D": p["S_id1D"] * at_x(ls=share_1D),
        "M2": p["S_id2"] * abs(Y_d1 / (g2 + Y_d1)) ** 2,
        "R_X": kT * p["R_X"] / abs(Z_RX) ** 2,
        "MBI": kT * channel_conductance(p, "BI") * at_x(**bank),
        "R_BIH": kT / resistance(p, "R_BIH") * at_x(**bank),
    }
    source = 4 * K_BOLTZMANN * T0 * p["Rs"] * at_x(source=1.0)
    return terms, source


def mixer_bias_share(p, w, side):
    """RF_OUT's voltage per ampere into it, with the pair's drain as its load alone."""
    m, load, cap, net, pad = {"p": ("3", "RL_P", "C_OP", "outp", "RF_OUTP"),
                              "n": ("4", "RL_N", "C_ON", "outn", "RF_OUTN")}[side]
    Y_pad = mixer_input(p, w, side) + 1j * w * p[f"Cw:{pad}"]
    Z_cap = 1 / (1j * w * (p[cap] + p[f"Cw:{net}:{pad}"]))
    Y_rest = (1 / resistance(p, load)
              + 1j * w * (drain_capacitance(p, m) + p[f"Cw:{net}"] + p[f"Cend_{load}"]))
    return 1 / (Y_pad + 1 / (Z_cap + 1 / Y_rest))


def stage_two_noise(p, w, two, Y_source):
    """Differential output noise densities (V^2/Hz), each named by its source, with X held by Y_source.

    With X grounded, a current in the pair reaches the outputs through the KCL at S and
    pushes Y_tail v_S into X; that current then drives X through Y_source + Y_in, and the
    pair's gain takes it to the outputs. A load's current acts on its device through gds
    as the channel's own would. The tail switch's channel noise lands partly on S and
    partly on X, so X takes the rest as a current of its own.
    """
    outp, outn = output(p, w, "p"), output(p, w, "n")
    G3, gm3 = pair_conductances(p, "3", outp.Z)
    G4, gm4 = pair_conductances(p, "4", outn.Z)
    divisor3, divisor4 = transconductance(p, "3") / G3, transconductance(p, "4") / G4
    Y_tail = tail(p, w)
    Y_S = Y_tail + G3 + G4 + source_admittance(p, w)
    bank = tail_bank(p, w)
    A_d = two.A_p - two.A_n

    # each gate node with X held, C_G3 and C4 to ground beside the gate resistor
    Cgs3, Cgd3, Cgb3 = gate_capacitances(p, "3")
    Cgs4, Cgd4, Cgb4 = gate_capacitances(p, "4")
    Y_C4 = 1j * w * (p["C4"] + p["Cw:X:g4"])
    Z_g3 = 1 / (1 / resistance(p, "R_G3")
                + 1j * w * (p["C_G3"] + Cgs3 + Cgd3 + Cgb3 + p["Cw:g3"] + p["Cend_R_G3"]))
    Z_g4 = 1 / (Y_C4 + 1 / resistance(p, "R_G4")
                + 1j * w * (Cgs4 + Cgd4 + Cgb4 + p["Cw:g4"] + p["Cend_R_G4"]))

    def at_output(n3=0.0, n4=0.0, load_p=0.0, load_n=0.0, across=0.0, gate3=0.0, gate4=0.0, into_x=0.0):
        own3 = (n3 + p["gds3"] * outp.Z * load_p) / divisor3 + gm3 * Z_g3 * gate3
        own4 = (n4 + p["gds4"] * outn.Z * load_n) / divisor4 + gm4 * Z_g4 * gate4
        v_S = (own3 + own4 + across) / Y_S
        i3, i4 = own3 - G3 * v_S, own4 - G4 * v_S
        shorted = outp.coupling * outp.Z * (load_p - i3) - outn.coupling * outn.Z * (load_n - i4)
        v_X = (Y_tail * v_S - across + into_x + Y_C4 * Z_g4 * gate4) / (Y_source + two.Y_in)
        return abs(shorted + A_d * v_X) ** 2

    # a current from X into bt across the tail switch, as it lands on S and on X
    tail_switch = {"across": bank.switch_second, "into_x": bank.switch_first + bank.switch_second}
    kT = thermal(p)
    return {
        "M3": p["S_id3"] * at_output(n3=1.0),
        "M4": p["S_id4"] * at_output(n4=1.0),
        "RL_P": kT / resistance(p, "RL_P") * at_output(load_p=1.0),
        "RL_N": kT / resistance(p, "RL_N") * at_output(load_n=1.0),
        "R_L1": kT * p["R_L1"] * at_output(across=1 / (p["R_L1"] + 1j * w * p["L1"])),
        "R_G3": kT / resistance(p, "R_G3") * at_output(gate3=1.0),
        "R_G4": kT / resistance(p, "R_G4") * at_output(gate4=1.0),
        "MBT": kT * channel_conductance(p, "BT") * at_output(**tail_switch),
        "R_BTH": kT / resistance(p, "R_BTH") * at_output(**tail_switch),
        "R_mix_bias_p": kT / resistance(p, "R_mix_bias_p") * abs(mixer_bias_share(p, w, "p")) ** 2,
        "R_mix_bias_n": kT / resistance(p, "R_mix_bias_n") * abs(mixer_bias_share(p, w, "n")) ** 2,
    }


def noise(p, center):
    """Friis over the two stages, each stage's noise factor from its sources' densities.

    Stage one is H_th, X's open voltage per volt of EMF, behind Z_o1, so its available gain
    is |H_th|^2 Rs / Re Z_o1, and stage two's noise factor is taken from a source of Z_o1.
    """
    w = omega(center.frequency)
    Y_o1 = output_admittance(p, w)
    Z_o1 = 1 / Y_o1
    if Z_o1.real <= 0:
        raise ModelError(f"stage one's output impedance {Z_o1:.4g} has no positive real part")
    H_th = stage_one(p, w, 0.0).A_X / 2
    G_A1 = abs(H_th) ** 2 * p["Rs"] / Z_o1.real

    one, source = stage_one_noise(p, w)
    F1 = 1 + sum(one.values()) / source

    two = stage_two_noise(p, w, center.two, Y_o1)
    Z_in2 = 1 / center.two.Y_in
    H_2 = (center.two.A_p - center.two.A_n) * Z_in2 / (Z_in2 + Z_o1)
    available = 4 * K_BOLTZMANN * T0 * Z_o1.real * abs(H_2) ** 2
    F2 = 1 + sum(two.values()) / available

    # each source's part of F - 1
    shares = {name: value / source for name, value in one.items()}
    shares.update({name: value / available / G_A1 for name, value in two.items()})
    return Noise(F1=F1, F2=F2, G_A1=G_A1, F=friis(F1, F2, G_A1), shares=shares)


# compression

def iip3_squared(a1, a3):
    """A^2(IIP3) = 4/3 |a1/a3| for y = a1 x + a3 x^3, infinite where a3 is zero."""
    if a1 == 0:
        raise ModelError("a1 is zero, so the stage has no gain")
    if a3 == 0:
        return math.inf
    return 4 / 3 * abs(a1 / a3)


def one_db_squared(a1, a3):
    """Input amplitude squared where y = a1 x + a3 x^3 has lost 1 dB, infinite without compression."""
    if a1 == 0:
        raise ModelError("a1 is zero, so the stage has no gain")
    if a3 * a1 >= 0:
        return math.inf
    return ONE_DB_SQUARED * abs(a1 / a3)


def iip3_cascade(a1_1, a3_1, a1_2, a3_2, G):
    """1/A^2(IIP3) = 1/A^2(IIP3,1) + |G|^2/A^2(IIP3,2), with G the small-signal gain between the stages."""
    inverse = 1 / iip3_squared(a1_1, a3_1) + abs(G) ** 2 / iip3_squared(a1_2, a3_2)
    if inverse == 0:
        raise ModelError("neither stage has a cubic term, so there is no IIP3")
    return 1 / inverse


def available_dbm(emf_peak_squared, Rs):
    return 10 * math.log10(emf_peak_squared / (8 * Rs) / 1e-3)


def emf_peak(level_dbm, Rs):
    return math.sqrt(8 * Rs * 1e-3 * 10 ** (level_dbm / 10))


def fit_cubic(x, y):
    """a1 and a3 of y = a1 x + a3 x^3 from fundamental amplitudes: y/x = a1 + 3/4 a3 x^2."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or x.size < 2:
        raise ModelError("a cubic fit needs at least two levels of equal-length amplitudes")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))) or np.any(x <= 0):
        raise ModelError("a cubic fit needs positive, finite amplitudes")
    if np.unique(x).size < 2:
        raise ModelError("a cubic fit needs two distinct levels")
    matrix = np.column_stack([np.ones_like(x), 0.75 * x**2])
    (a1, a3), *_ = np.linalg.lstsq(matrix, y / x, rcond=None)
    return float(a1), float(a3)


def one_db_change_squared(a1, a3):
    """Input amplitude squared where the cubic term moves the gain by 1 dB, down or up."""
    if a1 == 0 or a3 == 0:
        raise ModelError("a1 or a3 is zero, so the cubic fit has no 1 dB point")
    if a3 * a1 < 0:
        return one_db_squared(a1, a3)
    return 4 / 3 * (10 ** (1 / 20) - 1) * abs(a1 / a3)


def fit_stage(x, y, name):
    """a1 and a3 of one stage, refused where its largest level is within 10 dB of its 1 dB point.

    A stage that expands has no 1 dB compression point, so its margin is taken to where
    the gain has risen by 1 dB instead.
    """
    a1, a3 = fit_cubic(x, y)
    headroom_db = 10 * math.log10(one_db_change_squared(a1, a3) / max(x) ** 2)
    if headroom_db < FIT_MARGIN_DB:
        raise ModelError(f"{name}: the largest fitted level is {headroom_db:.1f} dB below the stage's "
                         f"1 dB point, closer than {FIT_MARGIN_DB:.0f} dB")
    return a1, a3, headroom_db


def compression_factor(ratio, amplitude, points=512):
    """Fundamental of y = x + ratio x^3 over that of x alone, for a cosine of this amplitude.

    The cubic is held at its peak beyond the peak, so a falling cubic
    saturates instead of turning over at high drive.
    """
    if ratio == 0 or amplitude == 0:
        return 1.0
    phase = 2 * np.pi * (np.arange(points) + 0.5) / points
    x = amplitude * np.cos(phase)
    y = x + ratio * x**3
    if ratio < 0:
        peak = 1 / math.sqrt(3 * abs(ratio))
        y = np.where(np.abs(x) > peak, np.sign(x) * (2 / 3) * peak, y)
    return float(2 * np.mean(y * np.cos(phase)) / amplitude)


@dataclass
class Summary:
    f0: float
    gain_db: float
    imbalance_db: float
    phase_error_deg: float
    s11_db: float
    nf_db: float
    iip3_dbm: float
    ip1db_rule_dbm: float
    gain_x_db: float
    noise: Noise
    center: Figures


def summary(p, f0, band_low, band_high, points=21):
    """The model's figures at f0, with S11 the worst over the band as the sp bench takes it."""
    center = evaluate(p, f0)
    s11_db = max(evaluate(p, f).s11_db for f in np.linspace(band_low, band_high, points))
    stage_noise = noise(p, center)
    A_squared = iip3_cascade(p["a1_1"], p["a3_1"], p["a1_2"], p["a3_2"], center.one.A_X / 2)
    iip3_dbm = available_dbm(A_squared, p["Rs"])
    return Summary(
        f0=f0,
        gain_db=center.gain_db,
        imbalance_db=abs(center.imbalance_db),
        phase_error_deg=abs(center.phase_error_deg),
        s11_db=s11_db,
        nf_db=10 * math.log10(stage_noise.F),
        iip3_dbm=iip3_dbm,
        ip1db_rule_dbm=iip3_dbm - IP1DB_BELOW_IIP3_DB,
        gain_x_db=center.gain_x_db,
        noise=stage_noise,
        center=center,
    )


def large_signal_gain(p, level_dbm, center):
    """Gain (dB) and output peak at an available input level, through both cubic stages."""
    A = emf_peak(level_dbm, p["Rs"])
    x_peak = abs(center.one.A_X / 2) * A * compression_factor(p["a3_1"] / p["a1_1"], A)
    output_gain = abs(center.two.A_p - center.two.A_n)
    out_peak = output_gain * x_peak * compression_factor(p["a3_2"] / p["a1_2"], x_peak)
    return 20 * math.log10(out_peak / (A / 2)), out_peak
