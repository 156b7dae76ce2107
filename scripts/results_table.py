#!/usr/bin/env python3
"""Write the results tables of README.md and the datasheet from the sign-off runs."""

import argparse
import csv
import math
import re
import tomllib
from collections import defaultdict
from pathlib import Path

from calibrate_detector import LEVELS_DBM, emf_peak, read_figures

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
START, END = "<!-- results start -->", "<!-- results end -->"


def configuration(name):
    """Rows, and the cells that have a layout, of signoff/NAME.toml with its locked limits."""
    own = tomllib.loads((ROOT / f"signoff/{name}.toml").read_text())
    locked = tomllib.loads((ROOT / f"signoff/{name}.limits.toml").read_text())
    rows = {}
    for row in locked.get("spec", []) + own.get("spec", []):
        bound = " and ".join(f"{word} {row[key]:g}" for key, word in (("min", "≥"), ("max", "≤")) if key in row)
        label = row["name"] + (" (stretch)" if row.get("stretch") else "")
        rows[row["name"]] = (label, bound, row.get("unit", ""), "max" in row)
    drawn = sorted(cell["name"] for cell in own.get("cell", []) if cell.get("layout"))
    return rows, drawn


def read_values(path):
    """Each row's entries, by corner: (conditions, sample number or None, statistic or None, value).

    A place reads "ss_cold", "tt band=1", "ss_cold vdd=1.55 sample 3" or "ss_cold, sigma/mean of 20
    samples". The band is left out of the conditions, because the row's name already says it.
    """
    values, netlists = defaultdict(lambda: defaultdict(list)), defaultdict(set)
    with open(path) as stream:
        for entry in csv.DictReader(stream):
            if entry["value"] == "":
                continue
            place, _, statistic = entry["where"].partition(", ")
            words = place.split()
            if not words:
                raise SystemExit(f"{path}: row {entry['row']} has no place")
            sample = int(words[words.index("sample") + 1]) if "sample" in words else None
            conditions = " ".join(word for word in words[1:] if "=" in word and not word.startswith("band="))
            values[entry["row"]][words[0]].append((conditions, sample, statistic or None, float(entry["value"])))
            netlists[entry["row"]].add(entry["netlist"])
    return values, netlists


def figure(value):
    """Four significant digits, and two decimals from 1000 up, so 1575.42 MHz does not read as 1575."""
    return f"{value:.2f}" if abs(value) >= 1000 else f"{value:.4g}"


def cell_text(entries, upper):
    """One corner's entries of a row: a figure, the worst of its samples, or its statistic, each
    after its conditions."""
    groups = defaultdict(list)
    for conditions, sample, statistic, value in entries:
        groups[(conditions, statistic, sample is not None)].append(value)
    parts = []
    for (conditions, statistic, sampled), found in sorted(groups.items()):
        if statistic:
            text = f"{figure(found[-1])} ({statistic})"
        elif sampled:
            text = f"{figure(max(found) if upper else min(found))} (worst of {len(found)} samples)"
        else:
            text = figure(found[-1])
        parts.append(f"{conditions}: {text}" if conditions else text)
    return "; ".join(parts)


def netlist_words(row, words, drawn, schematic):
    if row.startswith("flow_"):
        return "mode_logic routed by the OpenROAD flow"
    if words == {"configured"}:
        return "RTL, mapped and routed cells in Icarus"
    if row.startswith("model_iip3"):
        return "the model alone"
    if row.startswith("model_"):
        return "the model, against the macro with lna_core extracted"
    if schematic or not drawn:
        return "every block schematic"
    return f"{', '.join(drawn)} extracted, the rest schematic"


def table(name, values_csv, caption, schematic=False):
    rows, drawn = configuration(name)
    values, netlists = read_values(values_csv)
    return rows_table(rows, values, netlists, drawn, caption, schematic)


