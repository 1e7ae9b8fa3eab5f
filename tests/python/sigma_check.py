"""Sigma tables against the independent reference at unseen points"""

import argparse
import csv
import math
import os
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty
from scipy import stats

import lvf
from lvf import CheckError, text
from reference_points import read_points, side_spreads

FAMILY_LEVEL = 0.99
FLOOR = 0.5e-12
ROW_PREFIX = lvf.SIGMA_ROWS
TEMPLATE_VARIABLES = ("input_net_transition", "total_output_net_capacitance")

# An unseen point of the Liberty matches a reference point within this share, since the
# Liberty rounds its axes to ten decimals of its units
POINT_MATCH = 1e-6

# Edges of the histogram of the ratio in units of its bound
BINS = [-math.inf, -1.0, -0.75, -0.5, -0.25, 0.0, 0.25, 0.5, 0.75, 1.0, math.inf]


def shown(path):
    """A path as the reader knows it: from the repository root where it lies below it."""
    path = Path(path)
    try:
        return str(path.resolve().relative_to(lvf.ROOT))
    except ValueError:
        return str(path)


def classes():
    """Arc classes: delay or transition, rise or fall, early or late."""
    return [(table, sigma_type) for table in lvf.NOMINAL for sigma_type in lvf.SIGMA_TYPES]


def class_name(table, sigma_type):
    return f"ocv_sigma_{table} {sigma_type}"


# Bound


def sidak_level(m, family=FAMILY_LEVEL):
    """Level of each of m comparisons that holds the family at `family`."""
    if not isinstance(m, int) or m < 1:
        raise CheckError(f"a family of {m!r} comparisons cannot be split")
    return family ** (1.0 / m)


def ratio_bound(bench_count, reference_count, level):
    """Two-sided interval of the sigma ratio bench / reference for these side counts, at `level`.

    The variance ratio follows F(bench_count - 1, reference_count - 1)."""
    for name, count in (("bench", bench_count), ("reference", reference_count)):
        if count < 2:
            raise CheckError(f"the {name} side holds {count} samples, and a spread needs 2")
    if not 0.0 < level < 1.0:
        raise CheckError(f"level {level} is not a probability")
    tail = (1.0 - level) / 2.0
    low = stats.f.ppf(tail, bench_count - 1, reference_count - 1)
    high = stats.f.ppf(1.0 - tail, bench_count - 1, reference_count - 1)
    return math.sqrt(low), math.sqrt(high)


def allowed(reference, low, high, floor=FLOOR):
    """Least and greatest bench sigma that pass: the ratio bound times the reference, or the floor either side of it where that is wider."""
    return min(low * reference, reference - floor), max(high * reference, reference + floor)


def is_miss(bench, reference, low, high, floor=FLOOR):
    """A bench sigma misses when it lies outside its allowed range. The floor widens the range and is never added to the ratio bound."""
    if not (math.isfinite(bench) and math.isfinite(reference)):
        return True
    least, most = allowed(reference, low, high, floor)
    return bench < least or bench > most


def units_of_bound(ratio, low, high):
    """Ratio in units of its bound: 0 at a ratio of 1, +1 at the upper and -1 at the lower limit."""
    if math.isnan(ratio):
        return math.nan
    if ratio >= 1.0:
        return math.log(ratio) / math.log(high)

    # a floor wider than the reference leaves no positive lower limit, so count that side linearly
    if low <= 0.0:
        return -(1.0 - ratio) / (1.0 - low)
    if ratio <= 0.0:
        return -math.inf
    return -math.log(ratio) / math.log(low)


@dataclass
class Scale:
    """Uniform scales of one arc class that the check catches, with the points that set them."""
    above: float
    above_point: object
    below: float
    below_point: object


def caught_scale(comparisons, table="cell_rise", sigma_type="late"):
    """Least factor above 1 and greatest below 1 of every written sigma of a class that makes one of its points miss.

    The bounds depend on the sample counts and the reference alone, so a scale of the written table moves only the
    bench value. A point without a bound or a positive bench sigma sets neither figure, and None means no point is left."""
    members = [
        c for c in comparisons
        if (c.table, c.sigma_type) == (table, sigma_type) and c.bench > 0 and math.isfinite(c.least) and math.isfinite(c.most)
    ]
    if not members:
        return None
    above_point = min(members, key=lambda c: c.most / c.bench)
    below_point = max(members, key=lambda c: c.least / c.bench)
    below = below_point.least / below_point.bench
    if below <= 0.0:
        below, below_point = math.nan, None
    return Scale(above_point.most / above_point.bench, above_point, below, below_point)


