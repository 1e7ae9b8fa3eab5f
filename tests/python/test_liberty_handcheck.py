"""Nominal, early and late at one point of every arc class, against samples.csv"""

import logging

import pytest

import lvf

log = logging.getLogger(__name__)

PATHS = lvf.library_paths() or [None]


@pytest.mark.parametrize("path", PATHS, ids=str)
def test_written_values_equal_samples(path):
    assert path is not None, "no written Liberty: set IGRAV_LIBS or run make lib"
    library = lvf.read_library(path)
    corner = lvf.library_corner(library)
    log.info("%s: library %s, time_unit %s", path, lvf.library_name(library), lvf.text(library.get("time_unit")))

    # Check the cells whose samples this run has
    scope = lvf.scope_cells(corner)
    rest = [cell for cell in lvf.configured_cells() if cell not in scope]
    log.info("  IGRAV_SCOPE %s at %s: checking %s", lvf.scope_name(), corner, ", ".join(scope) or "no cell")
    if rest:
        log.info("  %s come from their committed files under liberty/%s/ and were checked by make all, not in this run", ", ".join(rest), corner)
    checked, problems = lvf.point_check(library, lvf.build_samples, scope)

    # A scope cell may be absent only where a pending row leaves it out
    left_out = [cell for cell in lvf.left_out(corner) if cell in scope]
    if left_out:
        log.info("  %s left out of %s by rows of signoff/pending", ", ".join(left_out), path)
    problems += [
        f"{cell} is checked at {corner} in this run and no row of signoff/pending leaves it out, but {path} does not hold it"
        for cell in lvf.absent_cells(library, scope, left_out)
    ]
    for line in checked:
        log.info("  %s", line)
    for problem in problems:
        log.error("  %s", problem)
    assert not problems, f"{len(problems)} values of {path} differ from samples.csv or are missing"
    assert checked, f"nothing was checked in {path}"
