"""LVF read-back helpers"""

import csv
import glob
import io
import math
import os
import re
import tomllib
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty

ROOT = Path(__file__).resolve().parents[2]
CONFIG = ROOT / "config/igrav.toml"
PENDING = ROOT / "signoff/pending"

# Cells whose samples a check reads: library.fresh_cells of the corner, or every configured cell
SCOPES = ("fresh", "all")

# Rows of signoff/pending that leave a cell out of one corner's merged library
SIGMA_ROWS = "project:sigma_check:"
GRID_ROWS = "project:grid:"

# The writer prints every number with ten decimals, so one unit of the last place is 1e-10
DECIMALS = 10
LAST_PLACE = 10.0 ** -DECIMALS

NOMINAL = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
SIGMA_TYPES = ("early", "late")
DELAY_TIMING_TYPES = ("combinational", "rising_edge", "falling_edge")
# Template variables of each constraint type: setup and hold take both transitions, a pulse width the related pin's
CONSTRAINT_VARIABLES = {
    "setup_rising": ("related_pin_transition", "constrained_pin_transition"),
    "setup_falling": ("related_pin_transition", "constrained_pin_transition"),
    "hold_rising": ("related_pin_transition", "constrained_pin_transition"),
    "hold_falling": ("related_pin_transition", "constrained_pin_transition"),
    "min_pulse_width": ("related_pin_transition",),
}
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")
SEQUENTIAL_GROUPS = ("latch", "ff", "latch_bank", "ff_bank")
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


def typed_timings(library):
    """Every timing group of every cell as (cell, pin, timing, timing_type), after checking its type."""
    cells = library.get_groups("cell")
    if not cells:
        raise CheckError(f"library {library_name(library)} has no cell")
    found = []
    for cell in cells:
        for pin in cell.get_groups("pin"):
            for timing in pin.get_groups("timing"):
                timing_type = text(timing.get("timing_type", "combinational"))
                if timing_type not in DELAY_TIMING_TYPES and timing_type not in CONSTRAINT_VARIABLES:
                    raise CheckError(f"cell {text(cell.args[0])} pin {text(pin.args[0])}: timing_type {timing_type} has no read-back rule")
                found.append((text(cell.args[0]), text(pin.args[0]), timing, timing_type))
    return found


def delay_timings(library):
    """Every delay timing group of every cell as (cell, pin, timing). Constraint groups are left to constraint_timings."""
    found = [(cell, pin, timing) for cell, pin, timing, kind in typed_timings(library) if kind in DELAY_TIMING_TYPES]
    for cell in library.get_groups("cell"):
        if not any(name == text(cell.args[0]) for name, _, _ in found):
            raise CheckError(f"cell {text(cell.args[0])} has no delay timing group")
    return found


def constraint_timings(library):
    """Every constraint timing group as (cell, pin, timing)."""
    return [(cell, pin, timing) for cell, pin, timing, kind in typed_timings(library) if kind in CONSTRAINT_VARIABLES]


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


def template_variables(library):
    """Variables of every lu_table_template, by name, in order."""
    found = {}
    for group in library.get_groups("lu_table_template"):
        name = text(group.args[0]) if group.args else ""
        if name in found:
            raise CheckError(f"lu_table_template {name} is given twice")
        found[name] = tuple(text(group.get(key)) for key in ("variable_1", "variable_2", "variable_3") if key in group)
    return found


def constraint_slews(path=ROOT / "config/igrav.toml"):
    """The configured transition axis of the constraints, in s."""
    path = Path(path)
    try:
        with open(path, "rb") as handle:
            config = tomllib.load(handle)
        slews = [float(slew) * 1e-9 for slew in config["constraints"]["slews_ns"]]
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise CheckError(f"{path}: constraints.slews_ns is missing or garbled: {error!r}") from error
    if not slews:
        raise CheckError(f"{path}: constraints.slews_ns is empty")
    return slews