def worst(comparisons):
    """The comparison farthest out in units of its bound; one that is not a number ranks worst."""
    def size(comparison):
        return math.inf if math.isnan(comparison.units) else abs(comparison.units)

    found = None
    for comparison in comparisons:
        if found is None or size(comparison) > size(found):
            found = comparison
    return found


# Points and interpolation


def midpoints(axis, name):
    """Geometric midpoints of the first and the last interval of an axis."""
    axis = [float(value) for value in axis]
    if len(axis) < 2:
        raise CheckError(f"{name} has {len(axis)} points, and an interval needs 2")
    if any(not (math.isfinite(value) and value > 0) for value in axis) or any(b <= a for a, b in zip(axis, axis[1:])):
        raise CheckError(f"{name} {axis} is not positive and rising")
    first = math.sqrt(axis[0] * axis[1])
    last = math.sqrt(axis[-2] * axis[-1])
    return [first] if len(axis) == 2 else [first, last]


def unseen_points(index_1, index_2):
    """Midpoints of the first and last slew interval, each with those of the first and last load interval."""
    return [(x, y) for x in midpoints(index_1, "index_1") for y in midpoints(index_2, "index_2")]


def arc_points(tables, place):
    """The four midpoints of an arc in the library's units, from the axes that all its sigma tables share."""
    index_1, index_2 = None, None
    for table, sigma_type in classes():
        axis_1, axis_2, _ = tables[(table, sigma_type)]
        if index_1 is None:
            index_1, index_2 = list(axis_1), list(axis_2)
        elif list(axis_1) != index_1 or list(axis_2) != index_2:
            raise CheckError(f"{place}: {class_name(table, sigma_type)} has other indices than {class_name(*classes()[0])}")
    return index_1, index_2, [(x, y, "midpoint") for x, y in unseen_points(index_1, index_2)]


def interval(axis, value, name):
    """Index i of the interval axis[i] <= value <= axis[i + 1]; a value outside the axis fails."""
    if not axis[0] <= value <= axis[-1]:
        raise CheckError(f"{value} lies outside {name} [{axis[0]}, {axis[-1]}]")
    for i in range(len(axis) - 1):
        if value <= axis[i + 1]:
            return i
    return len(axis) - 2


def bilinear(index_1, index_2, values, x, y):
    """Bilinear interpolation of a table at (x, y), linear in the index values."""
    values = np.asarray(values, dtype=float)
    i = interval(index_1, x, "index_1")
    j = interval(index_2, y, "index_2")
    u = (x - index_1[i]) / (index_1[i + 1] - index_1[i])
    v = (y - index_2[j]) / (index_2[j + 1] - index_2[j])
    return (
        (1 - u) * (1 - v) * values[i, j]
        + u * (1 - v) * values[i + 1, j]
        + (1 - u) * v * values[i, j + 1]
        + u * v * values[i + 1, j + 1]
    )


# Inputs


def read_config(path):
    path = Path(path)
    try:
        with open(path, "rb") as handle:
            config = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CheckError(f"{path} cannot be read: {error}") from error
    try:
        cells = list(config["cells"]["names"])
        count = int(config["sigma_check"]["samples"])
        first_seed = int(config["sigma_check"]["first_seed"])
    except (KeyError, TypeError, ValueError) as error:
        raise CheckError(f"{path}: cells.names or sigma_check is missing or garbled: {error}") from error
    return cells, count, first_seed


def related_edge(timing, edge):
    """Edge of the related pin that an output edge of a delay timing group is measured from."""
    timing_type = text(timing.get("timing_type", "combinational"))
    sense = text(timing.get("timing_sense", ""))
    if timing_type == "rising_edge":
        return "rise"
    if timing_type == "falling_edge":
        return "fall"
    if timing_type == "combinational" and sense == "positive_unate":
        return edge
    if timing_type == "combinational" and sense == "negative_unate":
        return "fall" if edge == "rise" else "rise"
    raise CheckError(f"timing_type {timing_type} with timing_sense {sense!r} gives no related edge for the output {edge}")


def find_point(reference, path, pin, related_pin, edge, related, quantity, slew, load):
    """Reference figures of one unseen point, and its key."""
    found = [
        (key, values) for key, values in reference.items()
        if key[0] == pin and key[1] == related_pin and key[2] == edge and key[3] == related and key[4] == quantity
        and abs(key[5] / slew - 1) <= POINT_MATCH and abs(key[6] / load - 1) <= POINT_MATCH
    ]
    if len(found) != 1:
        raise CheckError(
            f"{path}: {len(found)} entries for {quantity} of {pin} {edge} from {related_pin} "
            f"at the unseen point slew {slew:.6e} s, load {load:.6e} F on the {related} edge of {related_pin}, where one is needed"
        )
    key, values = found[0]
    return key, values


