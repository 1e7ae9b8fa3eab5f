# IGRAV

IGRAV is a regression bench for device variation and LVF sigma on the sky130 lpflow isolation and keep-alive cells. It drives ngspice 45 through the libngspice shared library from a Rust program (`igrav`), loads the kit's model library once per session, and runs a mismatch Monte Carlo with fixed seeds. For each cell it measures delay and transition over a grid of input slews and output loads, then writes Liberty with NLDM tables from the nominal sample and LVF sigma tables (`ocv_sigma_*`, early and late) from the spread of the samples. The header, thresholds and structure of the library follow the kit's own Liberty for the corner, and every number in the tables comes from IGRAV's own ngspice runs.

So far IGRAV characterises two cells at the tt corner:

| cell | function | arcs | output supply |
|---|---|---|---|
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1 | X = A | A to X, positive unate | KAPWR |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | X = A & !SLEEP | A to X positive unate, SLEEP to X negative unate | VPWR |

Everything the specification asks for beyond this stands in `signoff/pending`, one row an item, with its reason.

## How a cell is characterised

`igrav cell` characterises one cell at one corner. It reads the cell's netlist from the kit's SPICE file, the corner's Liberty header (units, thresholds, slew derate, operating conditions, `voltage_map`) and the cell's structure from the kit's Liberty, and the mismatch switch from the kit's model library (the one parameter that differs between the `tt` and `tt_mm` sections, today `mc_mm_switch`). It writes a session deck from `templates/cell_bench.sp`, which loads the model library with the corner's plain section once.

The nominal phase runs in the parent process with the switch off. It takes the DC truth table and the leakage of every input state (gmin 1e-15), finds the side state that lets each arc through, finds the cell's maximum load (the load at which the slower output edge reaches `default_max_transition` at 1.5 ns input slew), and builds the grid. The grid starts at five geometric points from 0.01 ns to 1.5 ns and from 0.5 fF to the maximum load. A geometric midpoint joins an axis where bilinear interpolation from its neighbours misses the simulated delay or transition by more than 4% or 1.6 ps, up to eight points an axis. Pin capacitance is the input charge over a ramp of 0.1 ns at 0.5 fF, divided by the swing.

The Monte Carlo runs in worker processes, each with its own session and run folder under `build/runs/`. Sample k is drawn by `setseed k`, `alterparam mc_mm_switch=1` and `reset`, so it depends on its seed only and not on the worker count. Each worker first repeats the nominal sample and stops if it differs from the nominal phase. Every arc at every grid point is one transient with a rising and a falling input ramp (full swing in slew / 0.6), and both output edges are measured from the callback vectors. The maximum time step is a twentieth of the faster of the input slew and the nominal output transition, held between 0.5 ps and 20 ps.

`igrav liberty` then writes the cell group from `samples.csv` alone. The NLDM tables hold the nominal sample. Each `ocv_sigma_*` table is written twice: `sigma_type : "late"` is the upper semi-deviation (over the samples above the mean, divided by their count) and `"early"` the lower one. Identical samples give a sigma of zero. A cell whose arcs cannot all get their four sigma tables is not written. `make lib` merges the cell files under the header that `igrav header` writes.

| file | contents |
|---|---|
| `build/cells/<corner>/<cell>/samples.csv` | every figure of every sample in SI units: delay, transition, capacitance, leakage, level, max_load |
| `build/cells/<corner>/<cell>/bench.json` | grid, maximum load, grid misses, parse and transient times |
| `build/lib/<corner>/igrav_lpflow_<corner>.lib` | the merged Liberty |
| `liberty/igrav_lpflow_tt.lib` | the committed copy (`make sample`), held to the build by signoff's `[[rebuilt]]` |

## Running it

On a fresh machine you need only two commands, run from the repository root:

```
make signoff    # characterise the cells, merge the Liberty and run sign-off
make test       # Rust unit tests and the pytest read-back of the written Liberty
```

`make signoff` runs `make lib` and then `signoff run signoff/igrav.toml`. `make lib` builds `target/release/igrav` (cargo fetches the crates into `$CARGO_HOME`), simulates each cell into `build/cells/tt/<cell>/samples.csv`, writes one Liberty file per cell and merges them into `build/lib/tt/igrav_lpflow_tt.lib`. `make test` depends on `make lib`, because pytest reads the written Liberty back. It creates `build/venv` with `python3 -m venv` and installs liberty-parser, pytest and numpy there from `tests/python/requirements.txt`. Nothing is installed outside the repository and `$CARGO_HOME`.

