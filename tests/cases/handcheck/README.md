# Hand-check decks

These templates are the second simulation behind the leakage, pin capacitance and inverter edge values of the written Liberty. The pytest files `test_hand_leakage.py`, `test_hand_capacitance.py` and `test_hand_edges.py` fill them in and run each deck with `ngspice -b`. They share nothing with the bench: no `igrav` binary, no Rust code and no bench template. Only the kit files and the written library are read.

| template | analysis | result |
|---|---|---|
| `leakage.sp` | `op` with every input held at 0 or VDD | supply currents, printed |
| `capacitance.sp` | `tran` with a fixed 0.5 ps step, one rising and one falling ramp on the pin | charge of the input source over each ramp and over the settling time after it, output levels |
| `edges.sp` | `tran` with a fixed 0.5 ps step, one rising and one falling ramp on A of clkinvkapwr_1 | `.measure` of the falling output after the rising input and the rising output after the falling input, delay and slew, and the output levels before each edge |

Each deck loads the plain corner section of `libs.tech/combined/sky130.lib.spice` and includes the kit's cell netlist where it lies. The temperature is the library's `nom_temperature`, and the supplies take their `voltage_map` values through the `pg_pin` groups. `gmin` is 1e-15 S, as in the bench.

## Comparisons

| quantity | simulated value | bound |
|---|---|---|
| `leakage_power` at each input state | sum over the supply sources of V times the current delivered, in `leakage_power_unit` | 1% |
| `cell_leakage_power` | mean of the written states | one unit of the last written place |
| `rise_capacitance`, `fall_capacitance` of every input | charge over the ramp divided by `nom_voltage`, in `capacitive_load_unit` | 1% |
| `cell_fall`, `fall_transition`, `cell_rise`, `rise_transition` of clkinvkapwr_1 at the middle grid point | output fall after the input rise and output rise after the input fall, slews divided by `slew_derate_from_library` | 1% or 0.5 ps |

The capacitance ramp is straight, and its 20 to 80% time is 0.1 ns. Its full swing therefore takes 0.1 ns times `slew_derate_from_library` divided by the fraction between the slew thresholds, which the test reads from the header. The output carries 0.5 fF. The side inputs are held where the pin's first arc passes (SLEEP low for A of inputiso0p_1, A high for its SLEEP), as the table in the test lists them for every cell, and each edge follows 2 ns of settling. The test also checks that the output switched and settled on the rails.

The inverter check pairs each table with the output edge of its own direction, so the written `cell_fall` must be the delay from the rising input. It also requires the rise and fall figures at that point to differ by more than twice the bound, so that an exchange of the two edges cannot pass. In the run of this check, the tables agreed with the deck within 0.09 ps, and `cell_rise` and `cell_fall` differed by 10.6 ps.

The charge drawn after the ramp is logged next to the ramp charge but is not compared. It keeps growing slowly with the settling time on inputiso0p_1 (0.3, 2 and 5 ns after the falling ramp of A give 0.199, 0.207 and 0.210 fC), whereas the ramp charge does not change in its sixth digit.

## Running

Build the library with `make lib`, then run:

```
build/venv/bin/python -m pytest -v tests/python/test_hand_leakage.py tests/python/test_hand_capacitance.py tests/python/test_hand_edges.py
```

`IGRAV_LIBS` names other libraries to check. A missing ngspice, an error line in its output, an unread value or a missing Liberty group fails the test.