def constraint_problems(library, configured_slews):
    """Problems of every constraint group: tables, templates, axes against the configured slews, values.

    configured_slews() gives the axis in s and is called only when the library holds a constraint group."""
    problems = []
    seconds = library_time_scale(library)
    templates = template_variables(library)
    timings = constraint_timings(library)
    axis = np.asarray(configured_slews()) / seconds if timings else None

    for cell in library.get_groups("cell"):
        name = text(cell.args[0])
        sequential = [kind for kind in SEQUENTIAL_GROUPS if cell.get_groups(kind)]
        if sequential and not any(other == name for other, _, _ in timings):
            problems.append(f"cell {name} holds a {sequential[0]} group but no constraint group")

    for cell, pin, timing in timings:
        timing_type = text(timing.get("timing_type"))
        place = f"{arc_name(cell, pin, timing)} {timing_type}"
        variables = CONSTRAINT_VARIABLES[timing_type]
        found = {}
        for group in timing.groups:
            if group.group_name not in CONSTRAINT_TABLES:
                problems.append(f"{place}: {group.group_name} has no place in a constraint group")
            elif group.group_name in found:
                problems.append(f"{place}: {group.group_name} is given twice")
            else:
                found[group.group_name] = group
        required = CONSTRAINT_TABLES if len(variables) == 2 else ()
        problems += [f"{place}: {name} is missing" for name in required if name not in found]
        if not found:
            problems.append(f"{place}: no rise_constraint or fall_constraint")

        for table_name, group in found.items():
            label = f"{place}: {table_name}"
            template = text(group.args[0]) if group.args else ""
            if template not in templates:
                problems.append(f"{label} names template {template!r}, which the library does not define")
            elif templates[template] != variables:
                problems.append(f"{label} uses template {template} with variables {templates[template]}, not {variables}")
            problems += axis_problems(label, group, variables, axis, timing_type)
    return problems


def axis_text(values):
    return ", ".join(f"{value:.10f}" for value in values)


def axis_problems(label, group, variables, axis, timing_type):
    """Axes and values of one constraint table."""
    keys = ("index_1", "index_2")[:len(variables)]
    if len(variables) == 1 and "index_2" in group:
        return [f"{label} has an index_2, which a table of one variable has not"]
    problems = []
    indexes = []
    for key in keys + ("values",):
        if key not in group:
            return [f"{label} has no {key}"]
    for key in keys:
        index = group.get_array(key)
        if index.shape[0] != 1:
            return [f"{label} has an {key} of more than one row"]
        indexes.append(index[0])
        if len(index[0]) != len(axis) or not np.allclose(index[0], axis, rtol=0, atol=LAST_PLACE):
            problems.append(f"{label} {key} ({axis_text(index[0])}) is not the configured constraint slews ({axis_text(axis)})")
    values = group.get_array("values")
    shape = tuple(len(index) for index in indexes) if len(indexes) == 2 else (1, len(indexes[0]))
    if values.shape != shape:
        return problems + [f"{label} holds {values.shape} values where its axes give {shape}"]
    if not np.all(np.isfinite(values)):
        problems.append(f"{label} holds a value that is not finite")
    elif timing_type == "min_pulse_width" and np.any(values <= 0):
        problems.append(f"{label} holds a pulse width that is not positive")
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


def point_check(library, samples_path, cells=None):
    """Recomputes nominal, early and late at the middle grid point of every arc class, of the named cells only
    when `cells` is given.

    Returns the lines checked and the problems found."""
    seconds = library_time_scale(library)
    farads = capacitance_scale(library)
    corner = library_corner(library)
    checked, problems = [], []
    rows_by_cell = {}

    for cell, pin, timing in delay_timings(library):
        if cells is not None and cell not in cells:
            continue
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


def configuration(path=CONFIG):
    path = Path(path)
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise CheckError(f"{path} cannot be read: {error}") from error


def name_list(value, path, key):
    """A list of distinct names from the configuration."""
    if not isinstance(value, list) or not all(isinstance(name, str) and name for name in value):
        raise CheckError(f"{path}: {key} is not a list of names: {value!r}")
    repeated = sorted({name for name in value if value.count(name) > 1})
    if repeated:
        raise CheckError(f"{path}: {key} lists {', '.join(repeated)} twice")
    return list(value)


def entry(config, path, *keys):
    """One entry of the configuration, named by its keys."""
    value = config
    for key in keys:
        if not isinstance(value, dict) or key not in value:
            raise CheckError(f"{path}: {'.'.join(keys)} is missing")
        value = value[key]
    return value


