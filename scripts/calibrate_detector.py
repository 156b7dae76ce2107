#!/usr/bin/env python3
"""Set the detector's conversion constant from the detector bench at tt and write bench/detector_constant.sp."""

import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONSTANT = ROOT / "bench" / "detector_constant.sp"
LEVELS_DBM = (-45.0, -35.0)
FIGURE = re.compile(r"^\s*(?:\w+\.)?(\w+)\s*=\s*([-+0-9.eE]+)\s*$")


def emf_peak(level_dbm):
    """EMF peak in volts for an available power into 50 ohm."""
    return math.sqrt(8 * 50 * 1e-3 * 10 ** (level_dbm / 10))


def read_figures(log):
    """The last value printed under each name in an ngspice log."""
    figures = {}
    for line in log.read_text().splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match[1].lower()] = float(match[2])
    return figures


def conversion_constant(gain_db, delta_v):
    """Fall of DET_OUT per square volt of differential output peak.

    gain_db is the differential gain over half the EMF, so the output peak at
    each level is the gain times half the EMF peak.
    """
    if not (math.isfinite(gain_db) and math.isfinite(delta_v)) or delta_v <= 0:
        raise ValueError(f"no usable readings: gain {gain_db} dB, difference {delta_v} V")
    gain = 10 ** (gain_db / 20)
    low, high = (gain * emf_peak(level) / 2 for level in LEVELS_DBM)
    return delta_v / (high**2 - low**2)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/calibrate", help="folder for the signoff run")
    args = parser.parse_args()

    command = ["signoff", "sim", "signoff/overt_balun.toml", "detector", "--corner", "tt", "--out", args.out, "-j", "1"]
    run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log = ROOT / args.out / "spec" / "detector" / "tt" / "run.log"
    if run.returncode != 0 or not log.is_file():
        sys.exit(f"detector bench failed:\n{run.stdout}{run.stderr}")

    figures = read_figures(log)
    missing = [name for name in ("gain_sim_db", "delta_mv") if name not in figures]
    if missing:
        sys.exit(f"{log} prints no {', '.join(missing)}")
    constant = conversion_constant(figures["gain_sim_db"], 1e-3 * figures["delta_mv"])

    CONSTANT.write_text(
        "* written by scripts/calibrate_detector.py from the detector bench at tt (make calibrate)\n"
        f"* gain {figures['gain_sim_db']:.4f} dB, readings {figures['delta_mv']:.4f} mV apart\n"
        f".param det_k={constant:.6g}\n"
    )
    print(f"det_k = {constant:.6g}")


if __name__ == "__main__":
    main()
