"""The read-back and hand checks on a small hand-made library"""

import csv
import logging
import math
import subprocess

import pytest

import lvf

log = logging.getLogger(__name__)

SLEWS = [1e-11, 5e-10]
LOADS = [5e-16, 5e-15, 2e-14]
OFFSETS = [-1.0, -0.2, 0.4, 1.6]

# Offsets about their mean of 0.2: early is sqrt(0.8) units and late is exactly 1 unit
EARLY_PER_UNIT = math.sqrt(0.8)


def nominal(k, i, j):
    return (10 + 5 * i + 2 * j + k) * 1e-12


def unit(k, i, j):
    return (1 + i + 2 * j + k) * 0.1e-12


def write_samples(path):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["sample", "seed", "quantity", "pin", "related_pin", "edge", "related_edge", "when", "slew", "load", "value"])
        for k, (name, (quantity, edge)) in enumerate(lvf.TABLE_QUANTITY.items()):
            for i, slew in enumerate(SLEWS):
                for j, load in enumerate(LOADS):
                    writer.writerow([0, "", quantity, "X", "A", edge, edge, "", slew, load, nominal(k, i, j)])
                    for sample, offset in enumerate(OFFSETS, start=1):
                        value = nominal(k, i, j) + offset * unit(k, i, j)
                        writer.writerow([sample, sample, quantity, "X", "A", edge, edge, "", slew, load, value])


def table_text(name, values, sigma_type=None, index_1=None):
    index_1 = index_1 or ", ".join(f"{slew / 1e-9:.10f}" for slew in SLEWS)
    index_2 = ", ".join(f"{load / 1e-12:.10f}" for load in LOADS)
    rows = ", ".join('"' + ", ".join(row) + '"' for row in values)
    kind = f'sigma_type : "{sigma_type}"; ' if sigma_type else ""
    return f'{name} ("igrav_delay") {{ {kind}index_1 ("{index_1}"); index_2 ("{index_2}"); values ({rows}); }}\n'


def library_text(change=None, timing_type="combinational", name="igrav_lpflow_tt"):
    """A one-arc library. change(name, sigma_type, i, j, value) may alter any value in ns."""
    change = change or (lambda table, kind, i, j, value: f"{value:.10f}")
    groups = []
    for k, table in enumerate(lvf.NOMINAL):
        for kind, scale in ((None, None), ("early", EARLY_PER_UNIT), ("late", 1.0)):
            values = []
            for i in range(len(SLEWS)):
                row = []
                for j in range(len(LOADS)):
                    value = nominal(k, i, j) if kind is None else scale * unit(k, i, j)
                    row.append(change(table, kind, i, j, value / 1e-9))
                values.append(row)
            groups.append(table_text(table if kind is None else f"ocv_sigma_{table}", values, kind))
    timing = "".join(groups)
    return (
        f'library ("{name}") {{ time_unit : "1ns"; capacitive_load_unit (1.0000000000, "pf");\n'
        f'cell ("c") {{ pin ("X") {{ direction : "output"; timing () {{ related_pin : "A"; '
        f'timing_sense : "positive_unate"; timing_type : "{timing_type}";\n{timing}}} }} }} }}\n'
    )


@pytest.fixture
def case(tmp_path):
    samples = tmp_path / "samples.csv"
    write_samples(samples)

    def check(text):
        path = tmp_path / "case.lib"
        path.write_text(text)
        library = lvf.read_library(path)
        return lvf.readback_problems(library), lvf.point_check(library, lambda corner, cell: samples)

    return check


def test_good_library_passes(case):
    readback, (checked, problems) = case(library_text())
    log.info("good library: %d values checked", len(checked))
    assert readback == [] and problems == []
    assert len(checked) == 12


