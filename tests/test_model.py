"""Known answers for the behavioural model's closed forms."""

import math

import numpy as np
import pytest

from model import equations as eq
from model import netlist
from model.errors import ModelError, ParameterError, SimulationError
from model.parameters import Parameters

F0 = 1.227e9
W0 = eq.omega(F0)
TERMINALS = "gdsb"
DEVICES = ("1", "1D", "2", "3", "4", "_mixp", "_mixn", "BI", "BT")


def ideal_device(m, gm, Cgs=0.0):
    """gm alone, with Cgs as an overlap so that both its rows read it."""
    values = {f"gm{m}": gm, f"gmb{m}": 0.0, f"gds{m}": 0.0, f"Cgso{m}": Cgs, f"Cgdo{m}": 0.0,
              f"Cgbo{m}": 0.0, f"Cjd{m}": 0.0, f"Cjs{m}": 0.0, f"Rdrain{m}": 0.0, f"Rsource{m}": 0.0}
    values.update({f"Cq_{x}{y}{m}": 0.0 for x in TERMINALS for y in TERMINALS})
    return values


def ideal_macro(Rin=50.0, gm1=0.05, Ls=1.4e-9, C_B=8e-12, C1=1.0e-12, R_X=150.0,
                gm=0.015, R_L1=46.0, L1=24e-9, C_L1=0.5e-12, C_S=30e-15, RL=200.0):
    """Input tuned at F0 for Rin = gm1 Ls/Ct, a cascode that passes all, R_X alone at X,
    an equal pair with M4's gate tied to X, plain loads and RF_OUT on the drains.
    """
    Ct = gm1 * Ls / Rin
    series = Ct * C_B / (Ct + C_B)
    values = {
        "Rs": 50.0, "Lg": 1 / (W0**2 * series) - Ls, "R_Lg": 0.0, "Ls": Ls, "R_Ls": 0.0,
        "C_B": C_B, "C1": C1, "R_B1": 1e18, "C_B1": 1.0, "C_V2": 1.0, "R_V2": 1e18,
        "R_X": R_X, "C_X": 1.0,
        "R_L1": R_L1, "L1": L1, "C_L1": C_L1, "C4": 1.0, "R_G4": 1e18, "R_G3": 1e18, "C_G3": 1.0,
        "RL_P": RL, "RL_N": RL, "C_OP": 1.0, "C_ON": 1.0,
        "R_mix_bias_p": 1e18, "R_mix_bias_n": 1e18, "R_mix_load_p": 250.0, "R_mix_load_n": 250.0,
        "T": 300.0,
        "C_BI": 0.0, "R_BIG": 1e18, "R_BIH": 1e18, "C_BT": 0.0, "R_BTG": 1e18, "R_BTH": 1e18,
    }
    for name in ("R_X", "R_V2", "R_G3", "R_G4", "RL_P", "RL_N", "R_mix_bias_p", "R_mix_bias_n",
                 "R_mix_load_p", "R_mix_load_n", "R_BIG", "R_BIH", "R_BTG", "R_BTH"):
        values[f"Cend_{name}"] = 0.0
    for m, transconductance, Cgs in (("1", gm1, Ct - C1), ("1D", 0.0, 0.0), ("2", 1e6, 0.0), ("3", gm, 0.0),
                                     ("4", gm, 0.0), ("_mixp", 0.0, 0.0), ("_mixn", 0.0, 0.0),
                                     ("BI", 0.0, 0.0), ("BT", 0.0, 0.0)):
        values.update(ideal_device(m, transconductance, Cgs))
        values[f"S_id{m}"] = 0.0
    values.update({f"Cw:{net}": 0.0 for net in eq.WIRE_NETS + eq.BANK_NETS})
    values.update({f"Cw:{a}:{b}": 0.0 for a, b in eq.WIRE_COUPLINGS})
    values["Cw:S"] = C_S
    return Parameters(values, "ideal macro")


# stage one

def test_matched_input_gives_one_over_w_ls():
    Ls = 1.4e-9
    p = ideal_macro(Rin=50.0, Ls=Ls)
    one = eq.input_network(p, W0, Z_d1=20.0)
    assert one.Zin == pytest.approx(50.0 + 0j, abs=1e-6)
    assert abs(one.S11) < 1e-9
    assert abs(one.G1) == pytest.approx(1 / (W0 * Ls), rel=1e-9)


