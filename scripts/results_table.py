#!/usr/bin/env python3
"""Write the results table of README.md from a sign-off run's spec/values.csv."""

import argparse
import csv
import re
import tomllib
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
NETLISTS = {"configured": "RTL and cells in Icarus"}
START, END = "<!-- results start -->", "<!-- results end -->"


def limits():
    rows = tomllib.loads((ROOT / "signoff/overt_balun.limits.toml").read_text())["spec"]
    rows += tomllib.loads((ROOT / "signoff/overt_balun.toml").read_text()).get("spec", [])
    found = {}
    for row in rows:
        bound = " and ".join(f"{word} {row[key]:g}" for key, word in (("min", "≥"), ("max", "≤")) if key in row)
        label = row["name"] + (" (stretch)" if row.get("stretch") else "")
        found[row["name"]] = (label, bound, row.get("unit", ""), "max" in row)
    return found


def table(values_csv, run):
    values, netlists = defaultdict(dict), defaultdict(set)
    with open(values_csv) as stream:
        for entry in csv.DictReader(stream):
            where = "mismatch" if "sample" in entry["where"] else entry["where"]
            if entry["value"] in ("", "nan"):
                continue
            number = float(entry["value"])
            values[entry["row"]].setdefault(where, []).append(number)
            netlists[entry["row"]].add(entry["netlist"])

    lines = [f"Figures from {run}. Mismatch columns give the worst of the samples.", "",
             "| Row | Limit | " + " | ".join(CORNERS) + " | mismatch | Unit | Netlist |",
             "|---|---|" + "---|" * (len(CORNERS) + 1) + "---|---|"]
    for name, (label, bound, unit, upper) in limits().items():
        if name not in values:
            lines.append(f"| {label} | {bound} | " + " | ".join([""] * (len(CORNERS) + 1)) + f" | {unit} | not measured, see signoff/pending |")
            continue
        base = re.sub(r"_mismatch$", "", name)
        if base != name and base in values:
            continue
        cells = []
        for corner in CORNERS:
            found = values[name].get(corner)
            cells.append(f"{found[0]:.4g}" if found else "")
        other = values.get(f"{name}_mismatch", {}).get("mismatch") or values[name].get("mismatch")
        worst = (max(other) if upper else min(other)) if other else None
        cells.append(f"{worst:.4g}" if worst is not None else "")
        lines.append(f"| {label} | {bound} | " + " | ".join(cells) + f" | {unit} | {', '.join(sorted(NETLISTS.get(word, word) for word in netlists[name]))} |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--values", default="build/signoff/overt_balun/spec/values.csv")
    parser.add_argument("--run", required=True, help="words that name the run, for the table's caption")
    parser.add_argument("--readme", default=str(ROOT / "README.md"))
    arguments = parser.parse_args()
    readme = Path(arguments.readme)
    text = readme.read_text()
    if START not in text or END not in text:
        raise SystemExit(f"{readme} has no results markers")
    body = table(arguments.values, arguments.run)
    note = "<!-- written by scripts/results_table.py; do not edit by hand -->"
    readme.write_text(text.split(START)[0] + START + "\n" + note + "\n" + body + "\n" + END + text.split(END)[1])


if __name__ == "__main__":
    main()
