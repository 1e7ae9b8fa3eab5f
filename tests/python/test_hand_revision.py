"""Paired shifts of the vth0 revision case against a hand estimate"""

import json
import logging
import math
from pathlib import Path

import pytest

log = logging.getLogger(__name__)

ROOT = Path(__file__).resolve().parents[2]
CASE = ROOT / "build/drift/nshort48_vth0_plus3mV.json"
REVISION = ROOT / "build/revisions/nshort48_vth0_plus3mV/revision.json"

# Vt follows vth0 one for one, and log10 Ioff moves by -dVt / SS in the subthreshold region
TOLERANCE = 0.1


def metric(device, name):
    found = [entry for entry in device["metrics"] if entry["metric"] == name]
    assert len(found) == 1, f"{device['device']} W = {device['w_um']} um has {len(found)} {name} entries"
    return found[0]["mean"]


def read_case():
    for path in (CASE, REVISION):
        assert path.is_file(), f"{path} is missing: run make drift"
    case = json.loads(CASE.read_text())
    revision = json.loads(REVISION.read_text())
    return case, revision


def hand_shifts(revision, device):
    vt = 1e3 * revision["added"]
    ss = metric(device, "ss_mv_per_dec")["baseline_mean"]
    return vt, -vt / ss


def test_shifts_of_the_revised_sizes_follow_vth0():
    case, revision = read_case()
    assert revision["parameter"] == "vth0"
    expected = case["expected"]
    assert expected["kind"] == "bin" and expected["model"] == revision["model"]
    revised = [device for device in case["devices"] if f"{device['device']} W = {device['w_um']} um L = {device['l_um']} um" in expected["sizes"]]
    assert revised, "the case names no revised size"

    for device in revised:
        vt, ioff = hand_shifts(revision, device)
        measured_vt = metric(device, "vt_mv")["difference"]
        measured_ioff = metric(device, "log10_ioff")["difference"]
        log.info("%s W = %s um: Vt %+.4f mV against %+.4f mV, log10 Ioff %+.5f against %+.5f", device["device"],
                 device["w_um"], measured_vt, vt, measured_ioff, ioff)
        assert abs(measured_vt - vt) <= TOLERANCE * abs(vt), f"{device['device']} W = {device['w_um']} um: Vt moved {measured_vt:+.4f} mV"
        assert abs(measured_ioff - ioff) <= TOLERANCE * abs(ioff), (
            f"{device['device']} W = {device['w_um']} um: log10 Ioff moved {measured_ioff:+.5f}, the hand estimate is {ioff:+.5f}"
        )


def test_other_sizes_do_not_move():
    case, _ = read_case()
    others = [device for device in case["devices"] if f"{device['device']} W = {device['w_um']} um L = {device['l_um']} um" not in case["expected"]["sizes"]]
    assert others
    for device in others:
        moved = [entry["metric"] for entry in device["metrics"] if entry["mean"]["difference"] != 0.0]
        log.info("%s W = %s um: metrics that moved %s", device["device"], device["w_um"], moved)
        assert not moved, f"{device['device']} W = {device['w_um']} um moved in {moved}"


def test_hand_estimate_tells_a_doubled_or_reversed_shift():
    case, revision = read_case()
    device = next(device for device in case["devices"] if f"{device['device']} W = {device['w_um']} um L = {device['l_um']} um" in case["expected"]["sizes"])
    vt, ioff = hand_shifts(revision, device)
    for wrong in (2.0 * vt, -vt, 0.5 * vt):
        assert abs(wrong - vt) > TOLERANCE * abs(vt)
    assert math.copysign(1.0, ioff) == -math.copysign(1.0, vt)


def test_missing_case_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(__import__(__name__), "CASE", tmp_path / "absent.json")
    with pytest.raises(AssertionError, match="is missing"):
        read_case()