def test_mismatched_input_follows_the_series_network():
    # Rin = 100 ohm, tuned: S11 = 1/3 and G1 = 2*100/150 / (w0 Ls)
    Ls = 1.4e-9
    p = ideal_macro(Rin=100.0, Ls=Ls)
    one = eq.input_network(p, W0, Z_d1=20.0)
    assert one.Zin == pytest.approx(100.0 + 0j, abs=1e-6)
    assert one.Rin == pytest.approx(100.0, rel=1e-9)
    assert abs(one.S11) == pytest.approx(1 / 3, rel=1e-9)
    assert abs(one.G1) == pytest.approx(4 / 3 / (W0 * Ls), rel=1e-9)
    assert eq.g1_shortcut(one.Zin, 50.0, W0, Ls) == pytest.approx(abs(one.G1), rel=1e-9)


def test_g1_is_per_half_emf_into_x():
    # a factor of 2 in G1 or a lost cascode shows here: |A_X| = R_X/(w0 Ls) when matched
    Ls, R_X = 1.4e-9, 150.0
    p = ideal_macro(Ls=Ls, R_X=R_X)
    one = eq.stage_one(p, W0, 0.0)
    assert abs(one.cascode.alpha) == pytest.approx(1.0, rel=1e-6)
    assert abs(one.A_X) == pytest.approx(R_X / (W0 * Ls), rel=1e-6)


def test_miller_capacitance_grows_with_the_drain_swing():
    p = ideal_macro()
    loaded = p.updated(Cgdo1=50e-15)
    matched = eq.input_network(p, W0, Z_d1=20.0)
    held = eq.input_network(loaded, W0, Z_d1=0.0)
    swinging = eq.input_network(loaded, W0, Z_d1=20.0)
    assert abs(held.S11) > abs(matched.S11) + 0.01
    # 1 - A_d1 = 1 + gm1 Z_d1 v_gs/v_g, so the gate sees more than Cgd once d1 swings
    assert abs(swinging.Zin - matched.Zin) > 1.5 * abs(held.Zin - matched.Zin)


def test_a_gate_conductance_only_lowers_g1():
    p = ideal_macro()
    assert abs(eq.input_network(p.updated(gds1=5e-3), W0, 20.0).G1) < abs(eq.input_network(p, W0, 20.0).G1)


# stage two

def test_equal_pair_gives_gm_times_the_load():
    # i3 - i4 = -gm whatever Y_tail and C_S, so the differential gain per volt at X is gm RL
    gm, RL = 0.015, 200.0
    two = eq.stage_two(ideal_macro(gm=gm, RL=RL), W0)
    assert two.A_p - two.A_n == pytest.approx(gm * RL, rel=1e-9)
    assert two.ratio == pytest.approx(eq.balance_ratio(two.Y_tail, gm, two.C_S, W0), rel=1e-12)
    assert two.i3 / two.i4 == pytest.approx(two.ratio, rel=1e-12)


def test_balance_ratio_by_hand():
    ratio = eq.balance_ratio(1.3e-3 + 2e-3j, 15e-3, 0.0, W0)
    assert ratio == pytest.approx(-(16.3 + 2j) / 15, rel=1e-12)
    sides = eq.balance(ratio, 1.0)
    assert sides.imbalance_db == pytest.approx(20 * math.log10(abs(16.3 + 2j) / 15), abs=1e-9)
    assert sides.phase_error_deg == pytest.approx(math.degrees(math.atan2(2, 16.3)), abs=1e-9)


def test_current_ratio_reduces_to_the_balance_ratio():
    Y, gm, C_S = 1.27e-3 - 0.4e-3j, 14e-3, 40e-15
    Y_S = 1j * W0 * C_S
    assert eq.current_ratio(Y, gm, gm, gm, Y_S) == pytest.approx(eq.balance_ratio(Y, gm, C_S, W0))
    # a weaker common-source half makes i3 the larger
    assert abs(eq.current_ratio(Y, gm, gm, 0.9 * gm, Y_S)) > abs(eq.balance_ratio(Y, gm, C_S, W0))


