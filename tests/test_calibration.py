"""The detector's conversion constant, against a reading of known size."""

import importlib.util
import math
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "calibrate_detector.py"
spec = importlib.util.spec_from_file_location("calibrate_detector", SCRIPT)
calibrate = importlib.util.module_from_spec(spec)
spec.loader.exec_module(calibrate)


def test_known_constant_comes_back():
    # 20 dB over half the EMF: the output peak is 5 times the EMF peak
    gain_db, constant = 20.0, 0.5
    low, high = (5 * calibrate.emf_peak(level) for level in (-45.0, -35.0))
    delta = constant * (high**2 - low**2)
    assert calibrate.conversion_constant(gain_db, delta) == pytest.approx(constant, rel=1e-12)


def test_emf_of_minus_35_dbm():
    # 0.316 uW available into 50 ohm is an EMF of 11.2 mV peak
    assert calibrate.emf_peak(-35.0) == pytest.approx(math.sqrt(8 * 50 * 10 ** -6.5), rel=1e-12)


@pytest.mark.parametrize("gain_db, delta", [(26.0, -1e-3), (26.0, 0.0), (float("nan"), 1e-3), (26.0, float("nan"))])
def test_unusable_readings_fail(gain_db, delta):
    with pytest.raises(ValueError):
        calibrate.conversion_constant(gain_db, delta)


def test_figures_read_from_a_log(case_path):
    log = case_path / "run.log"
    log.write_text("gain_sim_db = 2.0e+01\nnoise\ndelta_mv = 1.5\ndelta_mv = 2.5\n")
    assert calibrate.read_figures(log) == {"gain_sim_db": 20.0, "delta_mv": 2.5}
