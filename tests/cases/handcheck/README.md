# Hand-check decks

These templates are the second simulation behind the leakage, pin capacitance and inverter edge values of the written Liberty, and behind the setup, hold and pulse width of the latch. The pytest files `test_hand_leakage.py`, `test_hand_capacitance.py`, `test_hand_edges.py`, `test_hand_latch.py` and `test_kit_mode.py` fill them in and run each deck with `ngspice -b`. They share nothing with the bench: no `igrav` binary, no Rust code and no bench template. Only the kit files and the written library are read. Every deck runs in the kit's compatibility mode: `batch.run` writes the `set ngbehavior` line of the kit's spinit for libs.tech/combined into `.spiceinit` beside the deck, and fails unless ngspice says that it read the deck in that mode.

| template | analysis | result |
|---|---|---|
| `leakage.sp` | `op` with every input held at 0 or VDD, and for a closed latch a `.nodeset` of every node of the cell | supply currents and the output, printed |
| `capacitance.sp` | `tran` with a fixed 0.5 ps step, one rising and one falling ramp on the pin, after the latch's preamble on its enable | charge of the input source over each ramp and over the settling time after it, output levels |
| `latch.sp` | `tran` with a fixed step, one latch instance a case, each with its own enable, data and load sources | waveforms of D, SLEEP_B and Q of every case (and the cell's internal nodes when a state is written), by `wrdata` |
| `edges.sp` | `tran` with a fixed 0.5 ps step, one rising and one falling ramp on A of clkinvkapwr_1 | `.measure` of the falling output after the rising input and the rising output after the falling input, delay and slew, and the output levels before each edge |
| `arc.sp` | `tran` with a fixed 0.5 ps step, one straight ramp on one pin with the side inputs held | `.measure` of the output delay and slew of one edge, and the output levels before the ramp and at the end |

Each deck loads the plain corner section of `libs.tech/combined/sky130.lib.spice` and includes the kit's cell netlist where it lies. The temperature is the library's `nom_temperature`, and the supplies take their `voltage_map` values through the `pg_pin` groups. `gmin` is 1e-15 S, as in the bench.

## Comparisons

| quantity | simulated value | bound |
|---|---|---|
| `leakage_power` at each input state | sum over the supply sources of V times the current delivered, in `leakage_power_unit` | 1% |
| `cell_leakage_power` | mean of the written states | one unit of the last written place |
| `rise_capacitance`, `fall_capacitance` of every input | charge over the ramp divided by `nom_voltage`, in `capacitive_load_unit` | 1% |
| `cell_fall`, `fall_transition`, `cell_rise`, `rise_transition` of clkinvkapwr_1 at the middle grid point | output fall after the input rise and output rise after the input fall, slews divided by `slew_derate_from_library` | 1% or 0.5 ps |
| `setup_falling`, `hold_falling` of the latch's D, rise and fall, at 0.5 ns on SLEEP_B and on D | the plan's criterion at the written value plus and minus a margin | passes with the margin added, fails with it taken off |
| `min_pulse_width` of SLEEP_B at 0.01 ns | both D edges through a pulse of the written width plus and minus a margin | both pass with the margin added, one fails with it taken off |
| `min_pulse_width` of SLEEP_B at 0.5 ns | both D edges through a pulse of the full-swing floor | the written value is the floor, and both pass |
| `cell_rise`, `rise_transition` at ff: inputisolatch_1 D to Q at 1.5 ns and 17.98 fF (between grid points), inputiso1p_1 A to X at 1.5 ns and 36.821 fF (a grid point) | the rising output after the rising input, in the kit's compatibility mode, slew divided by `slew_derate_from_library` | between points 5% or 2 ps, whichever is larger; at the grid point 0.5% |

The capacitance ramp is straight, and its 20 to 80% time is 0.1 ns. Its full swing therefore takes 0.1 ns times `slew_derate_from_library` divided by the fraction between the slew thresholds, which the test reads from the header. The output carries 0.5 fF. The side inputs are held where the pin's first arc passes (SLEEP low for A of inputiso0p_1, A high for its SLEEP), as the table in the test lists them for every cell, and each edge follows 2 ns of settling. The test also checks that the output switched and settled on the rails.

The inverter check pairs each table with the output edge of its own direction, so the written `cell_fall` must be the delay from the rising input. It also requires the rise and fall figures at that point to differ by more than twice the bound, so that an exchange of the two edges cannot pass. In the run of this check on the tt library of commit "Run every ngspice session and batch deck in the kit's compatibility mode, and characterise again", at 1.097 ns and 47.54 fF, the tables agreed with the deck within 0.13 ps, and `cell_rise` and `cell_fall` differed by 62.3 ps.

The charge drawn after the ramp is logged next to the ramp charge but is not compared. It keeps growing slowly with the settling time on inputiso0p_1 (0.3, 2 and 5 ns after the falling ramp of A give 0.199, 0.207 and 0.210 fC), whereas the ramp charge does not change in its sixth digit.

## Latch

A closed latch has no operating point of its own, so the leakage of a state with SLEEP_B low is taken in two runs. A transient through `latch.sp` opens the latch with D at the stored value, closes it over 20 ps, sets D to the state's level 1 ns later and stops 1 ns after that, with Q checked on the stored rail. The operating point in `leakage.sp` then starts from the end of that transient, by a `.nodeset` of Q and of every internal node of the kit subcircuit. Q must come out within 1% of the supply of the state's level. The open states are plain operating points, and Q must equal D there. In the run of this check the six states agreed with the bench's settled transients within 0.003%.

The capacitance of SLEEP_B is taken as the bench drives the enable arc. SLEEP_B starts high with D low, closes over the falling ramp of the 0.1 ns slew, D rises 2 ns later while the latch is closed, and the measured rising ramp follows 2 ns after that, so the latch opens onto a stored low and Q rises. The measured falling ramp closes the latch with D and Q high, and Q must stay high. The capacitance of D is taken with SLEEP_B held high, so Q follows D. Rise and fall differ by 7% on D and 11% on SLEEP_B, so an exchange of the two fails the 1% bound.

Setup and hold are judged by the plan's criteria, which the test applies to the waveforms in Python. Each transient starts with SLEEP_B high and D at the old value, so the operating point holds Q there, and Q must still sit on that rail when the first input moves. SLEEP_B then falls over the full ramp of its 0.5 ns slew, and D changes over the full ramp of its own, its threshold crossing placed against that of SLEEP_B. A setup of s puts D's crossing s before SLEEP_B's, and a hold of h puts it h after.

| criterion | passes when |
|---|---|
| setup | Q crosses its threshold toward the new value after the first input edge, less than 1.1 times the transparent delay after D crosses its own (the D to Q delay with SLEEP_B held high, at the same slew and load), and ends within 10% of the supply of the new rail |
| hold | Q stays within 10% of the supply of the stored rail from the first input edge to the end |
| pulse | Q crosses its threshold toward the new value after SLEEP_B starts to rise and ends within 10% of the supply of the new rail, after SLEEP_B has fallen again |

The load is the first load of the grid (`grid.load_first_ff`, 0.5 fF), as in the bench. The pulse transient closes the latch over the related falling ramp, changes D on the ramp of the fastest slew of `constraints.slews_ns` while the latch is closed, and checks Q on the old rail before D moves and before the pulse. The pulse width is the time between the threshold crossings of its rising and falling ramp, both of the related slew. The floor is the narrowest such pulse, whose falling ramp starts where its rising ramp ends. A narrower pulse cannot be built, so a written floor is checked at the floor alone, and a written value that is neither the floor nor a margin clear of it fails.

The margin is 4 resolutions of the bench's bisection at the point. The resolution is the bench's bracket over 2 to the power of `constraints.bisection_steps`. For setup and hold the bracket is twice the sum of the SLEEP_B ramp, the D ramp, the transparent delay, three transparent transitions and 100 ps, and for the pulse it is four transparent delays and transitions at the fastest slew and 500 ps, the larger of the two D edges. The transparent figures come from a run of this deck. The written value is the last passing point of the bisection, so the boundary of the bench lies within one resolution on its failing side. The deck steps 0.5 ps throughout, whereas the bench steps up to 20 ps outside its windows. Swept in 0.1 ps steps, the deck's own boundary lay within that last bracket of the bench, to the 0.1 ps of the sweep, at all four setup and hold points and at the 0.01 ns pulse. Four resolutions therefore leave at least three between either side and the boundary, and they are still small against a doubled value (the smallest written magnitude is 62.7 ps) or an exchange of rise and fall (at least 272 ps apart).

| constraint | written | margin | deck with the margin added | deck with it taken off |
|---|---|---|---|---|
| setup D rise | -62.659 ps | 3.978 ps | passes (delay 192.04 ps against 207.61 ps) | fails (Q does not cross) |
| setup D fall | 230.739 ps | 4.395 ps | passes (delay 389.75 ps against 407.23 ps) | fails (Q crosses at 398.63 ps and falls back) |
| hold D rise | 79.567 ps | 3.978 ps | passes (glitch 0.086 V against 0.18 V) | fails (0.323 V) |
| hold D fall | -192.283 ps | 4.395 ps | passes (0.124 V) | fails (0.253 V) |
| pulse at 0.01 ns | 167.169 ps | 1.447 ps | passes both D edges | fails D falling |
| pulse at 0.5 ns | 833.333 ps (floor) | | passes both D edges at the floor | |

Each written value was also doubled, exchanged between rise and fall, exchanged between setup and hold, given the other sign, set to the narrower D edge's pulse width (56.38 ps), and each group was deleted, in copies of the merged library. Every such copy failed the check.

## Running

Build the library with `make lib`, then run:

```
build/venv/bin/python -m pytest -v tests/python/test_hand_leakage.py tests/python/test_hand_capacitance.py tests/python/test_hand_edges.py tests/python/test_hand_latch.py
```

`test_latch_criteria.py` holds the criteria, the deck timing and the Liberty look-ups of the latch checks to synthetic waveforms and libraries, and needs neither ngspice nor a written library.

`IGRAV_LIBS` names other libraries to check. A missing ngspice, an error line in its output, an unread value or a missing Liberty group fails the test.
