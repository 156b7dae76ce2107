"""The two-tone reduction on synthetic records of known IIP3."""

import math

import numpy as np
import pytest

from overt_balun import two_tone
from overt_balun.errors import MeasurementError
from overt_balun.raw import write_raw

LOW, HIGH = 1226e6, 1228e6
LEVEL_DBM = -40.0
A1, A3 = 20.0, -600.0


def known_iip3_dbm(a1=A1, a3=A3):
    """Half-EMF amplitude squared at the intercept is 4/3 |a1/a3|, and the EMF is twice it."""
    emf_squared = 4 * 4 / 3 * abs(a1 / a3)
    return 10 * math.log10(emf_squared / (8 * 50.0) * 1e3)


def write_case(folder, tones=(LOW, HIGH), level=LEVEL_DBM, a3=A3, swap_outputs=False, span=500e-9,
               text=None, points=40001):
    time = np.linspace(0.0, span, points)
    peak = math.sqrt(8 * 50.0 * 1e-3 * 10 ** (level / 10))
    emf = peak * (np.cos(2 * np.pi * LOW * time) + np.cos(2 * np.pi * HIGH * time + 0.3))
    half = emf / 2
    output = A1 * half + a3 * half**3
    positive, negative = output / 2, -output / 2
    if swap_outputs:
        positive, negative = negative, positive
    write_raw(folder / "two_tone.raw", "time", time,
              {"v(emf)": emf, "v(rf_outp)": positive, "v(rf_outn)": negative})
    (folder / "two_tone.txt").write_text(text if text is not None else f"{tones[0]} {tones[1]} {level}\n")


def test_known_iip3_of_a_cubic(case_path):
    write_case(case_path)
    figures = two_tone.measure(case_path)
    # the fundamental also carries 9/4 a3 A^3, about 0.01 dB at 30 dB below the intercept
    assert figures["iip3_dbm"] == pytest.approx(known_iip3_dbm(), abs=0.02)
    assert figures["iip3_low_dbm"] == pytest.approx(figures["iip3_high_dbm"], abs=1e-3)
    assert figures["gain_low_db"] == pytest.approx(20 * math.log10(A1), abs=0.02)
    assert figures["im3_low_dbc"] == pytest.approx(2 * (LEVEL_DBM - known_iip3_dbm()), abs=0.05)


def test_a_stronger_cubic_lowers_the_intercept_by_its_ratio(case_path):
    write_case(case_path, a3=4 * A3)
    assert two_tone.measure(case_path)["iip3_dbm"] == pytest.approx(known_iip3_dbm() - 6.02, abs=0.03)


def test_swapped_tones_and_outputs_read_the_same(case_path):
    write_case(case_path)
    straight = two_tone.measure(case_path)
    write_case(case_path, tones=(HIGH, LOW), swap_outputs=True)
    swapped = two_tone.measure(case_path)
    assert swapped["iip3_dbm"] == pytest.approx(straight["iip3_dbm"], abs=1e-9)
    assert swapped["f_low_mhz"] == pytest.approx(1226.0)


def write_sides(folder, gains, im3_dbc, tones=(LOW, HIGH), level=LEVEL_DBM, span=500e-9, points=40001):
    """Two tones of unequal gain, each with its own IM3 product at its own level below it."""
    time = np.linspace(0.0, span, points)
    peak = math.sqrt(8 * 50.0 * 1e-3 * 10 ** (level / 10))
    emf = peak * (np.cos(2 * np.pi * LOW * time) + np.cos(2 * np.pi * HIGH * time + 0.3))
    output = np.zeros_like(time)
    for tone, product, gain, dbc in ((LOW, 2 * LOW - HIGH, gains[0], im3_dbc[0]),
                                     (HIGH, 2 * HIGH - LOW, gains[1], im3_dbc[1])):
        fundamental = gain * peak / 2
        output += fundamental * np.cos(2 * np.pi * tone * time + 0.7)
        output += fundamental * 10 ** (dbc / 20) * np.cos(2 * np.pi * product * time - 1.1)
    write_raw(folder / "two_tone.raw", "time", time,
              {"v(emf)": emf, "v(rf_outp)": output / 2, "v(rf_outn)": -output / 2})
    (folder / "two_tone.txt").write_text(f"{tones[0]} {tones[1]} {level}\n")


@pytest.mark.parametrize("im3_dbc", [(-50.0, -58.0), (-58.0, -50.0)])
@pytest.mark.parametrize("tones", [(LOW, HIGH), (HIGH, LOW)])
def test_each_side_pairs_its_tone_with_its_own_product(case_path, im3_dbc, tones):
    # unequal gains and products, so a tone read against the other side's product or fundamental fails
    gains = (18.0, 22.0)
    write_sides(case_path, gains, im3_dbc, tones=tones)
    figures = two_tone.measure(case_path)
    low, high = (LEVEL_DBM - dbc / 2 for dbc in im3_dbc)
    assert figures["im3_low_dbc"] == pytest.approx(im3_dbc[0], abs=0.01)
    assert figures["im3_high_dbc"] == pytest.approx(im3_dbc[1], abs=0.01)
    assert figures["iip3_low_dbm"] == pytest.approx(low, abs=0.01)
    assert figures["iip3_high_dbm"] == pytest.approx(high, abs=0.01)
    assert figures["gain_low_db"] == pytest.approx(20 * math.log10(gains[0]), abs=0.01)
    assert figures["gain_high_db"] == pytest.approx(20 * math.log10(gains[1]), abs=0.01)
    assert figures["iip3_dbm"] == pytest.approx(min(low, high), abs=0.01)
    assert figures["iip3_side_spread_db"] == pytest.approx(4.0, abs=0.02)


def test_a_window_of_no_whole_beat_fails(case_path):
    write_case(case_path, span=400e-9)
    with pytest.raises(MeasurementError, match="whole period"):
        two_tone.measure(case_path)


def test_a_tone_at_the_wrong_level_fails(case_path):
    write_case(case_path, text=f"{LOW} {HIGH} -30\n")
    with pytest.raises(MeasurementError, match="dBm"):
        two_tone.measure(case_path)


def test_without_a_cubic_there_is_no_intercept(case_path):
    write_case(case_path, a3=0.0)
    with pytest.raises(MeasurementError, match="IM3"):
        two_tone.measure(case_path)


def test_a_missing_raw_file_fails(case_path):
    write_case(case_path)
    (case_path / "two_tone.raw").unlink()
    with pytest.raises(MeasurementError, match="not found"):
        two_tone.measure(case_path)


def test_a_garbled_raw_file_fails(case_path):
    write_case(case_path)
    path = case_path / "two_tone.raw"
    data = path.read_bytes()
    path.write_bytes(data[: len(data) // 2])
    with pytest.raises(MeasurementError):
        two_tone.measure(case_path)


@pytest.mark.parametrize("text", ["", "1226e6 -40\n", "1226e6 1228e6 minus40\n", "5 6 -40\n"])
def test_a_bad_tone_file_fails(case_path, text):
    write_case(case_path, text=text)
    with pytest.raises(MeasurementError):
        two_tone.measure(case_path)


def test_a_missing_tone_file_fails(case_path):
    write_case(case_path)
    (case_path / "two_tone.txt").unlink()
    with pytest.raises(MeasurementError, match="not found"):
        two_tone.measure(case_path)
