"""Pin capacitance against the charge of an ngspice -b input ramp"""

import logging

import pytest

import batch
import latch
import lvf

log = logging.getLogger(__name__)

TOLERANCE = 0.01
SLEW = 0.1e-9
LOAD = 0.5e-15
STEP = 0.5e-12
START = 0.2e-9
SETTLE = 2e-9

# Side inputs that let the first arc of each pin through. WRITTEN marks the latch's data input,
# which rises while the enable is low, so that the enable's rising ramp opens onto a stored low
# and its falling ramp closes on a high D, as the bench drives the enable arc.
WRITTEN = "written"
SIDES = {
    "sky130_fd_sc_hd__lpflow_clkbufkapwr_1": {"A": {}},
    "sky130_fd_sc_hd__lpflow_clkinvkapwr_1": {"A": {}},
    "sky130_fd_sc_hd__lpflow_inputiso0p_1": {"A": {"SLEEP": False}, "SLEEP": {"A": True}},
    "sky130_fd_sc_hd__lpflow_inputiso1p_1": {"A": {"SLEEP": False}, "SLEEP": {"A": False}},
    "sky130_fd_sc_hd__lpflow_isobufsrc_1": {"A": {"SLEEP": False}, "SLEEP": {"A": True}},
    "sky130_fd_sc_hd__lpflow_inputisolatch_1": {"D": {"SLEEP_B": True}, "SLEEP_B": {"D": WRITTEN}},
}
# Ramp of the latch's data input while the enable is low
DATA_RAMP = 20e-12


@pytest.mark.parametrize("path", lvf.library_paths() or [None], ids=str)
def test_cells_left_to_make_all(path):
    batch.log_scope(log, path, "capacitance hand checks")


@pytest.mark.parametrize("path, cell_name, pin", batch.cell_cases(lambda inputs, cell: inputs, lvf.scope_cells))
def test_pin_capacitance_matches_ramp_charge(path, cell_name, pin, tmp_path):
    assert path is not None, "no written Liberty: set IGRAV_LIBS or run make lib"
    library = lvf.read_library(path)
    assert cell_name is not None, f"{path} has no cell"
    assert pin is not None, f"cell {cell_name} in {path} has no input pin"
    batch.check_item(pin)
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
    enable = WRITTEN in sides.values()
    if enable:
        pins = latch.latch_pins(cell.group, cell.inputs, cell.output)
        assert pins == (next(side for side, high in sides.items() if high == WRITTEN), pin), f"{cell.name}: {pin} is not the enable of a latch on {sides}"

        # Close the latch over the falling ramp of the slew, and raise D while it is closed
        close = batch.full_ramp(library, SLEW, "fall")
        data_start = START + close + SETTLE
        times = batch.ramp_times(library, SLEW, data_start + DATA_RAMP + SETTLE, SETTLE)
        preamble = [(0.0, swing), (START, swing), (START + close, 0.0)]
        sources = [f"v{side.lower()} {side} 0 pwl(0 0 {batch.seconds(data_start)} 0 {batch.seconds(data_start + DATA_RAMP)} {swing})" for side in sides]
    else:
        times = batch.ramp_times(library, SLEW, START, SETTLE)
        preamble = [(0.0, 0.0)]
        sources = [f"v{side.lower()} {side} 0 {swing if high else 0}" for side, high in sides.items()]
    corners = preamble + [(times[name], level) for name, level in (("rise_start", 0.0), ("rise_end", swing), ("fall_start", swing), ("fall_end", 0.0), ("stop", 0.0))]

    fields = batch.kit_fields(library, cell)
    fields.update(
        pin=pin,
        output=cell.output,
        load=LOAD,
        sides="\n".join(sources),
        drive=" ".join(f"{batch.seconds(at)} {level}" for at, level in corners),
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
    if enable:
        assert rails == [0.0, swing, swing], f"{cell.name} {pin}: output {cell.output} does not open onto a stored low and keep the high ({levels} V)"
    else:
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
