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


def test_inverter_input_rise_gives_output_fall(tmp_path):
    paths = lvf.library_paths()
    assert paths, "no written Liberty: set IGRAV_LIBS or run make lib"
    for path in paths:
        library = lvf.read_library(path)
        cell = batch.cell_facts(library, CELL)
        assert cell.inputs == [PIN], f"{CELL} has inputs {cell.inputs}"
        pin = [group for group in cell.group.get_groups("pin") if lvf.text(group.args[0]) == cell.output][0]
        timings = pin.get_groups("timing")
        assert len(timings) == 1 and lvf.text(timings[0].get("related_pin")) == PIN, f"{CELL}: expected one arc from {PIN}"
        assert lvf.text(timings[0].get("timing_sense")) == "negative_unate"

        # Read the nominal tables at the middle grid point
        scale = lvf.library_time_scale(library)
        farads = lvf.capacitance_scale(library)
        tables = lvf.timing_tables(timings[0])
        index_1, index_2, _ = tables[("cell_fall", None)]
        i, j = len(index_1) // 2, len(index_2) // 2
        slew, load = index_1[i] * scale, index_2[j] * farads
        written = {name: tables[(name, None)][2][i, j] * scale for name in lvf.NOMINAL}
        for name in lvf.NOMINAL:
            assert (tables[(name, None)][0] == index_1).all() and (tables[(name, None)][1] == index_2).all(), f"{name} has other axes"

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
        for first, second in (("cell_fall", "cell_rise"), ("fall_transition", "rise_transition")):
            gap = abs(simulated[first] - simulated[second])
            log.info("%s: %s and %s differ by %.3f ps", CELL, first, second, gap * 1e12)
            assert gap > 2 * max(TOLERANCE * abs(simulated[first]), FLOOR), f"{first} and {second} are too close to tell a swap"
        assert not problems, f"{CELL} at slew {slew:.4g} s, load {load:.4g} F: " + "; ".join(problems)
