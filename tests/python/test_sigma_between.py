"""Written fall_transition sigma inside an inner grid interval against a Monte Carlo on other seeds"""

import logging
import subprocess

import pytest

import lvf
from reference_points import side_spreads
from sigma_check import allowed, bilinear, ratio_bound, sidak_level

log = logging.getLogger(__name__)

IGRAV = lvf.ROOT / "target/release/igrav"
CASE = lvf.ROOT / "tests/cases/sigma/between"
CORNER = "tt"
CELL = "sky130_fd_sc_hd__lpflow_clkinvkapwr_1"
RELATED, PIN = "A", "Y"
# The geometric midpoint of the interval from 0.2291 to 0.4286 ns and from 10.42 to 22.25 fF of the tt grid of
# commit "Refresh the regression report with the reltol candidate on five cells", where fall_transition sigma
# turns; run.json of the case holds this one point
SLEW, LOAD = 3.134e-10, 1.522e-14
SAMPLES, FIRST_SEED = 200, 7001
TABLES = (("fall_transition", "early"), ("fall_transition", "late"))
FAMILY = 0.99


def cell_library(tmp_path):
    """The written tt cell file under the tt header. The fresh file is read where the run wrote one, and the committed
    one otherwise, because a pending row can leave the cell out of the merged library."""
    header = lvf.ROOT / "build/lib" / CORNER / "header.lib"
    fresh = lvf.ROOT / "build/lib" / CORNER / "cells" / f"{CELL}.lib"
    cell = fresh if fresh.is_file() else lvf.ROOT / "liberty" / CORNER / f"{CELL}.lib"
    for path in (header, cell):
        assert path.is_file(), f"{path} is missing: run make lib"
    log.info("reading %s under %s", cell, header)
    merged = tmp_path / f"{CORNER}.lib"
    merged.write_text(lvf.whole_text(header) + lvf.whole_text(cell) + "}\n")
    return cell, lvf.read_library(merged)


def arc_tables(library):
    found = [
        timing for cell, pin, timing in lvf.delay_timings(library)
        if cell == CELL and pin == PIN and lvf.text(timing.get("related_pin")) == RELATED
    ]
    assert len(found) == 1, f"{CELL}: expected one arc from {RELATED} to {PIN}, found {len(found)}"
    return lvf.timing_tables(found[0])


def reference_run(tmp_path):
    """200 samples of the case's one point on seeds 7001 to 7200, through igrav candidate's sigma reference decks."""
    assert IGRAV.is_file(), f"{IGRAV} is missing: build it with cargo build --release"
    out = tmp_path / "run"
    result = subprocess.run(
        [IGRAV, "--build", tmp_path / "build", "candidate", "--corner", CORNER, "--name", "between", "--baseline", CASE,
         "--first-seed", str(FIRST_SEED), "--samples", str(SAMPLES), "--cells", CELL, "--out", out, "--jobs", "2"],
        cwd=lvf.ROOT, capture_output=True, text=True,
    )
    assert result.returncode == 0, f"igrav candidate failed:\n{result.stdout}\n{result.stderr}"
    rows = [
        row for row in lvf.read_samples(out / f"{CELL}.csv")
        if row["sample"] > 0 and row["quantity"] == "transition" and row["edge"] == "fall"
        and row["related_pin"] == RELATED and row["slew"] == SLEW and row["load"] == LOAD
    ]
    assert len(rows) == SAMPLES, f"the run holds {len(rows)} fall transitions at the point, not {SAMPLES}"
    return [row["value"] for row in rows]


def test_written_fall_transition_sigma_between_points(tmp_path):
    path, library = cell_library(tmp_path)
    tables = arc_tables(library)
    seconds = lvf.library_time_scale(library)
    farads = lvf.capacitance_scale(library)
    (early, early_count), (late, late_count) = side_spreads(reference_run(tmp_path))
    reference = {"early": (early, early_count), "late": (late, late_count)}
    bench_side = lvf.entry(lvf.configuration(), lvf.CONFIG, "monte_carlo", "samples") // 2

    problems = []
    for table, sigma_type in TABLES:
        index_1, index_2, values = tables[(table, sigma_type)]
        written = seconds * bilinear(list(index_1 * seconds), list(index_2 * farads), values, SLEW, LOAD)
        sigma, count = reference[sigma_type]
        # one comparison of its arc class here, so the family level is each comparison's
        low, high = ratio_bound(bench_side, count, sidak_level(1, FAMILY))
        least, most = allowed(sigma, low, high)
        log.info(
            "%s %s to %s ocv_sigma_%s %s at %.4g ns, %.4g fF: written %.3f ps, %d samples %.3f ps (%d a side), allowed %.3f to %.3f ps",
            CELL, RELATED, PIN, table, sigma_type, SLEW * 1e9, LOAD * 1e15, written * 1e12, SAMPLES, sigma * 1e12, count,
            least * 1e12, most * 1e12,
        )
        if not least <= written <= most:
            problems.append(
                f"ocv_sigma_{table} {sigma_type} is written {written * 1e12:.3f} ps against {sigma * 1e12:.3f} ps, "
                f"allowed {least * 1e12:.3f} to {most * 1e12:.3f} ps"
            )
    assert not problems, f"{path} {CELL} at {SLEW * 1e9:g} ns, {LOAD * 1e15:g} fF: " + "; ".join(problems)
