# IGRAV

IGRAV is a regression bench for device variation and LVF sigma on the sky130 lpflow isolation and keep-alive cells. It drives ngspice 45 through the libngspice shared library from a Rust program (`igrav`), loads the kit's model library once per session, and runs a mismatch Monte Carlo with fixed seeds. For each cell it measures delay and transition over a grid of input slews and output loads, then writes Liberty with NLDM tables from the nominal sample and LVF sigma tables (`ocv_sigma_*`, early and late) from the spread of the samples. The header, thresholds and structure of the library follow the kit's own Liberty for the corner, and every number in the tables comes from IGRAV's own ngspice runs.

IGRAV characterises six cells at three corners of the kit's hd library: tt (tt_025C_1v80), ss (ss_100C_1v60) and ff (ff_n40C_1v95). Each corner's deck loads that section of the model library at the temperature and supply of the kit's Liberty for the corner, and each corner gets its own merged library under that file's header. The inverter clkinvkapwr_1 is not one of the specification's cells, and it is added because Yosys's ABC cannot map a design onto a library without an inverter. ABC does not map onto the written libraries yet, as `signoff/pending` states.

| cell | function | arcs | output supply |
|---|---|---|---|
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1 | X = A | A to X, positive unate | KAPWR |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | Y = !A | A to Y, negative unate | KAPWR |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | X = A & !SLEEP | A to X positive unate, SLEEP to X negative unate | VPWR |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | X = A \| SLEEP | A to X positive unate, SLEEP to X positive unate | VPWR |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | X = A & !SLEEP | A to X positive unate, SLEEP to X negative unate | VPWR |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | Q = IQ, latch with data_in D and enable SLEEP_B | D to Q combinational positive unate, SLEEP_B to Q rising_edge non_unate, setup_falling and hold_falling of D, min_pulse_width of SLEEP_B | VPWR |

Everything the specification asks for beyond this stands in `signoff/pending`, one row an item, with its reason.

## How a cell is characterised

`igrav cell` characterises one cell at one corner. It reads the cell's netlist from the kit's SPICE file, the corner's Liberty header (units, thresholds, slew derate, operating conditions, `voltage_map`) and the cell's structure from the kit's Liberty, and the mismatch switch from the kit's model library (the one parameter that differs between the `tt` and `tt_mm` sections, today `mc_mm_switch`). That netlist carries no layout parasitics, so the kit's laid-out cells are slower, load their drivers more and leak more than the written tables say. It writes a session deck from `templates/cell_bench.sp`, which loads the model library with the corner's plain section once. Every ngspice session and every `ngspice -b` run of the project, the checks' own decks included, runs in the kit's compatibility mode, `set ngbehavior=hsa`, which the kit's spinit for libs.tech/combined sets and asks to be used as `.spiceinit`. ngspice takes the mode when it reads a deck, so a session sets it before it loads its deck, and an `ngspice -b` run reads it from a `.spiceinit` that the project writes into the run's folder. A run whose output does not say that ngspice read the deck in that mode fails. The mode changes which model card a width on the edge of two cards takes (`doc/devices.md`).

The nominal phase runs in the parent process with the switch off. It takes the DC truth table and the leakage of every input state (gmin 1e-15), finds the side state that lets each arc through, finds the cell's maximum load (the load at which the slower output edge reaches `default_max_transition` at 1.5 ns input slew), and builds the grid. The grid starts at five geometric points from 0.01 ns to 1.5 ns and from 0.5 fF to the maximum load. A geometric midpoint joins an axis where bilinear interpolation from its neighbours misses the simulated delay or transition by more than 4% or 1.6 ps, up to 24 points an axis. An axis that is full with a midpoint still outside that target is printed as a grid miss. `tests/python/grid_check.py` holds every grid miss to the direct-run bound of 5% or 2 ps: a cell with a miss past it must stand in `signoff/pending` as `project:grid:<corner>/<cell>` and is then left out of that corner's merged library, and the check fails when the misses and the listed rows of the corner differ. Pin capacitance is the charge drawn from the input source over the input ramp alone, rising and falling edges separately, divided by the swing. The ramp has a slew of 0.1 ns, the load is 0.5 fF, and the side inputs hold the state that lets the pin's first arc through.

The Monte Carlo runs in worker processes, each with its own session and run folder under `build/runs/`. Sample k is drawn by `setseed k`, `alterparam mc_mm_switch=1` and `reset`, so it depends on its seed only and not on the worker count. Each worker first repeats the nominal sample and stops if it differs from the nominal phase. Every arc at every grid point is one transient with a rising and a falling input ramp, and both output edges are measured from the callback vectors. Each ramp is straight, and its full swing takes the slew times `slew_derate_from_library`, divided by the share of the swing between the edge's slew thresholds (slew / 0.6 at the kit's headers). The written `normalized_driver_waveform` is computed by the same function. Each nominal run that builds the grid first probes the point on a 20 ps step, with a twentieth of the slew over the input ramps, to find both output edges. The run that is measured then takes a fortieth of the faster output transition over a window of one output swing and 40 ps to each side of each probed edge. The fine step that both runs fall back to is a twentieth of the faster of the input slew and the nominal output transition, held between 0.5 ps and 20 ps, over the whole transient.

The Monte Carlo also grows the grid where the sigma needs it. After the 50 samples have run at every grid point, the geometric centre of every grid cell runs the same 50 samples on the same seeds (`grid.sigma_probe_samples`). For each arc, output edge and quantity, the early and late semi-deviation at the centre is compared with the bilinear interpolation of the same figure at the cell's four corners. A centre that misses by more than 20% or 0.25 ps, the larger, splits one interval at its geometric midpoint: the interval of the axis along which the four corners differ more, because a valley of the transition sigma runs diagonally through the grid. The 0.25 ps is half the sigma check's floor; the other half is left to the draw of the written samples and of the reference. The worst intervals are split first, up to 24 points an axis. The new grid points and the new centres then run the 50 samples, and the rounds go on until no centre misses or no axis can grow. Each round runs in its own folders (`round-<k>` and `probe-<k>` under `build/runs/cell-<corner>-<cell>/`), and `samples.csv` holds the grid points alone, in the order of a single run. The centres still outside the target when no axis can grow are printed and kept in `bench.json` (`sigma_misses`). They are not a gate, because the sigma check judges the written tables against an independent reference.

The samples take that fine step only where an edge can be. Before the Monte Carlo, eight pilot samples (seeds 9001 to 9008) run at three corners of the grid on the 20 ps step, and the shift of each output edge's threshold crossing from the nominal gives its spread: a part proportional to the input ramp (slowest slew, least load), a part proportional to the delay (fastest slew, largest load) and a floor (fastest slew, least load). Each point's transient is then split into stretches by the ngspice sync callback. Each input ramp takes a twentieth of its slew, and each output edge takes a fortieth of the faster output transition over a window around its nominal crossing that reaches six spreads and one full output swing to each side. The 20 ps step applies elsewhere. The nominal sample of the tables is taken on these schedules, as every sample is. When a sample's slew crossings do not lie inside their window, half a swing clear of its ends, the point is simulated again with the fine step throughout and counted as a rerun in `bench.json`. A crossing that is still missing voids the sample. `tests/bench_step.rs` holds the schedules to a fixed 0.5 ps step at three points an arc of clkbufkapwr_1, the cell that CI characterises at tt (fastest slew with largest load, slowest slew with smallest load, and the middle of both axes), for the nominal sample and samples 1 to 5, within 0.1 ps or 0.1%, the larger.

