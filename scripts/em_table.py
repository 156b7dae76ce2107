#!/usr/bin/env python3
"""Current density on lna_core's DC branch, read from the GDS against the kit's techlef."""

import argparse
import os
import re
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))

from currents import DERATE, LS, MIRROR, SIDE, STACK  # noqa: E402

M1_FINGER = STACK / 96
M1D_FINGER = MIRROR / 12
PAIR_FINGER = SIDE / 6

# A pair strip takes its current in evenly along the 6 um finger, and met1 carries the part that enters
# outside the band of via1 that takes it away: 2.75 um above the source band, 3.55 um below the drain's.
SOURCE_SHARE, DRAIN_SHARE = 2.75 / 6, 3.55 / 6

# GDS layer of each techlef layer
LAYERS = {
    "licon": (66, 44), "li1": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
}
CUTS = {"licon", "mcon", "via", "via2", "via3"}

# Segments: name, net, layer, probe box in lna_core's coordinates, current (mA), and for straps that
# run stacked with vias all along them, a group whose members share the current by sheet conductance.
# For a cut layer the figure is the number of cuts whose centres fall in the box. For a metal the box
# is a thin line across the strap, and the figure is the width of the piece under the line's middle,
# across the line's length.
SEGMENTS = [
    ("M1 source strip, via1 in the band", "LS", "via", (86.3, 121.0, 86.6, 123.85), 2 * M1_FINGER),
    ("M1 source strip, mcon", "LS", "mcon", (86.3, 121.0, 86.6, 127.0), 2 * M1_FINGER),
    ("M1 source strip, licon", "LS", "licon", (86.3, 121.0, 86.6, 127.0), 2 * M1_FINGER),
    ("M1 source strip, met1", "LS", "met1", (86.0, 124.95, 86.9, 125.05), 2 * M1_FINGER),
    ("M1D source strip, via1 in the band", "LS", "via", (96.4, 121.0, 96.65, 123.85), 2 * M1D_FINGER),
    ("M1D source strip, mcon", "LS", "mcon", (96.4, 121.0, 96.65, 127.0), 2 * M1D_FINGER),
    ("M1D source strip, licon", "LS", "licon", (96.4, 121.0, 96.65, 127.0), 2 * M1D_FINGER),
    ("M1D source band, beside the mirror", "LS", "met2", (95.45, 120.5, 95.55, 124.5), MIRROR / 4),
    ("M1 source band, half a row", "LS", "met2", (81.95, 120.5, 82.05, 124.5), STACK / 4 + MIRROR / 4),
    ("M1 source spine, one side", "LS", "met2", (77.5, 119.45, 82.0, 119.55), LS / 2),
    ("LS spine onto the bar, left, via2", "LS", "via2", (78.2, 117.0, 81.25, 119.2), LS / 2),
    ("LS spine onto the bar, right, via2", "LS", "via2", (112.75, 117.0, 115.8, 119.2), LS / 2),
    ("LS bar under the cascode", "LS", "met3", (111.95, 116.0, 112.05, 120.0), LS / 2),
    ("M1 drain band, half a row", "d1", "met2", (89.95, 123.5, 90.05, 127.5), STACK / 4),
    ("d1 strap onto the band, via2", "d1", "via2", (93.7, 124.1, 94.8, 127.05), STACK / 4),
    ("d1 strap", "d1", "met3", (93.0, 127.95, 95.1, 128.05), STACK / 4),
    ("d1 strap onto the plate, via2", "d1", "via2", (93.7, 131.8, 94.8, 134.8), STACK / 4),
    ("d1 bridge, via3", "d1", "via3", (93.7, 129.4, 94.8, 131.3), STACK / 4),
    ("M2 drain strip, via1 in the band", "X", "via", (86.8, 139.3, 87.05, 142.2), 2 * STACK / 48),
    ("M2 drain strip, mcon", "X", "mcon", (86.8, 136.17, 87.05, 142.17), 2 * STACK / 48),
    ("M2 drain band, one side", "X", "met2", (87.95, 139.0, 88.05, 142.5), SIDE),
    ("M2 drain stack, left, via2", "X", "via2", (92.7, 139.3, 94.8, 142.2), SIDE),
    ("M2 drain stack, left, via3", "X", "via3", (92.7, 139.3, 94.8, 142.2), SIDE),
    ("M2 drain stack, right, via2", "X", "via2", (99.2, 139.3, 101.3, 142.2), SIDE),
    ("M2 drain stack, right, via3", "X", "via3", (99.2, 139.3, 101.3, 142.2), SIDE),
    ("X bar between the stacks", "X", "met4", (96.95, 138.5, 97.05, 143.0), SIDE),
    ("X route to the pin", "X", "met4", (102.95, 139.5, 103.05, 143.0), STACK),
    ("S strap from the pin", "S", "met2", (148.95, 119.5, 149.05, 124.0), STACK, "S strap"),
    ("S strap from the pin, met3", "S", "met3", (148.95, 119.5, 149.05, 124.0), STACK, "S strap"),
    ("pair source band", "S", "met2", (155.95, 119.5, 156.05, 124.0), STACK, "S band"),
    ("pair source band, met3 strap", "S", "met3", (155.95, 119.5, 156.05, 124.0), STACK, "S band"),
    ("S strap onto the band, via2", "S", "via2", (145.3, 120.0, 172.3, 123.3), STACK, "S band", "met3"),
    ("pair source strip, via1", "S", "via", (158.95, 120.0, 159.55, 123.3), 2 * PAIR_FINGER),
    ("pair source strip, mcon", "S", "mcon", (159.1, 120.0, 159.4, 126.0), 2 * PAIR_FINGER),
    ("pair source strip, licon", "S", "licon", (159.1, 120.0, 159.4, 126.0), 2 * PAIR_FINGER),
    ("pair source strip, met1 over the band's edge", "S", "met1", (158.85, 123.25, 159.65, 123.35),
     2 * PAIR_FINGER * SOURCE_SHARE),
    ("pair drain strip, met1 at its band's edge", "outp, outn", "met1", (159.6, 123.45, 160.4, 123.55),
     2 * PAIR_FINGER * DRAIN_SHARE),
    ("pair drain strip, mcon", "outp, outn", "mcon", (159.85, 120.0, 160.15, 126.0), 2 * PAIR_FINGER),
    ("pair drain strip, licon", "outp, outn", "licon", (159.85, 120.0, 160.15, 126.0), 2 * PAIR_FINGER),
    ("pair drain strip, via1", "outp, outn", "via", (159.7, 123.5, 160.3, 126.0), 2 * PAIR_FINGER),
    ("pair drain riser", "outp, outn", "met2", (159.45, 126.75, 160.55, 126.85), 2 * PAIR_FINGER, "riser"),
    ("pair drain riser, met3", "outp, outn", "met3", (159.45, 126.75, 160.55, 126.85), 2 * PAIR_FINGER, "riser"),
    ("pair drain riser onto its met3, via2", "outp, outn", "via2", (159.45, 123.5, 160.55, 131.3), 2 * PAIR_FINGER,
     "riser", "met3"),
    ("pair drain riser onto its track, via1", "outp, outn", "via", (162.65, 127.3, 163.35, 131.3), 2 * PAIR_FINGER),
    ("pair drain track", "outp, outn", "met1", (161.45, 127.3, 161.55, 129.3), 4 * PAIR_FINGER),
    ("pair drain track onto the exit, outp, via1", "outp", "via", (164.95, 127.3, 167.9, 129.3), 4 * PAIR_FINGER),
    ("pair drain track onto the exit, outn, via1", "outn", "via", (155.1, 129.35, 158.05, 131.3), 4 * PAIR_FINGER),
    ("pair drain exit", "outp", "met2", (163.0, 132.25, 168.3, 132.35), SIDE),
    ("exit onto RL_P's head, via1", "outp", "via", (164.95, 132.7, 167.9, 135.0), SIDE),
    ("exit onto RL_N's head, via1", "outn", "via", (155.1, 132.7, 158.05, 135.0), SIDE),
    ("RL_P's head at outp, mcon", "outp", "mcon", (162.1, 132.7, 167.9, 135.0), SIDE),
    ("RL_P's head at outp, licon slots", "outp", "licon", (162.1, 132.7, 167.9, 135.0), SIDE),
    ("RL_P's head at VDD, mcon", "VDD", "mcon", (162.1, 137.2, 167.9, 139.4), SIDE),
    ("RL_P's head at VDD, licon slots", "VDD", "licon", (162.1, 137.2, 167.9, 139.4), SIDE),
    ("RL_N's head at VDD, mcon", "VDD", "mcon", (155.1, 137.8, 160.9, 140.0), SIDE),
    ("RL_P's head onto the rail, via1", "VDD", "via", (162.1, 139.3, 166.0, 141.5), SIDE),
    ("RL_P's head onto the rail, via2", "VDD", "via2", (162.1, 139.3, 166.0, 141.5), SIDE),
    ("RL_N's head onto the rail, via1", "VDD", "via", (156.9, 139.3, 160.9, 141.5), SIDE),
    ("RL_N's head onto the rail, via2", "VDD", "via2", (156.9, 139.3, 160.9, 141.5), SIDE),
    ("VDD rail", "VDD", "met3", (199.95, 138.5, 200.05, 142.0), STACK),
    ("VDD rail onto met4, via3", "VDD", "via3", (234.0, 139.3, 236.4, 141.7), STACK),
    ("VDD riser from the rail", "VDD", "met4", (233.5, 143.95, 236.6, 144.05), STACK),
    ("VDD route along the top", "VDD", "met4", (269.95, 146.2, 270.05, 149.3), STACK),
    ("VDD route down to the pin", "VDD", "met4", (311.0, 119.95, 314.2, 120.05), STACK),
]


