"""Sizes, inductors and wire capacitances read from the project's netlists and the extraction."""

import os
import re
from dataclasses import dataclass
from pathlib import Path

from .errors import SimulationError

ROOT = Path(__file__).resolve().parent.parent
CORE = ROOT / "netlist" / "lna_core.sp"
TOP = ROOT / "netlist" / "overt_balun.sp"
INDUCTORS = ROOT / "netlist" / "inductors.sp"
SURROUNDINGS = ROOT / "bench" / "surroundings.sp"
FIXTURE = ROOT / "bench" / "fixture.sp"
LOGIC = ROOT / "build" / "mode_logic.spice"
DETECTOR_CONSTANT = ROOT / "bench" / "detector_constant.sp"
BAND = ROOT / "bench" / "band.sp"

PASSIVE_MODELS = {"sky130_fd_pr__res_high_po": "res", "sky130_fd_pr__cap_mim_m3_1": "cap"}

# netlist instance to the model's symbol
SYMBOLS = {
    "XCB": "C_B", "XC1": "C1", "XRX": "R_X", "XCX": "C_X", "XCL1": "C_L1",
    "XCG3": "C_G3", "XC4": "C4", "XRG3": "R_G3", "XRG4": "R_G4", "XRGF": "R_GF", "XCGF": "C_GF",
    "XRLP": "RL_P", "XRLN": "RL_N", "XCOP": "C_OP", "XCON": "C_ON",
    "XCB1": "C_B1", "XRB1": "R_B1", "XRB2": "R_B2", "XRV2": "R_V2", "XCV2": "C_V2",
    "XCDEC1": "C_DEC1", "XCDEC2": "C_DEC2",
    "XBIAS_P": "R_mix_bias_p", "XBIAS_N": "R_mix_bias_n",
    "XLOAD_P": "R_mix_load_p", "XLOAD_N": "R_mix_load_n",
    "XCBI": "C_BI", "XRBIG": "R_BIG", "XRBIH": "R_BIH",
    "XCBT": "C_BT", "XRBTG": "R_BTG", "XRBTH": "R_BTH",
}

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
          "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.I)


def spice_number(text, params=None):
    text = text.strip()
    if text.startswith("{") and text.endswith("}"):
        name = text[1:-1].strip().lower()
        if params is None or name not in params:
            raise SimulationError(f"cannot resolve {text}: only a plain .param name is read here")
        return params[name]
    match = NUMBER.match(text)
    if not match:
        raise SimulationError(f"{text!r} is not a SPICE number")
    value = float(match.group(1))
    if match.group(2):
        value *= SUFFIX[match.group(2).lower()]
    return value


def logical_lines(text):
    """Lines with continuations joined, without comments or blank lines."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subckt(lines, name, source):
    """Body lines of one .subckt, without its .subckt and .ends lines."""
    body, inside = [], False
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            inside = True
            continue
        if inside and keyword == ".ends":
            return body
        if inside:
            body.append(line)
    raise SimulationError(f"{source}: no complete .subckt {name}")


def instance_parameters(words, params=None):
    values = {}
    for word in words:
        if "=" in word:
            key, value = word.split("=", 1)
            values[key.lower()] = spice_number(value, params)
    return values


@dataclass
class Passive:
    instance: str
    symbol: str
    kind: str
    model: str
    w: float
    l: float


def passives_in(lines, source):
    found = []
    for line in lines:
        words = line.split()
        if not words[0].upper().startswith("X"):
            continue
        positional = [word for word in words[1:] if "=" not in word]
        if not positional or positional[-1] not in PASSIVE_MODELS:
            continue
        model = positional[-1]
        sizes = instance_parameters(words[1:])
        if "w" not in sizes or "l" not in sizes:
            raise SimulationError(f"{source}: {words[0]} has no w and l")
        instance = words[0].upper()
        found.append(Passive(instance, SYMBOLS.get(instance, instance[1:]), PASSIVE_MODELS[model],
                             model, sizes["w"], sizes["l"]))
    return found


def core_passives():
    """Every res_high_po and cap_mim_m3_1 of lna_core's schematic."""
    lines = subckt(logical_lines(CORE.read_text()), "lna_core", CORE)
    found = passives_in(lines, CORE)
    if not found:
        raise SimulationError(f"{CORE}: no passives found in lna_core")
    return found


