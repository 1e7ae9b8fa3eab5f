"""Grid misses against the direct-run bound"""

import json
import logging

import pytest

import grid_check
import lvf
from lvf import CheckError

log = logging.getLogger(__name__)

CELL = "sky130_fd_sc_hd__lpflow_clkinvkapwr_1"


def miss(figure, value, estimate, slew=1.097e-9, load=101.6e-15):
    return {"figure": figure, "slew": slew, "load": load, "value": value, "estimate": estimate}


def write_bench(path, misses):
    path.write_text(json.dumps({"summary": {"grid_misses": [["A to Y", entry] for entry in misses]}}))
    return path


def test_bound_is_the_larger_of_five_percent_and_two_ps():
    assert grid_check.bound(100e-12) == pytest.approx(5e-12)
    assert grid_check.bound(-100e-12) == pytest.approx(5e-12)
    assert grid_check.bound(20e-12) == pytest.approx(2e-12)


def test_just_inside_and_just_past_the_percent_bound(tmp_path):
    inside = write_bench(tmp_path / "inside.json", [miss(1, 690.6e-12, 690.6e-12 * 1.0499)])
    past = write_bench(tmp_path / "past.json", [miss(1, 690.6e-12, 690.6e-12 * 1.0501)])
    assert grid_check.beyond_bound(grid_check.read_misses(inside)) == []
    found = grid_check.beyond_bound(grid_check.read_misses(past))
    log.info("past: %s", grid_check.describe(CELL, found[0]))
    assert len(found) == 1 and found[0][1] == "transition after the input rise"


def test_just_inside_and_just_past_the_floor(tmp_path):
    inside = write_bench(tmp_path / "inside.json", [miss(2, 10e-12, 11.99e-12)])
    past = write_bench(tmp_path / "past.json", [miss(2, 10e-12, 7.99e-12)])
    assert grid_check.beyond_bound(grid_check.read_misses(inside)) == []
    assert len(grid_check.beyond_bound(grid_check.read_misses(past))) == 1


def test_worst_miss_comes_first_in_both_orders(tmp_path):
    small, large = miss(0, 100e-12, 106e-12), miss(2, 100e-12, 120e-12)
    for order in ([small, large], [large, small]):
        found = grid_check.beyond_bound(grid_check.read_misses(write_bench(tmp_path / "bench.json", order)))
        assert [entry[4:6] for entry in found] == [(100e-12, 120e-12), (100e-12, 106e-12)]


def test_missing_or_garbled_bench_report_fails(tmp_path):
    with pytest.raises(CheckError, match="no such file"):
        grid_check.read_misses(tmp_path / "none.json")
    garbled = tmp_path / "garbled.json"
    for text in ("{", '{"summary": {}}', '{"summary": {"grid_misses": [["A to Y", {"figure": 1}]]}}'):
        garbled.write_text(text)
        with pytest.raises(CheckError, match="garbled"):
            grid_check.read_misses(garbled)


# A two-cell case at tt: bench reports, configuration, pending list and merged library

OTHER = "nokit_inv"
PASSING = [miss(1, 690.6e-12, 690.6e-12 * 1.0499)]
FAILING = [miss(1, 690.6e-12, 690.6e-12 * 1.0501)]


def merged_text(cells):
    groups = "".join(f'cell ("{cell}") {{ area : 1.0; }}\n' for cell in cells)
    return f'library ("igrav_lpflow_tt") {{\n{groups}}}\n'


def grid_case(tmp_path, fresh, pending, merged, misses=None, corners=("tt", "ss")):
    """Paths of the case after writing its files; misses gives the recorded grid misses of each fresh cell."""
    tmp_path.mkdir(parents=True, exist_ok=True)
    paths = grid_check.Paths("tt", build=tmp_path / "build", config=tmp_path / "igrav.toml", pending=tmp_path / "pending")
    quoted = ", ".join(f'"{cell}"' for cell in fresh)
    paths.config.write_text(
        f'[cells]\nnames = ["{CELL}", "{OTHER}"]\n[sigma_check]\nsamples = 200\nfirst_seed = 5001\n'
        f'[library]\ncorners = [{", ".join(chr(34) + corner + chr(34) for corner in corners)}]\nfresh_cells = {{ tt = [{quoted}] }}\n'
    )
    paths.pending.write_text("# IGRAV open items\n" + "".join(f"{row}\n" for row in pending))
    for cell in fresh:
        folder = paths.build / "cells" / "tt" / cell
        folder.mkdir(parents=True)
        write_bench(folder / "bench.json", (misses or {}).get(cell, PASSING))
    paths.merged().parent.mkdir(parents=True)
    paths.merged().write_text(merged_text(merged))
    return paths


def run(paths):
    lines, problems = grid_check.check(paths)
    for line in lines + problems:
        log.info("%s", line)
    return lines, problems


@pytest.fixture
def fresh_scope(monkeypatch):
    monkeypatch.setenv("IGRAV_SCOPE", "fresh")


@pytest.mark.usefixtures("fresh_scope")
def test_agreeing_case_passes_and_names_its_cells(tmp_path):
    lines, problems = run(grid_case(tmp_path, [CELL], [], [CELL, OTHER]))
    assert problems == []
    assert f"grid check tt: IGRAV_SCOPE fresh, checking {CELL}" in lines
    assert f"grid check tt: {OTHER} come from their committed files under liberty/tt/ and were checked by make all, not in this run" in lines


