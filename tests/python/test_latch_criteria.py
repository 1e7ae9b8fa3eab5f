"""Latch criteria, deck timing and Liberty look-ups of the hand checks on synthetic inputs"""

import logging

import numpy as np
import pytest
from liberty.parser import parse_liberty

import batch
import latch
import lvf
import test_hand_latch as hand
import test_hand_leakage
from lvf import CheckError

log = logging.getLogger(__name__)

SUPPLY = 1.8
PS = 1e-12
KIT = latch.Thresholds(0.5, 0.5, 0.5, 0.5, 0.2, 0.2, 0.8, 0.8, 1.0)
TIME = np.arange(0, 2001) * 0.1 * PS


def ramp(start, width, rising, time=TIME):
    """Straight edge between the rails from `start` over `width`."""
    share = np.clip((time - start) / width, 0.0, 1.0)
    return SUPPLY * (share if rising else 1.0 - share)


def data(rising):
    # D crosses its 50% threshold at 25 ps
    return ramp(20 * PS, 10 * PS, rising)


def setup(start, reference, rising=True, sag=0.0):
    """Q swings over 10 ps from `start`, crossing 50% 5 ps later, and then sags `sag` volts back."""
    output = ramp(start, 10 * PS, rising)
    output = np.where(TIME > start + 10 * PS, output - sag if rising else output + sag, output)
    return latch.setup_passes(TIME, data(rising), output, rising, 0.0, reference, 0.1, SUPPLY, KIT)


# Setup

@pytest.mark.parametrize("rising", [True, False])
def test_setup_just_inside_and_past_a_tenth_more_delay(rising):
    # the limit is 1.1 x 50 ps = 55 ps, so Q may start up to 75 ps
    assert setup(74.99 * PS, 50 * PS, rising)
    assert not setup(75.01 * PS, 50 * PS, rising)
    delay = latch.setup_delay(TIME, data(rising), ramp(74.99 * PS, 10 * PS, rising), rising, 0.0, SUPPLY, KIT)
    log.info("D %s: delay %.4f ps against 55 ps", "rise" if rising else "fall", delay / PS)
    assert abs(delay - 54.99 * PS) < 1e-16


@pytest.mark.parametrize("rising", [True, False])
def test_setup_needs_q_to_take_and_keep_the_new_value(rising):
    kept = np.full_like(TIME, 0.0 if rising else SUPPLY)
    assert not latch.setup_passes(TIME, data(rising), kept, rising, 0.0, 50 * PS, 0.1, SUPPLY, KIT)
    assert latch.setup_delay(TIME, data(rising), kept, rising, 0.0, SUPPLY, KIT) is None
    assert setup(40 * PS, 50 * PS, rising, sag=0.1 * SUPPLY - 1e-6)
    assert not setup(40 * PS, 50 * PS, rising, sag=0.1 * SUPPLY + 1e-6)


def test_setup_with_a_missing_or_garbled_input_fails():
    output = ramp(40 * PS, 10 * PS, True)
    for broken in (
        lambda: latch.setup_passes(TIME, np.zeros_like(TIME), output, True, 0.0, 50 * PS, 0.1, SUPPLY, KIT),
        lambda: latch.setup_passes(TIME, data(True)[1:], output, True, 0.0, 50 * PS, 0.1, SUPPLY, KIT),
        lambda: latch.setup_passes(TIME, data(True), np.where(TIME > 150 * PS, np.nan, output), True, 0.0, 50 * PS, 0.1, SUPPLY, KIT),
        lambda: latch.setup_passes(TIME, data(True), output, True, 0.0, 0.0, 0.1, SUPPLY, KIT),
        lambda: latch.setup_passes(TIME, data(True), output, True, 0.0, float("nan"), 0.1, SUPPLY, KIT),
        lambda: latch.setup_passes(TIME[::-1], data(True), output, True, 0.0, 50 * PS, 0.1, SUPPLY, KIT),
    ):
        with pytest.raises(CheckError) as error:
            broken()
        log.info("refused: %s", error.value)


# Hold

def glitch(height, stored=False):
    """Q on the stored rail with a triangular glitch of `height` volts peaking at 100 ps."""
    bump = np.clip(height * (1.0 - np.abs(TIME - 100 * PS) / (20 * PS)), 0.0, None)
    return SUPPLY - bump if stored else bump