def test_swapped_sides_flip_the_imbalance_and_the_phase():
    p = ideal_macro(C_L1=1.0e-12, C_S=30e-15)
    two = eq.stage_two(p, W0)
    right = eq.balance(two.A_p, two.A_n)
    swapped = eq.balance(two.A_n, two.A_p)
    by_hand = math.degrees(np.angle(two.Y_tail + 0.015) - np.angle(0.015 + 1j * W0 * 30e-15))
    assert by_hand > 5.0
    assert right.phase_error_deg == pytest.approx(by_hand, abs=1e-6)
    assert swapped.phase_error_deg == pytest.approx(-right.phase_error_deg, abs=1e-9)
    assert swapped.imbalance_db == pytest.approx(-right.imbalance_db, abs=1e-9)
    assert swapped.gain_db == pytest.approx(right.gain_db, abs=1e-9)

    # too much C_L1 leaves the tail capacitive, so i3 leads i4 by more than 180 degrees
    assert two.Y_tail.imag > 0
    assert right.phase_error_deg > 0


def test_source_diffusion_degenerates_the_pair():
    p = ideal_macro()
    G, gm_e = eq.pair_conductances(p.updated(Rsource3=2.0), "3", 200.0)
    assert G == pytest.approx(0.015 / (1 + 0.015 * 2.0), rel=1e-12)
    assert gm_e == pytest.approx(G, rel=1e-12)


# whole macro

def test_matched_macro_gain_by_hand():
    Ls, R_X, gm, RL = 1.4e-9, 150.0, 0.015, 200.0
    figures = eq.evaluate(ideal_macro(Ls=Ls, R_X=R_X, gm=gm, RL=RL), F0)
    # the pair's Y_in also loads X, so Z_X is R_X in parallel with it
    Z_X = 1 / (1 / R_X + eq.stage_two(ideal_macro(gm=gm, RL=RL), W0).Y_in)
    assert figures.gain_db == pytest.approx(20 * math.log10(abs(Z_X) / (W0 * Ls) * gm * RL), abs=1e-6)
    assert figures.s11_db < -150


# noise

def test_friis_over_two_stages():
    F = eq.friis(2.0, 5.0, 100.0)
    assert F == pytest.approx(2.04, rel=1e-12)
    assert 10 * math.log10(F) == pytest.approx(3.0963, abs=1e-4)


def test_friis_refuses_a_stage_without_gain():
    with pytest.raises(ModelError):
        eq.friis(2.0, 5.0, 0.0)


def quiet_stage_one(**changes):
    """The ideal macro with R_X too large to add noise, so F1 holds only the sources under test."""
    return ideal_macro(R_X=1e12).updated(**changes)


def source_density(p):
    return 4 * eq.K_BOLTZMANN * eq.T0 * p["Rs"]


def stage_one_f1(p):
    terms, source = eq.stage_one_noise(p, W0)
    return 1 + sum(terms.values()) / source, terms


def test_r_lg_adds_its_ratio_to_rs():
    # R_Lg sits in series with Rs, so it adds (T/T0) R_Lg/Rs to F1 whatever the match
    for R_Lg in (1.0, 2.0):
        F1, _ = stage_one_f1(quiet_stage_one(R_Lg=R_Lg))
        assert F1 - 1 == pytest.approx(300.0 / eq.T0 * R_Lg / 50.0, rel=1e-6)


def test_doubling_r_lg_moves_f1_by_the_computed_amount():
    # with R_X's noise in, the match slips as R_Lg grows: |i_d/EMF| = gm1/(w Ct (2 Rs + R_Lg))
    gm1, Ls, R_X, T = 0.05, 1.4e-9, 150.0, 300.0
    Ct = gm1 * Ls / 50.0

    def by_hand(R_Lg):
        current = gm1 / (W0 * Ct * (100.0 + R_Lg))
        return 1 + T / eq.T0 * R_Lg / 50.0 + 4 * eq.K_BOLTZMANN * T / R_X / (source_density(p) * current**2)

    p = ideal_macro(R_X=R_X)
    single, _ = stage_one_f1(p.updated(R_Lg=1.5))
    double, _ = stage_one_f1(p.updated(R_Lg=3.0))
    assert single == pytest.approx(by_hand(1.5), rel=1e-6)
    assert double - single == pytest.approx(by_hand(3.0) - by_hand(1.5), rel=1e-6)
    assert double - single > 0.03


