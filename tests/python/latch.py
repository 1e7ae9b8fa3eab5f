"""Latch waveforms and criteria for the hand checks"""

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

import batch
import lvf
from lvf import CheckError

# Share of the supply within which Q counts as sitting on a rail
RAIL_BAND = 0.1


@dataclass(frozen=True)
class Thresholds:
    """Delay and slew thresholds as shares of the supply, and the slew derate."""
    input_rise: float
    input_fall: float
    output_rise: float
    output_fall: float
    lower_rise: float
    lower_fall: float
    upper_rise: float
    upper_fall: float
    derate: float

    @staticmethod
    def of(library):
        place = f"library {lvf.library_name(library)}"
        share = lambda key: batch.number(library, key, place) / 100.0
        thresholds = Thresholds(
            share("input_threshold_pct_rise"), share("input_threshold_pct_fall"),
            share("output_threshold_pct_rise"), share("output_threshold_pct_fall"),
            share("slew_lower_threshold_pct_rise"), share("slew_lower_threshold_pct_fall"),
            share("slew_upper_threshold_pct_rise"), share("slew_upper_threshold_pct_fall"),
            batch.number(library, "slew_derate_from_library", place),
        )
        for edge in ("rise", "fall"):
            lower, upper = getattr(thresholds, f"lower_{edge}"), getattr(thresholds, f"upper_{edge}")
            if not 0 <= lower < upper <= 1:
                raise CheckError(f"{place}: slew thresholds of the {edge} edge are not ordered")
        if not thresholds.derate > 0:
            raise CheckError(f"{place}: slew_derate_from_library {thresholds.derate} is not positive")
        return thresholds

    def ramp(self, slew, rising):
        """Full swing of a straight ramp whose library slew is `slew`."""
        if not (math.isfinite(slew) and slew > 0):
            raise CheckError(f"slew {slew!r} s is not a positive time")
        lower, upper = (self.lower_rise, self.upper_rise) if rising else (self.lower_fall, self.upper_fall)
        return slew * self.derate / (upper - lower)

    def to_input(self, rising):
        """Share of a full input ramp that passes before the input crosses its delay threshold."""
        return self.input_rise if rising else 1.0 - self.input_fall

    def output(self, rising):
        return self.output_rise if rising else self.output_fall