`igrav liberty` then writes the cell group from `samples.csv` alone. The NLDM tables hold the nominal sample. Each `ocv_sigma_*` table is written twice: `sigma_type : "late"` is the upper semi-deviation (over the samples above the mean, divided by their count) and `"early"` the lower one. Identical samples give a sigma of zero. A cell whose arcs cannot all get their four sigma tables is not written. The first lines of a cell file name its generator and give the SHA-256 of everything its numbers depend on (`inputs sha256:`). `igrav cell` records the bench's part of that digest in `bench.json`, and `igrav liberty` refuses samples whose recorded digest differs from the one of the inputs now, so a file can never claim inputs that its samples were not simulated with. `make lib` merges the cell files under the header that `igrav header` writes.

| file | contents |
|---|---|
| `build/cells/<corner>/<cell>/samples.csv` | every figure of every sample in SI units: delay, transition, capacitance, leakage, level, max_load, and the latch's setup_falling, hold_falling and min_pulse_width (nominal only), with the constrained pin's transition in the last column, `constrained_slew` |
| `build/cells/<corner>/<cell>/bench.json` | grid, maximum load, grid misses, each round of the sigma refinement (`sigma_rounds`) and the centres still outside its target (`sigma_misses`), the pilots' spreads, parse and transient times, Monte Carlo time of the grid points (`monte_carlo_seconds`) and of the centres (`sigma_probe_seconds`, with their counters in `sigma_probes`), the Monte Carlo's transients, time points, reruns and simulation time (`monte_carlo`, also per transient and per sample), the largest worker's peak memory (`worker_peak_kib`), and the runs of samples reused from an earlier run |
| `build/lib/<corner>/igrav_lpflow_<corner>.lib` | the merged Liberty |
| `liberty/<corner>/<cell>.lib` | the committed cell file (`make all`), held to the fresh one by signoff's `[[rebuilt]]` where CI rebuilds the cell |

## The latch

A closed latch has no defined DC state, so the latch is driven through its stored state. The DC truth table covers only the input vectors that open the latch, and the data arc (D to Q) is found on them with SLEEP_B held high. The enable arc (SLEEP_B to Q) drives SLEEP_B with a pulse of two periods. Each period closes the latch with a 20 ps ramp, D changes with a 20 ps ramp 400 ps later while the latch is closed, and SLEEP_B opens 400 ps after that with the measured slew. D rises in the first closed time and falls in the second, so the first opening raises Q from a stored low and the second lowers it from a stored high. Both measured input edges rise, and both rows of the arc carry `related_edge` rise. Q must lie within 10% of the supply of the rail that it leaves at the start of every measured edge, or the point fails and names the arc, the point and the seed. The 400 ps settle was chosen because Q was still 0.12 mV off its rail after 100 ps.

The leakage and level are taken for the six reachable states, and `when` names the inputs and then Q. The two open states are DC points. A closed state is the end of a transient that opens the latch with D at the stored value, closes it, sets D and then holds every input for 1 s. The node between the closed input stage and its off pass transistor floats and reaches its level through leakage alone, in 0.1 to 0.3 s. This transient runs on Gear integration, because the trapezoidal rule leaves a ringing of about a microwatt in the supply power once the steps grow long, against about 8 pW of leakage. The power at the end must agree with the power halfway through the hold within 0.1%, and Q must sit at the rail of the stored value, or the state fails. SLEEP_B's rise capacitance is taken over the first opening, and its fall capacitance over the closing before the second opening, with that ramp at the capacitance slew.

Setup and hold of D against the falling edge of SLEEP_B and the least high pulse of SLEEP_B are taken on the nominal sample alone, on the 3 x 3 axis of `[constraints] slews_ns` for SLEEP_B (the related pin) and for D (the constrained pin), with Q loaded by the grid's least load. Each is found by bisection between two stimuli that bracket it, for `bisection_steps` steps, and the last passing value is written, so at each point of the 3 x 3 grid it lies at most one resolution (the bracket over 4096, 0.14 ps to about 3 ps) on the safe side of the boundary. Between the grid points the interpolated setup and hold can lie on the unsafe side. A run of these criteria at tt that is not one of the project's checks found hold_falling of D falling with 0.0707 ns on both pins failing, because the hold there is nearly the one at 0.01 ns, which a bilinear table over 0.01 to 0.5 ns does not follow. A bracket whose ends both pass or both fail stops the stage. Every transient starts with SLEEP_B high, so the latch is open and the operating point holds Q at D's first value.

| constraint | transient | passes when |
|---|---|---|
| setup_falling | D changes, and SLEEP_B falls the setup time after D's threshold crossing | Q crosses its threshold toward the new value less than 1.1 times the transparent delay after D, and ends within 10% of the supply of the new rail |
| hold_falling | SLEEP_B falls, and D changes the hold time after its threshold crossing | Q stays within 10% of the swing of the stored rail to the end of the run |
| min_pulse_width | SLEEP_B falls with D at the old value, D changes behind the closed latch, then SLEEP_B rises and falls the width apart at their thresholds | Q crosses toward the new value and ends within 10% of the supply of it; the wider pulse of D rising and D falling is written |

The transparent delay is the D to Q delay, threshold to threshold, with SLEEP_B held high through the run at the same D transition and load. A pulse whose ramps run rail to rail at the related transition cannot be narrower than the ramps' time above their thresholds (0.833 ns at 0.5 ns), and when that floor passes it is written. The constraints carry no sigma yet, which `signoff/pending` lists.

The written latch has the D to Q and SLEEP_B to Q arcs with the full NLDM and LVF set, setup_falling and hold_falling groups on D with rise_constraint and fall_constraint on the template `igrav_constraint` (index_1 the related pin's transition, index_2 the constrained pin's), and a min_pulse_width group on SLEEP_B with rise_constraint on `igrav_pulse` and the kit's `related_output_pin`. The writer refuses a constraint group with a missing point, a constraint row of a Monte Carlo sample, an arc whose measured edges contradict the kit's timing_type or timing_sense (a non_unate arc must take both output edges from one input edge), and a leakage or level state other than the kit's six. Each level of Q is checked against its function IQ with the latch state taken from the Q in `when`.

## Committed cell files and references

CI cannot characterise every cell at every corner within its budget, so the cell files and the reference figures are committed, and CI rebuilds a fixed list of them. `make all` characterises every configured cell and runs every sigma reference afresh at every corner of `library.corners`, and copies the cell files to `liberty/<corner>/<cell>.lib` and the reference figures to `references/<corner>/<cell>.csv`. `make test` characterises only the cells of `library.fresh_cells` and runs only the references of `library.fresh_references` (both in `config/igrav.toml`). Each corner's library is merged from the fresh cell files and the committed files of the others, and `signoff run` judges it whole. signoff's `[[rebuilt]]` holds every fresh cell file and reference to its committed copy, and `tests/cell_lists.rs` holds those entries to the two lists.

The lists are fixed in the configuration and never chosen by the commit. The sigma refinement adds Monte Carlo points and rounds to every cell, so the lists hold the buffer alone, at each corner. The inverter's transition sigma takes its grid to 18 x 24 points at tt, where its Monte Carlo and probes run 52,700 transients against the buffer's 4,500, too many for CI's budget on two cores, so the inverter, the isolation gates and the latch come from their committed files in CI. The fault entry `isobufsrc_length_doubled` names isobufsrc_1 as the one fresh cell at tt of its own copy, and `mismatch_switch_dropped` runs clkbufkapwr_1 again at tt.

