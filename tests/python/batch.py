"""Batch ngspice runs for the hand checks"""

import math
import os
import re
import shutil
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

import pytest

import lvf
from lvf import CheckError, text

DECKS = lvf.ROOT / "tests/cases/handcheck"
CONFIG = lvf.ROOT / "config/igrav.toml"
POWER_PREFIX = {"fw": 1e-15, "pw": 1e-12, "nw": 1e-9, "uw": 1e-6, "mw": 1e-3, "w": 1.0}


@dataclass
class Cell:
    name: str
    group: object
    ports: list
    inputs: list
    output: str
    supplies: list


def kit_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"


def kit_file(relative):
    path = kit_root() / relative
    if not path.is_file():
        raise CheckError(f"{path}: no such kit file")
    return path


def model_library():
    return kit_file("libs.tech/combined/sky130.lib.spice")


# ngspice prints one of these when it reads a deck: the modes it runs in, or that it runs in none
MODE_NOTE = "Compatibility modes selected"
NO_MODE_NOTE = "No compatibility mode selected"


def kit_mode_line(spinit=None):
    """The `set ngbehavior=...` line of the kit's spinit for libs.tech/combined, which the kit asks to be
    used as .spiceinit. A spinit with no such line, or with two, fails."""
    path = Path(spinit) if spinit else kit_file("libs.tech/combined/spinit")
    if not path.is_file():
        raise CheckError(f"{path}: no such kit file")
    lines = [line.strip() for line in path.read_text().splitlines() if re.match(r"\s*set\s+ngbehavior\s*=", line)]
    if len(lines) != 1:
        raise CheckError(f"{path}: {len(lines)} lines set ngbehavior, expected one")
    return lines[0]


def kit_mode(folder, spinit=None):
    """Writes .spiceinit with the kit's compatibility mode into the folder where ngspice -b runs."""
    (Path(folder) / ".spiceinit").write_text(kit_mode_line(spinit) + "\n")


def cell_netlist():
    return kit_file("libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")


def corner_section(corner):
    """Model library section of a corner, as config/igrav.toml names it."""
    with open(CONFIG, "rb") as handle:
        config = tomllib.load(handle)
    sections = [entry.get("section") for entry in config.get("corner", []) if entry.get("name") == corner]
    if len(sections) != 1 or not sections[0]:
        raise CheckError(f"{CONFIG}: corner {corner} has {len(sections)} entries with a section")
    return sections[0]


def number(group, key, place):
    value = group.get(key)
    if value is None:
        raise CheckError(f"{place} has no {key}")
    try:
        value = float(text(value))
    except ValueError as error:
        raise CheckError(f"{place}: {key} {text(value)!r} is not a number") from error
    if not math.isfinite(value):
        raise CheckError(f"{place}: {key} is not finite")
    return value


def leakage_scale(library):
    """Watts per unit of leakage_power_unit."""
    unit = library.get("leakage_power_unit")
    if unit is None:
        raise CheckError(f"library {lvf.library_name(library)} has no leakage_power_unit")
    match = re.fullmatch(r"\s*(1|10|100)\s*([fpnum]?w)\s*", text(unit).lower())
    if not match:
        raise CheckError(f"leakage_power_unit {text(unit)!r} is not understood")
    return int(match.group(1)) * POWER_PREFIX[match.group(2)]


def voltage_map(library):
    voltages = {}
    for entry in library.get_attributes("voltage_map"):
        if len(entry) != 2:
            raise CheckError(f"voltage_map {entry} is garbled")
        voltages[text(entry[0])] = float(entry[1])
    return voltages


def subckt(netlist, cell):
    """Ports and device lines of a subcircuit in the kit netlist, continuation lines joined."""
    joined = []
    for line in Path(netlist).read_text().splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    for index, line in enumerate(joined):
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1] == cell:
            body = []
            for following in joined[index + 1:]:
                words = following.split()
                if words and words[0].lower() == ".ends":
                    return fields[2:], body
                if words and not words[0].startswith("*"):
                    body.append(words)
            raise CheckError(f"{netlist}: subcircuit {cell} has no .ends")
    raise CheckError(f"{netlist}: no subcircuit {cell}")


def subckt_ports(netlist, cell):
    """Ports of a subcircuit in the kit netlist, continuation lines included."""
    return subckt(netlist, cell)[0]


def internal_nodes(netlist, cell):
    """Nodes of a subcircuit's devices that are not its ports, in order of first use."""
    ports, body = subckt(netlist, cell)
    nodes = []
    for fields in body:
        names = [field for field in fields[1:] if "=" not in field]
        if fields[0][0].lower() == "x":
            terminals = names[:-1]
        elif fields[0][0].lower() == "m":
            terminals = names[:4]
        else:
            raise CheckError(f"{netlist}: {cell} holds {fields[0]}, which is neither a transistor nor a subcircuit call")
        nodes += [name for name in terminals if name not in ports and name not in nodes]
    return nodes