def surrounding_passives():
    """The mixer pair's bias and load resistors."""
    found = [item for item in passives_in(logical_lines(SURROUNDINGS.read_text()), SURROUNDINGS)
             if item.symbol.startswith("R_mix")]
    if len(found) != 4:
        raise SimulationError(f"{SURROUNDINGS}: expected four mixer resistors, found {len(found)}")
    return found


def dot_params(lines):
    params = {}
    for line in lines:
        words = line.split()
        if words[0].lower() == ".param":
            for name, value in re.findall(r"(\w+)\s*=\s*([^\s{}]+|\{[^}]*\})", line[len(words[0]):]):
                # expressions are left out, so a name read from one fails where it is used
                try:
                    params[name.lower()] = spice_number(value, params)
                except SimulationError:
                    continue
    return params


def inductors():
    """L and series R of Lg, Ls and L1, and the source resistance, as the netlists set them."""
    text = INDUCTORS.read_text()
    match = re.search(r"\{2\*3\.14159265\*([0-9.eE+-]+)\*l/q\}", text)
    if not match:
        raise SimulationError(f"{INDUCTORS}: the series R is no longer 2*pi*f*l/q, read it again")
    f_q = float(match.group(1))

    values = {}
    wanted = {
        (TOP, "XLS"): "Ls",
        (TOP, "XL1"): "L1",
        (SURROUNDINGS, "XLG"): "Lg",
    }
    for path in (TOP, SURROUNDINGS):
        lines = logical_lines(path.read_text())
        params = dot_params(lines)
        for line in lines:
            words = line.split()
            symbol = wanted.get((path, words[0].upper()))
            if symbol is None:
                continue
            sizes = instance_parameters(words[1:], params)
            if "l" not in sizes or "q" not in sizes:
                raise SimulationError(f"{path}: {words[0]} has no l and q")
            values[symbol] = sizes["l"]
            values[f"R_{symbol}"] = 2 * 3.14159265 * f_q * sizes["l"] / sizes["q"]
        if path == SURROUNDINGS:
            for line in lines:
                words = line.split()
                if words[0].lower() == "rsource":
                    values["Rs"] = spice_number(words[3])
    missing = [name for name in ("Ls", "L1", "Lg", "Rs") if name not in values]
    if missing:
        raise SimulationError(f"inductors or source not found in the netlists: {', '.join(missing)}")
    return values


def wire_names(nets, couplings):
    return [f"Cw:{net}" for net in nets] + [f"Cw:{a}:{b}" for a, b in couplings]


def wire_capacitances(path, nets, couplings, subckt_name="lna_core", optional=()):
    """Cw:NET to AC ground, and Cw:A:B for each coupling kept, from the extraction's C lines.

    A capacitor between two nets that is not a kept coupling counts to ground at
    both ends, and so does one to a net outside the model. An optional net that
    the extraction does not name reads zero.
    """
    path = Path(path)
    lines = subckt(logical_lines(path.read_text()), subckt_name, path)
    names = {net.lower(): net for net in nets}
    kept = {frozenset((a.lower(), b.lower())): f"Cw:{a}:{b}" for a, b in couplings}
    values = {f"Cw:{net}": 0.0 for net in nets}
    values.update({name: 0.0 for name in kept.values()})
    seen = set()
    for line in lines:
        words = line.split()
        if not words[0].upper().startswith("C") or len(words) < 4:
            continue
        ends = [word.lower() for word in words[1:3]]
        value = spice_number(words[3])
        seen.update(names[end] for end in ends if end in names)
        coupling = kept.get(frozenset(ends))
        if coupling and ends[0] != ends[1]:
            values[coupling] += value
            continue
        for end in ends:
            if end in names:
                values[f"Cw:{names[end]}"] += value
    unseen = sorted(set(nets) - seen - set(optional))
    if unseen:
        raise SimulationError(
            f"{path}: {subckt_name} has no capacitor on {', '.join(unseen)}; "
            f"the node capacitances need its extraction")
    return values


