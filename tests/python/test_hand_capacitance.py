"""Pin capacitance against the charge of an ngspice -b input ramp"""

import logging

import pytest

import batch
import lvf

log = logging.getLogger(__name__)

TOLERANCE = 0.01
SLEW = 0.1e-9
LOAD = 0.5e-15
STEP = 0.5e-12
START = 0.2e-9
SETTLE = 2e-9

# Side inputs that let the first arc of each pin through
SIDES = {
    "sky130_fd_sc_hd__lpflow_clkbufkapwr_1": {"A": {}},
    "sky130_fd_sc_hd__lpflow_clkinvkapwr_1": {"A": {}},
    "sky130_fd_sc_hd__lpflow_inputiso0p_1": {"A": {"SLEEP": False}, "SLEEP": {"A": True}},
    "sky130_fd_sc_hd__lpflow_inputiso1p_1": {"A": {"SLEEP": False}, "SLEEP": {"A": False}},
    "sky130_fd_sc_hd__lpflow_isobufsrc_1": {"A": {"SLEEP": False}, "SLEEP": {"A": True}},
}


@pytest.mark.parametrize("path, cell_name, pin", batch.cell_cases(list))
def test_pin_capacitance_matches_ramp_charge(path, cell_name, pin, tmp_path):
    assert path is not None, "no written Liberty: set IGRAV_LIBS or run make lib"
    library = lvf.read_library(path)
    assert cell_name is not None, f"{path} has no cell"
    assert pin is not None, f"cell {cell_name} in {path} has no input pin"
    cell = batch.cell_facts(library, cell_name)
    sides = SIDES.get(cell.name, {}).get(pin)
    assert sides is not None, f"no side state is listed for pin {pin} of cell {cell.name}"
    assert set(sides) == set(cell.inputs) - {pin}, f"side state {sides} of {cell.name} pin {pin} does not set the other inputs {cell.inputs}"

    # Read the written values in farads
    farads = lvf.capacitance_scale(library)
    group = [group for group in cell.group.get_groups("pin") if lvf.text(group.args[0]) == pin][0]
    written = {edge: batch.number(group, f"{edge}_capacitance", f"cell {cell.name} pin {pin}") * farads for edge in ("rise", "fall")}

    # Time the ramps from the header thresholds and derate
    swing = batch.number(library, "nom_voltage", f"library {lvf.library_name(library)}")
    times = batch.ramp_times(library, SLEW, START, SETTLE)

    fields = batch.kit_fields(library, cell)
    fields.update(
        pin=pin,
        output=cell.output,
        load=LOAD,
        swing=swing,
        sides="\n".join(f"v{side.lower()} {side} 0 {swing if high else 0}" for side, high in sides.items()),
        step=batch.seconds(STEP),
    )
    fields.update((name, batch.seconds(value)) for name, value in times.items())
    deck = tmp_path / "capacitance.sp"
    deck.write_text(batch.render("capacitance.sp", fields))
    log.info("%s %s: running ngspice -b %s, ramps %.4g and %.4g ns", cell.name, pin, deck, (times["rise_end"] - times["rise_start"]) * 1e9, (times["fall_end"] - times["fall_start"]) * 1e9)
    names = ["charge_rise", "charge_rise_settle", "charge_fall", "charge_fall_settle", "output_before_rise", "output_before_fall", "output_end"]
    values = batch.parse_values(batch.run(deck), names, deck)

    # Check that the output switched and settled on both edges
    levels = [values["output_before_rise"], values["output_before_fall"], values["output_end"]]
    rails = [min((0.0, swing), key=lambda rail: abs(level - rail)) for level in levels]
    assert all(abs(level - rail) <= 0.01 * swing for level, rail in zip(levels, rails)), f"{cell.name} {pin}: output {cell.output} sits off the rails at {levels} V"
    assert rails[0] != rails[1] and rails[2] == rails[0], f"{cell.name} {pin}: output {cell.output} does not follow the pin ({levels} V)"

    # Divide the ramp charge by the swing, the input source delivering it on the rise
    simulated = {"rise": -values["charge_rise"] / swing, "fall": values["charge_fall"] / swing}
    to_next_edge = {
        "rise": -(values["charge_rise"] + values["charge_rise_settle"]) / swing,
        "fall": (values["charge_fall"] + values["charge_fall_settle"]) / swing,
    }
    problems = []
    for edge in ("rise", "fall"):
        error, passed = batch.within(written[edge], simulated[edge], TOLERANCE, f"{cell.name} {pin} {edge}")
        log.info(
            "%s %s %s_capacitance: written %.5f fF, ramp charge %.5f fF, error %+.3f%% (charge to the next edge %.5f fF, %+.3f%%)",
            cell.name, pin, edge, written[edge] * 1e15, simulated[edge] * 1e15, 100 * error,
            to_next_edge[edge] * 1e15, 100 * (written[edge] / to_next_edge[edge] - 1.0),
        )
        if not passed:
            problems.append(f"{edge}_capacitance is {100 * error:+.2f}% off the ramp charge")
    assert not problems, f"{cell.name} pin {pin}: " + "; ".join(problems)