| corner | `library.fresh_cells` | `library.fresh_references` |
|---|---|---|
| tt | clkbufkapwr_1 | clkbufkapwr_1 |
| ss | clkbufkapwr_1 | clkbufkapwr_1 |
| ff | clkbufkapwr_1 | clkbufkapwr_1 |

| digest | covers |
|---|---|
| bench (`igrav digest --kind bench`) | the bench's sources and `Cargo.lock`, the deck template, the configuration's kit, corner, grid, Monte Carlo and bench settings, the cell's netlist, the corner's kit Liberty, every model file that the corner's section reads, and the output of `ngspice --version` |
| library (`--kind library`) | the bench digest, the Liberty writer's sources and the kit's LEF |
| baseline (`--kind baseline`) | the bench digest, the sigma reference's and the candidate stage's sources, the configuration's Monte Carlo settings, and the model files of the corner's plain and `_mm` sections |
| reference (`--kind reference`) | the bench digest, which fixes the grid and so the unseen points, the reference's sources with `tests/python/reference_points.py`, the `sigma_check` settings and every model file of the corner's `_mm` section |

`tests/committed_files.rs` recomputes the library and reference digest of every configured cell at every library corner and fails when a committed file is missing, holds another digest, or belongs to no configured cell. `tests/kit_update.rs` links a copy of the kit, edits vth0 in the special_nfet_01v8 model file of ss and then of ff (a device that only the latch uses), and requires every committed cell file of that corner, and of no other, to go stale. A kit updated in place, a model file changed in one section or a change to the bench or the writer therefore fails CI until you run `make all` and commit its files. The source lists live in `src/inputs.rs`, and `igrav cells --makefile` hands them and the cell lists to the Makefile, which keeps no second copy.

A fault copy builds only what its check reads. `make lib NOMINAL_ONLY=CELL` runs the cell's nominal phase alone (`igrav cell --nominal-only`) and writes its nominal tables with no LVF tables (`igrav liberty --nominal-only`, which says so in the file's first lines). The fault entry `isobufsrc_length_doubled` uses it, because signoff's arcs check reads the nominal tables alone. `igrav liberty` refuses to write such a file from samples that hold a Monte Carlo, and pytest requires the full sigma set on every delay arc of the libraries that CI writes.

## Sigma check

The LVF tables are checked against an independent reference at points the bench never sampled. `igrav sigma-reference --corner CORNER --cell NAME` runs 200 samples (seeds 5001 to 5200) with `ngspice -b` on decks of its own from `templates/sigma_reference.sp`. They load the corner's `_mm` section instead of switching the mismatch with `alterparam`, and measure delay and transition with `.measure tran` at the header's thresholds. For each arc the points are the geometric midpoints of the first and the last interval of both axes, so each lies off the grid in both axes and two lie in the last interval. Each arc also gets the geometric centre of the inner cell where its sigma turns most, once for its rise tables (`cell_rise` and `rise_transition`, early and late) and once for its fall tables, or a single point when both pick the same cell. An inner cell has four interior grid points as its corners, so an axis of fewer than 4 points gives no such point. The turn of a table S at an interior grid point is |S - B| / max(S, 0.5 ps), where B is the bilinear interpolation at that point from its four diagonal neighbours. A cell scores the greatest sum, over the tables of the edge, of the turns at its four corners, and a tie goes to the first cell by slew and then load interval. The reference takes the tables from the semi-deviations of the bench's samples 1 to 50. After each input ramp the output gets 250 ps plus 60 ps/fF to settle, or twice the bench's largest nominal delay plus transition of the arc at the four grid points around the point where that is longer, because some delays at ss are twice those at tt. A `.measure` of the settled level then proves every window.

The latch's enable arc is driven as the bench's `setup.json` names it (`drive`). The reference's deck starts with SLEEP_B high and D low, so the latch is open and Q is low at the operating point. SLEEP_B then falls, D rises while the latch is closed, and SLEEP_B rises with the measured slew, which makes Q rise. SLEEP_B falls again, D falls, and the second measured rise makes Q fall. The reference's own preamble ramps take 20 ps, each followed by 300 ps, apart from the bench's 400 ps, so the two share no timing. A `.measure` reads Q as SLEEP_B starts each measured rise, and a sample whose Q lies more than 2% of the supply from the rail that its edge leaves fails the run, naming the arc, point, sample and seed. The check matches each output edge to the related edge that its timing group gives: the same edge for positive_unate, the opposite for negative_unate, rise for rising_edge and fall for falling_edge. The latch's reference takes 2.6 s a sample on two workers, three times that of isobufsrc_1, so CI takes it from its committed figures.

`tests/python/sigma_check.py` reads the written Liberty back with liberty-parser and takes each arc's points from the committed figures. They must hold the four midpoints of the written axes, and any other point must be the geometric centre of a cell of those axes, two at most, or the check fails with the arc and the point named. A point off those centres is still compared before the check fails on it, so tables written on another grid, as in the fault copy that drops the mismatch switch and keeps the buffer's starting grid, still show their misses. The turn points are not picked again from the written tables, because a fault that spoils the tables would move them and hide behind a missing point. Every sigma table of the arc is interpolated bilinearly at each of the arc's points and compared with the reference's semi-deviation on the same side. The ratio bound is the F interval for the two sides' sample counts, at 99% for each arc class (delay or transition, rise or fall, early or late), split among its m comparisons by the Sidak rule. The floor of 0.5 ps is a least width, so the allowed range of a point runs from min(lower ratio x reference, reference - 0.5 ps) to max(upper ratio x reference, reference + 0.5 ps). The floor is never added to the ratio bound. A point outside its allowed range is a miss. A cell with a miss must be listed in `signoff/pending` as `project:sigma_check:<corner>/<cell>` with its error, and the Makefile then leaves it out of that corner's merged library. The check fails when the fresh misses differ from the listed ones in either direction, so a fault that spoils every table cannot pass by dropping the cells.

The report also gives the least factor above 1 by which every written late `cell_rise` sigma can be scaled before a point misses, and the greatest factor below 1, each with the point that sets it. Because the bounds depend only on the sample counts and the reference, the factor above 1 is the least ratio, over the late `cell_rise` points, of the upper limit to the written sigma interpolated at the point. The factor below 1 is the greatest ratio of the lower limit to that sigma.

`igrav sigma-reference` writes the 200 samples of every point to `build/check/<corner>/<cell>/sigma_reference.csv`, and `tests/python/reference_points.py` reduces them to the figures per point (mean, and early and late semi-deviation with their counts) in `reference_points.csv`, which `make all` commits as `references/<corner>/<cell>.csv`. The check reads the committed figures. `make test` runs the references of `library.fresh_references` again, and signoff's `[[rebuilt]]` holds each to its committed copy byte for byte. The file of figures names its generator and the reference digest in its first lines.

`reports/sigma_check_<corner>.md` holds the last committed result of every cell at each library corner, and it names the commit it ran on and any uncommitted changes. `make sample` writes it with `IGRAV_SCOPE=all` after a run with `--committed`, which refuses a tree with uncommitted changes, so you must commit your changes before you refresh the report.

### Cells checked in a run

