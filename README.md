# IGRAV

IGRAV is a regression bench for device variation and LVF sigma on the sky130 lpflow isolation and keep-alive cells. It drives ngspice 45 through the libngspice shared library from a Rust program (`igrav`), loads the kit's model library once per session, and runs a mismatch Monte Carlo with fixed seeds. For each cell it measures delay and transition over a grid of input slews and output loads, then writes Liberty with NLDM tables from the nominal sample and LVF sigma tables (`ocv_sigma_*`, early and late) from the spread of the samples. The header, thresholds and structure of the library follow the kit's own Liberty for the corner, and every number in the tables comes from IGRAV's own ngspice runs.

So far IGRAV characterises two cells at the tt corner:

| cell | function | arcs | output supply |
|---|---|---|---|
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1 | X = A | A to X, positive unate | KAPWR |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | X = A & !SLEEP | A to X positive unate, SLEEP to X negative unate | VPWR |

Everything the specification asks for beyond this stands in `signoff/pending`, one row an item, with its reason.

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

## Sign-off

`signoff run signoff/igrav.toml` judges the written Liberty. It reads the file with OpenSTA and Yosys, compares it with the kit's tables and simulates delay and slew again in ngspice. Its last line is the verdict. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`, and any other verdict fails CI.

In `signoff/pending`, rows keyed `igrav:` are items that signoff itself reports, for example `igrav:liberty:ss/present` for a corner with no library yet. Rows keyed `project:` are the project's own open items, which signoff does not read. signoff rejects a row keyed `igrav:` whose check is not one of its own, which is why the project's rows carry another name.

## Continuous integration

`.ci/run` runs from a fresh clone with an empty `HOME`. It installs the Debian packages it uses when they are missing, checks that the tools above and the kit's model library are present, prints `signoff/pending`, runs `make test` and then `signoff run signoff/igrav.toml` whole. It fails when signoff fails or ends with a verdict other than `SIGNOFF PASS` or `SIGNOFF OPEN`. The time of each step and the total wall time are printed at the end. CI must finish within 60 minutes on 2 cores.

## Repository layout

| path | contents |
|---|---|
| `src/ngspice/` | libngspice binding and session |
| `src/kit/` | model library sections, mismatch switch, cell netlists, Liberty header, LEF sizes |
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

| figure | value | run |
|---|---|---|
| model library parse time per session | to be measured | |
| time per transient | to be measured | |
| `make lib` wall time, two cells | to be measured | |
| CI wall time | to be measured | |
| session method against one `ngspice -b` deck per sample (one cell, five samples) | to be measured | |
