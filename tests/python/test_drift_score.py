"""igrav drift score against the closed-form Gaussian cross-entropy"""

import csv
import io
import json
import logging
import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

import lvf

log = logging.getLogger(__name__)

ROOT = Path(__file__).resolve().parents[2]
IGRAV = ROOT / "target/release/igrav"
CASES = ROOT / "tests/cases/drift"
METRICS = ["vt_mv", "log10_ioff", "ion_ua", "ss_mv_per_dec"]

# Floor standard deviations, Ion's in decades
FLOOR_VT_MV = 1.0
FLOOR_DECADE = 0.01
FLOOR_SS = 0.5

# Both sides are double-precision sums of 50 terms
RELATIVE_TOLERANCE = 1e-9

# The case must tell the two directions apart by far more than the tolerance
LEAST_ASYMMETRY = 1.0


def run(arguments):
    log.info("running %s", " ".join(str(argument) for argument in arguments))
    result = subprocess.run(arguments, cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, f"{arguments[1]} failed:\n{result.stdout}\n{result.stderr}"
    return result.stdout


def read_sizes(path):
    """Samples 1 to n per device size, as an n x 4 array in the order of METRICS."""
    sizes = {}
    for row in csv.DictReader(io.StringIO(lvf.whole_text(path), newline="")):
        if int(row["sample"]) == 0:
            continue
        key = (row["device"], float(row["w_um"]))
        sizes.setdefault(key, []).append([float(row[name]) for name in METRICS])
    return {key: np.array(rows) for key, rows in sizes.items()}


def floored_fit(samples):
    mean = samples.mean(axis=0)
    covariance = np.cov(samples, rowvar=False, bias=True)
    floor = np.array([FLOOR_VT_MV, FLOOR_DECADE, mean[2] * math.log(10.0) * FLOOR_DECADE, FLOOR_SS])
    return mean, covariance + np.diag(floor**2)


def cross_entropy(fit, candidate):
    """0.5 (d ln 2pi + ln|S1| + tr(S1^-1 S2) + (m2 - m1)' S1^-1 (m2 - m1)) with the candidate's own ML moments."""
    m1, s1 = fit
    m2 = candidate.mean(axis=0)
    s2 = np.cov(candidate, rowvar=False, bias=True)
    inverse = np.linalg.inv(s1)
    shift = m2 - m1
    sign, log_determinant = np.linalg.slogdet(s1)
    assert sign > 0
    d = len(m1)
    return 0.5 * (d * math.log(2.0 * math.pi) + log_determinant + np.trace(inverse @ s2) + shift @ inverse @ shift)


def test_score_equals_closed_form(tmp_path):
    assert IGRAV.is_file(), f"{IGRAV} is missing: build it with cargo build --release"

    # Fit set A, threshold from set B, then judge the candidate
    baseline = tmp_path / "baseline.json"
    verdicts = tmp_path / "case.json"
    run([IGRAV, "baseline", "--corner", "tt", "--fit", CASES / "A/samples.csv",
         "--threshold", CASES / "B/samples.csv", "--out", baseline])
    run([IGRAV, "drift", baseline, CASES / "candidate/samples.csv", "--json", verdicts])
    written = {(device["device"], device["w_um"]): device["score"]["score"] for device in json.loads(verdicts.read_text())["devices"]}

    set_a = read_sizes(CASES / "A/samples.csv")
    candidate = read_sizes(CASES / "candidate/samples.csv")
    assert set(written) == set(set_a) == set(candidate)
    for key in sorted(set_a):
        expected = cross_entropy(floored_fit(set_a[key]), candidate[key])
        reverse = cross_entropy(floored_fit(candidate[key]), set_a[key])
        log.info("%s W = %s um: igrav %.12f, closed form %.12f, roles exchanged %.6f", key[0], key[1], written[key],
                 expected, reverse)
        assert abs(expected - reverse) > LEAST_ASYMMETRY, f"{key}: the case does not tell baseline from candidate"
        assert abs(written[key] - expected) <= RELATIVE_TOLERANCE * abs(expected), (
            f"{key[0]} W = {key[1]} um: score {written[key]:.12f} differs from the closed-form cross-entropy "
            f"{expected:.12f}"
        )


def test_device_samples_cut_inside_their_last_number_are_refused(tmp_path):
    cut = ROOT / "tests/cases/cut/device_samples.csv"
    with pytest.raises(lvf.CheckError) as error:
        read_sizes(cut)
    log.info("cut: %s", error.value)
    assert str(error.value) == f"{cut}: line 5 has no newline at its end, so the file was cut short"

    # with its newline put back the cut SS of 85.72 reads as 8
    mended = tmp_path / "samples.csv"
    mended.write_text(cut.read_text() + "\n")
    assert read_sizes(mended)[("sky130_fd_pr__nfet_01v8", 0.42)][-1, 3] == 8.0