def find_cell(library, name):
    cells = [cell for cell in library.get_groups("cell") if cell.args and text(cell.args[0]) == name]
    if len(cells) != 1:
        raise CheckError(f"library {lvf.library_name(library)} has {len(cells)} cells named {name}")
    return cells[0]


def cell_facts(library, name):
    """Pins, supplies and port order of one written cell against the kit subcircuit."""
    group = find_cell(library, name)
    pins = {text(pin.args[0]): text(pin.get("direction", "")) for pin in group.get_groups("pin")}
    inputs = [pin for pin, direction in pins.items() if direction == "input"]
    outputs = [pin for pin, direction in pins.items() if direction == "output"]
    if not inputs or len(outputs) != 1:
        raise CheckError(f"cell {name} has {len(inputs)} inputs and {len(outputs)} outputs")

    # Take the supply voltages through the pg_pin voltage names
    voltages = voltage_map(library)
    supplies = {}
    for pg_pin in group.get_groups("pg_pin"):
        port = text(pg_pin.args[0])
        voltage_name = pg_pin.get("voltage_name")
        if voltage_name is None or text(voltage_name) not in voltages:
            raise CheckError(f"cell {name} pg_pin {port} has no voltage_name in the voltage_map")
        supplies[port] = voltages[text(voltage_name)]

    # Check the written pins against the kit subcircuit
    ports = subckt_ports(cell_netlist(), name)
    written = set(pins) | set(supplies)
    if set(ports) != written or len(ports) != len(written):
        raise CheckError(f"cell {name}: kit ports {ports} are not the written pins and pg_pins {sorted(written)}")
    return Cell(name, group, ports, inputs, outputs[0], [(port, supplies[port]) for port in ports if port in supplies])


def parse_when(when, inputs):
    """Input levels of a when string such as "!SLEEP&A"."""
    levels = {}
    for term in text(when).split("&"):
        match = re.fullmatch(r"\s*(!?)\s*(\w+)\s*", term)
        if not match or match.group(2) not in inputs or match.group(2) in levels:
            raise CheckError(f"when {text(when)!r} is not a product of the inputs {inputs}")
        levels[match.group(2)] = match.group(1) != "!"
    if set(levels) != set(inputs):
        raise CheckError(f"when {text(when)!r} does not set every input of {inputs}")
    return levels


def full_ramp(library, slew, edge):
    """Time of the full swing of a straight ramp whose threshold time is the slew index."""
    place = f"library {lvf.library_name(library)}"
    lower = number(library, f"slew_lower_threshold_pct_{edge}", place)
    upper = number(library, f"slew_upper_threshold_pct_{edge}", place)
    derate = number(library, "slew_derate_from_library", place)
    if not 0 <= lower < upper <= 100:
        raise CheckError(f"{place}: slew thresholds {lower} and {upper} % of the {edge} edge are not ordered")
    return slew * derate / ((upper - lower) / 100.0)


def render(template, fields):
    """Deck text from a template in tests/cases/handcheck, with every placeholder filled and every field placed."""
    path = DECKS / template
    if not path.is_file():
        raise CheckError(f"{path}: no such template")
    body = path.read_text()
    wanted = set(re.findall(r"\{(\w+)\}", body))
    if wanted - set(fields):
        raise CheckError(f"{path}: no value for {sorted(wanted - set(fields))}")
    if set(fields) - wanted:
        raise CheckError(f"{path}: no place for {sorted(set(fields) - wanted)}")
    return re.sub(r"\{(\w+)\}", lambda match: str(fields[match.group(1)]), body)


def run(deck):
    """Runs ngspice -b on a deck in the kit's compatibility mode and returns its output, failing on any error."""
    deck = Path(deck)
    program = shutil.which("ngspice")
    if program is None:
        raise CheckError("ngspice is not on PATH")
    kit_mode(deck.parent)
    result = subprocess.run([program, "-b", deck.name], cwd=deck.parent, capture_output=True, text=True)
    printed = result.stdout + result.stderr
    deck.with_suffix(".log").write_text(printed)

    # An error line can come with exit status 0, for example a failed meas
    errors = [line.strip() for line in printed.splitlines() if line.strip().lower().startswith("error")]
    if result.returncode != 0 or errors:
        raise CheckError(f"ngspice -b {deck} exited with {result.returncode}: {errors or result.stderr.strip()[-500:]}")
    if MODE_NOTE not in printed or NO_MODE_NOTE in printed:
        raise CheckError(f"ngspice -b {deck} did not read the deck in the kit's compatibility mode ({kit_mode_line()})")
    return result.stdout


