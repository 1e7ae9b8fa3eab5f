#!/usr/bin/env python3
"""Cell run folders for the regression report tests."""

import csv
import json
import random
import shutil
from pathlib import Path

FOLDER = Path(__file__).resolve().parent
SAMPLES = 10
POINTS = [(1e-11, 5e-16), (1e-11, 1e-13), (1.5e-09, 5e-16), (1.5e-09, 1e-13)]
LEVELS = {
    "input_rise": 0.5, "input_fall": 0.5, "output_rise": 0.5, "output_fall": 0.5,
    "lower_rise": 0.2, "upper_rise": 0.8, "lower_fall": 0.2, "upper_fall": 0.8, "derate": 1.0,
}
MODEL_FILES = [
    ("/opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice", "a" * 64),
    ("/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice", "b" * 64),
]

# cell, side inputs, nominal delay and transition (ps) as base and growth with slew and load, delay sigma (ps)
CELLS = [
    ("sky130_fd_sc_hd__lpflow_clkbufkapwr_1", [], (45.0, 14.0), (18.0, 6.0), 1.8),
    ("sky130_fd_sc_hd__lpflow_inputiso0p_1", [["SLEEP", 0.0]], (90.0, 16.0), (30.0, 8.0), 3.2),
]


def nominal(base, growth, point):
    """Nominal figure in ps, growing with the slew (ns) and the load (fF)."""
    slew, load = point
    return base + growth * (2.0 * slew * 1e9 + 0.05 * load * 1e15)


def draws(cell, quantity, edge, point, first_seed):
    """Standard normal draws of samples 1 to SAMPLES, seeded by the figure and the seed."""
    return [random.Random(f"{cell}/{quantity}/{edge}/{point}/{first_seed + k - 1}").gauss(0.0, 1.0) for k in range(1, SAMPLES + 1)]


def run_record(name, first_seed, points, options=(), params=(), model_files=MODEL_FILES, command=None):
    cells = []
    for cell, side, _, _, _ in CELLS:
        cells.append({
            "cell": cell,
            "inputs_sha256": "c" * 64,
            "devices": ["sky130_fd_pr__nfet_01v8 W0.42 L0.15", "sky130_fd_pr__pfet_01v8 W0.64 L0.15"],
            "arc": {
                "related_pin": "A", "pin": "X", "side": side, "output_on_rise": "Rise", "drive": "Pulse",
                "points": [list(point) for point in points[cell]], "edge_times": [2e-10] * len(points[cell]),
            },
        })
    return {
        "name": name, "corner": "tt",
        "model_library": "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice",
        "section": "tt_mm", "nominal_section": "tt",
        "model_files": [{"path": path, "sha256": digest} for path, digest in model_files],
        "ngspice": "ngspice-45 (synthetic record, no simulation)",
        "options": list(options), "params": [list(param) for param in params],
        "samples": SAMPLES, "first_seed": first_seed, "supply": 1.8, "levels": LEVELS,
        "cells": cells,
        "command": command or f"make_cells.py {name}",
        "jobs": 2, "wall_seconds": 0.0,
    }


def write_folder(folder, record, figure):
    """Writes run.json and one CSV a cell; figure(cell, quantity, edge, point, nominal, sigma, draws) gives the values."""
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "run.json").write_text(json.dumps(record, indent=2) + "\n")
    for cell, _, delay, transition, sigma in CELLS:
        points = next(entry["arc"]["points"] for entry in record["cells"] if entry["cell"] == cell)
        with open(folder / f"{cell}.csv", "w", newline="") as handle:
            writer = csv.writer(handle, lineterminator="\n")
            writer.writerow(["sample", "seed", "quantity", "pin", "related_pin", "edge", "related_edge", "when", "slew", "load", "value"])
            for point in map(tuple, points):
                for edge, scale in (("rise", 1.0), ("fall", 1.15)):
                    for quantity, base in (("delay", delay), ("transition", transition)):
                        middle = nominal(base[0] * scale, base[1], point)
                        spread = sigma * (1.0 if quantity == "delay" else 0.4)
                        z = draws(cell, quantity, edge, point, record["first_seed"])
                        values = figure(cell, quantity, edge, point, middle, spread, z)
                        for sample, value in enumerate(values):
                            seed = record["first_seed"] + sample - 1 if sample > 0 else ""
                            writer.writerow([sample, seed, quantity, "X", "A", edge, edge, "", repr(point[0]), repr(point[1]), f"{value:.6f}e-12"])
    print(f"wrote {folder.relative_to(FOLDER)}")


def baseline_figure(cell, quantity, edge, point, middle, spread, z):
    return [middle] + [middle + spread * value for value in z]


def steady_figure(cell, quantity, edge, point, middle, spread, z):
    # A tighter reltol moves every figure by a tenth of a percent and adds 10 fs of noise
    noise = random.Random(f"steady/{cell}/{quantity}/{edge}/{point}")
    values = baseline_figure(cell, quantity, edge, point, middle, spread, z)
    return [value * 1.001 + (0.01 * noise.gauss(0.0, 1.0) if index else 0.0) for index, value in enumerate(values)]


def moved_figure(cell, quantity, edge, point, middle, spread, z):
    # Delay sigma 1.6 times the baseline's with 0.3 ps of noise a sample, and the buffer's nominal delay 3% slower
    noise = random.Random(f"moved/{cell}/{quantity}/{edge}/{point}")
    if quantity != "delay":
        return baseline_figure(cell, quantity, edge, point, middle, spread, z)
    centre = middle * (1.03 if cell.endswith("clkbufkapwr_1") else 1.0)
    return [centre] + [centre + 1.6 * spread * value + 0.3 * noise.gauss(0.0, 1.0) for value in z]


def main():
    points = {cell: POINTS for cell, *_ in CELLS}
    write_folder(FOLDER / "baseline", run_record("baseline", 1, points), baseline_figure)
    write_folder(FOLDER / "steady", run_record("reltol_1e-4", 1, points, options=["reltol=1e-4"]), steady_figure)
    revised = [(MODEL_FILES[0][0], "d" * 64), MODEL_FILES[1]]
    moved = run_record("mismatch_1.3", 1, points, params=[("mismatch_factor", 1.3)], model_files=revised)
    write_folder(FOLDER / "moved", moved, moved_figure)
    write_folder(FOLDER / "other_seeds", run_record("other_seeds", 101, points), baseline_figure)
    shifted = dict(points)
    shifted[CELLS[1][0]] = POINTS[:3] + [(1.5e-09, 1.2e-13)]
    write_folder(FOLDER / "other_points", run_record("other_points", 1, shifted), baseline_figure)


if __name__ == "__main__":
    main()
