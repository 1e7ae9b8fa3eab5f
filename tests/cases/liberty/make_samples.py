#!/usr/bin/env python3
"""Sample table of lpflow_inputiso0p_1 for the Liberty writer tests."""

import csv
import sys
from pathlib import Path

CELL = "sky130_fd_sc_hd__lpflow_inputiso0p_1"
SLEWS = ["1e-11", "5e-10"]
LOADS = ["5e-16", "5e-15", "2e-14"]
SAMPLES = 4

# Output edge, input edge, nominal delay and transition at the first point (fs), sample offsets (fs)
ARCS = {
    "A": [
        ("rise", "rise", 12300, 21000, [-1000, -200, 400, 1600]),
        ("fall", "fall", 15800, 17500, [-900, -300, 500, 1500]),
    ],
    "SLEEP": [
        ("rise", "fall", 18400, 23500, [-1600, -400, 200, 1000]),
        ("fall", "rise", 14100, 16200, [-1500, -500, 300, 900]),
    ],
}
CAPACITANCE = {("A", "rise"): "1.8e-15", ("A", "fall"): "1.6e-15", ("SLEEP", "rise"): "1.7e-15", ("SLEEP", "fall"): "1.5e-15"}
LEAKAGE = {"!SLEEP&A": "1.2e-12", "!SLEEP&!A": "6e-12", "SLEEP&A": "7e-12", "SLEEP&!A": "6.5e-12"}
LEVEL = {"!A&!SLEEP": "0.0001", "A&!SLEEP": "1.7999", "!A&SLEEP": "0", "A&SLEEP": "0.0002"}
MAX_LOAD = "1.5e-13"


def row(sample, quantity, pin="", related_pin="", edge="", related_edge="", when="", slew="", load="", value=""):
    seed = str(sample) if sample > 0 else ""
    return [sample, seed, quantity, pin, related_pin, edge, related_edge, when, slew, load, value]


def timing_rows():
    for related_pin, arcs in ARCS.items():
        for edge, related_edge, delay, transition, offsets in arcs:
            for quantity, first, step in (("delay", delay, 1), ("transition", transition, 3)):
                for i, slew in enumerate(SLEWS):
                    for j, load in enumerate(LOADS):
                        # Every grid point has its own nominal and spread
                        nominal = first + 40000 * i + 9000 * j + 1300 * i * j
                        scale = step * (1 + i + 2 * j)
                        yield row(0, quantity, "X", related_pin, edge, related_edge, "", slew, load, f"{nominal}e-15")
                        for sample in range(1, SAMPLES + 1):
                            value = nominal + scale * offsets[sample - 1]
                            yield row(sample, quantity, "X", related_pin, edge, related_edge, "", slew, load, f"{value}e-15")


def main():
    output = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).with_name("samples.csv")
    rows = list(timing_rows())
    rows += [row(0, "capacitance", pin, edge=edge, value=value) for (pin, edge), value in CAPACITANCE.items()]
    rows += [row(0, "leakage", when=when, value=value) for when, value in LEAKAGE.items()]
    rows += [row(0, "level", "X", when=when, value=value) for when, value in LEVEL.items()]
    rows.append(row(0, "max_load", "X", value=MAX_LOAD))

    with open(output, "w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(["sample", "seed", "quantity", "pin", "related_pin", "edge", "related_edge", "when", "slew", "load", "value"])
        writer.writerows(rows)
    print(f"wrote {len(rows)} rows of {CELL} to {output}")


if __name__ == "__main__":
    main()
