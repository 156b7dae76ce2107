#!/usr/bin/env python3
"""Plot the datasheet's curves into doc/ from a sign-off run, a curves run and the model's records."""

import argparse
import csv
import sys
import textwrap
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from matplotlib.lines import Line2D
from scipy.interpolate import CubicSpline

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from overt_balun import p1db_post, sp_post  # noqa: E402
from overt_balun.errors import MeasurementError  # noqa: E402
from overt_balun.raw import read_raw  # noqa: E402
from overt_balun.tones import balance as tone_balance  # noqa: E402

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
COLOURS = dict(zip(CORNERS, ["C0", "C1", "C2", "C3"]))
SIZE = (6, 4)
DPI = 100
F0_GHZ = 1.227
F0_L1_GHZ = 1.57542
BAND_GHZ = (1.0, 1.45)
# band states: label, run folder of a corner, line style
BAND_STATES = (("BAND low (L2)", lambda corner: corner, "-"),
               ("BAND high (L1)", lambda corner: f"{corner}_band_1", "--"))
# characters of 7-point text across a 6 inch figure
FOOTER_CHARACTERS = 105


class MissingInput(Exception):
    """A file that a figure needs is absent or unreadable."""


# inputs

def required(path):
    if not path.is_file():
        raise MissingInput(f"{path}: not found")
    return path


def curve_folder(curves, bench, corner):
    """Run folder of one curve deck, as scripts/curves.py leaves it."""
    return curves / bench / corner / "spec" / bench / corner


def read_record(path, columns):
    """Columns of a model record, each a float array, sorted by the first column."""
    with open(required(path), newline="") as stream:
        reader = csv.DictReader(stream)
        missing = [name for name in columns if name not in (reader.fieldnames or [])]
        if missing:
            raise MissingInput(f"{path}: no column {', '.join(missing)} (it holds {', '.join(reader.fieldnames or [])})")
        rows = list(reader)
    if len(rows) < 2:
        raise MissingInput(f"{path}: {len(rows)} rows, a curve needs at least two")
    try:
        table = np.array([[float(row[name]) for name in columns] for row in rows])
    except (TypeError, ValueError) as error:
        raise MissingInput(f"{path}: a value is not a number ({error})") from error
    if not np.all(np.isfinite(table)):
        raise MissingInput(f"{path}: holds non-finite values")
    table = table[np.argsort(table[:, 0])]
    return {name: table[:, index] for index, name in enumerate(columns)}


def model_record(records, corner, name, columns):
    return read_record(records / corner / name, columns)


def forward_sweep(runs, corner):
    """Frequency in GHz, differential gain, input impedance and the two outputs over half the EMF."""
    frequency, forward = sp_post.excitation(required(runs / "sp" / corner / "sp_forward.raw"))
    emf, source = forward["emf"], forward["v1"]
    positive, negative = forward["outp"] / (emf / 2), forward["outn"] / (emf / 2)
    impedance = source / ((emf - source) / 50)
    return frequency / 1e9, positive - negative, impedance, positive, negative


def balance_sweep(runs, corner):
    """Signed imbalance in dB and signed deviation from 180 degrees, at the sweep's points.

    Their magnitudes are the sp bench's imbalance_db and phase_error_deg.
    """
    frequency, _, _, positive, negative = forward_sweep(runs, corner)
    ratio = positive / negative
    return frequency, 20 * np.log10(np.abs(ratio)), np.degrees(np.unwrap(np.angle(-ratio)))


def between_points(frequency, values, grid):
    """Values on a finer grid, by a cubic spline in log frequency.

    The sweep has 40 points a decade, so only seven fall in the band, and the
    magnitudes turn sharply where signed or complex values pass near zero.
    The spline runs through the signed or complex values and reads the sp
    bench's figures at f0 to within 0.001 dB and 0.001 degrees, where straight
    lines between the magnitudes are off by up to a degree.
    """
    return CubicSpline(np.log(frequency), values)(np.log(grid))


