#!/usr/bin/env python3
"""Run each block's shortest bench at the crossings outside the sign-off corners."""

import argparse
import concurrent.futures
import csv
import hashlib
import json
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = Path("signoff/overt_balun.toml")

# points of the specification's ranges that no sign-off corner holds
CROSSINGS = {
    "xss_cold_low": {"process": "ss", "vdd": 1.71, "temp": -40, "res": "low", "cap": "low"},
    "xff_hot_low": {"process": "ff", "vdd": 1.71, "temp": 125, "res": "low", "cap": "low"},
    "xff_hot_high": {"process": "ff", "vdd": 1.71, "temp": 125, "res": "high", "cap": "high"},
    "xss_hot_low": {"process": "ss", "vdd": 1.89, "temp": 125, "res": "low", "cap": "low"},
}

# block, bench, crossings, and printed figures that no row holds, with their units
RUNS = [
    ("lna_core", "sp", list(CROSSINGS), {"stack_ma": "mA"}),
    ("lna_core", "p1db", ["xss_cold_low"], {}),
    ("gm_bias", "startup", list(CROSSINGS), {"branch_ma": "mA"}),
    ("gm_bias", "bias_loop", list(CROSSINGS), {"dc_gain_db": "dB", "unity_mhz": "MHz"}),
    ("rf_detector", "detector", list(CROSSINGS), {"branch_ma": "mA"}),
    ("test_mux and mode_logic", "function", list(CROSSINGS), {"normal_branch_ma": "mA", "ibias_mon_ua": "uA"}),
]

# what the runs read besides the configuration, hashed before and after them
INPUTS = ["netlist", "bench", "python/overt_balun", "build/mode_logic.spice", "build/gds"]

ROW_LINE = re.compile(r"^row (\S+), (met|missed|measured|not measured)\b")
FIGURE = re.compile(r"(\w+)=([-+0-9.eE]+)")


def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, list):
        return "[" + ", ".join(map(toml_value, value)) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{key} = {toml_value(item)}" for key, item in value.items()) + "}"
    raise TypeError(f"no TOML form for {value!r}")


def table_lines(header, entries):
    lines = []
    for entry in entries:
        lines += ["", header] + [f"{key} = {toml_value(value)}" for key, value in entry.items()]
    return lines


def outside_config(writer, name, described, benches):
    """A configuration for runs outside CI: the project's cells and spice settings with other benches."""
    project = tomllib.loads((ROOT / CONFIG).read_text())
    lines = [
        f"# Written by {writer} from {CONFIG}, with {described}.",
        "# Not a sign-off configuration: it lives under build/ so that CI never runs it.",
        f"include = {toml_value(project['include'])}",
        f'name = "overt_balun_{name}"',
        "",
        "[spice]",
    ]
    lines += [f"{key} = {toml_value(value)}" for key, value in project["spice"].items()]
    lines += table_lines("[[cell]]", project["cell"])
    lines += table_lines("[[bench]]", benches)
    return "\n".join(lines) + "\n"


def crossing_rows(limits, project, benches):
    """Rows that hold at every corner and whose bench runs at the crossings, and whether each is the project's own."""
    rows, own = [], set()
    for source, entries in (("limits", limits.get("spec", [])), ("project", project.get("spec", []))):
        for row in entries:
            bench = row.get("figure", "").rpartition(".")[0]
            if bench in benches and not (row.get("corners") or row.get("samples") or row.get("stretch")):
                rows.append({key: row[key] for key in ("name", "figure", "at", "min", "max", "unit", "about") if key in row})
                if source == "project":
                    own.add(row["name"])
    return rows, own


def config_text():
    project = tomllib.loads((ROOT / CONFIG).read_text())
    limits = tomllib.loads((ROOT / project["include"]).read_text())
    benches = {bench for _, bench, _, _ in RUNS}
    lines = [
        f"# Written by scripts/crossings.py from {CONFIG}, with the crossings in place of the sign-off corners.",
        "# Not a sign-off configuration: it lives under build/ so that CI never runs it.",
        'name = "overt_balun_crossings"',
        f"kind = {toml_value(limits['kind'])}",
        f"kit = {toml_value(limits['kit'])}",
        "",
        "[models]",
    ]
    lines += [f"{key} = {toml_value(value)}" for key, value in limits["models"].items()]
    lines += ["", "[spice]"] + [f"{key} = {toml_value(value)}" for key, value in project["spice"].items()]
    lines += table_lines("[[corner]]", [{"name": name} | corner for name, corner in CROSSINGS.items()])
    lines += table_lines("[[cell]]", project["cell"])
    lines += table_lines("[[bench]]", project["bench"])
    rows, own = crossing_rows(limits, project, benches)
    lines += table_lines("[[spec]]", rows)
    return "\n".join(lines) + "\n", {row["name"]: row for row in rows}, own


def write_config(folder):
    text, rows, own = config_text()
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "overt_balun_crossings.toml"
    path.write_text(text)
    return path, rows, own


def simulate(config, bench, crossing, folder):
    out = folder / crossing / bench
    command = ["signoff", "sim", str(config), bench, "--corner", crossing, "--samples", "0", "--out", str(out)]
    started = time.monotonic()
    run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (ROOT / folder / crossing).mkdir(parents=True, exist_ok=True)
    (ROOT / folder / crossing / f"{bench}.log").write_text(" ".join(command) + "\n" + run.stdout + run.stderr)
    return run, out, time.monotonic() - started


