"""Leakage states against an ngspice -b operating point"""

import itertools
import logging

import pytest

import batch
import latch
import lvf

log = logging.getLogger(__name__)

TOLERANCE = 0.01
# A latch's output must lie this share of the supply from the rail of its state
LEVEL = 0.01
# Load on the output while a closed state is written
LOAD = 0.5e-15


def states(inputs, cell_group):
    """Every input state of a cell as a when string. A latch adds its output: the data level where
    the enable opens it, and both levels where it is closed."""
    outputs = [lvf.text(pin.args[0]) for pin in cell_group.get_groups("pin") if lvf.text(pin.get("direction", "")) == "output"]
    pins = latch.latch_pins(cell_group, inputs, outputs[0]) if len(outputs) == 1 else None
    if cell_group.get_groups("latch") and pins is None:
        raise lvf.CheckError(f"cell {lvf.text(cell_group.args[0])} has a latch group and {len(outputs)} outputs")
    found = []
    for state in itertools.product((False, True), repeat=len(inputs)):
        terms = [pin if high else f"!{pin}" for pin, high in zip(inputs, state)]
        if pins is None:
            found.append("&".join(terms))
            continue
        levels = dict(zip(inputs, state))
        data, enable = pins
        for stored in [levels[data]] if levels[enable] else [False, True]:
            found.append("&".join(terms + [outputs[0] if stored else f"!{outputs[0]}"]))
    return found


def written_leakage(cell, names, levels):
    """When and value of the one leakage_power group whose when sets these levels, in any order."""
    groups = [
        group for group in cell.group.get_groups("leakage_power")
        if batch.parse_when(lvf.text(group.get("when", "")), names) == levels
    ]
    if len(groups) != 1:
        raise lvf.CheckError(f"cell {cell.name} has {len(groups)} leakage_power groups for the state {levels}")
    when = lvf.text(groups[0].get("when"))
    return when, batch.number(groups[0], "value", f"cell {cell.name} leakage_power {when}")


@pytest.mark.parametrize("path", lvf.library_paths() or [None], ids=str)
def test_cells_left_to_make_all(path):
    batch.log_scope(log, path, "leakage state hand checks")


@pytest.mark.parametrize("path, cell_name, when", batch.cell_cases(states, lvf.scope_cells))
def test_leakage_state_matches_operating_point(path, cell_name, when, tmp_path):
    assert path is not None, "no written Liberty: set IGRAV_LIBS or run make lib"
    library = lvf.read_library(path)
    assert cell_name is not None, f"{path} has no cell"
    assert when is not None, f"cell {cell_name} in {path} has no input pin"
    batch.check_item(when)
    cell = batch.cell_facts(library, cell_name)
    pins = latch.latch_pins(cell.group, cell.inputs, cell.output)
    names = cell.inputs + ([cell.output] if pins else [])
    levels = batch.parse_when(when, names)
    written_when, written = written_leakage(cell, names, levels)
    watts = batch.leakage_scale(library)
    supply = batch.number(library, "nom_voltage", f"library {lvf.library_name(library)}")

    # Write the stored value of a closed latch by a transient, and start the operating point from its end
    nodeset = "* no stored state"
    if pins and not levels[pins[1]]:
        stored = levels[cell.output]
        log.info("%s %s: writing Q %s by a transient", cell.name, when, "high" if stored else "low")
        voltages = latch.write_state(library, cell, pins, levels[pins[0]], stored, LOAD, tmp_path / "write")
        nodeset = ".nodeset " + " ".join(f"v({node if node == cell.output else 'xdut.' + node})={volts:.9g}" for node, volts in voltages.items())

    # Hold the inputs at the rails of the state
    currents = [f"i(v{port.lower()})" for port, _ in cell.supplies]
    output = f"v({cell.output.lower()})"
    fields = batch.kit_fields(library, cell)
    fields.update(
        when=when,
        inputs="\n".join(f"v{pin.lower()} {pin} 0 {supply if levels[pin] else 0}" for pin in cell.inputs),
        nodeset=nodeset,
        printed=" ".join(currents + [output]),
    )
    deck = tmp_path / "leakage.sp"
    deck.write_text(batch.render("leakage.sp", fields))
    log.info("%s %s: running ngspice -b %s", cell.name, when, deck)
    values = batch.parse_values(batch.run(deck), currents + [output], deck)

    # A latch must hold the state that its when names
    if pins:
        expected = supply if levels[cell.output] else 0.0
        assert abs(values[output] - expected) <= LEVEL * supply, f"{cell.name} {when}: Q settles at {values[output]:.4f} V"

    # Sum the power that the supply sources deliver
    power = -sum(volts * values[f"i(v{port.lower()})"] for port, volts in cell.supplies)
    assert power > 0, f"{cell.name} {when}: the supplies deliver {power:e} W"
    simulated = power / watts
    error, passed = batch.within(written, simulated, TOLERANCE, f"{cell.name} {when}")
    log.info(
        "%s %s: leakage_power (when %s) written %.10f, simulated %.10f (%s), error %+.4f%%, Q at %.6f V",
        cell.name, when, written_when, written, simulated, lvf.text(library.get("leakage_power_unit")), 100 * error, values[output],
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
