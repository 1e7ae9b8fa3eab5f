"""LVF read-back helpers"""

import csv
import glob
import io
import math
import os
import re
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty

ROOT = Path(__file__).resolve().parents[2]

# The writer prints every number with ten decimals, so one unit of the last place is 1e-10
DECIMALS = 10
LAST_PLACE = 10.0 ** -DECIMALS

NOMINAL = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
SIGMA_TYPES = ("early", "late")
DELAY_TIMING_TYPES = ("combinational", "rising_edge", "falling_edge")
# the latch's constraint groups carry no delay tables
CONSTRAINT_TIMING_TYPES = ("setup_falling", "hold_falling", "min_pulse_width")
TABLE_QUANTITY = {
    "cell_rise": ("delay", "rise"),
    "cell_fall": ("delay", "fall"),
    "rise_transition": ("transition", "rise"),
    "fall_transition": ("transition", "fall"),
}
TIME_PREFIX = {"fs": 1e-15, "ps": 1e-12, "ns": 1e-9, "us": 1e-6}
CAPACITANCE_PREFIX = {"ff": 1e-15, "pf": 1e-12, "nf": 1e-9}


class CheckError(Exception):
    pass


def whole_text(path):
    """Text of a file that igrav wrote. Each ends with a newline, so a last line without one was cut short."""
    path = Path(path)
    try:
        with open(path, newline="") as handle:
            text = handle.read()
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError(f"{path} cannot be read: {error}") from error
    if text and not text.endswith("\n"):
        raise CheckError(f"{path}: line {text.count(chr(10)) + 1} has no newline at its end, so the file was cut short")
    return text


def text(value):
    """Attribute or group name without its quotes."""
    return str(getattr(value, "value", value))


def library_paths():
    """Libraries named by IGRAV_LIBS, or every merged library under build/lib."""
    names = os.environ.get("IGRAV_LIBS", "").split()
    if names:
        return [Path(name) for name in names]
    return [Path(name) for name in sorted(glob.glob(str(ROOT / "build/lib/*/igrav_lpflow_*.lib")))]


def read_library(path):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such file")
    try:
        return parse_liberty(path.read_text())
    except Exception as error:
        raise CheckError(f"{path}: liberty-parser cannot read it: {error}") from error


def time_scale(unit):
    """Seconds per unit of a time_unit such as "1ns"."""
    match = re.fullmatch(r"\s*(1|10|100)\s*([fpnu]s)\s*", text(unit).lower())
    if not match:
        raise CheckError(f"time_unit {text(unit)!r} is not understood")
    return int(match.group(1)) * TIME_PREFIX[match.group(2)]


def capacitance_scale(library):
    """Farads per unit of capacitive_load_unit."""
    units = library.get_attributes("capacitive_load_unit")
    if len(units) != 1 or len(units[0]) != 2:
        raise CheckError(f"capacitive_load_unit is missing or garbled: {units}")
    value, prefix = units[0]
    prefix = text(prefix).lower()
    if prefix not in CAPACITANCE_PREFIX:
        raise CheckError(f"capacitive_load_unit {prefix!r} is not understood")
    return float(value) * CAPACITANCE_PREFIX[prefix]


def library_name(library):
    if not library.args:
        raise CheckError("the library group has no name")
    return text(library.args[0])


def library_corner(library):
    name = library_name(library)
    match = re.fullmatch(r"igrav_lpflow_(\w+)", name)
    if not match:
        raise CheckError(f"library {name} is not named igrav_lpflow_<corner>")
    return match.group(1)


def library_time_scale(library):
    units = library.get_attributes("time_unit")
    if len(units) != 1:
        raise CheckError(f"library {library_name(library)} has {len(units)} time_unit attributes")
    return time_scale(units[0])