def read_run(run, out, bench, crossing):
    """Printed figures, row verdicts and row values of one run, and its fault if it failed."""
    figures, verdicts, fault = {}, {}, ""
    label = f"{bench} {crossing}: "
    for line in run.stdout.splitlines():
        if line.startswith(label):
            # A run that failed prints its fault here in place of the figures.
            summary = line[len(label):]
            items = [FIGURE.fullmatch(item) for item in summary.split(", ")]
            if all(items):
                figures = {item[1]: float(item[2]) for item in items}
            else:
                fault = summary
        elif match := ROW_LINE.match(line):
            verdicts[match[1]] = match[2]
    values = {}
    table = ROOT / out / "spec" / "values.csv"
    if table.is_file():
        with open(table, newline="") as stream:
            values = {entry["row"]: float(entry["value"]) for entry in csv.DictReader(stream) if entry["where"] == crossing}
    if not figures and not fault:
        fault = (run.stdout + run.stderr).strip().splitlines()[-1:] or ["no output"]
        fault = f"signoff sim exited {run.returncode}: {fault[0]}"
    return figures, verdicts, values, fault


def file_digests(names):
    """A hash of each file under the named files and folders."""
    digests = {}
    for name in names:
        path = ROOT / name
        for file in sorted(path.rglob("*")) if path.is_dir() else [path]:
            if file.is_file() and "__pycache__" not in file.parts:
                digests[str(file.relative_to(ROOT))] = hashlib.sha256(file.read_bytes()).hexdigest()
    return digests


def inputs_digest():
    """A hash of each input file, and of the configuration's part that the runs use."""
    digests = {str(CONFIG): hashlib.sha256(config_text()[0].encode()).hexdigest()}
    digests.update(file_digests(INPUTS))
    return digests


def revision():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    return f"commit {head or 'unknown'}" + " with uncommitted changes" * bool(changed)


def netlist_of(out):
    """Which cells the run took from a layout, from the netlists that signoff wrote."""
    extracted = sorted(file.stem for file in (ROOT / out / "netlists").glob("*.spice") if not file.stem.endswith(".schematic"))
    return "extracted " + ", ".join(extracted) if extracted else "schematic"


def limit_text(row, own):
    parts = [f">= {row['min']:g}" if "min" in row else "", f"<= {row['max']:g}" if "max" in row else ""]
    return " and ".join(part for part in parts if part) + " (own row)" * (row["name"] in own)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/crossings", help="folder for the configuration and the runs")
    args = parser.parse_args()
    folder = Path(args.out)
    started = time.monotonic()
    before = inputs_digest()

    config, rows, own = write_config(ROOT / folder)
    config = config.relative_to(ROOT)
    check = subprocess.run(["signoff", "validate", str(config)], cwd=ROOT, capture_output=True, text=True)
    if check.returncode != 0:
        sys.exit(f"{config} is not a valid configuration:\n{check.stdout}{check.stderr}")

    # two simulations at a time
    jobs = [(block, bench, crossing, extra) for block, bench, crossings, extra in RUNS for crossing in crossings]
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        futures = [pool.submit(simulate, config, bench, crossing, folder) for _, bench, crossing, _ in jobs]
        results = [future.result() for future in futures]

    table = []
    for (block, bench, crossing, extra), (run, out, seconds) in zip(jobs, results):
        figures, verdicts, values, fault = read_run(run, out, bench, crossing)
        own_rows = [row for row in rows.values() if row["figure"].startswith(bench + ".")]
        for row in own_rows:
            name = row["figure"].rpartition(".")[2]
            value = values.get(row["name"], figures.get(name))
            verdict = verdicts.get(row["name"], "not measured")
            if fault or value is None:
                verdict = "failed"
            table.append((crossing, block, bench, row["name"], value, row.get("unit", ""), limit_text(row, own), verdict, netlist_of(out)))
        for name, unit in extra.items():
            value = figures.get(name)
            table.append((crossing, block, bench, name, value, unit, "none", "failed" if fault or value is None else "measured", netlist_of(out)))
        if fault:
            print(f"{bench} at {crossing} failed: {fault}")
        print(f"{bench} at {crossing}: {seconds:.0f} s")

    lines = [
        f"Run at {revision()}",
        "",
        "| Crossing | Block | Bench | Row or figure | Value | Unit | Limit | Verdict | Netlist |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for crossing, block, bench, name, value, unit, limit, verdict, netlist in sorted(table, key=lambda entry: list(CROSSINGS).index(entry[0])):
        shown = "" if value is None else f"{value:.4g}"
        lines.append(f"| {crossing} | {block} | {bench} | {name} | {shown} | {unit} | {limit} | {verdict} | {netlist} |")
    missed = [entry for entry in table if entry[7] in ("missed", "failed", "not measured")]
    lines += ["", f"{len(missed)} of {len(table)} entries missed or failed, in {time.monotonic() - started:.0f} s."]
    for crossing, block, bench, name, value, unit, limit, verdict, netlist in missed:
        lines.append(f"{verdict}: {name} of {block} at {crossing} ({bench} bench)")

    # The tree is shared, so a netlist or bench edited during the runs would mix two designs in one table.
    after = inputs_digest()
    if changed := sorted(name for name in before.keys() | after.keys() if before.get(name) != after.get(name)):
        lines.append(f"failed: {', '.join(changed)} changed during the runs, so the table may mix two states")
        missed.append(None)
    text = "\n".join(lines) + "\n"
    (ROOT / folder / "table.md").write_text(text)
    print()
    print(text, end="")
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