The number of worker processes is taken from `IGRAV_JOBS`, and defaults to the number of cores. Results do not depend on it, because every sample has its own seed.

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

In `signoff/pending`, rows keyed `igrav:` are items that signoff itself reports, for example `igrav:liberty:ss/present` for a corner with no library yet. Rows keyed `project:` are the project's own open items, which signoff does not read. signoff rejects a row keyed `igrav:` whose check is not one of its own, which is why the project's rows carry another name.

## Continuous integration

`.ci/run` runs from a fresh clone with an empty `HOME`. It installs the Debian packages it uses when they are missing, checks that the tools above and the kit's model library are present, prints `signoff/pending`, runs `make test` and then `signoff run signoff/igrav.toml` whole. It fails when signoff fails or ends with a verdict other than `SIGNOFF PASS` or `SIGNOFF OPEN`. The time of each step and the total wall time are printed at the end. CI must finish within 60 minutes on 2 cores.

## Repository layout

| path | contents |
|---|---|
| `src/ngspice/` | libngspice binding and session |
| `src/kit/` | model library sections, mismatch switch, cell netlists, Liberty header and cell structure, LEF sizes |
| `src/cell/` | cell bench, stimulus, crossings, grid |
| `src/liberty/` | Liberty writer |
| `src/stats/` | sigma and semi-deviation figures |
| `templates/` | SPICE deck templates |
| `config/igrav.toml` | corners, cells, grids and seeds |
| `liberty/` | the committed Liberty sample, with its generator named in its first lines |
| `signoff/` | sign-off configuration, the locked limits file and the pending list |
| `tests/` | Rust integration tests, `cases/` (inputs written here), `fixtures/` (files from elsewhere), `faults/` (planted test bugs), `python/` (pytest) |
| `doc/` | design review table |
| `.ci/run` | CI script |

Everything under `build/` is generated and ignored by git.

## Measured figures

The figures below come from two runs on this machine (8 cores): the CI run of `.ci/run` on a fresh clone with an empty `HOME`, held to two cores with `taskset -c 0,1` and `IGRAV_JOBS=2`, and one run of `igrav compare-batch`.

| figure | value | run |
|---|---|---|
| model library parse time per session | 3.5 s | CI run, `bench.json` of both cells |
| time per transient, nominal phase | 27 ms (clkbufkapwr_1, 281 runs), 48 ms (inputiso0p_1, 488 runs) | CI run, `bench.json` |
| `igrav cell`, nominal and 50 samples, 2 workers | 67 s (clkbufkapwr_1, 8 x 5 grid), 217 s (inputiso0p_1, 7 x 5 grid) | CI run |
| `make lib` wall time, two cells, 2 cores | 5.4 minutes, crates fetched and release build (37 s) included | CI run |
| `make lib` wall time, two cells, 6 workers | 3.5 minutes | `make lib JOBS=6` on 8 cores shared with other work |
| CI wall time, 2 cores | 398 s (`make test` 361 s, `signoff run` 37 s, of which the two faults 34 s) | CI run |
| session method against one `ngspice -b` deck per sample | batch 42.3 s, session 18.6 s, ratio 2.27 | `igrav compare-batch --corner tt --cell sky130_fd_sc_hd__lpflow_clkbufkapwr_1`: nominal and samples 1 to 5, 40 transients each, one core each way |

signoff's kit reference check gave a median error of 15.2% at tt against the kit's tables (limit 25% for plain netlists), and every one of its 33 arc, capacitance and leakage items passed.

## Budget

CI must end within 60 minutes on two cores. The plan's budget was an estimate; the rows that have been run are replaced here by the CI run above, in core-minutes (two cores times the wall time).

| item | in CI | core-minutes |
|---|---|---|
| build from a clean `HOME` (crates fetched, release build) | yes | 1.2 measured |
| cells at tt: clkbufkapwr_1 and inputiso0p_1, full grid, 51 samples | yes | 9.5 measured |
| cells at tt: the other four cells | not built yet | 19 estimated from the two measured cells |
| cargo test, pytest and the Python set-up | yes | 1.3 measured |
| `signoff run`, with the two writer faults | yes | 1.2 measured |
| devices, ss and ff cells, report candidates, sigma reference, paths | not built yet | 33 estimated in the plan (6, 10, 5, 9 and 3) |