@pytest.mark.parametrize("stored", [False, True])
def test_hold_just_under_and_over_a_tenth_of_the_swing(stored):
    assert latch.hold_passes(TIME, glitch(0.1 * SUPPLY - 1e-6, stored), stored, 0.0, 0.1, SUPPLY)
    assert not latch.hold_passes(TIME, glitch(0.1 * SUPPLY + 1e-6, stored), stored, 0.0, 0.1, SUPPLY)
    deviation = latch.hold_deviation(TIME, glitch(0.5, stored), stored, 0.0, SUPPLY)
    assert abs(deviation - 0.5) < 1e-12

    # only what follows `after` counts, and a Q that took the new value fails
    assert latch.hold_passes(TIME, glitch(1.0, stored), stored, 121 * PS, 0.1, SUPPLY)
    assert not latch.hold_passes(TIME, glitch(1.0, stored), stored, 99 * PS, 0.1, SUPPLY)
    assert not latch.hold_passes(TIME, ramp(50 * PS, 10 * PS, not stored), stored, 0.0, 0.1, SUPPLY)


def test_hold_with_a_garbled_input_fails():
    for broken in (
        lambda: latch.hold_passes(TIME, glitch(0.1)[1:], False, 0.0, 0.1, SUPPLY),
        lambda: latch.hold_passes(TIME, glitch(0.1), False, 1e-9, 0.1, SUPPLY),
        lambda: latch.hold_passes(TIME, np.full_like(TIME, np.nan), False, 0.0, 0.1, SUPPLY),
    ):
        with pytest.raises(CheckError):
            broken()


# Pulse

@pytest.mark.parametrize("new", [True, False])
def test_pulse_needs_the_edge_after_the_opening_and_the_new_rail_at_the_end(new):
    output = ramp(50 * PS, 10 * PS, new)
    assert latch.pulse_passes(TIME, output, new, 0.0, SUPPLY, KIT)
    assert not latch.pulse_passes(TIME, output, not new, 0.0, SUPPLY, KIT)
    assert not latch.pulse_passes(TIME, output, new, 100 * PS, SUPPLY, KIT)
    assert not latch.pulse_passes(TIME, np.full_like(TIME, SUPPLY if not new else 0.0), new, 0.0, SUPPLY, KIT)

    # Q that falls back part of the way once the enable has closed
    back = lambda sag: np.where(TIME > 100 * PS, output - sag if new else output + sag, output)
    assert latch.pulse_passes(TIME, back(0.1 * SUPPLY - 1e-6), new, 0.0, SUPPLY, KIT)
    assert not latch.pulse_passes(TIME, back(0.1 * SUPPLY + 1e-6), new, 0.0, SUPPLY, KIT)
    with pytest.raises(CheckError):
        latch.pulse_passes(TIME, output[1:], new, 0.0, SUPPLY, KIT)


def test_stored_value_just_inside_and_past_the_rail_band():
    time = np.array([0.0, 1e-9])
    for level, stored, fine in (
        (0.1 * SUPPLY - 1e-9, False, True),
        (0.1 * SUPPLY + 1e-9, False, False),
        (0.9 * SUPPLY + 1e-9, True, True),
        (0.9 * SUPPLY - 1e-9, True, False),
    ):
        if fine:
            latch.check_stored(time, np.array([level, level]), 0.5e-9, stored, SUPPLY, "case")
        else:
            with pytest.raises(CheckError, match="must hold"):
                latch.check_stored(time, np.array([level, level]), 0.5e-9, stored, SUPPLY, "case")
    with pytest.raises(CheckError):
        latch.check_stored(time, np.array([np.nan, 0.0]), 0.5e-9, False, SUPPLY, "case")
    with pytest.raises(CheckError, match="outside"):
        latch.check_stored(time, np.array([0.0, 0.0]), 2e-9, False, SUPPLY, "case")


def test_transparent_edge_delay_and_transition():
    output = ramp(60 * PS, 10 * PS, False)
    delay, transition = latch.edge(TIME, data(False), output, False, 0.0, SUPPLY, KIT)
    assert abs(delay - 40 * PS) < 1e-16 and abs(transition - 6 * PS) < 1e-16
    with pytest.raises(CheckError, match="no whole"):
        latch.edge(TIME, data(False), output, True, 0.0, SUPPLY, KIT)


# Judging the two sides

def test_a_written_constraint_passes_only_between_a_passing_and_a_failing_side():
    assert hand.bracket_problem(True, False, 4 * PS) is None
    for more, less in ((True, True), (False, False), (False, True)):
        problem = hand.bracket_problem(more, less, 4 * PS)
        log.info("%s, %s: %s", more, less, problem)
        assert problem


