# Regression report: make report at commit 5c0a2c1

Written by `igrav report --out reports/regression.md --figures reports/regression --run "make report at commit 5c0a2c1" --case tt_reltol_1e-4:devices:steady:build/drift/tt_reltol_1e-4.json --case nshort48_vth0_plus3mV:devices:bin=nshort_model.48:build/drift/nshort48_vth0_plus3mV.json --case ss:devices:flagged:build/drift/ss.json --case ff:devices:flagged:build/drift/ff.json --case tt_ss:corner:flagged:build/lib/tt/igrav_lpflow_tt.lib:build/lib/ss/igrav_lpflow_ss.lib:pending=signoff/pending --case tt_ff:corner:flagged:build/lib/tt/igrav_lpflow_tt.lib:build/lib/ff/igrav_lpflow_ff.lib:pending=signoff/pending --case cells_reltol_1e-4:cells:steady:baselines/cells_tt:build/candidates/reltol_1e-4 --case cells_mismatch_1.3:cells:sigma-flagged:baselines/cells_tt:build/candidates/mismatch_1.3 --case tt_gear:devices:reported:build/drift/tt_gear.json --case cells_tt_rerun:cells:steady:baselines/cells_tt:build/candidates/tt_rerun --case cells_gear:cells:reported:baselines/cells_tt:build/candidates/gear --case cells_ngspice_models:cells:reported:baselines/cells_tt:build/candidates/ngspice_models --case cells_nshort48_vth0_plus3mV:cells:reported:baselines/cells_tt:build/candidates/nshort48_vth0_plus3mV:estimate=0.003` from the files listed under each case, inputs sha256: 9f2a327f1ec0ec893af3b8c7213f1f8231a44fa3a66e558353eb4380ce133e96

Every one of the 9 gated cases held its expectation.