def check_arc_points(reference, path, cell, pin, related_pin, points, centres, problems):
    """The arc's points of the reference: the midpoints, given in seconds and farads with their kinds, and then its turn
    points, at most two, each the geometric centre of a cell of the written axes (`centres`, in seconds and farads).
    A turn point off those centres is still compared, so that tables built on another grid show their misses, and it
    goes to `problems`, which fail the check."""
    def near(first, second):
        return abs(first[0] / second[0] - 1) <= POINT_MATCH and abs(first[1] / second[1] - 1) <= POINT_MATCH

    arc = f"{cell} {related_pin} to {pin}"
    held = sorted({(key[5], key[6]) for key in reference if key[0] == pin and key[1] == related_pin})
    for number, (slew, load, kind) in enumerate(points):
        if not any(near(point, (slew, load)) for point in held):
            raise CheckError(
                f"{path}: {arc} has no figures at point {number}, its {kind} (slew {slew / 1e-9:.5f} ns, "
                f"load {load / 1e-15:.4f} fF); run make all"
            )
    turns = []
    for slew, load in held:
        if any(near((slew, load), point) for point in points):
            continue
        if not any(near((slew, load), centre) for centre in centres):
            problems.append(
                f"{path}: {arc} has figures at slew {slew / 1e-9:.5f} ns, load {load / 1e-15:.4f} fF, "
                f"which is no midpoint and no cell centre of the written tables; run make all"
            )
        turns.append((slew, load, "turn point"))
    if len(turns) > 2:
        raise CheckError(f"{path}: {arc} has {len(turns)} turn points, where a rise and a fall turn point are the most")
    return turns


def fresh_references(path, corner):
    """Cells whose reference make test runs again at the corner, from library.fresh_references."""
    path = Path(path)
    try:
        with open(path, "rb") as handle:
            config = tomllib.load(handle)
        return list(config["library"]["fresh_references"].get(corner, []))
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, AttributeError) as error:
        raise CheckError(f"{path}: library.fresh_references cannot be read: {error}") from error


def index_samples(rows):
    """Monte Carlo values of samples.csv by figure and grid point, the nominal sample left out."""
    figures = {}
    for row in rows:
        if row["sample"] > 0 and row["slew"] is not None and row["load"] is not None:
            key = (row["quantity"], row["pin"], row["related_pin"], row["edge"], row["related_edge"])
            figures.setdefault(key, {}).setdefault((row["slew"], row["load"]), []).append(row["value"])
    return figures


def bench_counts(figures, path, pin, related_pin, edge, related, quantity, slews, loads):
    """Least count below and above the mean over the grid points around an unseen point."""
    grid = figures.get((quantity, pin, related_pin, edge, related), {})
    below, above = [], []
    for slew in slews:
        for load in loads:
            found = [
                values for (x, y), values in grid.items()
                if abs(x / slew - 1) <= POINT_MATCH and abs(y / load - 1) <= POINT_MATCH
            ]
            if len(found) != 1 or len(found[0]) < 2:
                raise CheckError(
                    f"{path}: {quantity} of {pin} {edge} from {related_pin} at slew {slew:.6e} s, load {load:.6e} F "
                    f"on the {related} edge of {related_pin} is found {len(found)} times, where one with Monte Carlo samples is needed"
                )
            (_, low_count), (_, high_count) = side_spreads(found[0])
            below.append(low_count)
            above.append(high_count)
    return min(below), min(above)


def template_variables(library):
    """Variables of every lu_table_template by name."""
    found = {}
    for group in library.get_groups("lu_table_template"):
        name = text(group.args[0]) if group.args else ""
        found[name] = (text(group.get("variable_1", "")), text(group.get("variable_2", "")))
    return found


def sigma_groups(timing, table, sigma_type):
    return [
        group for group in timing.groups
        if group.group_name == f"ocv_sigma_{table}" and text(group.get("sigma_type", "")) == sigma_type
    ]


def library_cells(library):
    return [text(cell.args[0]) for cell in library.get_groups("cell") if cell.args]


def merged_problems(paths, cells, left_out):
    """The merged library must hold exactly the configured cells that no row of its corner leaves out."""
    if not paths.merged().is_file():
        return [f"{shown(paths.merged())}: no such file; make lib writes it"]
    merged = library_cells(lvf.read_library(paths.merged()))
    wanted = [cell for cell in cells if cell not in left_out]
    if merged != wanted:
        return [f"{shown(paths.merged())} holds {merged}, where the cells without a listed miss at {paths.corner} are {wanted}"]
    return []