def test_m1_passes_half_its_drain_noise_at_match():
    # the source feedback returns half of M1's own noise current when Rin = Rs
    gm1, Ls, S = 0.05, 1.4e-9, 1e-22
    Ct = gm1 * Ls / 50.0
    F1, terms = stage_one_f1(quiet_stage_one(S_id1=S))
    source_current = gm1 / (W0 * Ct * 100.0)
    assert F1 - 1 == pytest.approx(S / 4 / (source_density(ideal_macro()) * source_current**2), rel=1e-6)
    assert terms["M1"] == pytest.approx(S / 4, rel=1e-6)


def test_m1d_gm_moves_f1_and_g1_by_the_computed_amount():
    # a current i_x into LS stands in the gate loop as Z_S i_x, so M1D adds S_id1D |Z_S|^2 / (4 k T0 Rs)
    gm1, Ls, gm1D = 0.05, 1.4e-9, 6e-3
    Ct = gm1 * Ls / 50.0
    S = 4 * eq.K_BOLTZMANN * 300.0 * 2 / 3 * gm1D
    p = quiet_stage_one()
    loaded = p.updated(gm1D=gm1D, S_id1D=S)
    F1, terms = stage_one_f1(loaded)
    Z_S = 1 / (1 / (1j * W0 * Ls) + gm1D)
    assert F1 - 1 == pytest.approx(S * abs(Z_S) ** 2 / source_density(p), rel=1e-6)
    assert terms["M1D"] > 0 and stage_one_f1(p)[0] == pytest.approx(1.0, abs=1e-9)

    # G1 through the whole loop, Rs + Lg + C_B + Z_core, with Z_S now holding M1D
    jwCt = 1j * W0 * Ct
    series = Ct * 8e-12 / (Ct + 8e-12)
    Lg = 1 / (W0**2 * series) - Ls
    Z_loop = 50.0 + 1j * W0 * Lg + 1 / (1j * W0 * 8e-12) + 1 / jwCt + Z_S * (1 + gm1 / jwCt)
    G1 = eq.input_network(loaded, W0, 20.0).G1
    assert G1 == pytest.approx(2 * gm1 / (jwCt * Z_loop), rel=1e-6)
    assert abs(G1) < abs(eq.input_network(p, W0, 20.0).G1)


def test_m2_noise_leaves_through_the_capacitance_at_d1():
    # with M1's drain ideal, d1 holds C_d1 alone against g2 = gm2, so M2 passes jw C_d1/(gm2 + jw C_d1)
    gm2, C_d1, S = 0.05, 0.6e-12, 1e-22
    p = quiet_stage_one(gm2=gm2, Cjd1=C_d1, S_id2=S)
    terms, _ = eq.stage_one_noise(p, W0)
    jwC = 1j * W0 * C_d1
    assert terms["M2"] == pytest.approx(S * abs(jwC / (gm2 + jwC)) ** 2, rel=1e-6)


def test_pair_noise_reaches_the_output_whole_with_x_held():
    # with X grounded, M3's noise leaves through S into M4 and the tail alike, and -RL i3 + RL i4 = -RL i_n
    RL, S = 200.0, 1e-22
    p = ideal_macro(RL=RL).updated(S_id3=S, S_id4=S)
    two = eq.stage_two(p, W0)
    terms = eq.stage_two_noise(p, W0, two, Y_source=1e9)
    assert terms["M3"] == pytest.approx(S * RL**2, rel=1e-6)
    assert terms["M4"] == pytest.approx(S * RL**2, rel=1e-6)
    assert terms["RL_P"] == pytest.approx(4 * eq.K_BOLTZMANN * 300.0 / RL * RL**2, rel=1e-6)


def test_a_missing_noise_density_is_named():
    values = dict(ideal_macro())
    del values["S_id1D"]
    with pytest.raises(ParameterError, match="S_id1D"):
        eq.stage_one_noise(Parameters(values, "case"), W0)


@pytest.mark.parametrize("value", [float("nan"), float("inf")])
def test_a_non_finite_temperature_is_refused(value):
    with pytest.raises(ParameterError, match="T"):
        ideal_macro().updated(T=value)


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


