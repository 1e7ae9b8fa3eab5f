#!/usr/bin/env python3
"""Sample table of lpflow_inputisolatch_1 for the Liberty writer tests. It writes latch_samples.csv beside itself."""

import csv
import sys
from pathlib import Path

CELL = "sky130_fd_sc_hd__lpflow_inputisolatch_1"
SLEWS = ["1e-11", "5e-10"]
LOADS = ["5e-16", "5e-15", "2e-14"]
CONSTRAINT_SLEWS = ["1e-11", "5e-10", "1.5e-09"]
SAMPLES = 4

# Output edge, input edge, nominal delay and transition at the first point (fs), sample offsets (fs)
ARCS = {
    "D": [
        ("rise", "rise", 21000, 24000, [-1000, -200, 400, 1600]),
        ("fall", "fall", 25000, 19000, [-900, -300, 500, 1500]),
    ],
    "SLEEP_B": [
        ("rise", "rise", 30000, 26000, [-1600, -400, 200, 1000]),
        ("fall", "rise", 34000, 21000, [-1500, -500, 300, 900]),
    ],
}

# Timing type, output edge, value at the first point and steps along the related and constrained slew (fs)
CONSTRAINTS = [
    ("setup_falling", "rise", 60000, 15000, 8000),
    ("setup_falling", "fall", 50000, 12000, 9000),
    ("hold_falling", "rise", -40000, 10000, 6000),
    ("hold_falling", "fall", -35000, 9000, 5000),
]
PULSE = (180000, 40000)

CAPACITANCE = {("D", "rise"): "1.7e-15", ("D", "fall"): "1.6e-15", ("SLEEP_B", "rise"): "1.75e-15", ("SLEEP_B", "fall"): "1.55e-15"}

# The kit's six states, in another order than the kit's
LEAKAGE = {
    "!D&SLEEP_B&!Q": "1e-11",
    "D&SLEEP_B&Q": "4.1e-12",
    "D&!SLEEP_B&Q": "3.2e-12",
    "D&!SLEEP_B&!Q": "1.05e-11",
    "!D&!SLEEP_B&Q": "3.5e-12",
    "!D&!SLEEP_B&!Q": "1.02e-11",
}
MAX_LOAD = "1.6e-13"


def row(sample, quantity, pin="", related_pin="", edge="", related_edge="", when="", slew="", load="", value="", constrained_slew=""):
    seed = str(sample) if sample > 0 else ""
    return [sample, seed, quantity, pin, related_pin, edge, related_edge, when, slew, load, value, constrained_slew]


def timing_rows():
    for related_pin, arcs in ARCS.items():
        for edge, related_edge, delay, transition, offsets in arcs:
            for quantity, first, step in (("delay", delay, 1), ("transition", transition, 3)):
                for i, slew in enumerate(SLEWS):
                    for j, load in enumerate(LOADS):
                        # Every grid point has its own nominal and spread
                        nominal = first + 40000 * i + 9000 * j + 1300 * i * j
                        scale = step * (1 + i + 2 * j)
                        yield row(0, quantity, "Q", related_pin, edge, related_edge, "", slew, load, f"{nominal}e-15")
                        for sample in range(1, SAMPLES + 1):
                            value = nominal + scale * offsets[sample - 1]
                            yield row(sample, quantity, "Q", related_pin, edge, related_edge, "", slew, load, f"{value}e-15")


def constraint_rows():
    for timing_type, edge, first, related_step, constrained_step in CONSTRAINTS:
        for i, slew in enumerate(CONSTRAINT_SLEWS):
            for j, constrained in enumerate(CONSTRAINT_SLEWS):
                value = first + related_step * i + constrained_step * j
                yield row(0, timing_type, "D", "SLEEP_B", edge, "fall", "", slew, "", f"{value}e-15", constrained)
    for i, slew in enumerate(CONSTRAINT_SLEWS):
        yield row(0, "min_pulse_width", "SLEEP_B", "SLEEP_B", "rise", "rise", "", slew, "", f"{PULSE[0] + PULSE[1] * i}e-15")


def main():
    output = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).with_name("latch_samples.csv")
    rows = list(timing_rows()) + list(constraint_rows())
    rows += [row(0, "capacitance", pin, edge=edge, value=value) for (pin, edge), value in CAPACITANCE.items()]
    rows += [row(0, "leakage", when=when, value=value) for when, value in LEAKAGE.items()]
    rows += [row(0, "level", "Q", when=when, value="1.7999" if when.endswith("&Q") else "0.0001") for when in LEAKAGE]
    rows.append(row(0, "max_load", "Q", value=MAX_LOAD))

    with open(output, "w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(
            ["sample", "seed", "quantity", "pin", "related_pin", "edge", "related_edge", "when", "slew", "load", "value", "constrained_slew"]
        )
        writer.writerows(rows)
    print(f"wrote {len(rows)} rows of {CELL} to {output}")


if __name__ == "__main__":
    main()
