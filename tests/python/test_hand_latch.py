"""Setup, hold and pulse width of the latch against ngspice -b decks"""

import logging
import tomllib

import numpy as np
import pytest

import batch
import latch
import lvf
from lvf import CheckError

log = logging.getLogger(__name__)

# Criteria of the plan: setup lets the D to Q delay grow by less than a tenth over the
# transparent delay, and hold lets Q leave its rail by no more than a tenth of the swing
SETUP_GROWTH = 0.1
HOLD_GLITCH = 0.1

# Setup and hold are checked at 0.5 ns on SLEEP_B and on D
RELATED = 0.5e-9
CONSTRAINED = 0.5e-9
# The pulse is bisected at 0.01 ns, and its floor is written at 0.5 ns
PULSE_SLEWS = (0.01e-9, 0.5e-9)

# Each side of a written constraint lies this many bisection resolutions from it
MARGIN_RESOLUTIONS = 4

STEP = 0.5e-12
LEAD = 0.2e-9
SETTLE = 2e-9
FLOOR_ROUNDING = 1e-18

# Cells whose hand checks run even when a library leaves out their latch group
LATCHES = ("sky130_fd_sc_hd__lpflow_inputisolatch_1",)

# Constants of the bench's bisection brackets, which size the margin
BRACKET_MARGIN = 100e-12

NO_LATCH = "no latch"


def configuration():
    with open(batch.CONFIG, "rb") as handle:
        config = tomllib.load(handle)
    try:
        load = float(config["grid"]["load_first_ff"]) * 1e-15
        steps = int(config["constraints"]["bisection_steps"])
        fastest = min(float(slew) for slew in config["constraints"]["slews_ns"]) * 1e-9
        cells = list(config["cells"]["names"])
    except (KeyError, TypeError, ValueError) as error:
        raise CheckError(f"{batch.CONFIG}: grid, constraints or cells cannot be read: {error!r}") from error
    if not (load > 0 and steps > 0 and fastest > 0):
        raise CheckError(f"{batch.CONFIG}: load {load}, bisection steps {steps} or fastest slew {fastest} is not positive")
    return load, steps, fastest, cells


def latch_cases():
    """(path, cell) for every written cell with a latch group or listed in LATCHES, and every
    configured cell of LATCHES, of the cells that lvf.scope_cells gives for the library's corner.
    A library, configuration or scope that cannot be read gives a failing case, and the error
    stands in for the cell. With no latch anywhere the one case is NO_LATCH."""
    try:
        configured = [name for name in configuration()[3] if name in LATCHES]
    except CheckError as error:
        return [pytest.param(batch.CONFIG, error, id="no-configuration")]
    cases = []
    for path in lvf.library_paths():
        try:
            library = lvf.read_library(path)
            cells = library.get_groups("cell")
        except CheckError:
            cases.append(pytest.param(path, CheckError(f"{path} cannot be read"), id=f"{path}-unreadable"))
            continue
        try:
            scope = lvf.scope_cells(lvf.library_corner(library))
        except CheckError as error:
            cases.append(pytest.param(path, error, id=f"{path}-no-scope"))
            continue
        written = [lvf.text(cell.args[0]) for cell in cells if cell.args and (cell.get_groups("latch") or lvf.text(cell.args[0]) in LATCHES)]
        names = [name for name in written + [name for name in configured if name not in written] if name in scope]
        cases.extend(pytest.param(path, name, id=f"{path.parent.name}-{name}") for name in names)
    if not lvf.library_paths():
        cases.append(pytest.param(None, None, id="no-library"))
    return cases or [pytest.param(NO_LATCH, None, id="no-latch")]


@pytest.mark.parametrize("path", lvf.library_paths() or [None], ids=str)
def test_cells_left_to_make_all(path):
    batch.log_scope(log, path, "latch hand checks")


