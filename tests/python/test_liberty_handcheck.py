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
    log.info("%s: library %s, time_unit %s", path, lvf.library_name(library), lvf.text(library.get("time_unit")))

    checked, problems = lvf.point_check(library, lvf.build_samples)
    for line in checked:
        log.info("  %s", line)
    for problem in problems:
        log.error("  %s", problem)
    assert not problems, f"{len(problems)} values of {path} differ from samples.csv"
    assert checked, f"nothing was checked in {path}"