@pytest.mark.usefixtures("fresh_scope")
def test_fresh_miss_not_listed_fails_and_prints_its_rows(tmp_path):
    lines, problems = run(grid_case(tmp_path, [CELL], [], [CELL, OTHER], {CELL: FAILING}))
    assert problems == [f"fresh grid miss of {CELL} is not listed in {tmp_path / 'pending'} as {grid_check.ROW_PREFIX}tt/{CELL}"]
    assert any(line.startswith(f"  {grid_check.ROW_PREFIX}tt/{CELL}  1 grid misses at tt past 5% or 2 ps") for line in lines)
    assert any(line.startswith(f"  igrav:liberty:{CELL}/tt/present  left out of the tt library") for line in lines)

    # listed and left out, it passes
    _, problems = run(grid_case(tmp_path / "listed", [CELL], [f"{grid_check.ROW_PREFIX}tt/{CELL}  a miss"], [OTHER], {CELL: FAILING}))
    assert problems == []


@pytest.mark.usefixtures("fresh_scope")
def test_listed_checked_cell_without_a_miss_fails(tmp_path):
    _, problems = run(grid_case(tmp_path, [CELL], [f"{grid_check.ROW_PREFIX}tt/{CELL}  an old miss"], [OTHER]))
    assert problems == [f"{tmp_path / 'pending'}: {grid_check.ROW_PREFIX}tt/{CELL} has no fresh grid miss, so the row must be removed"]


@pytest.mark.usefixtures("fresh_scope")
def test_row_of_an_unchecked_cell_is_kept_and_its_cell_left_out(tmp_path):
    row = f"{grid_check.ROW_PREFIX}tt/{OTHER}  a miss that make all found"
    lines, problems = run(grid_case(tmp_path, [CELL], [row], [CELL]))
    assert problems == []
    assert f"grid check tt: {grid_check.ROW_PREFIX}tt/{OTHER} is kept, because {OTHER} is not checked in this run, and {OTHER} stays out of the merged library" in lines

    # the kept row's cell in the merged library fails
    _, problems = run(grid_case(tmp_path / "merged", [CELL], [row], [CELL, OTHER]))
    assert len(problems) == 1 and f"holds ['{CELL}', '{OTHER}'], where the cells without a listed miss at tt are ['{CELL}']" in problems[0]


@pytest.mark.usefixtures("fresh_scope")
def test_rows_of_another_corner_are_ignored(tmp_path):
    rows = [f"{grid_check.ROW_PREFIX}ss/{CELL}  a miss at ss", f"{lvf.SIGMA_ROWS}ss/{OTHER}  a sigma miss at ss"]
    _, problems = run(grid_case(tmp_path, [CELL], rows, [CELL, OTHER]))
    assert problems == []
    _, problems = run(grid_case(tmp_path / "miss", [CELL], rows, [CELL, OTHER], {CELL: FAILING}))
    assert problems == [f"fresh grid miss of {CELL} is not listed in {tmp_path / 'miss' / 'pending'} as {grid_check.ROW_PREFIX}tt/{CELL}"]


@pytest.mark.usefixtures("fresh_scope")
def test_sigma_row_of_the_corner_leaves_the_cell_out_too(tmp_path):
    row = f"{lvf.SIGMA_ROWS}tt/{OTHER}  a sigma miss"
    assert run(grid_case(tmp_path, [CELL], [row], [CELL]))[1] == []
    assert len(run(grid_case(tmp_path / "merged", [CELL], [row], [CELL, OTHER]))[1]) == 1


@pytest.mark.usefixtures("fresh_scope")
def test_all_scope_reads_every_cell(tmp_path, monkeypatch):
    monkeypatch.setenv("IGRAV_SCOPE", "all")
    lines, problems = run(grid_case(tmp_path, [CELL, OTHER], [], [CELL, OTHER], {OTHER: FAILING}))
    assert f"grid check tt: IGRAV_SCOPE all, checking {CELL}, {OTHER}" in lines
    assert problems == [f"fresh grid miss of {OTHER} is not listed in {tmp_path / 'pending'} as {grid_check.ROW_PREFIX}tt/{OTHER}"]

    # a cell of the scope without its bench report cannot be checked
    paths = grid_case(tmp_path / "missing", [CELL], [], [CELL, OTHER])
    with pytest.raises(CheckError, match=f"{OTHER}/bench.json: no such file"):
        run(paths)


@pytest.mark.usefixtures("fresh_scope")
def test_garbled_scope_and_rows_fail(tmp_path, monkeypatch):
    paths = grid_case(tmp_path, [CELL], [f"{grid_check.ROW_PREFIX}{CELL}  a row of the old form"], [CELL, OTHER])
    with pytest.raises(CheckError, match=f"line 2: {grid_check.ROW_PREFIX}{CELL} is not {grid_check.ROW_PREFIX}<corner>/<cell>"):
        run(paths)
    paths.pending.write_text(f"{grid_check.ROW_PREFIX}tt/{CELL}  a miss\n{grid_check.ROW_PREFIX}tt/{CELL}  again\n")
    with pytest.raises(CheckError, match="twice"):
        run(paths)
    paths.pending.unlink()
    with pytest.raises(CheckError, match="pending cannot be read"):
        run(paths)
    monkeypatch.setenv("IGRAV_SCOPE", "nokit")
    with pytest.raises(CheckError, match="IGRAV_SCOPE is 'nokit'"):
        run(paths)


@pytest.mark.parametrize("corner", lvf.library_corners())
def test_written_cells_have_no_unlisted_grid_miss(corner):
    lines, problems = grid_check.check(grid_check.Paths(corner))
    for line in lines:
        log.info("%s", line)
    for problem in problems:
        log.error("%s", problem)
    assert not problems, f"{len(problems)} problems: {problems}"