def constraint_table(cell, pin, related_pin, timing_type, table_name):
    """One constraint table of a pin, as (index_1, index_2 or None, values)."""
    groups = [group for group in cell.group.get_groups("pin") if lvf.text(group.args[0]) == pin]
    timings = [
        timing for group in groups for timing in group.get_groups("timing")
        if lvf.text(timing.get("related_pin", "")) == related_pin and lvf.text(timing.get("timing_type", "")) == timing_type
    ]
    place = f"cell {cell.name} pin {pin} {timing_type} from {related_pin}"
    if len(timings) != 1:
        raise CheckError(f"{place}: {len(timings)} timing groups")
    tables = [group for group in timings[0].groups if group.group_name == table_name]
    if len(tables) != 1:
        raise CheckError(f"{place}: {len(tables)} {table_name} groups")
    table = tables[0]
    try:
        index_1 = table.get_array("index_1")[0]
        index_2 = table.get_array("index_2")[0] if "index_2" in table else None
        values = table.get_array("values")
    except Exception as error:
        raise CheckError(f"{place}: {table_name} cannot be read: {error}") from error
    shape = (len(index_1), len(index_2)) if index_2 is not None else (1, len(index_1))
    if values.shape != shape or not np.all(np.isfinite(values)):
        raise CheckError(f"{place}: {table_name} holds {values.shape} values on a {shape} grid, or one that is not finite")
    return index_1, index_2, values


def axis_position(index, value, scale, place):
    hits = [position for position, written in enumerate(index) if abs(written * scale - value) <= lvf.LAST_PLACE * scale]
    if len(hits) != 1:
        raise CheckError(f"{place}: the axis ({', '.join(f'{written:g}' for written in index)}) does not hold {value / scale:g}")
    return hits[0]


def written_constraint(library, cell, pins, timing_type, edge, related, constrained=None):
    """A written setup, hold or pulse width at one point, in s."""
    data, enable = pins
    scale = lvf.library_time_scale(library)
    pin, table_name = (enable, "rise_constraint") if timing_type == "min_pulse_width" else (data, f"{edge}_constraint")
    index_1, index_2, values = constraint_table(cell, pin, enable, timing_type, table_name)
    place = f"cell {cell.name} {timing_type} {table_name}"
    i = axis_position(index_1, related, scale, f"{place} index_1")
    if constrained is None:
        if index_2 is not None:
            raise CheckError(f"{place} has an index_2")
        return float(values[0, i]) * scale
    if index_2 is None:
        raise CheckError(f"{place} has no index_2")
    return float(values[i, axis_position(index_2, constrained, scale, f"{place} index_2")]) * scale


def latch_facts(path, cell_name):
    """Library, cell, latch pins, supply and thresholds of one case."""
    assert path is not None, "no written Liberty: set IGRAV_LIBS or run make lib"
    batch.check_item(cell_name)
    library = lvf.read_library(path)
    cell = batch.cell_facts(library, cell_name)
    pins = latch.latch_pins(cell.group, cell.inputs, cell.output)
    if pins is None:
        raise CheckError(f"cell {cell_name} in {path} has no latch group")
    supply = batch.number(library, "nom_voltage", f"library {lvf.library_name(library)}")
    return library, cell, pins, supply, latch.Thresholds.of(library)


def transparent_cases(thresholds, supply, slews):
    """Enable held high and one data edge for each slew and direction."""
    cases = []
    for slew in slews:
        for rising in (True, False):
            ramp = thresholds.ramp(slew, rising)
            start, end = (0.0, supply) if rising else (supply, 0.0)
            data = [(0.0, start), (LEAD, start), (LEAD + ramp, end)]
            cases.append(latch.Case(transparent_name(slew, rising), [(0.0, supply), (LEAD, supply)], data))
    return cases


def transparent_name(slew, rising):
    return f"through_{'rise' if rising else 'fall'}_{round(slew * 1e15)}fs"


def transparent(library, cell, pins, supply, thresholds, slews, load, folder):
    """Transparent D to Q delay and Q transition by (slew, rising)."""
    cases = transparent_cases(thresholds, supply, slews)
    stop = LEAD + max(thresholds.ramp(slew, rising) for slew in slews for rising in (True, False)) + SETTLE
    waves = latch.run_cases(library, cell, pins, cases, load, STEP, stop, "transparent D to Q", folder)
    found = {}
    for slew in slews:
        for rising in (True, False):
            wave = waves[transparent_name(slew, rising)]
            latch.check_stored(wave["time"], wave["output"], LEAD, not rising, supply, f"{cell.name} transparent")
            delay, transition = latch.edge(wave["time"], wave["data"], wave["output"], rising, LEAD / 2, supply, thresholds)
            if not delay > 0:
                raise CheckError(f"{cell.name}: the transparent delay {delay:e} s is not positive")
            found[(slew, rising)] = (delay, transition)
            log.info("%s transparent D %s at %.3f ns: delay %.3f ps, transition %.3f ps", cell.name, "rise" if rising else "fall", slew * 1e9, delay * 1e12, transition * 1e12)
    return found