def kit_library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set, so the kit's standard cells cannot be found")
    path = Path(root) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
    if not path.is_file():
        raise SimulationError(f"{path}: the kit's standard-cell netlist is missing")
    return path


CELL_NAME = re.compile(r"\bsky130_fd_sc_hd__\w+", re.I)


def defined_subckts(text):
    return {match.lower() for match in re.findall(r"^\s*\.subckt\s+(\S+)", text, re.I | re.M)}


def kit_cells(texts, defined=()):
    """Subcircuits of the kit's standard cells that the texts use and that are not yet defined."""
    needed = set()
    for text in texts:
        needed.update(name.lower() for name in CELL_NAME.findall(text))
    needed -= {name.lower() for name in defined}
    if not needed:
        return ""
    library = kit_library()
    blocks, current = {}, None
    for line in library.read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() in needed:
            current = words[1].lower()
            blocks[current] = [line]
            continue
        if current:
            blocks[current].append(line)
            if words and words[0].lower() == ".ends":
                current = None
    missing = sorted(needed - set(blocks))
    if missing:
        raise SimulationError(f"{library}: no subcircuit {', '.join(missing)}")
    return "\n".join("\n".join(blocks[name]) for name in sorted(blocks)) + "\n"


def top_level():
    """overt_balun's own subcircuit, without the includes of its blocks."""
    lines = logical_lines(TOP.read_text())
    body = subckt(lines, "overt_balun", TOP)
    header = next(line for line in lines if line.lower().startswith(".subckt overt_balun"))
    return "\n".join([header] + body + [".ends overt_balun"]) + "\n"


def fixture_body():
    """fixture.sp without its includes."""
    lines = logical_lines(FIXTURE.read_text())
    kept = [line for line in lines if not line.lower().startswith(".include")]
    if len(kept) == len(lines):
        raise SimulationError(f"{FIXTURE}: it no longer includes the macro and surroundings, read it again")
    return "\n".join(kept) + "\n"


def detector_constant():
    lines = logical_lines(DETECTOR_CONSTANT.read_text())
    params = dot_params(lines)
    if "det_k" not in params:
        raise SimulationError(f"{DETECTOR_CONSTANT}: no .param det_k")
    return params["det_k"]


BAND_PARAMETER = re.compile(
    r"^\.param\s+(\w+)\s*=\s*\{\s*band\s*>\s*0\.5\s*\?\s*(\S+)\s*:\s*(\S+?)\s*\}$", re.I)
BAND_NAMES = ("f0", "band_low", "band_high", "wide_low", "wide_high")


def band_state(text):
    """0 or 1 from SIGNOFF_BAND's text, with unset read as 0."""
    if text is None or not text.strip():
        return 0
    try:
        value = float(text)
    except ValueError:
        raise SimulationError(f"SIGNOFF_BAND is {text!r}, neither 0 nor 1") from None
    if value not in (0.0, 1.0):
        raise SimulationError(f"SIGNOFF_BAND is {text!r}, neither 0 nor 1")
    return int(value)


def band_frequencies(band, path=BAND):
    """f0 and the band edges of one band state, from the benches' band include."""
    if band not in (0, 1):
        raise SimulationError(f"band {band!r} is neither 0 nor 1")
    values = {}
    for line in logical_lines(Path(path).read_text()):
        match = BAND_PARAMETER.match(line)
        if match:
            values[match.group(1).lower()] = spice_number(match.group(3 if band == 0 else 2))
    missing = [name for name in BAND_NAMES if name not in values]
    if missing:
        raise SimulationError(f"{path}: no {', '.join(missing)} of the form {{band > 0.5 ? upper : lower}}")
    if not values["band_low"] < values["f0"] < values["band_high"]:
        raise SimulationError(f"{path}: f0 {values['f0']:.6g} Hz lies outside its S11 band")
    return values
