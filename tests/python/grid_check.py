"""Grid misses of the written cells against the direct-run bound"""

import argparse
import json
import sys
from pathlib import Path

import lvf
from sigma_check import CheckError, Paths, library_cells, read_config, shown

ROW_PREFIX = "project:grid:"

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


def read_listed(path):
    """Cells listed with a grid miss, from rows keyed project:grid:CELL."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{shown(path)}: no such file")
    listed = []
    for line in path.read_text().splitlines():
        fields = line.split(None, 1)
        if fields and fields[0].startswith(ROW_PREFIX):
            item = fields[0][len(ROW_PREFIX):]
            if not item or item in listed:
                raise CheckError(f"{shown(path)}: {fields[0]!r} is empty or listed twice")
            listed.append(item)
    return listed


def describe(cell, miss):
    arc, figure, slew, load, value, estimate = miss
    error = value - estimate
    return (
        f"{cell} {arc} {figure} at slew {slew / 1e-9:.4g} ns, load {load / 1e-15:.4g} fF: simulated {value / 1e-12:.2f} ps, "
        f"interpolated {estimate / 1e-12:.2f} ps, error {error / 1e-12:+.2f} ps ({100 * error / value:+.1f}%)"
    )


def check(paths):
    """Lines to print and problems that fail the check."""
    cells, _, _ = read_config(paths.config)
    listed = read_listed(paths.pending)
    lines, problems = [], []
    fresh = []
    for cell in cells:
        misses = beyond_bound(read_misses(paths.build / "cells" / paths.corner / cell / "bench.json"))
        lines.append(f"grid check {paths.corner}: {cell}: {len(misses)} points past 5% or 2 ps between grid points")
        lines.extend(f"  miss: {describe(cell, miss)}" for miss in misses)
        if misses:
            fresh.append(cell)

    # the fresh misses must be the listed ones, in both directions
    for cell in fresh:
        if cell not in listed:
            problems.append(f"fresh grid miss of {cell} is not listed in {shown(paths.pending)} as {ROW_PREFIX}{cell}")
    for cell in listed:
        if cell not in fresh:
            problems.append(f"{shown(paths.pending)}: {ROW_PREFIX}{cell} has no fresh grid miss, so the row must be removed")

    # a listed cell is left out of the merged library
    merged = library_cells(lvf.read_library(paths.merged()))
    for cell in listed:
        if cell in merged:
            problems.append(f"{shown(paths.merged())} still holds {cell}, which is listed with a grid miss")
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