def read_waveforms(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames, by the names asked for."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such waveform file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise CheckError(f"{path}: {len(lines)} lines, too few for a header and a waveform")
    header = [name.lower() for name in lines[0]]
    missing = [name for name in names if name.lower() not in header]
    if header[0] != "time" or missing:
        raise CheckError(f"{path}: line 1 gives columns {lines[0]}, not time and {missing or list(names)}")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        try:
            row = [float(field) for field in fields]
        except ValueError as error:
            raise CheckError(f"{path}: line {number} cannot be read: {error}") from error
        if len(row) != len(header) or not all(math.isfinite(value) for value in row):
            raise CheckError(f"{path}: line {number} holds {len(row)} values for {len(header)} columns, or one that is not finite")
        rows.append(row)
    table = np.array(rows)
    if np.any(np.diff(table[:, 0]) < 0):
        raise CheckError(f"{path}: time runs backwards")
    return {name: table[:, header.index(name.lower())] for name in ["time", *names]}


def check_waveform(time, values):
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    if time.shape != values.shape or time.ndim != 1 or len(time) < 2:
        raise CheckError(f"a waveform of {values.shape} values on {time.shape} time points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))) or np.any(np.diff(time) < 0):
        raise CheckError("a waveform holds a value that is not finite, or its time runs backwards")
    return time, values


def value_at(time, values, at):
    time, values = check_waveform(time, values)
    if not time[0] <= at <= time[-1]:
        raise CheckError(f"{at:.4e} s lies outside the waveform, {time[0]:.4e} to {time[-1]:.4e} s")
    return float(np.interp(at, time, values))


def crossing(time, values, level, rising, after):
    """First time at or after `after` at which the waveform crosses `level` in its direction, or None."""
    time, values = check_waveform(time, values)
    before, following = values[:-1], values[1:]
    if rising:
        crosses = (before < level) & (following >= level)
    else:
        crosses = (before > level) & (following <= level)
    for index in np.flatnonzero(crosses & (time[1:] >= after)):
        at = time[index] + (level - before[index]) * (time[index + 1] - time[index]) / (following[index] - before[index])
        if at >= after:
            return float(at)
    return None


def rail(high, supply):
    return supply if high else 0.0


def on_rail(level, high, supply):
    return abs(level - rail(high, supply)) <= RAIL_BAND * supply


def check_stored(time, output, at, stored, supply, place):
    """Fails unless Q sits on the rail of the stored value at `at`."""
    level = value_at(time, output, at)
    if not on_rail(level, stored, supply):
        raise CheckError(f"{place}: Q is at {level:.4f} V at {at:.4e} s, where it must hold {'high' if stored else 'low'}")


def edge(time, data, output, rising, after, supply, thresholds):
    """Delay from the data crossing to the output crossing in the same direction, and the output transition."""
    data_at = crossing(time, data, (thresholds.input_rise if rising else thresholds.input_fall) * supply, rising, after)
    output_at = crossing(time, output, thresholds.output(rising) * supply, rising, after)
    lower, upper = (thresholds.lower_rise, thresholds.upper_rise) if rising else (thresholds.lower_fall, thresholds.upper_fall)
    slew_ends = [crossing(time, output, share * supply, rising, after) for share in (lower, upper)]
    if data_at is None or output_at is None or None in slew_ends:
        raise CheckError(f"no whole {'rising' if rising else 'falling'} edge of D and Q after {after:.4e} s")
    return output_at - data_at, abs(slew_ends[1] - slew_ends[0]) / thresholds.derate


def setup_delay(time, data, output, rising, after, supply, thresholds):
    """Time from the threshold crossing of D to that of Q in the same direction, both the first after
    `after`, or None when Q does not cross. A D that does not cross is a broken run."""
    data_level = (thresholds.input_rise if rising else thresholds.input_fall) * supply
    data_at = crossing(time, data, data_level, rising, after)
    if data_at is None:
        raise CheckError(f"D does not cross {data_level:.3f} V after {after:.4e} s")
    output_at = crossing(time, output, thresholds.output(rising) * supply, rising, after)
    return None if output_at is None else output_at - data_at


def setup_passes(time, data, output, rising, after, reference, growth, supply, thresholds):
    """Q takes the new value less than (1 + growth) times the transparent delay after D, and ends on the new rail."""
    if not (math.isfinite(reference) and reference > 0):
        raise CheckError(f"transparent delay {reference!r} s is not a positive time")
    delay = setup_delay(time, data, output, rising, after, supply, thresholds)
    if delay is None:
        return False
    return on_rail(value_at(time, output, time[-1]), rising, supply) and delay < (1.0 + growth) * reference


def hold_deviation(time, output, stored, after, supply):
    """Greatest distance of Q from the stored rail from `after` to the end, in volts."""
    time, output = check_waveform(time, output)
    target = rail(stored, supply)
    worst = abs(value_at(time, output, after) - target)
    later = output[time >= after]
    return max(worst, float(np.max(np.abs(later - target)))) if len(later) else worst


def hold_passes(time, output, stored, after, glitch, supply):
    """Q keeps the stored value, never leaving its rail by more than `glitch` of the swing."""
    return hold_deviation(time, output, stored, after, supply) <= glitch * supply


def pulse_passes(time, output, new, after, supply, thresholds):
    """Q crosses its threshold toward the new value after `after` and is on the new rail at the end."""
    if crossing(time, output, thresholds.output(new) * supply, new, after) is None:
        return False
    return on_rail(value_at(time, output, time[-1]), new, supply)


def latch_pins(cell_group, inputs, output):
    """Data and enable pins of the written latch group, and the output that is its state, or None without a latch."""
    latches = cell_group.get_groups("latch")
    if not latches:
        return None
    if len(latches) != 1 or len(latches[0].args) != 2:
        raise CheckError(f"cell {lvf.text(cell_group.args[0])} holds {len(latches)} latch groups, or one without two variables")
    state = lvf.text(latches[0].args[0])
    pins = {}
    for key in ("data_in", "enable"):
        value = latches[0].get(key)
        if value is None or not re.fullmatch(r"\w+", lvf.text(value).strip()) or lvf.text(value).strip() not in inputs:
            raise CheckError(f"latch {key} {None if value is None else lvf.text(value)!r} is not one input pin of {inputs}")
        pins[key] = lvf.text(value).strip()
    function = None
    for pin in cell_group.get_groups("pin"):
        if lvf.text(pin.args[0]) == output:
            function = lvf.text(pin.get("function", "")).strip()
    if function != state:
        raise CheckError(f"output {output} has function {function!r}, not the latch state {state!r}")
    if pins["data_in"] == pins["enable"]:
        raise CheckError(f"latch data_in and enable are both {pins['enable']}")
    return pins["data_in"], pins["enable"]


@dataclass
class Case:
    """One latch instance of a deck, with its enable and data waveforms as (time, volts) corners."""
    name: str
    enable: list
    data: list


def pwl(corners):
    """Source text of a piecewise-linear waveform, its times strictly rising as written."""
    times = [batch.seconds(at) for at, _ in corners]
    if any(float(later) <= float(earlier) for earlier, later in zip(times, times[1:])) or float(times[0]) < 0:
        raise CheckError(f"waveform corners {corners} are not in time order")
    return " ".join(f"{at} {volts:.6g}" for at, (_, volts) in zip(times, corners))


def run_cases(library, cell, pins, cases, load, step, stop, purpose, folder, nodes=()):
    """Runs every case as its own instance of the cell in one ngspice -b transient and returns the
    waveforms of each case's data, enable and output, with the time and any internal `nodes` of the
    instance, by case name."""
    data, enable = pins
    supplies = {port for port, _ in cell.supplies}
    lines = []
    for case in cases:
        if not re.fullmatch(r"[a-z0-9_]+", case.name):
            raise CheckError(f"case name {case.name!r} is not a plain node suffix")
        node = lambda port: port if port in supplies else f"{port.lower()}_{case.name}"
        lines += [
            f"venable_{case.name} {node(enable)} 0 pwl({pwl(case.enable)})",
            f"vdata_{case.name} {node(data)} 0 pwl({pwl(case.data)})",
            f"x{case.name} {' '.join(node(port) for port in cell.ports)} {cell.name}",
            f"cload_{case.name} {node(cell.output)} 0 {load:.6e}",
        ]
    vectors = [f"v({pin.lower()}_{case.name})" for case in cases for pin in (data, enable, cell.output)]
    vectors += [f"v(x{case.name}.{node.lower()})" for case in cases for node in nodes]
    fields = batch.kit_fields(library, cell)
    del fields["ports"]
    fields.update(
        purpose=purpose,
        cases="\n".join(lines),
        step=batch.seconds(step),
        stop=batch.seconds(stop),
        waveforms="waveforms.txt",
        vectors=" ".join(vectors),
    )
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "latch.sp"
    deck.write_text(batch.render("latch.sp", fields))
    (folder / "waveforms.txt").unlink(missing_ok=True)
    batch.run(deck)
    columns = read_waveforms(folder / "waveforms.txt", vectors)
    return {
        case.name: {
            "time": columns["time"],
            **{role: columns[f"v({pin.lower()}_{case.name})"] for role, pin in (("data", data), ("enable", enable), ("output", cell.output))},
            **{node: columns[f"v(x{case.name}.{node.lower()})"] for node in nodes},
        }
        for case in cases
    }


def write_state(library, cell, pins, data_high, stored, load, folder):
    """Node voltages of the cell at the end of a transient that stores `stored` in the open latch,
    closes it and sets D to `data_high`, by node name, Q included."""
    supply = batch.number(library, "nom_voltage", f"library {lvf.library_name(library)}")
    lead, ramp, wait = 0.2e-9, 20e-12, 1e-9
    enable_wave = [(0.0, supply), (lead, supply), (lead + ramp, 0.0)]
    data_wave = [(0.0, rail(stored, supply)), (lead + ramp + wait, rail(stored, supply)), (lead + 2 * ramp + wait, rail(data_high, supply))]
    nodes = batch.internal_nodes(batch.cell_netlist(), cell.name)
    stop = lead + 2 * ramp + 2 * wait
    case = Case("state", enable_wave, data_wave)
    wave = run_cases(library, cell, pins, [case], load, ramp / 20, stop, "stored state", folder, nodes)["state"]
    check_stored(wave["time"], wave["output"], stop, stored, supply, f"{cell.name} after writing Q {'high' if stored else 'low'}")
    found = {node: float(wave[node][-1]) for node in nodes}
    found[cell.output] = float(wave["output"][-1])
    return found