def parse_values(output, names, source):
    """Values of `name = value` lines, exactly one line a name."""
    values = {}
    for name in names:
        lines = [line for line in output.splitlines() if re.match(rf"\s*{re.escape(name)}\s*=", line, re.IGNORECASE)]
        if len(lines) != 1:
            raise CheckError(f"{source}: {len(lines)} lines give {name}, expected one")
        fields = lines[0].split("=", 1)[1].split()
        try:
            value = float(fields[0])
        except (IndexError, ValueError) as error:
            raise CheckError(f"{source}: {name} cannot be read from {lines[0].strip()!r}") from error
        if not math.isfinite(value):
            raise CheckError(f"{source}: {name} is not finite in {lines[0].strip()!r}")
        values[name] = value
    return values


def relative_error(written, simulated, place):
    """Written over simulated, less one."""
    if not (math.isfinite(simulated) and simulated > 0):
        raise CheckError(f"{place}: the simulated value {simulated!r} is not positive")
    return written / simulated - 1.0


def within(written, simulated, tolerance, place):
    error = relative_error(written, simulated, place)
    return error, abs(error) <= tolerance


def is_written_mean(written, states):
    """Whether a written mean equals the mean of written states, each rounded to the last place."""
    if not states:
        return False
    return abs(written - sum(states) / len(states)) <= lvf.LAST_PLACE * (1 + 1e-6)


def kit_fields(library, cell):
    """Template fields that every hand-check deck shares."""
    return {
        "cell": cell.name,
        "model_library": model_library(),
        "section": corner_section(lvf.library_corner(library)),
        "netlist": cell_netlist(),
        "temperature": number(library, "nom_temperature", f"library {lvf.library_name(library)}"),
        "supplies": "\n".join(f"v{port.lower()} {port} 0 {volts}" for port, volts in cell.supplies),
        "ports": " ".join(cell.ports),
    }


def cell_cases(items, scope=None):
    """pytest cases (path, cell, item) for every written cell, where items(inputs, cell group) gives the cell's items.
    With scope, a function of the corner such as lvf.scope_cells, only the cells that it gives for the library's
    corner have cases. A library that cannot be read or holds no cell, a corner whose scope cannot be read, and a
    cell with no input each give a failing case, and so does a cell whose items cannot be worked out, with the
    error as its item."""
    cases = []
    for path in lvf.library_paths():
        try:
            library = lvf.read_library(path)
            cells = library.get_groups("cell")
        except CheckError:
            cases.append(pytest.param(path, None, None, id=f"{path}-unreadable"))
            continue
        try:
            wanted = scope(lvf.library_corner(library)) if scope else None
        except CheckError as error:
            cases.append(pytest.param(path, error, error, id=f"{path}-no-scope"))
            continue
        for cell in cells:
            name = text(cell.args[0]) if cell.args else None
            if wanted is not None and name not in wanted:
                continue
            inputs = [text(pin.args[0]) for pin in cell.get_groups("pin") if text(pin.get("direction", "")) == "input"]
            place = f"{path.parent.name}-{name}"
            if not inputs:
                cases.append(pytest.param(path, name, None, id=f"{place}-none"))
                continue
            try:
                found = items(inputs, cell)
            except CheckError as error:
                cases.append(pytest.param(path, name, error, id=f"{place}-garbled"))
                continue
            cases.extend(pytest.param(path, name, item, id=f"{place}-{item}") for item in found)
        if not cells:
            cases.append(pytest.param(path, None, None, id=f"{path}-no-cell"))
    if not lvf.library_paths():
        cases.append(pytest.param(None, None, None, id="no-library"))
    return cases


def log_scope(log, path, check):
    """Logs the cells of a library's corner that a hand check runs on and those it leaves to make all."""
    assert path is not None, "no written Liberty: set IGRAV_LIBS or run make lib"
    corner = lvf.library_corner(lvf.read_library(path))
    scope = lvf.scope_cells(corner)
    rest = [cell for cell in lvf.configured_cells() if cell not in scope]
    log.info("%s: IGRAV_SCOPE %s, the %s at %s run on %s", path, lvf.scope_name(), check, corner, ", ".join(scope) or "no cell")
    if rest:
        log.info("%s: the %s of %s are left to make all", path, check, ", ".join(rest))
    return scope, rest


def check_item(item):
    """Raises the error that a garbled cell left as its item."""
    if isinstance(item, CheckError):
        raise item


def seconds(value):
    return f"{value:.9e}"


def ramp_times(library, slew, start, settle):
    """Rising ramp from start, falling ramp after settle, and the stop time, in seconds."""
    times = {"rise_start": start}
    times["rise_end"] = start + full_ramp(library, slew, "rise")
    times["fall_start"] = times["rise_end"] + settle
    times["fall_end"] = times["fall_start"] + full_ramp(library, slew, "fall")
    times["stop"] = times["fall_end"] + settle
    return times
