"""The sigma check: its bound, picks, inputs and interpolation, then the written Liberty against the reference"""

import csv
import json
import logging
import math
import subprocess

import numpy as np
import pytest

import lvf
import reference_points
import sigma_check
from liberty.parser import parse_liberty
from lvf import CheckError, text

log = logging.getLogger(__name__)

CELL = "nokit_buf"
SLEWS_NS = [0.01, 0.1, 1.0]
LOADS_PF = [0.001, 0.01, 0.1]
COUNT = 200
FIRST_SEED = 5001
BENCH_SAMPLES = 50
DIGEST = "c0" * 32


# Bound


@pytest.mark.parametrize(
    "bench, reference, level, published",
    [
        # upper 5% point of F(5, 10) and upper 1% point of F(10, 20), as printed in F tables
        (6, 11, 0.90, 3.33),
        (11, 21, 0.98, 3.37),
    ],
)
def test_upper_quantile_against_tables(bench, reference, level, published):
    low, high = sigma_check.ratio_bound(bench, reference, level)
    log.info("F(%d, %d) at %.2f: upper %.4f, table %.2f", bench - 1, reference - 1, level, high**2, published)
    assert high**2 == pytest.approx(published, abs=0.005)


def test_lower_quantile_against_tables():
    # the lower 5% point of F(5, 10) is 1 / F(10, 5) upper 5%, which tables give as 4.74
    low, _ = sigma_check.ratio_bound(6, 11, 0.90)
    log.info("F(5, 10) lower 5%%: %.4f, table 1 / 4.74 = %.4f", low**2, 1 / 4.74)
    assert 1 / low**2 == pytest.approx(4.74, abs=0.005)


def test_sidak_split():
    assert sigma_check.sidak_level(1) == pytest.approx(0.99, abs=1e-15)
    level = sigma_check.sidak_level(20)
    log.info("m = 20: each comparison at %.8f", level)
    assert level == pytest.approx(0.99949760, abs=1e-8)
    assert level**20 == pytest.approx(0.99, abs=1e-12)
    for bad in (0, -1, 2.5):
        with pytest.raises(CheckError):
            sigma_check.sidak_level(bad)


def test_too_few_samples_on_a_side_fail():
    with pytest.raises(CheckError, match="bench side holds 1 samples"):
        sigma_check.ratio_bound(1, 100, 0.99)
    with pytest.raises(CheckError, match="reference side holds 0 samples"):
        sigma_check.ratio_bound(25, 0, 0.99)


def test_ratio_just_inside_and_past_the_bound():
    low, high = sigma_check.ratio_bound(25, 100, sigma_check.sidak_level(12))
    log.info("bound for 25 against 100 samples, m = 12: [%.4f, %.4f]", low, high)
    reference = 10e-12
    for edge, inside, outside in ((high, 1 - 1e-9, 1 + 1e-9), (low, 1 + 1e-9, 1 - 1e-9)):
        assert not sigma_check.is_miss(edge * inside * reference, reference, low, high, floor=0.0)
        assert sigma_check.is_miss(edge * outside * reference, reference, low, high, floor=0.0)


@pytest.mark.parametrize("beyond", [0.49e-12, 0.51e-12])
def test_floor_on_each_side(beyond):
    # the floor is a least width, so 0.49 ps past the bound misses as well as 0.51 ps
    low, high = 0.8, 1.25
    reference = 2e-12
    above = high * reference + beyond
    below = low * reference - beyond
    log.info("%.2f ps beyond the bound: above %.3f ps, below %.3f ps", beyond / 1e-12, above / 1e-12, below / 1e-12)
    assert sigma_check.is_miss(above, reference, low, high)
    assert sigma_check.is_miss(below, reference, low, high)


# reference, governing form and the limit it sets, for the bound [0.8, 1.25] and a floor of 0.5 ps
LIMITS = [
    ("upper", "ratio", 10e-12, 12.5e-12),
    ("upper", "floor", 1e-12, 1.5e-12),
    ("lower", "ratio", 10e-12, 8.0e-12),
    ("lower", "floor", 1e-12, 0.5e-12),
]


@pytest.mark.parametrize("side, form, reference, limit", LIMITS)
def test_just_inside_and_past_each_limit(side, form, reference, limit):
    low, high = 0.8, 1.25
    least, most = sigma_check.allowed(reference, low, high)
    log.info("%s limit, %s form: reference %.2f ps, allowed %.3f to %.3f ps", side, form, reference / 1e-12, least / 1e-12, most / 1e-12)
    assert (most if side == "upper" else least) == pytest.approx(limit, rel=1e-12)

    # step a billionth of the limit inward and outward
    outward = 1.0 + 1e-9 if side == "upper" else 1.0 - 1e-9
    inward = 2.0 - outward
    assert not sigma_check.is_miss(limit * inward, reference, low, high)
    assert sigma_check.is_miss(limit * outward, reference, low, high)

    # the same comparison in units of its bound
    limits = least / reference, most / reference
    sign = 1.0 if side == "upper" else -1.0
    assert abs(sigma_check.units_of_bound(limit * inward / reference, *limits)) < 1.0
    assert sign * sigma_check.units_of_bound(limit * outward / reference, *limits) > 1.0


@pytest.mark.parametrize("side", ["upper", "lower"])
def test_floor_is_not_added_to_the_ratio_bound(side):
    # with the ratio form governing, 0.4 ps past its limit lies within the old sum of bound and floor
    low, high = 0.8, 1.25
    reference = 10e-12
    bench = high * reference + 0.4e-12 if side == "upper" else low * reference - 0.4e-12
    log.info("%s: bench %.2f ps against reference %.2f ps", side, bench / 1e-12, reference / 1e-12)
    assert sigma_check.is_miss(bench, reference, low, high)


@pytest.mark.parametrize("reference", [2.25e-12, 2.246e-12])
def test_doubled_late_sigma_of_inputiso1p_misses(reference):
    # inputiso1p_1 A to X cell_rise late, first unseen point, every late sigma doubled
    bench, low, high = 4.41e-12, 0.52, 1.778
    least, most = sigma_check.allowed(reference, low, high)
    log.info(
        "4.41 ps against %.3f ps: allowed %.3f to %.3f ps, the old sum %.3f ps",
        reference / 1e-12, least / 1e-12, most / 1e-12, (high * reference + sigma_check.FLOOR) / 1e-12,
    )
    assert bench < high * reference + sigma_check.FLOOR
    assert sigma_check.is_miss(bench, reference, low, high)


def test_not_a_number_is_a_miss():
    assert sigma_check.is_miss(math.nan, 1e-12, 0.8, 1.25)
    assert sigma_check.is_miss(1e-12, math.inf, 0.8, 1.25)


def test_units_of_bound():
    assert sigma_check.units_of_bound(1.0, 0.8, 1.25) == 0.0
    assert sigma_check.units_of_bound(1.25, 0.8, 1.25) == pytest.approx(1.0)
    assert sigma_check.units_of_bound(0.8, 0.8, 1.25) == pytest.approx(-1.0)
    assert sigma_check.units_of_bound(0.0, 0.8, 1.25) == -math.inf