def test_missing_sigma_table_fails(case):
    text = library_text()
    start = text.index('ocv_sigma_cell_fall ("igrav_delay") { sigma_type : "late"')
    end = text.index("\n", start)
    readback, _ = case(text[:start] + text[end + 1:])
    log.info("missing table: %s", readback)
    assert any("ocv_sigma_cell_fall late is missing" in problem for problem in readback)


def test_sigma_axes_must_match(case):
    text = library_text()
    marker = 'ocv_sigma_rise_transition ("igrav_delay") { sigma_type : "early"; index_1 ("0.0100000000'
    assert marker in text
    readback, _ = case(text.replace(marker, marker[:-1] + "1"))
    assert any("other axes" in problem for problem in readback)


@pytest.mark.parametrize("bad", ["-0.0000000001", "nan"])
def test_bad_sigma_values_fail(case, bad):
    def change(table, kind, i, j, value):
        return bad if (table, kind, i, j) == ("cell_rise", "late", 1, 2) else f"{value:.10f}"

    readback, _ = case(library_text(change))
    assert readback, f"sigma {bad} passed"


@pytest.mark.parametrize("table", ["cell_rise", "fall_transition"])
def test_exchanged_early_and_late_fail(case, table):
    def change(name, kind, i, j, value):
        if name == table and kind in lvf.SIGMA_TYPES:
            value = value / EARLY_PER_UNIT if kind == "early" else value * EARLY_PER_UNIT
        return f"{value:.10f}"

    _, (_, problems) = case(library_text(change))
    log.info("exchanged %s: %s", table, problems)
    assert any("early" in problem for problem in problems)
    assert any("late" in problem for problem in problems)


def test_picoseconds_under_ns_fail(case):
    def change(name, kind, i, j, value):
        return f"{value * 1000 if kind else value:.10f}"

    _, (_, problems) = case(library_text(change))
    assert len(problems) == 8


@pytest.mark.parametrize("error, caught", [(0.4e-10, False), (1.2e-10, True), (-1.2e-10, True)])
def test_last_place_limit(case, error, caught):
    def change(name, kind, i, j, value):
        if (name, kind, i, j) == ("cell_fall", None, 1, 1):
            return f"{value + error:.12f}"
        return f"{value:.10f}"

    _, (_, problems) = case(library_text(change))
    assert bool(problems) == caught


def test_unknown_timing_types_have_no_rule(case):
    with pytest.raises(lvf.CheckError, match="no read-back rule"):
        case(library_text(timing_type="recovery_rising"))


def test_rising_edge_sigma_axes_must_match(case):
    text = library_text(timing_type="rising_edge")
    readback, (checked, problems) = case(text)
    assert readback == [] and problems == [] and len(checked) == 12
    marker = 'ocv_sigma_cell_fall ("igrav_delay") { sigma_type : "late"; index_1 ("0.0100000000'
    assert marker in text
    readback, _ = case(text.replace(marker, marker[:-1] + "2"))
    log.info("rising_edge arc with a shifted sigma axis: %s", readback)
    assert readback == ["cell c pin X timing from A: ocv_sigma_cell_fall late has other axes than cell_fall"]


# Constraint groups of a latch, on the configured transition axis
CONSTRAINT_SLEWS = [1e-11, 5e-10, 1.5e-9]
AXIS = ", ".join(f"{slew / 1e-9:.10f}" for slew in CONSTRAINT_SLEWS)
TEMPLATES = (
    'lu_table_template ("igrav_delay") { variable_1 : input_net_transition; variable_2 : total_output_net_capacitance; }\n'
    'lu_table_template ("igrav_constraint") { variable_1 : related_pin_transition; variable_2 : constrained_pin_transition; }\n'
    'lu_table_template ("igrav_pulse") { variable_1 : related_pin_transition; }\n'
)


def constraint_text(name, first):
    rows = ", ".join('"' + ", ".join(f"{first + 0.01 * i + 0.002 * j:.10f}" for j in range(3)) + '"' for i in range(3))
    return f'{name} ("igrav_constraint") {{ index_1 ("{AXIS}"); index_2 ("{AXIS}"); values ({rows}); }}\n'


