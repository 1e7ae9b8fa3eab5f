# Device metrics

`igrav devices` measures four metrics of every transistor size that the configured lpflow cells use, and of the kinds that the specification names at the same sizes, at one corner, for the nominal point and for each Monte Carlo sample of a seed set. All sizes of a corner share one deck, which loads the kit's model library once with the corner's plain section (`.lib <kit>/libs.tech/combined/sky130.lib.spice tt`), and one DC analysis sweeps all of them together. The metrics are computed in Rust from the vectors that ngspice hands over through the shared library's data callback.

## Bench

Each device has its drain at VDD and its gate swept from 0 V to VDD in 1 mV steps. Its source and its body sit on their own nodes, each tied to ground through its own 0 V source, and Id is the current through the source's 0 V source. This is the channel current. The drain current is not used, because at Vg = 0 it is mostly junction leakage and GIDL. On pfet_01v8_hvt at W = 0.42 um and tt it falls from 2.261 pA to 2.152 pA as |Vg| rises to 10 mV, which gives an SS of -466 mV/dec, while the source current rises from 2.36 fA to 3.17 fA (78 mV/dec). The p devices are mirrored below ground: source and body at 0 V, drain at -VDD, and the gate at minus the swept value. With the source at VDD instead, ngspice resolved the source current only in steps of 4.3e-19 A, and on pfet_01v8_hvt at ff, where Ioff is about 3e-17 A, that step alone moved SS by several mV/dec from sample to sample (measured with `ngspice -b` on one device: 61.20 and 53.67 mV/dec nominal and at seed 3 with the source at VDD, 60.74 and 60.74 mV/dec with it at 0 V). Every source is oriented so that the channel current is positive, so the p currents are magnitudes.

VDD and the temperature are `nom_voltage` and `nom_temperature` of the corner's kit Liberty header. The deck sets `gmin=1e-18`, because the default of 1e-12 S adds 1.80 pA to that drain current (measured with both values in the same deck), and every session runs with `set num_threads=1` and in the kit's compatibility mode, as the README's section "How a cell is characterised" describes.

| corner | kit Liberty header | VDD (V) | temperature (C) |
|---|---|---|---|
| tt | sky130_fd_sc_hd__tt_025C_1v80 | 1.80 | 25 |
| ss | sky130_fd_sc_hd__ss_100C_1v60 | 1.60 | 100 |
| ff | sky130_fd_sc_hd__ff_n40C_1v95 | 1.95 | -40 |

## Sizes

The sizes are read from the kit's cell netlist (`libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice`) for the cells of `[cells] names` in `config/igrav.toml`, so a cell added there brings its devices with it. Every transistor of a cell must name a kit subcircuit that starts with `devices.prefix` (`sky130_fd_pr__`), and the rest of the name is its kind. Each kind is measured at the W and L of its own transistors. The kinds of `devices.kinds` (nfet_01v8, pfet_01v8 and nfet_01v8_lvt, the kinds that the specification names) are measured as well, at every W and L that a cell transistor of the same polarity uses. The polarity comes from the kind's model cards in the corner's section. Each size is measured once, and the sizes are ordered by device, W and L. A transistor whose model lacks the prefix or cannot be read from the corner's section stops the stage with an error that names the cell and the device, and so does a named kind that no cell transistor shares a polarity with.

The five configured cells give these 14 sizes, all at L = 0.15 um.

| device | W (um) | taken from |
|---|---|---|
| nfet_01v8 | 0.42, 0.52, 0.65 | the cells |
| nfet_01v8_lvt | 0.42, 0.52, 0.65 | `devices.kinds`, at the n sizes |
| pfet_01v8 | 0.42, 0.79, 0.84, 1.00 | `devices.kinds`, at the p sizes |
| pfet_01v8_hvt | 0.42, 0.79, 0.84, 1.00 | the cells (0.84 in clkinvkapwr_1) |

lpflow_inputisolatch_1, once it is configured, adds special_nfet_01v8 at W = 0.36 um and pfet_01v8_hvt at 0.55 um and 0.64 um. nfet_01v8 and nfet_01v8_lvt are then also planned at W = 0.36 um, for which the kit has no model card (see the last section).

## Seed sets