def test_units_below_a_floor_wider_than_the_reference():
    # reference 0.25 ps: the lower limit is -0.25 ps, a ratio of -1
    least, most = sigma_check.allowed(0.25e-12, 0.8, 1.25)
    limits = least / 0.25e-12, most / 0.25e-12
    log.info("reference 0.25 ps: ratio limits [%.3f, %.3f]", *limits)
    assert limits == pytest.approx((-1.0, 3.0))
    assert sigma_check.units_of_bound(0.0, *limits) == pytest.approx(-0.5)
    assert sigma_check.units_of_bound(-1.0, *limits) == pytest.approx(-1.0)
    assert sigma_check.units_of_bound(3.0, *limits) == pytest.approx(1.0)


# Worst pick


def comparison(units, cell="a"):
    return sigma_check.Comparison(cell, "A to X", "cell_rise", "late", 0, 1e-11, 1e-15, 1e-12, 1e-12, 25, 100, units=units)


def bounded(cell, bench_ps, least_ps, most_ps, table="cell_rise", sigma_type="late"):
    found = sigma_check.Comparison(cell, "A to X", table, sigma_type, 0, 1e-11, 1e-15, bench_ps * 1e-12, 2e-12, 25, 100)
    found.least, found.most = least_ps * 1e-12, most_ps * 1e-12
    return found


@pytest.mark.parametrize("order", [1, -1])
def test_caught_scale_of_unequal_points_in_both_orders(order):
    # up: a allows 2.5 x, b 1.5 x; down: a 0.5 x, b 0.4 x; early c would set 1.1 x and is another class
    points = [
        bounded("a", 2.0, 1.0, 5.0),
        bounded("b", 4.0, 1.6, 6.0),
        bounded("c", 4.0, 3.9, 4.4, sigma_type="early"),
    ][::order]
    scale = sigma_check.caught_scale(points)
    log.info("order %+d: above %.3f at %s, below %.3f at %s", order, scale.above, scale.above_point.cell, scale.below, scale.below_point.cell)
    assert scale.above == pytest.approx(1.5)
    assert scale.above_point.cell == "b"
    assert scale.below == pytest.approx(0.5)
    assert scale.below_point.cell == "a"
    assert "above 1.500" in sigma_check.scale_text(scale)


def test_caught_scale_without_a_lower_limit():
    scale = sigma_check.caught_scale([bounded("a", 0.3, -0.2, 0.8), bounded("b", 0.2, -0.3, 0.7)])
    log.info("%s", sigma_check.scale_text(scale))
    assert scale.above == pytest.approx(0.8 / 0.3)
    assert scale.below_point is None
    assert "No scale down to zero is caught" in sigma_check.scale_text(scale)
    assert sigma_check.caught_scale([bounded("a", 0.0, 1.0, 3.0)]) is None


@pytest.mark.parametrize("values", [(0.3, -0.9, 0.5), (0.5, -0.9, 0.3), (-0.9, 0.5, 0.3)])
def test_worst_in_any_order(values):
    found = sigma_check.worst([comparison(value) for value in values])
    assert found.units == -0.9


def test_worst_of_two_unequal_in_both_orders():
    small, large = comparison(0.7, "small"), comparison(1.4, "large")
    assert sigma_check.worst([small, large]).cell == "large"
    assert sigma_check.worst([large, small]).cell == "large"
    assert sigma_check.worst([comparison(2.0), comparison(math.nan, "nan")]).cell == "nan"
    assert sigma_check.worst([]) is None


# Interpolation


def test_interpolation_at_unseen_points_by_hand():
    # corners of the last cell all differ: 1, 2, 4 and 7
    index_1 = [0.01, 0.1, 1.0]
    index_2 = [0.001, 0.01, 0.1]
    values = np.array([[0.5, 0.6, 0.9], [0.3, 1.0, 2.0], [0.2, 4.0, 7.0]])
    points = sigma_check.unseen_points(index_1, index_2)
    log.info("unseen points %s", points)
    assert points[3] == pytest.approx((math.sqrt(0.1), math.sqrt(0.001)))

    # last interval of both axes, off the grid: u = (sqrt(0.1) - 0.1) / 0.9, v = (sqrt(0.001) - 0.01) / 0.09
    u = (math.sqrt(0.1) - 0.1) / 0.9
    v = (math.sqrt(0.001) - 0.01) / 0.09
    hand = 1 * (1 - u) * (1 - v) + 4 * u * (1 - v) + 2 * (1 - u) * v + 7 * u * v
    x, y = points[3]
    assert x not in index_1 and y not in index_2
    value = sigma_check.bilinear(index_1, index_2, values, x, y)
    log.info("last interval: interpolated %.10f, by hand %.10f", value, hand)
    assert value == pytest.approx(hand, rel=1e-12)

    # a grid point returns its own value, and a point outside the grid fails
    assert sigma_check.bilinear(index_1, index_2, values, 0.1, 0.01) == pytest.approx(1.0)
    with pytest.raises(CheckError, match="outside index_1"):
        sigma_check.bilinear(index_1, index_2, values, 1.5, 0.01)


def test_short_axis_fails():
    with pytest.raises(CheckError, match="index_1 has 1 points"):
        sigma_check.unseen_points([0.1], [0.001, 0.01])
    with pytest.raises(CheckError, match="not positive and rising"):
        sigma_check.unseen_points([0.1, 0.05], [0.001, 0.01])


# A one-cell case: library, reference, bench samples, pending list and merged library


def sigma_ps(table, sigma_type, slew_ns, load_pf):
    """Sigma of the case in ps, linear in both indices so that interpolation is exact. Late is 10% above early."""
    early = 2.0 + lvf.NOMINAL.index(table) + 2.0 * slew_ns + 40.0 * load_pf
    return 1.1 * early if sigma_type == "late" else early


