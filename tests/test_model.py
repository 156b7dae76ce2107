"""Known answers for the behavioural model's equations."""

import math

import numpy as np
import pytest

from model import equations as eq
from model import netlist
from model.errors import ModelError, ParameterError, SimulationError
from model.parameters import Parameters

W0 = eq.omega(eq.F0)
TERMINALS = "gdsb"


def ideal_device(suffix, gm, Cgs=0.0):
    """A device with gm alone, and Cgs as an overlap so that it is a plain capacitor."""
    values = {f"gm{suffix}": gm, f"gmb{suffix}": 0.0, f"gds{suffix}": 0.0,
              f"Cgso{suffix}": Cgs, f"Cgdo{suffix}": 0.0, f"Cgbo{suffix}": 0.0,
              f"Cjd{suffix}": 0.0, f"Cjs{suffix}": 0.0,
              f"Rdrain{suffix}": 0.0, f"Rsource{suffix}": 0.0}
    values.update({f"Cq_{x}{y}{suffix}": 0.0 for x in TERMINALS for y in TERMINALS})
    return values


def stage_one_parameters(Ct, gm1=0.05, Ls=1.4e-9, C_B=8e-12, C1=1.0e-12, R_X=150.0):
    """Lossless input tuned to f0 for this Ct, an ideal cascode and R_X alone at X."""
    Cgs1 = Ct - C1
    series = Ct * C_B / (Ct + C_B)
    values = {
        "Rs": 50.0, "Lg": 1 / (W0**2 * series) - Ls, "R_Lg": 0.0, "Ls": Ls, "R_Ls": 0.0,
        "C_B": C_B, "C1": C1, "R_B1": 1e15, "C_V2": 0.0, "R_V2": 1e6,
        "R_X": R_X, "C_X": 1e-6,
        "Cend_R_B1": 0.0, "Cend_R_V2": 0.0, "Cend_R_X": 0.0,
    }
    values.update(ideal_device("1", gm1, Cgs1))
    values.update(ideal_device("2", 0.05))
    values.update({f"Cw:{net}": 0.0 for net in eq.STAGE_ONE_NETS})
    return Parameters(values, "stage one case")


def stage_two_parameters(gm=0.015, R_L1=46.0, L1=24e-9, C_L1=0.5e-12, C_S=30e-15, RL=200.0):
    """Equal pair, gates held by large capacitors, equal loads and no mixer gain."""
    values = {
        "R_L1": R_L1, "L1": L1, "C_L1": C_L1, "C_G3": 1e-6, "C4": 1e-6,
        "R_G3": 1e6, "R_G4": 1e6, "RL_P": RL, "RL_N": RL, "C_OP": 1e-6, "C_ON": 1e-6,
        "R_mix_bias_p": 1e4, "R_mix_bias_n": 1e4, "R_mix_load_p": 250.0, "R_mix_load_n": 250.0,
    }
    for name in ("R_G3", "R_G4", "RL_P", "RL_N", "R_mix_bias_p", "R_mix_bias_n",
                 "R_mix_load_p", "R_mix_load_n"):
        values[f"Cend_{name}"] = 0.0
    for suffix, transconductance in (("3", gm), ("4", gm), ("_mixp", 0.0), ("_mixn", 0.0)):
        values.update(ideal_device(suffix, transconductance))
    values.update({f"Cw:{net}": 0.0 for net in eq.STAGE_TWO_NETS})
    values["Cw:S"] = C_S
    return Parameters(values, "stage two case")


# noise

def test_friis_over_two_stages():
    F = eq.friis(2.0, 5.0, 100.0)
    assert F == pytest.approx(2.04, rel=1e-12)
    assert 10 * math.log10(F) == pytest.approx(3.0963, abs=1e-4)


def test_friis_refuses_a_stage_without_gain():
    with pytest.raises(ModelError):
        eq.friis(2.0, 5.0, 0.0)


# compression

def test_iip3_cascade_on_hand_coefficients():
    # stage one 4/3*10 = 13.33 V^2, stage two 4/3*0.1 = 0.1333 V^2, gain 10 between them
    A_squared = eq.iip3_cascade(10.0, -1.0, 3.0, -30.0, 10.0)
    assert A_squared == pytest.approx(1 / (0.075 + 750.0), rel=1e-12)
    assert eq.available_dbm(A_squared, 50.0) == pytest.approx(-24.771, abs=1e-3)