The nominal point is taken with the mismatch switch off (`alterparam mc_mm_switch=0`, `reset`). Sample k of a seed set is drawn with `setseed <seed>`, `alterparam mc_mm_switch=1` and `reset`, where the seed is the set's first seed plus k - 1. The switch name is read from the model library, as the one parameter that differs between the corner's plain and `_mm` sections. The nominal point runs in the parent process while worker processes share the samples, so the results do not depend on the worker count.

| set | seeds | samples | folder |
|---|---|---|---|
| A | 1 to 50 | 50 | `build/devices/<corner>/A` |
| B | 1001 to 1050 | 50 | `build/devices/<corner>/B` |
| C | 2001 to 2050 | 50 | `build/devices/<corner>/C` |
| fresh | 3001 to 3500 | 500 | `build/devices/<corner>/fresh` |

The seed sets are `devices.seed_sets`, each with `devices.samples` samples. The fresh sets (`devices.fresh_sets`) are ten candidate sets of 50 samples on seeds of their own. `igrav devices --corner tt --set fresh` runs them as one set of 500 samples, and the drift stage splits that run into its ten sets. The configuration is refused when two of these seed ranges share a seed.

## Metrics

| metric | definition | unit |
|---|---|---|
| log10 Ioff | log10 of Id at Vg = 0 | log10(A) |
| Ion | Id at Vg = VDD | uA |
| Vt | Vg at Id = 100 nA x W/L, interpolated linearly in log10 Id between the two sweep points around it | mV |
| SS | 10 mV / (log10 Id at Vg = 10 mV - log10 Id at Vg = 0) | mV/dec |

The metrics follow Table 2 of "Machine Learning (ML)-Based Model to Characterize the Line Edge Roughness (LER)-Induced Random Variation in FinFET" (J. Lim and C. Shin, IEEE Access, 2020), in its section II, Device Design and Data Generation. There Vt is Vg at a constant drain current of 535 nA for one fin. By Table 1 of the same section the fin has Lg = 20 nm, a fin height of 50 nm and a fin width of 7 nm, so its effective width is 2 x 50 nm + 7 nm = 107 nm and its W/L is 107 / 20 = 5.35. The paper's criterion is therefore 535 nA / 5.35 = 100 nA per square, and the bench scales it by the drawn W/L. For example pfet_01v8 at W = 0.79 um and L = 0.15 um crosses Vt at 526.7 nA.

A current that is not positive anywhere in the sweep, a sweep whose first point is not 0 V, a Vt target that the current never crosses (or already exceeds at 0 V), or a current that does not rise from 0 V to 10 mV stops the stage with an error that names the device, size, sample and seed. No value is written for it.

## Running it

```
make devices IGRAV_JOBS=4
```

This runs `igrav devices --corner C --set A` and then `igrav device-check --corner C` for tt, ss and ff. `make test` depends on it. A rerun repeats a corner only when its sources, template or configuration have changed. Set B of tt, which the drift threshold needs, is built by `make baseline` (see `doc/drift.md`).

To run a seed set with further ngspice options, you add each as `--option KEY=VALUE` and give the run a folder name of its own with `--name`. The options are appended to the deck's `.option` line after `gmin`. For example `igrav devices --corner tt --set A --option reltol=1e-4 --name reltol_1e-4` writes `build/devices/tt/reltol_1e-4/` with the seeds of set A. To run a seed set on another model library, such as a model revision (below), you give `--model-library PATH`, which needs `--name` in the same way. The cells, the Liberty header and the seeds are unchanged, and the mismatch switch is read from that library, which ngspice also takes the model cards from. A name that is a seed set's (or `fresh`), an option that is not one KEY=VALUE word, and the options `gmin` (set by `devices.gmin`) and `seed` (which would give every sample the same draw) are refused.

| file | contents |
|---|---|
| `build/devices/<corner>/<set>/samples.csv` | device, w_um, l_um, sample, seed, log10_ioff, ion_ua, vt_mv, ss_mv_per_dec; sample 0 is the nominal point and has no seed |
| `build/devices/<corner>/<set>/summary.csv` | per size and metric: nominal value, mean and sigma (n - 1 divisor) over the samples |
| `build/devices/<corner>/<set>/not_built.csv` | planned sizes that ngspice found no model card for, with the reason |
| `build/devices/<corner>/<set>/run.json` | corner, model library section, `devices.prefix`, seed set, folder name, first seed and sample count; the model library, SHA-256 digests of every file in its folder and the deck's `.option` settings; wall time, sweeps, deck loads and `ngspice -b` runs of the nominal process, deck load time of the nominal session and of the slowest worker, worker peak memory; the model card of every built size (`cards`) and the sizes not built (`not_built`) |
| `build/devices/<corner>/check.csv` | every compared metric: both values, difference, bound and verdict |
| `build/devices/<corner>/check.json` | wall time and ngspice run times of the check |