def test_one_db_point_sits_9_6_db_below_iip3():
    below = 10 * math.log10(eq.iip3_squared(5.0, -3.0) / eq.one_db_squared(5.0, -3.0))
    assert below == pytest.approx(eq.IP1DB_BELOW_IIP3_DB, abs=0.05)
    # the cubic loses exactly 1 dB there
    A = math.sqrt(eq.one_db_squared(5.0, -3.0))
    assert 20 * math.log10((5.0 + 0.75 * -3.0 * A**2) / 5.0) == pytest.approx(-1.0, abs=1e-12)
    assert eq.one_db_squared(5.0, 3.0) == math.inf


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


def test_stage_fit_needs_10_db_below_its_1_db_point():
    a1, a3 = 5.0, -30.0
    top = math.sqrt(eq.one_db_squared(a1, a3))
    for reach_db, accepted in ((-12.0, True), (-8.0, False)):
        x = top * 10 ** (reach_db / 20) * np.array([0.25, 0.5, 1.0])
        y = a1 * x + 0.75 * a3 * x**3
        if accepted:
            assert eq.fit_stage(x, y, "stage")[2] == pytest.approx(-reach_db, abs=1e-6)
        else:
            with pytest.raises(ModelError, match="1 dB point"):
                eq.fit_stage(x, y, "stage")


def test_expanding_stage_fit_takes_its_margin_to_a_1_db_rise():
    a1, a3 = 5.0, 30.0
    top = math.sqrt(4 / 3 * (10 ** (1 / 20) - 1) * a1 / a3)
    for reach_db, accepted in ((-12.0, True), (-8.0, False)):
        x = top * 10 ** (reach_db / 20) * np.array([0.25, 0.5, 1.0])
        y = a1 * x + 0.75 * a3 * x**3
        gain_rise_db = 20 * math.log10((a1 + 0.75 * a3 * top**2) / a1)
        assert gain_rise_db == pytest.approx(1.0, abs=1e-9)
        if accepted:
            assert eq.fit_stage(x, y, "stage")[2] == pytest.approx(-reach_db, abs=1e-6)
        else:
            with pytest.raises(ModelError, match="1 dB point"):
                eq.fit_stage(x, y, "stage")


def test_compression_factor_follows_the_cubic_then_saturates():
    assert eq.compression_factor(-1.0, 0.05) == pytest.approx(1 - 0.75 * 0.05**2, rel=1e-9)
    factors = [eq.compression_factor(-1.0, amplitude) for amplitude in (0.3, 0.6, 1.0, 3.0, 10.0)]
    assert all(later < earlier for earlier, later in zip(factors, factors[1:]))
    assert all(factor > 0 for factor in factors)


# parameters

def test_a_missing_parameter_is_named():
    values = dict(ideal_macro())
    del values["gm1"]
    with pytest.raises(ParameterError, match="gm1"):
        eq.evaluate(Parameters(values, "case"), F0)


@pytest.mark.parametrize("value", [float("nan"), float("inf"), "1e-3", None, True])
def test_a_bad_parameter_is_refused(value):
    with pytest.raises(ParameterError, match="gm1"):
        Parameters({"gm1": value})


def test_saved_parameters_must_exist(tmp_path):
    with pytest.raises(ParameterError, match="not found"):
        Parameters.load(tmp_path / "params.json")


def test_saved_parameters_round_trip(tmp_path):
    p = ideal_macro()
    p.save(tmp_path / "params.json", corner="tt")
    loaded, context = Parameters.load(tmp_path / "params.json")
    assert dict(loaded) == dict(p)
    assert context["corner"] == "tt"


def test_a_zero_resistor_is_refused():
    with pytest.raises(ModelError, match="R_X"):
        eq.evaluate(ideal_macro().updated(R_X=0.0), F0)


# band banks

F1_L1 = 1.57542e9
W1 = eq.omega(F1_L1)


def series(*capacitances):
    return 1 / sum(1 / value for value in capacitances)


def test_star_to_delta_by_hand():
    delta = eq.star_to_delta(2.0, 3.0, 5.0)
    assert (delta.across, delta.first, delta.second) == pytest.approx((0.6, 1.0, 1.5))
    assert eq.star_to_delta(0.0, 0.0, 0.0).across == 0


@pytest.mark.parametrize("junction", [0.0, 20e-15])
def test_an_open_input_switch_leaves_c1_and_the_series_residue(junction):
    # gate floating: Cgd and Cgs in series join bi and LS, and bi's junction goes to ground
    C_BI, overlap = 0.7e-12, 30e-15
    p = ideal_macro()
    opened = p.updated(C_BI=C_BI, gdsBI=1e-12, CgsoBI=overlap, CgdoBI=overlap, CjdBI=junction)
    C_off = overlap / 2
    residue = C_BI * C_off / (C_BI + C_off + junction)
    Ct = eq.input_network(p, W0, 20.0).Ct
    assert eq.input_network(opened, W0, 20.0).Ct == pytest.approx(Ct + residue, rel=1e-6)