def rows_table(rows, values, netlists, drawn, caption, schematic=False):
    lines = [caption, "",
             "| Row | Limit | " + " | ".join(CORNERS) + " | Unit | Netlists |",
             "|---|---|" + "---|" * len(CORNERS) + "---|---|"]
    for row, (label, bound, unit, upper) in rows.items():
        if row not in values:
            missing = "not run on the schematics" if schematic else "not measured, see signoff/pending"
            lines.append(f"| {label} | {bound} | " + " | ".join([""] * len(CORNERS)) + f" | {unit} | {missing} |")
            continue
        unknown = set(values[row]) - set(CORNERS)
        if unknown:
            raise SystemExit(f"row {row} ran at {', '.join(sorted(unknown))}, which is no sign-off corner")
        cells = [cell_text(values[row].get(corner, []), upper) for corner in CORNERS]
        lines.append(f"| {label} | {bound} | " + " | ".join(cells)
                     + f" | {unit} | {netlist_words(row, netlists[row], drawn, schematic)} |")
    return "\n".join(lines)


# the model bench's figure beside each row that it predicts, in each band
MODEL_FIGURES = {
    "gain": "model_gain_db", "nf": "model_nf_db", "nf_typical": "model_nf_db", "s11": "model_s11_db",
    "imbalance": "model_imbalance_db", "phase_error": "model_phase_error_deg", "ip1db": "model_ip1db_rule_dbm",
}
MODEL_FIGURES.update({f"{row}_l1": printed for row, printed in list(MODEL_FIGURES.items())})
DS_START, DS_END = ".. results start", ".. results end"


def model_figures(model_runs):
    """The model's printed figures at each corner and band, from the model bench's command logs."""
    figures = {}
    for corner in CORNERS:
        for band, pattern in ((0, corner), (1, f"{corner}_band_1*")):
            logs = sorted(Path(model_runs).glob(f"{pattern}/command.log"))
            if len(logs) != 1:
                raise SystemExit(f"{model_runs}/{pattern}: {len(logs)} model logs; the datasheet table needs "
                                 f"the model bench at every corner in both bands")
            printed = read_figures(logs[0])
            figures[(corner, band)] = {name: printed[name] for name in MODEL_FIGURES.values() if name in printed}
    return figures


def datasheet_table(models_csv, schematic_csv, model_runs, caption):
    """Every row at every corner: extracted, schematic and model figures side by side."""
    rows, drawn = configuration("overt_balun")
    extracted, _ = read_values(models_csv)
    schematic, _ = read_values(schematic_csv)
    model = model_figures(model_runs)
    lines = [caption, "", ".. list-table::", "   :header-rows: 1", "",
             "   * - Row", "     - Limit", "     - Unit"] + [f"     - {corner}" for corner in CORNERS]
    for row, (label, bound, unit, upper) in rows.items():
        cells = []
        for corner in CORNERS:
            parts = [cell_text(values.get(row, {}).get(corner, []), upper) or "-"
                     for values in (extracted, schematic)]
            if parts == ["-", "-"]:
                cells.append("")
                continue
            printed = MODEL_FIGURES.get(row)
            if printed:
                band = 1 if row.endswith("_l1") else 0
                if printed not in model[(corner, band)]:
                    raise SystemExit(f"the model bench printed no {printed} at {corner} in band {band}")
                parts.append(figure(model[(corner, band)][printed]))
            cells.append(" / ".join(parts))
        lines += [f"   * - {label}", f"     - {bound}", f"     - {unit}"] + [f"     - {cell}" for cell in cells]
    return "\n".join(lines)


EXAMPLE_START, EXAMPLE_END = ".. example start", ".. example end"
DETECTOR_CONSTANT = ROOT / "bench" / "detector_constant.sp"


def detector_constant(path=DETECTOR_CONSTANT):
    """det_k of the deck that every detector run includes."""
    found = re.findall(r"^\.param\s+det_k\s*=\s*([-+0-9.eE]+)", Path(path).read_text(), re.M)
    if len(found) != 1:
        raise SystemExit(f"{path} holds {len(found)} det_k lines, not one")
    return float(found[0])


