#!/usr/bin/env python3
"""Slack and violations of the routed mode_logic, from the reports of the last make logic."""

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("slow", "fast")
FLOW_INPUTS = ("rtl/mode_logic.sv", "flow/config.mk", "flow/mode_logic.sdc",
               "flow/final_report.tcl", "flow/run_flow.sh")


def fail(message):
    sys.exit(f"flow bench: {message}")


def read(path):
    if not path.is_file():
        fail(f"{path} is missing; run make logic")
    return path.read_text()


def last_count(text, pattern, what):
    counts = re.findall(pattern, text, re.MULTILINE)
    if not counts:
        fail(f"no {what} count in the route log")
    return int(counts[-1])


def main():
    work = Path(os.environ.get("FLOW_WORK", ROOT / "build" / "flow"))
    reports = work / "reports" / "sky130hd" / "mode_logic" / "base"
    logs = work / "logs" / "sky130hd" / "mode_logic" / "base"
    routed = ROOT / "build" / "mode_logic_routed.v"
    spice = ROOT / "build" / "mode_logic.spice"

    # The reports must come from the flow run that made the simulated netlist.
    final = reports / "6_mode_logic.rpt"
    summary = read(final)
    for name in FLOW_INPUTS:
        if (ROOT / name).stat().st_mtime > final.stat().st_mtime:
            fail(f"{name} is newer than {final}; run make logic")
    for product in (routed, spice):
        if not product.is_file() or product.stat().st_mtime < final.stat().st_mtime:
            fail(f"{product} is missing or older than {final}; run make logic")

    # worst slack at each corner, with the derate of the SDC
    slack = {}
    for line in summary.splitlines():
        fields = line.split()
        if len(fields) >= 3 and fields[0] in ("setup", "hold"):
            try:
                slack[fields[0], fields[1]] = float(fields[2])
            except ValueError:
                fail(f"no {fields[0]} path at the {fields[1]} corner: {line}")
    for check in ("setup", "hold"):
        for corner in CORNERS:
            if (check, corner) not in slack:
                fail(f"{final} has no {check} slack at the {corner} corner")
            print(f"{check}_slack_{corner}_ns = {slack[check, corner]:.4f}")

    # routing DRC, antennas and unrouted nets
    route_log = read(logs / "5_2_route.log")
    drc = last_count(route_log, r"\[INFO DRT-0199\]\s+Number of violations = (\d+)", "DRC")
    drc_report = read(reports / "5_route_drc.rpt")
    listed = len(re.findall(r"^\s*violation type:", drc_report, re.MULTILINE))
    if listed != drc:
        fail(f"route log counts {drc} DRC violations, its report lists {listed}")
    antenna_nets = last_count(route_log, r"\[INFO ANT-0002\] Found (\d+) net violations", "antenna")
    antenna_pins = last_count(route_log, r"\[INFO ANT-0001\] Found (\d+) pin violations", "antenna pin")
    unrouted = re.findall(r"^unrouted (\d+)$", summary, re.MULTILINE)
    if len(unrouted) != 1:
        fail(f"{final} has no unrouted net count")
    unrouted = int(unrouted[0])

    print(f"drc_violations = {drc}")
    print(f"antenna_violations = {antenna_nets}")
    print(f"antenna_pin_violations = {antenna_pins}")
    print(f"unrouted_nets = {unrouted}")
    print(f"setup_slack_ns = {min(slack['setup', corner] for corner in CORNERS):.4f}")
    print(f"hold_slack_ns = {min(slack['hold', corner] for corner in CORNERS):.4f}")
    print(f"violations = {drc + antenna_nets + unrouted}")


if __name__ == "__main__":
    main()
