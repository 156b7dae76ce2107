"""The model bench's decks: block parameters on the schematic, transistor gain on the extraction."""

import re
import subprocess
from pathlib import Path

from . import netlist
from .errors import SimulationError

LEVELS_DBM = (-48, -44, -40, -36)
TRANSCAPACITANCES = tuple(f"c{x}{y}" for x in "gdsb" for y in "gdsb")
DEVICE_QUANTITIES = ("gm", "gmbs", "gds", "cgso", "cgdo", "cgbo", "capbd", "capbs", "nrs", "nrd",
                     "id", "vgs", "vds", "vbs") + TRANSCAPACITANCES

# model device suffix, netlist file, subcircuit (None at top level), instance, path in the deck
DEVICES = (
    ("1", netlist.CORE, "lna_core", "XM1", "xdut.xcore.xm1"),
    ("1D", netlist.CORE, "lna_core", "XM1D", "xdut.xcore.xm1d"),
    ("2", netlist.CORE, "lna_core", "XM2", "xdut.xcore.xm2"),
    ("3", netlist.CORE, "lna_core", "XM3", "xdut.xcore.xm3"),
    ("4", netlist.CORE, "lna_core", "XM4", "xdut.xcore.xm4"),
    ("BI", netlist.CORE, "lna_core", "XMBI", "xdut.xcore.xmbi"),
    ("BT", netlist.CORE, "lna_core", "XMBT", "xdut.xcore.xmbt"),
    ("_mixp", netlist.SURROUNDINGS, None, "XMIXER_P", "xmixer_p"),
    ("_mixn", netlist.SURROUNDINGS, None, "XMIXER_N", "xmixer_n"),
)

# bank switches, at VDS = 0 and read as their channel and capacitances, with no drain noise run
SWITCHES = ("BI", "BT")

# the switch gates that each run prints, as a fraction of the macro's supply
BANK_GATES = ("xdut.xcore.gbi", "xdut.xcore.gbt")


def device_lines(switches=True):
    """Each device's netlist line, as the schematic gives it."""
    lines_of = {}
    for suffix, path, cell, instance, _ in DEVICES:
        if not switches and suffix in SWITCHES:
            continue
        lines = netlist.logical_lines(path.read_text())
        if cell:
            lines = netlist.subckt(lines, cell, path)
        line = next((line for line in lines if line.split()[0].upper() == instance), None)
        if line is None:
            raise SimulationError(f"{path}: no device {instance}")
        lines_of[suffix] = line
    return lines_of


def device_model(line):
    return [word for word in line.split()[1:] if "=" not in word][-1]


def device_probes():
    """ngspice's name of each device's BSIM4 instance, from the kit model that the netlist gives it."""
    paths = {suffix: deck_path for suffix, _, _, _, deck_path in DEVICES}
    return {suffix: f"m.{paths[suffix]}.m{device_model(line)}".lower()
            for suffix, line in device_lines().items()}


def device_noise_deck(header, biases, f0):
    """Each device alone at its terminal voltages in the macro, its drain held, for its drain noise.

    H_n copies the drain current onto a node at 1 V/A, so the noise run at that node
    reads the short-circuit drain noise in A/sqrt(Hz).
    """
    amplifiers = device_lines(switches=False)
    lines = ["* drain noise of each model device alone at its operating point", f".include {header}", ""]
    for suffix, line in amplifiers.items():
        words = line.split()
        model = device_model(line)
        sizes = " ".join(word for word in words[1:] if "=" in word)
        name = suffix.lower()
        vgs, vds, vbs = (biases[suffix][quantity] for quantity in ("vgs", "vds", "vbs"))
        lines += [
            f"Xn_{name} nd_{name} ng_{name} 0 nb_{name} {model} {sizes}",
            f"Vd_{name} nd_{name} 0 dc {vds:.6g}",
            f"Vg_{name} ng_{name} 0 dc {vgs:.6g} ac 1",
            f"Vb_{name} nb_{name} 0 dc {vbs:.6g}",
            f"H_{name} hn_{name} 0 Vd_{name} 1",
            "",
        ]
    lines += [".control", "set num_threads=1", "op"]
    for suffix, line in amplifiers.items():
        name = suffix.lower()
        lines.append(f"let alone{name}_id = @m.xn_{name}.m{device_model(line)}[id]".lower())
        lines.append(f"print alone{name}_id")
    for suffix in amplifiers:
        name = suffix.lower()
        lines += [f"noise v(hn_{name}) vg_{name} lin 1 {f0:.8g} {f0:.8g}", f"write drain_noise_{name}.raw"]
    lines += [".endc", "", ".end"]
    return "\n".join(lines) + "\n"