def setup_hold_resolution(thresholds, related, constrained, rising, reference, steps):
    """The bench's bisection resolution: its bracket of plus and minus the enable and data ramps,
    the transparent delay, three transitions and 100 ps, over 2 to the steps."""
    delay, transition = reference
    half = thresholds.ramp(related, False) + thresholds.ramp(constrained, rising) + delay + 3 * transition + BRACKET_MARGIN
    return 2 * half / 2**steps


def pulse_floor(thresholds, related):
    """Width between the threshold crossings of a pulse whose falling ramp starts as its rising ramp ends."""
    return thresholds.ramp(related, True) * (1 - thresholds.input_rise) + thresholds.ramp(related, False) * thresholds.to_input(False)


def pulse_resolution(reference, steps):
    """The bench's pulse bracket runs from the floor over four transparent delays and transitions at the fastest slew and 500 ps."""
    delay, transition = reference
    return (4 * (delay + transition) + 5 * BRACKET_MARGIN) / 2**steps


def setup_hold_case(name, thresholds, supply, enable_start, related, constrained, rising, offset):
    """Enable falling from enable_start, D crossing its threshold `offset` after the enable's."""
    enable_ramp = thresholds.ramp(related, False)
    data_ramp = thresholds.ramp(constrained, rising)
    enable_at = enable_start + enable_ramp * thresholds.to_input(False)
    data_start = enable_at + offset - data_ramp * thresholds.to_input(rising)
    if data_start < LEAD:
        raise CheckError(f"case {name}: D would start at {data_start:e} s, inside the quiet lead")
    old, new = (0.0, supply) if rising else (supply, 0.0)
    enable = [(0.0, supply), (enable_start, supply), (enable_start + enable_ramp, 0.0)]
    data = [(0.0, old), (data_start, old), (data_start + data_ramp, new)]
    return latch.Case(name, enable, data), min(enable_start, data_start)


def pulse_case(name, thresholds, supply, related, fastest, rising, width):
    """Enable closing over the related ramp, D changing on the fastest ramp while closed, and a high
    pulse of the enable `width` wide between its threshold crossings, both ramps at the related slew."""
    rise_ramp, fall_ramp = thresholds.ramp(related, True), thresholds.ramp(related, False)
    data_ramp = thresholds.ramp(fastest, rising)
    if width < pulse_floor(thresholds, related) * (1 - 1e-9):
        raise CheckError(f"case {name}: a pulse of {width:e} s is narrower than full-swing ramps of {related:e} s allow")
    data_start = LEAD + fall_ramp + SETTLE / 2
    rise_start = data_start + data_ramp + SETTLE / 2
    fall_start = rise_start + rise_ramp * thresholds.input_rise + width - fall_ramp * thresholds.to_input(False)
    old, new = (0.0, supply) if rising else (supply, 0.0)
    enable = [(0.0, supply), (LEAD, supply), (LEAD + fall_ramp, 0.0), (rise_start, 0.0), (rise_start + rise_ramp, supply)]

    # A pulse at the floor falls as soon as it has risen, within rounding
    if fall_start > rise_start + rise_ramp + FLOOR_ROUNDING:
        enable.append((fall_start, supply))
    fall_start = max(fall_start, rise_start + rise_ramp)
    enable.append((fall_start + fall_ramp, 0.0))
    data = [(0.0, old), (data_start, old), (data_start + data_ramp, new)]
    return latch.Case(name, enable, data), data_start, rise_start, fall_start + fall_ramp


def ps(value):
    return f"{value * 1e12:.3f} ps"