The model library in `run.json` is kept as `$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice` when it lies under PDK_ROOT, and as the path given otherwise. Each model file is kept by its path under the library's folder (for example `continuous/models_fet.spice`). A run record therefore still serves on a machine whose kit lies elsewhere. `igrav::kit::provenance::resolve` turns the stored text back into a path, with PDK_ROOT from the environment (default `/opt/pdk`).

## Independent check

`igrav device-check` measures the same four quantities without the shared library, the callback or the mismatch switch. It writes two decks from `templates/device_measure.sp` and runs each with `ngspice -b`. The nominal deck loads the plain section (`tt`). The mismatch deck loads the `_mm` section (`tt_mm`) and draws samples 1 to 3 with `setseed <seed>` and `reset`, with the seeds of set A. Both decks carry the device netlist in the same order as the bench deck, so a seed draws the same mismatch on the same transistors. Ioff, Id at 10 mV and Ion are found with `meas dc ... find ... at=`, and Vt with `meas dc ... when i(...)=target rise=1`, which interpolates linearly in the current. Ion is measured 1 uV short of VDD, because ngspice sums the sweep steps and its last point falls short of VDD by about 1e-13 V, which `at=VDD` refuses. log10 Ioff, log10 Ion, Vt in mV and SS are then formed with `let` in the control block and printed.

Every size that the run of set A built, as its `run.json` records them, is compared at the nominal point and at samples 1 to 3, against the bounds of the specification. The check fails when that record lacks the cards or when its sizes differ from the plan of the corner.

| metric | bound |
|---|---|
| Vt | 1 mV |
| log10 Ion | 0.01 |
| log10 Ioff | 0.01 |
| SS | 0.5 mV/dec |

The check fails when a difference exceeds its bound, when a printed value is missing or is not a number, when ngspice prints an error line, or when `samples.csv` lacks a size or point. Because agreement at the samples only shows equal draws if the draws move the devices, it also fails when a sample moves Vt from the nominal point by no more than the Vt bound on every size. It prints the worst difference of each metric, and exits with a non-zero status on any failure.

## Model warnings

At ss and ff, ngspice writes "Eta0 is negative" for `nshort_model.48` (nfet_01v8 from W = 0.42 um to 0.55 um) into `bsim4v5.out` in the folder it runs in. The warning comes from the kit's model parameters at those corners, not from the bench, and it is not treated as an error. The batch check runs ngspice in its run folder, so you find its copy there.

## Model revisions

A model revision is a copy of the kit's model library with one parameter of one model card changed, on which a candidate run can be checked for drift.

```
igrav model-revision --corner tt --model nshort_model.48 --parameter vth0 --add 0.003 \
    --out build/revisions/nshort48_vth0_plus3mV
```

This copies the folder of the kit's model library (`libs.tech/combined`, about 3 MB) to `--out/libs.tech/combined`, finds the one `.model nshort_model.48` card in any file of the folder (with its `+` continuation lines), and adds 0.003 to its one `vth0` value. The file must be one that the corner's section includes. A card or a parameter that is found zero or several times, or a value that is not a plain number (an expression in braces, for example), stops the command with an error that names it. Only cards inside the folder can be changed, so the models that the corner files include from `libs.ref` (special_nfet_01v8 among them) cannot be revised this way.

The kit's corner files include those `libs.ref` models by relative paths that leave the folder (`../../../libs.ref/...`). The copy therefore keeps the kit's layout, and `--out/libs.ref` is a link to the kit's own `libs.ref`, so those includes reach the kit's files and no line but the changed value differs from the kit. The drift stage then finds exactly one model file that differs from the baseline's (`continuous/models_fet.spice`).

