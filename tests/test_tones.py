"""Fundamental phasors and balance figures on tones of known gain and phase."""


import numpy as np
import pytest

from overt_balun.errors import ToneError
from overt_balun.raw import read_raw
from overt_balun.tones import balance, last_periods, phasor, wrap_degrees

FREQUENCY = 1.227e9
PERIOD = 1 / FREQUENCY


def uneven_time(stop, seed=3):
    """Time points with steps from 1/400 to 1/25 of a period, as ngspice gives."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(PERIOD / 400, PERIOD / 25, int(3 * stop / PERIOD * 25))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


def tone(time, amplitude, degrees, offset=0.0, harmonic=0.0):
    angle = 2 * np.pi * FREQUENCY * time + np.radians(degrees)
    return offset + amplitude * np.cos(angle) + harmonic * np.cos(2 * angle + 0.3)


def outputs(time, gain_db=20.0, imbalance_db=0.6, phase_error_deg=5.0, output_deg=-70.0):
    """Vp and Vn whose difference has the given gain and phase against a 10 mV reference."""
    reference = 0.01
    ratio = 10 ** (imbalance_db / 20) * np.exp(1j * np.radians(180 + phase_error_deg))
    difference = reference * 10 ** (gain_db / 20) * np.exp(1j * np.radians(output_deg))
    negative = difference / (ratio - 1)
    positive = ratio * negative
    waves = [tone(time, abs(value), np.degrees(np.angle(value)), offset=0.9, harmonic=0.02)
             for value in (positive, negative)]
    return waves[0], waves[1], tone(time, reference, 0.0)


def measure(time, positive, negative, reference):
    start, stop = last_periods(time, FREQUENCY)
    return balance(*(phasor(time, wave, FREQUENCY, start, stop)
                     for wave in (positive, negative, reference)))


def test_phasor_uneven_steps():
    time = uneven_time(20e-9)
    wave = tone(time, 0.25, 37.0, offset=0.6, harmonic=0.05)
    start, stop = last_periods(time, FREQUENCY)
    value = phasor(time, wave, FREQUENCY, start, stop)
    assert abs(value) == pytest.approx(0.25, rel=4e-3)
    assert np.degrees(np.angle(value)) == pytest.approx(37.0, abs=0.1)


def test_phasor_sine_is_minus_ninety():
    time = np.linspace(0, 10 * PERIOD, 4001)
    wave = 0.1 * np.sin(2 * np.pi * FREQUENCY * time)
    value = phasor(time, wave, FREQUENCY, 0, 10 * PERIOD)
    assert abs(value) == pytest.approx(0.1, rel=1e-4)
    assert np.degrees(np.angle(value)) == pytest.approx(-90.0, abs=0.01)


def test_linear_segments_are_integrated_exactly():
    # A triangle wave is linear between its corners, so four samples a period suffice.
    time = np.arange(0, 8 * 4 + 1) * PERIOD / 4
    wave = np.tile([0.0, 1.0, 0.0, -1.0], 9)[: time.size]
    value = phasor(time, wave, FREQUENCY, 0, 8 * PERIOD)
    assert abs(value) == pytest.approx(8 / np.pi**2, rel=1e-12)


def test_window_holds_whole_periods():
    time = uneven_time(25e-9)
    start, stop = last_periods(time, FREQUENCY)
    periods = (stop - start) * FREQUENCY
    assert periods == pytest.approx(round(periods), abs=1e-9)
    assert stop == time[-1]
    assert start >= time[-1] / 2
    assert round(periods) == int(time[-1] / 2 * FREQUENCY)


def test_known_balance():
    time = uneven_time(20e-9)
    result = measure(time, *outputs(time))
    assert result.gain_db == pytest.approx(20.0, abs=0.05)
    assert result.imbalance_db == pytest.approx(0.6, abs=0.02)
    assert result.phase_error_deg == pytest.approx(5.0, abs=0.1)
    assert result.phase_deg == pytest.approx(-70.0, abs=0.1)


@pytest.mark.parametrize("imbalance_db", [0.8, -0.8])
@pytest.mark.parametrize("phase_error_deg", [6.0, -6.0])
def test_worst_side_either_order(imbalance_db, phase_error_deg):
    time = uneven_time(20e-9)
    result = measure(time, *outputs(time, imbalance_db=imbalance_db,
                                    phase_error_deg=phase_error_deg))
    assert result.imbalance_db == pytest.approx(0.8, abs=0.02)
    assert result.phase_error_deg == pytest.approx(6.0, abs=0.1)


def test_swapped_outputs_flip_the_phase():
    time = uneven_time(20e-9)
    positive, negative, reference = outputs(time, output_deg=-70.0)
    straight = measure(time, positive, negative, reference)
    swapped = measure(time, negative, positive, reference)

    assert swapped.gain_db == pytest.approx(straight.gain_db, abs=1e-9)
    assert swapped.imbalance_db == pytest.approx(straight.imbalance_db, abs=1e-9)
    assert swapped.phase_error_deg == pytest.approx(straight.phase_error_deg, abs=1e-9)
    assert abs(wrap_degrees(swapped.phase_deg - straight.phase_deg)) == pytest.approx(180.0, abs=1e-6)

    # Against the expected signed phase, the swap is an error of 180 degrees.
    assert abs(wrap_degrees(swapped.phase_deg - (-70.0))) > 170


def test_gain_factor_of_two_is_seen():
    time = uneven_time(20e-9)
    positive, negative, reference = outputs(time, gain_db=20.0)
    result = measure(time, positive, negative, 2 * reference)
    assert result.gain_db == pytest.approx(20.0 - 6.02, abs=0.05)


def test_in_phase_outputs_are_180_off():
    time = uneven_time(20e-9)
    reference = tone(time, 0.01, 0.0)
    result = measure(time, tone(time, 0.2, 10.0), tone(time, 0.1, 10.0), reference)
    assert result.phase_error_deg == pytest.approx(180.0, abs=0.1)
    assert result.imbalance_db == pytest.approx(6.02, abs=0.02)


def test_window_outside_record():
    time = uneven_time(10e-9)
    wave = tone(time, 1.0, 0.0)
    with pytest.raises(ToneError, match="outside"):
        phasor(time, wave, FREQUENCY, 5e-9, 12e-9)


def test_record_shorter_than_a_period():
    time = np.linspace(0, 0.8 * PERIOD, 50)
    with pytest.raises(ToneError, match="no whole period"):
        last_periods(time, FREQUENCY)
    with pytest.raises(ToneError, match="shorter"):
        last_periods(time, FREQUENCY, periods=2)


def test_zero_differential():
    with pytest.raises(ToneError):
        balance(0.1 + 0.1j, 0.1 + 0.1j, 0.01)


def test_non_finite_waveform():
    time = np.linspace(0, 4 * PERIOD, 200)
    wave = tone(time, 1.0, 0.0)
    wave[50] = np.inf
    with pytest.raises(ToneError, match="non-finite"):
        phasor(time, wave, FREQUENCY, 0, 4 * PERIOD)


LOW_PASS_DECK = """rc low pass at 1.227 GHz
V1 in 0 sin(0 0.1 1.227g)
R1 in out 1k
C1 out 0 0.1p
.control
set num_threads=1
tran 10p 10n
write rc.raw v(in) v(out)
.endc
.end
"""


def test_ngspice_low_pass(case_path, ngspice):
    ngspice("rc.cir", LOW_PASS_DECK, timeout=60)
    data = read_raw(case_path / "rc.raw")
    start, stop = last_periods(data.axis, FREQUENCY)
    source = phasor(data.axis, data.vector("in"), FREQUENCY, start, stop)
    output = phasor(data.axis, data.vector("out"), FREQUENCY, start, stop)
    expected = 1 / (1 + 2j * np.pi * FREQUENCY * 1e3 * 0.1e-12)
    assert abs(source) == pytest.approx(0.1, rel=2e-3)
    assert abs(output / source) == pytest.approx(abs(expected), rel=2e-3)
    assert np.degrees(np.angle(output / source)) == pytest.approx(
        np.degrees(np.angle(expected)), abs=0.3)