def test_a_closed_input_switch_adds_c_bi():
    p = ideal_macro()
    closed = p.updated(C_BI=0.7e-12, gdsBI=1e9, CgsoBI=30e-15, CgdoBI=30e-15)
    assert eq.input_network(closed, W0, 20.0).Ct == pytest.approx(
        eq.input_network(p, W0, 20.0).Ct + 0.7e-12, rel=1e-6)


def all_in_the_bank(Ron, Rin=50.0):
    """The ideal macro with the whole of Ct in a closed input bank of resistance Ron."""
    Ct = 0.05 * 1.4e-9 / Rin
    return ideal_macro(Rin=Rin, C1=Ct).updated(C1=0.0, C_BI=Ct, gdsBI=1 / Ron), Ct


def test_the_closed_switch_adds_its_ron_to_rin():
    # 1/Y_t = Ron + 1/(jw Ct), so Z_core = Ron + 1/(jw Ct) + jw Ls (1 + gm1 Ron) + gm1 Ls/Ct
    Ron = 5.0
    p, _ = all_in_the_bank(Ron)
    one = eq.input_network(p, W0, 20.0)
    assert one.Rin == pytest.approx(50.0 + Ron, rel=1e-9)
    assert one.Zin.imag == pytest.approx(W0 * 1.4e-9 * 0.05 * Ron, rel=1e-9)


def test_the_switch_channel_noise_by_hand():
    # Ron's voltage in the gate branch drives v_gs through Y_t Z_b, Z_b = Rs + j/(w Ct) when tuned,
    # so F1 - 1 = (T/T0) (Ron/Rs) (Rs^2 + X^2)/(Ron^2 + X^2) with X = 1/(w Ct)
    Ron = 5.0
    p, Ct = all_in_the_bank(Ron)
    terms, source = eq.stage_one_noise(p.updated(R_X=1e12), W0)
    X = 1 / (W0 * Ct)
    by_hand = 300.0 / eq.T0 * Ron / 50.0 * (50.0**2 + X**2) / (Ron**2 + X**2)
    assert terms["MBI"] / source == pytest.approx(by_hand, rel=1e-6)
    assert sum(terms.values()) / source == pytest.approx(by_hand, rel=1e-6)


def banked_macro():
    """An input bank that is matched at L2 when closed and tuned to L1 when open, with a lossless switch."""
    p = ideal_macro(C1=1.0e-12)
    Cgs1 = p["Cgso1"]
    Ct_l2 = Cgs1 + p["C1"]
    Ct_l1 = 1 / (1 / (1 / (W1**2 * (p["Lg"] + p["Ls"]))) - 1 / p["C_B"])
    return p.updated(C1=Ct_l1 - Cgs1, C_BI=Ct_l2 - Ct_l1)


def test_input_bank_in_the_wrong_state_misses_the_match():
    closed, opened = banked_macro().updated(gdsBI=1e3), banked_macro().updated(gdsBI=0.0)
    assert eq.evaluate(closed, F0).s11_db < -40
    assert eq.evaluate(opened, F1_L1).s11_db < -10
    # the planted fault's two states: open at L2, closed at L1
    assert eq.evaluate(opened, F0).s11_db > -8
    assert eq.evaluate(closed, F1_L1).s11_db > -8


def test_the_bank_follows_its_switch_not_the_band():
    opened = banked_macro().updated(gdsBI=0.0)
    for band in (0, 1):
        assert eq.evaluate(opened.updated(band=band), F0).s11_db == pytest.approx(
            eq.evaluate(opened, F0).s11_db, abs=1e-12)


def test_a_closed_tail_switch_adds_c_bt_across_the_tail():
    p = ideal_macro()
    closed = p.updated(C_BT=0.3e-12, gdsBT=1e9, CgsoBT=20e-15, CgdoBT=20e-15)
    assert eq.tail(closed, W0) - eq.tail(p, W0) == pytest.approx(1j * W0 * 0.3e-12, rel=1e-6)