def bracket_problem(passes_more, passes_less, margin):
    """What is wrong with a written constraint whose deck passes or fails a margin to each side of it, or None."""
    if passes_more and not passes_less:
        return None
    return f"the deck {'passes' if passes_more else 'fails'} at {ps(margin)} more and {'passes' if passes_less else 'fails'} at {ps(margin)} less"


def pulse_problem(side, passed):
    """What is wrong with a pulse on one side of a written width, given whether each D edge passed, or None.
    A pulse at the floor or wider must pass every edge, and a narrower one must fail at least one."""
    if side not in ("pass", "floor", "fail") or not passed:
        raise CheckError(f"pulse side {side!r} with outcomes {passed} cannot be judged")
    if side == "fail":
        return "passes every D edge, though it is narrower than the written width" if all(passed) else None
    return None if all(passed) else f"({side}) fails D {', '.join(edge for edge, ok in zip(('rising', 'falling'), passed) if not ok)}"


@pytest.mark.parametrize("path, cell_name", latch_cases())
def test_setup_and_hold_bracket_the_written_values(path, cell_name, tmp_path):
    if path == NO_LATCH:
        log.info("no library holds a latch in the cells of this run, and no configured latch is among them")
        return
    library, cell, pins, supply, thresholds = latch_facts(path, cell_name)
    load, steps, _, _ = configuration()
    kinds = ("setup_falling", "hold_falling")
    written = {
        (kind, rising): written_constraint(library, cell, pins, kind, "rise" if rising else "fall", RELATED, CONSTRAINED)
        for kind in kinds for rising in (True, False)
    }
    references = transparent(library, cell, pins, supply, thresholds, [CONSTRAINED], load, tmp_path / "transparent")

    # Place D a margin to each side of every written value, setup counting before the enable and hold after it
    offsets, margins = {}, {}
    for (kind, rising), value in written.items():
        margins[(kind, rising)] = MARGIN_RESOLUTIONS * setup_hold_resolution(
            thresholds, RELATED, CONSTRAINED, rising, references[(CONSTRAINED, rising)], steps
        )
        for side, sign in (("pass", 1), ("fail", -1)):
            shifted = value + sign * margins[(kind, rising)]
            offsets[(kind, rising, side)] = -shifted if kind == "setup_falling" else shifted
    to_enable = thresholds.ramp(RELATED, False) * thresholds.to_input(False)
    early = max(thresholds.ramp(CONSTRAINED, rising) * thresholds.to_input(rising) - offset for (_, rising, _), offset in offsets.items())
    enable_start = 2 * LEAD + max(0.0, early - to_enable)
    cases, starts, names = [], {}, {}
    for (kind, rising, side), offset in offsets.items():
        name = f"{kind.split('_')[0]}_{'rise' if rising else 'fall'}_{side}"
        case, start = setup_hold_case(name, thresholds, supply, enable_start, RELATED, CONSTRAINED, rising, offset)
        cases.append(case)
        starts[name], names[(kind, rising, side)] = start, name
    stop = max(corner[0] for case in cases for corner in case.enable + case.data) + SETTLE
    log.info("%s: setup and hold at %s on %s and %s on %s, load %.3g fF", cell.name, ps(RELATED), pins[1], ps(CONSTRAINED), pins[0], load * 1e15)
    waves = latch.run_cases(library, cell, pins, cases, load, STEP, stop, "setup and hold", tmp_path / "constraints")

    # Judge each side by the plan's criteria
    problems = []
    for (kind, rising), value in written.items():
        outcome = {}
        for side in ("pass", "fail"):
            name = names[(kind, rising, side)]
            wave, start = waves[name], starts[name]
            latch.check_stored(wave["time"], wave["output"], start, not rising, supply, f"{cell.name} {name}")
            if kind == "setup_falling":
                reference = references[(CONSTRAINED, rising)][0]
                outcome[side] = latch.setup_passes(wave["time"], wave["data"], wave["output"], rising, start, reference, SETUP_GROWTH, supply, thresholds)
                delay = latch.setup_delay(wave["time"], wave["data"], wave["output"], rising, start, supply, thresholds)
                detail = f"delay {'none' if delay is None else ps(delay)} against {ps((1 + SETUP_GROWTH) * reference)}, Q ends at {wave['output'][-1]:.3f} V"
            else:
                outcome[side] = latch.hold_passes(wave["time"], wave["output"], not rising, start, HOLD_GLITCH, supply)
                detail = f"Q leaves its rail by {latch.hold_deviation(wave['time'], wave['output'], not rising, start, supply):.4f} V of {HOLD_GLITCH * supply:.3f} V"
            sign = 1 if side == "pass" else -1
            log.info(
                "%s %s D %s: written %s, deck at %s %s (%s)",
                cell.name, kind, "rise" if rising else "fall", ps(value), ps(value + sign * margins[(kind, rising)]),
                "passes" if outcome[side] else "fails", detail,
            )
        problem = bracket_problem(outcome["pass"], outcome["fail"], margins[(kind, rising)])
        if problem:
            problems.append(f"{kind} D {'rise' if rising else 'fall'} {ps(value)}: {problem}")
    log.info("%s: margins %s", cell.name, ", ".join(f"{kind} {'rise' if rising else 'fall'} {ps(margin)}" for (kind, rising), margin in margins.items()))
    assert not problems, f"{cell.name}: " + "; ".join(problems)


