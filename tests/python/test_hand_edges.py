"""Negative-unate edge pairing of clkinvkapwr_1 against an ngspice -b deck"""

import logging

import batch
import lvf

log = logging.getLogger(__name__)

CELL = "sky130_fd_sc_hd__lpflow_clkinvkapwr_1"
PIN = "A"
TOLERANCE = 0.01
FLOOR = 0.5e-12
STEP = 0.5e-12
START = 0.2e-9
SETTLE = 2e-9


PAIRS = (("cell_fall", "cell_rise"), ("fall_transition", "rise_transition"))


def clearest_point(tables):
    """Grid point whose weaker pair is furthest apart in units of the bound. The middle point of the ff
    table gives transitions 1.5 ps apart against a needed 1.9 ps, so a swap there would pass."""
    best, chosen = None, None
    rows, columns = tables["cell_fall"].shape
    for i in range(rows):
        for j in range(columns):
            margin = min(
                abs(tables[first][i, j] - tables[second][i, j]) / max(TOLERANCE * abs(tables[first][i, j]), FLOOR)
                for first, second in PAIRS
            )
            if best is None or margin > best:
                best, chosen = margin, (i, j)
    return chosen


def test_clearest_point_takes_the_weaker_pair():
    import numpy as np

    delays = np.array([[10e-12, 50e-12], [30e-12, 90e-12]])
    tables = {
        "cell_fall": delays,
        "cell_rise": delays + np.array([[5e-12, 20e-12], [9e-12, 1e-12]]),
        "fall_transition": delays,
        "rise_transition": delays + np.array([[6e-12, 3e-12], [9e-12, 30e-12]]),
    }
    # the weaker pair is 5, 3, 9 and 1 ps apart (in bounds 10, 6, 18 and 1.1), so (1, 0) is clearest
    assert clearest_point(tables) == (1, 0)
    swapped = {"cell_fall": tables["rise_transition"], "cell_rise": tables["fall_transition"], "fall_transition": tables["cell_rise"], "rise_transition": tables["cell_fall"]}
    assert clearest_point(swapped) == (1, 0)


def test_inverter_input_rise_gives_output_fall(tmp_path):
    paths = lvf.library_paths()
    assert paths, "no written Liberty: set IGRAV_LIBS or run make lib"
    checked = 0
    for path in paths:
        library = lvf.read_library(path)
        corner = lvf.library_corner(library)
        if CELL in lvf.left_out(corner):
            log.info("%s: a row of signoff/pending leaves it out of the %s library", CELL, corner)
            continue
        checked += 1
        cell = batch.cell_facts(library, CELL)
        assert cell.inputs == [PIN], f"{CELL} has inputs {cell.inputs}"
        pin = [group for group in cell.group.get_groups("pin") if lvf.text(group.args[0]) == cell.output][0]
        timings = pin.get_groups("timing")
        assert len(timings) == 1 and lvf.text(timings[0].get("related_pin")) == PIN, f"{CELL}: expected one arc from {PIN}"
        assert lvf.text(timings[0].get("timing_sense")) == "negative_unate"

        # Read the nominal tables at the grid point where a swap of either pair shows most
        scale = lvf.library_time_scale(library)
        farads = lvf.capacitance_scale(library)
        tables = lvf.timing_tables(timings[0])
        index_1, index_2, _ = tables[("cell_fall", None)]
        for name in lvf.NOMINAL:
            assert (tables[(name, None)][0] == index_1).all() and (tables[(name, None)][1] == index_2).all(), f"{name} has other axes"
        i, j = clearest_point({name: tables[(name, None)][2] * scale for name in lvf.NOMINAL})
        slew, load = index_1[i] * scale, index_2[j] * farads
        written = {name: tables[(name, None)][2][i, j] * scale for name in lvf.NOMINAL}

        # Run one rising and one falling input ramp of that slew into that load
        place = f"library {lvf.library_name(library)}"
        swing = batch.number(library, "nom_voltage", place)
        derate = batch.number(library, "slew_derate_from_library", place)
        settle = SETTLE + 10 * max(written["rise_transition"], written["fall_transition"])
        times = batch.ramp_times(library, slew, START, settle)
        fields = batch.kit_fields(library, cell)
        fields.update(
            pin=PIN,
            output=cell.output,
            load=f"{load:.9e}",
            swing=swing,
            step=batch.seconds(STEP),
        )
        fields.update((name, batch.seconds(value)) for name, value in times.items())
        for edge in ("rise", "fall"):
            fields[f"input_{edge}"] = batch.number(library, f"input_threshold_pct_{edge}", place) / 100 * swing
            fields[f"output_{edge}"] = batch.number(library, f"output_threshold_pct_{edge}", place) / 100 * swing
            fields[f"lower_{edge}"] = batch.number(library, f"slew_lower_threshold_pct_{edge}", place) / 100 * swing
            fields[f"upper_{edge}"] = batch.number(library, f"slew_upper_threshold_pct_{edge}", place) / 100 * swing
        deck = tmp_path / "edges.sp"
        deck.write_text(batch.render("edges.sp", fields))
        log.info("%s: ngspice -b %s at slew %.4g ns, load %.4g fF (grid point %d, %d)", CELL, deck, slew * 1e9, load * 1e15, i, j)
        names = ["output_before_rise", "output_before_fall", "fall_delay", "fall_slew", "rise_delay", "rise_slew"]
        values = batch.parse_values(batch.run(deck), names, deck)

        # The output must start high before the input rises and low before it falls
        assert abs(values["output_before_rise"] - swing) < 0.01 * swing, f"{cell.output} is at {values['output_before_rise']} V before A rises"
        assert abs(values["output_before_fall"]) < 0.01 * swing, f"{cell.output} is at {values['output_before_fall']} V before A falls"

        # Compare each written table with the deck's edge of the same output direction
        simulated = {
            "cell_fall": values["fall_delay"],
            "fall_transition": values["fall_slew"] / derate,
            "cell_rise": values["rise_delay"],
            "rise_transition": values["rise_slew"] / derate,
        }
        problems = []
        for name in lvf.NOMINAL:
            error = written[name] - simulated[name]
            bound = max(TOLERANCE * abs(simulated[name]), FLOOR)
            log.info("%s %s: written %.3f ps, deck %.3f ps, error %+.3f ps (bound %.3f ps)", CELL, name, written[name] * 1e12, simulated[name] * 1e12, error * 1e12, bound * 1e12)
            if abs(error) > bound:
                problems.append(f"{name} is {written[name] * 1e12:.3f} ps, the deck gives {simulated[name] * 1e12:.3f} ps")

        # The two output edges must differ by more than the bound, or a swap of them would pass
        for first, second in PAIRS:
            gap = abs(simulated[first] - simulated[second])
            log.info("%s: %s and %s differ by %.3f ps", CELL, first, second, gap * 1e12)
            assert gap > 2 * max(TOLERANCE * abs(simulated[first]), FLOOR), f"{first} and {second} are too close to tell a swap"
        assert not problems, f"{CELL} at slew {slew:.4g} s, load {load:.4g} F: " + "; ".join(problems)
    assert checked, f"every written library leaves {CELL} out"
