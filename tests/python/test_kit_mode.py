"""Written ff tables against direct ngspice -b runs in the kit's compatibility mode"""

import logging
from dataclasses import dataclass

import numpy as np
import pytest

import batch
import lvf
from lvf import CheckError
from sigma_check import bilinear

log = logging.getLogger(__name__)

CORNER = "ff"
STEP = 0.5e-12
START = 0.2e-9
SETTLE = 2e-9


@dataclass(frozen=True)
class Point:
    cell: str
    pin: str
    sides: tuple
    slew: float
    load: float
    tables: tuple
    tolerance: float
    floor: float
    on_grid: bool


# Both arcs are positive unate, so the output rises after the input rises. The side inputs hold the
# state that lets the pin through: the latch open, the isolation off.
POINTS = (
    # between grid points, where the specification allows 5% or 2 ps against direct transistor-level runs
    Point("sky130_fd_sc_hd__lpflow_inputisolatch_1", "D", (("SLEEP_B", True),), 1.5e-9, 17.98e-15, ("rise_transition",), 0.05, 2e-12, False),
    # a grid point, where the written figures are the bench's own runs and only rounding may differ
    Point("sky130_fd_sc_hd__lpflow_inputiso1p_1", "A", (("SLEEP", False),), 1.5e-9, 36.821e-15, ("cell_rise", "rise_transition"), 0.005, 0.0, True),
)


def allowed(simulated, tolerance, floor):
    """The larger of the relative bound and the floor, never their sum."""
    return max(tolerance * abs(simulated), floor)


def grid_index(axis, value, place):
    """Position of a value on an axis, within one unit of the written place."""
    found = [i for i, entry in enumerate(axis) if abs(entry - value) <= 1e-4 * abs(value)]
    if len(found) != 1:
        raise CheckError(f"{place}: {value!r} is not a point of the axis {list(axis)}")
    return found[0]


def written_value(index_1, index_2, values, slew, load, on_grid, place):
    """The table at (slew, load) in the library's units: the grid entry, or the bilinear value between points."""
    if on_grid:
        return float(np.asarray(values)[grid_index(index_1, slew, place + " index_1"), grid_index(index_2, load, place + " index_2")])
    return float(bilinear(index_1, index_2, values, slew, load))