def test_mode_example(log, run, constant):
    """The datasheet's worked gain reading, from one detector run and the constant it used."""
    printed = read_figures(Path(log))
    needed = ("reading_low_v", "reading_high_v", "gain_sim_db")
    missing = [name for name in needed if name not in printed]
    if missing:
        raise SystemExit(f"{log} printed no {', '.join(missing)}")
    low, high = (emf_peak(level) for level in LEVELS_DBM)
    difference = printed["reading_low_v"] - printed["reading_high_v"]
    ratio = difference / (constant * (high**2 - low**2))
    # the output peak per EMF peak, times two for gain over half the EMF
    reported_db = 10 * math.log10(4 * ratio)
    rows = [("ATEST at -45 dBm", f"{1e3 * printed['reading_low_v']:.3f} mV"),
            ("ATEST at -35 dBm", f"{1e3 * printed['reading_high_v']:.3f} mV"),
            ("difference", f"{1e3 * difference:.3f} mV"),
            ("A(-45 dBm), EMF peak of 50 ohm at -45 dBm", f"{1e3 * low:.3f} mV"),
            ("A(-35 dBm)", f"{1e3 * high:.3f} mV"),
            ("A(-35)^2 - A(-45)^2", f"{high**2 - low**2:.4e} V^2"),
            ("k", f"{constant:g} V/V^2")]
    lines = [f"As an example, the detector bench at tt ({run}) read these values:", "",
             ".. list-table::", "   :header-rows: 1", "", "   * - Quantity", "     - Value"]
    for quantity, value in rows:
        lines += [f"   * - {quantity}", f"     - {value}"]
    lines += ["", f"The ratio is {1e3 * difference:.3f}e-3 / ({constant:g} x {high**2 - low**2:.4e}) = {ratio:.1f}, "
              f"or {10 * math.log10(ratio):.2f} dB, and the reported gain is {reported_db:.2f} dB. "
              f"The gain simulated in ``.ac`` in the same run is {printed['gain_sim_db']:.2f} dB."]
    return "\n".join(lines)


def write_between(path, start, end, body, note):
    text = Path(path).read_text()
    if start not in text or end not in text:
        raise SystemExit(f"{path} has no results markers")
    Path(path).write_text(text.split(start)[0] + start + "\n" + note + "\n" + body + "\n" + end
                          + text.split(end)[1])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", required=True, help="words that name the sign-off run")
    parser.add_argument("--schematic-run", required=True, help="words that name the schematic run")
    parser.add_argument("--models", default="build/signoff/overt_balun/spec/values.csv")
    parser.add_argument("--core", default="build/signoff/lna_core/spec/values.csv")
    parser.add_argument("--schematic", default="build/schematic/spec/values.csv")
    parser.add_argument("--model-runs", default="build/signoff/overt_balun/spec/model")
    parser.add_argument("--detector-runs", default="build/signoff/overt_balun/spec/detector")
    parser.add_argument("--readme", default=str(ROOT / "README.md"))
    parser.add_argument("--datasheet", default=str(ROOT / "doc" / "datasheet.rst"))
    arguments = parser.parse_args()

    datasheet = datasheet_table(
        arguments.models, arguments.schematic, arguments.model_runs,
        f"Each cell gives the figure with lna_core extracted and the rest schematic ({arguments.run}), "
        f"then on the schematics ({arguments.schematic_run}), then the model's, from the model bench "
        f"of the same sign-off run. A sampled row stands under the corner where it ran, with the worst of its "
        f"samples or the statistic that it is judged by. A dash is a figure that the run does not make.")
    write_between(arguments.datasheet, DS_START, DS_END, "\n" + datasheet + "\n",
                  "\n.. written by scripts/results_table.py; do not edit by hand")
    example = test_mode_example(Path(arguments.detector_runs) / "tt" / "run.log", arguments.run, detector_constant())
    write_between(arguments.datasheet, EXAMPLE_START, EXAMPLE_END, "\n" + example + "\n",
                  "\n.. written by scripts/results_table.py; do not edit by hand")

    readme = Path(arguments.readme)
    text = readme.read_text()
    if START not in text or END not in text:
        raise SystemExit(f"{readme} has no results markers")
    body = "\n\n".join([
        table("overt_balun", arguments.models,
              f"Whole macro, from {arguments.run}. A sampled row stands under the corner where it ran, with "
              f"the worst of its samples or the statistic that it is judged by."),
        table("lna_core", arguments.core, f"The lna_core configuration, from {arguments.run}. Its gain row runs the whole-macro "
              f"sp bench with lna_core drawn and extracted and the other blocks schematic."),
        table("overt_balun", arguments.schematic,
              f"Whole macro on the schematics, from {arguments.schematic_run}.", schematic=True),
    ])
    note = "<!-- written by scripts/results_table.py; do not edit by hand -->"
    readme.write_text(text.split(START)[0] + START + "\n" + note + "\n" + body + "\n" + END + text.split(END)[1])


if __name__ == "__main__":
    main()
