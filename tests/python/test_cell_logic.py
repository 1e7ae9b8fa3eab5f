"""Written function, timing senses and when strings against hand truth tables"""

import itertools
import logging
import re
import tomllib

import pytest

import batch
import lvf

log = logging.getLogger(__name__)

# Output level of every input vector, inputs in the order given
TRUTH_TABLES = {
    "sky130_fd_sc_hd__lpflow_clkbufkapwr_1": (("A",), "X", {(0,): 0, (1,): 1}),
    "sky130_fd_sc_hd__lpflow_clkinvkapwr_1": (("A",), "Y", {(0,): 1, (1,): 0}),
    "sky130_fd_sc_hd__lpflow_inputiso0p_1": (("A", "SLEEP"), "X", {(0, 0): 0, (0, 1): 0, (1, 0): 1, (1, 1): 0}),
    "sky130_fd_sc_hd__lpflow_inputiso1p_1": (("A", "SLEEP"), "X", {(0, 0): 0, (0, 1): 1, (1, 0): 1, (1, 1): 1}),
    "sky130_fd_sc_hd__lpflow_isobufsrc_1": (("A", "SLEEP"), "X", {(0, 0): 0, (0, 1): 0, (1, 0): 1, (1, 1): 0}),
}


def evaluate(function, levels):
    """Value of a Liberty function string: ! and ' invert, & * and a space are AND, | and + are OR, ^ is XOR."""
    tokens = re.findall(r"\s*(\w+|[!'&*|+^()]|\S)", function)
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take():
        nonlocal position
        if position >= len(tokens):
            raise lvf.CheckError(f"function {function!r} ends early")
        position += 1
        return tokens[position - 1]

    def operand():
        token = peek()
        if token == "!":
            take()
            return not operand()
        if token == "(":
            take()
            value = either()
            if take() != ")":
                raise lvf.CheckError(f"function {function!r}: ')' missing")
        elif token in levels:
            value = levels[take()]
        else:
            raise lvf.CheckError(f"function {function!r}: {token!r} is not an input")
        while peek() == "'":
            take()
            value = not value
        return value

    def exclusive():
        value = operand()
        while peek() == "^":
            take()
            value = value != operand()
        return value

    def both():
        value = exclusive()
        while peek() not in (None, ")", "|", "+"):
            if peek() in ("&", "*"):
                take()
            value = exclusive() and value
        return value

    def either():
        value = both()
        while peek() in ("|", "+"):
            take()
            value = both() or value
        return value

    if not tokens:
        raise lvf.CheckError("empty function string")
    value = either()
    if position != len(tokens):
        raise lvf.CheckError(f"function {function!r}: {tokens[position]!r} is left over")
    return int(value)


def sense(inputs, table, related_pin):
    """Timing sense that the hand table gives an input, over every side state that lets it through."""
    position = inputs.index(related_pin)
    senses = set()
    for vector, level in table.items():
        if vector[position]:
            continue
        raised = vector[:position] + (1,) + vector[position + 1:]
        if table[raised] != level:
            senses.add("positive_unate" if table[raised] else "negative_unate")
    if not senses:
        return None
    return senses.pop() if len(senses) == 1 else "non_unate"


def configured_cells():
    with open(batch.CONFIG, "rb") as handle:
        return tomllib.load(handle)["cells"]["names"]


def cell_cases():
    return [pytest.param(path, name, id=f"{path.parent.name}-{name}") for path in lvf.library_paths() for name in configured_cells()] or [
        pytest.param(None, None, id="no-library")
    ]


def test_hand_tables_of_the_evaluator():
    assert evaluate("(A) | (SLEEP)", {"A": 0, "SLEEP": 1}) == 1
    assert evaluate("(A&!SLEEP)", {"A": 1, "SLEEP": 1}) == 0
    assert evaluate("A SLEEP'", {"A": 1, "SLEEP": 0}) == 1
    assert evaluate("!A|B&C", {"A": 1, "B": 1, "C": 0}) == 0
    assert evaluate("B&C|!A", {"A": 1, "B": 1, "C": 1}) == 1
    for garbled in ("", "(A&B", "A&", "A#B", "A)", "C"):
        with pytest.raises(lvf.CheckError):
            evaluate(garbled, {"A": 0, "B": 0})
    assert sense(("A", "SLEEP"), TRUTH_TABLES["sky130_fd_sc_hd__lpflow_isobufsrc_1"][2], "SLEEP") == "negative_unate"
    assert sense(("A", "SLEEP"), TRUTH_TABLES["sky130_fd_sc_hd__lpflow_inputiso1p_1"][2], "SLEEP") == "positive_unate"
    assert sense(("A", "B"), {(0, 0): 0, (0, 1): 1, (1, 0): 1, (1, 1): 0}, "A") == "non_unate"