def vector_name(suffix, quantity):
    return f"op{suffix}_{quantity}".lower()


def passive_name(passive):
    return passive.symbol.lower()


def band_lines(band):
    """The band state, its frequencies from the band include, and BAND's driver.

    fixture_body() leaves the fixture's includes out, the band include with them.
    """
    return [
        f".param band={band}",
        f".include {netlist.BAND}",
        "Vband band_drive 0 {band > 0.5 ? vdd : 0}",
    ]


F0_LINES = ["let f0_mhz = f0/1e6", "print f0_mhz"]


def parameter_deck(header, kit_cells, band):
    """Operating points, passives alone, the two noise runs and the amplitude sweep, on the schematic macro."""
    passives = netlist.core_passives() + netlist.surrounding_passives()
    probes = device_probes()

    lines = [
        "* model parameters on the schematic macro",
        f".include {header}",
        f".include {kit_cells}",
        f".param band={band}",
        f".include {netlist.FIXTURE}",
        "Vband band_drive 0 {band > 0.5 ? vdd : 0}",
        "",
        "Vrf emf 0 dc 0 ac 1 sin(0 1m {f0})",
        "Vsupply vdd_src 0 {vdd}",
        "Ven en_drive 0 {vdd}",
        "Vtest test_drive 0 0",
        "",
        "* each passive alone at its netlist size, driven at one end",
    ]
    for passive in passives:
        name = passive_name(passive)
        body = " 0" if passive.kind == "res" else ""
        lines.append(f"Vt_{name} t_{name} 0 dc 0 ac 1")
        lines.append(f"Xt_{name} t_{name} 0{body} {passive.model} w={passive.w:g} l={passive.l:g}")

    lines += [
        "",
        "* record clock of the p1db bench, one breakpoint every fortieth of a period",
        ".param record_start=140n record_stop=160n",
        ".csparam record_start={record_start} record_stop={record_stop}",
        "Vstep step 0 pulse(0 1 {record_start} {period/40} {period/40} {period/40} {3*period/40})",
        "Rstep step 0 1k",
        "",
        ".control",
        "set num_threads=1",
        *F0_LINES,
        "",
        "* operating points",
        "op",
    ]
    names = []
    for suffix, probe in probes.items():
        for quantity in DEVICE_QUANTITIES:
            name = vector_name(suffix, quantity)
            lines.append(f"let {name} = @{probe}[{quantity}]")
            names.append(name)
    lines += [f"print {name}" for name in names]
    lines.append("* diffusion sheet resistance of each device's model bin, for its drain and source resistors")
    for suffix, probe in probes.items():
        lines += [f"echo sheet_resistance_of {suffix}", f"showmod {probe} : rsh"]

    lines += ["", "* passives at f0", "ac lin 1 $&f0 $&f0"]
    for passive in passives:
        name = passive_name(passive)
        lines.append(f"let yt_{name}_re = real(-i(vt_{name}))")
        lines.append(f"let yt_{name}_im = imag(-i(vt_{name}))")
        lines.append(f"print yt_{name}_re yt_{name}_im")

    lines += [
        "",
        "* stage one's noise at X, then both stages' at the output, device by device",
        "noise v(xdut.x) vrf lin 1 $&f0 $&f0 1",
        "write noise_x.raw",
        "noise v(rf_outp,rf_outn) vrf lin 1 $&f0 $&f0 1",
        "write noise_out.raw",
        "",
        "* amplitude sweep, each level settled as in the p1db bench",
        "set wr_singlescale",
        "save v(emf) v(xdut.x) v(rf_outp) v(rf_outn)",
        f"foreach level {' '.join(str(level) for level in LEVELS_DBM)}",
        "  let amplitude = sqrt(8*50*1e-3*10^($level/10))",
        "  alter @vrf[sin] = [ 0 $&amplitude $&f0 ]",
        "  tran 1n $&record_stop $&record_start",
        "  write compression_{$level}.raw v(emf) v(xdut.x) v(rf_outp) v(rf_outn)",
        "  destroy all",
        "end",
        ".endc",
        "",
        ".end",
    ]
    return "\n".join(lines) + "\n", passives, probes


def bank_gate_names():
    return [f"bank_gate_{path.rsplit('.', 1)[1]}" for path in BANK_GATES]


