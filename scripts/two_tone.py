#!/usr/bin/env python3
"""Transistor IIP3 of the macro from the two-tone deck, at one corner, into build/two_tone/."""

import argparse
import subprocess
import sys
import time
from pathlib import Path

from crossings import outside_config, revision

ROOT = Path(__file__).resolve().parent.parent
CONFIG = Path("signoff/overt_balun.toml")
BENCH = {"name": "two_tone", "deck": "bench/curves/two_tone.sp",
         "post": "PYTHONPATH=python python3 -m overt_balun.two_tone"}


def config_text():
    return outside_config("scripts/two_tone.py", "two_tone", "the two-tone deck as its bench", [BENCH])


def figures_of(stdout, corner):
    """The figures that signoff sim printed for the run, or None."""
    label = f"two_tone {corner}: "
    for line in stdout.splitlines():
        if line.startswith(label):
            try:
                return {name: float(value) for name, value in
                        (item.split("=", 1) for item in line[len(label):].split(", "))}
            except ValueError:
                return None
    return None


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default="build/two_tone")
    arguments = parser.parse_args()
    folder = ROOT / arguments.out
    folder.mkdir(parents=True, exist_ok=True)
    config = folder / "overt_balun_two_tone.toml"
    config.write_text(config_text())
    check = subprocess.run(["signoff", "validate", str(config)], cwd=ROOT, capture_output=True, text=True)
    if check.returncode != 0:
        sys.exit(f"{config} is not a valid configuration:\n{check.stdout}{check.stderr}")

    command = ["signoff", "sim", str(config), "two_tone", "--corner", arguments.corner, "--samples", "0",
               "--out", str(folder / "run")]
    started = time.monotonic()
    run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    seconds = time.monotonic() - started
    (folder / "run.log").write_text(" ".join(command) + "\n" + run.stdout + run.stderr)

    figures = figures_of(run.stdout, arguments.corner)
    if run.returncode != 0 or not figures or "iip3_dbm" not in figures:
        sys.exit(f"two_tone at {arguments.corner} failed, see {folder / 'run.log'}")
    lines = [f"Two-tone run at {revision()}, corner {arguments.corner}, {seconds:.0f} s",
             f"transistor iip3_dbm (lower side) = {figures['iip3_dbm']:.2f}, "
             f"low side {figures['iip3_low_dbm']:.2f}, high side {figures['iip3_high_dbm']:.2f}"]
    lines += [f"{name} = {value:.4f}" for name, value in figures.items()]
    (folder / "result.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