@pytest.mark.parametrize("path, cell_name", cell_cases())
def test_written_logic_matches_the_hand_table(path, cell_name):
    assert path is not None, "no written Liberty: set IGRAV_LIBS or run make lib"
    assert cell_name in TRUTH_TABLES, f"{cell_name} is configured but has no hand truth table here"
    inputs, output, table = TRUTH_TABLES[cell_name]
    assert set(table) == set(itertools.product((0, 1), repeat=len(inputs))), f"the hand table of {cell_name} is not whole"
    library = lvf.read_library(path)
    cell = batch.find_cell(library, cell_name)
    pins = {lvf.text(pin.args[0]): pin for pin in cell.get_groups("pin")}
    written_inputs = sorted(name for name, pin in pins.items() if lvf.text(pin.get("direction", "")) == "input")
    assert written_inputs == sorted(inputs), f"{cell_name}: written inputs {written_inputs}, hand table {inputs}"
    assert output in pins, f"{cell_name}: no pin {output}"

    # Evaluate the written function on every vector
    function = lvf.text(pins[output].get("function", ""))
    for vector, level in table.items():
        value = evaluate(function, dict(zip(inputs, vector)))
        assert value == level, f"{cell_name}: function {function!r} gives {value} at {dict(zip(inputs, vector))}, the hand table {level}"
    log.info("%s: function %r matches %d vectors", cell_name, function, len(table))

    # Hold each arc's sense to the hand table, and any when to a state that lets it through
    timings = pins[output].get_groups("timing")
    related = sorted(lvf.text(timing.get("related_pin", "")) for timing in timings)
    expected = sorted(pin for pin in inputs if sense(inputs, table, pin))
    assert related == expected, f"{cell_name}: arcs from {related}, the hand table has arcs from {expected}"
    for timing in timings:
        related_pin = lvf.text(timing.get("related_pin"))
        written = lvf.text(timing.get("timing_sense", ""))
        assert written == sense(inputs, table, related_pin), f"{cell_name} {related_pin} to {output}: timing_sense {written!r}"
        when = timing.get("when")
        if when is not None:
            side = batch.parse_when(when, [pin for pin in inputs if pin != related_pin])
            low, high = ({**side, related_pin: level} for level in (False, True))
            vectors = [tuple(int(levels[pin]) for pin in inputs) for levels in (low, high)]
            assert table[vectors[0]] != table[vectors[1]], f"{cell_name} {related_pin}: when {lvf.text(when)!r} blocks the arc"
        log.info("%s: %s to %s %s", cell_name, related_pin, output, written)

    # Require one leakage state for every vector
    states = [batch.parse_when(group.get("when", ""), list(inputs)) for group in cell.get_groups("leakage_power")]
    vectors = sorted(tuple(int(state[pin]) for pin in inputs) for state in states)
    assert vectors == sorted(table), f"{cell_name}: leakage states {vectors} are not every input vector once"

    # Hold the bench's DC levels to the hand table
    supply = batch.number(library, "nom_voltage", f"library {lvf.library_name(library)}")
    rows = [row for row in lvf.read_samples(lvf.build_samples(lvf.library_corner(library), cell_name)) if row["quantity"] == "level"]
    measured = {}
    for row in rows:
        assert row["pin"] == output, f"{cell_name}: level row of pin {row['pin']}"
        levels = batch.parse_when(row["when"], list(inputs))
        vector = tuple(int(levels[pin]) for pin in inputs)
        assert vector not in measured, f"{cell_name}: vector {row['when']} measured twice"
        measured[vector] = row["value"]
    assert sorted(measured) == sorted(table), f"{cell_name}: levels measured at {sorted(measured)}"
    for vector, volts in measured.items():
        assert abs(volts - table[vector] * supply) < 0.1 * supply, f"{cell_name}: output at {dict(zip(inputs, vector))} settles at {volts:.4f} V, the hand table gives {table[vector]}"
    log.info("%s: %d leakage states and %d DC levels match", cell_name, len(states), len(measured))