def scope_lines(name, corner, checked, unchecked):
    """Which cells of the corner a check reads in this run, and where the others stand."""
    lines = [f"{name} {corner}: IGRAV_SCOPE {lvf.scope_name()}, checking {', '.join(checked) or 'no cell'}"]
    if unchecked:
        lines.append(
            f"{name} {corner}: {', '.join(unchecked)} come from their committed files under liberty/{corner}/ "
            f"and were checked by make all, not in this run"
        )
    return lines


# The check


@dataclass
class Paths:
    """Where the check reads and writes; the defaults are those of make."""
    corner: str
    build: Path = field(default_factory=lambda: Path(os.environ.get("IGRAV_BUILD", lvf.ROOT / "build")))
    config: Path = lvf.ROOT / "config/igrav.toml"
    pending: Path = lvf.ROOT / "signoff/pending"
    committed: Path = lvf.ROOT / "references"

    def header(self):
        return self.build / "lib" / self.corner / "header.lib"

    def cell_library(self, cell):
        return self.build / "lib" / self.corner / "cells" / f"{cell}.lib"

    def merged(self):
        return self.build / "lib" / self.corner / f"igrav_lpflow_{self.corner}.lib"

    def reference(self, cell):
        return self.build / "check" / self.corner / cell / "sigma_reference.csv"

    def reference_summary(self, cell):
        return self.build / "check" / self.corner / cell / "sigma_reference.json"

    def reference_points(self, cell):
        return self.build / "check" / self.corner / cell / "reference_points.csv"

    def committed_points(self, cell):
        """The committed figures per point, which make all refreshes and the check reads."""
        return self.committed / self.corner / f"{cell}.csv"

    def samples(self, cell):
        return self.build / "cells" / self.corner / cell / "samples.csv"

    def report(self):
        return self.build / "check" / self.corner / f"sigma_check_{self.corner}.md"


@dataclass
class Comparison:
    cell: str
    arc: str
    table: str
    sigma_type: str
    point: int
    slew: float
    load: float
    bench: float
    reference: float
    bench_count: int
    reference_count: int
    m: int = 0
    level: float = math.nan
    low: float = math.nan
    high: float = math.nan
    least: float = math.nan
    most: float = math.nan
    ratio: float = math.nan
    units: float = math.nan
    miss: bool = False
    reason: str = ""

    def place(self):
        return (
            f"{self.cell} {self.arc} {class_name(self.table, self.sigma_type)} at point {self.point} "
            f"(slew {self.slew / 1e-9:.5f} ns, load {self.load / 1e-15:.4f} fF)"
        )

    def describe(self):
        return (
            f"{self.place()}: bench {self.bench / 1e-12:.4f} ps ({self.bench_count} samples), "
            f"reference {self.reference / 1e-12:.4f} ps ({self.reference_count} samples), ratio {self.ratio:.3f}, "
            f"F interval [{self.low:.3f}, {self.high:.3f}], allowed {self.allowed_range()} ps{self.reason}"
        )

    def allowed_range(self):
        return f"{self.least / 1e-12:.3f} to {self.most / 1e-12:.3f}"


@dataclass
class Result:
    corner: str
    comparisons: list
    listed: dict
    problems: list
    lines: list
    scale: Scale = None
    checked: list = field(default_factory=list)
    unchecked: list = field(default_factory=list)
    scope: str = "fresh"

    def misses(self):
        return [comparison for comparison in self.comparisons if comparison.miss]

    def missed_cells(self):
        cells = []
        for comparison in self.misses():
            if comparison.cell not in cells:
                cells.append(comparison.cell)
        return cells


def read_written(paths, cells):
    """The cells checked in this run as igrav liberty wrote them, under the corner's header."""
    parts = [paths.header()] + [paths.cell_library(cell) for cell in cells]
    for part in parts:
        if not part.is_file():
            raise CheckError(f"{part}: no such file; make lib writes it")
    whole = "".join(part.read_text() for part in parts) + "}\n"
    try:
        return parse_liberty(whole)
    except Exception as error:
        raise CheckError(f"the header and cell files of {paths.corner} cannot be read: {error}") from error