def delay_timings(library):
    """Every delay timing group of every cell as (cell, pin, timing), after checking its type. Constraint groups are passed over."""
    cells = library.get_groups("cell")
    if not cells:
        raise CheckError(f"library {library_name(library)} has no cell")
    found = []
    for cell in cells:
        count = 0
        for pin in cell.get_groups("pin"):
            for timing in pin.get_groups("timing"):
                timing_type = text(timing.get("timing_type", "combinational"))
                if timing_type in CONSTRAINT_TIMING_TYPES:
                    continue
                if timing_type not in DELAY_TIMING_TYPES:
                    raise CheckError(f"cell {text(cell.args[0])} pin {text(pin.args[0])}: timing_type {timing_type} has no read-back rule")
                found.append((text(cell.args[0]), text(pin.args[0]), timing))
                count += 1
        if count == 0:
            raise CheckError(f"cell {text(cell.args[0])} has no delay timing group")
    return found


def arc_name(cell, pin, timing):
    return f"cell {cell} pin {pin} timing from {text(timing.get('related_pin'))}"


def table(group):
    """index_1, index_2 and values of one table group, with their shapes checked."""
    arrays = []
    for key in ("index_1", "index_2", "values"):
        if key not in group:
            raise CheckError(f"{group.group_name} has no {key}")
        arrays.append(group.get_array(key))
    index_1, index_2, values = arrays
    if index_1.shape[0] != 1 or index_2.shape[0] != 1:
        raise CheckError(f"{group.group_name} has an index of more than one row")
    index_1, index_2 = index_1[0], index_2[0]
    if values.shape != (len(index_1), len(index_2)):
        raise CheckError(f"{group.group_name} holds {values.shape} values on a {len(index_1)} x {len(index_2)} grid")
    return index_1, index_2, values


def timing_tables(timing):
    """The four NLDM tables and the eight sigma tables of a timing group, by (name, sigma_type)."""
    tables = {}
    for group in timing.groups:
        name = group.group_name
        if name in NOMINAL:
            key = (name, None)
        elif name.startswith("ocv_sigma_") and name[len("ocv_sigma_"):] in NOMINAL:
            key = (name[len("ocv_sigma_"):], text(group.get("sigma_type", "")))
            if key[1] not in SIGMA_TYPES:
                raise CheckError(f"{name} has sigma_type {key[1]!r}, not early or late")
        else:
            continue
        if key in tables:
            raise CheckError(f"{name} {key[1] or ''} is given twice")
        tables[key] = table(group)
    return tables


def readback_problems(library):
    """Problems of the sigma set of every delay arc: presence, axes, finite values, signs."""
    problems = []
    for cell, pin, timing in delay_timings(library):
        place = arc_name(cell, pin, timing)
        try:
            tables = timing_tables(timing)
        except CheckError as error:
            problems.append(f"{place}: {error}")
            continue
        for name in NOMINAL:
            if (name, None) not in tables:
                problems.append(f"{place}: {name} is missing")
                continue
            index_1, index_2, values = tables[(name, None)]
            if not np.all(np.isfinite(values)):
                problems.append(f"{place}: {name} holds a value that is not finite")
            for sigma_type in SIGMA_TYPES:
                sigma = tables.get((name, sigma_type))
                if sigma is None:
                    problems.append(f"{place}: ocv_sigma_{name} {sigma_type} is missing")
                    continue
                if not np.array_equal(sigma[0], index_1) or not np.array_equal(sigma[1], index_2):
                    problems.append(f"{place}: ocv_sigma_{name} {sigma_type} has other axes than {name}")
                if not np.all(np.isfinite(sigma[2])):
                    problems.append(f"{place}: ocv_sigma_{name} {sigma_type} holds a value that is not finite")
                elif np.any(sigma[2] < 0):
                    problems.append(f"{place}: ocv_sigma_{name} {sigma_type} holds a negative sigma")
    return problems


