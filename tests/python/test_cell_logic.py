"""Written function, timing senses and when strings against hand truth tables"""

import itertools
import logging
import re
import tomllib

import pytest

import batch
import lvf

log = logging.getLogger(__name__)

# A latch output keeps its stored value at the vectors marked HOLD
HOLD = None

# Output level of every input vector, inputs in the order given
TRUTH_TABLES = {
    "sky130_fd_sc_hd__lpflow_clkbufkapwr_1": (("A",), "X", {(0,): 0, (1,): 1}),
    "sky130_fd_sc_hd__lpflow_clkinvkapwr_1": (("A",), "Y", {(0,): 1, (1,): 0}),
    "sky130_fd_sc_hd__lpflow_inputiso0p_1": (("A", "SLEEP"), "X", {(0, 0): 0, (0, 1): 0, (1, 0): 1, (1, 1): 0}),
    "sky130_fd_sc_hd__lpflow_inputiso1p_1": (("A", "SLEEP"), "X", {(0, 0): 0, (0, 1): 1, (1, 0): 1, (1, 1): 1}),
    "sky130_fd_sc_hd__lpflow_isobufsrc_1": (("A", "SLEEP"), "X", {(0, 0): 0, (0, 1): 0, (1, 0): 1, (1, 1): 0}),
    "sky130_fd_sc_hd__lpflow_inputisolatch_1": (("D", "SLEEP_B"), "Q", {(0, 0): HOLD, (0, 1): 0, (1, 0): HOLD, (1, 1): 1}),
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


def changes(table, low, high):
    """Senses of the output edges that going from vector `low` to vector `high` can cause. A held
    output keeps its stored value, and either stored value can meet a vector that sets the output."""
    if table[high] is HOLD:
        return set()
    before = {0, 1} if table[low] is HOLD else {table[low]}
    return {"positive_unate" if table[high] else "negative_unate" for level in before if level != table[high]}


def sense(inputs, table, related_pin):
    """Timing sense that the hand table gives an input, over every side state that lets it through."""
    position = inputs.index(related_pin)
    senses = set()
    for vector in table:
        if not vector[position]:
            senses |= changes(table, vector, vector[:position] + (1,) + vector[position + 1:])
    if not senses:
        return None
    return senses.pop() if len(senses) == 1 else "non_unate"


def timing_type(inputs, table, related_pin):
    """Edge of an input that alone separates the held vectors from the others, or combinational."""
    position = inputs.index(related_pin)
    opened = {vector[position] for vector, level in table.items() if level is not HOLD}
    held = {vector[position] for vector, level in table.items() if level is HOLD}
    if held and len(opened) == 1 and opened.isdisjoint(held):
        return "rising_edge" if opened == {1} else "falling_edge"
    return "combinational"


def states(table):
    """Every reachable state as the input vector with, where the output can hold, the output level."""
    if HOLD not in table.values():
        return sorted(table)
    return sorted(vector + (level,) for vector, value in table.items() for level in ((0, 1) if value is HOLD else (value,)))


def configured_cells():
    with open(batch.CONFIG, "rb") as handle:
        return tomllib.load(handle)["cells"]["names"]


def cell_cases():
    """Every configured cell that no pending row leaves out of the library's corner, and every other written cell of
    each library. A library or row list that cannot be read leaves every configured cell in, so its case fails."""
    cases = []
    for path in lvf.library_paths():
        try:
            library = lvf.read_library(path)
            written = [lvf.text(cell.args[0]) for cell in library.get_groups("cell") if cell.args]
            left_out = lvf.left_out(lvf.library_corner(library))
        except lvf.CheckError:
            written, left_out = [], []
        names = [name for name in configured_cells() if name not in left_out]
        names += [name for name in written if name not in names]
        cases += [pytest.param(path, name, id=f"{path.parent.name}-{name}") for name in names]
    return cases or [pytest.param(None, None, id="no-library")]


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

    # the latch: D passes only while SLEEP_B opens it, and opening can move Q either way
    inputs, _, table = TRUTH_TABLES["sky130_fd_sc_hd__lpflow_inputisolatch_1"]
    assert sense(inputs, table, "D") == "positive_unate"
    assert sense(inputs, table, "SLEEP_B") == "non_unate"
    assert (timing_type(inputs, table, "SLEEP_B"), timing_type(inputs, table, "D")) == ("rising_edge", "combinational")
    assert timing_type(("D", "G"), {(0, 0): 0, (0, 1): HOLD, (1, 0): 1, (1, 1): HOLD}, "G") == "falling_edge"
    assert timing_type(("A", "SLEEP"), TRUTH_TABLES["sky130_fd_sc_hd__lpflow_isobufsrc_1"][2], "SLEEP") == "combinational"
    assert changes(table, (0, 0), (0, 1)) == {"negative_unate"} and changes(table, (1, 0), (1, 1)) == {"positive_unate"}
    assert changes(table, (0, 1), (0, 0)) == set() and changes(table, (0, 0), (1, 0)) == set()
    assert states(table) == [(0, 0, 0), (0, 0, 1), (0, 1, 0), (1, 0, 0), (1, 0, 1), (1, 1, 1)]
    assert states({(0,): 1, (1,): 0}) == [(0,), (1,)]


@pytest.mark.parametrize("path, cell_name", cell_cases())
def test_written_logic_matches_the_hand_table(path, cell_name):
    assert path is not None, "no written Liberty: set IGRAV_LIBS or run make lib"
    assert cell_name in TRUTH_TABLES, f"{cell_name} is configured or written but has no hand truth table here"
    inputs, output, table = TRUTH_TABLES[cell_name]
    assert set(table) == set(itertools.product((0, 1), repeat=len(inputs))), f"the hand table of {cell_name} is not whole"
    library = lvf.read_library(path)
    cell = batch.find_cell(library, cell_name)
    pins = {lvf.text(pin.args[0]): pin for pin in cell.get_groups("pin")}
    written_inputs = sorted(name for name, pin in pins.items() if lvf.text(pin.get("direction", "")) == "input")
    assert written_inputs == sorted(inputs), f"{cell_name}: written inputs {written_inputs}, hand table {inputs}"
    assert output in pins, f"{cell_name}: no pin {output}"

    # Evaluate the written function on every vector, a latch's through its group
    function = lvf.text(pins[output].get("function", ""))
    latches = cell.get_groups("latch")
    names = list(inputs)
    if HOLD in table.values():
        assert len(latches) == 1 and len(latches[0].args) == 2, f"{cell_name}: {len(latches)} latch groups, the hand table holds its output"
        state, inverse = (lvf.text(arg) for arg in latches[0].args)
        enable, data_in = (lvf.text(latches[0].get(key, "")) for key in ("enable", "data_in"))
        assert function.strip() == state, f"{cell_name}: function {function!r} of {output} is not the latch state {state!r}"
        names.append(output)
        for vector, level in table.items():
            levels = dict(zip(inputs, vector))
            opened = evaluate(enable, levels)
            assert opened == (level is not HOLD), f"{cell_name}: enable {enable!r} gives {opened} at {levels}, the hand table {'holds' if level is HOLD else 'passes'}"
            for stored in (0, 1) if level is HOLD else (evaluate(data_in, levels),):
                value = evaluate(function, {**levels, state: stored, inverse: 1 - stored})
                expected = stored if level is HOLD else level
                assert value == expected, f"{cell_name}: {output} is {value} at {levels} with {state} {stored}, the hand table {expected}"
        log.info("%s: function %r, latch (%s, %s) with enable %r and data_in %r match %d vectors", cell_name, function, state, inverse, enable, data_in, len(table))
    else:
        assert not latches, f"{cell_name}: a latch group, where the hand table has none"
        for vector, level in table.items():
            value = evaluate(function, dict(zip(inputs, vector)))
            assert value == level, f"{cell_name}: function {function!r} gives {value} at {dict(zip(inputs, vector))}, the hand table {level}"
        log.info("%s: function %r matches %d vectors", cell_name, function, len(table))

    # Hold each arc's sense and type to the hand table, and any when to a state that lets it through
    timings = pins[output].get_groups("timing")
    related = sorted(lvf.text(timing.get("related_pin", "")) for timing in timings)
    expected = sorted(pin for pin in inputs if sense(inputs, table, pin))
    assert related == expected, f"{cell_name}: arcs from {related}, the hand table has arcs from {expected}"
    for timing in timings:
        related_pin = lvf.text(timing.get("related_pin"))
        written = lvf.text(timing.get("timing_sense", ""))
        assert written == sense(inputs, table, related_pin), f"{cell_name} {related_pin} to {output}: timing_sense {written!r}"
        kind = lvf.text(timing.get("timing_type", "combinational"))
        assert kind == timing_type(inputs, table, related_pin), f"{cell_name} {related_pin} to {output}: timing_type {kind!r}"
        when = timing.get("when")
        if when is not None:
            side = batch.parse_when(when, [pin for pin in inputs if pin != related_pin])
            low, high = (tuple(int({**side, related_pin: level}[pin]) for pin in inputs) for level in (False, True))
            assert changes(table, low, high), f"{cell_name} {related_pin}: when {lvf.text(when)!r} blocks the arc"
        log.info("%s: %s to %s %s %s", cell_name, related_pin, output, written, kind)

    # Require one leakage state for every reachable state
    found = [batch.parse_when(group.get("when", ""), names) for group in cell.get_groups("leakage_power")]
    vectors = sorted(tuple(int(state[pin]) for pin in names) for state in found)
    assert vectors == states(table), f"{cell_name}: leakage states {vectors} are not every reachable state {states(table)} once"

    # Hold the bench's DC levels to the hand table, for a cell whose samples this run has
    corner = lvf.library_corner(library)
    if cell_name not in lvf.scope_cells(corner):
        log.info("%s: DC levels at %s come from the committed file under liberty/%s/ and were checked by make all, not in this run", cell_name, corner, corner)
        return
    supply = batch.number(library, "nom_voltage", f"library {lvf.library_name(library)}")
    rows = [row for row in lvf.read_samples(lvf.build_samples(corner, cell_name)) if row["quantity"] == "level"]
    measured = {}
    for row in rows:
        assert row["pin"] == output, f"{cell_name}: level row of pin {row['pin']}"
        levels = batch.parse_when(row["when"], names)
        vector = tuple(int(levels[pin]) for pin in names)
        assert vector not in measured, f"{cell_name}: state {row['when']} measured twice"
        measured[vector] = row["value"]
    assert sorted(measured) == states(table), f"{cell_name}: levels measured at {sorted(measured)}"
    for vector, volts in measured.items():
        level = vector[-1] if HOLD in table.values() else table[vector]
        assert abs(volts - level * supply) < 0.1 * supply, f"{cell_name}: output at {dict(zip(names, vector))} settles at {volts:.4f} V, the hand table gives {level}"
    log.info("%s: %d leakage states and %d DC levels match", cell_name, len(found), len(measured))
