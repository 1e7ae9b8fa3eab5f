"""Figures per point of the sigma reference"""

import argparse
import csv
import json
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

import lvf
from lvf import CheckError

REFERENCE_COLUMNS = ["sample", "seed", "quantity", "pin", "related_pin", "edge", "related_edge", "when", "slew", "load", "value"]
# igrav writes the sample tables with the constrained pin's transition last, empty on every delay and transition row
WRITTEN_COLUMNS = REFERENCE_COLUMNS + ["constrained_slew"]
POINT_COLUMNS = ["quantity", "pin", "related_pin", "edge", "related_edge", "slew", "load", "samples", "mean", "early", "early_count", "late", "late_count"]
DIGEST_MARK = "inputs sha256:"


@dataclass
class Point:
    samples: int
    mean: float
    early: float
    early_count: int
    late: float
    late_count: int


def side_spreads(values):
    """Lower and upper semi-deviations with their sample counts, each side divided by its own count."""
    values = np.asarray(values, dtype=float)
    mean = values.mean()

    def side(kept):
        return (math.sqrt(np.mean((kept - mean) ** 2)) if len(kept) else 0.0), len(kept)

    return side(values[values < mean]), side(values[values > mean])


def whole_text(path):
    """Text of a file the project wrote, refused when it is missing, empty or cut."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such file")
    data = lvf.whole_text(path)
    if not data:
        raise CheckError(f"{path} is empty")
    return data


def read_reference(path, count, first_seed):
    """Reference samples by (pin, related_pin, edge, related_edge, quantity, slew, load), in sample order."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such file; igrav sigma-reference writes it")
    points = {}
    reader = csv.reader(whole_text(path).splitlines())
    header = next(reader, None)
    if header not in (REFERENCE_COLUMNS, WRITTEN_COLUMNS):
        raise CheckError(f"{path}: header {header} is not {WRITTEN_COLUMNS}, nor the earlier {REFERENCE_COLUMNS}")
    for line, fields in enumerate(reader, start=2):
        if len(fields) != len(header):
            raise CheckError(f"{path}: row {line} has {len(fields)} fields, not {len(header)}")
        row = dict(zip(header, fields))
        if row.get("constrained_slew"):
            raise CheckError(f"{path}: row {line} has a constrained_slew, which no delay or transition has")
        try:
            sample, seed = int(row["sample"]), int(row["seed"])
            slew, load, value = float(row["slew"]), float(row["load"]), float(row["value"])
        except ValueError as error:
            raise CheckError(f"{path}: row {line} cannot be read: {error}") from error
        if not all(math.isfinite(number) for number in (slew, load, value)):
            raise CheckError(f"{path}: row {line} holds a number that is not finite")
        if not 1 <= sample <= count or seed != first_seed + sample - 1:
            raise CheckError(f"{path}: row {line} has sample {sample} and seed {seed}, outside samples 1 to {count} from seed {first_seed}")
        key = (row["pin"], row["related_pin"], row["edge"], row["related_edge"], row["quantity"], slew, load)
        samples = points.setdefault(key, {})
        if sample in samples:
            raise CheckError(f"{path}: row {line} gives sample {sample} of {key} twice")
        samples[sample] = value
    if not points:
        raise CheckError(f"{path} holds no rows")
    for key, samples in points.items():
        if len(samples) != count:
            missing = sorted(set(range(1, count + 1)) - set(samples))
            raise CheckError(f"{path}: {key} has {len(samples)} of {count} samples, missing {missing[:5]}")
    return {key: np.array([samples[k] for k in range(1, count + 1)]) for key, samples in points.items()}


def summarise(reference):
    """Mean and both semi-deviations of every reference point."""
    figures = {}
    for key, values in reference.items():
        (early, early_count), (late, late_count) = side_spreads(values)
        figures[key] = Point(len(values), float(np.mean(values)), early, early_count, late, late_count)
    return figures