def latch_library_text():
    """A latch with a rising_edge arc, setup and hold of D and the least high pulse of SLEEP_B."""
    delay = library_text(timing_type="rising_edge")
    start = delay.index("timing () {")
    end = delay.rindex("} } } }")
    arc = delay[start:end].replace('related_pin : "A"; timing_sense : "positive_unate"', 'related_pin : "SLEEP_B"; timing_sense : "non_unate"')
    setup_hold = "".join(
        f'timing () {{ related_pin : "SLEEP_B"; timing_type : "{kind}";\n'
        + constraint_text("rise_constraint", first)
        + constraint_text("fall_constraint", first + 0.005)
        + "}\n"
        for kind, first in (("setup_falling", 0.06), ("hold_falling", -0.04))
    )
    pulse = (
        'timing () { related_pin : "SLEEP_B"; timing_type : "min_pulse_width"; related_output_pin : "Q";\n'
        f'rise_constraint ("igrav_pulse") {{ index_1 ("{AXIS}"); values ("0.1800000000, 0.2200000000, 0.2600000000"); }}\n}}\n'
    )
    return (
        'library ("igrav_lpflow_tt") { time_unit : "1ns"; capacitive_load_unit (1.0000000000, "pf");\n' + TEMPLATES
        + 'cell ("latch") { latch ("IQ", "IQ_N") { data_in : "D"; enable : "SLEEP_B"; }\n'
        + f'pin ("D") {{ direction : "input";\n{setup_hold}}}\n'
        + f'pin ("SLEEP_B") {{ direction : "input"; clock : "true";\n{pulse}}}\n'
        + f'pin ("Q") {{ direction : "output"; function : "IQ";\n{arc}}}\n}} }} }}\n'
    )


def constraint_check(tmp_path, text, slews=CONSTRAINT_SLEWS):
    path = tmp_path / "latch.lib"
    path.write_text(text)
    library = lvf.read_library(path)
    problems = lvf.constraint_problems(library, lambda: slews)
    for problem in problems:
        log.info("  %s", problem)
    return library, problems


def test_latch_constraints_read_back(tmp_path):
    library, problems = constraint_check(tmp_path, latch_library_text())
    timings = lvf.constraint_timings(library)
    log.info("latch: %d constraint groups, %d delay groups", len(timings), len(lvf.delay_timings(library)))
    assert problems == []
    assert [(pin, lvf.text(timing.get("timing_type"))) for _, pin, timing in timings] == [
        ("D", "setup_falling"), ("D", "hold_falling"), ("SLEEP_B", "min_pulse_width")
    ]
    assert [(pin, lvf.text(timing.get("timing_type"))) for _, pin, timing in lvf.delay_timings(library)] == [("Q", "rising_edge")]
    assert lvf.readback_problems(library) == []


def test_latch_rising_edge_sigma_axes_must_match(tmp_path):
    text = latch_library_text()
    marker = 'ocv_sigma_fall_transition ("igrav_delay") { sigma_type : "early"; index_1 ("0.0100000000'
    assert marker in text
    path = tmp_path / "latch.lib"
    path.write_text(text.replace(marker, marker[:-1] + "3"))
    problems = lvf.readback_problems(lvf.read_library(path))
    assert problems == ["cell latch pin Q timing from SLEEP_B: ocv_sigma_fall_transition early has other axes than fall_transition"]