The checks that read `samples.csv` or `bench.json`, or simulate a cell through a deck of their own, run on the cells whose samples the run has. You choose them with `IGRAV_SCOPE`. With `fresh`, the default and what `make test` sets, they are the corner's `library.fresh_cells`. With `all`, which `make all` and `make sample` set, they are every cell of `cells.names`. Any other value, a corner outside `library.corners`, and a fresh cell that `cells.names` does not hold stop the check with an error that names the configuration file. The other cells of a corner come from their committed files under `liberty/<corner>/`, which `make all` checked before they were committed, and each check prints their names and says that they are not checked in that run.

| check | cells in `make test` | cells in `make all` |
|---|---|---|
| `sigma_check.py`, `grid_check.py` | fresh cells of each corner | every cell |
| `test_liberty_handcheck.py`, DC levels of `test_cell_logic.py` | fresh cells | every cell |
| `test_hand_capacitance.py`, leakage states of `test_hand_leakage.py`, `test_hand_latch.py` | fresh cells | every cell |
| logic of `test_cell_logic.py`, `cell_leakage_power`, `test_hand_edges.py` | every written cell | every written cell |

Rows of `signoff/pending` are kept per corner. A row leaves its cell out of that corner's merged library only, and the merged library must hold exactly the configured cells less the rows of its corner. A fresh miss without its row fails the check, and so does a row of a checked cell with no fresh miss, which must be removed. A row of a cell that the run does not check is kept, and its cell stays out. A row without a corner, or of a corner outside `library.corners`, stops the check and names its line. `make lib` writes the cell file of every fresh cell, including one that a row leaves out, because the checks read it to decide whether the row still stands.

## Device metrics

`igrav devices --corner tt` measures log10 Ioff, Ion, Vt and SS of every transistor size that the cells use, for the nominal point and 50 mismatch samples, from one DC sweep a sample with Id taken at the source terminal. Vt is the gate voltage at 100 nA per square (100 nA x W/L), the paper's 535 nA for its fin scaled by the fin's W/L of 5.35. `igrav device-check --corner tt` compares every size at the nominal point and samples 1 to 3 with an independent `ngspice -b` deck that draws the mismatch from the corner's `_mm` section and measures with `.measure`. The bounds are 1 mV on Vt, 0.01 on log10 Ion and log10 Ioff, and 0.5 mV/dec on SS, and a miss fails `make test`. `doc/devices.md` describes the bench, the Vt rule and its derivation, and the files it writes. The sizes are read from the netlists of the configured cells. Each cell transistor is measured at its own size, and nfet_01v8, pfet_01v8 and nfet_01v8_lvt at every size of their polarity, which gives 14 sizes with the five cells. The model card that a size takes is read from ngspice itself. After the deck is loaded, `show` is run on every instance, and the card (for example `pshort_model.32` for pfet_01v8 at W = 1.0 um, which lies on the edge of `.40` and `.32`) is kept in `run.json`. A size for which ngspice finds no card is left out and written to `not_built.csv` with ngspice's message. After the first such size the others are found with `ngspice -b` runs, because every further load of a deck in one process takes longer. Seed sets A, B and C hold 50 samples each, and `--set fresh` runs ten further candidate sets as one run of 500 samples. `igrav model-revision` copies the kit's model library with one parameter of one model card shifted, and `igrav devices --model-library PATH --name NAME` runs a seed set on that copy.

## Device drift

`igrav baseline --corner tt` fits the maximum-likelihood mean and covariance of (Vt, log10 Ioff, Ion, SS) per device size over seed set A (seeds 1 to 50), adds a diagonal floor of the batch check's tolerances, and scores seed set B (seeds 1001 to 1050) under that fit as the reference of the score test. It writes the committed `baselines/tt.json`, which holds the samples of both sets and a digest of every model file, and every derived number is recomputed from those samples when the file is read. The nominal point of set A is not stored, because nothing reads it and it cannot be recomputed from the samples, and a baseline that still holds a `nominal` entry is refused. `igrav drift BASELINE CANDIDATE` scores a candidate run by its mean negative log-likelihood per sample under the baseline's fit and tests each metric's mean and variance: on the baseline's own seeds with paired tests, on other seeds with Welch's test and the F interval. All tests of all sizes of a corner form one family at a 1% false-alarm level. `make drift` runs the gates (a rerun, a tightened reltol and set C on other seeds at tt must be steady, a copy of the model library with vth0 of `nshort_model.48` raised by 3 mV must drift on exactly the sizes that ngspice gives that card, as the candidate run recorded them, and ss and ff must drift on every size), scores ten fresh sets for false drifts, and writes `reports/drift.md`. `doc/drift.md` gives the method.

The drift gates at tt, from `make baseline` and `make drift` for commit "Run every ngspice session and batch deck in the kit's compatibility mode, and characterise again" with the latch configured (19 sizes, so each of the 95 tests of the family runs at 1.053e-4):

| case | tests | drifted sizes | figure for nfet_01v8 at W = 0.42 um |
|---|---|---|---|
| tt_rerun | paired | 0 of 19 | every paired difference 0 |
| tt_reltol_1e-4 | paired | 0 of 19 | every difference below its floor |
| tt_set_c | unpaired | 0 of 19 | score 4.902 against a threshold of 5.290 (s_BA 4.843, se_BA 0.0832) |
| nshort48_vth0_plus3mV | paired | 2 of 19, exactly nfet_01v8 at W = 0.42 and 0.52 um | paired Vt +3.055 mV against a bound of 1 mV, log10 Ioff -0.036 decade against 0.01 |
| ss, ff | paired | 19 of 19 each | every score far past its threshold (1298.8 and 5107.2 against 98.1 and 507.2 at this size) |
| ten fresh sets (seeds 3001 to 3500) | unpaired | none in any set, a score and not a gate | |

## Cell baseline and candidates