def test_kit_mode_line_reads_the_one_setting(tmp_path):
    spinit = tmp_path / "spinit"
    spinit.write_text("* init\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    assert batch.kit_mode_line(spinit) == "set ngbehavior=hsa"
    batch.kit_mode(tmp_path, spinit)
    assert (tmp_path / ".spiceinit").read_text() == "set ngbehavior=hsa\n"


@pytest.mark.parametrize(
    "text",
    ["* no mode\nset ng_nomodcheck\n", "set ngbehavior=hsa\nset ngbehavior=ps\n", None],
    ids=["none", "two", "missing"],
)
def test_kit_mode_line_fails_without_one_setting(tmp_path, text):
    spinit = tmp_path / "spinit"
    if text is not None:
        spinit.write_text(text)
    with pytest.raises(CheckError):
        batch.kit_mode_line(spinit)


def test_allowed_takes_the_larger_bound():
    # 5% of 30 ps is 1.5 ps, below the 2 ps floor; 5% of 100 ps is 5 ps, above it
    assert allowed(30e-12, 0.05, 2e-12) == pytest.approx(2e-12)
    assert allowed(100e-12, 0.05, 2e-12) == pytest.approx(5e-12)
    assert allowed(-100e-12, 0.05, 2e-12) == pytest.approx(5e-12)


def test_written_value_on_and_off_the_grid():
    index_1, index_2 = np.array([1.0, 2.0, 4.0]), np.array([10.0, 20.0])
    values = np.array([[1.0, 2.0], [3.0, 5.0], [7.0, 11.0]])
    assert written_value(index_1, index_2, values, 2.0, 20.0, True, "t") == 5.0
    # off the grid in both axes, in the last interval: u = 0.5, v = 0.25
    assert written_value(index_1, index_2, values, 3.0, 12.5, False, "t") == pytest.approx(0.375 * 3 + 0.375 * 7 + 0.125 * 5 + 0.125 * 11)
    with pytest.raises(CheckError):
        written_value(index_1, index_2, values, 3.0, 20.0, True, "t")


def corner_library():
    paths = [path for path in lvf.library_paths() if lvf.library_corner(lvf.read_library(path)) == CORNER]
    assert len(paths) == 1, f"expected one written {CORNER} library, found {paths}: set IGRAV_LIBS or run make lib"
    return paths[0], lvf.read_library(paths[0])


@pytest.mark.parametrize("point", POINTS, ids=lambda point: f"{point.cell}-{point.pin}-{point.slew * 1e9:g}ns-{point.load * 1e15:g}fF")
def test_written_rise_matches_a_run_in_the_kit_mode(point, tmp_path):
    path, library = corner_library()
    cell = batch.cell_facts(library, point.cell)
    sides = dict(point.sides)
    assert set(sides) == set(cell.inputs) - {point.pin}, f"side state {sides} of {cell.name} does not set the other inputs {cell.inputs}"
    pin = [group for group in cell.group.get_groups("pin") if lvf.text(group.args[0]) == cell.output][0]
    timings = [
        timing
        for timing in pin.get_groups("timing")
        if lvf.text(timing.get("related_pin")) == point.pin and lvf.text(timing.get("timing_type", "combinational")) == "combinational"
    ]
    assert len(timings) == 1, f"{cell.name}: expected one combinational arc from {point.pin}, found {len(timings)}"
    assert lvf.text(timings[0].get("timing_sense")) == "positive_unate"

    # Written figures in seconds at the point
    scale = lvf.library_time_scale(library)
    farads = lvf.capacitance_scale(library)
    tables = lvf.timing_tables(timings[0])
    written = {}
    for name in point.tables:
        index_1, index_2, values = tables[(name, None)]
        written[name] = scale * written_value(index_1 * scale, index_2 * farads, values, point.slew, point.load, point.on_grid, f"{cell.name} {name}")

    # One straight rising ramp of the header's shape into an ideal capacitor, in the kit's mode
    place = f"library {lvf.library_name(library)}"
    swing = batch.number(library, "nom_voltage", place)
    derate = batch.number(library, "slew_derate_from_library", place)
    ramp = batch.full_ramp(library, point.slew, "rise")
    stop = START + ramp + SETTLE + 10 * max(written.values())
    fields = batch.kit_fields(library, cell)
    fields.update(
        pin=point.pin,
        output=cell.output,
        input_edge="rise",
        output_edge="rise",
        sides="\n".join(f"v{name.lower()} {name} 0 {swing if high else 0}" for name, high in sides.items()),
        load=f"{point.load:.9e}",
        step=batch.seconds(STEP),
        ramp_start=batch.seconds(START),
        ramp_end=batch.seconds(START + ramp),
        stop=batch.seconds(stop),
        end=batch.seconds(stop - 10e-12),
        to=swing,
        input_threshold=batch.number(library, "input_threshold_pct_rise", place) / 100 * swing,
        output_threshold=batch.number(library, "output_threshold_pct_rise", place) / 100 * swing,
        slew_first=batch.number(library, "slew_lower_threshold_pct_rise", place) / 100 * swing,
        slew_second=batch.number(library, "slew_upper_threshold_pct_rise", place) / 100 * swing,
    )
    fields["from"] = 0
    deck = tmp_path / "arc.sp"
    deck.write_text(batch.render("arc.sp", fields))
    batch.kit_mode(tmp_path)
    output = batch.run(deck)
    log_text = deck.with_suffix(".log").read_text()
    assert batch.MODE_NOTE in log_text and batch.NO_MODE_NOTE not in log_text, f"{deck}: ngspice did not run in the kit's mode"
    values = batch.parse_values(output, ["output_before", "output_end", "delay", "slew"], deck)
    assert abs(values["output_before"]) < 0.01 * swing, f"{cell.output} is at {values['output_before']} V before {point.pin} rises"
    assert abs(values["output_end"] - swing) < 0.01 * swing, f"{cell.output} ends at {values['output_end']} V"

    simulated = {"cell_rise": values["delay"], "rise_transition": values["slew"] / derate}
    problems = []
    for name in point.tables:
        error = written[name] - simulated[name]
        bound = allowed(simulated[name], point.tolerance, point.floor)
        log.info(
            "%s %s at %.4g ns, %.4g fF: written %.3f ps, kit mode %.3f ps, error %+.2f%% (bound %.3f ps)",
            cell.name, name, point.slew * 1e9, point.load * 1e15, written[name] * 1e12, simulated[name] * 1e12,
            100 * error / simulated[name], bound * 1e12,
        )
        if abs(error) > bound:
            problems.append(f"{name} is written {written[name] * 1e12:.2f} ps, the kit's mode gives {simulated[name] * 1e12:.2f} ps ({100 * error / simulated[name]:+.2f}%)")
    assert not problems, f"{path} {cell.name} at {point.slew * 1e9:g} ns, {point.load * 1e15:g} fF: " + "; ".join(problems)
