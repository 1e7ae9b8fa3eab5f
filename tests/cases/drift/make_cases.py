#!/usr/bin/env python3
"""Device sample tables for the drift tests."""

import csv
import json
import random
from pathlib import Path

FOLDER = Path(__file__).resolve().parent
COLUMNS = ["device", "w_um", "l_um", "sample", "seed", "log10_ioff", "ion_ua", "vt_mv", "ss_mv_per_dec"]
SAMPLES = 50


def nfet(z, noise, shift, spread):
    """Metrics that follow one vth0 draw, as the kit's mismatch gives them."""
    vt = 480.0 + shift + spread * 14.0 * z
    return {
        "vt_mv": vt + 0.05 * noise[0],
        "log10_ioff": -11.2 - (vt - 480.0) / 78.0 + 0.0005 * noise[1],
        "ion_ua": 175.0 - 0.62 * (vt - 480.0) + 0.02 * noise[2],
        "ss_mv_per_dec": 78.0 + 0.004 * z + 0.002 * noise[3],
    }


def pfet(z, noise, shift, spread):
    """Metrics that vary independently."""
    return {
        "vt_mv": 640.0 + shift + spread * 12.0 * z,
        "log10_ioff": -12.4 + 0.15 * noise[1],
        "ion_ua": 58.0 + spread * 2.0 * noise[2],
        "ss_mv_per_dec": 84.0 + 1.5 * noise[3],
    }


DEVICES = [("sky130_fd_pr__nfet_01v8", "0.42", nfet), ("sky130_fd_pr__pfet_01v8_hvt", "0.42", pfet)]

# the cards that ngspice 45 takes for these sizes at tt
CARDS = {"sky130_fd_pr__nfet_01v8": "nshort_model.48", "sky130_fd_pr__pfet_01v8_hvt": "phighvt_model.48"}


def rows(first_seed, shift, spread, samples):
    for device, width, metrics in DEVICES:
        for sample in range(samples + 1):
            seed = first_seed + sample - 1 if sample > 0 else 0
            draw = random.Random(f"{device}/{seed}")
            z = draw.gauss(0.0, 1.0) if sample > 0 else 0.0
            noise = [draw.gauss(0.0, 1.0) if sample > 0 else 0.0 for _ in range(4)]
            values = metrics(z, noise, shift, spread)
            yield [device, width, "0.15", sample, seed] + [f"{values[name]:.9g}" for name in COLUMNS[5:]]


def write(name, set_name, first_seed, shift=0.0, spread=1.0, samples=SAMPLES):
    folder = FOLDER / name
    folder.mkdir(exist_ok=True)
    path = folder / "samples.csv"
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(COLUMNS)
        writer.writerows(rows(first_seed, shift, spread, samples))
    record = {
        "corner": "tt",
        "set": set_name,
        "name": name,
        "first_seed": first_seed,
        "samples": samples,
        "section": "tt",
        "prefix": "",
        "provenance": {"model_library": "none (invented samples)", "model_files": [], "ngspice_options": ["gmin=1e-18"]},
        "cards": [{"device": device, "w_um": float(width), "l_um": 0.15, "model": CARDS[device]} for device, width, _ in DEVICES],
    }
    (folder / "run.json").write_text(json.dumps(record, indent=2) + "\n")
    print(f"wrote {path} and its run.json")


def main():
    write("A", "A", 1)
    write("B", "B", 1001)
    # Same seeds as set A, Vt moved by 10 mV and its spread doubled
    write("candidate", "A", 1, shift=10.0, spread=2.0)
    # Other seeds, nothing changed
    write("C", "C", 2001)
    # Three fresh sets in one run
    write("fresh", "fresh", 3001, samples=3 * SAMPLES)


if __name__ == "__main__":
    main()