@pytest.mark.parametrize("path, cell_name", latch_cases())
def test_pulse_width_brackets_the_written_value(path, cell_name, tmp_path):
    if path == NO_LATCH:
        log.info("no library holds a latch in the cells of this run, and no configured latch is among them")
        return
    library, cell, pins, supply, thresholds = latch_facts(path, cell_name)
    load, steps, fastest, _ = configuration()
    scale = lvf.library_time_scale(library)
    references = transparent(library, cell, pins, supply, thresholds, [fastest], load, tmp_path / "transparent")
    margin = MARGIN_RESOLUTIONS * max(pulse_resolution(references[(fastest, rising)], steps) for rising in (True, False))

    # Check a written floor at the floor, and any other width a margin to each side
    widths = {}
    for related in PULSE_SLEWS:
        written = written_constraint(library, cell, pins, "min_pulse_width", "rise", related)
        floor = pulse_floor(thresholds, related)
        if abs(written - floor) <= lvf.LAST_PLACE * scale:
            widths[related] = (written, {"floor": floor})
        elif written - margin < floor:
            raise CheckError(f"{cell.name} min_pulse_width at {ps(related)}: {ps(written)} lies within {ps(margin)} of the floor {ps(floor)} without being it")
        else:
            widths[related] = (written, {"pass": written + margin, "fail": written - margin})
    cases, marks = [], {}
    for related, (_, sides) in widths.items():
        for side, width in sides.items():
            for rising in (True, False):
                name = f"pulse_{round(related * 1e15)}fs_{side}_{'rise' if rising else 'fall'}"
                case, data_start, rise_start, end = pulse_case(name, thresholds, supply, related, fastest, rising, width)
                cases.append(case)
                marks[name] = (data_start, rise_start, end)
    stop = max(end for _, _, end in marks.values()) + SETTLE
    waves = latch.run_cases(library, cell, pins, cases, load, STEP, stop, "pulse width", tmp_path / "pulse")

    # Both D edges must pass a wide enough pulse, and one must fail a narrower one
    problems = []
    for related, (written, sides) in widths.items():
        for side, width in sides.items():
            passed = []
            for rising in (True, False):
                name = f"pulse_{round(related * 1e15)}fs_{side}_{'rise' if rising else 'fall'}"
                wave, (data_start, rise_start, _) = waves[name], marks[name]
                for at in (data_start, rise_start):
                    latch.check_stored(wave["time"], wave["output"], at, not rising, supply, f"{cell.name} {name}")
                passed.append(latch.pulse_passes(wave["time"], wave["output"], rising, rise_start, supply, thresholds))
            log.info(
                "%s min_pulse_width at %s: written %s, deck at %s (%s) passes D rising %s, D falling %s",
                cell.name, ps(related), ps(written), ps(width), side, passed[0], passed[1],
            )
            problem = pulse_problem(side, passed)
            if problem:
                problems.append(f"at {ps(related)}, written {ps(written)}, a pulse of {ps(width)} {problem}")
    log.info("%s: pulse margin %s", cell.name, ps(margin))
    assert not problems, f"{cell.name} min_pulse_width: " + "; ".join(problems)
