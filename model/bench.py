"""Model bench: the model's figures beside the transistor gain, at the run's corner."""

import math
import os
import sys
import time
from pathlib import Path

from . import decks, extract, netlist
from .equations import STAGE_ONE_NETS, STAGE_TWO_NETS, summary
from .errors import ModelError
from .parameters import Parameters

PARAMETER_FILE = "params.json"


def environment():
    values = {}
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        value = os.environ.get(name)
        if not value:
            raise ModelError(f"{name} is not set; run this under signoff as a command bench")
        values[name] = Path(value).resolve()
    if not values["SIGNOFF_DIR"].is_dir():
        raise ModelError(f"SIGNOFF_DIR {values['SIGNOFF_DIR']} is not a folder")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not values[name].is_file():
            raise ModelError(f"{name} {values[name]} is not a file")
    return values


def kit_cells(folder, cells_text):
    """The kit's standard cells that each deck uses and its netlist lacks."""
    schematic = folder / "kit_cells_schematic.spice"
    schematic.write_text(netlist.kit_cells([netlist.LOGIC.read_text(), netlist.FIXTURE.read_text()]))
    extracted = folder / "kit_cells_extracted.spice"
    extracted.write_text(netlist.kit_cells([cells_text, netlist.FIXTURE.read_text()],
                                           defined=netlist.defined_subckts(cells_text)))
    return schematic, extracted


def block_parameters(folder, header, cells, kit):
    """Every parameter of the model at the run's corner, the schematic's NF and the amplitude sweep."""
    parameters = Parameters(source="model parameters")
    wires = netlist.wire_capacitances(cells, (STAGE_ONE_NETS, STAGE_TWO_NETS))
    text, passives, probes = decks.parameter_deck(header, kit)
    output = decks.run_ngspice(folder, "model_params.sp", text)
    log = folder / "model_params.log"
    printed = decks.printed_values(output, extract.device_names(probes) + extract.passive_names(passives), log)
    sheet = decks.sheet_resistances(output, probes, log)
    inductors = netlist.inductors()
    noise, schematic_nf_db = extract.noise_parameters(folder, inductors["Rs"])
    rows = extract.compression_amplitudes(folder, inductors["Rs"])
    for group in (extract.device_parameters(printed, sheet, probes),
                  extract.passive_values(printed, passives),
                  inductors,
                  wires,
                  noise,
                  extract.compression_parameters(rows)):
        for name, value in group.items():
            parameters[name] = value
    return parameters, schematic_nf_db, rows


def transistor_figures(folder, header, cells, kit):
    """Gain, balance and S11 of the macro with the extracted core, as the sp bench takes them."""
    output = decks.run_ngspice(folder, "model_gain.sp", decks.gain_deck(header, cells, kit))
    return decks.printed_values(output, ["gain_db", "imbalance_db", "phase_error_deg", "s11_db"],
                                folder / "model_gain.log")


def compared(model, transistor):
    figures = {
        "gain_error_db": abs(model.gain_db - transistor["gain_db"]),
        "iip3_dbm": model.iip3_dbm,
        "gain_db": transistor["gain_db"],
        "model_gain_db": model.gain_db,
        "model_nf_db": model.nf_db,
        "model_imbalance_db": model.imbalance_db,
        "model_phase_error_deg": model.phase_error_deg,
        "model_ip1db_dbm": model.ip1db_dbm,
        "model_s11_db": model.s11_db,
        "imbalance_db": transistor["imbalance_db"],
        "phase_error_deg": transistor["phase_error_deg"],
        "s11_db": transistor["s11_db"],
        "model_gain_x_db": model.gain_x_db,
        "model_nf1_db": 10 * math.log10(model.noise.F1),
        "model_nf2_db": 10 * math.log10(model.noise.F2),
        "model_ga1_db": 10 * math.log10(model.noise.G_A1),
    }
    return Parameters(figures, source="model figures")


def run():
    started = time.monotonic()
    paths = environment()
    folder = paths["SIGNOFF_DIR"]
    header, cells = paths["SIGNOFF_HEADER"], paths["SIGNOFF_NETLIST"]
    schematic_kit, extracted_kit = kit_cells(folder, cells.read_text())

    parameters, schematic_nf_db, rows = block_parameters(folder, header, cells, schematic_kit)
    transistor = transistor_figures(folder, header, cells, extracted_kit)
    figures = compared(summary(parameters), transistor)

    parameters.save(
        folder / PARAMETER_FILE,
        corner=os.environ.get("SIGNOFF_CORNER", ""),
        vdd=os.environ.get("SIGNOFF_VDD", ""),
        temp=os.environ.get("SIGNOFF_TEMP", ""),
        figures=dict(figures),
        schematic_nf_db=schematic_nf_db,
        compression_sweep=[[float(value) for value in row] for row in rows],
        seconds=round(time.monotonic() - started, 1),
    )
    return figures


def main():
    try:
        figures = run()
    except (ModelError, OSError) as error:
        sys.exit(f"model: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
