"""Input-referred 1 dB compression from a stepped power sweep."""

from dataclasses import dataclass

import numpy as np

from .errors import CompressionError


@dataclass
class Compression:
    input_dbm: float
    small_signal_db: float
    levels_dbm: np.ndarray
    gain_db: np.ndarray


def compression_point(levels_dbm, amplitudes, small_signal_points=2, flatness_db=0.25, drop_db=1.0):
    """Input level at which the gain has fallen by drop_db from its small-signal value.

    levels_dbm are available input powers and amplitudes the fundamental
    output amplitudes in any one unit, so gain_db is relative to that unit.
    The small-signal gain is the mean over the lowest small_signal_points
    levels, which must agree within flatness_db. The point is interpolated
    linearly in gain against level between the two levels that bracket the
    first crossing.
    """
    levels = np.asarray(levels_dbm, dtype=float)
    amplitudes = np.asarray(amplitudes, dtype=float)
    if levels.ndim != 1 or levels.shape != amplitudes.shape:
        raise CompressionError("levels and amplitudes must be one-dimensional and of equal length")
    if levels.size < small_signal_points + 1:
        raise CompressionError(
            f"{levels.size} levels are too few, at least {small_signal_points + 1} are needed"
        )
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(amplitudes))):
        raise CompressionError("sweep holds non-finite values")
    if np.any(amplitudes <= 0):
        raise CompressionError("an output amplitude is zero or negative")

    order = np.argsort(levels)
    levels, amplitudes = levels[order], amplitudes[order]
    if np.any(np.diff(levels) <= 0):
        raise CompressionError("two points share one input level")

    gain = 20 * np.log10(amplitudes) - levels
    lowest = gain[:small_signal_points]
    if np.ptp(lowest) > flatness_db:
        raise CompressionError(
            f"gain at the lowest levels spreads by {np.ptp(lowest):.2f} dB, so the sweep "
            f"does not start in the small-signal region"
        )
    small_signal = float(np.mean(lowest))

    drop = small_signal - gain
    beyond = np.nonzero(drop >= drop_db)[0]
    if beyond.size == 0:
        raise CompressionError(
            f"gain falls at most {drop.max():.2f} dB up to {levels[-1]:.2f} dBm, "
            f"never by {drop_db} dB"
        )
    index = beyond[0]

    # Linear between the bracketing levels
    below, above = drop[index - 1], drop[index]
    weight = (drop_db - below) / (above - below)
    point = levels[index - 1] + weight * (levels[index] - levels[index - 1])
    return Compression(
        input_dbm=float(point), small_signal_db=small_signal, levels_dbm=levels, gain_db=gain
    )