def compression_sweep(runs, corner):
    levels, gains = [], []
    paths = sorted((runs / "p1db" / corner).glob("p1db_*.raw"))
    if not paths:
        raise MissingInput(f"{runs / 'p1db' / corner}: no p1db_*.raw files")
    frequency = p1db_post.read_frequency(runs / "p1db" / corner)
    for path in paths:
        positive, negative, emf, _ = p1db_post.read_level(path, frequency)
        levels.append(p1db_post.level_from_name(path.name))
        gains.append(tone_balance(positive, negative, emf / 2).gain_db)
    order = np.argsort(levels)
    return np.array(levels)[order], np.array(gains)[order]


def nf_sweep(curves, corner):
    data = read_raw(required(curve_folder(curves, "nf_sweep", corner) / "nf_sweep.raw"))
    return data.axis / 1e9, data.vector("nf_sweep_db").real


def detector_sweep(curves, corner):
    data = read_raw(required(curve_folder(curves, "detector_sweep", corner) / "detector_sweep.raw"))
    return data.axis, data.vector("atest_fall_mv").real


def startup_wave(curves, corner):
    """Time in us, branch current in mA, and the time of EN's last rising edge in us."""
    data = read_raw(required(curve_folder(curves, "startup_wave", corner) / "startup_wave.raw"))
    time = data.axis * 1e6
    branch = np.abs(1e3 * data.vector("i(l.xdut.xl1.l1)").real)
    enable = data.vector("v(en)").real
    high = enable > enable.max() / 2
    rising = np.flatnonzero(high[1:] & ~high[:-1])
    if rising.size == 0:
        raise MeasurementError(f"{data.path}: v(en) never rises")
    return time, branch, time[rising[-1] + 1]


# figures

def footer(figure, *sources):
    """One line a source under the axes, wrapped so no run's name is cut at the edge."""
    lines = [wrapped for source in sources for wrapped in textwrap.wrap(source, FOOTER_CHARACTERS)]
    figure.text(0.01, 0.01, "\n".join(lines), fontsize=7, color="dimgrey", va="bottom")
    figure.tight_layout(rect=(0, 0.03 + 0.028 * len(lines), 1, 1))


def model_legend(axis):
    handles = [Line2D([], [], color=COLOURS[corner], label=corner) for corner in CORNERS]
    handles.append(Line2D([], [], color="black", label="transistors"))
    handles.append(Line2D([], [], color="black", linestyle="--", label="model"))
    axis.legend(handles=handles, fontsize=7, ncol=2)


def gain_and_match(paths, labels):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    grid = np.linspace(0.5, 2.5, 801)
    for state, folder_of, style in BAND_STATES:
        for corner in CORNERS:
            frequency, gain, impedance, _, _ = forward_sweep(paths.runs, folder_of(corner))
            reflection = (impedance - 50) / (impedance + 50)
            inside = (frequency >= 0.5) & (frequency <= 2.5)
            for axis, values in ((top, gain), (bottom, reflection)):
                axis.plot(grid, 20 * np.log10(np.abs(between_points(frequency, values, grid))), color=COLOURS[corner], linestyle=style)
                axis.plot(frequency[inside], 20 * np.log10(np.abs(values[inside])), linestyle="", marker=".", markersize=3, color=COLOURS[corner])
    top.set_ylabel("differential gain (dB)")
    bottom.set_ylabel("S11 (dB)")
    bottom.set_xlabel("frequency (GHz)")
    bottom.set_xlim(0.5, 2.5)
    top.set_ylim(0, 35)
    for axis in (top, bottom):
        for f0 in (F0_GHZ, F0_L1_GHZ):
            axis.axvline(f0, color="grey", linewidth=0.5)
        axis.grid(True, linewidth=0.3)
    handles = [Line2D([], [], color=COLOURS[corner], label=corner) for corner in CORNERS]
    handles += [Line2D([], [], color="black", linestyle=style, label=state) for state, _, style in BAND_STATES]
    top.legend(handles=handles, fontsize=7, ncol=2)
    top.set_title("Gain and match in both band states", fontsize=9)
    footer(figure, f"transistors: {labels.signoff}")
    return figure


