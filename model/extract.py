"""Model parameters from the parameter deck's printed values and raw files."""

import math
import re

import numpy as np

from overt_balun.errors import MeasurementError
from overt_balun.raw import read_raw
from overt_balun.tones import last_periods, phasor

from .decks import DEVICE_QUANTITIES, LEVELS_DBM, SWITCHES, TRANSCAPACITANCES, passive_name, vector_name
from .equations import K_BOLTZMANN, T0, available_dbm, fit_stage, omega
from .errors import SimulationError

# Stage one is the core's input side with Lg, Ls and gm_bias. Every other source (the detector,
# the supply and meter resistors) counts with stage two, at the output.
STAGE_TWO_NOISE = re.compile(
    r"^(m\.xdut\.xcore\.xm[34]\.|r\.xdut\.xcore\.x(rg3|rg4|rgf|rlp|rln)\.|r\.xdut\.xl1\.|"
    r"m\.xmixer_[pn]\.|r\.x(bias|load)_[pn]\.)"
)
STAGE_ONE_NOISE = re.compile(
    r"^(m\.xdut\.xcore\.|r\.xdut\.xcore\.|r\.xdut\.xls\.|r\.xlg\.|[mr]\.xdut\.xbias\.)"
)
LEVEL_TOLERANCE_DB = 0.1


def device_parameters(values, sheet, suffixes):
    """gm, gmb, gds and the capacitances of each device, from its BSIM4 operating point.

    ngspice gives the intrinsic transcapacitances (cxy = dQx/dVy, so cgs is
    negative) apart from the overlap capacitances, and the junctions as
    capbd and capbs. The intrinsic matrix is not symmetric in saturation.
    The drain and source diffusion resistances are the model's rsh times
    the instance's nrd and nrs, and they cut the pair's gm by about 3%.
    A bank switch sits at VDS = 0 with no gm, and an open one is kept as it is.
    """
    parameters = {}
    for suffix in suffixes:
        get = {quantity: values[vector_name(suffix, quantity)] for quantity in DEVICE_QUANTITIES}
        parameters.update({
            f"gm{suffix}": get["gm"],
            f"gmb{suffix}": get["gmbs"],
            f"gds{suffix}": get["gds"],
            f"Cgso{suffix}": get["cgso"],
            f"Cgdo{suffix}": get["cgdo"],
            f"Cgbo{suffix}": get["cgbo"],
            f"Cjd{suffix}": get["capbd"],
            f"Cjs{suffix}": get["capbs"],
            f"Id{suffix}": get["id"],
            f"Rdrain{suffix}": sheet[suffix] * get["nrd"],
            f"Rsource{suffix}": sheet[suffix] * get["nrs"],
        })
        for quantity in TRANSCAPACITANCES:
            parameters[f"Cq_{quantity[1:]}{suffix}"] = get[quantity]
        parameters[f"Vgs{suffix}"] = get["vgs"]
        if suffix in SWITCHES:
            if parameters[f"gds{suffix}"] < 0 or get["cgg"] <= 0:
                raise SimulationError(f"switch {suffix}: gds {get['gds']:.4g} S and cgg {get['cgg']:.4g} F "
                                      f"at the operating point")
            continue
        if parameters[f"gm{suffix}"] <= 0 or get["cgg"] <= 0:
            raise SimulationError(f"device {suffix}: gm {get['gm']:.4g} S and cgg {get['cgg']:.4g} F "
                                  f"at the operating point, so it is off")
    return parameters


def device_names(probes):
    return [vector_name(suffix, quantity) for suffix in probes for quantity in DEVICE_QUANTITIES]


def passive_names(passives):
    return [f"yt_{passive_name(passive)}_{part}" for passive in passives for part in ("re", "im")]


def passive_values(values, passives, f0):
    """R and the end capacitance of each resistor, C of each MIM, from its admittance at f0."""
    w = omega(f0)
    parameters = {}
    for passive in passives:
        name = passive_name(passive)
        conductance, susceptance = values[f"yt_{name}_re"], values[f"yt_{name}_im"]
        if passive.kind == "res":
            if conductance <= 0:
                raise SimulationError(f"{passive.instance}: conductance {conductance:.4g} S at f0")
            parameters[passive.symbol] = 1 / conductance
            parameters[f"Cend_{passive.symbol}"] = susceptance / w
        else:
            if susceptance <= 0:
                raise SimulationError(f"{passive.instance}: susceptance {susceptance:.4g} S at f0")
            parameters[passive.symbol] = susceptance / w
    return parameters


def _device_noise(path):
    """Noise density (V^2/Hz) of each device at the run's output, its total and the gain from the EMF."""
    try:
        data = read_raw(path)
    except MeasurementError as error:
        raise SimulationError(str(error)) from error
    names = list(data.vectors)
    lowered = {name.lower(): name for name in names}
    for needed in ("onoise_spectrum", "inoise_spectrum"):
        if needed not in lowered:
            raise SimulationError(f"{path}: no {needed}")
    total = abs(data.vectors[lowered["onoise_spectrum"]][0])
    referred = abs(data.vectors[lowered["inoise_spectrum"]][0])

    # a component's name extends its device's, so keep the names that extend none
    sources = [name.lower() for name in names
               if name.lower().startswith("onoise") and name.lower() != "onoise_spectrum"]
    prefixes = set(sources)
    densities = {}
    for name in sources:
        if any(name[:cut] in prefixes and name[cut] in "._" for cut in range(7, len(name))):
            continue
        densities[name[len("onoise") + 1:]] = abs(data.vectors[lowered[name]][0]) ** 2
    summed = sum(densities.values())
    if not math.isclose(summed, total**2, rel_tol=1e-3):
        raise SimulationError(f"{path}: device noise sums to {summed:.4g} V^2/Hz, the total is {total**2:.4g}")
    if referred <= 0:
        raise SimulationError(f"{path}: input-referred noise is zero")
    return densities, total**2, (total / referred) ** 2


