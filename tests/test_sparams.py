"""Stability, match and port-loaded gain on two-ports with known answers."""


import numpy as np
import pytest
import skrf

from overt_balun.errors import TouchstoneError
from overt_balun.sparams import (check_two_port, from_excitations, mu, mu_min, read_touchstone, s11_db,
                                 s11_worst_db, voltage_gain, voltage_gain_db)


def network(frequency, s):
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=s, z0=50)


def unilateral(frequency, s11, s21, s22):
    s = np.zeros((len(frequency), 2, 2), dtype=complex)
    s[:, 0, 0], s[:, 1, 0], s[:, 1, 1] = s11, s21, s22
    return network(frequency, s)


def transconductor(frequency, input_ohm=50.0, gm=0.02, output_ohm=300.0):
    """Input resistor, then gm into an output resistor, built from its Z matrix."""
    z = np.zeros((len(frequency), 2, 2), dtype=complex)
    z[:, 0, 0] = input_ohm
    z[:, 1, 0] = -gm * input_ohm * output_ohm
    z[:, 1, 1] = output_ohm
    return network(frequency, skrf.network.z2s(z, 50))


FREQUENCY = np.linspace(0.1e9, 6e9, 5)


def test_mu_of_matched_attenuator():
    s = np.zeros((5, 2, 2), dtype=complex)
    s[:, 0, 1] = s[:, 1, 0] = 10 ** (-3 / 20)
    assert np.allclose(mu(network(FREQUENCY, s)), 1 / 10 ** (-6 / 20), rtol=1e-9)


def test_mu_of_unilateral_is_one_over_s22():
    values = mu(unilateral(FREQUENCY, 0.3, 4.0, [0.5, 0.25, 0.8, 1.25, 0.4]))
    assert np.allclose(values, [2.0, 4.0, 1.25, 0.8, 2.5], rtol=1e-9)


def test_mu_against_stability_factor():
    # mu > 1 exactly when K > 1 and |delta| < 1.
    rng = np.random.default_rng(11)
    s = rng.normal(size=(400, 2, 2)) + 1j * rng.normal(size=(400, 2, 2))
    s *= 0.4
    s[:, 1, 0] *= 3
    sample = network(np.linspace(1e9, 2e9, 400), s)
    delta = np.abs(np.linalg.det(s))
    stable = (sample.stability > 1) & (delta < 1)
    assert np.array_equal(mu(sample) > 1, stable)
    assert 50 < stable.sum() < 350


@pytest.mark.parametrize("order", [1, -1])
def test_mu_min_finds_the_least_in_either_order(order):
    s22 = np.array([0.5, 0.25, 0.8, 0.4, 0.3])[::order]
    least, where = mu_min(unilateral(FREQUENCY, 0.3, 4.0, s22), 0.1e9, 6e9)
    assert least == pytest.approx(1.25, rel=1e-9)
    assert where == FREQUENCY[2]


def test_mu_min_interpolates_band_edges():
    sample = unilateral(FREQUENCY, 0.3, 4.0, [0.5, 0.5, 0.5, 0.5, 1 / 1.5])
    least, where = mu_min(sample, 0.1e9, 4.525e9 + 0.5 * 1.475e9)
    assert least == pytest.approx(1.75, rel=1e-9)
    assert where == pytest.approx(5.2625e9)


def test_mu_min_band_not_covered():
    sample = unilateral(np.linspace(0.5e9, 6e9, 5), 0.3, 4.0, 0.5)
    with pytest.raises(TouchstoneError, match="not covered"):
        mu_min(sample, 0.1e9, 6e9)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_s11_in_band_either_order(order):
    frequency = np.linspace(1.2e9, 1.25e9, 6)
    s11 = np.array([0.9, 0.1, 0.3, 0.2, 0.1, 0.95])[::order]
    sample = unilateral(frequency, s11, 4.0, 0.1)
    worst, where = s11_worst_db(sample, 1.217e9, 1.237e9)
    assert worst == pytest.approx(20 * np.log10(0.3), abs=1e-6)
    assert where == pytest.approx(1.22e9 if order == 1 else 1.23e9)
    assert s11_db(sample)[0] == pytest.approx(20 * np.log10(s11[0]))


def test_open_and_loaded_gain_are_told_apart():
    sample = transconductor(np.array([1.227e9]))
    open_gain = voltage_gain(sample)[0]
    loaded_gain = voltage_gain(sample, load_ohm=50.0)[0]

    # Open: 2 gm Rout Rin / (Rin + Rs) = 6, inverted. Loaded: Rout || 50 instead.
    assert open_gain == pytest.approx(-6.0, rel=1e-9)
    assert loaded_gain == pytest.approx(-6.0 * 50 / 350, rel=1e-9)
    assert sample.s[0, 1, 0] == pytest.approx(loaded_gain, rel=1e-9)
    assert voltage_gain_db(sample)[0] - 20 * np.log10(abs(sample.s[0, 1, 0])) \
        == pytest.approx(20 * np.log10(7), abs=1e-6)