def spread(count, sigma):
    """Values about zero with exactly `sigma` as both semi-deviations, half of them on each side."""
    half = np.linspace(0.2, 2.0, count // 2)
    half = half / math.sqrt(np.mean(half**2)) * sigma
    return np.concatenate([-half, half])


def reference_values(early, late):
    """Values about 1e-10 s whose lower and upper semi-deviations are early and late, for late above early.

    The lower half sits at one value, and the upper half at two values about early, so that the mean stays put."""
    half = COUNT // 2
    below = np.full(half, -early)
    above = early + math.sqrt(late**2 - early**2) * np.resize([1.0, -1.0], half)
    return 1e-10 + np.concatenate([below, above])


def table_text(name, values, sigma_type=None, slews=SLEWS_NS, loads=LOADS_PF):
    index_1 = ", ".join(f"{value:.10f}" for value in slews)
    index_2 = ", ".join(f"{value:.10f}" for value in loads)
    rows = ", ".join('"' + ", ".join(f"{value:.10f}" for value in row) + '"' for row in values)
    kind = f'sigma_type : "{sigma_type}"; ' if sigma_type else ""
    return f'{name} ("igrav_delay") {{ {kind}index_1 ("{index_1}"); index_2 ("{index_2}"); values ({rows}); }}\n'


def cell_text(drop=None, scale=1.0, scaled=None):
    groups = []
    for table in lvf.NOMINAL:
        groups.append(table_text(table, [[0.1 for _ in LOADS_PF] for _ in SLEWS_NS]))
        for sigma_type in lvf.SIGMA_TYPES:
            if (table, sigma_type) == drop:
                continue
            factor = scale * (scaled or {}).get((table, sigma_type), 1.0)
            values = [[factor * sigma_ps(table, sigma_type, x, y) / 1000 for y in LOADS_PF] for x in SLEWS_NS]
            groups.append(table_text(f"ocv_sigma_{table}", values, sigma_type))
    return (
        f'cell ("{CELL}") {{ pin ("X") {{ direction : "output"; timing () {{ related_pin : "A"; '
        f'timing_sense : "positive_unate"; timing_type : "combinational";\n{"".join(groups)}}} }} }}\n'
    )


HEADER = (
    'library ("igrav_lpflow_tt") { time_unit : "1ns"; capacitive_load_unit (1.0000000000, "pf");\n'
    'lu_table_template ("igrav_delay") { variable_1 : input_net_transition; variable_2 : total_output_net_capacitance; }\n'
)


def write_rows(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(reference_points.REFERENCE_COLUMNS)
        writer.writerows(rows)


def figures():
    for table, (quantity, edge) in lvf.TABLE_QUANTITY.items():
        yield table, quantity, edge


def names(values):
    return ", ".join(f'"{value}"' for value in values)


def configure(paths, cells=(CELL,), fresh=(CELL,), corners=("tt",)):
    """Writes the case's configuration: its cells, the fresh cells of tt and the library corners."""
    paths.config.write_text(
        f"[cells]\nnames = [{names(cells)}]\n[sigma_check]\nsamples = {COUNT}\nfirst_seed = {FIRST_SEED}\n"
        f"[library]\ncorners = [{names(corners)}]\n"
        f"fresh_cells = {{ tt = [{names(fresh)}] }}\nfresh_references = {{ tt = [{names([CELL])}] }}\n"
    )


@pytest.fixture
def case(tmp_path, monkeypatch):
    """Paths of a one-cell case in which every sigma agrees with the reference."""
    monkeypatch.setenv("IGRAV_SCOPE", "fresh")
    build = tmp_path / "build"
    paths = sigma_check.Paths("tt", build=build, config=tmp_path / "igrav.toml", pending=tmp_path / "pending", committed=tmp_path / "references")
    configure(paths)
    paths.pending.write_text("# IGRAV open items\nproject:other  not about sigma\n")
    paths.header().parent.mkdir(parents=True)
    paths.cell_library(CELL).parent.mkdir(parents=True)
    paths.header().write_text(HEADER)
    paths.cell_library(CELL).write_text(cell_text())
    paths.merged().write_text(HEADER + cell_text() + "}\n")

    # reference with early and late apart
    rows = []
    for table, quantity, edge in figures():
        for x, y in sigma_check.unseen_points(SLEWS_NS, LOADS_PF):
            values = reference_values(sigma_ps(table, "early", x, y) * 1e-12, sigma_ps(table, "late", x, y) * 1e-12)
            for sample in range(1, COUNT + 1):
                rows.append([sample, FIRST_SEED + sample - 1, quantity, "X", "A", edge, edge, "", x * 1e-9, y * 1e-12, values[sample - 1]])
    paths.reference(CELL).parent.mkdir(parents=True)
    write_rows(paths.reference(CELL), rows)
    summary = {"cell": CELL, "corner": "tt", "inputs_sha256": DIGEST, "samples": COUNT, "first_seed": FIRST_SEED}
    paths.reference_summary(CELL).write_text(json.dumps(summary) + "\n")
    paths.committed_points(CELL).parent.mkdir(parents=True)
    summarise(paths)

    # bench samples: 25 on each side at every grid point
    rows = []
    for _, quantity, edge in figures():
        for x in SLEWS_NS:
            for y in LOADS_PF:
                rows.append([0, "", quantity, "X", "A", edge, edge, "", x * 1e-9, y * 1e-12, 1e-10])
                for sample, value in enumerate(spread(BENCH_SAMPLES, 1e-12), start=1):
                    rows.append([sample, sample, quantity, "X", "A", edge, edge, "", x * 1e-9, y * 1e-12, 1e-10 + value])
    paths.samples(CELL).parent.mkdir(parents=True)
    write_rows(paths.samples(CELL), rows)
    return paths


def summarise(paths):
    """Writes the figures per point of the case's reference as the committed ones."""
    return reference_points.write_points(paths.reference(CELL), paths.reference_summary(CELL), paths.committed_points(CELL), COUNT, FIRST_SEED)


def run(paths):
    result = sigma_check.check(paths)
    for line in result.lines + result.problems:
        log.info("%s", line)
    return result


def test_agreeing_case_passes(case):
    result = run(case)
    assert result.problems == []
    assert len(result.comparisons) == 8 * 4
    assert all(c.m == 4 for c in result.comparisons)
    assert max(abs(c.ratio - 1) for c in result.comparisons) < 1e-6
    report = sigma_check.report_text(result, case)
    assert report.startswith("<!-- Written by tests/python/sigma_check.py")
    assert "| ocv_sigma_cell_rise late | 4 |" in report
    assert "never added to the F interval" in report
    assert f"sigma scaled by a factor above {result.scale.above:.3f} makes a point miss" in report
    assert " in a run on commit " in report or " in a run on a tree outside git" in report
    assert f"The run checks the cells of `IGRAV_SCOPE=fresh` at tt: {CELL}." in report
    assert "The other cells" not in report


# Source tree of a run


def git(root, *arguments):
    subprocess.run(["git", "-c", "user.name=igrav", "-c", "user.email=igrav@localhost", *arguments], cwd=root, check=True, capture_output=True)


def test_tree_state_names_the_commit_and_its_changes(tmp_path):
    assert sigma_check.tree_state(tmp_path) == (None, [])
    assert "outside git" in sigma_check.run_name(tmp_path)
    with pytest.raises(CheckError, match="not a git tree"):
        sigma_check.require_committed(tmp_path)

    # a clean commit
    git(tmp_path, "init", "--quiet")
    (tmp_path / "bench.txt").write_text("one\n")
    git(tmp_path, "add", "bench.txt")
    git(tmp_path, "commit", "--quiet", "-m", "First")
    commit, changed = sigma_check.tree_state(tmp_path)
    log.info("clean tree: %s, %s", commit, sigma_check.run_name(tmp_path))
    assert changed == []
    assert sigma_check.require_committed(tmp_path) == commit
    assert sigma_check.run_name(tmp_path) == f"commit {commit}, with no uncommitted changes"

    # a tracked change
    (tmp_path / "bench.txt").write_text("two\n")
    log.info("changed tree: %s", sigma_check.run_name(tmp_path))
    assert sigma_check.tree_state(tmp_path) == (commit, ["bench.txt"])
    assert "with uncommitted changes to `bench.txt`" in sigma_check.run_name(tmp_path)
    with pytest.raises(CheckError, match="uncommitted changes to bench.txt"):
        sigma_check.require_committed(tmp_path)


def test_committed_run_refuses_a_changed_tree(monkeypatch, capsys):
    def changed_tree():
        raise CheckError("the tree has uncommitted changes")

    monkeypatch.setattr(sigma_check, "require_committed", changed_tree)
    monkeypatch.setattr(sigma_check, "check", lambda paths: pytest.fail("the check ran on a changed tree"))
    assert sigma_check.main(["--corner", "tt", "--committed"]) == 1
    printed = capsys.readouterr().out
    log.info("%s", printed.strip())
    assert "cannot run: the tree has uncommitted changes" in printed


@pytest.mark.parametrize("side", ["above", "below"])
def test_caught_scale_of_the_case(case, side):
    # a late cell_rise scale a millionth inside the figure passes, and a millionth past it misses
    scale = run(case).scale
    factor = scale.above if side == "above" else scale.below
    log.info("late cell_rise caught %s %.6f", side, factor)
    for step, missed in ((1e-6, False), (-1e-6, True)):
        nudged = factor * (1.0 - step if side == "above" else 1.0 + step)
        case.cell_library(CELL).write_text(cell_text(scaled={("cell_rise", "late"): nudged}))
        result = run(case)
        misses = result.misses()
        log.info("scaled by %.6f: %d misses", nudged, len(misses))
        assert bool(misses) == missed
        assert all((c.table, c.sigma_type) == ("cell_rise", "late") for c in misses)


def test_spoiled_tables_cannot_hide(case):
    # every sigma doubled: all points miss, and the cell is not listed
    case.cell_library(CELL).write_text(cell_text(scale=2.0))
    result = run(case)
    assert len(result.misses()) == len(result.comparisons)
    assert any(f"fresh sigma miss of {CELL} is not listed" in problem for problem in result.problems)

    assert f"    {sigma_check.ROW_PREFIX}tt/{CELL}  32 sigma misses at tt" in "\n".join(result.lines)
    assert f"    igrav:liberty:{CELL}/tt/present  left out of the tt library" in "\n".join(result.lines)

    # listing the cell without leaving it out of the merged library still fails
    case.pending.write_text(f"{sigma_check.ROW_PREFIX}tt/{CELL}  every sigma doubled\n")
    result = run(case)
    assert any("where the cells without a listed miss at tt are []" in problem for problem in result.problems)

    # listed and left out: the misses are the listed ones
    case.merged().write_text(HEADER + "}\n")
    assert run(case).problems == []


def test_listed_cell_without_a_miss_fails(case):
    case.pending.write_text(f"{sigma_check.ROW_PREFIX}tt/{CELL}  listed earlier\n{sigma_check.ROW_PREFIX}tt/left_out  an old row\n")
    case.merged().write_text(HEADER + "}\n")
    problems = run(case).problems
    assert any(f"tt/{CELL} has no fresh miss, so the row must be removed" in problem for problem in problems)
    assert any("tt/left_out names no cell of the configuration" in problem for problem in problems)


def test_rows_of_another_corner_are_ignored(case):
    # a doubled table at tt is not excused by a row of ss, and a row of ss does not leave the cell out at tt
    configure(case, corners=("tt", "ss"))
    case.pending.write_text(f"{sigma_check.ROW_PREFIX}ss/{CELL}  a miss at ss\n{lvf.GRID_ROWS}ss/{CELL}  a grid miss at ss\n")
    result = run(case)
    assert result.listed == {} and result.problems == []
    case.cell_library(CELL).write_text(cell_text(scale=2.0))
    problems = run(case).problems
    assert any(f"is not listed in {case.pending} as {sigma_check.ROW_PREFIX}tt/{CELL}" in problem for problem in problems)

    # a row of a corner that no library has fails
    case.pending.write_text(f"{sigma_check.ROW_PREFIX}ff/{CELL}  a miss at ff\n")
    with pytest.raises(CheckError, match="line 1: project:sigma_check:ff/nokit_buf names corner ff"):
        run(case)


def test_row_of_an_unchecked_cell_is_kept_and_its_cell_left_out(case):
    configure(case, cells=(CELL, "nokit_inv"))
    case.pending.write_text(f"{sigma_check.ROW_PREFIX}tt/nokit_inv  a miss that make all found\n")
    result = run(case)
    assert result.problems == [] and (result.checked, result.unchecked) == ([CELL], ["nokit_inv"])
    printed = "\n".join(result.lines)
    assert f"sigma check tt: IGRAV_SCOPE fresh, checking {CELL}" in printed
    assert "sigma check tt: nokit_inv come from their committed files under liberty/tt/ and were checked by make all, not in this run" in printed
    assert f"{sigma_check.ROW_PREFIX}tt/nokit_inv is kept, because nokit_inv is not checked in this run" in printed
    report = sigma_check.report_text(result, case)
    assert "The other cells of tt (nokit_inv) come from their committed files under `liberty/tt/` and were checked by `make all`, not in this run." in report
    assert "The rows of nokit_inv are kept" in report

    # the kept row's cell must stay out of the merged library
    case.merged().write_text(HEADER + cell_text() + cell_text().replace(CELL, "nokit_inv") + "}\n")
    problems = run(case).problems
    assert problems == [f"{case.merged()} holds ['{CELL}', 'nokit_inv'], where the cells without a listed miss at tt are ['{CELL}']"]

    # and without the row the unchecked cell must be in it
    case.pending.write_text("# IGRAV open items\n")
    case.merged().write_text(HEADER + cell_text() + "}\n")
    problems = run(case).problems
    assert problems == [f"{case.merged()} holds ['{CELL}'], where the cells without a listed miss at tt are ['{CELL}', 'nokit_inv']"]


def test_all_scope_reads_every_configured_cell(case, monkeypatch):
    # the second cell has no written file, so the check cannot run
    configure(case, cells=(CELL, "nokit_inv"))
    monkeypatch.setenv("IGRAV_SCOPE", "all")
    with pytest.raises(CheckError, match="nokit_inv.lib: no such file"):
        run(case)
    monkeypatch.setenv("IGRAV_SCOPE", "fresh")
    case.merged().write_text(HEADER + cell_text() + cell_text().replace(CELL, "nokit_inv") + "}\n")
    assert run(case).problems == []


@pytest.mark.parametrize("scope", ["nokit", ""])
def test_garbled_scope_stops_the_check(case, monkeypatch, scope):
    monkeypatch.setenv("IGRAV_SCOPE", scope)
    with pytest.raises(CheckError, match=f"IGRAV_SCOPE is {scope!r}, where fresh or all is needed, so the cells of tt in .*igrav.toml cannot be chosen"):
        run(case)


def test_empty_scope_stops_the_check(case):
    configure(case, fresh=())
    with pytest.raises(CheckError, match="no cell of tt is in the fresh scope, so the sigma check has nothing to check"):
        run(case)


def test_zero_sigma_is_a_miss(case):
    case.cell_library(CELL).write_text(cell_text(scale=0.0))
    result = run(case)
    assert len(result.misses()) == len(result.comparisons)
    assert all(c.ratio == 0.0 for c in result.comparisons)


def test_missing_sigma_table_is_named(case):
    case.cell_library(CELL).write_text(cell_text(drop=("fall_transition", "late")))
    with pytest.raises(CheckError, match="0 groups of ocv_sigma_fall_transition late"):
        run(case)


def test_missing_reference_is_named(case):
    case.reference(CELL).unlink()
    with pytest.raises(CheckError, match="sigma_reference.csv: no such file"):
        summarise(case)
    case.committed_points(CELL).unlink()
    with pytest.raises(CheckError, match=f"{CELL}.csv: no such file"):
        run(case)


def test_empty_reference_is_named(case):
    case.reference(CELL).write_text("")
    with pytest.raises(CheckError, match="sigma_reference.csv is empty"):
        summarise(case)
    case.reference(CELL).write_text(",".join(reference_points.REFERENCE_COLUMNS) + "\n")
    with pytest.raises(CheckError, match="holds no rows"):
        summarise(case)


def test_truncated_reference_is_named(case):
    text = case.reference(CELL).read_text()
    cut = text[: len(text) // 2]
    cut = cut[: cut.rindex(",") + 3] + "\n"
    case.reference(CELL).write_text(cut)
    with pytest.raises(CheckError) as error:
        summarise(case)
    log.info("truncated: %s", error.value)
    assert "sigma_reference.csv" in str(error.value)


def test_truncated_within_a_number_is_named(case):
    text = case.reference(CELL).read_text().rstrip("\n")
    case.reference(CELL).write_text(text[: text.rindex("e-")] + "e-\n")
    with pytest.raises(CheckError, match="cannot be read"):
        summarise(case)


@pytest.mark.parametrize("which", ["reference", "points"])
def test_file_cut_inside_its_last_number_is_refused(case, which):
    path = case.reference(CELL) if which == "reference" else case.committed_points(CELL)
    text = path.read_text()
    last = text.rstrip("\n").rsplit("\n", 1)[1]
    path.write_text(text.rstrip("\n")[: -(len(last) // 3)])
    with pytest.raises(CheckError, match="has no newline at its end, so the file was cut") as error:
        summarise(case) if which == "reference" else run(case)
    log.info("cut %s: %s", which, error.value)


def test_points_of_another_count_or_with_a_garbled_digest_are_refused(case):
    text = case.committed_points(CELL).read_text()
    case.committed_points(CELL).write_text(text.replace(DIGEST, DIGEST[:-1]))
    with pytest.raises(CheckError, match="where one SHA-256 is needed"):
        run(case)
    lines = text.splitlines()
    fields = lines[3].split(",")
    fields[7] = str(COUNT + 1)
    case.committed_points(CELL).write_text("\n".join(lines[:3] + [",".join(fields)] + lines[4:]) + "\n")
    with pytest.raises(CheckError, match=f"line 4 has {COUNT + 1} samples"):
        run(case)
    fields[7], fields[9] = str(COUNT), "-1e-12"
    case.committed_points(CELL).write_text("\n".join(lines[:3] + [",".join(fields)] + lines[4:]) + "\n")
    with pytest.raises(CheckError, match="negative spread"):
        run(case)


def test_points_give_the_reference_semi_deviations_by_hand(case):
    figures, digest = reference_points.read_points(case.committed_points(CELL), COUNT)
    assert digest == DIGEST
    key = next(key for key in figures if key[4] == "delay" and key[2] == "rise")
    x, y = key[5] / 1e-9, key[6] / 1e-12
    early, late = sigma_ps("cell_rise", "early", x, y) * 1e-12, sigma_ps("cell_rise", "late", x, y) * 1e-12
    point = figures[key]
    log.info("cell_rise at %s: early %.6g against %.6g, late %.6g against %.6g", key[5:], point.early, early, point.late, late)
    assert point.early == pytest.approx(early, rel=1e-9) and point.late == pytest.approx(late, rel=1e-9)
    assert (point.early_count, point.late_count) == (COUNT // 2, COUNT // 2)


def test_reference_cut_inside_its_last_number_is_refused(tmp_path):
    cut = lvf.ROOT / "tests/cases/cut/sigma_reference.csv"
    with pytest.raises(CheckError) as error:
        reference_points.read_reference(cut, 2, 5001)
    log.info("cut: %s", error.value)
    assert str(error.value) == f"{cut}: line 3 has no newline at its end, so the file was cut short"

    # with its newline put back the cut number passes, so the newline is the only sign of the damage
    mended = tmp_path / "sigma_reference.csv"
    mended.write_text(cut.read_text() + "\n")
    (values,) = reference_points.read_reference(mended, 2, 5001).values()
    assert list(values) == [5.1234e-11, 5.2]


def test_reference_with_the_written_header_reads_alike(tmp_path):
    mended = lvf.ROOT / "tests/cases/cut/sigma_reference.csv"
    lines = (mended.read_text() + "\n").splitlines()
    written = tmp_path / "sigma_reference.csv"
    written.write_text("\n".join([lines[0] + ",constrained_slew"] + [line + "," for line in lines[1:]]) + "\n")
    (values,) = reference_points.read_reference(written, 2, 5001).values()
    log.info("with constrained_slew: %s", list(values))
    assert list(values) == [5.1234e-11, 5.2]

    # a constrained transition on a reference row, and a row without the column
    written.write_text("\n".join([lines[0] + ",constrained_slew", lines[1] + ",1e-11", lines[2] + ","]) + "\n")
    with pytest.raises(CheckError, match="row 2 has a constrained_slew"):
        reference_points.read_reference(written, 2, 5001)
    written.write_text("\n".join([lines[0] + ",constrained_slew", lines[1], lines[2] + ","]) + "\n")
    with pytest.raises(CheckError, match="row 2 has 11 fields, not 12"):
        reference_points.read_reference(written, 2, 5001)
    written.write_text("\n".join([lines[0] + ",constrained", lines[1] + ",", lines[2] + ","]) + "\n")
    with pytest.raises(CheckError, match="nor the earlier"):
        reference_points.read_reference(written, 2, 5001)


def test_reference_without_one_unseen_point_is_named(case):
    lines = case.reference(CELL).read_text().splitlines()
    last_slew = f"{math.sqrt(0.1) * 1e-9!r}"
    kept = [line for line in lines if not (",delay,X,A,fall," in line and last_slew in line)]
    assert len(kept) == len(lines) - 2 * COUNT
    case.reference(CELL).write_text("\n".join(kept) + "\n")
    summarise(case)
    with pytest.raises(CheckError, match="0 entries for delay of X fall from A at the unseen point slew 3.162278e-10 s"):
        run(case)


def test_reference_of_another_grid_is_named(case):
    # a reference left from a grid whose first load was other: its points match no unseen point
    text = case.reference(CELL).read_text()
    first_load = f"{math.sqrt(0.001 * 0.01) * 1e-12!r}"
    case.reference(CELL).write_text(text.replace(first_load, f"{math.sqrt(0.002 * 0.01) * 1e-12!r}"))
    summarise(case)
    with pytest.raises(CheckError, match=f"{CELL} A to X has no figures at point 0, its midpoint"):
        run(case)


def test_reference_with_a_wrong_seed_is_named(case):
    text = case.reference(CELL).read_text()
    case.reference(CELL).write_text(text.replace(f"\n1,{FIRST_SEED},", "\n1,1,", 1))
    with pytest.raises(CheckError, match="has sample 1 and seed 1"):
        summarise(case)


def test_garbled_pending_list_fails(case):
    case.pending.write_text(f"{sigma_check.ROW_PREFIX}tt/{CELL}  one\n{sigma_check.ROW_PREFIX}tt/{CELL}  two\n")
    with pytest.raises(CheckError, match="twice"):
        run(case)
    case.pending.write_text(f"{sigma_check.ROW_PREFIX}{CELL}  a row of the old form\n")
    with pytest.raises(CheckError, match="is not project:sigma_check:<corner>/<cell>"):
        run(case)


# A case on 5 x 5 points, where the rise tables turn at grid point (1, 1) and the fall tables at (3, 3)

TURN_SLEWS_NS = [0.01, 0.03, 0.1, 0.3, 1.0]
TURN_LOADS_PF = [0.001, 0.003, 0.01, 0.03, 0.1]
BUMPS = {"rise": (1, 1), "fall": (3, 3)}


def turn_sigma_ps(table, sigma_type, a, b, bumps):
    _, edge = lvf.TABLE_QUANTITY[table]
    factor = 2.0 if bumps[edge] == (a, b) else 1.0
    return factor * sigma_ps(table, sigma_type, TURN_SLEWS_NS[a], TURN_LOADS_PF[b])


def turn_tables(bumps):
    """Sigma tables of the turn case in ns, keyed (name, sigma_type)."""
    return {
        (table, sigma_type): [[turn_sigma_ps(table, sigma_type, a, b, bumps) / 1000 for b in range(5)] for a in range(5)]
        for table, sigma_type in sigma_check.classes()
    }


def turn_cell_text(bumps):
    return cell_text_of(turn_tables(bumps))


def cell_text_of(tables):
    """The case cell on the turn axes with the given sigma tables in ns, keyed (name, sigma_type)."""
    groups = []
    for table in lvf.NOMINAL:
        groups.append(table_text(table, [[0.1] * 5] * 5, slews=TURN_SLEWS_NS, loads=TURN_LOADS_PF))
        for sigma_type in lvf.SIGMA_TYPES:
            groups.append(table_text(f"ocv_sigma_{table}", tables[(table, sigma_type)], sigma_type, TURN_SLEWS_NS, TURN_LOADS_PF))
    return (
        f'cell ("{CELL}") {{ pin ("X") {{ direction : "output"; timing () {{ related_pin : "A"; '
        f'timing_sense : "positive_unate"; timing_type : "combinational";\n{"".join(groups)}}} }} }}\n'
    )


def turn_reference_rows(bumps, points):
    """Reference rows at the given points (ns, pF) whose sigma is the bilinear interpolation of the written tables."""
    tables = turn_tables(bumps)
    rows = []
    for table, quantity, edge in figures():
        for x, y in points:
            early, late = (sigma_check.bilinear(TURN_SLEWS_NS, TURN_LOADS_PF, tables[(table, kind)], x, y) * 1e-9 for kind in lvf.SIGMA_TYPES)
            values = reference_values(early, late)
            for sample in range(1, COUNT + 1):
                rows.append([sample, FIRST_SEED + sample - 1, quantity, "X", "A", edge, edge, "", x * 1e-9, y * 1e-12, values[sample - 1]])
    return rows


def centre(i, j):
    return math.sqrt(TURN_SLEWS_NS[i] * TURN_SLEWS_NS[i + 1]), math.sqrt(TURN_LOADS_PF[j] * TURN_LOADS_PF[j + 1])


def write_turn_case(paths, bumps, points):
    paths.cell_library(CELL).write_text(turn_cell_text(bumps))
    paths.merged().write_text(HEADER + turn_cell_text(bumps) + "}\n")
    write_rows(paths.reference(CELL), turn_reference_rows(bumps, points))
    summarise(paths)
    rows = []
    for _, quantity, edge in figures():
        for x in TURN_SLEWS_NS:
            for y in TURN_LOADS_PF:
                rows.append([0, "", quantity, "X", "A", edge, edge, "", x * 1e-9, y * 1e-12, 1e-10])
                for sample, value in enumerate(spread(BENCH_SAMPLES, 1e-12), start=1):
                    rows.append([sample, sample, quantity, "X", "A", edge, edge, "", x * 1e-9, y * 1e-12, 1e-10 + value])
    write_rows(paths.samples(CELL), rows)


# the rise bump lies only in the cell (1, 1), and the fall bump only in the inner cell (2, 2)
TURN_POINTS = sigma_check.unseen_points(TURN_SLEWS_NS, TURN_LOADS_PF) + [centre(1, 1), centre(2, 2)]


def test_turn_case_passes_with_both_turn_points(case):
    write_turn_case(case, BUMPS, TURN_POINTS)
    result = run(case)
    assert result.problems == []
    assert len(result.comparisons) == 8 * 6
    assert max(abs(c.ratio - 1) for c in result.comparisons) < 1e-6
    for number in (4, 5):
        place = next(c for c in result.comparisons if c.point == number).place()
        log.info("turn point %d: %s", number, place)
    assert {(c.slew, c.load) for c in result.comparisons if c.point == 5} == {(centre(2, 2)[0] * 1e-9, centre(2, 2)[1] * 1e-12)}


def test_one_cell_of_both_edges_gives_one_turn_point(case):
    bumps = {"rise": (3, 3), "fall": (3, 3)}
    write_turn_case(case, bumps, TURN_POINTS[:4] + [centre(2, 2)])
    result = run(case)
    assert result.problems == []
    assert len(result.comparisons) == 8 * 5


@pytest.mark.parametrize(
    "kept, message",
    [
        (TURN_POINTS[1:], f"{CELL} A to X has no figures at point 0, its midpoint \\(slew 0.01732 ns, load 1.7321 fF\\)"),
        (TURN_POINTS + [centre(2, 1)], f"{CELL} A to X has 3 turn points"),
    ],
    ids=["without a midpoint", "with a third turn point"],
)
def test_reference_points_must_be_midpoints_and_cell_centres(case, kept, message):
    write_turn_case(case, BUMPS, kept)
    with pytest.raises(CheckError, match=message) as error:
        run(case)
    log.info("%s", error.value)


def test_turn_point_off_the_cell_centres_fails_and_is_still_compared(case):
    # one turn point 1% off its cell centre: the run fails on it, and its figures are still compared
    moved = (centre(2, 2)[0] * 1.01, centre(2, 2)[1])
    write_turn_case(case, BUMPS, TURN_POINTS[:5] + [moved])
    result = run(case)
    assert [problem for problem in result.problems if "which is no midpoint and no cell centre of the written tables" in problem]
    assert len(result.problems) == 1
    assert {(c.slew, c.load) for c in result.comparisons if c.point == 5} == {(moved[0] * 1e-9, moved[1] * 1e-12)}


def test_spoiled_tables_on_another_grid_still_show_their_misses(case):
    # zero tables whose reference turn point is no centre of theirs: both the misses and the point fail the run
    moved = (centre(2, 2)[0] * 1.01, centre(2, 2)[1])
    write_turn_case(case, BUMPS, TURN_POINTS[:5] + [moved])
    spoiled = cell_text_of({key: [[0.0] * 5] * 5 for key in sigma_check.classes()})
    case.cell_library(CELL).write_text(spoiled)
    case.merged().write_text(HEADER + spoiled + "}\n")
    result = run(case)
    assert any(f"{CELL} is not listed in" in problem for problem in result.problems)
    assert any("no cell centre of the written tables" in problem for problem in result.problems)


def test_spoiled_tables_are_compared_at_the_reference_points(case):
    # Sigma tables of zero turn nowhere, and are still held at the turn points that the reference gives
    write_turn_case(case, BUMPS, TURN_POINTS)
    spoiled = cell_text_of({key: [[0.0] * 5] * 5 for key in sigma_check.classes()})
    case.cell_library(CELL).write_text(spoiled)
    case.merged().write_text(HEADER + spoiled + "}\n")
    result = run(case)
    assert len(result.comparisons) == 8 * 6
    assert any(f"{CELL} is not listed in" in problem for problem in result.problems)


# A latch case: the data arc D to Q, and the enable arc SLEEP_B to Q whose two output edges both follow a rising SLEEP_B

LATCH = "nokit_latch"

# timing_type, timing_sense and the related edge of each output edge, by related pin
LATCH_ARCS = {
    "D": ("combinational", "positive_unate", {"rise": "rise", "fall": "fall"}),
    "SLEEP_B": ("rising_edge", "non_unate", {"rise": "rise", "fall": "rise"}),
}

# The enable's fall sigma is 2.5 times its rise sigma, so that one edge's figures cannot pass for the other's
LATCH_FACTOR = {("D", "rise"): 1.0, ("D", "fall"): 1.3, ("SLEEP_B", "rise"): 1.1, ("SLEEP_B", "fall"): 2.75}

CONSTRAINT_AXIS = "0.0100000000, 0.5000000000, 1.5000000000"

LATCH_HEADER = HEADER + (
    'lu_table_template ("igrav_constraint") { variable_1 : related_pin_transition; variable_2 : constrained_pin_transition; }\n'
    'lu_table_template ("igrav_pulse") { variable_1 : related_pin_transition; }\n'
)


def latch_sigma_ps(related_pin, table, sigma_type, slew_ns, load_pf):
    _, edge = lvf.TABLE_QUANTITY[table]
    return LATCH_FACTOR[(related_pin, edge)] * sigma_ps(table, sigma_type, slew_ns, load_pf)


def constraint_text(timing_type):
    values = ", ".join(['"0.1000000000, 0.2000000000, 0.3000000000"'] * 3)
    tables = "".join(
        f'{name} ("igrav_constraint") {{ index_1 ("{CONSTRAINT_AXIS}"); index_2 ("{CONSTRAINT_AXIS}"); values ({values}); }}\n'
        for name in ("rise_constraint", "fall_constraint")
    )
    return f'timing () {{ related_pin : "SLEEP_B"; timing_type : "{timing_type}";\n{tables}}}\n'


def latch_cell_text(exchanged=False):
    """The latch with its constraint groups; `exchanged` swaps the enable's rise and fall sigma tables."""
    swap = {"cell_rise": "cell_fall", "cell_fall": "cell_rise", "rise_transition": "fall_transition", "fall_transition": "rise_transition"}
    timings = []
    for related_pin, (timing_type, sense, _) in LATCH_ARCS.items():
        groups = []
        for table in lvf.NOMINAL:
            groups.append(table_text(table, [[0.1 for _ in LOADS_PF] for _ in SLEWS_NS]))
            source = swap[table] if exchanged and related_pin == "SLEEP_B" else table
            for sigma_type in lvf.SIGMA_TYPES:
                values = [[latch_sigma_ps(related_pin, source, sigma_type, x, y) / 1000 for y in LOADS_PF] for x in SLEWS_NS]
                groups.append(table_text(f"ocv_sigma_{table}", values, sigma_type))
        timings.append(
            f'timing () {{ related_pin : "{related_pin}"; timing_sense : "{sense}"; timing_type : "{timing_type}";\n{"".join(groups)}}}\n'
        )
    pulse = (
        'timing () { related_pin : "SLEEP_B"; related_output_pin : "Q"; timing_type : "min_pulse_width";\n'
        f'rise_constraint ("igrav_pulse") {{ index_1 ("{CONSTRAINT_AXIS}"); values ("0.3000000000, 0.8000000000, 2.5000000000"); }}\n}}\n'
    )
    return (
        f'cell ("{LATCH}") {{\n'
        f'pin ("D") {{ direction : "input";\n{constraint_text("setup_falling")}{constraint_text("hold_falling")}}}\n'
        f'pin ("SLEEP_B") {{ direction : "input"; clock : "true";\n{pulse}}}\n'
        f'pin ("Q") {{ direction : "output";\n{"".join(timings)}}} }}\n'
    )


def latch_reference_rows(edges=None):
    """Reference rows of both arcs; edges(related_pin, edge, related) may relabel an output edge and its related edge."""
    edges = edges or (lambda related_pin, edge, related: (edge, related))
    rows = []
    for related_pin, (_, _, related_edges) in LATCH_ARCS.items():
        for table, quantity, edge in figures():
            label, related = edges(related_pin, edge, related_edges[edge])
            for x, y in sigma_check.unseen_points(SLEWS_NS, LOADS_PF):
                early, late = (latch_sigma_ps(related_pin, table, kind, x, y) * 1e-12 for kind in lvf.SIGMA_TYPES)
                values = reference_values(early, late)
                for sample in range(1, COUNT + 1):
                    rows.append([sample, FIRST_SEED + sample - 1, quantity, "Q", related_pin, label, related, "", x * 1e-9, y * 1e-12, values[sample - 1]])
    return rows


def latch_bench_rows(edges=None):
    """Bench samples of both arcs, 25 on each side at every grid point, with a leakage and a setup row that the check passes over."""
    edges = edges or (lambda related_pin, edge, related: (edge, related))
    rows = [
        [0, "", "leakage", "", "", "", "", "D&!SLEEP_B&Q", "", "", 1e-12],
        [0, "", "setup_falling", "D", "SLEEP_B", "rise", "fall", "", 1e-11, "", 1e-10],
    ]
    for related_pin, (_, _, related_edges) in LATCH_ARCS.items():
        for _, quantity, edge in figures():
            label, related = edges(related_pin, edge, related_edges[edge])
            for x in SLEWS_NS:
                for y in LOADS_PF:
                    rows.append([0, "", quantity, "Q", related_pin, label, related, "", x * 1e-9, y * 1e-12, 1e-10])
                    for sample, value in enumerate(spread(BENCH_SAMPLES, 1e-12), start=1):
                        rows.append([sample, sample, quantity, "Q", related_pin, label, related, "", x * 1e-9, y * 1e-12, 1e-10 + value])
    return rows


def summarise_latch(paths):
    return reference_points.write_points(paths.reference(LATCH), paths.reference_summary(LATCH), paths.committed_points(LATCH), COUNT, FIRST_SEED)


@pytest.fixture
def latch_case(tmp_path, monkeypatch):
    """Paths of a one-cell latch case in which every sigma agrees with the reference."""
    monkeypatch.setenv("IGRAV_SCOPE", "fresh")
    paths = sigma_check.Paths("tt", build=tmp_path / "build", config=tmp_path / "igrav.toml", pending=tmp_path / "pending", committed=tmp_path / "references")
    paths.config.write_text(
        f'[cells]\nnames = ["{LATCH}"]\n[sigma_check]\nsamples = {COUNT}\nfirst_seed = {FIRST_SEED}\n'
        f'[library]\ncorners = ["tt"]\nfresh_cells = {{ tt = ["{LATCH}"] }}\nfresh_references = {{ tt = [] }}\n'
    )
    paths.pending.write_text("# IGRAV open items\n")
    paths.cell_library(LATCH).parent.mkdir(parents=True)
    paths.header().write_text(LATCH_HEADER)
    paths.cell_library(LATCH).write_text(latch_cell_text())
    paths.merged().write_text(LATCH_HEADER + latch_cell_text() + "}\n")
    paths.reference(LATCH).parent.mkdir(parents=True)
    write_rows(paths.reference(LATCH), latch_reference_rows())
    summary = {"cell": LATCH, "corner": "tt", "inputs_sha256": DIGEST, "samples": COUNT, "first_seed": FIRST_SEED}
    paths.reference_summary(LATCH).write_text(json.dumps(summary) + "\n")
    paths.committed_points(LATCH).parent.mkdir(parents=True)
    summarise_latch(paths)
    paths.samples(LATCH).parent.mkdir(parents=True)
    write_rows(paths.samples(LATCH), latch_bench_rows())
    return paths


def test_rising_edge_case_passes(latch_case):
    library = lvf.read_library(latch_case.merged())
    timings = [(cell, pin, text(timing.get("related_pin")), text(timing.get("timing_type"))) for cell, pin, timing in lvf.delay_timings(library)]
    log.info("delay timings: %s", timings)
    assert timings == [(LATCH, "Q", "D", "combinational"), (LATCH, "Q", "SLEEP_B", "rising_edge")]
    assert lvf.readback_problems(library) == []

    result = run(latch_case)
    assert result.problems == []
    assert len(result.comparisons) == 2 * 8 * 4
    assert all(c.m == 8 for c in result.comparisons)
    assert max(abs(c.ratio - 1) for c in result.comparisons) < 1e-6
    assert sorted({c.arc for c in result.comparisons}) == ["D to Q", "SLEEP_B to Q"]


@pytest.mark.parametrize("where", ["reference", "liberty"])
def test_exchanged_enable_edges_fail(latch_case, where):
    # the rise and fall figures of SLEEP_B to Q swapped, both still from a rising SLEEP_B
    if where == "reference":
        def exchange(related_pin, edge, related):
            return ("fall" if edge == "rise" else "rise") if related_pin == "SLEEP_B" else edge, related

        write_rows(latch_case.reference(LATCH), latch_reference_rows(exchange))
        summarise_latch(latch_case)
    else:
        latch_case.cell_library(LATCH).write_text(latch_cell_text(exchanged=True))
    result = run(latch_case)
    misses = result.misses()
    log.info("%s exchanged: %d misses of %d comparisons", where, len(misses), len(result.comparisons))
    assert {c.arc for c in misses} == {"SLEEP_B to Q"}
    assert len(misses) == 8 * 4
    assert any(f"fresh sigma miss of {LATCH} is not listed" in problem for problem in result.problems)


@pytest.mark.parametrize("where", ["reference", "bench"])
def test_enable_figures_from_a_falling_enable_are_named(latch_case, where):
    # the fall of Q labelled as following a falling SLEEP_B, which no rising_edge arc is measured from
    def falling(related_pin, edge, related):
        return edge, "fall" if (related_pin, edge) == ("SLEEP_B", "fall") else related

    if where == "reference":
        write_rows(latch_case.reference(LATCH), latch_reference_rows(falling))
        summarise_latch(latch_case)
        expected = "0 entries for delay of Q fall from SLEEP_B at the unseen point .* on the rise edge of SLEEP_B"
    else:
        write_rows(latch_case.samples(LATCH), latch_bench_rows(falling))
        expected = "delay of Q fall from SLEEP_B at slew .* on the rise edge of SLEEP_B is found 0 times"
    with pytest.raises(CheckError, match=expected) as error:
        run(latch_case)
    log.info("%s: %s", where, error.value)


@pytest.mark.parametrize(
    "timing_type, sense, edge, related",
    [
        ("rising_edge", "non_unate", "fall", "rise"),
        ("falling_edge", "non_unate", "rise", "fall"),
        ("combinational", "positive_unate", "fall", "fall"),
        ("combinational", "negative_unate", "fall", "rise"),
        ("combinational", "negative_unate", "rise", "fall"),
    ],
)
def test_related_edge_of_each_timing(timing_type, sense, edge, related):
    library = parse_liberty(f'library (x) {{ timing () {{ timing_type : "{timing_type}"; timing_sense : "{sense}"; }} }}')
    assert sigma_check.related_edge(library.get_groups("timing")[0], edge) == related


def test_combinational_non_unate_gives_no_related_edge():
    library = parse_liberty('library (x) { timing () { timing_type : "combinational"; timing_sense : "non_unate"; } }')
    with pytest.raises(CheckError, match="gives no related edge"):
        sigma_check.related_edge(library.get_groups("timing")[0], "rise")


# The written Liberty against the reference


@pytest.mark.parametrize("corner", lvf.library_corners())
def test_written_sigma_against_reference(corner):
    paths = sigma_check.Paths(corner)
    result = sigma_check.check(paths)
    report = sigma_check.write_report(result, paths)
    for line in result.lines:
        log.info("%s", line)
    log.info("report written to %s", report)
    for problem in result.problems:
        log.error("%s", problem)
    assert not result.problems, f"{len(result.problems)} problems: {result.problems}"