def test_a_pulse_must_pass_every_edge_and_a_narrower_one_fail_one_in_either_order():
    for side in ("pass", "floor"):
        assert hand.pulse_problem(side, [True, True]) is None
        assert hand.pulse_problem(side, [True, False]) and hand.pulse_problem(side, [False, True])
    assert hand.pulse_problem("fail", [True, False]) is None and hand.pulse_problem("fail", [False, True]) is None
    assert hand.pulse_problem("fail", [True, True])
    for side, passed in (("wide", [True, True]), ("pass", [])):
        with pytest.raises(CheckError):
            hand.pulse_problem(side, passed)


# Deck timing

def test_bisection_resolutions_from_the_bench_brackets():
    # enable and data ramps of 833.33 ps, delay 188.734 ps, transition 27.169 ps
    resolution = hand.setup_hold_resolution(KIT, 0.5e-9, 0.5e-9, True, (188.734 * PS, 27.169 * PS), 12)
    assert abs(resolution - 2 * (2 * 833.3333333 + 188.734 + 3 * 27.169 + 100) * PS / 4096) < 1e-18
    assert abs(hand.pulse_resolution((210.287 * PS, 35.180 * PS), 12) - (4 * 245.467 + 500) * PS / 4096) < 1e-18
    assert abs(hand.pulse_floor(KIT, 0.01e-9) - 0.01e-9 / 0.6) < 1e-21
    assert abs(hand.pulse_floor(KIT, 0.5e-9) - 0.5e-9 / 0.6) < 1e-21


@pytest.mark.parametrize("rising", [True, False])
@pytest.mark.parametrize("offset", [-230e-12, 80e-12])
def test_setup_hold_case_places_d_at_its_offset(rising, offset):
    case, start = hand.setup_hold_case("case", KIT, SUPPLY, 1e-9, 0.5e-9, 0.5e-9, rising, offset)
    corners = lambda points: (np.array([at for at, _ in points]), np.array([volts for _, volts in points]))
    enable_at = latch.crossing(*corners(case.enable + [(5e-9, 0.0)]), 0.9, False, 0.0)
    data_at = latch.crossing(*corners(case.data + [(5e-9, case.data[-1][1])]), 0.9, rising, 0.0)
    assert abs(data_at - enable_at - offset) < 1e-18
    assert start == min(1e-9, case.data[1][0])
    assert case.enable[0] == (0.0, SUPPLY) and case.data[0][1] == (0.0 if rising else SUPPLY)
    with pytest.raises(CheckError, match="quiet lead"):
        hand.setup_hold_case("case", KIT, SUPPLY, 0.3e-9, 0.5e-9, 0.5e-9, rising, -offset - 1e-9)


@pytest.mark.parametrize("related, width", [(0.01e-9, 167.17e-12), (0.5e-9, 0.5e-9 / 0.6), (0.01e-9, 2e-9)])
def test_pulse_case_is_as_wide_as_asked(related, width):
    case, data_start, rise_start, end = hand.pulse_case("case", KIT, SUPPLY, related, 0.01e-9, False, width)
    time, volts = np.array([at for at, _ in case.enable] + [end + 1e-9]), np.array([v for _, v in case.enable] + [0.0])
    opened = latch.crossing(time, volts, 0.9, True, rise_start)
    closed = latch.crossing(time, volts, 0.9, False, opened)
    log.info("related %.3g ns: asked %.3f ps, built %.3f ps", related * 1e9, width / PS, (closed - opened) / PS)
    assert abs(closed - opened - width) < 1e-18
    assert data_start < rise_start and case.data[-1] == (data_start + 0.01e-9 / 0.6, 0.0)
    with pytest.raises(CheckError, match="narrower"):
        hand.pulse_case("case", KIT, SUPPLY, related, 0.01e-9, False, 0.99 * related / 0.6)


def test_waveform_corners_must_rise_as_written():
    assert latch.pwl([(0.0, 0.0), (1e-9, 1.8)]) == "0.000000000e+00 0 1.000000000e-09 1.8"
    for corners in ([(0.0, 0.0), (1e-9, 1.8), (1e-9 + 1e-22, 0.0)], [(0.0, 0.0), (0.0, 1.8)], [(-1e-12, 0.0), (1e-9, 1.8)]):
        with pytest.raises(CheckError, match="time order"):
            latch.pwl(corners)