The cell baseline in `baselines/cells_tt/` holds Monte Carlo samples of one arc a cell (the first arc of the bench's setup) at the four corners of the cell's tt grid, the first and last slew each with the first and last load. Sample 0 is the nominal run on the plain `tt` section, and samples 1 to 50 are draws of the `tt_mm` section on seeds 1 to 50. Each point is run by the sigma reference's `ngspice -b` deck, so the baseline is a second simulation of the bench's nominal figures at those points, and `tests/cell_baseline.rs` holds the two within 1% or 0.5 ps. The folder holds one `<cell>.csv` a cell in the bench's samples format, and `run.json` with the arcs, points and edge times, every model file with its SHA-256, the ngspice release, options, parameters, seeds and a digest a cell (`igrav digest --kind baseline`). A test fails when a committed digest differs from the one now, so a kit updated in place or a change to the bench, the reference deck or the candidate code cannot leave a stale baseline. You refresh it with `make cell-baseline`, which needs the tt bench samples of every cell (`make all`).

A candidate runs the baseline's arcs and points with one change and writes the same kind of folder under `build/candidates/<name>/`. `make candidates` runs them all, and `make build/candidates/<name>/run.json` one.

| candidate | change |
|---|---|
| `tt_rerun` | none |
| `reltol_1e-4` | `--option reltol=1e-4`, on every cell but the latch |
| `gear` | `--option method=gear` |
| `ngspice_models` | `--model-library $PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice` |
| `nshort48_vth0_plus3mV` | the model revision copy of `make drift` |
| `mismatch_1.3` | `--param mismatch_factor=1.3`, on clkinvkapwr_1 alone |

The options may be `reltol`, `abstol`, `vntol`, `chgtol`, `trtol`, `method` and `maxord`, and are set again after every `reset`, because ngspice returns to the deck's options at each one. The one parameter is `mismatch_factor`, which must be a `.param` of both sections. A model library must hold the corner's plain and `_mm` sections. Anything else is refused before a sample runs. A candidate runs on the baseline's seeds unless you give `--first-seed`, so that the report can pair its samples with the baseline's, and a failed run leaves no `run.json`.

## Regression report

`igrav report` compares what a change does to the devices, the cells and the corners. It writes one Markdown file with one SVG histogram a case, of every comparison's change in units of its bound (the signed change over the change allowed on its side, so a figure past its bound lies beyond -1 or +1). Each case is given as `NAME:KIND:EXPECT:FILE[:FILE][:estimate=VOLTS]`.

| kind | files | compared |
|---|---|---|
| devices | an `igrav drift --json` file | score, mean and spread of every metric of every size |
| cells | the baseline folder and a candidate folder | nominal delay and transition of both edges and their sigma, at every point of each cell's arc |
| corner | two merged Liberty files | every NLDM and `ocv_sigma` table of every arc, at the grid points both hold, after each file's `time_unit` |

| figure | allowed change |
|---|---|
| device size | the drift stage's verdicts: score, paired mean and variance tests |
| nominal delay or transition | 1% of the baseline value or 0.5 ps, the larger |
| sigma on the baseline's seeds | Pitman-Morgan test of equal variances on the paired samples at 99%, at least 0.5 ps |
| sigma on other seeds, or a Liberty `ocv_sigma` value | the 99% F interval for the two sample counts (half the Monte Carlo samples a side in a library), at least 0.5 ps |

The expectation is `steady` (nothing moved), `flagged` (every cell has a moved figure, or for devices at least one size drifted), `sigma-flagged` (every cell has a sigma past its bound by the paired test, and the unpaired F verdict on the same samples is printed beside it), `bin=MODEL` (exactly the sizes of that model card drifted) or `reported` (no gate). With `estimate=VOLTS` a cells case prints beside every nominal delay a hand estimate of the change for a threshold shift of VOLTS on a first-stage device, the larger of a drive term, 1.3 x VOLTS / (supply - 0.45 V) x delay, and a trip-point term, VOLTS x full input ramp / supply. A corner case can end with `pending=PATH`. A cell that a sigma or grid row of that list leaves out of one library's corner is then listed apart and not counted in the verdict, while any other cell or arc that one library holds alone still fails a gated case, and the Makefile's two corner cases name `signoff/pending`. A candidate whose points or arcs differ from the baseline's is refused, one on other seeds gets the unpaired tests and is named so, and every difference of model files, ngspice release, options and parameters is listed. The command exits with 1 when a gated case misses, with the report written and the miss stated first, and with 2 on a missing or garbled input, when it writes no report.

`make test` runs the gated cases into `build/report/regression.md`: reltol 1e-4 steady for the devices and for the cells, tt against ss and ff flagged for the devices and for the cell arcs of the merged libraries, the 3 mV revision flagged on exactly the device sizes of `nshort_model.48`, and `mismatch_factor` 1.3 flagged by the paired sigma test. `make report` runs those and the reported cases (gear for the devices and cells, the rerun, the two model directories and the revision's cell arcs) into the committed `reports/regression.md` and `reports/regression/`. The committed report gives a digest of every source, committed input, model file and its case list, and `tests/regression_report.rs` fails when it is stale or when its cases differ from the Makefile's, so you run `make report` after such a change and commit what it writes.

The committed report, from `make report` at commit "Run every ngspice session and batch deck in the kit's compatibility mode, and characterise again" (the reltol candidate at commit "Leave inputiso0p_1 at ff and the latch of the reltol candidate out of CI") (every comparison of a case counted, the largest change in units of its bound):

| case | kind | expected | moved / compared | largest change (units) |
|---|---|---|---|---|
| tt_reltol_1e-4 | devices | steady, held | 0 / 171 | -0.56, the score of pfet_01v8 at W = 1.0 um, below s_BA |
| tt_gear | devices | reported | 0 / 171 | -0.56, the same |
| nshort48_vth0_plus3mV | devices | exactly the sizes of `nshort_model.48`, held | 4 / 171, on nfet_01v8 at W = 0.42 and 0.52 um | -3.58, log10 Ioff at W = 0.42 um (paired Vt +3.06 mV) |
| ss | devices | flagged, held | 117 / 171, every one of 19 sizes | +148.6, log10 Ioff of pfet_01v8_hvt at W = 1.0 um |
| ff | devices | flagged, held | 115 / 171, every one of 19 sizes | -118.1, the same |
| tt_ss | corner | flagged, held | 435 / 828 common points | +304.6, clkinvkapwr_1 cell_fall at 1.5 ns and 0.5 fF |
| tt_ff | corner | flagged, held | 373 / 948 common points | -211.4, isobufsrc_1 SLEEP to X cell_fall at 1.5 ns and 0.5 fF |
| cells_tt_rerun | cells | steady, held | 0 / 192 | 0.00, every figure equal |
| cells_reltol_1e-4 | cells | steady, held | 0 / 160, every cell but the latch | +0.03 |
| cells_gear | cells | reported | 0 / 192 | -0.10 |
| cells_ngspice_models | cells | reported | 135 / 192 | -43.9, clkbufkapwr_1 A to X rise delay at 1.5 ns and 0.5 fF |
| cells_nshort48_vth0_plus3mV | cells | reported | 10 / 192 | +6.01, clkinvkapwr_1 A to Y fall delay at 1.5 ns and 0.5 fF (+3.0 ps against a trip-point estimate of 4.17 ps) |
| cells_mismatch_1.3 | cells | every cell's sigma flagged by the paired test, held | 12 / 32, all of them sigmas | +2.55; the F interval [0.47, 2.11] on the same samples moves none |

The corner cases compare only the grid points that both libraries hold, mostly the 0.5 fF column, because each corner has its own maximum load and refinement. In the revision's cell case every input-rise delay at 1.5 ns and 0.5 fF moved past its bound (review row C33), which the drive term of the plan's estimate (row D5) does not foresee. Each comparison is held at 99% on its own, with no split over the case, so a steady case on other seeds would show about one false move in a hundred sigma comparisons. The steady gates therefore run on the baseline's seeds. The device metrics under `libs.tech/ngspice` are not measured, and `signoff/pending` gives the reason.

## Running it

On a fresh machine you need only two commands, run from the repository root:

```
make signoff    # characterise the cells, merge the Liberty and run sign-off
make test       # device metrics and their batch check, Rust unit tests and the pytest checks of the written Liberty
```

`make signoff` runs `make lib` and then `signoff run signoff/igrav.toml`. `make lib` builds `target/release/igrav` (cargo fetches the crates into `$CARGO_HOME`), simulates each cell of `library.fresh_cells` at each corner into `build/cells/<corner>/<cell>/samples.csv`, writes one Liberty file per cell and merges them with the committed files of the other cells into `build/lib/<corner>/igrav_lpflow_<corner>.lib`. `make all` characterises every cell and runs every sigma reference afresh at tt, ss and ff, refreshes the committed files under `liberty/` and `references/`, and runs the sigma, grid, read-back and hand checks on every cell; run it after a change to the bench, the writer, the reference or the kit, and commit what it writes. `make test` depends on `make lib`, because pytest reads the written Liberty back, on `make devices`, which runs the device metrics and their batch check at tt, ss and ff, on `make drift`, on the sigma reference and on `make report-gates`, which runs the regression report's gated cases. It creates `build/venv` with `python3 -m venv` and installs liberty-parser, pytest, numpy and scipy there from `tests/python/requirements.txt`. Nothing is installed outside the repository and `$CARGO_HOME`.

The number of worker processes is taken from `--jobs` or `IGRAV_JOBS`, and defaults to the number of cores. Either must be a whole number of at least 1. Results do not depend on it, because every sample has its own seed.

You can also run the stages by hand. `--config` and `--build` may stand before or after the command:

```
igrav [--config config/igrav.toml] [--build build] <COMMAND>
igrav cell --corner tt --cell sky130_fd_sc_hd__lpflow_clkbufkapwr_1 [--jobs N]
igrav cell --corner tt --cell sky130_fd_sc_hd__lpflow_clkbufkapwr_1 --nominal-only
igrav liberty --corner tt --cell sky130_fd_sc_hd__lpflow_clkbufkapwr_1 [--samples FILE] [--out FILE] [--nominal-only]
igrav digest --corner tt --cell sky130_fd_sc_hd__lpflow_clkbufkapwr_1 [--kind bench|library|reference]
igrav header --corner tt [--out FILE]
igrav cells [--makefile]
igrav compare-batch --corner tt --cell sky130_fd_sc_hd__lpflow_clkbufkapwr_1 [--samples 5]
```

The configuration is checked when it is read: `start_points` must be at least 2, `max_points` at least `start_points`, `samples` at least 4, so that each side of the mean can hold two samples, and `sigma_probe_samples` from 4 to `samples`. `igrav liberty` requires exactly the samples and seeds that the configuration gives (sample 0 nominal, samples 1 to `samples` with seeds from `first_seed`), and names the first mismatch.

`config/igrav.toml` holds the one list of cells. `igrav cells` prints it for the Makefile, and a test holds the cell list of `signoff/igrav.toml` to it. `samples.csv` depends on the bench's sources, the deck template and the configuration, so `make lib` reruns the Monte Carlo after a change to any of them, and only the Liberty step after a change to the writer. `make lib RERUN_CELLS=NAME` limits that rerun to the cells named, which the fault copies use. Every result file is written under a temporary name and renamed when complete, and a run removes the old `samples.csv` and `bench.json` when it starts. Every file that igrav writes ends with a newline, so a file whose last line has no newline was cut short. The readers of cell and device samples, of the sigma reference, of the kept samples and their records and of the baseline refuse such a file and name the file and its last line, and the pytest readers of `samples.csv`, `sigma_reference.csv` and the reference figures do the same.

When a worker fails, `igrav cell` stops the other workers at once and names the failed worker's exit status or signal with the last lines of its log, the finished samples and the missing ones. A worker keeps each sample as soon as it is measured, in `build/runs/cell-<corner>-<cell>/finished/` (`sample-<k>.csv` and `sample-<k>.json`). The record holds the row count and a digest of the program, its arguments, the setup, the deck, the configuration and every file of the model library. It also holds, each under its own name, the SHA-256 of the deck (`deck_sha256`), the sample's seed, a SHA-256 of its point list (`points_sha256`) and a SHA-256 of the table's own bytes (`table_sha256`). For the sigma reference the deck is `templates/sigma_reference.sp`. The table is renamed into place before its record, so a worker killed at any point leaves either a whole sample or one that is run again. A rerun reuses every sample whose record matches the run and whose table still has the recorded digest, says so, and shares only the other samples among its workers, whatever `--jobs` is. A sample that fails either check is simulated again, and the log names it with the reason, for example a table that was changed after it was kept or a sample that ran on another deck. The rows are gathered in sample order, so `samples.csv` is byte for byte that of a clean run. The device and sigma reference stages keep their samples the same way, but a sigma reference worker keeps its samples only when every arc deck of its share has run, because each arc deck is one `ngspice -b` run over the whole share. On a terminal the Monte Carlo shows a progress bar; in a log it prints a line every five samples.

A worker whose parent has ended (its stdout pipe is closed) stops after the sample it has just kept, and writes the reason to its log (`w<k>/worker.log`). A sigma reference worker runs its decks to the end instead and keeps their samples. A user or configuration error prints `error:` and its message alone, even with `RUST_BACKTRACE=1`, and `igrav` exits with status 1. A backtrace is printed only for a panic, which is a bug.

## Tools

| tool | used for |
|---|---|
| ngspice 45 with libngspice | all simulation (`libngspice.so` through the system loader, or the path in `NGSPICE_LIBRARY`) |
| sky130A PDK at `$PDK_ROOT` | model library, cell netlists, Liberty headers and LEF |
| Rust (cargo) | building `igrav` |
| Python 3 with venv | the pytest suite |
| OpenSTA (`sta`) and Yosys | sign-off reading of the written Liberty |
| `signoff` | the project's sign-off command, installed on the machine |

The kit's Liberty is read by a small reader of the project's own. The crate liberty-db 0.17.5 parsed the kit's tt file, but it gave no error on a header with `time_unit` deleted or set to an unknown unit, and it returned `voltage_map` sorted by name instead of in file order (`doc/notes/liberty-db.md` has the runs).

## Sign-off

`signoff run signoff/igrav.toml` judges the written Liberty. It reads the file with OpenSTA and Yosys, compares it with the kit's tables and simulates delay and slew again in ngspice. Its last line is the verdict. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`, and any other verdict fails CI.

In `signoff/pending`, rows keyed `igrav:` are items that signoff itself reports, for example `igrav:liberty:<cell>/<corner>/present` for a cell left out of a corner's library. Rows keyed `project:` are the project's own open items, which signoff does not read. signoff rejects a row keyed `igrav:` whose check is not one of its own, which is why the project's rows carry another name.

## Continuous integration

`.ci/run` runs from a fresh clone with an empty `HOME`. It installs the Debian packages it uses when they are missing, checks that the tools above and the kit's model library are present, prints `signoff/pending`, runs `make test` and then `signoff run signoff/igrav.toml` whole. It fails when signoff fails or ends with a verdict other than `SIGNOFF PASS` or `SIGNOFF OPEN`. The time of each step and the total wall time are printed at the end, and the run fails when the wall time is over 60 minutes, the limit on 2 cores.

## Repository layout

| path | contents |
|---|---|
| `src/ngspice/` | libngspice binding and session |
| `src/kit/` | model library sections, mismatch switch, cell netlists, Liberty header and cell structure, LEF sizes |
| `src/cell/` | cell bench, time-step schedule, stimulus, crossings, grid |
| `src/inputs.rs` | digests of the inputs of samples, cell files and references, and the source lists |
| `src/device/` | device bench, metrics and their batch check |
| `src/workers.rs` | worker processes, failure reports and reuse of finished samples |
| `src/liberty/` | Liberty writer |
| `src/stats/` | sigma and semi-deviation figures, the drift fit and the mean and variance tests |
| `src/drift/` | device baseline, drift verdicts and their report |
| `src/sigma/` | sigma reference decks and their output |
| `src/candidate/` | cell baseline and candidates at the baseline's points |
| `src/report/` | regression report, its bounds and histograms |
| `templates/` | SPICE deck templates |
| `config/igrav.toml` | corners, cells, grids and seeds |
| `liberty/` | the committed cell files of every library corner, each with its generator and input digest in its first lines |
| `references/` | the committed figures per point of every cell's sigma reference, with their generator and input digest |
| `baselines/` | the device baseline of tt (`tt.json`) and the cell baseline of tt (`cells_tt/`) |
| `reports/` | the drift report, the sigma check reports and the regression report with its histograms, each naming the run that wrote it |
| `signoff/` | sign-off configuration, the locked limits file and the pending list |
| `tests/` | Rust integration tests, `cases/` (inputs written here), `fixtures/` (files from elsewhere), `faults/` (planted test bugs), `python/` (pytest) |
| `doc/` | device bench guide (`devices.md`) and design review table |
| `.ci/run` | CI script |

Everything under `build/` is generated and ignored by git.

## Measured figures

The figures below come from runs on this machine (8 cores). The CI run is `.ci/run` on a fresh clone of commit "Refresh the Liberty sample and the sigma check report from the windowed step", with an empty `HOME`, held to two cores with `taskset -c 2,3` and `IGRAV_JOBS=2`. The run before the windowed step is `.ci/run` on a fresh clone of commit "Build the bench through one constructor and share the sigma plan fixture", held to `taskset -c 0,1` with `IGRAV_JOBS=2` at the same time, so both shared the machine alike.

| cell | grid | nominal transients | time points a sample, before | time points a sample | Monte Carlo, 2 workers, before | Monte Carlo, 2 workers | `igrav cell` in all | peak memory of a worker |
|---|---|---|---|---|---|---|---|---|
| clkbufkapwr_1 | 8 x 5 | 348 | 102,095 | 38,618 | 75.0 s | 32.7 s | 42 s | 83 MB |
| clkinvkapwr_1 | 9 x 9 | 699 | | 43,745 | 67.4 s | 30.5 s | 42 s | 83 MB |
| inputiso0p_1 | 7 x 5 | 612 | | 74,350 | 236.7 s | 87.7 s | 108 s | 85 MB |
| inputiso1p_1 | 8 x 5 | 719 | | 75,002 | 161.7 s | 76.7 s | 96 s | 83 MB |
| isobufsrc_1 | 10 x 8 | 1496 | 340,858 | 151,390 | 282.0 s | 144.7 s | 181 s | 85 MB |
| inputisolatch_1 | 6 x 5 | 1130 | | 64,147 | | 145.0 s | 311 s | 84 MB |

The latch's row comes from the CI run of commit "Hold the device plan and the pshort_model.40 revision case to the sizes that the latch brings" on two cores. Its nominal phase includes the 544 transients of the constraints (about 160 s on one core) and the 1 s holds of the four closed leakage states. Its grid stopped at 6 x 5 with no grid miss, and its maximum load is 142.2 fF.

The time points before the change were counted in a copy of the earlier commit that appended each transient's count to a file, in a run of `igrav cell` with two workers on `taskset -c 0,1`; only clkbufkapwr_1 and isobufsrc_1 were counted. The nominal phase now includes the eight pilot samples at three grid corners and the nominal sample on the schedules. No sample of any cell was run again on the fine step (`reruns` in `bench.json`).

| figure | value | run |
|---|---|---|
| time of a sample (Monte Carlo wall time x 2 workers / 50) | clkbufkapwr_1 3.00 s before, 1.31 s after; isobufsrc_1 11.28 s before, 5.79 s after | the two CI runs above |
| wall time a time point (the same, over the time points of 52 samples, which include each worker's nominal repeat) | clkbufkapwr_1 28.3 us before, 32.6 us after; isobufsrc_1 31.8 us before, 36.8 us after | the two CI runs above |
| simulation time a transient, from the workers' counters | 12.2 ms (clkinvkapwr_1) to 45.5 ms (inputiso0p_1), 26.5 ms on clkbufkapwr_1 and 33.1 ms on isobufsrc_1 | CI run, `monte_carlo` in `bench.json` |
| largest difference of the schedules from a fixed 0.5 ps step | 0.451 ps (clkbufkapwr_1 A to X at 0.01 ns and 113 fF, a delay of about 518 ps); 0.118 ps on isobufsrc_1 (A to X at 0.01 ns and 70 fF); at the slowest slew and smallest load 0.008 ps and 0.041 ps | `cargo test --release --test bench_step -- --nocapture` on commit "Drop the edge helper that only the tests called" |
| model library parse time per session | 3.9 to 7.3 s | earlier CI runs and `make sample IGRAV_JOBS=8`, `bench.json` |
| peak memory of a worker before each plot was destroyed after reading | about 280 MB (clkbufkapwr_1) and 500 MB (inputiso0p_1) | `IGRAV_JOBS=2 make lib` at the commit before "Keep libngspice loaded for the process" |
| sigma reference, 200 samples at 4 points an arc | 37 s (clkbufkapwr_1), 36 s (clkinvkapwr_1), 91 s (inputiso0p_1), 88 s (inputiso1p_1), 103 s (isobufsrc_1) | CI run, `sigma_reference.json` |
| CI wall time, 2 cores | 1782 s: `make test` 1397 s (five cells 481 s, devices and drift 140 s, sigma reference 373 s, the rest the release build, cargo test and pytest) and `signoff run` 385 s, of which 381 s are the fault entries | CI run of commit "Keep the kit's layout in a model revision with libs.ref linked, digest the files that the section includes from outside the library folder, and refresh the tt baseline and drift report" |
| CI wall time, 2 cores, before the drift repairs | 1634 s: `make test` 1295 s (five cells 470 s, sigma reference 355 s) and `signoff run` 339 s, of which 335 s are the fault entries | CI run of commit "Refresh the Liberty sample and the sigma check report from the windowed step" |
| CI wall time, 2 cores, before the windowed step | 2212 s: `make test` 1695 s (five cells 1001 s, sigma reference 349 s) and `signoff run` 517 s, of which 513 s are the fault entries | the run before the change |
| build of the two fault copies that rerun a Monte Carlo | isobufsrc_length_doubled 421 s before, 228 s after; mismatch_switch_dropped 158 s before, 91 s after | the two CI runs, file times in `build/signoff/igrav/faults/` |
| session method against one `ngspice -b` deck per sample | batch 34.9 s, session 17.8 s, ratio 1.96 | `taskset -c 3 igrav compare-batch --corner tt --cell sky130_fd_sc_hd__lpflow_clkbufkapwr_1`: nominal and samples 1 to 5, 40 transients each, both methods on the same core with `set num_threads=1` and the same deck and models, before the windowed step |

The three corners come from the cells, references and checks of `make all` for commit "Probe the grid cell centres on all 50 samples to 0.25 ps, up to 24 points an axis, and characterise every cell again", run as `make lib` with `SCOPE=all`, `-j3` and three workers a cell, the references two at a time, and then the sigma, grid and hand checks with `IGRAV_SCOPE=all` (139 hand cases, all passed), on 8 cores. The kit medians and direct-run errors come from `signoff run --only logic,liberty,arcs,reference` on the libraries it merged, where the arcs check passed all 347 items. Its worst direct-run error is given as a share of 5% or 2 ps, the larger, and the worst of the sigma check in units of its bound.

| corner | grids after the sigma refinement | centres past the sigma target when no axis could grow | kit median, delay and slew (limit 25%) | constraints from the kit (not judged) | worst direct-run error | sigma check |
|---|---|---|---|---|---|---|
| tt | 7 x 8 (the latch) to 18 x 24 (clkinvkapwr_1) | 3, all clkinvkapwr_1 | 10.7% | 21.7% | 0.74, isobufsrc_1 SLEEP to X rise transition at 0.2291 ns and 0.5 fF, 53.67 ps against 51.75 ps | 480 comparisons, no miss, worst +0.71 (clkinvkapwr_1 late fall_transition at 0.3665 ns and 16.74 fF) |
| ss | 7 x 7 (inputiso0p_1) to 21 x 24 (clkinvkapwr_1) | 2, both clkinvkapwr_1 | 18.6% | 39.8% | 0.26, the latch's D to Q fall delay between points, 497.1 ps against 503.8 ps | 472 comparisons, no miss, worst +0.64 (isobufsrc_1 SLEEP to X late cell_rise at 0.01871 ns and 0.8872 fF) |
| ff | 8 x 8 (the latch) to 18 x 24 (clkinvkapwr_1) | 10, all clkinvkapwr_1 | 11.8% | 7.9% | 0.71, inputiso1p_1 A to X rise delay between points, 38.20 ps against 39.62 ps | 480 comparisons, no miss, worst +0.72 (clkinvkapwr_1 early fall_transition at 0.01871 ns and 0.7418 fF) |

The inverter's transition sigma falls to a narrow valley where the output stops following the input ramp, and that valley runs diagonally through the slew and load axes, so the inverter takes the largest grids. At the point of the original fault (0.3134 ns and 15.22 fF at tt, a grid point of the written table) `tests/python/test_sigma_between.py` reads 2.035 ps early and 3.380 ps late against 1.988 ps and 3.117 ps in 200 samples on seeds 7001 to 7200.

At ss every cell is faster than the kit's tables, more so than at tt. signoff's own runs of the kit's plain netlists agree with the written tables at ss. Runs of the kit's laid-out cells, which the project has not made, come much closer to the kit's ss tables, so much of the gap lies in the layout parasitics that the plain netlist lacks. The kit's ss tables put inputiso1p_1 A to X fall at 401 ps at 0.01 ns and 0.5 fF, against 233 ps here.

signoff compares capacitance and leakage only roughly (within a factor of 1.35) and does not simulate the `ocv_sigma_*` tables. The project's own checks cover them: pytest holds every leakage state and every input's rise and fall capacitance to 1% against its own `ngspice -b` decks in `tests/cases/handcheck/`, and `cell_leakage_power` to the mean of the states, and the sigma check holds the sigma tables to the reference. `make all` ran these checks on every cell at the three corners (136 cases, all passed), and `make test` runs them on the fresh cells of each corner.

The latch has hand checks of its own in `tests/python/test_hand_latch.py`. Setup and hold of both D edges at 0.5 ns on SLEEP_B and on D, and the pulse width at 0.01 ns, are run through an `ngspice -b` deck at the written value plus and minus four bisection resolutions, and the plan's criteria, written again in Python, must pass on the wider side and fail on the narrower. At 0.5 ns the written pulse must be the full-swing floor, and the floor must pass. The closed leakage states are operating points started from the end of a transient that writes the stored value.

| latch figure at tt | written | own deck at the value plus the margin | minus the margin |
|---|---|---|---|
| setup, D rise (0.5 ns, 0.5 ns) | -62.659 ps | passes (delay 192.04 ps, limit 207.61 ps) | fails (Q never crosses) |
| setup, D fall | 230.739 ps | passes (389.75 ps, limit 407.23 ps) | fails (Q crosses and falls back) |
| hold, D rise | 79.567 ps | passes (glitch 0.086 V, limit 0.18 V) | fails (0.323 V) |
| hold, D fall | -192.283 ps | passes (0.124 V) | fails (0.253 V) |
| min_pulse_width at 0.01 ns | 167.169 ps | passes for both D edges | fails for D falling |
| leakage, six states | 7.336 to 8.318 pW | within 0.003% | |
| capacitance, D and SLEEP_B rise and fall | 1.100 to 1.238 fF | within 0.2% | |

These are the run of the hand checks on the latch library of commit "Refresh the committed cell files and reference figures with the latch", and the run with `IGRAV_SCOPE=all` on the tt library of commit "Run every ngspice session and batch deck in the kit's compatibility mode, and characterise again" gave the same figures. In signoff's run of the same library (`signoff run --only logic,liberty,arcs,reference`), the latch's logic passed through 18 steps, every setup, hold and pulse width item passed (the cell works at each and is disturbed 30% short of it), and the kit reference put the median of the project's constraints 21.7% from the kit's tables, a figure that signoff reports and does not judge, because the kit's criteria are not published. The constraint helper's run of the whole 3 x 3 grid gave medians, ours minus the kit's, of -42.1 ps for setup_falling, +56.5 ps for hold_falling and 0 ps for min_pulse_width: D rising agrees with the kit, while for D falling the project's setup is about 130 ps shorter and its hold about 60 ps longer.

## Budget

CI must end within 60 minutes on two cores, and `.ci/run` fails when its wall time is over. The fixed lists are sized so that CI stays under 55 minutes. CI characterises the cells of `library.fresh_cells` afresh and runs the references of `library.fresh_references` again, and everything else comes from the committed files of `make all`, which signoff judges whole all the same. The sigma refinement adds grid points and runs the 50 samples at every cell centre as well, so the buffer's Monte Carlo at tt now takes 4,500 transients (2,400 at its 8 x 6 grid points and 2,100 at the centres), and the fixed lists hold three cell runs where they held eight. The table is of the lists before that change, and gives the time of each step on two cores in the CI run of commit "Add review rows D5 and C33 on the revision's effect on the cell arcs" (`.ci/run` on a fresh clone with an empty `HOME`, `taskset -c 0,1`, `IGRAV_JOBS=2`), which passed in 3125 s, 52.1 minutes, with SIGNOFF PASS. Other jobs shared the machine's other cores during part of the run. The cell, reference and candidate times come from `bench.json`, `sigma_reference.json` and `run.json`, and the rest from the log and the file times.

| step | seconds on two cores |
|---|---|
| release build from a clean `HOME` | 97 |
| cells at tt: five, full grid, 50 samples and pilots | 522 (isobufsrc_1 191, inputiso0p_1 132, inputiso1p_1 99, clkinvkapwr_1 50, clkbufkapwr_1 50) |
| cells at ss: clkinvkapwr_1 and the latch with its constraints | 376 (latch 340, clkinvkapwr_1 36) |
| cells at ff: clkbufkapwr_1 and inputiso0p_1 | 271 (inputiso0p_1 211, clkbufkapwr_1 60) |
| devices at tt, ss and ff with the batch check, sets B and C, ten fresh sets, the model revision, reltol 1e-4, drift gates and report | about 300 |
| Python set-up | 70 |
| sigma references rebuilt: clkbufkapwr_1 at tt and ff, clkinvkapwr_1 at ss | 133 (47, 46 and 40) |
| regression report gates: the reltol 1e-4 candidate on six cells and the mismatch 1.3 candidate on one | 212 (193 and 19), the report itself under a second |
| `cargo test` (its build included) | about 510 |
| pytest, with the hand checks on the fresh cells of each corner | 304 |
| `signoff run` at three corners with its five fault entries | 367 (fault entries 351) |

The report's other candidates run in `make report` alone, on 7 workers in about 2 minutes each (`ngspice_models` longer, because each deck parses the other model directory for about 15 s). The mapping, timed paths, playback and path Monte Carlo are not built yet, and the plan puts them at about 6 core-minutes, which would take CI to about 55 minutes. Since that run the inputiso0p_1 run at ff (211 s there) and the reltol candidate's latch (about 30% of its time) have left CI.
