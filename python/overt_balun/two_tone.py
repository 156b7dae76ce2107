"""Input third-order intercept from a two-tone transient."""

import numpy as np

from .errors import MeasurementError
from .post import run
from .raw import read_raw
from .tones import last_periods, phasor

SOURCE_OHM = 50.0
LEVEL_TOLERANCE_DB = 0.1
WHOLE_PERIODS_TOLERANCE = 1e-6
IM3_FLOOR = 1e-9


def available_dbm(emf_peak):
    return 10 * np.log10(emf_peak**2 / (8 * SOURCE_OHM) * 1e3)


def read_tones(folder):
    """The two tones in rising order and the level of each, from two_tone.txt."""
    path = folder / "two_tone.txt"
    if not path.is_file():
        raise MeasurementError(f"{path}: not found")
    try:
        first, second, level = (float(word) for word in path.read_text().split())
    except ValueError as error:
        raise MeasurementError(f"{path}: holds no two tones and a level ({error})") from error
    low, high = sorted((first, second))
    if not (1e8 < low < high < 1e10):
        raise MeasurementError(f"{path}: tones {first} and {second} Hz are not two L-band tones")
    return low, high, level


def whole_periods(frequency, span):
    cycles = frequency * span
    return abs(cycles - round(cycles)) < WHOLE_PERIODS_TOLERANCE * max(cycles, 1.0)


def measure(folder):
    """IIP3 of each side, P_tone - IM3 (dBc)/2, over the last whole beat of the record.

    The deck writes both tones (Hz) and each tone's available power (dBm) to
    two_tone.txt, and v(emf), v(rf_outp) and v(rf_outn) to two_tone.raw. Each
    side takes the IM3 product beside its own tone (2 f_low - f_high below f_low,
    2 f_high - f_low above f_high) against that tone's output. Both sides are
    printed, and iip3_dbm is the lower of them, because a circuit with memory
    need not give equal sides.
    """
    low, high, level = read_tones(folder)
    data = read_raw(folder / "two_tone.raw")
    if data.axis_name.lower() != "time":
        raise MeasurementError(f"{data.path}: holds a {data.plot_name!r} plot, not a transient")
    start, stop = last_periods(data.axis, high - low, fraction=1.0)
    im3_low, im3_high = 2 * low - high, 2 * high - low
    for frequency in (low, high, im3_low, im3_high):
        if not whole_periods(frequency, stop - start):
            raise MeasurementError(f"{data.path}: a {(stop - start) * 1e9:.1f} ns window holds no whole "
                                   f"periods of {frequency / 1e6:.4f} MHz")

    emf = data.vector("v(emf)").real
    output = data.vector("v(rf_outp)").real - data.vector("v(rf_outn)").real
    figures = {}
    sides = []
    for name, tone, product in (("low", low, im3_low), ("high", high, im3_high)):
        source = abs(phasor(data.axis, emf, tone, start, stop))
        fundamental = abs(phasor(data.axis, output, tone, start, stop))
        intermodulation = abs(phasor(data.axis, output, product, start, stop))
        if source == 0 or fundamental == 0:
            raise MeasurementError(f"{data.path}: no tone at {tone / 1e6:.4f} MHz")
        measured = available_dbm(source)
        if abs(measured - level) > LEVEL_TOLERANCE_DB:
            raise MeasurementError(f"{data.path}: the tone at {tone / 1e6:.4f} MHz gives {measured:.2f} dBm, "
                                   f"two_tone.txt says {level:.2f} dBm")
        if intermodulation < IM3_FLOOR * fundamental:
            raise MeasurementError(f"{data.path}: no IM3 product at {product / 1e6:.4f} MHz")
        im3_dbc = 20 * np.log10(intermodulation / fundamental)
        sides.append(measured - im3_dbc / 2)
        figures[f"iip3_{name}_dbm"] = sides[-1]
        figures[f"im3_{name}_dbc"] = im3_dbc
        figures[f"gain_{name}_db"] = 20 * np.log10(fundamental / (source / 2))
    figures["iip3_dbm"] = float(min(sides))
    figures["iip3_side_spread_db"] = float(abs(sides[0] - sides[1]))
    figures["tone_dbm"] = level
    figures["f_low_mhz"] = low / 1e6
    figures["f_high_mhz"] = high / 1e6
    return figures


if __name__ == "__main__":
    run("two_tone", measure)