# Waveform files

def write(path, text):
    path.write_text(text)
    return path


def test_waveform_file_is_read_by_column(tmp_path):
    path = write(tmp_path / "good.txt", " time v(d_a) v(q_a)\n 0.0e+00 0.0 1.8\n 1.0e-12 0.9 1.8\n 2.0e-12 1.8 0.0\n")
    columns = latch.read_waveforms(path, ["v(d_a)", "v(q_a)"])
    assert list(columns["v(q_a)"]) == [1.8, 1.8, 0.0] and list(columns["time"]) == [0.0, 1e-12, 2e-12]


@pytest.mark.parametrize("text, message", [
    (" time v(d_a)\n 0 0\n 1e-12 0\n", "not time and"),
    (" time v(d_a) v(q_a)\n 0 0 0\n 1e-12 0\n", "line 3 holds 2 values"),
    (" time v(d_a) v(q_a)\n 0 0 0\n 1e-12 0 x\n", "line 3 cannot be read"),
    (" time v(d_a) v(q_a)\n 0 0 0\n 1e-12 0 nan\n", "not finite"),
    (" time v(d_a) v(q_a)\n 1e-12 0 0\n 0 0 0\n", "backwards"),
    (" time v(d_a) v(q_a)\n", "too few"),
])
def test_garbled_waveform_file_is_refused(tmp_path, text, message):
    with pytest.raises(CheckError, match=message):
        latch.read_waveforms(write(tmp_path / "bad.txt", text), ["v(d_a)", "v(q_a)"])
    with pytest.raises(CheckError, match="no such"):
        latch.read_waveforms(tmp_path / "missing.txt", ["v(d_a)"])


# Liberty look-ups

LIBRARY = """library (igrav_lpflow_tt) {
  time_unit : "1ns";
  cell ("nocell_latch") {
    leakage_power () { when : "D&SLEEP_B&Q"; value : 1.0; }
    latch ("IQ", "IQ_N") { data_in : "D"; enable : "SLEEP_B"; }
    pin ("D") {
      direction : "input";
      timing () {
        related_pin : "SLEEP_B";
        timing_type : "setup_falling";
        rise_constraint ("igrav_constraint") { index_1 ("0.01, 0.5"); index_2 ("0.01, 0.5"); values ("0.1, 0.2", "0.3, -0.0626"); }
        fall_constraint ("igrav_constraint") { index_1 ("0.01, 0.5"); index_2 ("0.01, 0.5"); values ("0.1, 0.2", "0.3, 0.2307"); }
      }
    }
    pin ("SLEEP_B") {
      direction : "input";
      timing () {
        related_pin : "SLEEP_B";
        timing_type : "min_pulse_width";
        rise_constraint ("igrav_pulse") { index_1 ("0.01, 0.5"); values ("0.167, 0.833"); }
      }
    }
    pin ("Q") { direction : "output"; function : "IQ"; }
  }
}
"""


def case_cell(text=LIBRARY):
    library = parse_liberty(text)
    group = library.get_groups("cell")[0]
    return library, batch.Cell("nocell_latch", group, ["D", "SLEEP_B", "Q"], ["D", "SLEEP_B"], "Q", [])


def test_written_constraints_are_read_at_their_point():
    library, cell = case_cell()
    assert latch.latch_pins(cell.group, cell.inputs, cell.output) == ("D", "SLEEP_B")
    pins = ("D", "SLEEP_B")
    assert abs(hand.written_constraint(library, cell, pins, "setup_falling", "rise", 0.5e-9, 0.5e-9) + 62.6e-12) < 1e-21
    assert abs(hand.written_constraint(library, cell, pins, "setup_falling", "fall", 0.5e-9, 0.01e-9) - 0.3e-9) < 1e-21
    assert abs(hand.written_constraint(library, cell, pins, "min_pulse_width", "rise", 0.01e-9) - 167e-12) < 1e-21


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace('"setup_falling"', '"hold_falling"'), "0 timing groups"),
    (lambda text: text.replace("fall_constraint", "rise_constraint"), "2 rise_constraint groups"),
    (lambda text: text.replace('index_2 ("0.01, 0.5"); values ("0.1, 0.2", "0.3, -0.0626")', 'index_2 ("0.01, 0.4"); values ("0.1, 0.2", "0.3, -0.0626")'), "does not hold 0.5"),
    (lambda text: text.replace('values ("0.1, 0.2", "0.3, -0.0626")', 'values ("0.1, 0.2")'), "values on a"),
])
def test_a_missing_or_garbled_constraint_group_fails(edit, message):
    library, cell = case_cell(edit(LIBRARY))
    with pytest.raises(CheckError, match=message) as error:
        hand.written_constraint(library, cell, ("D", "SLEEP_B"), "setup_falling", "rise", 0.5e-9, 0.5e-9)
    log.info("refused: %s", error.value)