@pytest.mark.parametrize(
    "old, new, expected",
    [
        # template variables exchanged, or a template the library lacks
        ("variable_1 : related_pin_transition; variable_2 : constrained_pin_transition;",
         "variable_1 : constrained_pin_transition; variable_2 : related_pin_transition;", "uses template igrav_constraint with variables"),
        ('lu_table_template ("igrav_pulse") { variable_1 : related_pin_transition; }', "", "does not define"),
        ('lu_table_template ("igrav_pulse") { variable_1 : related_pin_transition; }',
         'lu_table_template ("igrav_pulse") { variable_1 : related_pin_transition; variable_2 : constrained_pin_transition; }', "not ('related_pin_transition',)"),
        # an axis that is not the configured one, in either index
        (f'index_1 ("{AXIS}"); index_2', 'index_1 ("0.0100000000, 0.5000000000, 1.4000000000"); index_2', "index_1"),
        (f'index_2 ("{AXIS}")', 'index_2 ("0.0100000000, 0.5000000000")', "index_2"),
        # a pulse table with two axes, a negative pulse, a missing table and a value that is not a number
        (f'rise_constraint ("igrav_pulse") {{ index_1 ("{AXIS}");', f'rise_constraint ("igrav_pulse") {{ index_1 ("{AXIS}"); index_2 ("{AXIS}");', "has an index_2"),
        ("values (\"0.1800000000,", "values (\"-0.1800000000,", "not positive"),
        ('fall_constraint ("igrav_constraint")', 'fall_constraint_absent ("igrav_constraint")', "fall_constraint is missing"),
        ('"0.0600000000, ', '"nan, ', "not finite"),
        ('timing_type : "min_pulse_width"; related_output_pin : "Q";\nrise_constraint', 'timing_type : "min_pulse_width"; related_output_pin : "Q";\ncell_rise', "no rise_constraint or fall_constraint"),
    ],
)
def test_broken_constraint_groups_fail(tmp_path, old, new, expected):
    text = latch_library_text()
    assert old in text, old
    _, problems = constraint_check(tmp_path, text.replace(old, new, 1))
    assert any(expected in problem for problem in problems), problems


def test_constraint_axis_follows_the_configuration(tmp_path):
    # the same library against a configuration with another middle point
    _, problems = constraint_check(tmp_path, latch_library_text(), slews=[1e-11, 6e-10, 1.5e-9])
    assert len(problems) == 9, problems


def test_latch_without_constraints_fails(tmp_path):
    text = latch_library_text()
    start = text.index('pin ("D")')
    end = text.index('pin ("Q")')
    _, problems = constraint_check(tmp_path, text[:start] + text[end:])
    assert problems == ["cell latch holds a latch group but no constraint group"]


def test_configured_slews_are_read_only_for_constraint_groups(tmp_path, case):
    def absent():
        raise lvf.CheckError("constraints.slews_ns is missing")

    path = tmp_path / "case.lib"
    path.write_text(TEMPLATES.join(library_text().split("\n", 1)))
    assert lvf.constraint_problems(lvf.read_library(path), absent) == []
    path.write_text(latch_library_text())
    with pytest.raises(lvf.CheckError, match="missing"):
        lvf.constraint_problems(lvf.read_library(path), absent)


def test_constraint_slews_from_the_configuration(tmp_path):
    path = tmp_path / "igrav.toml"
    path.write_text("[constraints]\nslews_ns = [0.01, 0.5, 1.5]\n")
    assert lvf.constraint_slews(path) == pytest.approx(CONSTRAINT_SLEWS, rel=1e-12)
    for garbled in ("[constraints]\n", "[constraints]\nslews_ns = [\"fast\"]\n", "[constraints]\nslews_ns = []\n", "slews_ns = ["):
        path.write_text(garbled)
        with pytest.raises(lvf.CheckError):
            lvf.constraint_slews(path)
    with pytest.raises(lvf.CheckError):
        lvf.constraint_slews(tmp_path / "absent.toml")


@pytest.mark.parametrize(
    "timing_type, message",
    [("setup_falling", "has no delay timing group"), ("min_pulse_width", "has no delay timing group"), ("recovery_rising", "no read-back rule")],
)
def test_constraint_groups_are_passed_over_and_others_have_no_rule(case, timing_type, message):
    # the one timing group of the cell is a constraint, which leaves no delay arc, or a type without a rule
    with pytest.raises(lvf.CheckError, match=message) as error:
        case(library_text(timing_type=timing_type))
    log.info("%s: %s", timing_type, error.value)