def test_an_open_tail_switch_puts_its_bt_junction_on_s():
    # with no channel and no gate path, bt's junction reaches S through C_BT alone
    C_BT, junction = 0.3e-12, 20e-15
    p = ideal_macro()
    opened = p.updated(C_BT=C_BT, gdsBT=0.0, CjsBT=junction)
    added = eq.source_admittance(opened, W0) - eq.source_admittance(p, W0)
    assert added == pytest.approx(1j * W0 * C_BT * junction / (C_BT + junction), rel=1e-6)
    assert abs(eq.tail(opened, W0) - eq.tail(p, W0)) < 1e-12


# netlists

def test_the_schematic_itself_runs_without_wire_capacitance(case_path):
    from model import bench
    path = case_path / "cells.spice"
    path.write_text(netlist.CORE.read_text())
    values, kind = bench.wires(path)
    assert kind == "schematic"
    assert set(values) == set(netlist.wire_names(eq.WIRE_NETS + eq.BANK_NETS, eq.WIRE_COUPLINGS))
    assert not any(values.values())


def test_an_edited_core_without_capacitors_still_needs_its_extraction(case_path):
    from model import bench
    path = case_path / "cells.spice"
    path.write_text(netlist.CORE.read_text().replace("w=5.73 l=1.6", "w=5.73 l=3.2"))
    with pytest.raises(SimulationError, match="extraction"):
        bench.wires(path)


def test_device_biases_add_the_diffusion_drops():
    from model import extract
    values = {"op1_vgs": 0.70, "op1_vds": 0.25, "op1_vbs": -0.01, "op1_id": 2e-3}
    biases = extract.device_biases(values, {"Rsource1": 0.5, "Rdrain1": 1.0}, ["1"])["1"]
    assert biases["vgs"] == pytest.approx(0.701)
    assert biases["vds"] == pytest.approx(0.253)
    assert biases["vbs"] == pytest.approx(-0.009)


def test_the_drain_noise_deck_holds_each_device_at_its_bias():
    from model import decks
    amplifiers = [suffix for suffix, *_ in decks.DEVICES if suffix not in decks.SWITCHES]
    biases = {suffix: {"vgs": 0.7, "vds": 0.3, "vbs": -0.1} for suffix in amplifiers}
    text = decks.device_noise_deck("header.spice", biases, 1.227e9)
    for suffix in amplifiers:
        name = suffix.lower()
        assert f"Vd_{name} nd_{name} 0 dc 0.3" in text
        assert f"H_{name} hn_{name} 0 Vd_{name} 1" in text
        assert f"noise v(hn_{name}) vg_{name} lin 1 1.227e+09 1.227e+09" in text
    assert "Xn_1d nd_1d ng_1d 0 nb_1d sky130_fd_pr__nfet_01v8 W=72 L=0.15 nf=12" in text


# band

@pytest.mark.parametrize("text, band", [(None, 0), ("", 0), ("0", 0), ("0.0", 0), ("1", 1), ("1.0", 1)])
def test_band_state_reads_zero_or_one(text, band):
    assert netlist.band_state(text) == band


@pytest.mark.parametrize("text", ["2", "0.5", "high", "-1"])
def test_band_state_refuses_anything_else(text):
    with pytest.raises(SimulationError, match="SIGNOFF_BAND"):
        netlist.band_state(text)


def test_band_frequencies_come_from_the_band_include():
    lower, upper = netlist.band_frequencies(0), netlist.band_frequencies(1)
    assert (lower["f0"], lower["band_low"], lower["band_high"]) == (1.227e9, 1.217e9, 1.237e9)
    assert (upper["f0"], upper["band_low"], upper["band_high"]) == (1.57542e9, 1.5652e9, 1.5856e9)


def test_band_include_without_f0_fails(case_path):
    path = case_path / "band.sp"
    path.write_text(".param band_low={band > 0.5 ? 1.5652e9 : 1.217e9}\n")
    with pytest.raises(SimulationError, match="f0"):
        netlist.band_frequencies(0, path)


# extraction