def noise_figure(paths, labels):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        frequency, nf = nf_sweep(paths.curves, corner)
        axis.plot(frequency, nf, color=COLOURS[corner], label=corner)
    axis.axvline(F0_GHZ, color="grey", linewidth=0.5)
    axis.set_xlim(*BAND_GHZ)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("noise figure (dB)")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7)
    axis.set_title("Noise figure, source at 290 K", fontsize=9)
    footer(figure, f"transistors: {labels.curves}")
    return figure


def compression(paths, labels):
    # Every input is read before drawing, so that a missing record stops the figure whole.
    sweeps = {corner: compression_sweep(paths.runs, corner) for corner in CORNERS}
    model = {corner: model_record(paths.records, corner, "input_sweep.csv", ["input_dbm", "gain_db", "phase_deg"]) for corner in CORNERS}
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        levels, gains = sweeps[corner]
        axis.plot(levels, gains, marker=".", color=COLOURS[corner])
        axis.plot(model[corner]["input_dbm"], model[corner]["gain_db"], linestyle="--", color=COLOURS[corner])
    axis.axvline(-28, color="grey", linewidth=0.5)
    axis.set_xlabel("available input power (dBm)")
    axis.set_ylabel("differential gain (dB)")
    axis.grid(True, linewidth=0.3)
    model_legend(axis)
    axis.set_title("Compression at 1.227 GHz", fontsize=9)
    footer(figure, f"transistors: {labels.signoff}", f"model: {labels.model}")
    return figure


def balance(paths, labels):
    sweeps = {corner: balance_sweep(paths.runs, corner) for corner in CORNERS}
    model = {corner: model_record(paths.records, corner, "band.csv", ["frequency_ghz", "gain_db", "imbalance_db", "phase_error_deg", "s11_db"]) for corner in CORNERS}
    figure, (top, bottom) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    grid = np.linspace(*BAND_GHZ, 451)
    for corner in CORNERS:
        frequency, imbalance, phase_error = sweeps[corner]
        inside = (frequency >= BAND_GHZ[0] - 1e-9) & (frequency <= BAND_GHZ[1] + 1e-9)
        for axis, values in ((top, imbalance), (bottom, phase_error)):
            axis.plot(grid, np.abs(between_points(frequency, values, grid)), color=COLOURS[corner])
            axis.plot(frequency[inside], np.abs(values[inside]), linestyle="", marker=".", color=COLOURS[corner])
        top.plot(model[corner]["frequency_ghz"], model[corner]["imbalance_db"], linestyle="--", color=COLOURS[corner])
        bottom.plot(model[corner]["frequency_ghz"], model[corner]["phase_error_deg"], linestyle="--", color=COLOURS[corner])
    top.set_ylabel("imbalance (dB)")
    bottom.set_ylabel("phase error (deg)")
    bottom.set_xlabel("frequency (GHz)")
    bottom.set_xlim(*BAND_GHZ)
    for axis in (top, bottom):
        axis.axvline(F0_GHZ, color="grey", linewidth=0.5)
        axis.grid(True, linewidth=0.3)
    model_legend(top)
    top.set_title("Output balance", fontsize=9)
    footer(figure, f"transistors: {labels.signoff}", f"model: {labels.model}")
    return figure