def read_samples(path):
    """Rows of a samples.csv with the numbers converted."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such file")
    rows = []
    for line, row in enumerate(csv.DictReader(io.StringIO(whole_text(path), newline="")), start=2):
        try:
            row["sample"] = int(row["sample"])
            row["value"] = float(row["value"])
            row["slew"] = float(row["slew"]) if row["slew"] else None
            row["load"] = float(row["load"]) if row["load"] else None
        except (KeyError, TypeError, ValueError) as error:
            raise CheckError(f"{path}: row {line} cannot be read: {error}") from error
        if not math.isfinite(row["value"]):
            raise CheckError(f"{path}: row {line} has a value that is not finite")
        rows.append(row)
    if not rows:
        raise CheckError(f"{path} holds no rows")
    return rows


def semi_deviations(values):
    """Lower and upper semi-deviations, each side divided by its own count."""
    values = np.asarray(values, dtype=float)
    mean = values.mean()
    below = values[values < mean]
    above = values[values > mean]
    if len(below) == 0 or len(above) == 0:
        raise CheckError(f"no spread on both sides of the mean of {len(values)} samples")
    return math.sqrt(np.mean((below - mean) ** 2)), math.sqrt(np.mean((above - mean) ** 2))


def matching_axis(written, measured, scale, name):
    """Checks a written index against the measured grid in SI units."""
    measured = np.asarray(sorted(set(measured)))
    if len(written) != len(measured) or not np.allclose(written, measured / scale, rtol=0, atol=LAST_PLACE):
        raise CheckError(f"{name} {list(written)} is not the measured grid {list(measured / scale)}")
    return measured


def point_check(library, samples_path):
    """Recomputes nominal, early and late at the middle grid point of every arc class.

    Returns the lines checked and the problems found."""
    seconds = library_time_scale(library)
    farads = capacitance_scale(library)
    corner = library_corner(library)
    checked, problems = [], []
    rows_by_cell = {}

    for cell, pin, timing in delay_timings(library):
        place = arc_name(cell, pin, timing)
        if cell not in rows_by_cell:
            rows_by_cell[cell] = read_samples(samples_path(corner, cell))
        rows = rows_by_cell[cell]
        tables = timing_tables(timing)
        related_pin = text(timing.get("related_pin"))
        when = text(timing.get("when", ""))

        for name, (quantity, edge) in TABLE_QUANTITY.items():
            arc = [
                row for row in rows
                if row["quantity"] == quantity and row["pin"] == pin and row["related_pin"] == related_pin
                and row["edge"] == edge and row["when"] in ("", when)
            ]
            if not arc:
                problems.append(f"{place}: samples.csv has no {quantity} rows for {pin} {edge}")
                continue
            if len({row["related_edge"] for row in arc}) != 1:
                problems.append(f"{place}: {pin} {edge} is measured from more than one edge of {related_pin}")
                continue
            if any((name, kind) not in tables for kind in (None,) + SIGMA_TYPES):
                problems.append(f"{place}: {name} or one of its sigma tables is missing")
                continue

            # Pick the middle point of the written grid
            index_1, index_2, _ = tables[(name, None)]
            try:
                slews = matching_axis(index_1, [row["slew"] for row in arc], seconds, f"{name} index_1")
                loads = matching_axis(index_2, [row["load"] for row in arc], farads, f"{name} index_2")
            except CheckError as error:
                problems.append(f"{place}: {error}")
                continue
            i, j = len(slews) // 2, len(loads) // 2
            point = [row for row in arc if row["slew"] == slews[i] and row["load"] == loads[j]]
            nominal = [row["value"] for row in point if row["sample"] == 0]
            spread = [row["value"] for row in point if row["sample"] > 0]
            if len(nominal) != 1 or len(spread) < 2:
                problems.append(f"{place}: {name} at point ({i}, {j}) has {len(nominal)} nominal and {len(spread)} other samples")
                continue

            # Compare in the library's time unit
            early, late = semi_deviations(spread)
            expected = {None: nominal[0], "early": early, "late": late}
            for kind, value in expected.items():
                written = tables[(name, kind)][2][i, j]
                label = name if kind is None else f"ocv_sigma_{name} {kind}"
                if abs(written - value / seconds) > LAST_PLACE:
                    problems.append(
                        f"{place}: {label} at slew {slews[i]:.4g} s, load {loads[j]:.4g} F is {written:.10f}, "
                        f"samples.csv gives {value / seconds:.10f}"
                    )
                else:
                    checked.append(f"{place}: {label} at ({i}, {j}) = {written:.10f}")
    return checked, problems


def build_samples(corner, cell):
    return Path(os.environ.get("IGRAV_BUILD", ROOT / "build")) / "cells" / corner / cell / "samples.csv"