| case | kind | expectation | result | moved / compared | largest change (units) |
|---|---|---|---|---|---|
| [tt_reltol_1e-4](#tt_reltol_1e-4) | devices | steady | held | 0 / 171 | -0.56 (pfet_01v8 W = 1 um L = 0.15 um, score) |
| [nshort48_vth0_plus3mV](#nshort48_vth0_plus3mv) | devices | bin=nshort_model.48 | held | 4 / 171 | -3.58 (nfet_01v8 W = 0.42 um L = 0.15 um, mean log10_ioff) |
| [ss](#ss) | devices | flagged | held | 117 / 171 | +148.63 (pfet_01v8_hvt W = 1 um L = 0.15 um, mean log10_ioff) |
| [ff](#ff) | devices | flagged | held | 115 / 171 | -118.13 (pfet_01v8_hvt W = 1 um L = 0.15 um, mean log10_ioff) |
| [tt_ss](#tt_ss) | corner | flagged | held | 593 / 1224 | +304.57 (sky130_fd_sc_hd__lpflow_clkinvkapwr_1, A to Y combinational negative_unate cell_fall, 1.500 ns, 0.5000 fF) |
| [tt_ff](#tt_ff) | corner | flagged | held | 485 / 1212 | -211.43 (sky130_fd_sc_hd__lpflow_isobufsrc_1, SLEEP to X combinational negative_unate cell_fall, 1.500 ns, 0.5000 fF) |
| [cells_reltol_1e-4](#cells_reltol_1e-4) | cells | steady | held | 0 / 160 | +0.03 (sky130_fd_sc_hd__lpflow_isobufsrc_1, A to X fall delay, 0.01000 ns, 70.36 fF) |
| [cells_mismatch_1.3](#cells_mismatch_13) | cells | sigma-flagged | held | 12 / 32 | +2.55 (sky130_fd_sc_hd__lpflow_clkinvkapwr_1, A to Y rise delay sigma, 1.500 ns, 217.0 fF) |
| [tt_gear](#tt_gear) | devices | reported | not gated | 0 / 171 | -0.56 (pfet_01v8 W = 1 um L = 0.15 um, score) |
| [cells_tt_rerun](#cells_tt_rerun) | cells | steady | held | 0 / 192 | +0.00 (sky130_fd_sc_hd__lpflow_clkbufkapwr_1, A to X fall delay, 0.01000 ns, 0.5000 fF) |
| [cells_gear](#cells_gear) | cells | reported | not gated | 0 / 192 | -0.10 (sky130_fd_sc_hd__lpflow_isobufsrc_1, A to X fall delay, 0.01000 ns, 70.36 fF) |
| [cells_ngspice_models](#cells_ngspice_models) | cells | reported | not gated | 135 / 192 | -43.88 (sky130_fd_sc_hd__lpflow_clkbufkapwr_1, A to X rise delay, 1.500 ns, 0.5000 fF) |
| [cells_nshort48_vth0_plus3mV](#cells_nshort48_vth0_plus3mv) | cells | reported | not gated | 10 / 192 | +6.01 (sky130_fd_sc_hd__lpflow_clkinvkapwr_1, A to Y fall delay, 1.500 ns, 0.5000 fF) |

| case | file | contents |
|---|---|---|
| tt_reltol_1e-4 | `build/drift/tt_reltol_1e-4.json` | drift case tt_reltol_1e-4: candidate run tt, set A (seeds 1 to 50), .option gmin=1e-18 reltol=1e-4, tests paired (seeds 1 to 50, the baseline's own) |
| nshort48_vth0_plus3mV | `build/drift/nshort48_vth0_plus3mV.json` | drift case nshort48_vth0_plus3mV: candidate run tt, set A (seeds 1 to 50), .option gmin=1e-18, tests paired (seeds 1 to 50, the baseline's own) |
| ss | `build/drift/ss.json` | drift case ss: candidate run ss, set A (seeds 1 to 50), .option gmin=1e-18, tests paired (seeds 1 to 50, the baseline's own) |
| ff | `build/drift/ff.json` | drift case ff: candidate run ff, set A (seeds 1 to 50), .option gmin=1e-18, tests paired (seeds 1 to 50, the baseline's own) |
| tt_ss | `build/lib/tt/igrav_lpflow_tt.lib` | library igrav_lpflow_tt, time_unit 1ns, 6 cells, 13 timing groups |
| tt_ss | `build/lib/ss/igrav_lpflow_ss.lib` | library igrav_lpflow_ss, time_unit 1ns, 6 cells, 13 timing groups |
| tt_ff | `build/lib/tt/igrav_lpflow_tt.lib` | library igrav_lpflow_tt, time_unit 1ns, 6 cells, 13 timing groups |
| tt_ff | `build/lib/ff/igrav_lpflow_ff.lib` | library igrav_lpflow_ff, time_unit 1ns, 6 cells, 13 timing groups |
| cells_reltol_1e-4 | `baselines/cells_tt` | cell run baseline at tt: 6 cells, 50 samples on seeds 1 to 50, ngspice-45 : Circuit level simulation program, run by `igrav cell-baseline --corner tt --jobs 2` (2 jobs, 361.9 s) |
| cells_reltol_1e-4 | `build/candidates/reltol_1e-4` | cell run reltol_1e-4 at tt: 5 cells, 50 samples on seeds 1 to 50, ngspice-45 : Circuit level simulation program, run by `igrav candidate --corner tt --name reltol_1e-4 --baseline baselines/cells_tt --option reltol=1e-4 --cells sky130_fd_sc_hd__lpflow_clkbufkapwr_1,sky130_fd_sc_hd__lpflow_clkinvkapwr_1,sky130_fd_sc_hd__lpflow_inputiso0p_1,sky130_fd_sc_hd__lpflow_inputiso1p_1,sky130_fd_sc_hd__lpflow_isobufsrc_1 --jobs 4` (4 jobs, 158.6 s) |
| cells_mismatch_1.3 | `baselines/cells_tt` | cell run baseline at tt: 6 cells, 50 samples on seeds 1 to 50, ngspice-45 : Circuit level simulation program, run by `igrav cell-baseline --corner tt --jobs 2` (2 jobs, 361.9 s) |
| cells_mismatch_1.3 | `build/candidates/mismatch_1.3` | cell run mismatch_1.3 at tt: 1 cells, 50 samples on seeds 1 to 50, ngspice-45 : Circuit level simulation program, run by `igrav candidate --corner tt --name mismatch_1.3 --baseline baselines/cells_tt --param mismatch_factor=1.3 --cells sky130_fd_sc_hd__lpflow_clkinvkapwr_1 --jobs 4` (4 jobs, 23.9 s) |
| tt_gear | `build/drift/tt_gear.json` | drift case tt_gear: candidate run tt, set A (seeds 1 to 50), .option gmin=1e-18 method=gear, tests paired (seeds 1 to 50, the baseline's own) |
| cells_tt_rerun | `baselines/cells_tt` | cell run baseline at tt: 6 cells, 50 samples on seeds 1 to 50, ngspice-45 : Circuit level simulation program, run by `igrav cell-baseline --corner tt --jobs 2` (2 jobs, 361.9 s) |
| cells_tt_rerun | `build/candidates/tt_rerun` | cell run tt_rerun at tt: 6 cells, 50 samples on seeds 1 to 50, ngspice-45 : Circuit level simulation program, run by `igrav candidate --corner tt --name tt_rerun --baseline baselines/cells_tt --jobs 4` (4 jobs, 190.9 s) |
| cells_gear | `baselines/cells_tt` | cell run baseline at tt: 6 cells, 50 samples on seeds 1 to 50, ngspice-45 : Circuit level simulation program, run by `igrav cell-baseline --corner tt --jobs 2` (2 jobs, 361.9 s) |
| cells_gear | `build/candidates/gear` | cell run gear at tt: 6 cells, 50 samples on seeds 1 to 50, ngspice-45 : Circuit level simulation program, run by `igrav candidate --corner tt --name gear --baseline baselines/cells_tt --option method=gear --jobs 4` (4 jobs, 262.3 s) |
| cells_ngspice_models | `baselines/cells_tt` | cell run baseline at tt: 6 cells, 50 samples on seeds 1 to 50, ngspice-45 : Circuit level simulation program, run by `igrav cell-baseline --corner tt --jobs 2` (2 jobs, 361.9 s) |
| cells_ngspice_models | `build/candidates/ngspice_models` | cell run ngspice_models at tt: 6 cells, 50 samples on seeds 1 to 50, ngspice-45 : Circuit level simulation program, run by `igrav candidate --corner tt --name ngspice_models --baseline baselines/cells_tt --model-library /opt/pdk/sky130A/libs.tech/ngspice/sky130.lib.spice --jobs 4` (4 jobs, 444.1 s) |
| cells_nshort48_vth0_plus3mV | `baselines/cells_tt` | cell run baseline at tt: 6 cells, 50 samples on seeds 1 to 50, ngspice-45 : Circuit level simulation program, run by `igrav cell-baseline --corner tt --jobs 2` (2 jobs, 361.9 s) |
| cells_nshort48_vth0_plus3mV | `build/candidates/nshort48_vth0_plus3mV` | cell run nshort48_vth0_plus3mV at tt: 6 cells, 50 samples on seeds 1 to 50, ngspice-45 : Circuit level simulation program, run by `igrav candidate --corner tt --name nshort48_vth0_plus3mV --baseline baselines/cells_tt --model-library build/revisions/nshort48_vth0_plus3mV/libs.tech/combined/sky130.lib.spice --jobs 4` (4 jobs, 196.1 s) |

## Bounds

Each change is given in units of its bound: the signed change divided by the change allowed on its side, so a figure past its bound lies beyond -1 or +1. A floor is a least width, so the allowed change is the larger of the statistical bound and the floor. Each histogram counts every comparison of its case in bins of 0.25 units, which mirror about zero so that a change of exactly one bound falls within it.

| figure | allowed change |
|---|---|
| nominal delay or transition | 1% of the baseline value or 0.5 ps, the larger |
| sigma, candidate on the baseline's seeds | the standard deviation at which Pitman-Morgan's test of the paired samples reaches 99%, or 0.5 ps, the larger |
| sigma, candidate on other seeds or a Liberty value | the standard deviation at the edge of the 99% F interval for the two sample counts, or 0.5 ps, the larger |
| device score | the drift stage's threshold over set B's mean score s_BA, on both sides; only a rise past it counts, so a score below s_BA is no change however far it lies |
| device metric mean | the drift stage's bound of the mean test |
| device metric spread | as for sigma, with the drift stage's floor and level; a test below its floor took no statistic and is given against the floor |

## tt_reltol_1e-4

A devices case, expected steady: held (drifted sizes: none).

| counted | past the bound | compared |
|---|---|---|
| device sizes | 0 | 19 |
| comparisons | 0 | 171 |

The largest change in units of its bound is -0.56 (pfet_01v8 W = 1 um L = 0.15 um, score).

The drift stage judged `build/devices/tt/reltol_1e-4/samples.csv` against `baselines/tt.json` (baseline corner tt), with tests paired (seeds 1 to 50, the baseline's own).

| against the baseline's runs |
|---|
| options added: reltol=1e-4 |

| device size | verdict | score (units) | largest mean change (units) | largest sd change (units) |
|---|---|---|---|---|
| nfet_01v8 W = 0.42 um L = 0.15 um | steady | +0.11 (score) | +0.00 (mean ion_ua) | -0.00 (sd ion_ua) |
| nfet_01v8 W = 0.52 um L = 0.15 um | steady | +0.06 (score) | +0.00 (mean ion_ua) | -0.00 (sd ion_ua) |
| nfet_01v8 W = 0.65 um L = 0.15 um | steady | -0.06 (score) | -0.00 (mean ion_ua) | +0.00 (sd vt_mv) |
| nfet_01v8_lvt W = 0.42 um L = 0.15 um | steady | +0.05 (score) | +0.00 (mean ion_ua) | -0.00 (sd ion_ua) |
| nfet_01v8_lvt W = 0.52 um L = 0.15 um | steady | +0.05 (score) | +0.00 (mean ion_ua) | -0.00 (sd ion_ua) |
| nfet_01v8_lvt W = 0.65 um L = 0.15 um | steady | -0.12 (score) | -0.00 (mean ion_ua) | +0.00 (sd ion_ua) |
| pfet_01v8 W = 0.42 um L = 0.15 um | steady | +0.19 (score) | -0.00 (mean ion_ua) | -0.00 (sd ion_ua) |
| pfet_01v8 W = 0.55 um L = 0.15 um | steady | -0.12 (score) | +0.00 (mean ion_ua) | -0.00 (sd ion_ua) |
| pfet_01v8 W = 0.64 um L = 0.15 um | steady | +0.18 (score) | +0.00 (mean ion_ua) | -0.00 (sd ion_ua) |
| pfet_01v8 W = 0.79 um L = 0.15 um | steady | -0.18 (score) | -0.00 (mean ion_ua) | +0.00 (sd ion_ua) |
| pfet_01v8 W = 0.84 um L = 0.15 um | steady | +0.33 (score) | +0.00 (mean ion_ua) | -0.00 (sd ion_ua) |
| pfet_01v8 W = 1 um L = 0.15 um | steady | -0.56 (score) | +0.00 (mean ion_ua) | +0.00 (sd ion_ua) |
| pfet_01v8_hvt W = 0.42 um L = 0.15 um | steady | -0.18 (score) | +0.00 (mean ion_ua) | -0.00 (sd ion_ua) |
| pfet_01v8_hvt W = 0.55 um L = 0.15 um | steady | -0.15 (score) | +0.00 (mean vt_mv) | +0.00 (sd ion_ua) |
| pfet_01v8_hvt W = 0.64 um L = 0.15 um | steady | -0.23 (score) | -0.00 (mean ion_ua) | +0.00 (sd ion_ua) |
| pfet_01v8_hvt W = 0.79 um L = 0.15 um | steady | -0.35 (score) | +0.00 (mean ion_ua) | +0.00 (sd ion_ua) |
| pfet_01v8_hvt W = 0.84 um L = 0.15 um | steady | -0.16 (score) | +0.00 (mean ion_ua) | +0.00 (sd vt_mv) |
| pfet_01v8_hvt W = 1 um L = 0.15 um | steady | -0.29 (score) | +0.00 (mean vt_mv) | +0.00 (sd ion_ua) |
| special_nfet_01v8 W = 0.36 um L = 0.15 um | steady | -0.42 (score) | +0.00 (mean vt_mv) | +0.00 (sd vt_mv) |

No test of any size is past its bound.

![Changes of tt_reltol_1e-4 in units of their bound](regression/tt_reltol_1e-4.svg)

171 comparisons lie in 8 bins from -1 to 1 units, 0 of them past their bound.

## nshort48_vth0_plus3mV

A devices case, expected bin=nshort_model.48: held (sizes of nshort_model.48: nfet_01v8 W = 0.42 um L = 0.15 um, nfet_01v8 W = 0.52 um L = 0.15 um; drifted sizes: nfet_01v8 W = 0.42 um L = 0.15 um, nfet_01v8 W = 0.52 um L = 0.15 um).

| counted | past the bound | compared |
|---|---|---|
| device sizes | 2 | 19 |
| comparisons | 4 | 171 |

The largest change in units of its bound is -3.58 (nfet_01v8 W = 0.42 um L = 0.15 um, mean log10_ioff).

The drift stage judged `build/devices/tt/nshort48_vth0_plus3mV/samples.csv` against `baselines/tt.json` (baseline corner tt), with tests paired (seeds 1 to 50, the baseline's own).

| against the baseline's runs |
|---|
| model library build/revisions/nshort48_vth0_plus3mV/libs.tech/combined/sky130.lib.spice instead of $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice |
| 1 of 281 model files differ from the baseline's (continuous/models_fet.spice) |

| device size | verdict | score (units) | largest mean change (units) | largest sd change (units) |
|---|---|---|---|---|
| nfet_01v8 W = 0.42 um L = 0.15 um | drift (mean vt_mv, mean log10_ioff) | +0.11 (score) | -3.58 (mean log10_ioff) | +0.01 (sd vt_mv) |
| nfet_01v8 W = 0.52 um L = 0.15 um | drift (mean vt_mv, mean log10_ioff) | +0.07 (score) | -3.47 (mean log10_ioff) | +0.01 (sd vt_mv) |
| nfet_01v8 W = 0.65 um L = 0.15 um | steady | -0.06 (score) | +0.00 (mean vt_mv) | +0.00 (sd vt_mv) |
| nfet_01v8_lvt W = 0.42 um L = 0.15 um | steady | +0.05 (score) | +0.00 (mean vt_mv) | +0.00 (sd vt_mv) |
| nfet_01v8_lvt W = 0.52 um L = 0.15 um | steady | +0.05 (score) | +0.00 (mean vt_mv) | +0.00 (sd vt_mv) |
| nfet_01v8_lvt W = 0.65 um L = 0.15 um | steady | -0.12 (score) | +0.00 (mean vt_mv) | +0.00 (sd vt_mv) |
| pfet_01v8 W = 0.42 um L = 0.15 um | steady | +0.19 (score) | +0.00 (mean vt_mv) | +0.00 (sd vt_mv) |
| pfet_01v8 W = 0.55 um L = 0.15 um | steady | -0.12 (score) | +0.00 (mean vt_mv) | +0.00 (sd vt_mv) |
| pfet_01v8 W = 0.64 um L = 0.15 um | steady | +0.18 (score) | +0.00 (mean vt_mv) | +0.00 (sd vt_mv) |
| pfet_01v8 W = 0.79 um L = 0.15 um | steady | -0.18 (score) | +0.00 (mean vt_mv) | +0.00 (sd vt_mv) |
| pfet_01v8 W = 0.84 um L = 0.15 um | steady | +0.33 (score) | +0.00 (mean vt_mv) | +0.00 (sd vt_mv) |
| pfet_01v8 W = 1 um L = 0.15 um | steady | -0.56 (score) | +0.00 (mean vt_mv) | +0.00 (sd vt_mv) |
| pfet_01v8_hvt W = 0.42 um L = 0.15 um | steady | -0.18 (score) | +0.00 (mean vt_mv) | +0.00 (sd vt_mv) |
| pfet_01v8_hvt W = 0.55 um L = 0.15 um | steady | -0.15 (score) | +0.00 (mean vt_mv) | +0.00 (sd vt_mv) |
| pfet_01v8_hvt W = 0.64 um L = 0.15 um | steady | -0.23 (score) | +0.00 (mean vt_mv) | +0.00 (sd vt_mv) |
| pfet_01v8_hvt W = 0.79 um L = 0.15 um | steady | -0.35 (score) | +0.00 (mean vt_mv) | +0.00 (sd vt_mv) |
| pfet_01v8_hvt W = 0.84 um L = 0.15 um | steady | -0.16 (score) | +0.00 (mean vt_mv) | +0.00 (sd vt_mv) |
| pfet_01v8_hvt W = 1 um L = 0.15 um | steady | -0.29 (score) | +0.00 (mean vt_mv) | +0.00 (sd vt_mv) |
| special_nfet_01v8 W = 0.36 um L = 0.15 um | steady | -0.42 (score) | +0.00 (mean vt_mv) | +0.00 (sd vt_mv) |

| device size | test | baseline | candidate | change | bound | units | unit | test detail |
|---|---|---|---|---|---|---|---|---|
| nfet_01v8 W = 0.42 um L = 0.15 um | mean log10_ioff | -13.46 | -13.50 | -0.03583 | 0.01000 | -3.58 | decade | paired, floor 0.01000 |
| nfet_01v8 W = 0.52 um L = 0.15 um | mean log10_ioff | -13.20 | -13.23 | -0.03472 | 0.01000 | -3.47 | decade | paired, floor 0.01000 |
| nfet_01v8 W = 0.42 um L = 0.15 um | mean vt_mv | 602.6 | 605.6 | +3.055 | 1.000 | +3.06 | mV | paired, floor 1.000 |
| nfet_01v8 W = 0.52 um L = 0.15 um | mean vt_mv | 603.9 | 606.9 | +3.040 | 1.000 | +3.04 | mV | paired, floor 1.000 |

![Changes of nshort48_vth0_plus3mV in units of their bound](regression/nshort48_vth0_plus3mV.svg)

171 comparisons lie in 32 bins from -4 to 4 units, 4 of them past their bound.

## ss

A devices case, expected flagged: held (19 of 19 sizes drifted).

| counted | past the bound | compared |
|---|---|---|
| device sizes | 19 | 19 |
| comparisons | 117 | 171 |

The largest change in units of its bound is +148.63 (pfet_01v8_hvt W = 1 um L = 0.15 um, mean log10_ioff).

The drift stage judged `build/devices/ss/A/samples.csv` against `baselines/tt.json` (baseline corner tt), with tests paired (seeds 1 to 50, the baseline's own).

| against the baseline's runs |
|---|
| corner ss instead of tt |
| 18 of 290 model files differ from the baseline's ($PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__esd_nfet_01v8__ss.corner.spice, $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__esd_nfet_01v8__tt.corner.spice, $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__rf_nfet_01v8_b__ss.corner.spice, ...) |

| device size | verdict | score (units) | largest mean change (units) | largest sd change (units) |
|---|---|---|---|---|
| nfet_01v8 W = 0.42 um L = 0.15 um | drift (score, mean vt_mv, mean log10_ioff, mean ion_ua, mean ss_mv_per_dec, variance log10_ioff, variance ion_ua) | +13.87 (score) | -20.00 (mean ion_ua) | -2.85 (sd log10_ioff) |
| nfet_01v8 W = 0.52 um L = 0.15 um | drift (score, mean vt_mv, mean log10_ioff, mean ion_ua, mean ss_mv_per_dec, variance log10_ioff) | +15.17 (score) | +33.53 (mean ss_mv_per_dec) | -2.93 (sd log10_ioff) |
| nfet_01v8 W = 0.65 um L = 0.15 um | drift (score, mean vt_mv, mean log10_ioff, mean ion_ua, mean ss_mv_per_dec, variance log10_ioff) | +20.10 (score) | +46.62 (mean log10_ioff) | -2.95 (sd log10_ioff) |
| nfet_01v8_lvt W = 0.42 um L = 0.15 um | drift (score, mean vt_mv, mean log10_ioff, mean ion_ua, mean ss_mv_per_dec, variance log10_ioff) | +33.30 (score) | +49.67 (mean log10_ioff) | -2.94 (sd log10_ioff) |
| nfet_01v8_lvt W = 0.52 um L = 0.15 um | drift (score, mean vt_mv, mean log10_ioff, mean ion_ua, mean ss_mv_per_dec, variance log10_ioff) | +38.10 (score) | +55.88 (mean log10_ioff) | -2.95 (sd log10_ioff) |
| nfet_01v8_lvt W = 0.65 um L = 0.15 um | drift (score, mean vt_mv, mean log10_ioff, mean ion_ua, mean ss_mv_per_dec, variance log10_ioff) | +40.05 (score) | +57.69 (mean log10_ioff) | -2.96 (sd log10_ioff) |
| pfet_01v8 W = 0.42 um L = 0.15 um | drift (score, mean vt_mv, mean log10_ioff, mean ion_ua, mean ss_mv_per_dec, variance log10_ioff, variance ss_mv_per_dec) | +40.41 (score) | -65.28 (mean vt_mv) | -2.98 (sd log10_ioff) |
| pfet_01v8 W = 0.55 um L = 0.15 um | drift (score, mean vt_mv, mean log10_ioff, mean ion_ua, mean ss_mv_per_dec, variance log10_ioff) | +28.83 (score) | -68.03 (mean vt_mv) | -2.99 (sd log10_ioff) |
| pfet_01v8 W = 0.64 um L = 0.15 um | drift (score, mean vt_mv, mean log10_ioff, mean ion_ua, mean ss_mv_per_dec, variance log10_ioff) | +23.73 (score) | +69.72 (mean log10_ioff) | -2.96 (sd log10_ioff) |
| pfet_01v8 W = 0.79 um L = 0.15 um | drift (score, mean vt_mv, mean log10_ioff, mean ion_ua, mean ss_mv_per_dec, variance log10_ioff) | +32.03 (score) | +83.52 (mean log10_ioff) | -2.06 (sd log10_ioff) |
| pfet_01v8 W = 0.84 um L = 0.15 um | drift (score, mean vt_mv, mean log10_ioff, mean ion_ua, mean ss_mv_per_dec, variance log10_ioff) | +28.52 (score) | +82.25 (mean log10_ioff) | -2.19 (sd log10_ioff) |
| pfet_01v8 W = 1 um L = 0.15 um | drift (score, mean vt_mv, mean log10_ioff, mean ion_ua, mean ss_mv_per_dec, variance log10_ioff) | +67.23 (score) | +80.17 (mean log10_ioff) | -1.17 (sd log10_ioff) |
| pfet_01v8_hvt W = 0.42 um L = 0.15 um | drift (score, mean vt_mv, mean log10_ioff, mean ion_ua, mean ss_mv_per_dec, variance log10_ioff) | +32.55 (score) | +69.07 (mean log10_ioff) | -2.98 (sd log10_ioff) |
| pfet_01v8_hvt W = 0.55 um L = 0.15 um | drift (score, mean vt_mv, mean log10_ioff, mean ion_ua, mean ss_mv_per_dec, variance log10_ioff) | +41.48 (score) | +102.93 (mean log10_ioff) | -2.98 (sd log10_ioff) |
| pfet_01v8_hvt W = 0.64 um L = 0.15 um | drift (score, mean vt_mv, mean log10_ioff, mean ion_ua, mean ss_mv_per_dec, variance log10_ioff) | +40.82 (score) | +106.81 (mean log10_ioff) | -2.98 (sd log10_ioff) |
| pfet_01v8_hvt W = 0.79 um L = 0.15 um | drift (score, mean vt_mv, mean log10_ioff, mean ion_ua, mean ss_mv_per_dec, variance log10_ioff) | +38.97 (score) | +107.71 (mean log10_ioff) | -2.98 (sd log10_ioff) |
| pfet_01v8_hvt W = 0.84 um L = 0.15 um | drift (score, mean vt_mv, mean log10_ioff, mean ion_ua, mean ss_mv_per_dec, variance log10_ioff) | +44.35 (score) | +122.23 (mean log10_ioff) | -2.97 (sd log10_ioff) |
| pfet_01v8_hvt W = 1 um L = 0.15 um | drift (score, mean vt_mv, mean log10_ioff, mean ion_ua, mean ss_mv_per_dec, variance log10_ioff) | +53.20 (score) | +148.63 (mean log10_ioff) | -2.97 (sd log10_ioff) |
| special_nfet_01v8 W = 0.36 um L = 0.15 um | drift (score, mean vt_mv, mean log10_ioff, mean ion_ua, mean ss_mv_per_dec, variance vt_mv, variance log10_ioff) | +32.12 (score) | +87.29 (mean vt_mv) | -3.02 (sd log10_ioff) |

The 25 largest of the 117 figures past their bound are listed, and the histogram counts every one.

| device size | test | baseline | candidate | change | bound | units | unit | test detail |
|---|---|---|---|---|---|---|---|---|
| pfet_01v8_hvt W = 1 um L = 0.15 um | mean log10_ioff | -14.35 | -12.37 | +1.978 | 0.01331 | +148.63 | decade | paired, floor 0.01000 |
| pfet_01v8_hvt W = 0.84 um L = 0.15 um | mean log10_ioff | -14.26 | -12.35 | +1.914 | 0.01566 | +122.23 | decade | paired, floor 0.01000 |
| pfet_01v8_hvt W = 0.79 um L = 0.15 um | mean log10_ioff | -14.23 | -12.34 | +1.890 | 0.01755 | +107.71 | decade | paired, floor 0.01000 |
| pfet_01v8_hvt W = 0.64 um L = 0.15 um | mean log10_ioff | -14.20 | -12.38 | +1.822 | 0.01706 | +106.81 | decade | paired, floor 0.01000 |
| pfet_01v8_hvt W = 0.55 um L = 0.15 um | mean log10_ioff | -14.21 | -12.42 | +1.792 | 0.01741 | +102.93 | decade | paired, floor 0.01000 |
| special_nfet_01v8 W = 0.36 um L = 0.15 um | mean vt_mv | 577.0 | 664.3 | +87.29 | 1.000 | +87.29 | mV | paired, floor 1.000 |
| pfet_01v8 W = 0.79 um L = 0.15 um | mean log10_ioff | -9.708 | -8.873 | +0.8352 | 0.01000 | +83.52 | decade | paired, floor 0.01000 |
| pfet_01v8 W = 0.84 um L = 0.15 um | mean log10_ioff | -9.682 | -8.860 | +0.8225 | 0.01000 | +82.25 | decade | paired, floor 0.01000 |
| pfet_01v8 W = 1 um L = 0.15 um | mean log10_ioff | -9.560 | -8.758 | +0.8017 | 0.01000 | +80.17 | decade | paired, floor 0.01000 |
| pfet_01v8 W = 0.64 um L = 0.15 um | mean log10_ioff | -9.949 | -9.036 | +0.9126 | 0.01309 | +69.72 | decade | paired, floor 0.01000 |
| pfet_01v8_hvt W = 0.42 um L = 0.15 um | mean log10_ioff | -14.55 | -13.10 | +1.444 | 0.02090 | +69.07 | decade | paired, floor 0.01000 |
| pfet_01v8 W = 0.55 um L = 0.15 um | mean vt_mv | 565.6 | 497.6 | -68.03 | 1.000 | -68.03 | mV | paired, floor 1.000 |
| pfet_01v8 W = 1 um L = 0.15 um | score | 3.591 | 524.0 | +520.4 | 7.742 | +67.23 | nat | threshold 11.333, one-sided |
| pfet_01v8 W = 0.55 um L = 0.15 um | mean log10_ioff | -10.17 | -9.188 | +0.9853 | 0.01474 | +66.86 | decade | paired, floor 0.01000 |
| pfet_01v8 W = 0.42 um L = 0.15 um | mean vt_mv | 619.6 | 554.4 | -65.28 | 1.000 | -65.28 | mV | paired, floor 1.000 |
| pfet_01v8 W = 0.64 um L = 0.15 um | mean vt_mv | 547.2 | 482.4 | -64.81 | 1.000 | -64.81 | mV | paired, floor 1.000 |
| pfet_01v8 W = 0.79 um L = 0.15 um | mean vt_mv | 528.1 | 468.3 | -59.84 | 1.000 | -59.84 | mV | paired, floor 1.000 |
| pfet_01v8 W = 0.84 um L = 0.15 um | mean vt_mv | 527.6 | 469.1 | -58.49 | 1.000 | -58.49 | mV | paired, floor 1.000 |
| pfet_01v8 W = 1 um L = 0.15 um | mean vt_mv | 520.6 | 462.9 | -57.70 | 1.000 | -57.70 | mV | paired, floor 1.000 |
| pfet_01v8 W = 0.55 um L = 0.15 um | mean ss_mv_per_dec | 110.6 | 139.4 | +28.85 | 0.5000 | +57.69 | mV/dec | paired, floor 0.5000 |
| nfet_01v8_lvt W = 0.65 um L = 0.15 um | mean log10_ioff | -11.75 | -10.88 | +0.8728 | 0.01513 | +57.69 | decade | paired, floor 0.01000 |
| nfet_01v8_lvt W = 0.52 um L = 0.15 um | mean log10_ioff | -11.93 | -11.09 | +0.8449 | 0.01512 | +55.88 | decade | paired, floor 0.01000 |
| pfet_01v8_hvt W = 1 um L = 0.15 um | score | 3.122 | 3942 | +3939 | 74.05 | +53.20 | nat | threshold 77.169, one-sided |
| special_nfet_01v8 W = 0.36 um L = 0.15 um | mean ss_mv_per_dec | 82.95 | 109.5 | +26.51 | 0.5000 | +53.03 | mV/dec | paired, floor 0.5000 |
| pfet_01v8 W = 0.64 um L = 0.15 um | mean ss_mv_per_dec | 116.3 | 142.5 | +26.12 | 0.5000 | +52.24 | mV/dec | paired, floor 0.5000 |

![Changes of ss in units of their bound](regression/ss.svg)

171 comparisons lie in 872 bins from -69 to 149 units, 117 of them past their bound.

## ff

A devices case, expected flagged: held (19 of 19 sizes drifted).

| counted | past the bound | compared |
|---|---|---|
| device sizes | 19 | 19 |
| comparisons | 115 | 171 |

The largest change in units of its bound is -118.13 (pfet_01v8_hvt W = 1 um L = 0.15 um, mean log10_ioff).

The drift stage judged `build/devices/ff/A/samples.csv` against `baselines/tt.json` (baseline corner tt), with tests paired (seeds 1 to 50, the baseline's own).

| against the baseline's runs |
|---|
| corner ff instead of tt |
| 18 of 290 model files differ from the baseline's ($PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__esd_nfet_01v8__ff.corner.spice, $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__esd_nfet_01v8__tt.corner.spice, $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__rf_nfet_01v8_b__ff.corner.spice, ...) |

| device size | verdict | score (units) | largest mean change (units) | largest sd change (units) |
|---|---|---|---|---|
| nfet_01v8 W = 0.42 um L = 0.15 um | drift (score, mean vt_mv, mean log10_ioff, mean ion_ua, mean ss_mv_per_dec, variance log10_ioff) | +10.16 (score) | -28.43 (mean ss_mv_per_dec) | +2.62 (sd log10_ioff) |
| nfet_01v8 W = 0.52 um L = 0.15 um | drift (score, mean vt_mv, mean log10_ioff, mean ion_ua, mean ss_mv_per_dec, variance log10_ioff) | +13.16 (score) | -37.97 (mean ss_mv_per_dec) | +2.57 (sd log10_ioff) |
| nfet_01v8 W = 0.65 um L = 0.15 um | drift (score, mean vt_mv, mean log10_ioff, mean ion_ua, mean ss_mv_per_dec, variance log10_ioff) | +18.25 (score) | -43.68 (mean log10_ioff) | +2.60 (sd log10_ioff) |
| nfet_01v8_lvt W = 0.42 um L = 0.15 um | drift (score, mean vt_mv, mean log10_ioff, mean ion_ua, mean ss_mv_per_dec, variance log10_ioff) | +27.27 (score) | -56.02 (mean log10_ioff) | +2.59 (sd log10_ioff) |
| nfet_01v8_lvt W = 0.52 um L = 0.15 um | drift (score, mean vt_mv, mean log10_ioff, mean ion_ua, mean ss_mv_per_dec, variance log10_ioff) | +30.07 (score) | -57.74 (mean log10_ioff) | +2.58 (sd log10_ioff) |
| nfet_01v8_lvt W = 0.65 um L = 0.15 um | drift (score, mean vt_mv, mean log10_ioff, mean ion_ua, mean ss_mv_per_dec, variance log10_ioff) | +30.48 (score) | -54.72 (mean log10_ioff) | +2.57 (sd log10_ioff) |
| pfet_01v8 W = 0.42 um L = 0.15 um | drift (score, mean vt_mv, mean log10_ioff, mean ion_ua, mean ss_mv_per_dec, variance log10_ioff) | +15.50 (score) | -43.79 (mean log10_ioff) | +2.58 (sd log10_ioff) |
| pfet_01v8 W = 0.55 um L = 0.15 um | drift (score, mean vt_mv, mean log10_ioff, mean ion_ua, mean ss_mv_per_dec, variance log10_ioff, variance ss_mv_per_dec) | +29.71 (score) | -91.22 (mean log10_ioff) | +2.43 (sd log10_ioff) |
| pfet_01v8 W = 0.64 um L = 0.15 um | drift (score, mean vt_mv, mean log10_ioff, mean ion_ua, mean ss_mv_per_dec, variance log10_ioff) | +45.77 (score) | -86.15 (mean log10_ioff) | +1.59 (sd log10_ioff) |
| pfet_01v8 W = 0.79 um L = 0.15 um | drift (score, mean vt_mv, mean log10_ioff, mean ion_ua, mean ss_mv_per_dec, variance ss_mv_per_dec) | +65.31 (score) | -77.63 (mean log10_ioff) | -1.58 (sd ss_mv_per_dec) |
| pfet_01v8 W = 0.84 um L = 0.15 um | drift (score, mean vt_mv, mean log10_ioff, mean ion_ua, mean ss_mv_per_dec, variance ss_mv_per_dec) | +68.52 (score) | -75.82 (mean log10_ioff) | -1.65 (sd ss_mv_per_dec) |
| pfet_01v8 W = 1 um L = 0.15 um | drift (score, mean vt_mv, mean log10_ioff, mean ion_ua, mean ss_mv_per_dec, variance ss_mv_per_dec) | +70.60 (score) | -70.83 (mean log10_ioff) | -1.84 (sd ss_mv_per_dec) |
| pfet_01v8_hvt W = 0.42 um L = 0.15 um | drift (score, mean vt_mv, mean log10_ioff, mean ion_ua, mean ss_mv_per_dec, variance log10_ioff) | +26.30 (score) | -62.08 (mean log10_ioff) | +2.56 (sd log10_ioff) |
| pfet_01v8_hvt W = 0.55 um L = 0.15 um | drift (score, mean vt_mv, mean log10_ioff, mean ion_ua, mean ss_mv_per_dec, variance log10_ioff) | +34.30 (score) | -88.07 (mean log10_ioff) | +2.56 (sd log10_ioff) |
| pfet_01v8_hvt W = 0.64 um L = 0.15 um | drift (score, mean vt_mv, mean log10_ioff, mean ion_ua, mean ss_mv_per_dec, variance log10_ioff) | +34.32 (score) | -92.02 (mean log10_ioff) | +2.56 (sd log10_ioff) |
| pfet_01v8_hvt W = 0.79 um L = 0.15 um | drift (score, mean vt_mv, mean log10_ioff, mean ion_ua, mean ss_mv_per_dec, variance log10_ioff) | +32.86 (score) | -88.85 (mean log10_ioff) | +2.57 (sd log10_ioff) |
| pfet_01v8_hvt W = 0.84 um L = 0.15 um | drift (score, mean vt_mv, mean log10_ioff, mean ion_ua, mean ss_mv_per_dec, variance log10_ioff) | +36.66 (score) | -98.77 (mean log10_ioff) | +2.57 (sd log10_ioff) |
| pfet_01v8_hvt W = 1 um L = 0.15 um | drift (score, mean vt_mv, mean log10_ioff, mean ion_ua, mean ss_mv_per_dec, variance log10_ioff) | +42.20 (score) | -118.13 (mean log10_ioff) | +2.57 (sd log10_ioff) |
| special_nfet_01v8 W = 0.36 um L = 0.15 um | drift (score, mean vt_mv, mean log10_ioff, mean ion_ua, mean ss_mv_per_dec, variance log10_ioff) | +23.48 (score) | -74.51 (mean vt_mv) | +2.58 (sd log10_ioff) |

The 25 largest of the 115 figures past their bound are listed, and the histogram counts every one.

| device size | test | baseline | candidate | change | bound | units | unit | test detail |
|---|---|---|---|---|---|---|---|---|
| pfet_01v8_hvt W = 1 um L = 0.15 um | mean log10_ioff | -14.35 | -16.49 | -2.145 | 0.01816 | -118.13 | decade | paired, floor 0.01000 |
| pfet_01v8_hvt W = 0.84 um L = 0.15 um | mean log10_ioff | -14.26 | -16.36 | -2.098 | 0.02124 | -98.77 | decade | paired, floor 0.01000 |
| pfet_01v8_hvt W = 0.64 um L = 0.15 um | mean log10_ioff | -14.20 | -16.33 | -2.130 | 0.02315 | -92.02 | decade | paired, floor 0.01000 |
| pfet_01v8 W = 0.55 um L = 0.15 um | mean log10_ioff | -10.17 | -11.12 | -0.9464 | 0.01038 | -91.22 | decade | paired, floor 0.01000 |
| pfet_01v8_hvt W = 0.79 um L = 0.15 um | mean log10_ioff | -14.23 | -16.35 | -2.115 | 0.02381 | -88.85 | decade | paired, floor 0.01000 |
| pfet_01v8_hvt W = 0.55 um L = 0.15 um | mean log10_ioff | -14.21 | -16.29 | -2.077 | 0.02358 | -88.07 | decade | paired, floor 0.01000 |
| pfet_01v8 W = 0.64 um L = 0.15 um | mean log10_ioff | -9.949 | -10.81 | -0.8615 | 0.01000 | -86.15 | decade | paired, floor 0.01000 |
| pfet_01v8 W = 0.79 um L = 0.15 um | mean log10_ioff | -9.708 | -10.48 | -0.7763 | 0.01000 | -77.63 | decade | paired, floor 0.01000 |
| pfet_01v8 W = 0.84 um L = 0.15 um | mean log10_ioff | -9.682 | -10.44 | -0.7582 | 0.01000 | -75.82 | decade | paired, floor 0.01000 |
| special_nfet_01v8 W = 0.36 um L = 0.15 um | mean vt_mv | 577.0 | 502.5 | -74.51 | 1.000 | -74.51 | mV | paired, floor 1.000 |
| pfet_01v8 W = 1 um L = 0.15 um | mean log10_ioff | -9.560 | -10.27 | -0.7083 | 0.01000 | -70.83 | decade | paired, floor 0.01000 |
| pfet_01v8 W = 1 um L = 0.15 um | score | 3.591 | 1345 | +1341 | 19.00 | +70.60 | nat | threshold 22.589, one-sided |
| pfet_01v8 W = 0.84 um L = 0.15 um | score | 3.355 | 1252 | +1249 | 18.22 | +68.52 | nat | threshold 21.576, one-sided |
| pfet_01v8 W = 0.79 um L = 0.15 um | score | 3.481 | 1365 | +1362 | 20.85 | +65.31 | nat | threshold 24.334, one-sided |
| pfet_01v8_hvt W = 0.42 um L = 0.15 um | mean log10_ioff | -14.55 | -16.36 | -1.808 | 0.02913 | -62.08 | decade | paired, floor 0.01000 |
| nfet_01v8_lvt W = 0.52 um L = 0.15 um | mean log10_ioff | -11.93 | -13.16 | -1.230 | 0.02130 | -57.74 | decade | paired, floor 0.01000 |
| nfet_01v8_lvt W = 0.42 um L = 0.15 um | mean log10_ioff | -12.07 | -13.37 | -1.300 | 0.02321 | -56.02 | decade | paired, floor 0.01000 |
| nfet_01v8_lvt W = 0.65 um L = 0.15 um | mean log10_ioff | -11.75 | -12.90 | -1.149 | 0.02100 | -54.72 | decade | paired, floor 0.01000 |
| pfet_01v8 W = 0.64 um L = 0.15 um | score | 3.346 | 1386 | +1382 | 30.20 | +45.77 | nat | threshold 33.544, one-sided |
| pfet_01v8 W = 0.42 um L = 0.15 um | mean log10_ioff | -10.89 | -12.00 | -1.109 | 0.02534 | -43.79 | decade | paired, floor 0.01000 |
| nfet_01v8 W = 0.65 um L = 0.15 um | mean log10_ioff | -12.90 | -14.45 | -1.548 | 0.03543 | -43.68 | decade | paired, floor 0.01000 |
| pfet_01v8_hvt W = 1 um L = 0.15 um | score | 3.122 | 7531 | +7528 | 178.4 | +42.20 | nat | threshold 181.504, one-sided |
| nfet_01v8 W = 0.52 um L = 0.15 um | mean ss_mv_per_dec | 87.37 | 68.38 | -18.99 | 0.5000 | -37.97 | mV/dec | paired, floor 0.5000 |
| pfet_01v8 W = 0.42 um L = 0.15 um | mean ss_mv_per_dec | 97.17 | 78.23 | -18.94 | 0.5000 | -37.88 | mV/dec | paired, floor 0.5000 |
| nfet_01v8_lvt W = 0.65 um L = 0.15 um | mean ss_mv_per_dec | 91.46 | 72.66 | -18.81 | 0.5000 | -37.61 | mV/dec | paired, floor 0.5000 |

![Changes of ff in units of their bound](regression/ff.svg)

171 comparisons lie in 760 bins from -119 to 71 units, 115 of them past their bound.

## tt_ss

A corner case, expected flagged: held (6 of 6 cells past a bound).

| counted | past the bound | compared |
|---|---|---|
| cells | 6 | 6 |
| comparisons | 593 | 1224 |

The largest change in units of its bound is +304.57 (sky130_fd_sc_hd__lpflow_clkinvkapwr_1, A to Y combinational negative_unate cell_fall, 1.500 ns, 0.5000 fF).

Every cell_rise, cell_fall, rise_transition and fall_transition value is held to 1% of the baseline's or 0.5 ps, the larger. Every ocv_sigma value, early and late, is held to the 99% F interval for two semi-deviations of 25 samples each, with 0.5 ps as the least width. Values are compared at the grid points that both tables hold, after each library's time_unit (1ns and 1ns) and load unit.

These timing groups of both libraries hold no delay, transition or sigma table, so none of their values is compared:

| timing group (tables) |
|---|
| sky130_fd_sc_hd__lpflow_inputisolatch_1 SLEEP_B to D hold_falling (rise_constraint, fall_constraint) |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 SLEEP_B to D setup_falling (rise_constraint, fall_constraint) |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 SLEEP_B to SLEEP_B min_pulse_width (rise_constraint) |

| cell | arc | table | points (baseline, candidate, common) | past the bound | largest at (slew, load) | baseline (ps) | candidate (ps) | change (ps) | bound (ps) | units |
|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1 | A to X combinational positive_unate | cell_fall | 48, 96, 8 | 8 | 0.01000 ns, 0.5000 fF | 44.610 | 65.455 | +20.845 | 0.500 | +41.69 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1 | A to X combinational positive_unate | cell_rise | 48, 96, 8 | 8 | 1.500 ns, 0.5000 fF | 63.096 | 223.500 | +160.404 | 0.631 | +254.22 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1 | A to X combinational positive_unate | fall_transition | 48, 96, 8 | 8 | 1.500 ns, 0.5000 fF | 33.623 | 41.460 | +7.836 | 0.500 | +15.67 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1 | A to X combinational positive_unate | ocv_sigma_cell_fall early | 48, 96, 8 | 2 | 0.03500 ns, 0.5000 fF | 1.242 | 2.153 | +0.911 | 0.897 | +1.02 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1 | A to X combinational positive_unate | ocv_sigma_cell_fall late | 48, 96, 8 | 2 | 0.01000 ns, 0.5000 fF | 1.518 | 2.744 | +1.227 | 1.096 | +1.12 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1 | A to X combinational positive_unate | ocv_sigma_cell_rise early | 48, 96, 8 | 1 | 0.01000 ns, 0.5000 fF | 1.235 | 2.229 | +0.994 | 0.892 | +1.11 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1 | A to X combinational positive_unate | ocv_sigma_cell_rise late | 48, 96, 8 | 1 | 0.01000 ns, 0.5000 fF | 1.328 | 2.692 | +1.364 | 0.959 | +1.42 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1 | A to X combinational positive_unate | ocv_sigma_fall_transition early | 48, 96, 8 | 0 | 0.1225 ns, 0.5000 fF | 0.075 | 0.487 | +0.412 | 0.500 | +0.82 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1 | A to X combinational positive_unate | ocv_sigma_fall_transition late | 48, 96, 8 | 0 | 0.1225 ns, 0.5000 fF | 0.166 | 0.628 | +0.461 | 0.500 | +0.92 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1 | A to X combinational positive_unate | ocv_sigma_rise_transition early | 48, 96, 8 | 0 | 1.500 ns, 0.5000 fF | 0.632 | 0.918 | +0.286 | 0.500 | +0.57 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1 | A to X combinational positive_unate | ocv_sigma_rise_transition late | 48, 96, 8 | 0 | 0.1225 ns, 0.5000 fF | 0.304 | 0.570 | +0.266 | 0.500 | +0.53 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1 | A to X combinational positive_unate | rise_transition | 48, 96, 8 | 8 | 1.500 ns, 0.5000 fF | 36.635 | 44.045 | +7.411 | 0.500 | +14.82 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A to Y combinational negative_unate | cell_fall | 432, 504, 18 | 18 | 1.500 ns, 0.5000 fF | 17.326 | 169.613 | +152.287 | 0.500 | +304.57 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A to Y combinational negative_unate | cell_rise | 432, 504, 18 | 18 | 0.2680 ns, 0.5000 fF | 64.756 | 86.261 | +21.504 | 0.648 | +33.21 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A to Y combinational negative_unate | fall_transition | 432, 504, 18 | 18 | 1.097 ns, 0.5000 fF | 97.566 | 124.808 | +27.242 | 0.976 | +27.92 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A to Y combinational negative_unate | ocv_sigma_cell_fall early | 432, 504, 18 | 1 | 0.01000 ns, 0.5000 fF | 1.154 | 2.334 | +1.180 | 0.834 | +1.42 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A to Y combinational negative_unate | ocv_sigma_cell_fall late | 432, 504, 18 | 1 | 0.01000 ns, 0.5000 fF | 1.253 | 2.751 | +1.497 | 0.905 | +1.65 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A to Y combinational negative_unate | ocv_sigma_cell_rise early | 432, 504, 18 | 0 | 1.283 ns, 0.5000 fF | 25.535 | 18.995 | -6.540 | 10.710 | -0.61 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A to Y combinational negative_unate | ocv_sigma_cell_rise late | 432, 504, 18 | 0 | 0.5862 ns, 0.5000 fF | 10.825 | 7.087 | -3.737 | 4.540 | -0.82 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A to Y combinational negative_unate | ocv_sigma_fall_transition early | 432, 504, 18 | 7 | 1.500 ns, 0.5000 fF | 2.538 | 8.449 | +5.911 | 1.833 | +3.22 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A to Y combinational negative_unate | ocv_sigma_fall_transition late | 432, 504, 18 | 2 | 0.03500 ns, 0.5000 fF | 0.077 | 1.451 | +1.374 | 0.500 | +2.75 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A to Y combinational negative_unate | ocv_sigma_rise_transition early | 432, 504, 18 | 7 | 1.500 ns, 0.5000 fF | 4.412 | 10.680 | +6.268 | 3.188 | +1.97 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A to Y combinational negative_unate | ocv_sigma_rise_transition late | 432, 504, 18 | 4 | 0.3134 ns, 0.5000 fF | 1.289 | 0.309 | -0.980 | 0.541 | -1.81 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A to Y combinational negative_unate | rise_transition | 432, 504, 18 | 17 | 1.283 ns, 0.5000 fF | 115.235 | 147.754 | +32.520 | 1.152 | +28.22 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | A to X combinational positive_unate | cell_fall | 99, 49, 7 | 7 | 0.01000 ns, 0.5000 fF | 87.268 | 140.436 | +53.168 | 0.873 | +60.92 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | A to X combinational positive_unate | cell_rise | 99, 49, 7 | 7 | 1.500 ns, 0.5000 fF | 138.158 | 370.021 | +231.863 | 1.382 | +167.82 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | A to X combinational positive_unate | fall_transition | 99, 49, 7 | 7 | 0.1225 ns, 0.5000 fF | 15.542 | 23.084 | +7.542 | 0.500 | +15.08 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | A to X combinational positive_unate | ocv_sigma_cell_fall early | 99, 49, 7 | 3 | 0.01000 ns, 0.5000 fF | 3.015 | 6.136 | +3.121 | 2.178 | +1.43 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | A to X combinational positive_unate | ocv_sigma_cell_fall late | 99, 49, 7 | 3 | 0.03500 ns, 0.5000 fF | 3.727 | 7.291 | +3.564 | 2.693 | +1.32 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | A to X combinational positive_unate | ocv_sigma_cell_rise early | 99, 49, 7 | 2 | 0.01000 ns, 0.5000 fF | 2.552 | 5.809 | +3.257 | 1.844 | +1.77 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | A to X combinational positive_unate | ocv_sigma_cell_rise late | 99, 49, 7 | 2 | 0.01000 ns, 0.5000 fF | 3.196 | 7.262 | +4.066 | 2.309 | +1.76 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | A to X combinational positive_unate | ocv_sigma_fall_transition early | 99, 49, 7 | 0 | 1.500 ns, 0.5000 fF | 1.650 | 0.984 | -0.666 | 0.692 | -0.96 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | A to X combinational positive_unate | ocv_sigma_fall_transition late | 99, 49, 7 | 0 | 0.1225 ns, 0.5000 fF | 0.540 | 0.831 | +0.291 | 0.500 | +0.58 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | A to X combinational positive_unate | ocv_sigma_rise_transition early | 99, 49, 7 | 0 | 0.03500 ns, 0.5000 fF | 0.305 | 0.670 | +0.365 | 0.500 | +0.73 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | A to X combinational positive_unate | ocv_sigma_rise_transition late | 99, 49, 7 | 1 | 0.1225 ns, 0.5000 fF | 0.293 | 0.914 | +0.621 | 0.500 | +1.24 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | A to X combinational positive_unate | rise_transition | 99, 49, 7 | 7 | 0.03500 ns, 0.5000 fF | 16.440 | 25.181 | +8.740 | 0.500 | +17.48 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP to X combinational negative_unate | cell_fall | 99, 49, 7 | 7 | 1.500 ns, 0.5000 fF | 105.074 | 329.039 | +223.964 | 1.051 | +213.15 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP to X combinational negative_unate | cell_rise | 99, 49, 7 | 7 | 0.01000 ns, 0.5000 fF | 97.904 | 162.882 | +64.978 | 0.979 | +66.37 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP to X combinational negative_unate | fall_transition | 99, 49, 7 | 7 | 0.4286 ns, 0.5000 fF | 14.471 | 22.283 | +7.813 | 0.500 | +15.63 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP to X combinational negative_unate | ocv_sigma_cell_fall early | 99, 49, 7 | 2 | 0.01000 ns, 0.5000 fF | 2.728 | 5.420 | +2.692 | 1.971 | +1.37 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP to X combinational negative_unate | ocv_sigma_cell_fall late | 99, 49, 7 | 2 | 0.01000 ns, 0.5000 fF | 3.526 | 7.041 | +3.515 | 2.547 | +1.38 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP to X combinational negative_unate | ocv_sigma_cell_rise early | 99, 49, 7 | 3 | 0.01000 ns, 0.5000 fF | 3.436 | 7.620 | +4.184 | 2.482 | +1.69 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP to X combinational negative_unate | ocv_sigma_cell_rise late | 99, 49, 7 | 3 | 0.03500 ns, 0.5000 fF | 4.420 | 9.861 | +5.442 | 3.193 | +1.70 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP to X combinational negative_unate | ocv_sigma_fall_transition early | 99, 49, 7 | 0 | 1.500 ns, 0.5000 fF | 0.275 | 0.623 | +0.348 | 0.500 | +0.70 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP to X combinational negative_unate | ocv_sigma_fall_transition late | 99, 49, 7 | 0 | 1.500 ns, 0.5000 fF | 0.360 | 0.822 | +0.462 | 0.500 | +0.92 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP to X combinational negative_unate | ocv_sigma_rise_transition early | 99, 49, 7 | 0 | 0.1225 ns, 0.5000 fF | 0.291 | 0.653 | +0.361 | 0.500 | +0.72 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP to X combinational negative_unate | ocv_sigma_rise_transition late | 99, 49, 7 | 0 | 0.8018 ns, 0.5000 fF | 0.332 | 0.822 | +0.490 | 0.500 | +0.98 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP to X combinational negative_unate | rise_transition | 99, 49, 7 | 7 | 0.03500 ns, 0.5000 fF | 16.535 | 25.277 | +8.742 | 0.500 | +17.48 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | A to X combinational positive_unate | cell_fall | 64, 90, 8 | 8 | 0.01000 ns, 0.5000 fF | 135.043 | 233.443 | +98.400 | 1.350 | +72.87 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | A to X combinational positive_unate | cell_rise | 64, 90, 8 | 8 | 1.500 ns, 0.5000 fF | 92.027 | 302.139 | +210.113 | 0.920 | +228.32 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | A to X combinational positive_unate | fall_transition | 64, 90, 8 | 8 | 0.1225 ns, 0.5000 fF | 24.321 | 38.676 | +14.355 | 0.500 | +28.71 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | A to X combinational positive_unate | ocv_sigma_cell_fall early | 64, 90, 8 | 4 | 0.01000 ns, 0.5000 fF | 4.526 | 9.151 | +4.625 | 3.270 | +1.41 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | A to X combinational positive_unate | ocv_sigma_cell_fall late | 64, 90, 8 | 4 | 0.01000 ns, 0.5000 fF | 4.091 | 8.132 | +4.042 | 2.955 | +1.37 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | A to X combinational positive_unate | ocv_sigma_cell_rise early | 64, 90, 8 | 2 | 0.01000 ns, 0.5000 fF | 1.866 | 3.762 | +1.896 | 1.348 | +1.41 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | A to X combinational positive_unate | ocv_sigma_cell_rise late | 64, 90, 8 | 2 | 0.01000 ns, 0.5000 fF | 1.942 | 4.221 | +2.279 | 1.403 | +1.62 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | A to X combinational positive_unate | ocv_sigma_fall_transition early | 64, 90, 8 | 6 | 0.4286 ns, 0.5000 fF | 0.324 | 0.961 | +0.637 | 0.500 | +1.27 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | A to X combinational positive_unate | ocv_sigma_fall_transition late | 64, 90, 8 | 2 | 0.4286 ns, 0.5000 fF | 0.261 | 0.868 | +0.607 | 0.500 | +1.21 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | A to X combinational positive_unate | ocv_sigma_rise_transition early | 64, 90, 8 | 0 | 0.03500 ns, 0.5000 fF | 0.243 | 0.490 | +0.247 | 0.500 | +0.49 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | A to X combinational positive_unate | ocv_sigma_rise_transition late | 64, 90, 8 | 0 | 0.01000 ns, 0.5000 fF | 0.292 | 0.593 | +0.301 | 0.500 | +0.60 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | A to X combinational positive_unate | rise_transition | 64, 90, 8 | 8 | 1.500 ns, 0.5000 fF | 39.918 | 49.905 | +9.988 | 0.500 | +19.98 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | SLEEP to X combinational positive_unate | cell_fall | 64, 90, 8 | 8 | 0.01000 ns, 0.5000 fF | 144.571 | 246.952 | +102.380 | 1.446 | +70.82 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | SLEEP to X combinational positive_unate | cell_rise | 64, 90, 8 | 8 | 1.500 ns, 0.5000 fF | 118.547 | 334.313 | +215.766 | 1.185 | +182.01 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | SLEEP to X combinational positive_unate | fall_transition | 64, 90, 8 | 8 | 0.01000 ns, 0.5000 fF | 24.321 | 38.676 | +14.355 | 0.500 | +28.71 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | SLEEP to X combinational positive_unate | ocv_sigma_cell_fall early | 64, 90, 8 | 4 | 0.01000 ns, 0.5000 fF | 4.549 | 9.592 | +5.042 | 3.287 | +1.53 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | SLEEP to X combinational positive_unate | ocv_sigma_cell_fall late | 64, 90, 8 | 3 | 0.03500 ns, 0.5000 fF | 4.184 | 8.420 | +4.236 | 3.023 | +1.40 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | SLEEP to X combinational positive_unate | ocv_sigma_cell_rise early | 64, 90, 8 | 2 | 0.01000 ns, 0.5000 fF | 2.225 | 4.645 | +2.420 | 1.608 | +1.51 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | SLEEP to X combinational positive_unate | ocv_sigma_cell_rise late | 64, 90, 8 | 2 | 0.01000 ns, 0.5000 fF | 2.683 | 5.752 | +3.069 | 1.938 | +1.58 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | SLEEP to X combinational positive_unate | ocv_sigma_fall_transition early | 64, 90, 8 | 6 | 1.500 ns, 0.5000 fF | 1.621 | 0.558 | -1.063 | 0.680 | -1.56 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | SLEEP to X combinational positive_unate | ocv_sigma_fall_transition late | 64, 90, 8 | 1 | 0.4286 ns, 0.5000 fF | 0.363 | 0.881 | +0.518 | 0.500 | +1.04 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | SLEEP to X combinational positive_unate | ocv_sigma_rise_transition early | 64, 90, 8 | 0 | 0.03500 ns, 0.5000 fF | 0.273 | 0.580 | +0.306 | 0.500 | +0.61 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | SLEEP to X combinational positive_unate | ocv_sigma_rise_transition late | 64, 90, 8 | 0 | 0.03500 ns, 0.5000 fF | 0.375 | 0.719 | +0.344 | 0.500 | +0.69 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | SLEEP to X combinational positive_unate | rise_transition | 64, 90, 8 | 8 | 1.500 ns, 0.5000 fF | 36.806 | 46.029 | +9.223 | 0.500 | +18.45 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | D to Q combinational positive_unate | cell_fall | 56, 56, 7 | 7 | 0.01000 ns, 0.5000 fF | 208.107 | 337.909 | +129.801 | 2.081 | +62.37 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | D to Q combinational positive_unate | cell_rise | 56, 56, 7 | 7 | 1.500 ns, 0.5000 fF | 248.846 | 515.669 | +266.823 | 2.488 | +107.22 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | D to Q combinational positive_unate | fall_transition | 56, 56, 7 | 7 | 0.1225 ns, 0.5000 fF | 35.040 | 52.495 | +17.455 | 0.500 | +34.91 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | D to Q combinational positive_unate | ocv_sigma_cell_fall early | 56, 56, 7 | 4 | 0.01000 ns, 0.5000 fF | 8.270 | 15.244 | +6.974 | 5.974 | +1.17 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | D to Q combinational positive_unate | ocv_sigma_cell_fall late | 56, 56, 7 | 3 | 0.1225 ns, 0.5000 fF | 9.029 | 17.391 | +8.362 | 6.523 | +1.28 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | D to Q combinational positive_unate | ocv_sigma_cell_rise early | 56, 56, 7 | 2 | 0.01000 ns, 0.5000 fF | 2.912 | 7.704 | +4.792 | 2.104 | +2.28 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | D to Q combinational positive_unate | ocv_sigma_cell_rise late | 56, 56, 7 | 2 | 0.01000 ns, 0.5000 fF | 3.158 | 7.535 | +4.377 | 2.281 | +1.92 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | D to Q combinational positive_unate | ocv_sigma_fall_transition early | 56, 56, 7 | 6 | 0.4286 ns, 0.5000 fF | 1.022 | 2.208 | +1.185 | 0.739 | +1.60 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | D to Q combinational positive_unate | ocv_sigma_fall_transition late | 56, 56, 7 | 7 | 0.4286 ns, 0.5000 fF | 1.386 | 3.130 | +1.744 | 1.001 | +1.74 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | D to Q combinational positive_unate | ocv_sigma_rise_transition early | 56, 56, 7 | 3 | 0.1225 ns, 0.5000 fF | 0.344 | 1.058 | +0.714 | 0.500 | +1.43 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | D to Q combinational positive_unate | ocv_sigma_rise_transition late | 56, 56, 7 | 3 | 0.1225 ns, 0.5000 fF | 0.400 | 1.099 | +0.699 | 0.500 | +1.40 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | D to Q combinational positive_unate | rise_transition | 56, 56, 7 | 7 | 0.03500 ns, 0.5000 fF | 20.704 | 34.927 | +14.223 | 0.500 | +28.45 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B to Q rising_edge non_unate | cell_fall | 56, 56, 7 | 7 | 1.500 ns, 0.5000 fF | 283.020 | 600.453 | +317.432 | 2.830 | +112.16 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B to Q rising_edge non_unate | cell_rise | 56, 56, 7 | 7 | 1.500 ns, 0.5000 fF | 200.902 | 487.482 | +286.580 | 2.009 | +142.65 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B to Q rising_edge non_unate | fall_transition | 56, 56, 7 | 7 | 0.8018 ns, 0.5000 fF | 35.279 | 53.002 | +17.723 | 0.500 | +35.45 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B to Q rising_edge non_unate | ocv_sigma_cell_fall early | 56, 56, 7 | 2 | 0.03500 ns, 0.5000 fF | 8.218 | 15.192 | +6.974 | 5.937 | +1.17 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B to Q rising_edge non_unate | ocv_sigma_cell_fall late | 56, 56, 7 | 3 | 0.01000 ns, 0.5000 fF | 10.352 | 21.195 | +10.843 | 7.479 | +1.45 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B to Q rising_edge non_unate | ocv_sigma_cell_rise early | 56, 56, 7 | 2 | 0.01000 ns, 0.5000 fF | 3.454 | 8.263 | +4.809 | 2.495 | +1.93 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B to Q rising_edge non_unate | ocv_sigma_cell_rise late | 56, 56, 7 | 2 | 0.01000 ns, 0.5000 fF | 4.678 | 10.457 | +5.780 | 3.379 | +1.71 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B to Q rising_edge non_unate | ocv_sigma_fall_transition early | 56, 56, 7 | 7 | 1.500 ns, 0.5000 fF | 1.141 | 2.196 | +1.054 | 0.825 | +1.28 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B to Q rising_edge non_unate | ocv_sigma_fall_transition late | 56, 56, 7 | 7 | 1.500 ns, 0.5000 fF | 1.504 | 3.055 | +1.552 | 1.086 | +1.43 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B to Q rising_edge non_unate | ocv_sigma_rise_transition early | 56, 56, 7 | 7 | 0.4286 ns, 0.5000 fF | 0.458 | 1.061 | +0.603 | 0.500 | +1.21 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B to Q rising_edge non_unate | ocv_sigma_rise_transition late | 56, 56, 7 | 7 | 1.500 ns, 0.5000 fF | 0.470 | 1.096 | +0.627 | 0.500 | +1.25 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B to Q rising_edge non_unate | rise_transition | 56, 56, 7 | 7 | 0.1225 ns, 0.5000 fF | 20.727 | 34.937 | +14.210 | 0.500 | +28.42 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | A to X combinational positive_unate | cell_fall | 304, 378, 16 | 16 | 0.01000 ns, 0.5000 fF | 73.606 | 119.263 | +45.658 | 0.736 | +62.03 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | A to X combinational positive_unate | cell_rise | 304, 378, 16 | 16 | 1.500 ns, 0.5000 fF | 103.099 | 312.888 | +209.789 | 1.031 | +203.48 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | A to X combinational positive_unate | fall_transition | 304, 378, 16 | 16 | 1.500 ns, 0.5000 fF | 44.254 | 54.924 | +10.670 | 0.500 | +21.34 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | A to X combinational positive_unate | ocv_sigma_cell_fall early | 304, 378, 16 | 4 | 0.01000 ns, 0.5000 fF | 2.952 | 5.748 | +2.795 | 2.133 | +1.31 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | A to X combinational positive_unate | ocv_sigma_cell_fall late | 304, 378, 16 | 4 | 0.01000 ns, 0.5000 fF | 2.733 | 5.564 | +2.831 | 1.974 | +1.43 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | A to X combinational positive_unate | ocv_sigma_cell_rise early | 304, 378, 16 | 1 | 0.01000 ns, 0.5000 fF | 1.730 | 3.568 | +1.837 | 1.250 | +1.47 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | A to X combinational positive_unate | ocv_sigma_cell_rise late | 304, 378, 16 | 2 | 0.01000 ns, 0.5000 fF | 1.975 | 4.181 | +2.206 | 1.427 | +1.55 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | A to X combinational positive_unate | ocv_sigma_fall_transition early | 304, 378, 16 | 5 | 0.1675 ns, 0.5000 fF | 0.100 | 0.756 | +0.657 | 0.500 | +1.31 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | A to X combinational positive_unate | ocv_sigma_fall_transition late | 304, 378, 16 | 3 | 0.1675 ns, 0.5000 fF | 0.123 | 0.816 | +0.693 | 0.500 | +1.39 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | A to X combinational positive_unate | ocv_sigma_rise_transition early | 304, 378, 16 | 0 | 0.1675 ns, 0.5000 fF | 0.359 | 0.625 | +0.266 | 0.500 | +0.53 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | A to X combinational positive_unate | ocv_sigma_rise_transition late | 304, 378, 16 | 0 | 0.06547 ns, 0.5000 fF | 0.440 | 0.812 | +0.372 | 0.500 | +0.74 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | A to X combinational positive_unate | rise_transition | 304, 378, 16 | 16 | 1.500 ns, 0.5000 fF | 51.578 | 66.855 | +15.277 | 0.516 | +29.62 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | SLEEP to X combinational negative_unate | cell_fall | 304, 378, 16 | 16 | 1.500 ns, 0.5000 fF | 6.303 | 143.612 | +137.309 | 0.500 | +274.62 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | SLEEP to X combinational negative_unate | cell_rise | 304, 378, 16 | 16 | 0.01000 ns, 0.5000 fF | 45.840 | 67.326 | +21.487 | 0.500 | +42.97 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | SLEEP to X combinational negative_unate | fall_transition | 304, 378, 16 | 16 | 1.500 ns, 0.5000 fF | 127.061 | 151.760 | +24.699 | 1.271 | +19.44 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | SLEEP to X combinational negative_unate | ocv_sigma_cell_fall early | 304, 378, 16 | 1 | 0.01000 ns, 0.5000 fF | 0.603 | 1.108 | +0.504 | 0.500 | +1.01 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | SLEEP to X combinational negative_unate | ocv_sigma_cell_fall late | 304, 378, 16 | 1 | 0.01000 ns, 0.5000 fF | 0.691 | 1.289 | +0.598 | 0.500 | +1.20 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | SLEEP to X combinational negative_unate | ocv_sigma_cell_rise early | 304, 378, 16 | 0 | 0.01000 ns, 0.5000 fF | 0.585 | 0.997 | +0.412 | 0.500 | +0.82 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | SLEEP to X combinational negative_unate | ocv_sigma_cell_rise late | 304, 378, 16 | 2 | 0.01000 ns, 0.5000 fF | 0.767 | 1.399 | +0.632 | 0.554 | +1.14 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | SLEEP to X combinational negative_unate | ocv_sigma_fall_transition early | 304, 378, 16 | 0 | 1.500 ns, 0.5000 fF | 1.688 | 2.838 | +1.150 | 1.220 | +0.94 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | SLEEP to X combinational negative_unate | ocv_sigma_fall_transition late | 304, 378, 16 | 0 | 0.03500 ns, 0.5000 fF | 0.063 | 0.540 | +0.477 | 0.500 | +0.95 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | SLEEP to X combinational negative_unate | ocv_sigma_rise_transition early | 304, 378, 16 | 4 | 0.9377 ns, 0.5000 fF | 2.769 | 1.013 | -1.755 | 1.161 | -1.51 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | SLEEP to X combinational negative_unate | ocv_sigma_rise_transition late | 304, 378, 16 | 5 | 0.9377 ns, 0.5000 fF | 2.252 | 0.809 | -1.443 | 0.945 | -1.53 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | SLEEP to X combinational negative_unate | rise_transition | 304, 378, 16 | 16 | 0.01000 ns, 0.5000 fF | 32.858 | 47.250 | +14.392 | 0.500 | +28.78 |

![Changes of tt_ss in units of their bound](regression/tt_ss.svg)

1224 comparisons lie in 1228 bins from -2 to 305 units, 593 of them past their bound.

## tt_ff

A corner case, expected flagged: held (6 of 6 cells past a bound).

| counted | past the bound | compared |
|---|---|---|
| cells | 6 | 6 |
| comparisons | 485 | 1212 |

The largest change in units of its bound is -211.43 (sky130_fd_sc_hd__lpflow_isobufsrc_1, SLEEP to X combinational negative_unate cell_fall, 1.500 ns, 0.5000 fF).

Every cell_rise, cell_fall, rise_transition and fall_transition value is held to 1% of the baseline's or 0.5 ps, the larger. Every ocv_sigma value, early and late, is held to the 99% F interval for two semi-deviations of 25 samples each, with 0.5 ps as the least width. Values are compared at the grid points that both tables hold, after each library's time_unit (1ns and 1ns) and load unit.

These timing groups of both libraries hold no delay, transition or sigma table, so none of their values is compared:

| timing group (tables) |
|---|
| sky130_fd_sc_hd__lpflow_inputisolatch_1 SLEEP_B to D hold_falling (rise_constraint, fall_constraint) |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 SLEEP_B to D setup_falling (rise_constraint, fall_constraint) |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 SLEEP_B to SLEEP_B min_pulse_width (rise_constraint) |

| cell | arc | table | points (baseline, candidate, common) | past the bound | largest at (slew, load) | baseline (ps) | candidate (ps) | change (ps) | bound (ps) | units |
|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1 | A to X combinational positive_unate | cell_fall | 48, 72, 8 | 8 | 0.4286 ns, 0.5000 fF | 172.801 | 133.742 | -39.059 | 1.728 | -22.60 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1 | A to X combinational positive_unate | cell_rise | 48, 72, 8 | 8 | 1.500 ns, 0.5000 fF | 63.096 | -43.077 | -106.173 | 0.631 | -168.27 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1 | A to X combinational positive_unate | fall_transition | 48, 72, 8 | 8 | 1.500 ns, 0.5000 fF | 33.623 | 30.254 | -3.370 | 0.500 | -6.74 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1 | A to X combinational positive_unate | ocv_sigma_cell_fall early | 48, 72, 8 | 0 | 0.01000 ns, 0.5000 fF | 1.205 | 0.801 | -0.405 | 0.506 | -0.80 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1 | A to X combinational positive_unate | ocv_sigma_cell_fall late | 48, 72, 8 | 0 | 0.01000 ns, 0.5000 fF | 1.518 | 1.042 | -0.475 | 0.637 | -0.75 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1 | A to X combinational positive_unate | ocv_sigma_cell_rise early | 48, 72, 8 | 0 | 0.01000 ns, 0.5000 fF | 1.235 | 0.736 | -0.499 | 0.518 | -0.96 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1 | A to X combinational positive_unate | ocv_sigma_cell_rise late | 48, 72, 8 | 0 | 0.01000 ns, 0.5000 fF | 1.328 | 0.801 | -0.527 | 0.557 | -0.95 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1 | A to X combinational positive_unate | ocv_sigma_fall_transition early | 48, 72, 8 | 1 | 1.500 ns, 0.5000 fF | 1.239 | 0.700 | -0.539 | 0.520 | -1.04 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1 | A to X combinational positive_unate | ocv_sigma_fall_transition late | 48, 72, 8 | 0 | 1.500 ns, 0.5000 fF | 1.265 | 0.924 | -0.341 | 0.531 | -0.64 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1 | A to X combinational positive_unate | ocv_sigma_rise_transition early | 48, 72, 8 | 0 | 0.8018 ns, 0.5000 fF | 0.401 | 0.250 | -0.151 | 0.500 | -0.30 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1 | A to X combinational positive_unate | ocv_sigma_rise_transition late | 48, 72, 8 | 0 | 0.8018 ns, 0.5000 fF | 0.403 | 0.223 | -0.181 | 0.500 | -0.36 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1 | A to X combinational positive_unate | rise_transition | 48, 72, 8 | 8 | 0.01000 ns, 0.5000 fF | 13.582 | 10.877 | -2.705 | 0.500 | -5.41 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A to Y combinational negative_unate | cell_fall | 432, 432, 17 | 17 | 1.500 ns, 0.5000 fF | 17.326 | -67.989 | -85.316 | 0.500 | -170.63 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A to Y combinational negative_unate | cell_rise | 432, 432, 17 | 17 | 0.1675 ns, 0.5000 fF | 50.996 | 38.881 | -12.115 | 0.510 | -23.76 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A to Y combinational negative_unate | fall_transition | 432, 432, 17 | 16 | 0.3134 ns, 0.5000 fF | 42.526 | 37.231 | -5.295 | 0.500 | -10.59 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A to Y combinational negative_unate | ocv_sigma_cell_fall early | 432, 432, 17 | 0 | 0.01000 ns, 0.5000 fF | 1.154 | 0.703 | -0.450 | 0.500 | -0.90 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A to Y combinational negative_unate | ocv_sigma_cell_fall late | 432, 432, 17 | 1 | 0.01000 ns, 0.5000 fF | 1.253 | 0.714 | -0.539 | 0.526 | -1.03 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A to Y combinational negative_unate | ocv_sigma_cell_rise early | 432, 432, 17 | 0 | 0.4286 ns, 0.5000 fF | 5.694 | 8.302 | +2.608 | 4.113 | +0.63 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A to Y combinational negative_unate | ocv_sigma_cell_rise late | 432, 432, 17 | 0 | 0.1675 ns, 0.5000 fF | 1.678 | 2.794 | +1.116 | 1.212 | +0.92 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A to Y combinational negative_unate | ocv_sigma_fall_transition early | 432, 432, 17 | 7 | 0.3134 ns, 0.5000 fF | 1.378 | 0.220 | -1.157 | 0.578 | -2.00 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A to Y combinational negative_unate | ocv_sigma_fall_transition late | 432, 432, 17 | 3 | 0.4286 ns, 0.5000 fF | 1.691 | 0.661 | -1.030 | 0.709 | -1.45 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A to Y combinational negative_unate | ocv_sigma_rise_transition early | 432, 432, 17 | 9 | 0.8018 ns, 0.5000 fF | 3.544 | 0.494 | -3.050 | 1.487 | -2.05 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A to Y combinational negative_unate | ocv_sigma_rise_transition late | 432, 432, 17 | 8 | 1.097 ns, 0.5000 fF | 5.835 | 1.651 | -4.184 | 2.447 | -1.71 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A to Y combinational negative_unate | rise_transition | 432, 432, 17 | 15 | 0.3134 ns, 0.5000 fF | 45.935 | 41.395 | -4.540 | 0.500 | -9.08 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | A to X combinational positive_unate | cell_fall | 99, 80, 8 | 8 | 0.01000 ns, 0.5000 fF | 87.268 | 61.703 | -25.565 | 0.873 | -29.29 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | A to X combinational positive_unate | cell_rise | 99, 80, 8 | 8 | 1.500 ns, 0.5000 fF | 138.158 | 5.367 | -132.791 | 1.382 | -96.12 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | A to X combinational positive_unate | fall_transition | 99, 80, 8 | 8 | 1.500 ns, 0.5000 fF | 42.015 | 35.386 | -6.629 | 0.500 | -13.26 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | A to X combinational positive_unate | ocv_sigma_cell_fall early | 99, 80, 8 | 0 | 0.03500 ns, 0.5000 fF | 3.247 | 2.027 | -1.220 | 1.362 | -0.90 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | A to X combinational positive_unate | ocv_sigma_cell_fall late | 99, 80, 8 | 0 | 0.01000 ns, 0.5000 fF | 3.774 | 2.301 | -1.474 | 1.583 | -0.93 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | A to X combinational positive_unate | ocv_sigma_cell_rise early | 99, 80, 8 | 1 | 0.01000 ns, 0.5000 fF | 2.552 | 1.446 | -1.106 | 1.070 | -1.03 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | A to X combinational positive_unate | ocv_sigma_cell_rise late | 99, 80, 8 | 1 | 0.01000 ns, 0.5000 fF | 3.196 | 1.683 | -1.514 | 1.341 | -1.13 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | A to X combinational positive_unate | ocv_sigma_fall_transition early | 99, 80, 8 | 0 | 0.8018 ns, 0.5000 fF | 0.878 | 1.141 | +0.263 | 0.635 | +0.41 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | A to X combinational positive_unate | ocv_sigma_fall_transition late | 99, 80, 8 | 0 | 0.1225 ns, 0.5000 fF | 0.540 | 0.221 | -0.319 | 0.500 | -0.64 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | A to X combinational positive_unate | ocv_sigma_rise_transition early | 99, 80, 8 | 0 | 1.097 ns, 0.5000 fF | 0.542 | 0.705 | +0.162 | 0.500 | +0.32 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | A to X combinational positive_unate | ocv_sigma_rise_transition late | 99, 80, 8 | 0 | 0.03500 ns, 0.5000 fF | 0.426 | 0.236 | -0.191 | 0.500 | -0.38 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | A to X combinational positive_unate | rise_transition | 99, 80, 8 | 8 | 1.500 ns, 0.5000 fF | 39.396 | 34.150 | -5.246 | 0.500 | -10.49 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP to X combinational negative_unate | cell_fall | 99, 80, 8 | 8 | 1.500 ns, 0.5000 fF | 105.074 | -18.698 | -123.772 | 1.051 | -117.79 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP to X combinational negative_unate | cell_rise | 99, 80, 8 | 8 | 0.01000 ns, 0.5000 fF | 97.904 | 69.439 | -28.465 | 0.979 | -29.07 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP to X combinational negative_unate | fall_transition | 99, 80, 8 | 8 | 0.1225 ns, 0.5000 fF | 14.431 | 10.834 | -3.597 | 0.500 | -7.19 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP to X combinational negative_unate | ocv_sigma_cell_fall early | 99, 80, 8 | 0 | 0.01000 ns, 0.5000 fF | 2.728 | 1.720 | -1.008 | 1.144 | -0.88 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP to X combinational negative_unate | ocv_sigma_cell_fall late | 99, 80, 8 | 0 | 0.01000 ns, 0.5000 fF | 3.526 | 2.118 | -1.409 | 1.479 | -0.95 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP to X combinational negative_unate | ocv_sigma_cell_rise early | 99, 80, 8 | 1 | 0.01000 ns, 0.5000 fF | 3.436 | 1.976 | -1.460 | 1.441 | -1.01 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP to X combinational negative_unate | ocv_sigma_cell_rise late | 99, 80, 8 | 2 | 0.01000 ns, 0.5000 fF | 4.431 | 2.500 | -1.931 | 1.859 | -1.04 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP to X combinational negative_unate | ocv_sigma_fall_transition early | 99, 80, 8 | 0 | 1.500 ns, 0.5000 fF | 0.275 | 0.110 | -0.165 | 0.500 | -0.33 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP to X combinational negative_unate | ocv_sigma_fall_transition late | 99, 80, 8 | 0 | 1.500 ns, 0.5000 fF | 0.360 | 0.157 | -0.203 | 0.500 | -0.41 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP to X combinational negative_unate | ocv_sigma_rise_transition early | 99, 80, 8 | 0 | 0.03500 ns, 0.5000 fF | 0.295 | 0.198 | -0.097 | 0.500 | -0.19 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP to X combinational negative_unate | ocv_sigma_rise_transition late | 99, 80, 8 | 0 | 0.2291 ns, 0.5000 fF | 0.406 | 0.227 | -0.178 | 0.500 | -0.36 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP to X combinational negative_unate | rise_transition | 99, 80, 8 | 8 | 0.01000 ns, 0.5000 fF | 16.539 | 13.138 | -3.400 | 0.500 | -6.80 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | A to X combinational positive_unate | cell_fall | 64, 80, 8 | 8 | 0.01000 ns, 0.5000 fF | 135.043 | 90.648 | -44.394 | 1.350 | -32.87 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | A to X combinational positive_unate | cell_rise | 64, 80, 8 | 8 | 1.500 ns, 0.5000 fF | 92.027 | -39.268 | -131.295 | 0.920 | -142.67 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | A to X combinational positive_unate | fall_transition | 64, 80, 8 | 8 | 1.500 ns, 0.5000 fF | 51.625 | 42.199 | -9.427 | 0.516 | -18.26 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | A to X combinational positive_unate | ocv_sigma_cell_fall early | 64, 80, 8 | 0 | 0.03500 ns, 0.5000 fF | 4.586 | 2.708 | -1.878 | 1.924 | -0.98 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | A to X combinational positive_unate | ocv_sigma_cell_fall late | 64, 80, 8 | 0 | 0.1225 ns, 0.5000 fF | 4.292 | 2.554 | -1.738 | 1.800 | -0.97 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | A to X combinational positive_unate | ocv_sigma_cell_rise early | 64, 80, 8 | 0 | 0.01000 ns, 0.5000 fF | 1.866 | 1.125 | -0.742 | 0.783 | -0.95 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | A to X combinational positive_unate | ocv_sigma_cell_rise late | 64, 80, 8 | 1 | 0.01000 ns, 0.5000 fF | 1.942 | 1.100 | -0.842 | 0.815 | -1.03 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | A to X combinational positive_unate | ocv_sigma_fall_transition early | 64, 80, 8 | 0 | 0.8018 ns, 0.5000 fF | 0.712 | 1.112 | +0.400 | 0.514 | +0.78 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | A to X combinational positive_unate | ocv_sigma_fall_transition late | 64, 80, 8 | 2 | 0.8018 ns, 0.5000 fF | 0.584 | 1.182 | +0.598 | 0.500 | +1.20 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | A to X combinational positive_unate | ocv_sigma_rise_transition early | 64, 80, 8 | 0 | 1.500 ns, 0.5000 fF | 0.746 | 0.864 | +0.117 | 0.539 | +0.22 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | A to X combinational positive_unate | ocv_sigma_rise_transition late | 64, 80, 8 | 0 | 0.03500 ns, 0.5000 fF | 0.290 | 0.170 | -0.120 | 0.500 | -0.24 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | A to X combinational positive_unate | rise_transition | 64, 80, 8 | 8 | 1.500 ns, 0.5000 fF | 39.918 | 35.224 | -4.694 | 0.500 | -9.39 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | SLEEP to X combinational positive_unate | cell_fall | 64, 80, 8 | 8 | 0.01000 ns, 0.5000 fF | 144.571 | 98.204 | -46.368 | 1.446 | -32.07 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | SLEEP to X combinational positive_unate | cell_rise | 64, 80, 8 | 8 | 1.500 ns, 0.5000 fF | 118.547 | -16.123 | -134.670 | 1.185 | -113.60 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | SLEEP to X combinational positive_unate | fall_transition | 64, 80, 8 | 8 | 1.500 ns, 0.5000 fF | 43.649 | 35.665 | -7.984 | 0.500 | -15.97 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | SLEEP to X combinational positive_unate | ocv_sigma_cell_fall early | 64, 80, 8 | 0 | 0.01000 ns, 0.5000 fF | 4.549 | 2.712 | -1.837 | 1.908 | -0.96 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | SLEEP to X combinational positive_unate | ocv_sigma_cell_fall late | 64, 80, 8 | 0 | 0.01000 ns, 0.5000 fF | 4.118 | 2.521 | -1.597 | 1.727 | -0.92 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | SLEEP to X combinational positive_unate | ocv_sigma_cell_rise early | 64, 80, 8 | 0 | 0.01000 ns, 0.5000 fF | 2.225 | 1.296 | -0.929 | 0.933 | -1.00 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | SLEEP to X combinational positive_unate | ocv_sigma_cell_rise late | 64, 80, 8 | 1 | 0.01000 ns, 0.5000 fF | 2.683 | 1.536 | -1.147 | 1.125 | -1.02 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | SLEEP to X combinational positive_unate | ocv_sigma_fall_transition early | 64, 80, 8 | 1 | 0.8018 ns, 0.5000 fF | 0.450 | 1.194 | +0.744 | 0.500 | +1.49 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | SLEEP to X combinational positive_unate | ocv_sigma_fall_transition late | 64, 80, 8 | 2 | 1.097 ns, 0.5000 fF | 0.498 | 1.250 | +0.753 | 0.500 | +1.51 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | SLEEP to X combinational positive_unate | ocv_sigma_rise_transition early | 64, 80, 8 | 0 | 1.500 ns, 0.5000 fF | 0.596 | 0.758 | +0.162 | 0.500 | +0.32 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | SLEEP to X combinational positive_unate | ocv_sigma_rise_transition late | 64, 80, 8 | 0 | 0.03500 ns, 0.5000 fF | 0.375 | 0.217 | -0.158 | 0.500 | -0.32 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | SLEEP to X combinational positive_unate | rise_transition | 64, 80, 8 | 8 | 1.500 ns, 0.5000 fF | 36.806 | 32.668 | -4.137 | 0.500 | -8.27 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | D to Q combinational positive_unate | cell_fall | 56, 64, 7 | 7 | 0.01000 ns, 0.5000 fF | 208.107 | 144.851 | -63.256 | 2.081 | -30.40 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | D to Q combinational positive_unate | cell_rise | 56, 64, 7 | 7 | 1.500 ns, 0.5000 fF | 248.846 | 85.793 | -163.053 | 2.488 | -65.52 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | D to Q combinational positive_unate | fall_transition | 56, 64, 7 | 7 | 0.1225 ns, 0.5000 fF | 35.040 | 26.259 | -8.782 | 0.500 | -17.56 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | D to Q combinational positive_unate | ocv_sigma_cell_fall early | 56, 64, 7 | 0 | 0.01000 ns, 0.5000 fF | 8.270 | 5.294 | -2.976 | 3.469 | -0.86 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | D to Q combinational positive_unate | ocv_sigma_cell_fall late | 56, 64, 7 | 0 | 0.1225 ns, 0.5000 fF | 9.029 | 5.581 | -3.448 | 3.787 | -0.91 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | D to Q combinational positive_unate | ocv_sigma_cell_rise early | 56, 64, 7 | 1 | 0.01000 ns, 0.5000 fF | 2.912 | 1.574 | -1.338 | 1.221 | -1.10 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | D to Q combinational positive_unate | ocv_sigma_cell_rise late | 56, 64, 7 | 1 | 0.01000 ns, 0.5000 fF | 3.158 | 1.624 | -1.534 | 1.325 | -1.16 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | D to Q combinational positive_unate | ocv_sigma_fall_transition early | 56, 64, 7 | 3 | 0.01000 ns, 0.5000 fF | 1.156 | 0.649 | -0.507 | 0.500 | -1.01 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | D to Q combinational positive_unate | ocv_sigma_fall_transition late | 56, 64, 7 | 5 | 0.8018 ns, 0.5000 fF | 1.551 | 0.719 | -0.832 | 0.650 | -1.28 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | D to Q combinational positive_unate | ocv_sigma_rise_transition early | 56, 64, 7 | 0 | 0.8018 ns, 0.5000 fF | 0.437 | 0.659 | +0.223 | 0.500 | +0.45 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | D to Q combinational positive_unate | ocv_sigma_rise_transition late | 56, 64, 7 | 0 | 1.097 ns, 0.5000 fF | 0.518 | 0.766 | +0.249 | 0.500 | +0.50 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | D to Q combinational positive_unate | rise_transition | 56, 64, 7 | 7 | 1.500 ns, 0.5000 fF | 42.384 | 36.788 | -5.596 | 0.500 | -11.19 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B to Q rising_edge non_unate | cell_fall | 56, 64, 7 | 7 | 1.500 ns, 0.5000 fF | 283.020 | 110.079 | -172.942 | 2.830 | -61.11 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B to Q rising_edge non_unate | cell_rise | 56, 64, 7 | 7 | 1.500 ns, 0.5000 fF | 200.902 | 45.556 | -155.346 | 2.009 | -77.32 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B to Q rising_edge non_unate | fall_transition | 56, 64, 7 | 7 | 0.4286 ns, 0.5000 fF | 35.277 | 26.335 | -8.941 | 0.500 | -17.88 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B to Q rising_edge non_unate | ocv_sigma_cell_fall early | 56, 64, 7 | 0 | 0.01000 ns, 0.5000 fF | 8.277 | 5.159 | -3.118 | 3.472 | -0.90 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B to Q rising_edge non_unate | ocv_sigma_cell_fall late | 56, 64, 7 | 0 | 0.03500 ns, 0.5000 fF | 11.444 | 7.250 | -4.194 | 4.800 | -0.87 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B to Q rising_edge non_unate | ocv_sigma_cell_rise early | 56, 64, 7 | 1 | 0.01000 ns, 0.5000 fF | 3.454 | 1.989 | -1.465 | 1.449 | -1.01 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B to Q rising_edge non_unate | ocv_sigma_cell_rise late | 56, 64, 7 | 1 | 0.01000 ns, 0.5000 fF | 4.678 | 2.551 | -2.127 | 1.962 | -1.08 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B to Q rising_edge non_unate | ocv_sigma_fall_transition early | 56, 64, 7 | 7 | 1.097 ns, 0.5000 fF | 1.145 | 0.624 | -0.521 | 0.500 | -1.04 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B to Q rising_edge non_unate | ocv_sigma_fall_transition late | 56, 64, 7 | 7 | 1.500 ns, 0.5000 fF | 1.504 | 0.743 | -0.760 | 0.631 | -1.21 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B to Q rising_edge non_unate | ocv_sigma_rise_transition early | 56, 64, 7 | 0 | 1.500 ns, 0.5000 fF | 0.475 | 0.283 | -0.192 | 0.500 | -0.38 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B to Q rising_edge non_unate | ocv_sigma_rise_transition late | 56, 64, 7 | 0 | 0.01000 ns, 0.5000 fF | 0.492 | 0.261 | -0.231 | 0.500 | -0.46 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B to Q rising_edge non_unate | rise_transition | 56, 64, 7 | 7 | 0.1225 ns, 0.5000 fF | 20.727 | 15.625 | -5.102 | 0.500 | -10.20 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | A to X combinational positive_unate | cell_fall | 304, 240, 15 | 15 | 0.01000 ns, 0.5000 fF | 73.606 | 52.040 | -21.566 | 0.736 | -29.30 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | A to X combinational positive_unate | cell_rise | 304, 240, 15 | 15 | 1.500 ns, 0.5000 fF | 103.099 | -21.919 | -125.018 | 1.031 | -121.26 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | A to X combinational positive_unate | fall_transition | 304, 240, 15 | 15 | 1.500 ns, 0.5000 fF | 44.254 | 35.689 | -8.564 | 0.500 | -17.13 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | A to X combinational positive_unate | ocv_sigma_cell_fall early | 304, 240, 15 | 0 | 0.01000 ns, 0.5000 fF | 2.952 | 1.832 | -1.121 | 1.238 | -0.91 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | A to X combinational positive_unate | ocv_sigma_cell_fall late | 304, 240, 15 | 0 | 0.01000 ns, 0.5000 fF | 2.733 | 1.690 | -1.042 | 1.146 | -0.91 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | A to X combinational positive_unate | ocv_sigma_cell_rise early | 304, 240, 15 | 0 | 0.01000 ns, 0.5000 fF | 1.730 | 1.035 | -0.696 | 0.726 | -0.96 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | A to X combinational positive_unate | ocv_sigma_cell_rise late | 304, 240, 15 | 0 | 0.01000 ns, 0.5000 fF | 1.975 | 1.157 | -0.817 | 0.828 | -0.99 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | A to X combinational positive_unate | ocv_sigma_fall_transition early | 304, 240, 15 | 0 | 0.5862 ns, 0.5000 fF | 0.700 | 0.983 | +0.283 | 0.506 | +0.56 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | A to X combinational positive_unate | ocv_sigma_fall_transition late | 304, 240, 15 | 1 | 0.8018 ns, 0.5000 fF | 0.601 | 1.137 | +0.536 | 0.500 | +1.07 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | A to X combinational positive_unate | ocv_sigma_rise_transition early | 304, 240, 15 | 0 | 1.097 ns, 0.5000 fF | 0.706 | 0.353 | -0.353 | 0.500 | -0.71 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | A to X combinational positive_unate | ocv_sigma_rise_transition late | 304, 240, 15 | 0 | 1.500 ns, 0.5000 fF | 0.803 | 0.447 | -0.356 | 0.500 | -0.71 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | A to X combinational positive_unate | rise_transition | 304, 240, 15 | 15 | 0.03500 ns, 0.5000 fF | 32.715 | 26.617 | -6.098 | 0.500 | -12.20 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | SLEEP to X combinational negative_unate | cell_fall | 304, 240, 15 | 15 | 1.500 ns, 0.5000 fF | 6.303 | -99.413 | -105.716 | 0.500 | -211.43 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | SLEEP to X combinational negative_unate | cell_rise | 304, 240, 15 | 15 | 0.3134 ns, 0.5000 fF | 133.806 | 108.014 | -25.792 | 1.338 | -19.28 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | SLEEP to X combinational negative_unate | fall_transition | 304, 240, 15 | 15 | 0.4286 ns, 0.5000 fF | 55.156 | 48.874 | -6.282 | 0.552 | -11.39 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | SLEEP to X combinational negative_unate | ocv_sigma_cell_fall early | 304, 240, 15 | 0 | 0.01000 ns, 0.5000 fF | 0.603 | 0.350 | -0.253 | 0.500 | -0.51 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | SLEEP to X combinational negative_unate | ocv_sigma_cell_fall late | 304, 240, 15 | 0 | 0.01000 ns, 0.5000 fF | 0.691 | 0.397 | -0.294 | 0.500 | -0.59 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | SLEEP to X combinational negative_unate | ocv_sigma_cell_rise early | 304, 240, 15 | 0 | 1.097 ns, 0.5000 fF | 10.910 | 14.419 | +3.509 | 7.882 | +0.45 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | SLEEP to X combinational negative_unate | ocv_sigma_cell_rise late | 304, 240, 15 | 0 | 0.01000 ns, 0.5000 fF | 0.767 | 0.497 | -0.271 | 0.500 | -0.54 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | SLEEP to X combinational negative_unate | ocv_sigma_fall_transition early | 304, 240, 15 | 3 | 1.097 ns, 0.5000 fF | 1.333 | 0.629 | -0.704 | 0.559 | -1.26 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | SLEEP to X combinational negative_unate | ocv_sigma_fall_transition late | 304, 240, 15 | 3 | 0.8018 ns, 0.5000 fF | 1.113 | 0.486 | -0.628 | 0.500 | -1.26 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | SLEEP to X combinational negative_unate | ocv_sigma_rise_transition early | 304, 240, 15 | 5 | 0.5013 ns, 0.5000 fF | 0.583 | 1.756 | +1.173 | 0.500 | +2.35 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | SLEEP to X combinational negative_unate | ocv_sigma_rise_transition late | 304, 240, 15 | 5 | 0.5862 ns, 0.5000 fF | 0.714 | 1.948 | +1.235 | 0.516 | +2.40 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | SLEEP to X combinational negative_unate | rise_transition | 304, 240, 15 | 15 | 0.01000 ns, 0.5000 fF | 32.858 | 26.844 | -6.014 | 0.500 | -12.03 |

![Changes of tt_ff in units of their bound](regression/tt_ff.svg)

1212 comparisons lie in 872 bins from -212 to 6 units, 485 of them past their bound.

## cells_reltol_1e-4

A cells case, expected steady: held (cells past a bound: none).

| counted | past the bound | compared |
|---|---|---|
| cells | 0 | 5 |
| comparisons | 0 | 160 |

The largest change in units of its bound is +0.03 (sky130_fd_sc_hd__lpflow_isobufsrc_1, A to X fall delay, 0.01000 ns, 70.36 fF).

The candidate is on the baseline's seeds, so each sigma is held to the Pitman-Morgan test of the paired samples, and the F interval on the same samples is given beside it.

| difference | baseline | candidate |
|---|---|---|
| cells | 6 cells | 5 cells, not run: sky130_fd_sc_hd__lpflow_inputisolatch_1 |
| options | none | reltol=1e-4 |

| cell | arc | points | compared | past the bound | nominal | sigma | largest (units) |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1 | A to X | 4 | 32 | 0 | 0 | 0 | +0.00 (A to X fall delay sigma, 0.01000 ns, 113.1 fF) |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A to Y | 4 | 32 | 0 | 0 | 0 | +0.00 (A to Y rise transition, 0.01000 ns, 0.5000 fF) |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | A to X | 4 | 32 | 0 | 0 | 0 | -0.00 (A to X fall delay, 0.01000 ns, 0.5000 fF) |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | A to X | 4 | 32 | 0 | 0 | 0 | +0.00 (A to X rise transition, 0.01000 ns, 0.5000 fF) |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | A to X | 4 | 32 | 0 | 0 | 0 | +0.03 (A to X fall delay, 0.01000 ns, 70.36 fF) |

No figure of any cell is past its bound.

![Changes of cells_reltol_1e-4 in units of their bound](regression/cells_reltol_1e-4.svg)

160 comparisons lie in 8 bins from -1 to 1 units, 0 of them past their bound.

## cells_mismatch_1.3

A cells case, expected sigma-flagged: held (1 of 1 cells with a sigma past its bound by the paired test (sky130_fd_sc_hd__lpflow_clkinvkapwr_1)).

| counted | past the bound | compared |
|---|---|---|
| cells | 1 | 1 |
| comparisons | 12 | 32 |

The largest change in units of its bound is +2.55 (sky130_fd_sc_hd__lpflow_clkinvkapwr_1, A to Y rise delay sigma, 1.500 ns, 217.0 fF).

The candidate is on the baseline's seeds, so each sigma is held to the Pitman-Morgan test of the paired samples, and the F interval on the same samples is given beside it.

| difference | baseline | candidate |
|---|---|---|
| cells | 6 cells | 1 cells, not run: sky130_fd_sc_hd__lpflow_clkbufkapwr_1, sky130_fd_sc_hd__lpflow_inputiso0p_1, sky130_fd_sc_hd__lpflow_inputiso1p_1, sky130_fd_sc_hd__lpflow_inputisolatch_1, sky130_fd_sc_hd__lpflow_isobufsrc_1 |
| params | none | mismatch_factor=1.3 |

| cell | arc | points | compared | past the bound | nominal | sigma | largest (units) |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A to Y | 4 | 32 | 12 | 0 | 12 | +2.55 (A to Y rise delay sigma, 1.500 ns, 217.0 fF) |

| cell | figure | point (slew, load) | baseline (ps) | candidate (ps) | change (ps) | bound (ps) | units | test |
|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A to Y rise delay sigma | 1.500 ns, 217.0 fF | 23.680 | 30.861 | +7.181 | 2.819 | +2.55 | Pitman-Morgan t = -229.4182, limit 2.6822, changed; F ratio 1.6984 in [0.4733, 2.1130], unchanged by the F interval on the same samples |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A to Y rise delay sigma | 0.01000 ns, 217.0 fF | 18.658 | 24.323 | +5.665 | 2.224 | +2.55 | Pitman-Morgan t = -190.5374, limit 2.6822, changed; F ratio 1.6994 in [0.4733, 2.1130], unchanged by the F interval on the same samples |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A to Y rise transition sigma | 0.01000 ns, 217.0 fF | 24.918 | 32.484 | +7.566 | 2.971 | +2.55 | Pitman-Morgan t = -185.0937, limit 2.6822, changed; F ratio 1.6995 in [0.4733, 2.1130], unchanged by the F interval on the same samples |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A to Y rise transition sigma | 1.500 ns, 217.0 fF | 22.067 | 28.795 | +6.728 | 2.644 | +2.54 | Pitman-Morgan t = -142.7694, limit 2.6822, changed; F ratio 1.7028 in [0.4733, 2.1130], unchanged by the F interval on the same samples |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A to Y fall delay sigma | 1.500 ns, 0.5000 fF | 64.742 | 84.705 | +19.963 | 7.853 | +2.54 | Pitman-Morgan t = -134.7452, limit 2.6822, changed; F ratio 1.7118 in [0.4733, 2.1130], unchanged by the F interval on the same samples |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A to Y rise delay sigma | 1.500 ns, 0.5000 fF | 33.329 | 43.020 | +9.690 | 3.812 | +2.54 | Pitman-Morgan t = -64.5586, limit 2.6822, changed; F ratio 1.6660 in [0.4733, 2.1130], unchanged by the F interval on the same samples |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A to Y fall delay sigma | 1.500 ns, 217.0 fF | 145.423 | 191.167 | +45.744 | 18.061 | +2.53 | Pitman-Morgan t = -80.7927, limit 2.6822, changed; F ratio 1.7281 in [0.4733, 2.1130], unchanged by the F interval on the same samples |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A to Y fall delay sigma | 0.01000 ns, 217.0 fF | 103.489 | 136.859 | +33.370 | 13.236 | +2.52 | Pitman-Morgan t = -60.3692, limit 2.6822, changed; F ratio 1.7489 in [0.4733, 2.1130], unchanged by the F interval on the same samples |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A to Y fall transition sigma | 0.01000 ns, 217.0 fF | 135.683 | 179.562 | +43.879 | 17.411 | +2.52 | Pitman-Morgan t = -59.2047, limit 2.6822, changed; F ratio 1.7514 in [0.4733, 2.1130], unchanged by the F interval on the same samples |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A to Y fall transition sigma | 1.500 ns, 217.0 fF | 118.356 | 158.188 | +39.832 | 15.924 | +2.50 | Pitman-Morgan t = -45.4168, limit 2.6822, changed; F ratio 1.7864 in [0.4733, 2.1130], unchanged by the F interval on the same samples |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A to Y rise transition sigma | 1.500 ns, 0.5000 fF | 5.727 | 7.590 | +1.863 | 0.749 | +2.49 | Pitman-Morgan t = -34.0171, limit 2.6822, changed; F ratio 1.7565 in [0.4733, 2.1130], unchanged by the F interval on the same samples |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A to Y fall transition sigma | 1.500 ns, 0.5000 fF | 3.781 | 5.004 | +1.223 | 0.500 | +2.45 | Pitman-Morgan t = -25.8404, limit 2.6822, changed; F ratio 1.7516 in [0.4733, 2.1130], unchanged by the F interval on the same samples |

![Changes of cells_mismatch_1.3 in units of their bound](regression/cells_mismatch_1.3.svg)

32 comparisons lie in 12 bins from 0 to 3 units, 12 of them past their bound.

## tt_gear

A devices case, expected reported: not gated (0 of 19 sizes drifted).

| counted | past the bound | compared |
|---|---|---|
| device sizes | 0 | 19 |
| comparisons | 0 | 171 |

The largest change in units of its bound is -0.56 (pfet_01v8 W = 1 um L = 0.15 um, score).

The drift stage judged `build/devices/tt/gear/samples.csv` against `baselines/tt.json` (baseline corner tt), with tests paired (seeds 1 to 50, the baseline's own).

| against the baseline's runs |
|---|
| options added: method=gear |

| device size | verdict | score (units) | largest mean change (units) | largest sd change (units) |
|---|---|---|---|---|
| nfet_01v8 W = 0.42 um L = 0.15 um | steady | +0.11 (score) | +0.00 (mean vt_mv) | +0.00 (sd vt_mv) |
| nfet_01v8 W = 0.52 um L = 0.15 um | steady | +0.06 (score) | +0.00 (mean vt_mv) | +0.00 (sd vt_mv) |
| nfet_01v8 W = 0.65 um L = 0.15 um | steady | -0.06 (score) | +0.00 (mean vt_mv) | +0.00 (sd vt_mv) |
| nfet_01v8_lvt W = 0.42 um L = 0.15 um | steady | +0.05 (score) | +0.00 (mean vt_mv) | +0.00 (sd vt_mv) |
| nfet_01v8_lvt W = 0.52 um L = 0.15 um | steady | +0.05 (score) | +0.00 (mean vt_mv) | +0.00 (sd vt_mv) |
| nfet_01v8_lvt W = 0.65 um L = 0.15 um | steady | -0.12 (score) | +0.00 (mean vt_mv) | +0.00 (sd vt_mv) |
| pfet_01v8 W = 0.42 um L = 0.15 um | steady | +0.19 (score) | +0.00 (mean vt_mv) | +0.00 (sd vt_mv) |
| pfet_01v8 W = 0.55 um L = 0.15 um | steady | -0.12 (score) | +0.00 (mean vt_mv) | +0.00 (sd vt_mv) |
| pfet_01v8 W = 0.64 um L = 0.15 um | steady | +0.18 (score) | +0.00 (mean vt_mv) | +0.00 (sd vt_mv) |
| pfet_01v8 W = 0.79 um L = 0.15 um | steady | -0.18 (score) | +0.00 (mean vt_mv) | +0.00 (sd vt_mv) |
| pfet_01v8 W = 0.84 um L = 0.15 um | steady | +0.33 (score) | +0.00 (mean vt_mv) | +0.00 (sd vt_mv) |
| pfet_01v8 W = 1 um L = 0.15 um | steady | -0.56 (score) | +0.00 (mean vt_mv) | +0.00 (sd vt_mv) |
| pfet_01v8_hvt W = 0.42 um L = 0.15 um | steady | -0.18 (score) | +0.00 (mean vt_mv) | +0.00 (sd vt_mv) |
| pfet_01v8_hvt W = 0.55 um L = 0.15 um | steady | -0.15 (score) | +0.00 (mean vt_mv) | +0.00 (sd vt_mv) |
| pfet_01v8_hvt W = 0.64 um L = 0.15 um | steady | -0.23 (score) | +0.00 (mean vt_mv) | +0.00 (sd vt_mv) |
| pfet_01v8_hvt W = 0.79 um L = 0.15 um | steady | -0.35 (score) | +0.00 (mean vt_mv) | +0.00 (sd vt_mv) |
| pfet_01v8_hvt W = 0.84 um L = 0.15 um | steady | -0.16 (score) | +0.00 (mean vt_mv) | +0.00 (sd vt_mv) |
| pfet_01v8_hvt W = 1 um L = 0.15 um | steady | -0.29 (score) | +0.00 (mean vt_mv) | +0.00 (sd vt_mv) |
| special_nfet_01v8 W = 0.36 um L = 0.15 um | steady | -0.42 (score) | +0.00 (mean vt_mv) | +0.00 (sd vt_mv) |

No test of any size is past its bound.

![Changes of tt_gear in units of their bound](regression/tt_gear.svg)

171 comparisons lie in 8 bins from -1 to 1 units, 0 of them past their bound.

## cells_tt_rerun

A cells case, expected steady: held (cells past a bound: none).

| counted | past the bound | compared |
|---|---|---|
| cells | 0 | 6 |
| comparisons | 0 | 192 |

The largest change in units of its bound is +0.00 (sky130_fd_sc_hd__lpflow_clkbufkapwr_1, A to X fall delay, 0.01000 ns, 0.5000 fF).

The candidate is on the baseline's seeds, so each sigma is held to the Pitman-Morgan test of the paired samples, and the F interval on the same samples is given beside it.

The two runs differ in none of seeds, corner, model files, ngspice, options, parameters, supply and levels.

| cell | arc | points | compared | past the bound | nominal | sigma | largest (units) |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1 | A to X | 4 | 32 | 0 | 0 | 0 | +0.00 (A to X fall delay, 0.01000 ns, 0.5000 fF) |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A to Y | 4 | 32 | 0 | 0 | 0 | +0.00 (A to Y fall delay, 0.01000 ns, 0.5000 fF) |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | A to X | 4 | 32 | 0 | 0 | 0 | +0.00 (A to X fall delay, 0.01000 ns, 0.5000 fF) |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | A to X | 4 | 32 | 0 | 0 | 0 | +0.00 (A to X fall delay, 0.01000 ns, 0.5000 fF) |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | D to Q | 4 | 32 | 0 | 0 | 0 | +0.00 (D to Q fall delay, 0.01000 ns, 0.5000 fF) |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | A to X | 4 | 32 | 0 | 0 | 0 | +0.00 (A to X fall delay, 0.01000 ns, 0.5000 fF) |

No figure of any cell is past its bound.

![Changes of cells_tt_rerun in units of their bound](regression/cells_tt_rerun.svg)

192 comparisons lie in 4 bins from 0 to 1 units, 0 of them past their bound.

## cells_gear

A cells case, expected reported: not gated (0 of 6 cells past a bound).

| counted | past the bound | compared |
|---|---|---|
| cells | 0 | 6 |
| comparisons | 0 | 192 |

The largest change in units of its bound is -0.10 (sky130_fd_sc_hd__lpflow_isobufsrc_1, A to X fall delay, 0.01000 ns, 70.36 fF).

The candidate is on the baseline's seeds, so each sigma is held to the Pitman-Morgan test of the paired samples, and the F interval on the same samples is given beside it.

| difference | baseline | candidate |
|---|---|---|
| options | none | method=gear |

| cell | arc | points | compared | past the bound | nominal | sigma | largest (units) |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1 | A to X | 4 | 32 | 0 | 0 | 0 | -0.07 (A to X fall delay, 0.01000 ns, 113.1 fF) |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A to Y | 4 | 32 | 0 | 0 | 0 | -0.07 (A to Y fall delay sigma, 0.01000 ns, 217.0 fF) |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | A to X | 4 | 32 | 0 | 0 | 0 | -0.08 (A to X fall delay, 0.01000 ns, 142.2 fF) |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | A to X | 4 | 32 | 0 | 0 | 0 | -0.04 (A to X fall delay sigma, 0.01000 ns, 142.3 fF) |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | D to Q | 4 | 32 | 0 | 0 | 0 | -0.05 (D to Q fall delay, 0.01000 ns, 142.2 fF) |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | A to X | 4 | 32 | 0 | 0 | 0 | -0.10 (A to X fall delay, 0.01000 ns, 70.36 fF) |

No figure of any cell is past its bound.

![Changes of cells_gear in units of their bound](regression/cells_gear.svg)

192 comparisons lie in 8 bins from -1 to 1 units, 0 of them past their bound.

## cells_ngspice_models

A cells case, expected reported: not gated (6 of 6 cells past a bound).

| counted | past the bound | compared |
|---|---|---|
| cells | 6 | 6 |
| comparisons | 135 | 192 |

The largest change in units of its bound is -43.88 (sky130_fd_sc_hd__lpflow_clkbufkapwr_1, A to X rise delay, 1.500 ns, 0.5000 fF).

The candidate is on the baseline's seeds, so each sigma is held to the Pitman-Morgan test of the paired samples, and the F interval on the same samples is given beside it.

| difference | baseline | candidate |
|---|---|---|
| model library | /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice | /opt/pdk/sky130A/libs.tech/ngspice/sky130.lib.spice |
| model files | 119 files | 170 files, 148 of 217 differ ($PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_mim_m3_1.model.spice, $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_mim_m3_2.model.spice, $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield.model.spice, $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_02p4x04p6_m1m2_noshield.model.spice, ...) |

| cell | arc | points | compared | past the bound | nominal | sigma | largest (units) |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1 | A to X | 4 | 32 | 23 | 16 | 7 | -43.88 (A to X rise delay, 1.500 ns, 0.5000 fF) |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A to Y | 4 | 32 | 23 | 15 | 8 | -10.77 (A to Y rise transition, 0.01000 ns, 217.0 fF) |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | A to X | 4 | 32 | 22 | 16 | 6 | -12.76 (A to X fall transition, 0.01000 ns, 142.2 fF) |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | A to X | 4 | 32 | 22 | 16 | 6 | -12.77 (A to X fall transition, 0.01000 ns, 142.3 fF) |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | D to Q | 4 | 32 | 20 | 15 | 5 | -12.74 (D to Q fall transition, 0.01000 ns, 142.2 fF) |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | A to X | 4 | 32 | 25 | 16 | 9 | -12.79 (A to X fall transition, 0.01000 ns, 70.36 fF) |

The 25 largest of the 135 figures past their bound are listed, and the histogram counts every one.

| cell | figure | point (slew, load) | baseline (ps) | candidate (ps) | change (ps) | bound (ps) | units | test |
|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1 | A to X rise delay | 1.500 ns, 0.5000 fF | 63.097 | 35.407 | -27.690 | 0.631 | -43.88 | 1% or 0.5 ps |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1 | A to X fall transition | 0.01000 ns, 113.1 fF | 623.527 | 538.404 | -85.123 | 6.235 | -13.65 | 1% or 0.5 ps |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1 | A to X fall transition | 1.500 ns, 113.1 fF | 626.316 | 541.225 | -85.092 | 6.263 | -13.59 | 1% or 0.5 ps |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | A to X fall transition | 0.01000 ns, 70.36 fF | 303.953 | 265.091 | -38.862 | 3.040 | -12.79 | 1% or 0.5 ps |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | A to X fall transition | 0.01000 ns, 142.3 fF | 610.360 | 532.387 | -77.973 | 6.104 | -12.77 | 1% or 0.5 ps |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | A to X fall transition | 0.01000 ns, 142.2 fF | 606.470 | 529.091 | -77.379 | 6.065 | -12.76 | 1% or 0.5 ps |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | D to Q fall transition | 0.01000 ns, 142.2 fF | 611.615 | 533.684 | -77.931 | 6.116 | -12.74 | 1% or 0.5 ps |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | A to X fall transition | 1.500 ns, 142.2 fF | 609.085 | 531.850 | -77.235 | 6.091 | -12.68 | 1% or 0.5 ps |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | A to X fall transition | 1.500 ns, 142.3 fF | 616.380 | 538.747 | -77.633 | 6.164 | -12.59 | 1% or 0.5 ps |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | D to Q fall transition | 1.500 ns, 142.2 fF | 615.699 | 538.284 | -77.415 | 6.157 | -12.57 | 1% or 0.5 ps |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | A to X fall transition | 1.500 ns, 70.36 fF | 309.545 | 271.555 | -37.990 | 3.095 | -12.27 | 1% or 0.5 ps |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1 | A to X fall delay | 0.01000 ns, 113.1 fF | 517.689 | 456.416 | -61.272 | 5.177 | -11.84 | 1% or 0.5 ps |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | A to X rise transition | 0.01000 ns, 142.2 fF | 1499.149 | 1322.890 | -176.259 | 14.991 | -11.76 | 1% or 0.5 ps |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | A to X rise transition | 0.01000 ns, 142.3 fF | 1499.063 | 1322.850 | -176.213 | 14.991 | -11.75 | 1% or 0.5 ps |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | A to X rise transition | 1.500 ns, 142.2 fF | 1499.971 | 1323.775 | -176.196 | 15.000 | -11.75 | 1% or 0.5 ps |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | A to X rise transition | 1.500 ns, 142.3 fF | 1499.889 | 1323.740 | -176.149 | 14.999 | -11.74 | 1% or 0.5 ps |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | D to Q rise transition | 0.01000 ns, 142.2 fF | 1499.287 | 1323.258 | -176.029 | 14.993 | -11.74 | 1% or 0.5 ps |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | D to Q rise transition | 1.500 ns, 142.2 fF | 1499.991 | 1324.003 | -175.988 | 15.000 | -11.73 | 1% or 0.5 ps |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1 | A to X rise delay | 1.500 ns, 113.1 fF | 1125.029 | 996.345 | -128.684 | 11.250 | -11.44 | 1% or 0.5 ps |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | A to X fall delay | 0.01000 ns, 142.2 fF | 561.623 | 499.069 | -62.553 | 5.616 | -11.14 | 1% or 0.5 ps |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A to Y rise transition | 0.01000 ns, 217.0 fF | 1352.553 | 1206.870 | -145.683 | 13.526 | -10.77 | 1% or 0.5 ps |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | A to X fall delay | 0.01000 ns, 142.3 fF | 637.488 | 570.029 | -67.459 | 6.375 | -10.58 | 1% or 0.5 ps |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | A to X fall delay | 0.01000 ns, 70.36 fF | 312.880 | 279.986 | -32.894 | 3.129 | -10.51 | 1% or 0.5 ps |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | A to X rise transition | 0.01000 ns, 70.36 fF | 1484.428 | 1330.336 | -154.092 | 14.844 | -10.38 | 1% or 0.5 ps |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | A to X rise transition | 1.500 ns, 70.36 fF | 1485.134 | 1331.030 | -154.104 | 14.851 | -10.38 | 1% or 0.5 ps |

![Changes of cells_ngspice_models in units of their bound](regression/cells_ngspice_models.svg)

192 comparisons lie in 192 bins from -44 to 4 units, 135 of them past their bound.

## cells_nshort48_vth0_plus3mV

A cells case, expected reported: not gated (6 of 6 cells past a bound).

| counted | past the bound | compared |
|---|---|---|
| cells | 6 | 6 |
| comparisons | 10 | 192 |

The largest change in units of its bound is +6.01 (sky130_fd_sc_hd__lpflow_clkinvkapwr_1, A to Y fall delay, 1.500 ns, 0.5000 fF).

The candidate is on the baseline's seeds, so each sigma is held to the Pitman-Morgan test of the paired samples, and the F interval on the same samples is given beside it.

| difference | baseline | candidate |
|---|---|---|
| model library | /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice | /work/main/build/revisions/nshort48_vth0_plus3mV/libs.tech/combined/sky130.lib.spice |
| model files | 119 files | 119 files, 1 of 119 differ (continuous/models_fet.spice) |

| cell | arc | points | compared | past the bound | nominal | sigma | largest (units) |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1 | A to X | 4 | 32 | 1 | 1 | 0 | +5.48 (A to X rise delay, 1.500 ns, 0.5000 fF) |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A to Y | 4 | 32 | 5 | 1 | 4 | +6.01 (A to Y fall delay, 1.500 ns, 0.5000 fF) |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | A to X | 4 | 32 | 1 | 1 | 0 | +2.98 (A to X rise delay, 1.500 ns, 0.5000 fF) |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | A to X | 4 | 32 | 1 | 1 | 0 | +4.29 (A to X rise delay, 1.500 ns, 0.5000 fF) |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | D to Q | 4 | 32 | 1 | 1 | 0 | +1.66 (D to Q rise delay, 1.500 ns, 0.5000 fF) |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | A to X | 4 | 32 | 1 | 1 | 0 | +3.73 (A to X rise delay, 1.500 ns, 0.5000 fF) |

| cell | figure | point (slew, load) | baseline (ps) | candidate (ps) | change (ps) | bound (ps) | units | test |
|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A to Y fall delay | 1.500 ns, 0.5000 fF | 17.329 | 20.334 | +3.005 | 0.500 | +6.01 | 1% or 0.5 ps |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1 | A to X rise delay | 1.500 ns, 0.5000 fF | 63.097 | 66.556 | +3.460 | 0.631 | +5.48 | 1% or 0.5 ps |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | A to X rise delay | 1.500 ns, 0.5000 fF | 92.029 | 95.981 | +3.953 | 0.920 | +4.29 | 1% or 0.5 ps |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | A to X rise delay | 1.500 ns, 0.5000 fF | 103.099 | 106.948 | +3.849 | 1.031 | +3.73 | 1% or 0.5 ps |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | A to X rise delay | 1.500 ns, 0.5000 fF | 137.631 | 141.730 | +4.099 | 1.376 | +2.98 | 1% or 0.5 ps |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A to Y fall transition sigma | 1.500 ns, 217.0 fF | 118.356 | 119.693 | +1.336 | 0.500 | +2.67 | Pitman-Morgan t = -1294.8230, limit 2.6822, changed; F ratio 1.0227 in [0.4733, 2.1130], unchanged by the F interval on the same samples |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A to Y fall transition sigma | 0.01000 ns, 217.0 fF | 135.683 | 136.778 | +1.095 | 0.500 | +2.19 | Pitman-Morgan t = -171.9068, limit 2.6822, changed; F ratio 1.0162 in [0.4733, 2.1130], unchanged by the F interval on the same samples |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | D to Q rise delay | 1.500 ns, 0.5000 fF | 248.498 | 252.627 | +4.129 | 2.485 | +1.66 | 1% or 0.5 ps |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A to Y fall delay sigma | 1.500 ns, 217.0 fF | 145.423 | 146.246 | +0.822 | 0.500 | +1.64 | Pitman-Morgan t = -110.2206, limit 2.6822, changed; F ratio 1.0113 in [0.4733, 2.1130], unchanged by the F interval on the same samples |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A to Y fall delay sigma | 0.01000 ns, 217.0 fF | 103.489 | 104.306 | +0.817 | 0.500 | +1.63 | Pitman-Morgan t = -173.7345, limit 2.6822, changed; F ratio 1.0158 in [0.4733, 2.1130], unchanged by the F interval on the same samples |

Each nominal delay is set beside a hand estimate of its change for a threshold shift of 3.000 mV on a first-stage device, at the baseline's supply of 1.8 V. The drive term is 1.3 x dV / (supply - 0.45 V) x delay, and the trip-point term is dV x full input ramp / supply, with the full ramp of slew x derate over the share of the swing between the slew thresholds. The estimate is the larger of the two and gives the size of the change, because its sign depends on which edge the shifted device drives.

| cell | edge | point (slew, load) | delay (ps) | change (ps) | units | drive term (ps) | trip-point term (ps) | estimate (ps) | estimate (units of the bound) |
|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1 | A to X fall | 0.01000 ns, 0.5000 fF | 44.609 | +0.084 | +0.17 | 0.129 | 0.028 | 0.129 | 0.26 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1 | A to X fall | 0.01000 ns, 113.1 fF | 517.689 | +2.031 | +0.39 | 1.496 | 0.028 | 1.496 | 0.29 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1 | A to X fall | 1.500 ns, 0.5000 fF | 344.083 | -0.855 | -0.25 | 0.994 | 4.167 | 4.167 | 1.21 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1 | A to X fall | 1.500 ns, 113.1 fF | 851.994 | +1.050 | +0.12 | 2.461 | 4.167 | 4.167 | 0.49 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1 | A to X rise | 0.01000 ns, 0.5000 fF | 34.849 | +0.079 | +0.16 | 0.101 | 0.028 | 0.101 | 0.20 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1 | A to X rise | 0.01000 ns, 113.1 fF | 1080.623 | +0.066 | +0.01 | 3.122 | 0.028 | 3.122 | 0.29 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1 | A to X rise | 1.500 ns, 0.5000 fF | 63.097 | +3.460 | +5.48 | 0.182 | 4.167 | 4.167 | 6.60 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1 | A to X rise | 1.500 ns, 113.1 fF | 1125.029 | +3.488 | +0.31 | 3.250 | 4.167 | 4.167 | 0.37 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A to Y fall | 0.01000 ns, 0.5000 fF | 15.199 | +0.057 | +0.11 | 0.044 | 0.028 | 0.044 | 0.09 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A to Y fall | 0.01000 ns, 217.0 fF | 1128.826 | +4.813 | +0.43 | 3.261 | 0.028 | 3.261 | 0.29 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A to Y fall | 1.500 ns, 0.5000 fF | 17.329 | +3.005 | +6.01 | 0.050 | 4.167 | 4.167 | 8.33 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A to Y fall | 1.500 ns, 217.0 fF | 1696.313 | +6.821 | +0.40 | 4.900 | 4.167 | 4.900 | 0.29 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A to Y rise | 0.01000 ns, 0.5000 fF | 13.247 | +0.004 | +0.01 | 0.038 | 0.028 | 0.038 | 0.08 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A to Y rise | 0.01000 ns, 217.0 fF | 957.828 | -0.003 | -0.00 | 2.767 | 0.028 | 2.767 | 0.29 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A to Y rise | 1.500 ns, 0.5000 fF | 168.313 | -1.468 | -0.87 | 0.486 | 4.167 | 4.167 | 2.48 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A to Y rise | 1.500 ns, 217.0 fF | 1655.069 | -0.015 | -0.00 | 4.781 | 4.167 | 4.781 | 0.29 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | A to X fall | 0.01000 ns, 0.5000 fF | 87.271 | -0.023 | -0.03 | 0.252 | 0.028 | 0.252 | 0.29 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | A to X fall | 0.01000 ns, 142.2 fF | 561.623 | -0.039 | -0.01 | 1.622 | 0.028 | 1.622 | 0.29 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | A to X fall | 1.500 ns, 0.5000 fF | 525.324 | -0.751 | -0.14 | 1.518 | 4.167 | 4.167 | 0.79 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | A to X fall | 1.500 ns, 142.2 fF | 1039.730 | -0.718 | -0.07 | 3.004 | 4.167 | 4.167 | 0.40 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | A to X rise | 0.01000 ns, 0.5000 fF | 60.626 | +0.199 | +0.33 | 0.175 | 0.028 | 0.175 | 0.29 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | A to X rise | 0.01000 ns, 142.2 fF | 1111.462 | +0.220 | +0.02 | 3.211 | 0.028 | 3.211 | 0.29 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | A to X rise | 1.500 ns, 0.5000 fF | 137.631 | +4.099 | +2.98 | 0.398 | 4.167 | 4.167 | 3.03 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | A to X rise | 1.500 ns, 142.2 fF | 1211.227 | +4.125 | +0.34 | 3.499 | 4.167 | 4.167 | 0.34 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | A to X fall | 0.01000 ns, 0.5000 fF | 135.041 | +0.011 | +0.01 | 0.390 | 0.028 | 0.390 | 0.29 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | A to X fall | 0.01000 ns, 142.3 fF | 637.488 | +0.004 | +0.00 | 1.842 | 0.028 | 1.842 | 0.29 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | A to X fall | 1.500 ns, 0.5000 fF | 574.590 | -0.934 | -0.16 | 1.660 | 4.167 | 4.167 | 0.73 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | A to X fall | 1.500 ns, 142.3 fF | 1119.873 | -0.804 | -0.07 | 3.235 | 4.167 | 4.167 | 0.37 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | A to X rise | 0.01000 ns, 0.5000 fF | 39.326 | +0.102 | +0.20 | 0.114 | 0.028 | 0.114 | 0.23 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | A to X rise | 0.01000 ns, 142.3 fF | 1087.180 | +0.107 | +0.01 | 3.141 | 0.028 | 3.141 | 0.29 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | A to X rise | 1.500 ns, 0.5000 fF | 92.029 | +3.953 | +4.29 | 0.266 | 4.167 | 4.167 | 4.53 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | A to X rise | 1.500 ns, 142.3 fF | 1160.279 | +3.985 | +0.34 | 3.352 | 4.167 | 4.167 | 0.36 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | D to Q fall | 0.01000 ns, 0.5000 fF | 208.247 | +0.004 | +0.00 | 0.602 | 0.028 | 0.602 | 0.29 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | D to Q fall | 0.01000 ns, 142.2 fF | 750.052 | +0.002 | +0.00 | 2.167 | 0.028 | 2.167 | 0.29 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | D to Q fall | 1.500 ns, 0.5000 fF | 604.699 | -0.473 | -0.08 | 1.747 | 4.167 | 4.167 | 0.69 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | D to Q fall | 1.500 ns, 142.2 fF | 1181.958 | -0.401 | -0.03 | 3.415 | 4.167 | 4.167 | 0.35 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | D to Q rise | 0.01000 ns, 0.5000 fF | 89.112 | +0.130 | +0.15 | 0.257 | 0.028 | 0.257 | 0.29 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | D to Q rise | 0.01000 ns, 142.2 fF | 1148.794 | +0.161 | +0.01 | 3.319 | 0.028 | 3.319 | 0.29 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | D to Q rise | 1.500 ns, 0.5000 fF | 248.498 | +4.129 | +1.66 | 0.718 | 4.167 | 4.167 | 1.68 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | D to Q rise | 1.500 ns, 142.2 fF | 1336.629 | +4.182 | +0.31 | 3.861 | 4.167 | 4.167 | 0.31 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | A to X fall | 0.01000 ns, 0.5000 fF | 73.613 | +0.007 | +0.01 | 0.213 | 0.028 | 0.213 | 0.29 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | A to X fall | 0.01000 ns, 70.36 fF | 312.880 | +0.003 | +0.00 | 0.904 | 0.028 | 0.904 | 0.29 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | A to X fall | 1.500 ns, 0.5000 fF | 473.466 | -0.911 | -0.19 | 1.368 | 4.167 | 4.167 | 0.88 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | A to X fall | 1.500 ns, 70.36 fF | 753.124 | -0.779 | -0.10 | 2.176 | 4.167 | 4.167 | 0.55 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | A to X rise | 0.01000 ns, 0.5000 fF | 53.132 | +0.084 | +0.16 | 0.153 | 0.028 | 0.153 | 0.29 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | A to X rise | 0.01000 ns, 70.36 fF | 1116.807 | +0.094 | +0.01 | 3.226 | 0.028 | 3.226 | 0.29 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | A to X rise | 1.500 ns, 0.5000 fF | 103.099 | +3.849 | +3.73 | 0.298 | 4.167 | 4.167 | 4.04 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | A to X rise | 1.500 ns, 70.36 fF | 1169.269 | +3.855 | +0.33 | 3.378 | 4.167 | 4.167 | 0.36 |

![Changes of cells_nshort48_vth0_plus3mV in units of their bound](regression/cells_nshort48_vth0_plus3mV.svg)

192 comparisons lie in 32 bins from -1 to 7 units, 10 of them past their bound.

