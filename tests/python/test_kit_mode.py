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
    grid: tuple


# Both arcs are positive unate, so the output rises after the input rises. The side inputs hold the
# state that lets the pin through: the latch open, the isolation off.
POINTS = (
    # between grid points, where the specification allows 5% or 2 ps against direct transistor-level runs
    Point("sky130_fd_sc_hd__lpflow_inputisolatch_1", "D", (("SLEEP_B", True),), 1.5e-9, 17.98e-15, ("rise_transition",), 0.05, 2e-12, ()),
    # a grid point, the last slew and the last load but one of the written axes, where the written figures are the
    # bench's own runs and only rounding may differ (slew and load are taken from the table)
    Point("sky130_fd_sc_hd__lpflow_inputiso1p_1", "A", (("SLEEP", False),), 0.0, 0.0, ("cell_rise", "rise_transition"), 0.005, 0.0, (-1, -2)),
)


def allowed(simulated, tolerance, floor):
    """The larger of the relative bound and the floor, never their sum."""
    return max(tolerance * abs(simulated), floor)


def grid_point(index_1, index_2, grid, place):
    """Slew and load of the grid point at positions `grid` of the two axes."""
    i, j = grid
    if not (-len(index_1) <= i < len(index_1) and -len(index_2) <= j < len(index_2)):
        raise CheckError(f"{place}: the axes of {len(index_1)} and {len(index_2)} points hold no point {grid}")
    return float(index_1[i]), float(index_2[j])


def written_value(index_1, index_2, values, slew, load, grid, place):
    """The table in the library's units: its entry at positions `grid`, or the bilinear value at (slew, load)."""
    if grid:
        grid_point(index_1, index_2, grid, place)
        return float(np.asarray(values)[grid])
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
    assert written_value(index_1, index_2, values, 0.0, 0.0, (1, -1), "t") == 5.0
    assert written_value(index_1, index_2, values, 0.0, 0.0, (-1, 0), "t") == 7.0
    assert grid_point(index_1, index_2, (-1, -2), "t") == (4.0, 10.0)
    # off the grid in both axes, in the last interval: u = 0.5, v = 0.25
    assert written_value(index_1, index_2, values, 3.0, 12.5, (), "t") == pytest.approx(0.375 * 3 + 0.375 * 7 + 0.125 * 5 + 0.125 * 11)
    with pytest.raises(CheckError):
        written_value(index_1, index_2, values, 0.0, 0.0, (3, 0), "t")
    with pytest.raises(CheckError):
        grid_point(index_1, index_2, (0, -3), "t")


def corner_library():
    paths = [path for path in lvf.library_paths() if lvf.library_corner(lvf.read_library(path)) == CORNER]
    assert len(paths) == 1, f"expected one written {CORNER} library, found {paths}: set IGRAV_LIBS or run make lib"
    return paths[0], lvf.read_library(paths[0])


def point_id(point):
    where = f"grid{point.grid[0]}{point.grid[1]}" if point.grid else f"{point.slew * 1e9:g}ns-{point.load * 1e15:g}fF"
    return f"{point.cell}-{point.pin}-{where}"


@pytest.mark.parametrize("point", POINTS, ids=point_id)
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
    index_1, index_2, _ = tables[(point.tables[0], None)]
    for name in point.tables:
        assert (tables[(name, None)][0] == index_1).all() and (tables[(name, None)][1] == index_2).all(), f"{name} has other axes"
    index_1, index_2 = index_1 * scale, index_2 * farads
    slew, load = grid_point(index_1, index_2, point.grid, cell.name) if point.grid else (point.slew, point.load)
    written = {name: scale * written_value(index_1, index_2, tables[(name, None)][2], slew, load, point.grid, f"{cell.name} {name}") for name in point.tables}

    # One straight rising ramp of the header's shape into an ideal capacitor, in the kit's mode
    place = f"library {lvf.library_name(library)}"
    swing = batch.number(library, "nom_voltage", place)
    derate = batch.number(library, "slew_derate_from_library", place)
    ramp = batch.full_ramp(library, slew, "rise")
    stop = START + ramp + SETTLE + 10 * max(written.values())
    fields = batch.kit_fields(library, cell)
    fields.update(
        pin=point.pin,
        output=cell.output,
        input_edge="rise",
        output_edge="rise",
        sides="\n".join(f"v{name.lower()} {name} 0 {swing if high else 0}" for name, high in sides.items()),
        load=f"{load:.9e}",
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
    output = batch.run(deck)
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
            cell.name, name, slew * 1e9, load * 1e15, written[name] * 1e12, simulated[name] * 1e12,
            100 * error / simulated[name], bound * 1e12,
        )
        if abs(error) > bound:
            problems.append(f"{name} is written {written[name] * 1e12:.2f} ps, the kit's mode gives {simulated[name] * 1e12:.2f} ps ({100 * error / simulated[name]:+.2f}%)")
    assert not problems, f"{path} {cell.name} at {slew * 1e9:g} ns, {load * 1e15:g} fF: " + "; ".join(problems)


RC_DECK = "* rc\nv1 a 0 pwl(0 0 1n 1)\nr1 a b 1k\nc1 b 0 1p\n.control\ntran 10p 5n\nmeas tran half find v(b) at=2n\n.endc\n.end\n"


def test_run_reads_the_deck_in_the_kit_mode(tmp_path):
    deck = tmp_path / "rc.sp"
    deck.write_text(RC_DECK)
    output = batch.run(deck)
    assert (tmp_path / ".spiceinit").read_text() == batch.kit_mode_line() + "\n"
    assert batch.parse_values(output, ["half"], deck)["half"] > 0


def test_run_without_the_kit_mode_fails(tmp_path, monkeypatch):
    deck = tmp_path / "rc.sp"
    deck.write_text(RC_DECK)
    monkeypatch.setattr(batch, "kit_mode", lambda folder, spinit=None: None)
    with pytest.raises(CheckError, match="compatibility mode"):
        batch.run(deck)
