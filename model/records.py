"""Long records of the model from the parameters that model bench runs saved."""

import argparse
import csv
import sys
from pathlib import Path

import numpy as np

from . import netlist
from .bench import PARAMETER_FILE
from .equations import F0, evaluate, large_signal_gain
from .errors import ModelError
from .parameters import Parameters

INPUT_DBM = np.arange(-50.0, -5.0 + 0.25, 0.5)
BAND_HZ = np.linspace(1.1e9, 1.35e9, 101)


def write_csv(path, header, rows):
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(header)
        for row in rows:
            writer.writerow([f"{value:.6g}" for value in row])


def records(folder, out, det_k):
    parameters, context = Parameters.load(Path(folder) / PARAMETER_FILE)
    corner = context.get("corner")
    if not corner:
        raise ModelError(f"{folder}: the saved parameters name no corner")
    target = Path(out) / corner
    target.mkdir(parents=True, exist_ok=True)

    # input sweep and detector reading, from the cubic stages at f0
    center = evaluate(parameters, F0)
    sweep, detector = [], []
    for level in INPUT_DBM:
        gain_db, out_peak = large_signal_gain(parameters, level, center)
        sweep.append((level, gain_db, center.phase_deg))
        detector.append((level, 1e3 * det_k * out_peak**2))
    write_csv(target / "input_sweep.csv", ["input_dbm", "gain_db", "phase_deg"], sweep)
    write_csv(target / "detector.csv", ["input_dbm", "atest_fall_mv"], detector)

    # small-signal band
    band = []
    for frequency in BAND_HZ:
        figures = evaluate(parameters, frequency)
        band.append((frequency / 1e9, figures.gain_db, abs(figures.imbalance_db),
                     abs(figures.phase_error_deg), figures.s11_db))
    write_csv(target / "band.csv",
              ["frequency_ghz", "gain_db", "imbalance_db", "phase_error_deg", "s11_db"], band)
    return corner, target


def main():
    parser = argparse.ArgumentParser(description="Long records of the behavioural model")
    parser.add_argument("--run", nargs="+", required=True, help="model bench run folders, one a corner")
    parser.add_argument("--out", default=str(netlist.ROOT / "build" / "model_records"))
    args = parser.parse_args()
    try:
        det_k = netlist.detector_constant()
        for folder in args.run:
            corner, target = records(folder, args.out, det_k)
            print(f"{corner}: {target}")
    except (ModelError, OSError) as error:
        sys.exit(f"model records: {error}")


if __name__ == "__main__":
    main()