def test_corner_comes_from_the_name(case):
    with pytest.raises(lvf.CheckError, match="igrav_lpflow_<corner>"):
        case(library_text(name="sky130_fd_sc_hd__tt_025C_1v80"))


def test_garbled_library_fails(tmp_path):
    path = tmp_path / "garbled.lib"
    path.write_text(library_text()[:-40])
    with pytest.raises(lvf.CheckError):
        lvf.read_library(path)
    with pytest.raises(lvf.CheckError):
        lvf.read_library(tmp_path / "absent.lib")


def test_missing_samples_fail(tmp_path):
    path = tmp_path / "case.lib"
    path.write_text(library_text())
    library = lvf.read_library(path)
    with pytest.raises(lvf.CheckError, match="no such file"):
        lvf.point_check(library, lambda corner, cell: tmp_path / "absent.csv")


def test_samples_cut_inside_their_last_number_are_refused(tmp_path):
    cut = lvf.ROOT / "tests/cases/cut/cell_samples.csv"
    with pytest.raises(lvf.CheckError) as error:
        lvf.read_samples(cut)
    log.info("cut: %s", error.value)
    assert str(error.value) == f"{cut}: line 4 has no newline at its end, so the file was cut short"

    # with its newline put back the cut number passes, so the newline is the only sign of the damage
    mended = tmp_path / "samples.csv"
    mended.write_text(cut.read_text() + "\n")
    assert lvf.read_samples(mended)[-1]["value"] == 4.8


@pytest.mark.parametrize("unit, seconds", [("1ns", 1e-9), ("1ps", 1e-12), ("10ps", 1e-11), ("100fs", 1e-13)])
def test_time_units(unit, seconds):
    assert lvf.time_scale(unit) == pytest.approx(seconds, rel=1e-12)


@pytest.mark.parametrize("unit", ["", "ns", "2ns", "1parsec", "1 n s"])
def test_garbled_time_units_fail(unit):
    with pytest.raises(lvf.CheckError):
        lvf.time_scale(unit)


def test_semi_deviations_by_hand():
    early, late = lvf.semi_deviations([1.0, 2.0, 3.0, 10.0])
    assert early == pytest.approx(math.sqrt(14 / 3)) and late == pytest.approx(6.0)
    early, late = lvf.semi_deviations([-10.0, -3.0, -2.0, -1.0])
    assert early == pytest.approx(6.0) and late == pytest.approx(math.sqrt(14 / 3))
    with pytest.raises(lvf.CheckError):
        lvf.semi_deviations([2.0, 2.0, 2.0])


# Cells of a run and the rows that leave cells out

SCOPE_CASE = lvf.ROOT / "tests/cases/scope"
SCOPE_CONFIG = SCOPE_CASE / "igrav.toml"
SCOPE_PENDING = SCOPE_CASE / "pending"
SCOPE_CELLS = ["nokit_buf", "nokit_inv", "nokit_latch"]


@pytest.mark.parametrize("scope", [None, "fresh"])
def test_fresh_scope_gives_the_fresh_list_of_each_corner(monkeypatch, scope):
    if scope is None:
        monkeypatch.delenv("IGRAV_SCOPE", raising=False)
    else:
        monkeypatch.setenv("IGRAV_SCOPE", scope)
    found = {corner: lvf.scope_cells(corner, SCOPE_CONFIG) for corner in ("tt", "ss", "ff")}
    log.info("IGRAV_SCOPE %s: %s", scope, found)
    assert lvf.scope_name() == "fresh"
    assert found == {"tt": SCOPE_CELLS, "ss": ["nokit_inv", "nokit_latch"], "ff": []}