def compare(library, paths, cells, count, first_seed, problems):
    """One comparison for every arc, arc class and unseen point, with the bounds still open. Reference points off the
    written grid's cell centres go to `problems`."""
    seconds = lvf.library_time_scale(library)
    farads = lvf.capacitance_scale(library)
    templates = template_variables(library)
    references, samples, comparisons = {}, {}, []
    for cell, pin, timing in lvf.delay_timings(library):
        if cell not in cells:
            raise CheckError(f"cell {cell} is written but not in {paths.config}")
        if cell not in references:
            references[cell], _ = read_points(paths.committed_points(cell), count)
            samples[cell] = index_samples(lvf.read_samples(paths.samples(cell)))
        related_pin = text(timing.get("related_pin"))
        arc = f"{related_pin} to {pin}"
        place = lvf.arc_name(cell, pin, timing)
        path = paths.committed_points(cell)

        # read the arc's sigma tables
        tables = {}
        for table, sigma_type in classes():
            groups = sigma_groups(timing, table, sigma_type)
            if len(groups) != 1:
                raise CheckError(f"{place}: {len(groups)} groups of {class_name(table, sigma_type)}, where one is needed")
            group = groups[0]
            template = text(group.args[0]) if group.args else ""
            if templates.get(template) != TEMPLATE_VARIABLES:
                raise CheckError(f"{place}: {class_name(table, sigma_type)} uses template {template!r}, whose variables are not {TEMPLATE_VARIABLES}")
            tables[(table, sigma_type)] = lvf.table(group)

        # take the arc's points from the reference, which must hold its midpoints
        index_1, index_2, points = arc_points(tables, place)
        centres = [(math.sqrt(a * b) * seconds, math.sqrt(c * d) * farads) for a, b in zip(index_1, index_1[1:]) for c, d in zip(index_2, index_2[1:])]
        turns = check_arc_points(
            references[cell], path, cell, pin, related_pin, [(x * seconds, y * farads, kind) for x, y, kind in points], centres, problems
        )
        points += [(x / seconds, y / farads, kind) for x, y, kind in turns]

        used = set()
        for (table, sigma_type), (index_1, index_2, values) in tables.items():
            quantity, edge = lvf.TABLE_QUANTITY[table]
            related = related_edge(timing, edge)

            for number, (x, y, _) in enumerate(points):
                slew, load = x * seconds, y * farads
                key, reference = find_point(references[cell], path, pin, related_pin, edge, related, quantity, slew, load)
                used.add(key)
                if sigma_type == "early":
                    reference_sigma, reference_count = reference.early, reference.early_count
                else:
                    reference_sigma, reference_count = reference.late, reference.late_count
                if reference_count < 2:
                    raise CheckError(f"{path}: {quantity} of {pin} {edge} at point {number} has {reference_count} samples {'below' if sigma_type == 'early' else 'above'} its mean")

                # bench samples around the point, for its side count
                i = interval(list(index_1), x, "index_1")
                j = interval(list(index_2), y, "index_2")
                grid_slews = [index_1[i] * seconds, index_1[i + 1] * seconds]
                grid_loads = [index_2[j] * farads, index_2[j + 1] * farads]
                below, above = bench_counts(samples[cell], paths.samples(cell), pin, related_pin, edge, related, quantity, grid_slews, grid_loads)
                comparisons.append(
                    Comparison(
                        cell=cell, arc=arc, table=table, sigma_type=sigma_type, point=number, slew=slew, load=load,
                        bench=bilinear(index_1, index_2, values, x, y) * seconds, reference=reference_sigma,
                        bench_count=below if sigma_type == "early" else above, reference_count=reference_count,
                    )
                )

        # every reference point of the arc must be one the Liberty asks for
        extra = [key for key in references[cell] if key[0] == pin and key[1] == related_pin and key not in used]
        if extra:
            raise CheckError(f"{paths.committed_points(cell)}: {len(extra)} entries of {arc} lie at no unseen point of the written grid, for example {extra[0]}; run make all")
    missing = [cell for cell in cells if cell not in references]
    if missing:
        raise CheckError(f"cells {missing} have no delay arc in the written Liberty")
    return comparisons


def judge(comparisons):
    """Sets m, the level, the bound and the verdict of each comparison by its arc class."""
    for table, sigma_type in classes():
        members = [c for c in comparisons if (c.table, c.sigma_type) == (table, sigma_type)]
        if not members:
            raise CheckError(f"no comparison of {class_name(table, sigma_type)}")
        level = sidak_level(len(members))
        for comparison in members:
            comparison.m, comparison.level = len(members), level
            comparison.ratio = comparison.bench / comparison.reference if comparison.reference > 0 else math.inf
            if comparison.bench_count < 2:
                # a bench side without spread cannot be bounded, and is a miss
                comparison.miss = True
                comparison.units = math.inf if comparison.ratio >= 1.0 else -math.inf
                comparison.reason = f"; the bench has {comparison.bench_count} samples on this side"
                continue
            comparison.low, comparison.high = ratio_bound(comparison.bench_count, comparison.reference_count, level)
            comparison.least, comparison.most = allowed(comparison.reference, comparison.low, comparison.high)
            comparison.miss = is_miss(comparison.bench, comparison.reference, comparison.low, comparison.high)

            # units count to the allowed range, so that beyond 1 is a miss
            if comparison.reference > 0:
                limits = comparison.least / comparison.reference, comparison.most / comparison.reference
            else:
                limits = comparison.low, comparison.high
            comparison.units = units_of_bound(comparison.ratio, *limits)


