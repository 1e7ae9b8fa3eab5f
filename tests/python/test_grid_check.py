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


def test_listed_rows_are_read_and_a_repeat_fails(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text(f"# Cells\n{grid_check.ROW_PREFIX}{CELL}  a miss\nproject:other  a row\n")
    assert grid_check.read_listed(pending) == [CELL]
    pending.write_text(f"{grid_check.ROW_PREFIX}{CELL}  a miss\n{grid_check.ROW_PREFIX}{CELL}  again\n")
    with pytest.raises(CheckError, match="twice"):
        grid_check.read_listed(pending)
    with pytest.raises(CheckError, match="no such file"):
        grid_check.read_listed(tmp_path / "none")


@pytest.mark.parametrize("corner", ["tt"])
def test_written_cells_have_no_unlisted_grid_miss(corner):
    lines, problems = grid_check.check(grid_check.Paths(corner))
    for line in lines:
        log.info("%s", line)
    for problem in problems:
        log.error("%s", problem)
    assert not problems, f"{len(problems)} problems: {problems}"
