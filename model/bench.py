"""Model bench: the model's figures beside the transistor gain, at the run's corner."""

import math
import os
import sys
import time
from pathlib import Path

from . import decks, extract, netlist
from .equations import BANK_NETS, WIRE_COUPLINGS, WIRE_NETS, summary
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
    values["band"] = netlist.band_state(os.environ.get("SIGNOFF_BAND"))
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


def check_f0(output, f0, source):
    """The deck's own f0, as it printed it, against the model's."""
    printed = decks.printed_values(output, ["f0_mhz"], source)["f0_mhz"]
    if abs(printed - f0 / 1e6) > 1e-3:
        raise ModelError(f"{source}: the deck ran at {printed} MHz, the model at {f0 / 1e6} MHz")


def temperature_kelvin():
    text = os.environ.get("SIGNOFF_TEMP")
    try:
        return float(text) + 273.15
    except (TypeError, ValueError):
        raise ModelError(f"SIGNOFF_TEMP is {text!r}, so the resistors' noise has no temperature") from None


def wires(cells):
    """Wire capacitance from the extraction, or none where the netlist is the schematic itself.

    A netlist without capacitors is taken as the schematic only when its lna_core is the
    schematic's line for line, so an extraction that lost its capacitors still fails.
    """
    schematic = netlist.subckt(netlist.logical_lines(netlist.CORE.read_text()), "lna_core", netlist.CORE)
    given = netlist.subckt(netlist.logical_lines(cells.read_text()), "lna_core", cells)
    if [line.lower() for line in given] == [line.lower() for line in schematic]:
        return {name: 0.0 for name in netlist.wire_names(WIRE_NETS + BANK_NETS, WIRE_COUPLINGS)}, "schematic"
    return netlist.wire_capacitances(cells, WIRE_NETS + BANK_NETS, WIRE_COUPLINGS, optional=BANK_NETS), "extracted"


def block_parameters(folder, header, cells, kit, band, f0):
    """Every parameter of the model at the run's corner and band, the schematic's noise and the amplitude sweep."""
    parameters = Parameters(source="model parameters")
    wire_values, netlist_kind = wires(cells)
    text, passives, probes = decks.parameter_deck(header, kit, band)
    output = decks.run_ngspice(folder, "model_params.sp", text)
    log = folder / "model_params.log"
    check_f0(output, f0, log)
    printed = decks.printed_values(output, extract.device_names(probes) + extract.passive_names(passives), log)
    sheet = decks.sheet_resistances(output, probes, log)
    devices = extract.device_parameters(printed, sheet, probes)

    # each amplifying device's drain noise, alone at its bias in the macro
    amplifiers = [suffix for suffix in probes if suffix not in decks.SWITCHES]
    biases = extract.device_biases(printed, devices, amplifiers)
    noise_output = decks.run_ngspice(folder, "model_drain_noise.sp", decks.device_noise_deck(header, biases, f0))
    alone = decks.printed_values(noise_output, [f"alone{suffix.lower()}_id" for suffix in amplifiers],
                                 folder / "model_drain_noise.log")
    densities = extract.drain_noise(folder, alone, devices, amplifiers)

    inductors = netlist.inductors()
    record = extract.noise_record(folder, inductors["Rs"])
    rows = extract.compression_amplitudes(folder, inductors["Rs"], f0)
    for group in (devices,
                  densities,
                  extract.passive_values(printed, passives, f0),
                  inductors,
                  wire_values,
                  extract.compression_parameters(rows),
                  {"f0": f0, "band": band, "T": temperature_kelvin()}):
        for name, value in group.items():
            parameters[name] = value
    record["netlist"] = netlist_kind
    return parameters, record, rows


def transistor_figures(folder, header, cells, kit, band, f0):
    """Gain, balance and S11 of the macro on the run's netlist, as the sp bench takes them,
    and the band state that its switch gates saw."""
    output = decks.run_ngspice(folder, "model_gain.sp", decks.gain_deck(header, cells, kit, band))
    log = folder / "model_gain.log"
    check_f0(output, f0, log)
    figures = decks.printed_values(output, ["gain_db", "imbalance_db", "phase_error_deg", "s11_db"], log)
    gates = decks.printed_values(output, decks.bank_gate_names(), log).values()
    figures["bank_gate_min"], figures["bank_gate_max"] = min(gates), max(gates)
    return figures


def compared(model, transistor, p):
    figures = {
        "gain_error_db": abs(model.gain_db - transistor["gain_db"]),
        "iip3_dbm": model.iip3_dbm,
        "f0_mhz": model.f0 / 1e6,
        "gain_db": transistor["gain_db"],
        "model_gain_db": model.gain_db,
        "model_nf_db": model.nf_db,
        "model_imbalance_db": model.imbalance_db,
        "model_phase_error_deg": model.phase_error_deg,
        "model_ip1db_rule_dbm": model.ip1db_rule_dbm,
        "model_s11_db": model.s11_db,
        "imbalance_db": transistor["imbalance_db"],
        "phase_error_deg": transistor["phase_error_deg"],
        "s11_db": transistor["s11_db"],
        "model_gain_x_db": model.gain_x_db,
        "model_nf1_db": 10 * math.log10(model.noise.F1),
        "model_nf2_db": 10 * math.log10(model.noise.F2),
        "model_ga1_db": 10 * math.log10(model.noise.G_A1),
        "model_fit_headroom_db": min(p["headroom_1_db"], p["headroom_2_db"]),
        "bank_gate_min": transistor["bank_gate_min"],
        "bank_gate_max": transistor["bank_gate_max"],
        "model_ct_pf": model.center.one.input.Ct * 1e12,
    }
    return Parameters(figures, source="model figures")


def run():
    started = time.monotonic()
    paths = environment()
    folder, band = paths["SIGNOFF_DIR"], paths["band"]
    header, cells = paths["SIGNOFF_HEADER"], paths["SIGNOFF_NETLIST"]
    frequencies = netlist.band_frequencies(band)
    f0 = frequencies["f0"]
    schematic_kit, extracted_kit = kit_cells(folder, cells.read_text())

    parameters, record, rows = block_parameters(folder, header, cells, schematic_kit, band, f0)
    transistor = transistor_figures(folder, header, cells, extracted_kit, band, f0)
    model = summary(parameters, f0, frequencies["band_low"], frequencies["band_high"])
    figures = compared(model, transistor, parameters)

    parameters.save(
        folder / PARAMETER_FILE,
        corner=os.environ.get("SIGNOFF_CORNER", ""),
        band=band,
        vdd=os.environ.get("SIGNOFF_VDD", ""),
        temp=os.environ.get("SIGNOFF_TEMP", ""),
        figures=dict(figures),
        noise_record=record,
        noise_shares=model.noise.shares,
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