def test_pulse_table_with_a_second_axis_or_without_the_point_fails():
    library, cell = case_cell(LIBRARY.replace('index_1 ("0.01, 0.5"); values ("0.167, 0.833")', 'index_1 ("0.01, 0.5"); index_2 ("0.01, 0.5"); values ("0.1, 0.2", "0.3, 0.4")'))
    with pytest.raises(CheckError, match="has an index_2"):
        hand.written_constraint(library, cell, ("D", "SLEEP_B"), "min_pulse_width", "rise", 0.01e-9)
    library, cell = case_cell()
    with pytest.raises(CheckError, match="does not hold"):
        hand.written_constraint(library, cell, ("D", "SLEEP_B"), "min_pulse_width", "rise", 1.5e-9)


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace('enable : "SLEEP_B";', ""), "latch enable None"),
    (lambda text: text.replace('enable : "SLEEP_B";', 'enable : "!SLEEP_B";'), "not one input pin"),
    (lambda text: text.replace('function : "IQ";', 'function : "IQ_N";'), "not the latch state"),
    (lambda text: text.replace('data_in : "D";', 'data_in : "SLEEP_B";'), "both SLEEP_B"),
])
def test_a_garbled_latch_group_fails(edit, message):
    _, cell = case_cell(edit(LIBRARY))
    with pytest.raises(CheckError, match=message):
        latch.latch_pins(cell.group, cell.inputs, cell.output)


def test_leakage_states_of_a_latch_carry_q():
    _, cell = case_cell()
    states = test_hand_leakage.states(["D", "SLEEP_B"], cell.group)
    log.info("latch states: %s", states)
    assert states == ["!D&!SLEEP_B&!Q", "!D&!SLEEP_B&Q", "!D&SLEEP_B&!Q", "D&!SLEEP_B&!Q", "D&!SLEEP_B&Q", "D&SLEEP_B&Q"]
    _, plain = case_cell(LIBRARY.replace('latch ("IQ", "IQ_N") { data_in : "D"; enable : "SLEEP_B"; }', ""))
    assert test_hand_leakage.states(["D", "SLEEP_B"], plain.group) == ["!D&!SLEEP_B", "!D&SLEEP_B", "D&!SLEEP_B", "D&SLEEP_B"]
    _, garbled = case_cell(LIBRARY.replace('data_in : "D";', 'data_in : "E";'))
    with pytest.raises(CheckError):
        test_hand_leakage.states(["D", "SLEEP_B"], garbled.group)


def test_a_garbled_cell_becomes_a_failing_case(tmp_path, monkeypatch):
    path = write(tmp_path / "igrav_lpflow_tt.lib", LIBRARY.replace('data_in : "D";', 'data_in : "E";'))
    monkeypatch.setenv("IGRAV_LIBS", str(path))
    cases = batch.cell_cases(test_hand_leakage.states)
    assert len(cases) == 1 and isinstance(cases[0].values[2], CheckError)
    with pytest.raises(CheckError, match="not one input pin"):
        batch.check_item(cases[0].values[2])


def test_cell_cases_keep_to_the_scope_of_the_corner(tmp_path, monkeypatch):
    path = write(tmp_path / "igrav_lpflow_tt.lib", LIBRARY)
    monkeypatch.setenv("IGRAV_LIBS", str(path))
    assert len(batch.cell_cases(test_hand_leakage.states)) == 6
    assert len(batch.cell_cases(test_hand_leakage.states, lambda corner: ["nocell_latch"])) == 6
    assert batch.cell_cases(test_hand_leakage.states, lambda corner: ["nokit_buf"]) == []

    # a garbled scope is a failing case that names it
    monkeypatch.setenv("IGRAV_SCOPE", "nokit")
    (case,) = batch.cell_cases(test_hand_leakage.states, lvf.scope_cells)
    log.info("garbled scope: %s", case.values[2])
    assert case.values[0] == path and isinstance(case.values[2], CheckError)
    with pytest.raises(CheckError, match="IGRAV_SCOPE is 'nokit'"):
        batch.check_item(case.values[2])