def detector(paths, labels):
    sweeps = {corner: detector_sweep(paths.curves, corner) for corner in CORNERS}
    model = {corner: model_record(paths.records, corner, "detector.csv", ["input_dbm", "atest_fall_mv"]) for corner in CORNERS}
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        axis.plot(*sweeps[corner], marker=".", color=COLOURS[corner])
        axis.plot(model[corner]["input_dbm"], model[corner]["atest_fall_mv"], linestyle="--", color=COLOURS[corner])

    # The axes span the transistor sweep, and the model's record runs on past it.
    low = min(sweeps[corner][0].min() for corner in CORNERS) - 2
    high = max(sweeps[corner][0].max() for corner in CORNERS) + 2
    falls = np.concatenate(
        [sweeps[corner][1] for corner in CORNERS]
        + [model[corner]["atest_fall_mv"][(model[corner]["input_dbm"] >= low) & (model[corner]["input_dbm"] <= high)] for corner in CORNERS]
    )
    axis.set_xlim(low, high)

    # A logarithmic axis would drop a fall at or below zero without a word, so such a set stays linear.
    if np.all(falls > 0):
        axis.set_yscale("log")
        axis.set_ylim(falls.min() / 1.5, falls.max() * 1.5)
    else:
        axis.set_ylim(falls.min() - 0.05 * np.ptp(falls), falls.max() + 0.05 * np.ptp(falls))
    axis.set_xlabel("available input power (dBm)")
    axis.set_ylabel("fall of ATEST from idle (mV)")
    axis.grid(True, which="both", linewidth=0.3)
    model_legend(axis)
    axis.set_title("Detector transfer in gain test mode, 1.227 GHz", fontsize=9)
    footer(figure, f"transistors: {labels.curves}", f"model: {labels.model}")
    return figure


def startup(paths, labels):
    waves = {corner: startup_wave(paths.curves, corner) for corner in CORNERS}
    figure, (left, right) = plt.subplots(1, 2, figsize=SIZE, sharey=True)
    for corner in CORNERS:
        time, branch, enable_on = waves[corner]
        left.plot(time, branch, color=COLOURS[corner], label=corner)
        right.plot(time - enable_on, branch, color=COLOURS[corner], label=corner)
    left.set_xlim(0, 5)
    right.set_xlim(-0.5, 4.5)
    left.set_xlabel("time from start of supply ramp (us)")
    right.set_xlabel("time from EN rising (us)")
    left.set_ylabel("L1 branch current (mA)")
    for axis in (left, right):
        axis.grid(True, linewidth=0.3)
    left.legend(fontsize=7)
    figure.suptitle("Start-up of the core current", fontsize=9)
    footer(figure, f"transistors: {labels.curves}")
    return figure


FIGURES = {
    "gain_s11": gain_and_match,
    "nf": noise_figure,
    "compression": compression,
    "balance": balance,
    "detector": detector,
    "startup": startup,
}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", type=Path, default=ROOT / "build/signoff/overt_balun/spec", help="sign-off run's bench folders")
    parser.add_argument("--curves", type=Path, default=ROOT / "build/curves", help="folder of make curves")
    parser.add_argument("--records", type=Path, default=ROOT / "build/model_records", help="model records, a folder per corner")
    parser.add_argument("--signoff-run", default="sign-off run", help="words for the sign-off run on its figures")
    parser.add_argument("--curves-run", default="curves run", help="words for the curves run on its figures")
    parser.add_argument("--model-run", default="model run", help="words for the model records on their figures")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    parser.add_argument("--only", action="append", choices=list(FIGURES), help="draw only these figures")
    arguments = parser.parse_args()
    paths = argparse.Namespace(runs=arguments.runs, curves=arguments.curves, records=arguments.records)
    labels = argparse.Namespace(signoff=arguments.signoff_run, curves=arguments.curves_run, model=arguments.model_run)

    # Each figure is drawn whole or not at all; the others still get drawn before the exit.
    failed = []
    for name in arguments.only or FIGURES:
        try:
            figure = FIGURES[name](paths, labels)
        except (MissingInput, MeasurementError) as error:
            failed.append(name)
            print(f"plots: {name}.png not drawn: {error}", file=sys.stderr)
            plt.close("all")
            continue
        figure.savefig(arguments.out / f"{name}.png", dpi=DPI)
        plt.close(figure)
        print(f"plots: {arguments.out / name}.png")
    if failed:
        print(f"plots: {len(failed)} figures not drawn: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