def test_all_scope_gives_every_configured_cell(monkeypatch):
    monkeypatch.setenv("IGRAV_SCOPE", "all")
    for corner in ("tt", "ss", "ff"):
        assert lvf.scope_cells(corner, SCOPE_CONFIG) == SCOPE_CELLS


@pytest.mark.parametrize("scope", ["", "All", "fresh ", "nokit"])
def test_garbled_scope_fails(monkeypatch, scope):
    monkeypatch.setenv("IGRAV_SCOPE", scope)
    with pytest.raises(lvf.CheckError) as error:
        lvf.scope_cells("tt", SCOPE_CONFIG)
    log.info("IGRAV_SCOPE %r: %s", scope, error.value)
    assert f"IGRAV_SCOPE is {scope!r}" in str(error.value) and str(SCOPE_CONFIG) in str(error.value)


@pytest.mark.parametrize("scope", ["fresh", "all"])
def test_corner_outside_the_library_corners_fails(monkeypatch, scope):
    monkeypatch.setenv("IGRAV_SCOPE", scope)
    with pytest.raises(lvf.CheckError, match="corner 'nokit' is not one of library.corners") as error:
        lvf.scope_cells("nokit", SCOPE_CONFIG)
    assert str(SCOPE_CONFIG) in str(error.value)


@pytest.mark.parametrize(
    "old, new, message",
    [
        ('ss = ["nokit_latch", "nokit_inv"]', 'ss = ["nokit_latch", "nokit_nand"]', "fresh_cells.ss lists nokit_nand, which cells.names does not"),
        ('ss = ["nokit_latch", "nokit_inv"]', 'ss = ["nokit_inv", "nokit_inv"]', "fresh_cells.ss lists nokit_inv twice"),
        ('ss = ["nokit_latch", "nokit_inv"]', 'ss = "nokit_inv"', "fresh_cells.ss is not a list of names"),
        ('corners = ["tt", "ss", "ff"]', "", "library.corners is missing"),
        ('names = ["nokit_buf", "nokit_inv", "nokit_latch"]', 'names = ["nokit_buf"', "cannot be read"),
    ],
)
def test_garbled_configuration_fails_and_names_the_file(tmp_path, monkeypatch, old, new, message):
    monkeypatch.setenv("IGRAV_SCOPE", "fresh")
    text = SCOPE_CONFIG.read_text()
    assert old in text
    config = tmp_path / "igrav.toml"
    config.write_text(text.replace(old, new))
    with pytest.raises(lvf.CheckError, match=message) as error:
        lvf.scope_cells("ss", config)
    log.info("%s", error.value)
    assert str(config) in str(error.value)


def test_missing_configuration_fails(tmp_path):
    with pytest.raises(lvf.CheckError, match="absent.toml cannot be read"):
        lvf.scope_cells("tt", tmp_path / "absent.toml")


def test_rows_of_each_corner_are_read_apart():
    rows = lvf.corner_rows(SCOPE_PENDING, lvf.SIGMA_ROWS, ["tt", "ss", "ff"])
    assert rows == {("tt", "nokit_buf"): "a sigma miss at tt", ("ss", "nokit_inv"): "a sigma miss at ss"}
    assert list(lvf.listed_cells("ss", lvf.GRID_ROWS, SCOPE_PENDING, SCOPE_CONFIG)) == ["nokit_latch", "nokit_inv"]
    assert lvf.listed_cells("ff", lvf.GRID_ROWS, SCOPE_PENDING, SCOPE_CONFIG) == {}
    left_out = {corner: lvf.left_out(corner, SCOPE_PENDING, SCOPE_CONFIG) for corner in ("tt", "ss", "ff")}
    log.info("left out: %s", left_out)
    assert left_out == {"tt": ["nokit_buf"], "ss": ["nokit_inv", "nokit_latch"], "ff": []}


