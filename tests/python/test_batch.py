"""Output reading, decks and limits of the batch hand checks"""

import logging

import pytest
from liberty.parser import parse_liberty

import batch
import lvf

log = logging.getLogger(__name__)

GOOD = """
No. of Data Rows : 9086
charge_rise         =  -2.94208e-15 from=  2.00000e-10 to=  3.66667e-10
output_end          =  2.745922e-09
i(vvpwr) = -1.71720276887e-13
"""
NAMES = ["charge_rise", "output_end", "i(vvpwr)"]


def test_values_are_read():
    values = batch.parse_values(GOOD, NAMES, "good output")
    log.info("read %s", values)
    assert values == {"charge_rise": -2.94208e-15, "output_end": 2.745922e-09, "i(vvpwr)": -1.71720276887e-13}


@pytest.mark.parametrize(
    "line",
    [
        "charge_rise         =  failed",
        "charge_rise         =  -2.94.208e-15 from=  2.00000e-10",
        "charge_rise         =",
        "charge_rise         =  nan",
    ],
)
def test_garbled_value_fails(line):
    output = GOOD.replace("charge_rise         =  -2.94208e-15 from=  2.00000e-10 to=  3.66667e-10", line)
    with pytest.raises(lvf.CheckError) as error:
        batch.parse_values(output, NAMES, "garbled output")
    log.info("garbled line %r: %s", line, error.value)
    assert "charge_rise" in str(error.value)


def test_missing_or_repeated_line_fails():
    for output, case in ((GOOD.replace("output_end", "output_start"), "missing"), (GOOD + "output_end = 1.0\n", "repeated")):
        with pytest.raises(lvf.CheckError) as error:
            batch.parse_values(output, NAMES, f"{case} output")
        log.info("%s line: %s", case, error.value)
        assert "output_end" in str(error.value)


def test_error_line_fails_the_run(tmp_path):
    # A meas outside the simulated window prints an error and still exits with 0
    deck = tmp_path / "window.sp"
    deck.write_text(
        "* meas outside the window\n"
        "v1 in 0 pwl(0 0 1n 1)\n"
        "r1 in 0 1k\n"
        ".control\n"
        "set num_threads=1\n"
        "tran 10p 1n\n"
        "meas tran late find v(in) at=5n\n"
        ".endc\n"
        ".end\n"
    )
    with pytest.raises(lvf.CheckError) as error:
        batch.run(deck)
    log.info("run with an error line: %s", error.value)


def test_garbled_when_fails():
    assert batch.parse_when("!SLEEP&A", ["A", "SLEEP"]) == {"SLEEP": False, "A": True}
    for when in ("!SLEEP|A", "!SLEEP", "A&A&!SLEEP", "!SLEEP&B", ""):
        with pytest.raises(lvf.CheckError) as error:
            batch.parse_when(when, ["A", "SLEEP"])
        log.info("when %r: %s", when, error.value)


def test_template_fields_must_match():
    fields = {"cell": "x", "model_library": "m", "section": "tt", "netlist": "n", "temperature": 25, "supplies": "",
              "ports": "", "when": "A", "inputs": "", "nodeset": "", "printed": ""}
    batch.render("leakage.sp", fields)
    for broken, case in (({**fields, "extra": 1}, "extra"), ({key: value for key, value in fields.items() if key != "when"}, "missing")):
        with pytest.raises(lvf.CheckError) as error:
            batch.render("leakage.sp", broken)
        log.info("%s field: %s", case, error.value)


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    deck = tmp_path / "empty.sp"
    deck.write_text("* empty\n.end\n")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(lvf.CheckError) as error:
        batch.run(deck)
    log.info("no ngspice: %s", error.value)


def test_relative_error_limit():
    # Just inside and just past 1% on both sides
    for written, expected in ((1.0099, True), (0.9901, True), (1.0101, False), (0.9899, False)):
        error, passed = batch.within(written, 1.0, 0.01, "limit case")
        log.info("written %.4f against 1: error %+.4f, passed %s", written, error, passed)
        assert passed is expected
    for simulated in (0.0, -1.0, float("nan")):
        with pytest.raises(lvf.CheckError):
            batch.within(1.0, simulated, 0.01, "limit case")


def test_written_mean_limit():
    states = [0.0027908176, 0.0027907801]
    mean = sum(states) / len(states)
    for offset, expected in ((0.0, True), (0.99e-10, True), (-0.99e-10, True), (1.01e-10, False), (-1.01e-10, False), (mean, False)):
        passed = batch.is_written_mean(mean + offset, states)
        log.info("mean %+.3e off: passed %s", offset, passed)
        assert passed is expected
    assert not batch.is_written_mean(mean, [])


def header(lower, upper, derate):
    lines = [f"slew_lower_threshold_pct_rise : {lower};", f"slew_upper_threshold_pct_rise : {upper};"]
    if derate is not None:
        lines.append(f"slew_derate_from_library : {derate};")
    return parse_liberty('library ("igrav_lpflow_tt") {\n' + "\n".join(lines) + "\n}\n")


def test_full_ramp_follows_thresholds_and_derate():
    assert batch.full_ramp(header(20, 80, 1.0), 0.1e-9, "rise") == pytest.approx(0.1e-9 / 0.6, rel=1e-12)
    assert batch.full_ramp(header(30, 70, 0.5), 0.1e-9, "rise") == pytest.approx(0.1e-9 * 0.5 / 0.4, rel=1e-12)
    for library, case in ((header(20, 80, None), "no derate"), (header(80, 20, 1.0), "swapped thresholds")):
        with pytest.raises(lvf.CheckError) as error:
            batch.full_ramp(library, 0.1e-9, "rise")
        log.info("%s: %s", case, error.value)
    with pytest.raises(lvf.CheckError) as error:
        batch.full_ramp(header(20, 80, 1.0), 0.1e-9, "fall")
    log.info("no fall thresholds: %s", error.value)


def test_subckt_ports_read_continuations(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt nocell_buf A VGND\n+ VPWR X\nX0 X A VGND VGND nfet\n.ends\n")
    assert batch.subckt_ports(netlist, "nocell_buf") == ["A", "VGND", "VPWR", "X"]
    with pytest.raises(lvf.CheckError) as error:
        batch.subckt_ports(netlist, "nocell_inv")
    log.info("missing subcircuit: %s", error.value)