def test_latch_cases_come_from_the_library_and_the_configuration(tmp_path, monkeypatch):
    plain = write(tmp_path / "plain.lib", LIBRARY.replace('latch ("IQ", "IQ_N") { data_in : "D"; enable : "SLEEP_B"; }', ""))
    with_latch = write(tmp_path / "latch.lib", LIBRARY)
    configured = []
    monkeypatch.setattr(hand, "configuration", lambda: (0.5e-15, 12, 0.01e-9, configured))
    monkeypatch.setattr(lvf, "scope_cells", lambda corner: ["nocell_latch", hand.LATCHES[0]])
    monkeypatch.setenv("IGRAV_LIBS", str(plain))
    assert [case.values for case in hand.latch_cases()] == [(hand.NO_LATCH, None)]
    monkeypatch.setenv("IGRAV_LIBS", f"{plain} {with_latch}")
    assert [case.values for case in hand.latch_cases()] == [(with_latch, "nocell_latch")]

    # a configured latch that a library leaves out is still checked, and fails there
    configured.append(hand.LATCHES[0])
    assert [case.values for case in hand.latch_cases()] == [(plain, hand.LATCHES[0]), (with_latch, "nocell_latch"), (with_latch, hand.LATCHES[0])]
    monkeypatch.setenv("IGRAV_LIBS", str(tmp_path / "missing.lib"))
    assert isinstance(hand.latch_cases()[0].values[1], CheckError)


def test_latch_cases_keep_to_the_scope_of_the_corner(tmp_path, monkeypatch):
    with_latch = write(tmp_path / "latch.lib", LIBRARY)
    monkeypatch.setattr(hand, "configuration", lambda: (0.5e-15, 12, 0.01e-9, [hand.LATCHES[0]]))
    monkeypatch.setenv("IGRAV_LIBS", str(with_latch))
    real = lvf.scope_cells
    asked = []

    def scope(corner):
        asked.append(corner)
        return [hand.LATCHES[0]]

    # the written latch is out of scope and the configured one in it, at the library's corner
    monkeypatch.setattr(lvf, "scope_cells", scope)
    assert [case.values for case in hand.latch_cases()] == [(with_latch, hand.LATCHES[0])]
    assert asked == ["tt"]

    # a scope without a latch leaves no case but NO_LATCH
    monkeypatch.setattr(lvf, "scope_cells", lambda corner: ["nokit_buf"])
    assert [case.values for case in hand.latch_cases()] == [(hand.NO_LATCH, None)]

    # a garbled scope is a failing case that names it
    monkeypatch.setattr(lvf, "scope_cells", real)
    monkeypatch.setenv("IGRAV_SCOPE", "nokit")
    (case,) = hand.latch_cases()
    log.info("garbled scope: %s", case.values[1])
    assert case.values[0] == with_latch and isinstance(case.values[1], CheckError)
    assert "IGRAV_SCOPE is 'nokit'" in str(case.values[1])


def test_internal_nodes_of_a_subcircuit(tmp_path):
    nodes = batch.internal_nodes(batch.cell_netlist(), "sky130_fd_sc_hd__lpflow_inputisolatch_1")
    log.info("latch nodes: %s", nodes)
    assert len(nodes) == 8 and "a_476_47#" in nodes and not {"D", "Q", "VPWR"} & set(nodes)
    netlist = write(tmp_path / "cells.spice", ".subckt nocell_inv A VGND VPWR\n+ Y\nX0 Y A VGND VGND nfet w=1\nM1 Y A mid VPWR pfet\n.ends\n")
    assert batch.subckt_ports(netlist, "nocell_inv") == ["A", "VGND", "VPWR", "Y"]
    assert batch.internal_nodes(netlist, "nocell_inv") == ["mid"]
    with pytest.raises(CheckError, match="neither"):
        batch.internal_nodes(write(tmp_path / "r.spice", ".subckt nocell_res A B\nR1 A B 1k\n.ends\n"), "nocell_res")
    with pytest.raises(CheckError, match="no .ends"):
        batch.internal_nodes(write(tmp_path / "open.spice", ".subckt nocell_res A B\nX1 A B n\n"), "nocell_res")
    with pytest.raises(CheckError, match="no subcircuit"):
        batch.internal_nodes(netlist, "nocell_nand")
