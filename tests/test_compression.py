"""1 dB compression point on sweeps with a known answer."""

import numpy as np
import pytest

from overt_balun.compression import compression_point
from overt_balun.errors import CompressionError


def rapp(levels_dbm, gain_db=20.0, saturation=0.5, smoothness=2.0):
    """Output amplitude of a Rapp limiter driven by the available power."""
    drive = np.sqrt(0.4 * 10 ** (np.asarray(levels_dbm) / 10)) / 2
    linear = 10 ** (gain_db / 20) * drive
    return linear / (1 + (linear / saturation) ** (2 * smoothness)) ** (1 / (2 * smoothness))


def rapp_point(gain_db=20.0, saturation=0.5, smoothness=2.0):
    ratio = (10 ** (smoothness / 10) - 1) ** (1 / (2 * smoothness))
    drive = ratio * saturation / 10 ** (gain_db / 20)
    return 10 * np.log10((2 * drive) ** 2 / 0.4)


def test_rapp_limiter():
    levels = np.arange(-45.0, -9.0, 1.0)
    result = compression_point(levels, rapp(levels))
    assert rapp_point() == pytest.approx(-17.19, abs=0.01)
    assert result.input_dbm == pytest.approx(rapp_point(), abs=0.1)
    assert result.small_signal_db == pytest.approx(20 + 10 * np.log10(0.4 / 4), abs=0.01)


@pytest.mark.parametrize("gain_db, saturation", [(20.0, 0.5), (26.0, 0.5), (20.0, 0.25)])
def test_point_moves_with_gain_and_saturation(gain_db, saturation):
    levels = np.arange(-50.0, -5.0, 0.5)
    result = compression_point(levels, rapp(levels, gain_db, saturation))
    assert result.input_dbm == pytest.approx(rapp_point(gain_db, saturation), abs=0.05)


def test_order_of_points_does_not_matter():
    levels = np.arange(-45.0, -9.0, 1.0)
    amplitudes = rapp(levels)
    forward = compression_point(levels, amplitudes)
    backward = compression_point(levels[::-1], amplitudes[::-1])
    shuffle = np.random.default_rng(5).permutation(levels.size)
    shuffled = compression_point(levels[shuffle], amplitudes[shuffle])
    assert backward.input_dbm == forward.input_dbm
    assert shuffled.input_dbm == forward.input_dbm


def test_expansion_before_compression():
    levels = np.arange(-40.0, -19.0, 1.0)
    gain = np.full(levels.size, 10.0)
    gain[levels >= -30] = 10.5
    gain[levels >= -27] = 10.5 - 0.3 * (levels[levels >= -27] + 27)
    amplitudes = 10 ** ((levels + gain) / 20)
    result = compression_point(levels, amplitudes)
    drop = 10.0 - gain
    crossing = np.nonzero(drop >= 1)[0][0]
    low, high = levels[crossing - 1], levels[crossing]
    assert low < result.input_dbm <= high


def test_linear_interpolation_between_levels():
    levels = np.array([-40.0, -35.0, -30.0, -25.0])
    gain = np.array([15.0, 15.0, 14.5, 13.5 - 0.5])
    result = compression_point(levels, 10 ** ((levels + gain) / 20))
    assert result.input_dbm == pytest.approx(-30 + 5 * 0.5 / 1.5, abs=1e-9)


def test_never_compresses():
    levels = np.arange(-45.0, -30.0, 1.0)
    with pytest.raises(CompressionError, match="never by 1"):
        compression_point(levels, rapp(levels))


def test_lowest_levels_already_compressing():
    levels = np.arange(-17.0, -5.0, 1.0)
    with pytest.raises(CompressionError, match="small-signal"):
        compression_point(levels, rapp(levels))


def test_too_few_points():
    with pytest.raises(CompressionError, match="too few"):
        compression_point([-40.0, -30.0], [0.01, 0.02])


def test_duplicate_level():
    with pytest.raises(CompressionError, match="share"):
        compression_point([-40.0, -40.0, -30.0, -20.0], [0.01, 0.01, 0.03, 0.05])


def test_bad_amplitude():
    with pytest.raises(CompressionError, match="zero or negative"):
        compression_point([-40.0, -35.0, -30.0], [0.01, 0.0, 0.03])
    with pytest.raises(CompressionError, match="non-finite"):
        compression_point([-40.0, -35.0, -30.0], [0.01, np.nan, 0.03])