def test_iip3_cascade_reduces_to_one_stage():
    assert eq.iip3_cascade(10.0, -1.0, 3.0, 0.0, 10.0) == pytest.approx(40 / 3)
    assert eq.iip3_cascade(10.0, 0.0, 3.0, -30.0, 1.0) == pytest.approx(0.4 / 3)
    with pytest.raises(ModelError):
        eq.iip3_cascade(10.0, 0.0, 3.0, 0.0, 1.0)


def test_available_power_of_an_emf_peak():
    assert eq.available_dbm(8 * 50 * 1e-3, 50.0) == pytest.approx(0.0, abs=1e-12)
    assert eq.emf_peak(-30.0, 50.0) ** 2 == pytest.approx(8 * 50 * 1e-6)


def test_cubic_fit_recovers_its_coefficients():
    x = np.array([0.01, 0.03, 0.05, 0.08])
    y = 5.0 * x + 0.75 * -30.0 * x**3
    a1, a3 = eq.fit_cubic(x, y)
    assert a1 == pytest.approx(5.0, rel=1e-9)
    assert a3 == pytest.approx(-30.0, rel=1e-9)


def test_cubic_fit_refuses_bad_sweeps():
    with pytest.raises(ModelError):
        eq.fit_cubic([0.01], [0.05])
    with pytest.raises(ModelError):
        eq.fit_cubic([0.01, 0.01], [0.05, 0.05])
    with pytest.raises(ModelError):
        eq.fit_cubic([0.01, float("nan")], [0.05, 0.1])


def test_compression_factor_follows_the_cubic_then_saturates():
    assert eq.compression_factor(-1.0, 0.05) == pytest.approx(1 - 0.75 * 0.05**2, rel=1e-9)
    factors = [eq.compression_factor(-1.0, amplitude) for amplitude in (0.3, 0.6, 1.0, 3.0, 10.0)]
    assert all(later < earlier for earlier, later in zip(factors, factors[1:]))
    assert all(factor > 0 for factor in factors)


# balance

def test_balance_ratio_by_hand():
    ratio = eq.balance_ratio(1.3e-3 + 2e-3j, 15e-3, 0.0, W0)
    assert abs(ratio) == pytest.approx(abs(16.3 + 2j) / 15, rel=1e-12)
    sides = eq.balance(ratio, 1.0)
    assert sides.imbalance_db == pytest.approx(20 * math.log10(abs(16.3 + 2j) / 15), abs=1e-9)
    assert sides.phase_error_deg == pytest.approx(math.degrees(math.atan2(2, 16.3)), abs=1e-9)


def test_nodal_stage_two_follows_the_balance_equation():
    p = stage_two_parameters()
    two = eq.stage_two(p, eq.F0)
    expected = eq.balance_ratio(two.Y_tail, p["gm3"], two.C_S, W0)
    assert two.i3 / two.i4 == pytest.approx(expected, rel=1e-4)
    assert two.A_p / two.A_n == pytest.approx(expected, rel=1e-4)


def test_swapped_sides_flip_the_phase_and_are_caught():
    gm, C_S = 0.015, 30e-15
    two = eq.stage_two(stage_two_parameters(gm=gm, C_L1=1.0e-12, C_S=C_S), eq.F0)
    right = eq.balance(two.A_p, two.A_n)
    swapped = eq.balance(two.A_n, two.A_p)
    by_hand = math.degrees(np.angle(two.Y_tail + gm) - np.angle(gm + 1j * W0 * C_S))
    assert by_hand > 5.0
    assert right.phase_error_deg == pytest.approx(by_hand, abs=0.01)
    assert swapped.phase_error_deg == pytest.approx(-right.phase_error_deg, abs=1e-9)
    assert swapped.imbalance_db == pytest.approx(-right.imbalance_db, abs=1e-9)

    # too much C_L1 leaves the tail capacitive, so i3 leads i4 by more than 180 degrees
    assert two.Y_tail.imag > 0
    assert right.phase_error_deg > 0
    assert swapped.phase_error_deg < 0


# stage one

def test_matched_input_gives_one_over_w_ls():
    Ls, gm1 = 1.4e-9, 0.05
    p = stage_one_parameters(Ct=gm1 * Ls / 50.0, gm1=gm1, Ls=Ls)
    one = eq.stage_one(p, eq.F0, 0.0)
    assert one.Zin_source == pytest.approx(50.0 + 0j, abs=1e-6)
    assert 20 * math.log10(abs(one.S11)) < -100
    assert abs(one.G1) == pytest.approx(1 / (W0 * Ls), rel=1e-9)

    # an ideal cascode passes the current whole into R_X
    assert abs(one.alpha) == pytest.approx(1.0, rel=1e-9)
    assert one.Z_X == pytest.approx(p["R_X"], rel=1e-6)
    assert abs(2 * one.H_X) == pytest.approx(p["R_X"] / (W0 * Ls), rel=1e-6)