def techlef(path):
    """DCCURRENTDENSITY AVERAGE of each layer (mA per um or mA per cut) and RPERSQ of each metal."""
    limits, sheets, layer = {}, {}, None
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0] == "LAYER":
            layer = words[1]
        found = re.match(r"\s*DCCURRENTDENSITY\s+AVERAGE\s+([0-9.]+)", line)
        if found and layer:
            limits[layer] = float(found.group(1))
        found = re.match(r"\s*RESISTANCE\s+RPERSQ\s+([0-9.]+)", line)
        if found and layer:
            sheets[layer] = float(found.group(1))
    return limits, sheets


def shapes(cell, layer):
    wanted = LAYERS[layer]
    return [p for p in cell.polygons if (p.layer, p.datatype) == wanted]


def overlaps(polygon, box):
    (x0, y0), (x1, y1) = polygon.bounding_box()
    return x0 < box[2] and x1 > box[0] and y0 < box[3] and y1 > box[1]


def measure(polygons, layer, box):
    """Cuts in the box, or the strap's width under the middle of a thin probe line; a string on failure."""
    near = [p for p in polygons if overlaps(p, box)]
    if layer in CUTS:
        count = 0
        for polygon in near:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            x, y = (x0 + x1) / 2, (y0 + y1) / 2
            count += box[0] < x < box[2] and box[1] < y < box[3]
        return count if count else "no cut under the probe"
    probe = gdstk.rectangle(box[:2], box[2:])
    middle = ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)
    pieces = [piece for piece in gdstk.boolean(gdstk.boolean(near, [], "or"), probe, "and")
              if gdstk.inside([middle], piece)[0]]
    if len(pieces) != 1:
        return f"{len(pieces)} pieces under the probe's middle"
    (x0, y0), (x1, y1) = pieces[0].bounding_box()
    across = box[2] - box[0] > box[3] - box[1]
    low, high, edge = (x0, x1, box[0::2]) if across else (y0, y1, box[1::2])
    if abs(low - edge[0]) < 1e-6 or abs(high - edge[1]) < 1e-6:
        return "probe narrower than the strap under it"
    return round(high - low, 3)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path)
    parser.add_argument("--techlef", type=Path, default=Path(os.path.expandvars(
        "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef")))
    arguments = parser.parse_args()

    limits, sheets = techlef(arguments.techlef)
    library = gdstk.read_gds(str(arguments.gds))
    top = [cell for cell in library.top_level() if cell.name == "lna_core"][0].copy("flat").flatten()
    polygons = {layer: shapes(top, layer) for layer in LAYERS}
    drawn = [measure(polygons[segment[2]], segment[2], segment[3]) for segment in SEGMENTS]

    # each stacked strap's share of its group's current, by sheet conductance
    conductance = {}
    for segment, figure in zip(SEGMENTS, drawn):
        if len(segment) > 5 and segment[2] not in CUTS and not isinstance(figure, str):
            conductance.setdefault(segment[5], {})[segment[2]] = figure / sheets[segment[2]]

    def current(segment):
        if len(segment) < 6:
            return segment[4]
        group = conductance.get(segment[5], {})
        layer = segment[6] if len(segment) > 6 else segment[2]
        if layer not in group:
            return segment[4]
        return segment[4] * group[layer] / sum(group.values())

    print(f"Limits derated by {DERATE:.2f} from Tj = 90 C to 125 C\n")
    print(".. list-table::")
    print("   :header-rows: 1\n")
    rows = [["Segment", "Net", "Layer", "Current (mA)", "Width (um) or cuts", "Limit at 125 C (mA)", "Ratio"]]
    failures = []
    for segment, figure in zip(SEGMENTS, drawn):
        name, net, layer = segment[:3]
        amps = current(segment)
        if isinstance(figure, str):
            rows.append([name, net, layer, f"{amps:.3f}", figure, "", ""])
            failures.append(f"{name}: {figure}")
            continue
        if layer in limits:
            limit = limits[layer] * figure / DERATE
            columns = [f"{limit:.2f}", f"{limit / amps:.2f}"]
            if limit < amps:
                failures.append(f"{name}: {limit / amps:.2f}")
        else:
            columns = ["none in the techlef", f"{amps / figure:.3f} mA a cut"]
        rows.append([name, net, layer, f"{amps:.3f}", f"{figure:g}"] + columns)
    for row in rows:
        print(f"   * - {row[0]}")
        for cell in row[1:]:
            print(f"     - {cell}")
    if failures:
        print(f"\n{len(failures)} segments below 1 or not found:", file=sys.stderr)
        for failure in failures:
            print(f"  {failure}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
