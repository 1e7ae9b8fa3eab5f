"""Sigma and constraint tables of the written Liberty, read back with liberty-parser"""

import logging

import pytest

import lvf

log = logging.getLogger(__name__)

# An empty list still yields one case, so that a missing library fails instead of skipping
PATHS = lvf.library_paths() or [None]


@pytest.mark.parametrize("path", PATHS, ids=str)
def test_sigma_tables_read_back(path):
    assert path is not None, "no written Liberty: set IGRAV_LIBS or run make lib"
    library = lvf.read_library(path)
    log.info("%s: library %s", path, lvf.library_name(library))

    timings = lvf.delay_timings(library)
    for cell in sorted({cell for cell, _, _ in timings}):
        arcs = [timing for name, _, timing in timings if name == cell]
        log.info("  cell %s: %d delay arcs, 12 tables each", cell, len(arcs))

    problems = lvf.readback_problems(library)
    for problem in problems:
        log.error("  %s", problem)
    assert not problems, f"{len(problems)} problems in {path}"


@pytest.mark.parametrize("path", PATHS, ids=str)
def test_constraint_tables_read_back(path):
    assert path is not None, "no written Liberty: set IGRAV_LIBS or run make lib"
    library = lvf.read_library(path)
    timings = lvf.constraint_timings(library)
    log.info("%s: %d constraint groups", path, len(timings))
    for cell, pin, timing in timings:
        log.info("  cell %s pin %s: %s from %s", cell, pin, lvf.text(timing.get("timing_type")), lvf.text(timing.get("related_pin")))

    problems = lvf.constraint_problems(library, lvf.constraint_slews)
    for problem in problems:
        log.error("  %s", problem)
    assert not problems, f"{len(problems)} problems in {path}"