def test_mismatched_input_follows_the_plan():
    # Rin = gm1 Ls / Ct = 100 ohm, tuned: G1 = 2*100/150 / (w0 Ls) and S11 = 1/3
    Ls, gm1 = 1.4e-9, 0.05
    p = stage_one_parameters(Ct=gm1 * Ls / 100.0, gm1=gm1, Ls=Ls)
    one = eq.stage_one(p, eq.F0, 0.0)
    assert one.Zin_source == pytest.approx(100.0 + 0j, abs=1e-6)
    assert 20 * math.log10(abs(one.S11)) == pytest.approx(20 * math.log10(1 / 3), abs=1e-6)
    assert abs(one.G1) == pytest.approx(4 / 3 / (W0 * Ls), rel=1e-9)
    assert eq.g1_plan(one.Zin_source, 50.0, W0, Ls) == pytest.approx(abs(one.G1), rel=1e-9)
    assert abs(one.G1) != pytest.approx(1 / (W0 * Ls), rel=0.1)


# parameters

def test_a_missing_parameter_is_named():
    p = stage_one_parameters(Ct=1.4e-12)
    values = dict(p)
    del values["gm1"]
    with pytest.raises(ParameterError, match="gm1"):
        eq.stage_one(Parameters(values, "case"), eq.F0, 0.0)


@pytest.mark.parametrize("value", [float("nan"), float("inf"), "1e-3", None, True])
def test_a_bad_parameter_is_refused(value):
    with pytest.raises(ParameterError, match="gm1"):
        Parameters({"gm1": value})


def test_saved_parameters_must_exist(tmp_path):
    with pytest.raises(ParameterError, match="not found"):
        Parameters.load(tmp_path / "params.json")


def test_saved_parameters_round_trip(tmp_path):
    p = stage_one_parameters(Ct=1.4e-12)
    p.save(tmp_path / "params.json", corner="tt")
    loaded, context = Parameters.load(tmp_path / "params.json")
    assert dict(loaded) == dict(p)
    assert context["corner"] == "tt"


def test_a_zero_resistor_is_refused():
    p = stage_one_parameters(Ct=1.4e-12).updated(R_X=0.0)
    with pytest.raises(ModelError, match="R_X"):
        eq.stage_one(p, eq.F0, 0.0)


# extraction

def test_wire_capacitances_lump_what_leaves_the_model(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(
        ".subckt lna_core X S g1 d1 VSS\n"
        "Cw0 X S 10f\n"
        "Cw1 X VSS 2e-15\n"
        "Cw2 S g1 3f\n"
        "Cw3 d1 X 4f\n"
        "Cw4 g1 vb9 1f\n"
        ".ends lna_core\n"
    )
    groups = (("g1", "d1", "X"), ("X", "S"))
    values = netlist.wire_capacitances(path, groups)
    assert values["Cw:X:S"] == pytest.approx(10e-15)
    assert values["Cw:d1:X"] == pytest.approx(4e-15)
    assert values["Cw:X"] == pytest.approx(2e-15)
    assert values["Cw:S"] == pytest.approx(3e-15)
    assert values["Cw:g1"] == pytest.approx(4e-15)


def test_wire_capacitances_need_the_extraction(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt lna_core X S VSS\nXR X S VSS sky130_fd_pr__res_high_po w=1 l=1\n.ends lna_core\n")
    with pytest.raises(SimulationError, match="extraction"):
        netlist.wire_capacitances(path, (("X", "S"),))


def test_passives_of_the_core_are_read():
    found = {item.symbol: item for item in netlist.core_passives()}
    for symbol in ("C_B", "C1", "R_X", "C_X", "C_L1", "C_G3", "C4", "RL_P", "RL_N", "C_OP", "C_ON",
                   "R_B1", "R_G3", "R_G4", "C_V2", "R_V2"):
        assert symbol in found
    assert found["RL_N"].kind == "res" and found["C_L1"].kind == "cap"


def test_inductors_follow_their_q():
    values = netlist.inductors()
    assert values["R_L1"] == pytest.approx(2 * math.pi * 1.227e9 * values["L1"] / 4, rel=1e-6)
    assert values["Rs"] == 50.0