def configured_cells(path=CONFIG):
    return name_list(entry(configuration(path), path, "cells", "names"), path, "cells.names")


def library_corners(path=CONFIG):
    return name_list(entry(configuration(path), path, "library", "corners"), path, "library.corners")


def scope_name():
    """IGRAV_SCOPE, fresh when it is unset."""
    scope = os.environ.get("IGRAV_SCOPE", "fresh")
    if scope not in SCOPES:
        raise CheckError(f"IGRAV_SCOPE is {scope!r}, where fresh or all is needed")
    return scope


def scope_cells(corner, path=CONFIG):
    """Cells whose samples a check reads at a corner, in the order of cells.names: library.fresh_cells of the
    corner under IGRAV_SCOPE fresh or unset, every configured cell under all."""
    path = Path(path)
    try:
        scope = scope_name()
    except CheckError as error:
        raise CheckError(f"{error}, so the cells of {corner} in {path} cannot be chosen") from error
    config = configuration(path)
    cells = name_list(entry(config, path, "cells", "names"), path, "cells.names")
    corners = name_list(entry(config, path, "library", "corners"), path, "library.corners")
    if corner not in corners:
        raise CheckError(f"{path}: corner {corner!r} is not one of library.corners {corners}")
    if scope == "all":
        return cells

    # A corner without a fresh list characterises no cell afresh, as igrav reads it
    fresh = entry(config, path, "library").get("fresh_cells", {})
    if not isinstance(fresh, dict):
        raise CheckError(f"{path}: library.fresh_cells is not a table")
    listed = name_list(fresh.get(corner, []), path, f"library.fresh_cells.{corner}")
    unknown = [name for name in listed if name not in cells]
    if unknown:
        raise CheckError(f"{path}: library.fresh_cells.{corner} lists {', '.join(unknown)}, which cells.names does not")
    return [name for name in cells if name in listed]


def corner_rows(path, prefix, corners):
    """Rows of signoff/pending keyed prefix<corner>/<cell>, as {(corner, cell): reason} in file order. A key of
    another form, a corner outside `corners`, a row without its reason and a key given twice fail."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError(f"{path} cannot be read: {error}") from error
    rows = {}
    for number, line in enumerate(lines, start=1):
        fields = line.split(None, 1)
        if not fields or not fields[0].startswith(prefix):
            continue
        key = fields[0]
        corner, slash, cell = key[len(prefix):].partition("/")
        if not (slash and corner and cell) or "/" in cell:
            raise CheckError(f"{path}: line {number}: {key} is not {prefix}<corner>/<cell>")
        if corner not in corners:
            raise CheckError(f"{path}: line {number}: {key} names corner {corner}, which is not one of library.corners {corners}")
        if len(fields) < 2 or not fields[1].strip():
            raise CheckError(f"{path}: line {number}: {key} gives no reason")
        if (corner, cell) in rows:
            raise CheckError(f"{path}: line {number} lists {key} twice")
        rows[(corner, cell)] = fields[1].strip()
    return rows


def listed_cells(corner, prefix, pending=PENDING, config=CONFIG):
    """Cells that the rows of one prefix list at a corner, with their reasons."""
    rows = corner_rows(pending, prefix, library_corners(config))
    return {cell: reason for (row_corner, cell), reason in rows.items() if row_corner == corner}


def left_out(corner, pending=PENDING, config=CONFIG):
    """Cells that a sigma or grid row of the corner leaves out of its merged library."""
    found = []
    for prefix in (SIGMA_ROWS, GRID_ROWS):
        found += [cell for cell in listed_cells(corner, prefix, pending, config) if cell not in found]
    return found


def absent_cells(library, cells, left_out):
    """Cells of `cells` that the library does not hold although no pending row leaves them out."""
    written = [text(cell.args[0]) for cell in library.get_groups("cell") if cell.args]
    return [cell for cell in cells if cell not in written and cell not in left_out]


def build_samples(corner, cell):
    return Path(os.environ.get("IGRAV_BUILD", ROOT / "build")) / "cells" / corner / cell / "samples.csv"
