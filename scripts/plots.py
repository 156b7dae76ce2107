#!/usr/bin/env python3
"""Plot the main curves into doc/ from a sign-off run's bench folders."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from overt_balun import p1db_post, sp_post  # noqa: E402
from overt_balun.tones import balance  # noqa: E402

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]


def gain_and_match(runs, label, out):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    for corner in CORNERS:
        frequency, forward = sp_post.excitation(runs / "sp" / corner / "sp_forward.raw")
        frequency = frequency / 1e9
        emf, source = forward["emf"], forward["v1"]
        gain = forward["v2"] / (emf / 2)
        impedance = source / ((emf - source) / 50)
        top.plot(frequency, 20 * np.log10(np.abs(gain)), label=corner)
        bottom.plot(frequency, 20 * np.log10(np.abs((impedance - 50) / (impedance + 50))), label=corner)
    top.set_ylabel("differential gain (dB)")
    bottom.set_ylabel("S11 (dB)")
    bottom.set_xlabel("frequency (GHz)")
    bottom.set_xlim(0.5, 2.5)
    top.set_ylim(0, 35)
    for axis in (top, bottom):
        axis.axvline(1.227, color="grey", linewidth=0.5)
        axis.grid(True, linewidth=0.3)
    top.legend(fontsize=8)
    top.set_title(f"Gain and match, {label}", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "gain_s11.png", dpi=90)


def compression(runs, label, out):
    figure, axis = plt.subplots(figsize=(6, 3.5))
    for corner in CORNERS:
        levels, gains = [], []
        for path in (runs / "p1db" / corner).glob("p1db_*.raw"):
            positive, negative, emf, _ = p1db_post.read_level(path)
            levels.append(p1db_post.level_from_name(path.name))
            gains.append(balance(positive, negative, emf / 2).gain_db)
        order = np.argsort(levels)
        axis.plot(np.array(levels)[order], np.array(gains)[order], marker=".", label=corner)
    axis.axvline(-28, color="grey", linewidth=0.5)
    axis.set_xlabel("available input power (dBm)")
    axis.set_ylabel("differential gain (dB)")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8)
    axis.set_title(f"Compression, {label}", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "compression.png", dpi=90)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--runs", default="build/signoff/overt_balun/spec")
    parser.add_argument("--label", default="schematic, sign-off run")
    parser.add_argument("--out", default=str(ROOT / "doc"))
    arguments = parser.parse_args()
    runs, out = Path(arguments.runs), Path(arguments.out)
    gain_and_match(runs, arguments.label, out)
    compression(runs, arguments.label, out)


if __name__ == "__main__":
    main()