def noise_record(folder, Rs):
    """The schematic macro's own NF, and its stage one's F1 from the .noise at X, kept for the record only.

    F1 = 1 + N1(X) / (4 k T0 Rs |V(X)/EMF|^2), with the gain from that run. The
    source resistor is noiseless in the runs, so its 290 K noise is taken here.
    Neither figure enters the model, which takes its noise from the device densities.
    """
    at_x, _, gain_x = _device_noise(folder / "noise_x.raw")
    at_out, total_out, gain_out = _device_noise(folder / "noise_out.raw")

    def stage_one(name):
        return bool(STAGE_ONE_NOISE.match(name)) and not STAGE_TWO_NOISE.match(name)

    for densities, source in ((at_x, "noise_x.raw"), (at_out, "noise_out.raw")):
        if not any(stage_one(name) for name in densities):
            raise SimulationError(f"{source}: no stage-one device among the noise sources")
        if not any(STAGE_TWO_NOISE.match(name) for name in densities):
            raise SimulationError(f"{source}: no stage-two device among the noise sources")

    source = 4 * K_BOLTZMANN * T0 * Rs
    N1_X = sum(value for name, value in at_x.items() if stage_one(name))
    referred = {name: value / (source * gain_out) for name, value in at_out.items()}
    return {
        "schematic_nf_db": 10 * math.log10(1 + total_out / (source * gain_out)),
        "schematic_nf1_db": 10 * math.log10(1 + N1_X / (source * gain_x)),
        "schematic_noise_share": dict(sorted(referred.items(), key=lambda item: -item[1])[:24]),
    }


def device_biases(values, parameters, suffixes):
    """Terminal voltages of each device in the macro, for its noise run alone.

    BSIM4 gives them across the channel, inside the diffusion resistors, so the drain
    current's drop on those is added back at the terminals.
    """
    biases = {}
    for suffix in suffixes:
        get = {quantity: values[vector_name(suffix, quantity)] for quantity in ("vgs", "vds", "vbs", "id")}
        source_drop = get["id"] * parameters[f"Rsource{suffix}"]
        drain_drop = get["id"] * parameters[f"Rdrain{suffix}"]
        biases[suffix] = {"vgs": get["vgs"] + source_drop, "vds": get["vds"] + source_drop + drain_drop,
                          "vbs": get["vbs"] + source_drop}
    return biases


ALONE_TOLERANCE = 0.01


def drain_noise(folder, printed, parameters, suffixes):
    """S_id of each device, A^2/Hz at f0, from its run alone; its current there must match the macro's."""
    densities = {}
    for suffix in suffixes:
        name = suffix.lower()
        alone, macro = abs(printed[f"alone{name}_id"]), abs(parameters[f"Id{suffix}"])
        if abs(alone - macro) > ALONE_TOLERANCE * macro:
            raise SimulationError(f"device {suffix} alone draws {alone:.4g} A against {macro:.4g} A "
                                  f"in the macro, so it is not at the macro's operating point")
        path = folder / f"drain_noise_{name}.raw"
        try:
            data = read_raw(path)
        except MeasurementError as error:
            raise SimulationError(str(error)) from error
        lowered = {vector.lower(): vector for vector in data.vectors}
        if "onoise_spectrum" not in lowered:
            raise SimulationError(f"{path}: no onoise_spectrum")
        density = abs(data.vectors[lowered["onoise_spectrum"]][0]) ** 2
        if not density > 0:
            raise SimulationError(f"{path}: device {suffix} has no drain noise")
        densities[f"S_id{suffix}"] = density
    return densities


def compression_amplitudes(folder, Rs, f0):
    """EMF, X and differential output peaks at each level of the sweep."""
    rows = []
    for level in LEVELS_DBM:
        path = folder / f"compression_{level}.raw"
        try:
            data = read_raw(path)
            start, stop = last_periods(data.axis, f0)
            emf, x, positive, negative = (
                phasor(data.axis, data.vector(name).real, f0, start, stop)
                for name in ("v(emf)", "v(xdut.x)", "v(rf_outp)", "v(rf_outn)")
            )
        except MeasurementError as error:
            raise SimulationError(str(error)) from error
        if emf == 0:
            raise SimulationError(f"{path}: v(emf) holds no tone")
        measured = available_dbm(abs(emf) ** 2, Rs)
        if abs(measured - level) > LEVEL_TOLERANCE_DB:
            raise SimulationError(f"{path}: named {level} dBm, v(emf) gives {measured:.2f} dBm")
        rows.append((level, abs(emf), abs(x), abs(positive - negative)))
    return rows


def compression_parameters(rows):
    """a1 and a3 of each stage: EMF peak to X peak, and X peak to the differential output peak.

    Each fit is refused where its largest level comes within 10 dB of that stage's 1 dB point.
    """
    _, emf, x, out = (np.array(column) for column in zip(*rows))
    a1_1, a3_1, headroom_1 = fit_stage(emf, x, "stage one")
    a1_2, a3_2, headroom_2 = fit_stage(x, out, "stage two")
    return {"a1_1": a1_1, "a3_1": a3_1, "a1_2": a1_2, "a3_2": a3_2,
            "headroom_1_db": headroom_1, "headroom_2_db": headroom_2}