def test_makefile_leaves_out_the_same_cells(tmp_path):
    # the Makefile's own left_out, with the case's pending list in place of signoff/pending
    lines = [line for line in (lvf.ROOT / "Makefile").read_text().splitlines() if line.startswith("left_out = ")]
    assert len(lines) == 1, f"the Makefile defines left_out {len(lines)} times"
    assert "signoff/pending" in lines[0]
    makefile = tmp_path / "Makefile"
    makefile.write_text(
        lines[0].replace("signoff/pending", str(SCOPE_PENDING)) + "\n"
        + "".join(f"$(info {corner}: $(strip $(call left_out,{corner})))\n" for corner in ("tt", "ss", "ff"))
        + "all: ;\n"
    )
    printed = subprocess.run(["make", "-s", "-f", str(makefile)], capture_output=True, text=True, check=True).stdout
    log.info("make: %s", printed.strip())
    found = {corner: sorted(set(cells.split())) for corner, _, cells in (line.partition(": ") for line in printed.splitlines())}
    assert found == {corner: sorted(lvf.left_out(corner, SCOPE_PENDING, SCOPE_CONFIG)) for corner in ("tt", "ss", "ff")}


@pytest.mark.parametrize(
    "row, message",
    [
        ("project:sigma_check:nokit_buf  an old key without its corner", "line 2: project:sigma_check:nokit_buf is not project:sigma_check:<corner>/<cell>"),
        ("project:sigma_check:tt/  no cell", "is not project:sigma_check:<corner>/<cell>"),
        ("project:sigma_check:/nokit_buf  no corner", "is not project:sigma_check:<corner>/<cell>"),
        ("project:sigma_check:tt/nokit_buf/A  an arc", "is not project:sigma_check:<corner>/<cell>"),
        ("project:sigma_check:nokit/nokit_buf  a corner of no library", "names corner nokit, which is not one of library.corners"),
        ("project:sigma_check:ss/nokit_buf", "line 2: project:sigma_check:ss/nokit_buf gives no reason"),
        ("project:sigma_check:tt/nokit_buf  again", "line 2 lists project:sigma_check:tt/nokit_buf twice"),
    ],
)
def test_garbled_rows_fail_and_name_the_line(tmp_path, row, message):
    pending = tmp_path / "pending"
    pending.write_text(f"project:sigma_check:tt/nokit_buf  a miss\n{row}\n")
    with pytest.raises(lvf.CheckError) as error:
        lvf.listed_cells("tt", lvf.SIGMA_ROWS, pending, SCOPE_CONFIG)
    log.info("%s", error.value)
    assert message in str(error.value) and str(pending) in str(error.value)


def test_missing_pending_list_fails(tmp_path):
    with pytest.raises(lvf.CheckError, match="absent cannot be read"):
        lvf.left_out("tt", tmp_path / "absent", SCOPE_CONFIG)


def test_point_check_reads_the_named_cells_alone(tmp_path):
    path = tmp_path / "case.lib"
    path.write_text(library_text())
    library = lvf.read_library(path)
    assert lvf.point_check(library, lambda corner, cell: tmp_path / "absent.csv", ["nokit_buf"]) == ([], [])
    with pytest.raises(lvf.CheckError, match="no such file"):
        lvf.point_check(library, lambda corner, cell: tmp_path / "absent.csv", ["c"])


def test_absent_cells_of_the_scope(tmp_path):
    path = tmp_path / "case.lib"
    path.write_text(library_text())
    library = lvf.read_library(path)
    assert lvf.absent_cells(library, ["c", "nokit_inv"], []) == ["nokit_inv"]
    assert lvf.absent_cells(library, ["nokit_inv", "c"], []) == ["nokit_inv"]
    assert lvf.absent_cells(library, ["c", "nokit_inv"], ["nokit_inv"]) == []
    assert lvf.absent_cells(library, ["c"], ["c"]) == []
    assert lvf.absent_cells(library, [], []) == []
