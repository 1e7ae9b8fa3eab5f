"""igrav liberty on the case samples, against numpy"""

import logging
import subprocess

import numpy as np

import lvf

log = logging.getLogger(__name__)

CASE = lvf.ROOT / "tests/cases/liberty/samples.csv"
CONFIG = lvf.ROOT / "tests/cases/liberty/igrav.toml"
CELL = "sky130_fd_sc_hd__lpflow_inputiso0p_1"
IGRAV = lvf.ROOT / "target/release/igrav"


def run(arguments):
    log.info("running %s", " ".join(str(argument) for argument in arguments))
    result = subprocess.run(arguments, cwd=lvf.ROOT, capture_output=True, text=True)
    assert result.returncode == 0, f"{arguments[1]} failed:\n{result.stdout}\n{result.stderr}"


def test_case_sigma_equals_numpy(tmp_path):
    assert IGRAV.is_file(), f"{IGRAV} is missing: build it with cargo build --release"

    # Write the case cell under the tt header
    header = tmp_path / "header.lib"
    cell = tmp_path / "cell.lib"
    run([IGRAV, "header", "--config", CONFIG, "--corner", "tt", "--out", header])
    run([IGRAV, "liberty", "--config", CONFIG, "--samples", CASE, "--corner", "tt", "--cell", CELL, "--out", cell])
    merged = tmp_path / "igrav_lpflow_tt.lib"
    merged.write_text(header.read_text() + cell.read_text() + "}\n")
    library = lvf.read_library(merged)
    seconds = lvf.library_time_scale(library)

    # A to X rise at the first slew and load, four samples
    rows = [
        row for row in lvf.read_samples(CASE)
        if row["quantity"] == "delay" and row["related_pin"] == "A" and row["edge"] == "rise"
        and row["slew"] == 1e-11 and row["load"] == 5e-16
    ]
    spread = np.array([row["value"] for row in rows if row["sample"] > 0])
    assert len(spread) == 4
    mean = spread.mean()
    early = np.sqrt(np.mean((spread[spread < mean] - mean) ** 2))
    late = np.sqrt(np.mean((spread[spread > mean] - mean) ** 2))
    log.info("numpy: samples %s s, early %.6e s, late %.6e s", spread, early, late)
    assert early != late

    timing = next(timing for _, pin, timing in lvf.delay_timings(library) if lvf.text(timing.get("related_pin")) == "A")
    tables = lvf.timing_tables(timing)
    for kind, value in (("early", early), ("late", late)):
        written = tables[("cell_rise", kind)][2][0, 0]
        log.info("ocv_sigma_cell_rise %s: written %.10f, numpy %.10f", kind, written, value / seconds)
        assert abs(written - value / seconds) <= lvf.LAST_PLACE
