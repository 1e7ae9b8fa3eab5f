"""igrav liberty on the case samples, against numpy"""

import json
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
    # igrav liberty takes samples only beside a bench.json that records the bench's inputs now, so the case
    # samples are copied beside one that records them
    samples = tmp_path / "samples.csv"
    samples.write_text(CASE.read_text())
    digest = subprocess.run(
        [IGRAV, "digest", "--config", CONFIG, "--corner", "tt", "--cell", CELL, "--kind", "bench"],
        cwd=lvf.ROOT, capture_output=True, text=True, check=True,
    ).stdout.strip()
    (tmp_path / "bench.json").write_text(json.dumps({"inputs_sha256": digest}) + "\n")
    run([IGRAV, "liberty", "--config", CONFIG, "--samples", samples, "--corner", "tt", "--cell", CELL, "--out", cell])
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


def test_samples_of_other_inputs_are_refused(tmp_path):
    samples = tmp_path / "samples.csv"
    samples.write_text(CASE.read_text())
    cell = tmp_path / "cell.lib"
    arguments = [IGRAV, "liberty", "--config", CONFIG, "--samples", samples, "--corner", "tt", "--cell", CELL, "--out", cell]
    for case, record in (("missing", None), ("stale", {"inputs_sha256": "0" * 64}), ("garbled", "{")):
        if record is None:
            (tmp_path / "bench.json").unlink(missing_ok=True)
        else:
            (tmp_path / "bench.json").write_text(record if isinstance(record, str) else json.dumps(record) + "\n")
        result = subprocess.run(arguments, cwd=lvf.ROOT, capture_output=True, text=True)
        log.info("%s bench.json: %s", case, result.stderr.strip())
        assert result.returncode != 0 and not cell.exists(), case
        assert "bench.json" in result.stderr, case
    assert "run igrav cell again" in result.stderr or "cannot be parsed" in result.stderr