def bank_gate_lines():
    """Each bank switch's gate over the macro's VDD pin, from the operating point."""
    names = bank_gate_names()
    lines = [f"let {name} = v({path})/v(vdd)" for name, path in zip(names, BANK_GATES)]
    return lines + [f"print {' '.join(names)}"]


def gain_deck(header, cells, kit_cells, band):
    """The whole macro with the extracted lna_core, driven as in the sp bench."""
    lines = [
        "* transistor gain and balance of the macro on the extracted lna_core",
        f".include {header}",
        f".include {cells}",
        f".include {kit_cells}",
        f".include {netlist.INDUCTORS}",
        netlist.top_level(),
        f".include {netlist.SURROUNDINGS}",
        netlist.fixture_body(),
        *band_lines(band),
        "* EMF of 2 V, so half the EMF is 1 V",
        "Vrf emf 0 dc 0 ac 2",
        "Vsupply vdd_src 0 {vdd}",
        "Ven en_drive 0 {vdd}",
        "Vtest test_drive 0 0",
        "",
        ".control",
        "set num_threads=1",
        *F0_LINES,
        "op",
        *bank_gate_lines(),
        "ac lin 1 $&f0 $&f0",
        "let gain_db = db(v(rf_outp) - v(rf_outn))",
        "let imbalance_db = abs(db(v(rf_outp)/v(rf_outn)))",
        "let phase_error_deg = abs(180 - abs(180/pi*cph(v(rf_outp)/v(rf_outn))))",
        "print gain_db imbalance_db phase_error_deg",
        "ac lin 21 $&band_low $&band_high",
        "let zin = v(src)/((v(emf) - v(src))/50)",
        "let s11_db = vecmax(db((zin - 50)/(zin + 50)))",
        "print s11_db",
        ".endc",
        "",
        ".end",
    ]
    return "\n".join(lines) + "\n"


FAILURE = re.compile(r"^\s*error\b|simulation interrupted|timestep too small|transient op|"
                     r"singular matrix|no simulations run|cannot find|could not find", re.I | re.M)
PRINTED = re.compile(r"^\s*([a-z_][\w]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?|nan|-?inf)\s*$",
                     re.I | re.M)


def run_ngspice(folder, deck_name, text):
    """Run a deck in batch mode and return its log, or raise with the log's failing lines."""
    folder = Path(folder)
    deck = folder / deck_name
    deck.write_text(text)
    log = deck.with_suffix(".log")
    errors = deck.with_suffix(".err")
    # stderr apart, because its notes would split printed lines
    with open(log, "w") as stream, open(errors, "w") as error_stream:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream,
                                stderr=error_stream)
    output = log.read_text(errors="replace")
    both = output + "\n" + errors.read_text(errors="replace")
    failing = [line.strip() for line in both.splitlines() if FAILURE.search(line)]
    if result.returncode != 0 or failing:
        detail = "; ".join(failing[:5]) or f"exit status {result.returncode}"
        raise SimulationError(f"{deck}: ngspice failed ({detail}), see {log} and {errors}")
    return output


def sheet_resistances(output, suffixes, source):
    """rsh from the showmod listing that follows each device's marker line."""
    values, current = {}, None
    for line in output.splitlines():
        words = line.split()
        if len(words) == 2 and words[0] == "sheet_resistance_of":
            current = words[1]
        elif current is not None and len(words) == 2 and words[0] == "rsh":
            try:
                values[current] = float(words[1])
            except ValueError:
                raise SimulationError(f"{source}: rsh of device {current} reads {words[1]!r}") from None
            current = None
    missing = [suffix for suffix in suffixes if suffix not in values]
    if missing:
        raise SimulationError(f"{source}: no rsh listed for device {', '.join(missing)}")
    return values


def printed_values(output, names, source):
    """The last value printed under each name; a missing or non-finite one raises."""
    found = {}
    for match in PRINTED.finditer(output):
        found[match.group(1).lower()] = float(match.group(2))
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise SimulationError(f"{source}: ngspice printed no {', '.join(missing[:8])}"
                              + (f" and {len(missing) - 8} more" if len(missing) > 8 else ""))
    values = {name: found[name.lower()] for name in names}
    bad = [name for name, value in values.items() if value != value or abs(value) == float("inf")]
    if bad:
        raise SimulationError(f"{source}: ngspice printed non-finite {', '.join(bad)}")
    return values