def histogram(values):
    counts = [0] * (len(BINS) - 1)
    for value in values:
        if math.isnan(value):
            value = math.inf
        for k in range(len(BINS) - 1):
            last = k == len(BINS) - 2
            if BINS[k] <= value < BINS[k + 1] or (last and value == math.inf):
                counts[k] += 1
                break
    return counts


def bin_label(k):
    low, high = BINS[k], BINS[k + 1]
    if low == -math.inf:
        return f"below {high:g}"
    if high == math.inf:
        return f"{low:g} and above"
    return f"{low:g} to {high:g}"


def pending_rows(result):
    """Rows for signoff/pending that list the fresh misses."""
    rows = []
    for cell in result.missed_cells():
        misses = [c for c in result.misses() if c.cell == cell]
        first = misses[0]
        rows.append(
            f"{ROW_PREFIX}{result.corner}/{cell}  {len(misses)} sigma misses at {result.corner}, the first {first.arc} {class_name(first.table, first.sigma_type)} "
            f"at slew {first.slew / 1e-9:.5f} ns, load {first.load / 1e-15:.4f} fF: bench {first.bench / 1e-12:.3f} ps outside "
            f"{first.allowed_range()} ps (reference {first.reference / 1e-12:.3f} ps, ratio {first.ratio:.3f}, F interval [{first.low:.3f}, {first.high:.3f}])"
        )
        rows.append(f"igrav:liberty:{cell}/{result.corner}/present  left out of the {result.corner} library, because it misses the sigma check ({ROW_PREFIX}{result.corner}/{cell})")
    return rows


def check(paths):
    """Runs the whole check of one corner on the cells of its scope and returns its result; problems fail CI."""
    cells, count, first_seed = read_config(paths.config)
    checked = lvf.scope_cells(paths.corner, paths.config)
    unchecked = [cell for cell in cells if cell not in checked]
    if not checked:
        raise CheckError(f"{paths.config}: no cell of {paths.corner} is in the {lvf.scope_name()} scope, so the sigma check has nothing to check")
    listed = lvf.listed_cells(paths.corner, ROW_PREFIX, paths.pending, paths.config)
    library = read_written(paths, checked)
    grid_problems = []
    comparisons = compare(library, paths, checked, count, first_seed, grid_problems)
    judge(comparisons)
    result = Result(paths.corner, comparisons, listed, grid_problems, [], caught_scale(comparisons), checked, unchecked, lvf.scope_name())
    lines = result.lines

    # print the scope, then m, the bound and the worst ratio of every class
    lines += scope_lines("sigma check", paths.corner, checked, unchecked)
    lines.append(f"sigma check {paths.corner}: {len(comparisons)} comparisons of {len(checked)} cells against {count} reference samples, floor {FLOOR / 1e-12} ps")
    for table, sigma_type in classes():
        members = [c for c in comparisons if (c.table, c.sigma_type) == (table, sigma_type)]
        top = worst(members)
        misses = sum(c.miss for c in members)
        lines.append(
            f"  {class_name(table, sigma_type)}: m {top.m}, level {top.level:.6f} each, worst ratio {top.ratio:.3f} "
            f"against F interval [{top.low:.3f}, {top.high:.3f}], allowed {top.allowed_range()} ps ({top.units:+.2f} of its bound) "
            f"at {top.place()}, {misses} misses"
        )
    lines.append(f"  {scale_text(result.scale)}")
    for comparison in result.misses():
        lines.append(f"  miss: {comparison.describe()}")

    # the fresh misses must be the listed ones of the checked cells, in both directions
    fresh = result.missed_cells()
    for cell in fresh:
        if cell not in listed:
            result.problems.append(f"fresh sigma miss of {cell} is not listed in {shown(paths.pending)} as {ROW_PREFIX}{paths.corner}/{cell}")
    for item in listed:
        key = f"{ROW_PREFIX}{paths.corner}/{item}"
        if item not in cells:
            result.problems.append(f"{shown(paths.pending)}: {key} names no cell of the configuration, so the row must be removed")
        elif item in checked and item not in fresh:
            result.problems.append(f"{shown(paths.pending)}: {key} has no fresh miss, so the row must be removed")
        elif item not in checked:
            lines.append(f"  {key} is kept, because {item} is not checked in this run, and {item} stays out of the merged library")
    if any(cell not in listed for cell in fresh):
        lines.append(f"  rows for {shown(paths.pending)} that list the fresh misses:")
        lines.extend(f"    {row}" for row in pending_rows(result))

    # the merged library holds exactly the cells without a listed miss
    result.problems += merged_problems(paths, cells, lvf.left_out(paths.corner, paths.pending, paths.config))
    return result