The copy is built in a temporary folder beside `--out` and renamed into place when it is complete. An earlier revision at `--out` is removed when the command starts, so a failed run leaves no folder there for a later step to take as done. A folder at `--out` that holds no `revision.json` is never removed. `build/` is ignored by git, so the copy is never committed.

| field of `revision.json` | contents |
|---|---|
| model, parameter | the card and the parameter changed |
| file, line | the file under the library folder and the line of the value |
| old_value, new_value, added | the value before and after, and the amount added |
| library | the revised model library, `--out/libs.tech/combined/sky130.lib.spice` |
| links | the folders beside the copy that link to the kit's own (`libs.ref`) |
| source, section | the model library copied, stored as in `run.json`, and the corner's section |
| command | the command that built the copy |

You then run a seed set on the copy and compare it with the plain run of the same set:

```
igrav devices --corner tt --set A --model-library build/revisions/nshort48_vth0_plus3mV/libs.tech/combined/sky130.lib.spice \
    --name nshort48_vth0_plus3mV
```

Card 48 of nshort_model holds W = 0.42 um to 0.55 um at L = 0.15 um to 0.18 um, and in the kit's compatibility mode W = 0.55 um takes the next card, `nshort_model.40`. Against the plain run of set A, in `make drift` for commit "Run every ngspice session and batch deck in the kit's compatibility mode, and characterise again", the mean of the 50 paired Vt differences was +3.055 mV for nfet_01v8 at W = 0.42 um and +3.040 mV at W = 0.52 um, and every other size gave bit-identical samples (0.000 mV at W = 0.65 um).

## Model cards

The kit models each device with binned cards (`.model pshort_model.40 pmos`, and so on), each for a range of W and L. Which card a size takes is read from ngspice itself. After the nominal session has loaded the deck, it runs `show m.x<n>.<transistor> : model` for every instance. ngspice prints the card with the instance's prefix (`x10:pshort_model.40`), which is taken off. `show` prints a model name in a column of 21 characters and cuts a longer one, so a name that fills the column stops the stage. So does a `show` output without a device line that names the instance, or without one model name after it. The card of every built size is kept in `run.json` and printed, and `igrav drift --expect-bin` reads it from there.

A W that lies on the edge of two cards takes the card that starts at that W, in the kit's compatibility mode (`set ngbehavior=hsa`). At tt, pfet_01v8 at W = 1.0 um takes `pshort_model.32`, which starts at 1.0 um, not `pshort_model.40`, which ends there, and pfet_01v8 and pfet_01v8_hvt at W = 0.55 um take `pshort_model.40` and `phighvt_model.40`. pfet_01v8_hvt at W = 1.0 um takes `phighvt_model.32` in the same way. `tests/device_bins.rs` holds the cards of pfet_01v8 at W = 0.84, 0.99, 1.0 and 1.01 um (the last two `pshort_model.32`), of nfet_01v8 at W = 0.52 and 0.55 um (`nshort_model.48` and `nshort_model.40`), and of special_nfet_01v8 at W = 0.36 and 0.39 um, to ngspice.

nfet_01v8 and nfet_01v8_lvt have no card at W = 0.36 um and L = 0.15 um, and ngspice stops at the first such instance with "could not find a valid modelname", after a line that names the instance. The bench then leaves that size out. Every further load of a deck in one process takes longer than the one before (4.9, 11.1 and 18.5 s for three loads of a small deck on the tt section), so the other sizes without a card are found with `ngspice -b` runs of the deck (`probe.sp` in the run folder, with its log), one size at a time, and the nominal session then loads the deck of the sizes that are left. The sizes left out are written to `not_built.csv` and `run.json`, and printed with the reason. `tests/device_bins.rs` shows both steps with nfet_01v8 and nfet_01v8_lvt at W = 0.36 um.

The bench reads no W or L limits of the cards. From the kit's files it reads only the subcircuit of each kind, the name of its transistor line (which names the instance in ngspice), its model name, and the polarity of its cards.

Every size that the tt plan cannot build must stand in `signoff/pending` as a row `project:devices:<subcircuit>/W<width>` with its reason, for example `project:devices:sky130_fd_pr__nfet_01v8/W0.36`. `tests/device_pending.rs` loads the tt deck in ngspice and fails when a size that ngspice refuses has no row, or when a row names a size that is built or not planned. With the five configured cells every size is built, so the list holds no such row.