def points_text(figures, cell, corner, count, first_seed, digest):
    lines = [
        f"# Written by tests/python/reference_points.py from the {count}-sample sigma reference of {cell} at {corner} (igrav sigma-reference, seeds {first_seed} to {first_seed + count - 1}).",
        f"# {DIGEST_MARK}{digest}",
        ",".join(POINT_COLUMNS),
    ]
    for key in sorted(figures):
        pin, related_pin, edge, related_edge, quantity, slew, load = key
        point = figures[key]
        numbers = [slew, load, point.samples, point.mean, point.early, point.early_count, point.late, point.late_count]
        lines.append(",".join([quantity, pin, related_pin, edge, related_edge] + [repr(number) for number in numbers]))
    return "\n".join(lines) + "\n"


def read_points(path, count):
    """Figures per point by (pin, related_pin, edge, related_edge, quantity, slew, load), and the digest of their inputs."""
    path = Path(path)
    lines = whole_text(path).splitlines()
    comments = [line for line in lines if line.startswith("#")]
    marks = [line.split(DIGEST_MARK, 1)[1].strip() for line in comments if DIGEST_MARK in line]
    if len(marks) != 1 or len(marks[0]) != 64 or any(c not in "0123456789abcdef" for c in marks[0]):
        raise CheckError(f"{path}: its comment lines give {marks} after {DIGEST_MARK!r}, where one SHA-256 is needed")
    rows = list(csv.reader(line for line in lines if not line.startswith("#")))
    if not rows or rows[0] != POINT_COLUMNS:
        raise CheckError(f"{path}: header {rows[0] if rows else None} is not {POINT_COLUMNS}")
    figures = {}
    for line, fields in enumerate(rows[1:], start=len(comments) + 2):
        if len(fields) != len(POINT_COLUMNS):
            raise CheckError(f"{path}: line {line} has {len(fields)} fields, not {len(POINT_COLUMNS)}")
        row = dict(zip(POINT_COLUMNS, fields))
        try:
            slew, load, mean, early, late = (float(row[name]) for name in ("slew", "load", "mean", "early", "late"))
            samples, early_count, late_count = (int(row[name]) for name in ("samples", "early_count", "late_count"))
        except ValueError as error:
            raise CheckError(f"{path}: line {line} cannot be read: {error}") from error
        if not all(math.isfinite(number) for number in (slew, load, mean, early, late)) or early < 0 or late < 0:
            raise CheckError(f"{path}: line {line} holds a number that is not finite, or a negative spread")
        if samples != count or early_count + late_count > samples or min(early_count, late_count) < 0:
            raise CheckError(f"{path}: line {line} has {samples} samples with {early_count} below and {late_count} above the mean, where the configuration gives {count}")
        key = (row["pin"], row["related_pin"], row["edge"], row["related_edge"], row["quantity"], slew, load)
        if key in figures:
            raise CheckError(f"{path}: line {line} gives {key} twice")
        figures[key] = Point(samples, mean, early, early_count, late, late_count)
    if not figures:
        raise CheckError(f"{path} holds no points")
    return figures, marks[0]


def write_points(reference_csv, summary_json, out, count, first_seed):
    """Writes the figures per point of one reference run, with the digest that the run recorded."""
    try:
        facts = json.loads(whole_text(summary_json))
        cell, corner, digest = facts["cell"], facts["corner"], facts["inputs_sha256"]
        if (facts["samples"], facts["first_seed"]) != (count, first_seed):
            raise CheckError(f"{summary_json}: {facts['samples']} samples from seed {facts['first_seed']}, where the configuration gives {count} from {first_seed}")
    except (ValueError, KeyError, TypeError) as error:
        raise CheckError(f"{summary_json} cannot be read: {error}") from error
    text = points_text(summarise(read_reference(reference_csv, count, first_seed)), cell, corner, count, first_seed, digest)
    out = Path(out)
    temporary = out.with_name(f".{out.name}.{os.getpid()}.tmp")
    temporary.write_text(text)
    temporary.replace(out)
    return out


def main(arguments=None):
    import sigma_check

    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", required=True)
    parser.add_argument("--cell", required=True)
    options = parser.parse_args(arguments)
    paths = sigma_check.Paths(options.corner)
    try:
        _, count, first_seed = sigma_check.read_config(paths.config)
        out = write_points(paths.reference(options.cell), paths.reference_summary(options.cell), paths.reference_points(options.cell), count, first_seed)
    except CheckError as error:
        print(f"reference points {options.cell} {options.corner} cannot be written: {error}")
        return 1
    print(f"reference points {options.cell} {options.corner}: wrote {sigma_check.shown(out)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