def scale_text(scale):
    """The caught scales of late cell_rise as sentences."""
    name = class_name("cell_rise", "late")
    if scale is None:
        return f"No {name} point has a positive written sigma and a bound, so no scale of them is caught."
    above = (
        f"Every written {name} sigma scaled by a factor above {scale.above:.3f} makes a point miss. "
        f"The first to miss is {scale.above_point.place()}, written {scale.above_point.bench / 1e-12:.3f} ps "
        f"and allowed up to {scale.above_point.most / 1e-12:.3f} ps."
    )
    if scale.below_point is None:
        below = "No scale down to zero is caught, because no lower limit of the class lies above zero."
    else:
        below = (
            f"A factor below {scale.below:.3f} makes a point miss. "
            f"The first to miss is {scale.below_point.place()}, written {scale.below_point.bench / 1e-12:.3f} ps "
            f"and allowed down to {scale.below_point.least / 1e-12:.3f} ps."
        )
    unscaled = " The class already misses unscaled." if scale.above <= 1.0 or scale.below >= 1.0 else ""
    return f"{above} {below}{unscaled}"


def tree_state(root=lvf.ROOT):
    """Short commit of HEAD and the tracked files that differ from it, or None outside git."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root, capture_output=True, text=True, check=True).stdout
    except (OSError, subprocess.CalledProcessError):
        return None, []
    return commit, [line[3:] for line in changed.splitlines() if line.strip()]


def require_committed(root=lvf.ROOT):
    """Fails unless the tree is a git commit with no uncommitted change, as a report meant for committing needs."""
    commit, changed = tree_state(root)
    if commit is None:
        raise CheckError(f"{root} is not a git tree, so the report could name no commit")
    if changed:
        raise CheckError(f"the tree on commit {commit} has uncommitted changes to {', '.join(changed)}; commit them first")
    return commit


def run_name(root=lvf.ROOT):
    """The source tree of a run, stated plainly when it had uncommitted changes."""
    commit, changed = tree_state(root)
    if commit is None:
        return "a tree outside git, so it names no commit"
    if not changed:
        return f"commit {commit}, with no uncommitted changes"
    shown_files = ", ".join(f"`{name}`" for name in changed[:5]) + (f" and {len(changed) - 5} more" if len(changed) > 5 else "")
    return f"commit {commit} with uncommitted changes to {shown_files}, so it does not describe that commit alone"


def report_text(result, paths):
    lines = [
        f"<!-- Written by tests/python/sigma_check.py --corner {result.corner} (make sigma-check, make test and make sample). Do not edit. -->",
        f"# Sigma check at {result.corner}",
        "",
        f"This report was written by `tests/python/sigma_check.py --corner {result.corner}` in a run on {run_name()}.",
        "It compares every LVF sigma table of the written Liberty, interpolated at the unseen points, with the independent",
        "reference of `igrav sigma-reference` (ngspice -b, the `_mm` section, `.measure tran`, its own seeds).",
        "",
    ]

    # cells of the run
    lines.append(f"The run checks the cells of `IGRAV_SCOPE={result.scope}` at {result.corner}: {', '.join(result.checked)}.")
    if result.unchecked:
        lines.append(
            f"The other cells of {result.corner} ({', '.join(result.unchecked)}) come from their committed files under "
            f"`liberty/{result.corner}/` and were checked by `make all`, not in this run."
        )
    lines.append("")

    # reference figures
    lines += [
        "The reference figures per point are read from the committed files under `references/`, which `make all` refreshes.",
        "A reference of `library.fresh_references` is also run again by make test under `build/check/`, and signoff's `[[rebuilt]]`",
        "holds it to the committed copy. A test holds the digest in each committed file to the one of the inputs now.",
        "",
        "| cell | reference samples | unseen figures | inputs digest | rebuilt by make test |",
        "|---|---|---|---|---|",
    ]
    _, count, _ = read_config(paths.config)
    fresh = fresh_references(paths.config, result.corner)
    for cell in result.checked:
        try:
            figures, digest = read_points(paths.committed_points(cell), count)
            lines.append(f"| {cell} | {count} | {len(figures)} | {digest[:12]} | {'yes' if cell in fresh else 'no'} |")
        except CheckError as error:
            lines.append(f"| {cell} | {error} | | | |")

    # classes
    lines += [
        "",
        "## Arc classes",
        "",
        f"Each class is held at {FAMILY_LEVEL:.0%} family-wise, split among its m comparisons by the Sidak rule. "
        f"A point passes when its bench sigma lies within its allowed range. That range is the F interval of the side counts "
        f"times the reference sigma, widened to {FLOOR / 1e-12} ps either side of the reference where the interval is narrower. "
        f"The floor is a least width and is never added to the F interval. "
        f"The units of the bound count from a ratio of 1 to the limits of the allowed range.",
        "",
        "| arc class | m | level each | worst ratio | its F interval | allowed (ps) | in units of its bound | misses |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for table, sigma_type in classes():
        members = [c for c in result.comparisons if (c.table, c.sigma_type) == (table, sigma_type)]
        top = worst(members)
        lines.append(
            f"| {class_name(table, sigma_type)} | {top.m} | {top.level:.6f} | {top.ratio:.3f} | [{top.low:.3f}, {top.high:.3f}] "
            f"| {top.allowed_range()} | {top.units:+.2f} | {sum(c.miss for c in members)} |"
        )

    # caught scale
    lines += [
        "",
        "## Caught scale of late cell_rise",
        "",
        "A uniform scale of a written sigma table moves only the bench value, because the bounds depend on the sample counts "
        "and the reference alone.",
        scale_text(result.scale),
    ]

    # misses
    lines += ["", "## Misses", ""]
    misses = result.misses()
    if misses:
        lines += ["| point | bench (ps) | reference (ps) | ratio | F interval | allowed (ps) |", "|---|---|---|---|---|---|"]
        for c in misses:
            lines.append(
                f"| {c.place()} | {c.bench / 1e-12:.3f} | {c.reference / 1e-12:.3f} | {c.ratio:.3f} | [{c.low:.3f}, {c.high:.3f}] "
                f"| {c.allowed_range()} |"
            )
    else:
        lines.append("No point misses its bound.")

    # miss list
    lines += ["", "## Miss list", ""]
    listed = ", ".join(f"`{ROW_PREFIX}{result.corner}/{item}`" for item in result.listed) or "no row"
    fresh = ", ".join(result.missed_cells()) or "no cell"
    lines.append(f"`signoff/pending` lists {listed}. The fresh misses fall in {fresh}.")
    kept = [item for item in result.listed if item in result.unchecked]
    if kept:
        lines.append(f"The rows of {', '.join(kept)} are kept, because this run does not check them, and those cells stay out of the merged library.")
    if result.problems:
        lines += ["The check fails, because:", ""] + [f"- {problem}" for problem in result.problems]
    else:
        lines.append("They agree, so the check passes.")

    # histogram
    delay = [c.units for c in result.comparisons if c.table.startswith("cell_")]
    transition = [c.units for c in result.comparisons if not c.table.startswith("cell_")]
    lines += [
        "",
        "## Ratio in units of its bound",
        "",
        "Each point counts once per arc class. A ratio of 1 is 0, the upper limit of the allowed range +1 and its lower limit -1.",
        "",
        "| bin | delay | transition | all |",
        "|---|---|---|---|",
    ]
    for k, (d, t) in enumerate(zip(histogram(delay), histogram(transition))):
        lines.append(f"| {bin_label(k)} | {d} | {t} | {d + t} |")
    return "\n".join(lines) + "\n"


def write_report(result, paths):
    path = paths.report()
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(f".{path.name}.{os.getpid()}.tmp")
    temporary.write_text(report_text(result, paths))
    temporary.replace(path)
    return path


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--committed", action="store_true", help="refuse a tree with uncommitted changes, for the report that make sample copies")
    options = parser.parse_args(arguments)
    paths = Paths(options.corner)
    try:
        if options.committed:
            print(f"sigma check {options.corner}: on commit {require_committed()}")
        result = check(paths)
    except CheckError as error:
        print(f"sigma check {options.corner} cannot run: {error}")
        return 1
    for line in result.lines:
        print(line)
    print(f"sigma check {options.corner}: report written to {shown(write_report(result, paths))}")
    for problem in result.problems:
        print(f"sigma check {options.corner} FAILED: {problem}")
    if result.problems:
        return 1
    print(f"sigma check {options.corner}: the fresh misses are the listed ones ({len(result.missed_cells())} cells)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