def test_wire_capacitances_keep_couplings_and_lump_the_rest(case_path):
    path = case_path / "cells.spice"
    path.write_text(
        ".subckt lna_core X S g1 d1 VSS\n"
        "Cw0 X S 10f\n"
        "Cw1 X VSS 2e-15\n"
        "Cw2 S g1 3f\n"
        "Cw3 d1 X 4f\n"
        "Cw4 g1 vb9 1f\n"
        ".ends lna_core\n"
    )
    values = netlist.wire_capacitances(path, ("g1", "d1", "X", "S"), (("X", "S"),))
    assert values["Cw:X:S"] == pytest.approx(10e-15)
    assert values["Cw:X"] == pytest.approx(6e-15)
    assert values["Cw:S"] == pytest.approx(3e-15)
    assert values["Cw:g1"] == pytest.approx(4e-15)
    assert values["Cw:d1"] == pytest.approx(4e-15)


def test_wire_capacitances_need_the_extraction(case_path):
    path = case_path / "cells.spice"
    path.write_text(".subckt lna_core X S VSS\nXR X S VSS sky130_fd_pr__res_high_po w=1 l=1\n.ends lna_core\n")
    with pytest.raises(SimulationError, match="extraction"):
        netlist.wire_capacitances(path, ("X", "S"), ())


def test_passives_of_the_core_are_read():
    found = {item.symbol: item for item in netlist.core_passives()}
    for symbol in ("C_B", "C1", "R_X", "C_X", "C_L1", "C4", "RL_P", "RL_N", "C_OP", "C_ON",
                   "R_B1", "R_G4", "C_V2", "R_V2"):
        assert symbol in found
    assert found["RL_N"].kind == "res" and found["C_L1"].kind == "cap"


def test_inductors_follow_their_q():
    values = netlist.inductors()
    assert values["R_L1"] == pytest.approx(2 * math.pi * 1.227e9 * values["L1"] / 4, rel=1e-6)
    assert values["Rs"] == 50.0


def test_the_switches_are_probed_as_their_own_kit_devices():
    from model import decks
    probes = decks.device_probes()
    assert probes["BI"] == "m.xdut.xcore.xmbi.msky130_fd_pr__nfet_01v8"
    assert probes["BT"] == "m.xdut.xcore.xmbt.msky130_fd_pr__nfet_01v8_lvt"
    assert set(decks.SWITCHES) <= set(probes)


def test_the_gain_deck_prints_both_switch_gates():
    from model import decks
    text = "\n".join(decks.bank_gate_lines())
    assert "let bank_gate_gbi = v(xdut.xcore.gbi)/v(vdd)" in text
    assert "let bank_gate_gbt = v(xdut.xcore.gbt)/v(vdd)" in text
    assert "print bank_gate_gbi bank_gate_gbt" in text


def operating_point(suffix, gm, gds):
    from model import decks
    values = {decks.vector_name(suffix, quantity): 0.0 for quantity in decks.DEVICE_QUANTITIES}
    values.update({decks.vector_name(suffix, "gm"): gm, decks.vector_name(suffix, "gds"): gds,
                   decks.vector_name(suffix, "cgg"): 30e-15})
    return values


def test_an_open_switch_is_kept_and_an_idle_amplifier_is_refused():
    from model import extract
    switch = extract.device_parameters(operating_point("BI", 0.0, 1e-10), {"BI": 0.0}, ["BI"])
    assert switch["gdsBI"] == pytest.approx(1e-10)
    with pytest.raises(SimulationError, match="off"):
        extract.device_parameters(operating_point("1", 0.0, 1e-3), {"1": 0.0}, ["1"])


def test_the_bank_passives_are_named():
    found = {item.symbol: item for item in netlist.core_passives()}
    for symbol, kind in (("C_BI", "cap"), ("C_BT", "cap"), ("R_BIG", "res"), ("R_BIH", "res"),
                         ("R_BTG", "res"), ("R_BTH", "res")):
        assert found[symbol].kind == kind


def test_bank_nets_are_read_where_the_extraction_names_them(case_path):
    path = case_path / "cells.spice"
    path.write_text(".subckt lna_core X S bt VSS\nCw0 X S 10f\nCw1 bt VSS 3f\nCw2 X bt 2f\n.ends lna_core\n")
    values = netlist.wire_capacitances(path, ("X", "S", "bi", "bt"), (("X", "bt"),), optional=("bi", "bt"))
    assert values["Cw:bt"] == pytest.approx(3e-15)
    assert values["Cw:X:bt"] == pytest.approx(2e-15)
    assert values["Cw:bi"] == 0.0