def test_gain_into_any_load():
    sample = transconductor(np.array([1.227e9]), output_ohm=200.0)
    assert voltage_gain(sample, load_ohm=200.0)[0] == pytest.approx(-2.0, rel=1e-9)
    assert voltage_gain(sample, source_ohm=150.0)[0] == pytest.approx(-2.0, rel=1e-9)


def test_touchstone_round_trip(case_path):
    sample = unilateral(FREQUENCY, 0.3, 4.0, [0.5, 0.25, 0.8, 1.25, 0.4])
    sample.write_touchstone(str(case_path / "case"))
    loaded = read_touchstone(case_path / "case.s2p")
    assert np.allclose(loaded.s, sample.s, rtol=1e-6, atol=1e-9)


def test_touchstone_missing(case_path):
    with pytest.raises(TouchstoneError, match="not found"):
        read_touchstone(case_path / "sp.s2p")


def test_touchstone_empty(case_path):
    (case_path / "sp.s2p").write_text("")
    with pytest.raises(TouchstoneError, match="empty"):
        read_touchstone(case_path / "sp.s2p")


def test_touchstone_garbled(case_path):
    (case_path / "sp.s2p").write_text("# Hz S RI R 50\n1e9 0.1 0.2 abc 0.4 0.5 0.6 0.7 0.8\n")
    with pytest.raises(TouchstoneError):
        read_touchstone(case_path / "sp.s2p")


def test_touchstone_truncated_row(case_path):
    (case_path / "sp.s2p").write_text(
        "# Hz S RI R 50\n1e9 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8\n2e9 0.1 0.2 0.3\n")
    with pytest.raises(TouchstoneError):
        read_touchstone(case_path / "sp.s2p")


def test_one_port_is_refused(case_path):
    (case_path / "sp.s1p").write_text("# Hz S RI R 50\n1e9 0.1 0.2\n2e9 0.1 0.3\n")
    with pytest.raises(TouchstoneError, match="1 ports"):
        read_touchstone(case_path / "sp.s1p")


def test_non_finite_s_parameters():
    s = np.zeros((5, 2, 2), dtype=complex)
    s[2, 1, 0] = np.nan
    with pytest.raises(TouchstoneError, match="non-finite"):
        check_two_port(network(FREQUENCY, s))


SP_DECK = """two-port with a floating differential output port
V1 in 0 dc 0 ac 1 portnum 1 z0 50
Rin in 0 50
Rseries in mid 30
Cshunt mid 0 1p
Gp outp 0 mid 0 10m
Gn outn 0 mid 0 -10m
Rp outp 0 150
Rn outn 0 150
V2 outp outn dc 0 ac 0 portnum 2 z0 50
.control
set num_threads=1
sp lin 60 0.1g 6g
let Rbase = 50
wrs2p sp.s2p
unlet Rbase
.endc
.end
"""


def test_ngspice_wrs2p(case_path, ngspice):
    ngspice("sp.cir", SP_DECK, timeout=60)
    sample = read_touchstone(case_path / "sp.s2p")
    f = sample.f
    assert f[0] == pytest.approx(0.1e9) and f[-1] == pytest.approx(6e9)
    assert np.allclose(sample.z0, 50)

    # Input: 50 ohm in parallel with 30 ohm and 1 pF in series
    branch = 30 + 1 / (2j * np.pi * f * 1e-12)
    z_in = 50 * branch / (50 + branch)
    assert np.allclose(sample.s[:, 0, 0], (z_in - 50) / (z_in + 50), atol=1e-5)

    # Output: 300 ohm across the port, driven by 2 x 10 mS from the capacitor node
    divider = (1 / (2j * np.pi * f * 1e-12)) / branch
    open_gain = -0.01 * 300 * divider * 2 * z_in / (z_in + 50)
    assert np.allclose(sample.s[:, 1, 1], (300 - 50) / 350, atol=1e-5)
    assert np.allclose(voltage_gain(sample), open_gain, rtol=1e-4)
    assert np.allclose(sample.s[:, 1, 0], open_gain * 50 / 350, rtol=1e-4)
    assert np.allclose(mu(sample), 1 / abs((300 - 50) / 350), rtol=1e-4)


def test_two_port_from_excitations_and_its_open_gain():
    """The Z method gives back the two-port, and its unloaded gain, not the port-loaded one."""
    from test_post import excitations, lossy_two_port
    frequency = np.linspace(0.1e9, 6e9, 7)
    z = lossy_two_port(frequency, np.full(7, 300.0))
    forward, reverse = excitations(z)
    found = from_excitations(frequency, forward, reverse)
    assert np.allclose(found.z, z, rtol=1e-9)
    open_gain = voltage_gain(found, 50.0)
    assert np.allclose(open_gain, 2 * forward["v2"] / forward["emf"], rtol=1e-9)
    # a 100 ohm port across the output reads at least a factor of 2 lower
    assert np.all(np.abs(voltage_gain(found, 50.0, 100.0)) < 0.5 * np.abs(open_gain))
