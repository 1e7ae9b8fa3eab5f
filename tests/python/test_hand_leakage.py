"""Leakage states against an ngspice -b operating point"""

import itertools
import logging

import pytest

import batch
import lvf

log = logging.getLogger(__name__)

TOLERANCE = 0.01


def states(inputs):
    """Every input state of a cell, as a when string."""
    return ["&".join(pin if high else f"!{pin}" for pin, high in zip(inputs, state)) for state in itertools.product((False, True), repeat=len(inputs))]


def written_leakage(cell, levels):
    """When and value of the one leakage_power group whose when sets these levels, in any order."""
    groups = [
        group for group in cell.group.get_groups("leakage_power")
        if batch.parse_when(lvf.text(group.get("when", "")), cell.inputs) == levels
    ]
    if len(groups) != 1:
        raise lvf.CheckError(f"cell {cell.name} has {len(groups)} leakage_power groups for the state {levels}")
    when = lvf.text(groups[0].get("when"))
    return when, batch.number(groups[0], "value", f"cell {cell.name} leakage_power {when}")


@pytest.mark.parametrize("path, cell_name, when", batch.cell_cases(states))
def test_leakage_state_matches_operating_point(path, cell_name, when, tmp_path):
    assert path is not None, "no written Liberty: set IGRAV_LIBS or run make lib"
    library = lvf.read_library(path)
    assert cell_name is not None, f"{path} has no cell"
    assert when is not None, f"cell {cell_name} in {path} has no input pin"
    cell = batch.cell_facts(library, cell_name)
    levels = batch.parse_when(when, cell.inputs)
    written_when, written = written_leakage(cell, levels)
    watts = batch.leakage_scale(library)
    supply = batch.number(library, "nom_voltage", f"library {lvf.library_name(library)}")

    # Hold the inputs at the rails of the state
    currents = [f"i(v{port.lower()})" for port, _ in cell.supplies]
    fields = batch.kit_fields(library, cell)
    fields.update(
        when=when,
        inputs="\n".join(f"v{pin.lower()} {pin} 0 {supply if high else 0}" for pin, high in levels.items()),
        currents=" ".join(currents),
    )
    deck = tmp_path / "leakage.sp"
    deck.write_text(batch.render("leakage.sp", fields))
    log.info("%s %s: running ngspice -b %s", cell.name, when, deck)
    values = batch.parse_values(batch.run(deck), currents, deck)

    # Sum the power that the supply sources deliver
    power = -sum(volts * values[f"i(v{port.lower()})"] for port, volts in cell.supplies)
    assert power > 0, f"{cell.name} {when}: the supplies deliver {power:e} W"
    simulated = power / watts
    error, passed = batch.within(written, simulated, TOLERANCE, f"{cell.name} {when}")
    log.info(
        "%s %s: leakage_power (when %s) written %.10f, simulated %.10f (%s), error %+.4f%%",
        cell.name, when, written_when, written, simulated, lvf.text(library.get("leakage_power_unit")), 100 * error,
    )
    assert passed, f"{cell.name} {when}: written leakage is {100 * error:+.2f}% off the operating point"


@pytest.mark.parametrize("path", lvf.library_paths() or [None], ids=str)
def test_cell_leakage_is_mean_of_states(path):
    assert path is not None, "no written Liberty: set IGRAV_LIBS or run make lib"
    library = lvf.read_library(path)
    cells = library.get_groups("cell")
    assert cells, f"{path} has no cell"

    problems = []
    for group in cells:
        name = lvf.text(group.args[0])
        states = [
            batch.number(state, "value", f"cell {name} leakage_power {lvf.text(state.get('when', ''))}")
            for state in group.get_groups("leakage_power")
        ]
        if not states:
            problems.append(f"cell {name} has no leakage_power group")
            continue
        written = batch.number(group, "cell_leakage_power", f"cell {name}")
        mean = sum(states) / len(states)
        log.info("%s: cell_leakage_power written %.10f, mean of %d states %.10f", name, written, len(states), mean)
        if not batch.is_written_mean(written, states):
            problems.append(f"cell {name}: cell_leakage_power {written:.10f} is not the mean {mean:.10f} of its states")
    assert not problems, "; ".join(problems)
