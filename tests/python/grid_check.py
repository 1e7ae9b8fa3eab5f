"""Grid misses of the written cells against the direct-run bound"""

import argparse
import json
import sys
from pathlib import Path

import lvf
from sigma_check import CheckError, Paths, merged_problems, read_config, scope_lines, shown

ROW_PREFIX = lvf.GRID_ROWS

# Direct-run bound between grid points: 5% or 2 ps, the larger
BOUND_FRACTION = 0.05
BOUND_FLOOR = 2e-12

# Figures of one arc at one point, in the bench's order
FIGURES = ("delay after the input rise", "transition after the input rise", "delay after the input fall", "transition after the input fall")


def bound(value):
    return max(BOUND_FRACTION * abs(value), BOUND_FLOOR)


def read_misses(path):
    """Grid misses recorded by igrav cell, as (arc, figure, slew, load, value, estimate)."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{shown(path)}: no such file; igrav cell writes it")
    try:
        report = json.loads(path.read_text())
        entries = report["summary"]["grid_misses"]
        misses = []
        for arc, miss in entries:
            figure = FIGURES[int(miss["figure"]) % len(FIGURES)]
            numbers = [float(miss[key]) for key in ("slew", "load", "value", "estimate")]
            misses.append((str(arc), figure, *numbers))
    except (ValueError, KeyError, TypeError, IndexError) as error:
        raise CheckError(f"{shown(path)}: grid_misses is missing or garbled: {error!r}") from error
    return misses


def beyond_bound(misses):
    """The misses whose interpolation error is past the direct-run bound, worst first."""
    found = [(abs(value - estimate) / bound(value), miss) for miss in misses for value, estimate in [miss[4:6]]]
    return [miss for units, miss in sorted(found, key=lambda pair: -pair[0]) if units > 1.0]


def describe(cell, miss):
    arc, figure, slew, load, value, estimate = miss
    error = value - estimate
    return (
        f"{cell} {arc} {figure} at slew {slew / 1e-9:.4g} ns, load {load / 1e-15:.4g} fF: simulated {value / 1e-12:.2f} ps, "
        f"interpolated {estimate / 1e-12:.2f} ps, error {error / 1e-12:+.2f} ps ({100 * error / value:+.1f}%)"
    )


def pending_rows(corner, cell, misses):
    """Rows for signoff/pending that list a fresh grid miss."""
    key = f"{ROW_PREFIX}{corner}/{cell}"
    return [
        f"{key}  {len(misses)} grid misses at {corner} past 5% or 2 ps, the worst {describe(cell, misses[0])}",
        f"igrav:liberty:{cell}/{corner}/present  left out of the {corner} library, because it misses the grid check ({key})",
    ]


def check(paths):
    """Lines to print and problems that fail the check, over the cells of the corner's scope."""
    cells, _, _ = read_config(paths.config)
    checked = lvf.scope_cells(paths.corner, paths.config)
    unchecked = [cell for cell in cells if cell not in checked]
    if not checked:
        raise CheckError(f"{paths.config}: no cell of {paths.corner} is in the {lvf.scope_name()} scope, so the grid check has nothing to check")
    listed = lvf.listed_cells(paths.corner, ROW_PREFIX, paths.pending, paths.config)
    lines = scope_lines("grid check", paths.corner, checked, unchecked)
    problems = []
    fresh = {}
    for cell in checked:
        misses = beyond_bound(read_misses(paths.build / "cells" / paths.corner / cell / "bench.json"))
        lines.append(f"grid check {paths.corner}: {cell}: {len(misses)} points past 5% or 2 ps between grid points")
        lines.extend(f"  miss: {describe(cell, miss)}" for miss in misses)
        if misses:
            fresh[cell] = misses

    # the fresh misses must be the listed ones of the checked cells, in both directions
    for cell, misses in fresh.items():
        if cell not in listed:
            problems.append(f"fresh grid miss of {cell} is not listed in {shown(paths.pending)} as {ROW_PREFIX}{paths.corner}/{cell}")
            lines.append(f"grid check {paths.corner}: rows for {shown(paths.pending)} that list the fresh misses of {cell}:")
            lines.extend(f"  {row}" for row in pending_rows(paths.corner, cell, misses))
    for cell in listed:
        key = f"{ROW_PREFIX}{paths.corner}/{cell}"
        if cell not in cells:
            problems.append(f"{shown(paths.pending)}: {key} names no cell of the configuration, so the row must be removed")
        elif cell in checked and cell not in fresh:
            problems.append(f"{shown(paths.pending)}: {key} has no fresh grid miss, so the row must be removed")
        elif cell not in checked:
            lines.append(f"grid check {paths.corner}: {key} is kept, because {cell} is not checked in this run, and {cell} stays out of the merged library")

    # the merged library holds exactly the cells without a listed miss
    problems += merged_problems(paths, cells, lvf.left_out(paths.corner, paths.pending, paths.config))
    return lines, problems


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", required=True)
    options = parser.parse_args(arguments)
    try:
        lines, problems = check(Paths(options.corner))
    except (CheckError, lvf.CheckError) as error:
        print(f"grid check {options.corner}: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    for problem in problems:
        print(f"grid check {options.corner}: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
