# Regression report: make report at commit 5bdfd90

Written by `igrav report --out reports/regression.md --figures reports/regression --run "make report at commit 5bdfd90" --case tt_reltol_1e-4:devices:steady:build/drift/tt_reltol_1e-4.json --case nshort48_vth0_plus3mV:devices:bin=nshort_model.48:build/drift/nshort48_vth0_plus3mV.json --case ss:devices:flagged:build/drift/ss.json --case ff:devices:flagged:build/drift/ff.json --case tt_ss:corner:flagged:build/lib/tt/igrav_lpflow_tt.lib:build/lib/ss/igrav_lpflow_ss.lib --case tt_ff:corner:flagged:build/lib/tt/igrav_lpflow_tt.lib:build/lib/ff/igrav_lpflow_ff.lib --case cells_reltol_1e-4:cells:steady:baselines/cells_tt:build/candidates/reltol_1e-4 --case cells_mismatch_1.3:cells:sigma-flagged:baselines/cells_tt:build/candidates/mismatch_1.3 --case tt_gear:devices:reported:build/drift/tt_gear.json --case cells_tt_rerun:cells:steady:baselines/cells_tt:build/candidates/tt_rerun --case cells_gear:cells:reported:baselines/cells_tt:build/candidates/gear --case cells_ngspice_models:cells:reported:baselines/cells_tt:build/candidates/ngspice_models --case cells_nshort48_vth0_plus3mV:cells:reported:baselines/cells_tt:build/candidates/nshort48_vth0_plus3mV:estimate=0.003` from the files listed under each case, inputs sha256: e79c94edc3fe6630feb17460212d4d37b054be7254f0c39ec49e34be83bdca95

Every one of the 9 gated cases held its expectation.

| case | kind | expectation | result | moved / compared | largest change (units) |
|---|---|---|---|---|---|
| [tt_reltol_1e-4](#tt_reltol_1e-4) | devices | steady | held | 0 / 171 | -0.60 (pfet_01v8_hvt W = 0.64 um L = 0.15 um, score) |
| [nshort48_vth0_plus3mV](#nshort48_vth0_plus3mv) | devices | bin=nshort_model.48 | held | 4 / 171 | -3.58 (nfet_01v8 W = 0.42 um L = 0.15 um, mean log10_ioff) |
| [ss](#ss) | devices | flagged | held | 117 / 171 | +132.64 (pfet_01v8_hvt W = 0.79 um L = 0.15 um, mean log10_ioff) |
| [ff](#ff) | devices | flagged | held | 114 / 171 | -109.52 (pfet_01v8_hvt W = 0.79 um L = 0.15 um, mean log10_ioff) |
| [tt_ss](#tt_ss) | corner | flagged | held | 430 / 828 | +304.57 (sky130_fd_sc_hd__lpflow_clkinvkapwr_1, A to Y combinational negative_unate cell_fall, 1.500 ns, 0.5000 fF) |
| [tt_ff](#tt_ff) | corner | flagged | held | 370 / 948 | -212.71 (sky130_fd_sc_hd__lpflow_isobufsrc_1, SLEEP to X combinational negative_unate cell_fall, 1.500 ns, 0.5000 fF) |
| [cells_reltol_1e-4](#cells_reltol_1e-4) | cells | steady | held | 0 / 192 | +0.03 (sky130_fd_sc_hd__lpflow_isobufsrc_1, A to X fall delay, 0.01000 ns, 70.36 fF) |
| [cells_mismatch_1.3](#cells_mismatch_13) | cells | sigma-flagged | held | 12 / 32 | +2.55 (sky130_fd_sc_hd__lpflow_clkinvkapwr_1, A to Y rise delay sigma, 1.500 ns, 217.0 fF) |
| [tt_gear](#tt_gear) | devices | reported | not gated | 0 / 171 | -0.60 (pfet_01v8_hvt W = 0.64 um L = 0.15 um, score) |
| [cells_tt_rerun](#cells_tt_rerun) | cells | steady | held | 0 / 192 | +0.00 (sky130_fd_sc_hd__lpflow_clkbufkapwr_1, A to X fall delay, 0.01000 ns, 0.5000 fF) |
| [cells_gear](#cells_gear) | cells | reported | not gated | 0 / 192 | -0.10 (sky130_fd_sc_hd__lpflow_isobufsrc_1, A to X fall delay, 0.01000 ns, 70.36 fF) |
| [cells_ngspice_models](#cells_ngspice_models) | cells | reported | not gated | 137 / 192 | -43.88 (sky130_fd_sc_hd__lpflow_clkbufkapwr_1, A to X rise delay, 1.500 ns, 0.5000 fF) |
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
| cells_reltol_1e-4 | `baselines/cells_tt` | cell run baseline at tt: 6 cells, 50 samples on seeds 1 to 50, ngspice-45 : Circuit level simulation program, run by `igrav cell-baseline --corner tt --jobs 2` (2 jobs, 240.2 s) |
| cells_reltol_1e-4 | `build/candidates/reltol_1e-4` | cell run reltol_1e-4 at tt: 6 cells, 50 samples on seeds 1 to 50, ngspice-45 : Circuit level simulation program, run by `igrav candidate --corner tt --name reltol_1e-4 --baseline baselines/cells_tt --option reltol=1e-4 --jobs 7` (7 jobs, 131.8 s) |
| cells_mismatch_1.3 | `baselines/cells_tt` | cell run baseline at tt: 6 cells, 50 samples on seeds 1 to 50, ngspice-45 : Circuit level simulation program, run by `igrav cell-baseline --corner tt --jobs 2` (2 jobs, 240.2 s) |
| cells_mismatch_1.3 | `build/candidates/mismatch_1.3` | cell run mismatch_1.3 at tt: 1 cells, 50 samples on seeds 1 to 50, ngspice-45 : Circuit level simulation program, run by `igrav candidate --corner tt --name mismatch_1.3 --baseline baselines/cells_tt --param mismatch_factor=1.3 --cells sky130_fd_sc_hd__lpflow_clkinvkapwr_1 --jobs 7` (7 jobs, 17.6 s) |
| tt_gear | `build/drift/tt_gear.json` | drift case tt_gear: candidate run tt, set A (seeds 1 to 50), .option gmin=1e-18 method=gear, tests paired (seeds 1 to 50, the baseline's own) |
| cells_tt_rerun | `baselines/cells_tt` | cell run baseline at tt: 6 cells, 50 samples on seeds 1 to 50, ngspice-45 : Circuit level simulation program, run by `igrav cell-baseline --corner tt --jobs 2` (2 jobs, 240.2 s) |
| cells_tt_rerun | `build/candidates/tt_rerun` | cell run tt_rerun at tt: 6 cells, 50 samples on seeds 1 to 50, ngspice-45 : Circuit level simulation program, run by `igrav candidate --corner tt --name tt_rerun --baseline baselines/cells_tt --jobs 7` (7 jobs, 120.5 s) |
| cells_gear | `baselines/cells_tt` | cell run baseline at tt: 6 cells, 50 samples on seeds 1 to 50, ngspice-45 : Circuit level simulation program, run by `igrav cell-baseline --corner tt --jobs 2` (2 jobs, 240.2 s) |
| cells_gear | `build/candidates/gear` | cell run gear at tt: 6 cells, 50 samples on seeds 1 to 50, ngspice-45 : Circuit level simulation program, run by `igrav candidate --corner tt --name gear --baseline baselines/cells_tt --option method=gear --jobs 7` (7 jobs, 114.8 s) |
| cells_ngspice_models | `baselines/cells_tt` | cell run baseline at tt: 6 cells, 50 samples on seeds 1 to 50, ngspice-45 : Circuit level simulation program, run by `igrav cell-baseline --corner tt --jobs 2` (2 jobs, 240.2 s) |
| cells_ngspice_models | `build/candidates/ngspice_models` | cell run ngspice_models at tt: 6 cells, 50 samples on seeds 1 to 50, ngspice-45 : Circuit level simulation program, run by `igrav candidate --corner tt --name ngspice_models --baseline baselines/cells_tt --model-library /opt/pdk/sky130A/libs.tech/ngspice/sky130.lib.spice --jobs 7` (7 jobs, 275.5 s) |
| cells_nshort48_vth0_plus3mV | `baselines/cells_tt` | cell run baseline at tt: 6 cells, 50 samples on seeds 1 to 50, ngspice-45 : Circuit level simulation program, run by `igrav cell-baseline --corner tt --jobs 2` (2 jobs, 240.2 s) |
| cells_nshort48_vth0_plus3mV | `build/candidates/nshort48_vth0_plus3mV` | cell run nshort48_vth0_plus3mV at tt: 6 cells, 50 samples on seeds 1 to 50, ngspice-45 : Circuit level simulation program, run by `igrav candidate --corner tt --name nshort48_vth0_plus3mV --baseline baselines/cells_tt --model-library build/revisions/nshort48_vth0_plus3mV/libs.tech/combined/sky130.lib.spice --jobs 7` (7 jobs, 120.1 s) |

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

The largest change in units of its bound is -0.60 (pfet_01v8_hvt W = 0.64 um L = 0.15 um, score).

The drift stage judged `build/devices/tt/reltol_1e-4/samples.csv` against `baselines/tt.json` (baseline corner tt), with tests paired (seeds 1 to 50, the baseline's own).

| against the baseline's runs |
|---|
| options added: reltol=1e-4 |

| device size | verdict | score (units) | largest mean change (units) | largest sd change (units) |
|---|---|---|---|---|
| nfet_01v8 W = 0.42 um L = 0.15 um | steady | +0.11 (score) | -0.01 (mean vt_mv) | +0.00 (sd vt_mv) |
| nfet_01v8 W = 0.52 um L = 0.15 um | steady | -0.01 (score) | -0.01 (mean vt_mv) | +0.00 (sd vt_mv) |
| nfet_01v8 W = 0.65 um L = 0.15 um | steady | -0.20 (score) | -0.01 (mean vt_mv) | +0.00 (sd vt_mv) |
| nfet_01v8_lvt W = 0.42 um L = 0.15 um | steady | +0.03 (score) | -0.01 (mean vt_mv) | -0.00 (sd vt_mv) |
| nfet_01v8_lvt W = 0.52 um L = 0.15 um | steady | -0.19 (score) | -0.01 (mean vt_mv) | -0.00 (sd vt_mv) |
| nfet_01v8_lvt W = 0.65 um L = 0.15 um | steady | +0.06 (score) | -0.01 (mean vt_mv) | -0.00 (sd vt_mv) |
| pfet_01v8 W = 0.42 um L = 0.15 um | steady | -0.16 (score) | -0.01 (mean vt_mv) | -0.00 (sd vt_mv) |
| pfet_01v8 W = 0.55 um L = 0.15 um | steady | -0.38 (score) | -0.01 (mean vt_mv) | -0.00 (sd vt_mv) |
| pfet_01v8 W = 0.64 um L = 0.15 um | steady | +0.37 (score) | -0.01 (mean vt_mv) | -0.00 (sd vt_mv) |
| pfet_01v8 W = 0.79 um L = 0.15 um | steady | +0.01 (score) | -0.01 (mean vt_mv) | -0.00 (sd vt_mv) |
| pfet_01v8 W = 0.84 um L = 0.15 um | steady | +0.20 (score) | -0.01 (mean vt_mv) | -0.00 (sd vt_mv) |
| pfet_01v8 W = 1 um L = 0.15 um | steady | -0.15 (score) | -0.01 (mean vt_mv) | -0.00 (sd vt_mv) |
| pfet_01v8_hvt W = 0.42 um L = 0.15 um | steady | +0.12 (score) | -0.01 (mean vt_mv) | -0.00 (sd vt_mv) |
| pfet_01v8_hvt W = 0.55 um L = 0.15 um | steady | -0.13 (score) | -0.01 (mean vt_mv) | +0.00 (sd vt_mv) |
| pfet_01v8_hvt W = 0.64 um L = 0.15 um | steady | -0.60 (score) | -0.01 (mean vt_mv) | +0.00 (sd vt_mv) |
| pfet_01v8_hvt W = 0.79 um L = 0.15 um | steady | -0.51 (score) | -0.01 (mean vt_mv) | +0.00 (sd vt_mv) |
| pfet_01v8_hvt W = 0.84 um L = 0.15 um | steady | +0.15 (score) | -0.01 (mean vt_mv) | +0.00 (sd vt_mv) |
| pfet_01v8_hvt W = 1 um L = 0.15 um | steady | -0.16 (score) | -0.01 (mean vt_mv) | +0.00 (sd vt_mv) |
| special_nfet_01v8 W = 0.36 um L = 0.15 um | steady | -0.38 (score) | -0.01 (mean vt_mv) | -0.00 (sd vt_mv) |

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
| nfet_01v8 W = 0.52 um L = 0.15 um | drift (mean vt_mv, mean log10_ioff) | -0.00 (score) | -3.47 (mean log10_ioff) | +0.01 (sd vt_mv) |
| nfet_01v8 W = 0.65 um L = 0.15 um | steady | -0.20 (score) | +0.00 (mean vt_mv) | +0.00 (sd vt_mv) |
| nfet_01v8_lvt W = 0.42 um L = 0.15 um | steady | +0.03 (score) | +0.00 (mean vt_mv) | +0.00 (sd vt_mv) |
| nfet_01v8_lvt W = 0.52 um L = 0.15 um | steady | -0.19 (score) | +0.00 (mean vt_mv) | +0.00 (sd vt_mv) |
| nfet_01v8_lvt W = 0.65 um L = 0.15 um | steady | +0.06 (score) | +0.00 (mean vt_mv) | +0.00 (sd vt_mv) |
| pfet_01v8 W = 0.42 um L = 0.15 um | steady | -0.16 (score) | +0.00 (mean vt_mv) | +0.00 (sd vt_mv) |
| pfet_01v8 W = 0.55 um L = 0.15 um | steady | -0.38 (score) | +0.00 (mean vt_mv) | +0.00 (sd vt_mv) |
| pfet_01v8 W = 0.64 um L = 0.15 um | steady | +0.37 (score) | +0.00 (mean vt_mv) | +0.00 (sd vt_mv) |
| pfet_01v8 W = 0.79 um L = 0.15 um | steady | +0.01 (score) | +0.00 (mean vt_mv) | +0.00 (sd vt_mv) |
| pfet_01v8 W = 0.84 um L = 0.15 um | steady | +0.20 (score) | +0.00 (mean vt_mv) | +0.00 (sd vt_mv) |
| pfet_01v8 W = 1 um L = 0.15 um | steady | -0.15 (score) | +0.00 (mean vt_mv) | +0.00 (sd vt_mv) |
| pfet_01v8_hvt W = 0.42 um L = 0.15 um | steady | +0.12 (score) | +0.00 (mean vt_mv) | +0.00 (sd vt_mv) |
| pfet_01v8_hvt W = 0.55 um L = 0.15 um | steady | -0.13 (score) | +0.00 (mean vt_mv) | +0.00 (sd vt_mv) |
| pfet_01v8_hvt W = 0.64 um L = 0.15 um | steady | -0.60 (score) | +0.00 (mean vt_mv) | +0.00 (sd vt_mv) |
| pfet_01v8_hvt W = 0.79 um L = 0.15 um | steady | -0.51 (score) | +0.00 (mean vt_mv) | +0.00 (sd vt_mv) |
| pfet_01v8_hvt W = 0.84 um L = 0.15 um | steady | +0.15 (score) | +0.00 (mean vt_mv) | +0.00 (sd vt_mv) |
| pfet_01v8_hvt W = 1 um L = 0.15 um | steady | -0.16 (score) | +0.00 (mean vt_mv) | +0.00 (sd vt_mv) |
| special_nfet_01v8 W = 0.36 um L = 0.15 um | steady | -0.38 (score) | +0.00 (mean vt_mv) | +0.00 (sd vt_mv) |

| device size | test | baseline | candidate | change | bound | units | unit | test detail |
|---|---|---|---|---|---|---|---|---|
| nfet_01v8 W = 0.42 um L = 0.15 um | mean log10_ioff | -13.46 | -13.50 | -0.03583 | 0.01000 | -3.58 | decade | paired, floor 0.01000 |
| nfet_01v8 W = 0.52 um L = 0.15 um | mean log10_ioff | -13.22 | -13.26 | -0.03473 | 0.01000 | -3.47 | decade | paired, floor 0.01000 |
| nfet_01v8 W = 0.42 um L = 0.15 um | mean vt_mv | 602.6 | 605.7 | +3.055 | 1.000 | +3.06 | mV | paired, floor 1.000 |
| nfet_01v8 W = 0.52 um L = 0.15 um | mean vt_mv | 606.0 | 609.0 | +3.041 | 1.000 | +3.04 | mV | paired, floor 1.000 |

![Changes of nshort48_vth0_plus3mV in units of their bound](regression/nshort48_vth0_plus3mV.svg)

171 comparisons lie in 32 bins from -4 to 4 units, 4 of them past their bound.

## ss

A devices case, expected flagged: held (19 of 19 sizes drifted).

| counted | past the bound | compared |
|---|---|---|
| device sizes | 19 | 19 |
| comparisons | 117 | 171 |

The largest change in units of its bound is +132.64 (pfet_01v8_hvt W = 0.79 um L = 0.15 um, mean log10_ioff).

The drift stage judged `build/devices/ss/A/samples.csv` against `baselines/tt.json` (baseline corner tt), with tests paired (seeds 1 to 50, the baseline's own).

| against the baseline's runs |
|---|
| corner ss instead of tt |
| 18 of 290 model files differ from the baseline's ($PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__esd_nfet_01v8__ss.corner.spice, $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__esd_nfet_01v8__tt.corner.spice, $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__rf_nfet_01v8_b__ss.corner.spice, ...) |

| device size | verdict | score (units) | largest mean change (units) | largest sd change (units) |
|---|---|---|---|---|
| nfet_01v8 W = 0.42 um L = 0.15 um | drift (score, mean vt_mv, mean log10_ioff, mean ion_ua, mean ss_mv_per_dec, variance log10_ioff, variance ion_ua) | +13.87 (score) | -20.00 (mean ion_ua) | -2.85 (sd log10_ioff) |
| nfet_01v8 W = 0.52 um L = 0.15 um | drift (score, mean vt_mv, mean log10_ioff, mean ion_ua, mean ss_mv_per_dec, variance log10_ioff) | +17.86 (score) | +38.38 (mean log10_ioff) | -2.93 (sd log10_ioff) |
| nfet_01v8 W = 0.65 um L = 0.15 um | drift (score, mean vt_mv, mean log10_ioff, mean ion_ua, mean ss_mv_per_dec, variance log10_ioff) | +21.64 (score) | +49.57 (mean log10_ioff) | -2.95 (sd log10_ioff) |
| nfet_01v8_lvt W = 0.42 um L = 0.15 um | drift (score, mean vt_mv, mean log10_ioff, mean ion_ua, mean ss_mv_per_dec, variance log10_ioff) | +33.42 (score) | +50.52 (mean log10_ioff) | -2.94 (sd log10_ioff) |
| nfet_01v8_lvt W = 0.52 um L = 0.15 um | drift (score, mean vt_mv, mean log10_ioff, mean ion_ua, mean ss_mv_per_dec, variance log10_ioff) | +37.71 (score) | +56.03 (mean log10_ioff) | -2.95 (sd log10_ioff) |
| nfet_01v8_lvt W = 0.65 um L = 0.15 um | drift (score, mean vt_mv, mean log10_ioff, mean ion_ua, mean ss_mv_per_dec, variance log10_ioff) | +38.26 (score) | +56.08 (mean log10_ioff) | -2.96 (sd log10_ioff) |
| pfet_01v8 W = 0.42 um L = 0.15 um | drift (score, mean vt_mv, mean log10_ioff, mean ion_ua, mean ss_mv_per_dec, variance log10_ioff, variance ss_mv_per_dec) | +39.90 (score) | -65.33 (mean vt_mv) | -2.97 (sd log10_ioff) |
| pfet_01v8 W = 0.55 um L = 0.15 um | drift (score, mean vt_mv, mean log10_ioff, mean ion_ua, mean ss_mv_per_dec, variance log10_ioff) | +32.58 (score) | +71.80 (mean log10_ioff) | -2.99 (sd log10_ioff) |
| pfet_01v8 W = 0.64 um L = 0.15 um | drift (score, mean vt_mv, mean log10_ioff, mean ion_ua, mean ss_mv_per_dec, variance log10_ioff) | +25.50 (score) | +73.07 (mean log10_ioff) | -2.96 (sd log10_ioff) |
| pfet_01v8 W = 0.79 um L = 0.15 um | drift (score, mean vt_mv, mean log10_ioff, mean ion_ua, mean ss_mv_per_dec, variance log10_ioff) | +26.52 (score) | +84.01 (mean log10_ioff) | -2.33 (sd log10_ioff) |
| pfet_01v8 W = 0.84 um L = 0.15 um | drift (score, mean vt_mv, mean log10_ioff, mean ion_ua, mean ss_mv_per_dec, variance log10_ioff) | +34.60 (score) | +82.41 (mean log10_ioff) | -1.87 (sd log10_ioff) |
| pfet_01v8 W = 1 um L = 0.15 um | drift (score, mean vt_mv, mean log10_ioff, mean ion_ua, mean ss_mv_per_dec, variance log10_ioff) | +45.61 (score) | +78.36 (mean log10_ioff) | -1.47 (sd log10_ioff) |
| pfet_01v8_hvt W = 0.42 um L = 0.15 um | drift (score, mean vt_mv, mean log10_ioff, mean ion_ua, mean ss_mv_per_dec, variance log10_ioff) | +30.37 (score) | +65.01 (mean log10_ioff) | -2.98 (sd log10_ioff) |
| pfet_01v8_hvt W = 0.55 um L = 0.15 um | drift (score, mean vt_mv, mean log10_ioff, mean ion_ua, mean ss_mv_per_dec, variance log10_ioff) | +31.86 (score) | +80.97 (mean log10_ioff) | -2.98 (sd log10_ioff) |
| pfet_01v8_hvt W = 0.64 um L = 0.15 um | drift (score, mean vt_mv, mean log10_ioff, mean ion_ua, mean ss_mv_per_dec, variance log10_ioff) | +43.55 (score) | +113.31 (mean log10_ioff) | -2.98 (sd log10_ioff) |
| pfet_01v8_hvt W = 0.79 um L = 0.15 um | drift (score, mean vt_mv, mean log10_ioff, mean ion_ua, mean ss_mv_per_dec, variance log10_ioff) | +48.92 (score) | +132.64 (mean log10_ioff) | -2.98 (sd log10_ioff) |
| pfet_01v8_hvt W = 0.84 um L = 0.15 um | drift (score, mean vt_mv, mean log10_ioff, mean ion_ua, mean ss_mv_per_dec, variance log10_ioff) | +44.04 (score) | +122.52 (mean log10_ioff) | -2.97 (sd log10_ioff) |
| pfet_01v8_hvt W = 1 um L = 0.15 um | drift (score, mean vt_mv, mean log10_ioff, mean ion_ua, mean ss_mv_per_dec, variance log10_ioff) | +45.16 (score) | +130.59 (mean log10_ioff) | -2.97 (sd log10_ioff) |
| special_nfet_01v8 W = 0.36 um L = 0.15 um | drift (score, mean vt_mv, mean log10_ioff, mean ion_ua, mean ss_mv_per_dec, variance vt_mv, variance log10_ioff) | +28.73 (score) | +87.35 (mean vt_mv) | -3.02 (sd log10_ioff) |

The 25 largest of the 117 figures past their bound are listed, and the histogram counts every one.

| device size | test | baseline | candidate | change | bound | units | unit | test detail |
|---|---|---|---|---|---|---|---|---|
| pfet_01v8_hvt W = 0.79 um L = 0.15 um | mean log10_ioff | -14.28 | -12.38 | +1.900 | 0.01432 | +132.64 | decade | paired, floor 0.01000 |
| pfet_01v8_hvt W = 1 um L = 0.15 um | mean log10_ioff | -14.34 | -12.35 | +1.984 | 0.01519 | +130.59 | decade | paired, floor 0.01000 |
| pfet_01v8_hvt W = 0.84 um L = 0.15 um | mean log10_ioff | -14.25 | -12.34 | +1.912 | 0.01561 | +122.52 | decade | paired, floor 0.01000 |
| pfet_01v8_hvt W = 0.64 um L = 0.15 um | mean log10_ioff | -14.23 | -12.40 | +1.829 | 0.01614 | +113.31 | decade | paired, floor 0.01000 |
| special_nfet_01v8 W = 0.36 um L = 0.15 um | mean vt_mv | 581.7 | 669.1 | +87.35 | 1.000 | +87.35 | mV | paired, floor 1.000 |
| pfet_01v8 W = 0.79 um L = 0.15 um | mean log10_ioff | -9.738 | -8.898 | +0.8401 | 0.01000 | +84.01 | decade | paired, floor 0.01000 |
| pfet_01v8 W = 0.84 um L = 0.15 um | mean log10_ioff | -9.694 | -8.870 | +0.8241 | 0.01000 | +82.41 | decade | paired, floor 0.01000 |
| pfet_01v8_hvt W = 0.55 um L = 0.15 um | mean log10_ioff | -14.22 | -12.51 | +1.712 | 0.02114 | +80.97 | decade | paired, floor 0.01000 |
| pfet_01v8 W = 1 um L = 0.15 um | mean log10_ioff | -9.562 | -8.779 | +0.7836 | 0.01000 | +78.36 | decade | paired, floor 0.01000 |
| pfet_01v8 W = 0.64 um L = 0.15 um | mean log10_ioff | -9.970 | -9.054 | +0.9167 | 0.01255 | +73.07 | decade | paired, floor 0.01000 |
| pfet_01v8 W = 0.55 um L = 0.15 um | mean log10_ioff | -10.25 | -9.269 | +0.9809 | 0.01366 | +71.80 | decade | paired, floor 0.01000 |
| pfet_01v8 W = 0.55 um L = 0.15 um | mean vt_mv | 573.8 | 504.5 | -69.23 | 1.000 | -69.23 | mV | paired, floor 1.000 |
| pfet_01v8 W = 0.42 um L = 0.15 um | mean vt_mv | 626.1 | 560.8 | -65.33 | 1.000 | -65.33 | mV | paired, floor 1.000 |
| pfet_01v8_hvt W = 0.42 um L = 0.15 um | mean log10_ioff | -14.66 | -13.20 | +1.467 | 0.02256 | +65.01 | decade | paired, floor 0.01000 |
| pfet_01v8 W = 0.64 um L = 0.15 um | mean vt_mv | 549.6 | 484.8 | -64.83 | 1.000 | -64.83 | mV | paired, floor 1.000 |
| pfet_01v8 W = 0.79 um L = 0.15 um | mean vt_mv | 531.7 | 471.8 | -59.87 | 1.000 | -59.87 | mV | paired, floor 1.000 |
| pfet_01v8 W = 0.84 um L = 0.15 um | mean vt_mv | 529.1 | 470.6 | -58.50 | 1.000 | -58.50 | mV | paired, floor 1.000 |
| nfet_01v8_lvt W = 0.65 um L = 0.15 um | mean log10_ioff | -11.83 | -10.94 | +0.8875 | 0.01583 | +56.08 | decade | paired, floor 0.01000 |
| nfet_01v8_lvt W = 0.52 um L = 0.15 um | mean log10_ioff | -11.92 | -11.08 | +0.8425 | 0.01504 | +56.03 | decade | paired, floor 0.01000 |
| pfet_01v8 W = 1 um L = 0.15 um | mean vt_mv | 520.7 | 465.8 | -54.96 | 1.000 | -54.96 | mV | paired, floor 1.000 |
| pfet_01v8 W = 0.55 um L = 0.15 um | mean ss_mv_per_dec | 108.7 | 135.8 | +27.13 | 0.5000 | +54.27 | mV/dec | paired, floor 0.5000 |
| special_nfet_01v8 W = 0.36 um L = 0.15 um | mean ss_mv_per_dec | 83.04 | 109.5 | +26.51 | 0.5000 | +53.01 | mV/dec | paired, floor 0.5000 |
| pfet_01v8_hvt W = 1 um L = 0.15 um | mean vt_mv | 769.1 | 716.5 | -52.60 | 1.000 | -52.60 | mV | paired, floor 1.000 |
| pfet_01v8 W = 0.64 um L = 0.15 um | mean ss_mv_per_dec | 115.7 | 141.9 | +26.16 | 0.5000 | +52.32 | mV/dec | paired, floor 0.5000 |
| pfet_01v8 W = 0.42 um L = 0.15 um | mean log10_ioff | -10.96 | -9.938 | +1.021 | 0.01957 | +52.16 | decade | paired, floor 0.01000 |

![Changes of ss in units of their bound](regression/ss.svg)

171 comparisons lie in 812 bins from -70 to 133 units, 117 of them past their bound.

## ff

A devices case, expected flagged: held (19 of 19 sizes drifted).

| counted | past the bound | compared |
|---|---|---|
| device sizes | 19 | 19 |
| comparisons | 114 | 171 |

The largest change in units of its bound is -109.52 (pfet_01v8_hvt W = 0.79 um L = 0.15 um, mean log10_ioff).

The drift stage judged `build/devices/ff/A/samples.csv` against `baselines/tt.json` (baseline corner tt), with tests paired (seeds 1 to 50, the baseline's own).

| against the baseline's runs |
|---|
| corner ff instead of tt |
| 18 of 290 model files differ from the baseline's ($PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__esd_nfet_01v8__ff.corner.spice, $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__esd_nfet_01v8__tt.corner.spice, $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__rf_nfet_01v8_b__ff.corner.spice, ...) |

| device size | verdict | score (units) | largest mean change (units) | largest sd change (units) |
|---|---|---|---|---|
| nfet_01v8 W = 0.42 um L = 0.15 um | drift (score, mean vt_mv, mean log10_ioff, mean ion_ua, mean ss_mv_per_dec, variance log10_ioff) | +10.16 (score) | -28.43 (mean ss_mv_per_dec) | +2.62 (sd log10_ioff) |
| nfet_01v8 W = 0.52 um L = 0.15 um | drift (score, mean vt_mv, mean log10_ioff, mean ion_ua, mean ss_mv_per_dec, variance log10_ioff) | +15.50 (score) | -38.18 (mean log10_ioff) | +2.57 (sd log10_ioff) |
| nfet_01v8 W = 0.65 um L = 0.15 um | drift (score, mean vt_mv, mean log10_ioff, mean ion_ua, mean ss_mv_per_dec, variance log10_ioff) | +19.61 (score) | -46.45 (mean log10_ioff) | +2.60 (sd log10_ioff) |
| nfet_01v8_lvt W = 0.42 um L = 0.15 um | drift (score, mean vt_mv, mean log10_ioff, mean ion_ua, mean ss_mv_per_dec, variance log10_ioff) | +27.38 (score) | -56.96 (mean log10_ioff) | +2.59 (sd log10_ioff) |
| nfet_01v8_lvt W = 0.52 um L = 0.15 um | drift (score, mean vt_mv, mean log10_ioff, mean ion_ua, mean ss_mv_per_dec, variance log10_ioff) | +29.75 (score) | -57.89 (mean log10_ioff) | +2.58 (sd log10_ioff) |
| nfet_01v8_lvt W = 0.65 um L = 0.15 um | drift (score, mean vt_mv, mean log10_ioff, mean ion_ua, mean ss_mv_per_dec, variance log10_ioff) | +29.31 (score) | -53.24 (mean log10_ioff) | +2.57 (sd log10_ioff) |
| pfet_01v8 W = 0.42 um L = 0.15 um | drift (score, mean vt_mv, mean log10_ioff, mean ion_ua, mean ss_mv_per_dec, variance log10_ioff) | +15.84 (score) | -44.63 (mean log10_ioff) | +2.58 (sd log10_ioff) |
| pfet_01v8 W = 0.55 um L = 0.15 um | drift (score, mean vt_mv, mean log10_ioff, mean ion_ua, mean ss_mv_per_dec, variance log10_ioff, variance ss_mv_per_dec) | +27.92 (score) | -87.48 (mean log10_ioff) | +2.62 (sd log10_ioff) |
| pfet_01v8 W = 0.64 um L = 0.15 um | drift (score, mean vt_mv, mean log10_ioff, mean ion_ua, mean ss_mv_per_dec, variance log10_ioff) | +45.51 (score) | -86.36 (mean log10_ioff) | +1.55 (sd log10_ioff) |
| pfet_01v8 W = 0.79 um L = 0.15 um | drift (score, mean vt_mv, mean log10_ioff, mean ion_ua, mean ss_mv_per_dec) | +57.03 (score) | -77.81 (mean log10_ioff) | +0.80 (sd log10_ioff) |
| pfet_01v8 W = 0.84 um L = 0.15 um | drift (score, mean vt_mv, mean log10_ioff, mean ion_ua, mean ss_mv_per_dec, variance ss_mv_per_dec) | +68.70 (score) | -75.87 (mean log10_ioff) | -1.63 (sd ss_mv_per_dec) |
| pfet_01v8 W = 1 um L = 0.15 um | drift (score, mean vt_mv, mean log10_ioff, mean ion_ua, mean ss_mv_per_dec, variance ss_mv_per_dec) | +58.26 (score) | -67.44 (mean log10_ioff) | -2.91 (sd ss_mv_per_dec) |
| pfet_01v8_hvt W = 0.42 um L = 0.15 um | drift (score, mean vt_mv, mean log10_ioff, mean ion_ua, mean ss_mv_per_dec, variance log10_ioff) | +24.77 (score) | -58.54 (mean log10_ioff) | +2.56 (sd log10_ioff) |
| pfet_01v8_hvt W = 0.55 um L = 0.15 um | drift (score, mean vt_mv, mean log10_ioff, mean ion_ua, mean ss_mv_per_dec, variance log10_ioff) | +27.51 (score) | -70.29 (mean log10_ioff) | +2.56 (sd log10_ioff) |
| pfet_01v8_hvt W = 0.64 um L = 0.15 um | drift (score, mean vt_mv, mean log10_ioff, mean ion_ua, mean ss_mv_per_dec, variance log10_ioff) | +36.37 (score) | -97.68 (mean log10_ioff) | +2.56 (sd log10_ioff) |
| pfet_01v8_hvt W = 0.79 um L = 0.15 um | drift (score, mean vt_mv, mean log10_ioff, mean ion_ua, mean ss_mv_per_dec, variance log10_ioff) | +40.09 (score) | -109.52 (mean log10_ioff) | +2.57 (sd log10_ioff) |
| pfet_01v8_hvt W = 0.84 um L = 0.15 um | drift (score, mean vt_mv, mean log10_ioff, mean ion_ua, mean ss_mv_per_dec, variance log10_ioff) | +36.46 (score) | -98.97 (mean log10_ioff) | +2.57 (sd log10_ioff) |
| pfet_01v8_hvt W = 1 um L = 0.15 um | drift (score, mean vt_mv, mean log10_ioff, mean ion_ua, mean ss_mv_per_dec, variance log10_ioff) | +36.90 (score) | -98.02 (mean log10_ioff) | +2.57 (sd log10_ioff) |
| special_nfet_01v8 W = 0.36 um L = 0.15 um | drift (score, mean vt_mv, mean log10_ioff, mean ion_ua, mean ss_mv_per_dec, variance log10_ioff) | +21.13 (score) | -74.48 (mean vt_mv) | +2.58 (sd log10_ioff) |

The 25 largest of the 114 figures past their bound are listed, and the histogram counts every one.

| device size | test | baseline | candidate | change | bound | units | unit | test detail |
|---|---|---|---|---|---|---|---|---|
| pfet_01v8_hvt W = 0.79 um L = 0.15 um | mean log10_ioff | -14.28 | -16.41 | -2.128 | 0.01943 | -109.52 | decade | paired, floor 0.01000 |
| pfet_01v8_hvt W = 0.84 um L = 0.15 um | mean log10_ioff | -14.25 | -16.34 | -2.095 | 0.02117 | -98.97 | decade | paired, floor 0.01000 |
| pfet_01v8_hvt W = 1 um L = 0.15 um | mean log10_ioff | -14.34 | -16.35 | -2.016 | 0.02056 | -98.02 | decade | paired, floor 0.01000 |
| pfet_01v8_hvt W = 0.64 um L = 0.15 um | mean log10_ioff | -14.23 | -16.37 | -2.139 | 0.02190 | -97.68 | decade | paired, floor 0.01000 |
| pfet_01v8 W = 0.55 um L = 0.15 um | mean log10_ioff | -10.25 | -11.29 | -1.037 | 0.01186 | -87.48 | decade | paired, floor 0.01000 |
| pfet_01v8 W = 0.64 um L = 0.15 um | mean log10_ioff | -9.970 | -10.83 | -0.8636 | 0.01000 | -86.36 | decade | paired, floor 0.01000 |
| pfet_01v8 W = 0.79 um L = 0.15 um | mean log10_ioff | -9.738 | -10.52 | -0.7781 | 0.01000 | -77.81 | decade | paired, floor 0.01000 |
| pfet_01v8 W = 0.84 um L = 0.15 um | mean log10_ioff | -9.694 | -10.45 | -0.7587 | 0.01000 | -75.87 | decade | paired, floor 0.01000 |
| special_nfet_01v8 W = 0.36 um L = 0.15 um | mean vt_mv | 581.7 | 507.3 | -74.48 | 1.000 | -74.48 | mV | paired, floor 1.000 |
| pfet_01v8_hvt W = 0.55 um L = 0.15 um | mean log10_ioff | -14.22 | -16.28 | -2.061 | 0.02932 | -70.29 | decade | paired, floor 0.01000 |
| pfet_01v8 W = 0.84 um L = 0.15 um | score | 3.171 | 1403 | +1400 | 20.38 | +68.70 | nat | threshold 23.548, one-sided |
| pfet_01v8 W = 1 um L = 0.15 um | mean log10_ioff | -9.562 | -10.24 | -0.6744 | 0.01000 | -67.44 | decade | paired, floor 0.01000 |
| pfet_01v8_hvt W = 0.42 um L = 0.15 um | mean log10_ioff | -14.66 | -16.50 | -1.841 | 0.03144 | -58.54 | decade | paired, floor 0.01000 |
| pfet_01v8 W = 1 um L = 0.15 um | score | 3.428 | 1273 | +1270 | 21.80 | +58.26 | nat | threshold 25.224, one-sided |
| nfet_01v8_lvt W = 0.52 um L = 0.15 um | mean log10_ioff | -11.92 | -13.14 | -1.227 | 0.02119 | -57.89 | decade | paired, floor 0.01000 |
| pfet_01v8 W = 0.79 um L = 0.15 um | score | 3.719 | 1147 | +1143 | 20.04 | +57.03 | nat | threshold 23.764, one-sided |
| nfet_01v8_lvt W = 0.42 um L = 0.15 um | mean log10_ioff | -12.07 | -13.37 | -1.301 | 0.02285 | -56.96 | decade | paired, floor 0.01000 |
| nfet_01v8_lvt W = 0.65 um L = 0.15 um | mean log10_ioff | -11.83 | -13.00 | -1.170 | 0.02197 | -53.24 | decade | paired, floor 0.01000 |
| nfet_01v8 W = 0.65 um L = 0.15 um | mean log10_ioff | -12.90 | -14.45 | -1.548 | 0.03332 | -46.45 | decade | paired, floor 0.01000 |
| pfet_01v8 W = 0.64 um L = 0.15 um | score | 3.197 | 1374 | +1370 | 30.11 | +45.51 | nat | threshold 33.310, one-sided |
| pfet_01v8 W = 0.42 um L = 0.15 um | mean log10_ioff | -10.96 | -12.09 | -1.127 | 0.02525 | -44.63 | decade | paired, floor 0.01000 |
| pfet_01v8_hvt W = 0.79 um L = 0.15 um | score | 3.217 | 7357 | +7354 | 183.4 | +40.09 | nat | threshold 186.666, one-sided |
| nfet_01v8 W = 0.52 um L = 0.15 um | mean log10_ioff | -13.22 | -15.24 | -2.018 | 0.05285 | -38.18 | decade | paired, floor 0.01000 |
| pfet_01v8 W = 0.42 um L = 0.15 um | mean ss_mv_per_dec | 96.53 | 77.48 | -19.06 | 0.5000 | -38.11 | mV/dec | paired, floor 0.5000 |
| nfet_01v8 W = 0.52 um L = 0.15 um | mean ss_mv_per_dec | 87.48 | 68.49 | -18.99 | 0.5000 | -37.97 | mV/dec | paired, floor 0.5000 |

![Changes of ff in units of their bound](regression/ff.svg)

171 comparisons lie in 716 bins from -110 to 69 units, 114 of them past their bound.

## tt_ss

A corner case, expected flagged: held (6 of 6 cells past a bound).

| counted | past the bound | compared |
|---|---|---|
| cells | 6 | 6 |
| comparisons | 430 | 828 |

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
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1 | A to X combinational positive_unate | cell_fall | 40, 35, 7 | 7 | 0.01000 ns, 0.5000 fF | 44.610 | 65.455 | +20.845 | 0.500 | +41.69 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1 | A to X combinational positive_unate | cell_rise | 40, 35, 7 | 7 | 1.500 ns, 0.5000 fF | 63.096 | 223.500 | +160.404 | 0.631 | +254.22 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1 | A to X combinational positive_unate | fall_transition | 40, 35, 7 | 7 | 1.500 ns, 0.5000 fF | 33.622 | 41.455 | +7.833 | 0.500 | +15.67 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1 | A to X combinational positive_unate | ocv_sigma_cell_fall early | 40, 35, 7 | 0 | 0.01000 ns, 0.5000 fF | 1.058 | 1.816 | +0.758 | 0.764 | +0.99 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1 | A to X combinational positive_unate | ocv_sigma_cell_fall late | 40, 35, 7 | 2 | 0.01000 ns, 0.5000 fF | 1.339 | 2.438 | +1.099 | 0.968 | +1.14 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1 | A to X combinational positive_unate | ocv_sigma_cell_rise early | 40, 35, 7 | 1 | 0.01000 ns, 0.5000 fF | 1.076 | 2.035 | +0.960 | 0.777 | +1.23 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1 | A to X combinational positive_unate | ocv_sigma_cell_rise late | 40, 35, 7 | 1 | 0.01000 ns, 0.5000 fF | 1.367 | 2.663 | +1.296 | 0.987 | +1.31 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1 | A to X combinational positive_unate | ocv_sigma_fall_transition early | 40, 35, 7 | 0 | 0.1225 ns, 0.5000 fF | 0.067 | 0.395 | +0.328 | 0.500 | +0.66 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1 | A to X combinational positive_unate | ocv_sigma_fall_transition late | 40, 35, 7 | 0 | 0.1225 ns, 0.5000 fF | 0.124 | 0.585 | +0.461 | 0.500 | +0.92 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1 | A to X combinational positive_unate | ocv_sigma_rise_transition early | 40, 35, 7 | 0 | 1.500 ns, 0.5000 fF | 0.603 | 0.937 | +0.334 | 0.500 | +0.67 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1 | A to X combinational positive_unate | ocv_sigma_rise_transition late | 40, 35, 7 | 0 | 0.1225 ns, 0.5000 fF | 0.208 | 0.388 | +0.180 | 0.500 | +0.36 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1 | A to X combinational positive_unate | rise_transition | 40, 35, 7 | 7 | 1.500 ns, 0.5000 fF | 36.636 | 44.044 | +7.409 | 0.500 | +14.82 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A to Y combinational negative_unate | cell_fall | 81, 64, 8 | 8 | 1.500 ns, 0.5000 fF | 17.326 | 169.612 | +152.286 | 0.500 | +304.57 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A to Y combinational negative_unate | cell_rise | 81, 64, 8 | 8 | 0.2291 ns, 0.5000 fF | 59.773 | 79.614 | +19.841 | 0.598 | +33.19 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A to Y combinational negative_unate | fall_transition | 81, 64, 8 | 8 | 0.8018 ns, 0.5000 fF | 78.733 | 100.421 | +21.688 | 0.787 | +27.55 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A to Y combinational negative_unate | ocv_sigma_cell_fall early | 81, 64, 8 | 1 | 0.01000 ns, 0.5000 fF | 0.970 | 1.964 | +0.994 | 0.701 | +1.42 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A to Y combinational negative_unate | ocv_sigma_cell_fall late | 81, 64, 8 | 1 | 0.01000 ns, 0.5000 fF | 1.238 | 2.700 | +1.462 | 0.894 | +1.64 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A to Y combinational negative_unate | ocv_sigma_cell_rise early | 81, 64, 8 | 0 | 1.500 ns, 0.5000 fF | 31.181 | 22.931 | -8.250 | 13.078 | -0.63 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A to Y combinational negative_unate | ocv_sigma_cell_rise late | 81, 64, 8 | 0 | 0.8018 ns, 0.5000 fF | 13.501 | 9.187 | -4.314 | 5.663 | -0.76 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A to Y combinational negative_unate | ocv_sigma_fall_transition early | 81, 64, 8 | 3 | 1.500 ns, 0.5000 fF | 2.212 | 6.516 | +4.304 | 1.598 | +2.69 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A to Y combinational negative_unate | ocv_sigma_fall_transition late | 81, 64, 8 | 2 | 0.03500 ns, 0.5000 fF | 0.095 | 1.374 | +1.279 | 0.500 | +2.56 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A to Y combinational negative_unate | ocv_sigma_rise_transition early | 81, 64, 8 | 2 | 1.500 ns, 0.5000 fF | 3.757 | 8.435 | +4.678 | 2.714 | +1.72 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A to Y combinational negative_unate | ocv_sigma_rise_transition late | 81, 64, 8 | 2 | 0.2291 ns, 0.5000 fF | 0.815 | 0.110 | -0.705 | 0.500 | -1.41 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A to Y combinational negative_unate | rise_transition | 81, 64, 8 | 7 | 1.500 ns, 0.5000 fF | 128.446 | 164.541 | +36.095 | 1.284 | +28.10 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | A to X combinational positive_unate | cell_fall | 35, 30, 6 | 6 | 0.01000 ns, 0.5000 fF | 87.269 | 140.425 | +53.156 | 0.873 | +60.91 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | A to X combinational positive_unate | cell_rise | 35, 30, 6 | 6 | 1.500 ns, 0.5000 fF | 138.164 | 369.784 | +231.621 | 1.382 | +167.64 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | A to X combinational positive_unate | fall_transition | 35, 30, 6 | 6 | 0.1225 ns, 0.5000 fF | 15.542 | 23.085 | +7.543 | 0.500 | +15.09 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | A to X combinational positive_unate | ocv_sigma_cell_fall early | 35, 30, 6 | 3 | 0.01000 ns, 0.5000 fF | 3.411 | 6.684 | +3.273 | 2.464 | +1.33 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | A to X combinational positive_unate | ocv_sigma_cell_fall late | 35, 30, 6 | 3 | 0.01000 ns, 0.5000 fF | 3.413 | 6.782 | +3.369 | 2.466 | +1.37 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | A to X combinational positive_unate | ocv_sigma_cell_rise early | 35, 30, 6 | 2 | 0.01000 ns, 0.5000 fF | 1.938 | 4.344 | +2.407 | 1.400 | +1.72 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | A to X combinational positive_unate | ocv_sigma_cell_rise late | 35, 30, 6 | 2 | 0.01000 ns, 0.5000 fF | 1.882 | 4.301 | +2.419 | 1.360 | +1.78 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | A to X combinational positive_unate | ocv_sigma_fall_transition early | 35, 30, 6 | 1 | 1.500 ns, 0.5000 fF | 1.630 | 0.841 | -0.789 | 0.684 | -1.15 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | A to X combinational positive_unate | ocv_sigma_fall_transition late | 35, 30, 6 | 0 | 0.03500 ns, 0.5000 fF | 0.458 | 0.798 | +0.340 | 0.500 | +0.68 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | A to X combinational positive_unate | ocv_sigma_rise_transition early | 35, 30, 6 | 0 | 0.01000 ns, 0.5000 fF | 0.251 | 0.526 | +0.276 | 0.500 | +0.55 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | A to X combinational positive_unate | ocv_sigma_rise_transition late | 35, 30, 6 | 0 | 0.1225 ns, 0.5000 fF | 0.193 | 0.518 | +0.325 | 0.500 | +0.65 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | A to X combinational positive_unate | rise_transition | 35, 30, 6 | 6 | 0.03500 ns, 0.5000 fF | 16.440 | 25.131 | +8.691 | 0.500 | +17.38 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP to X combinational negative_unate | cell_fall | 35, 30, 6 | 6 | 1.500 ns, 0.5000 fF | 105.075 | 329.026 | +223.952 | 1.051 | +213.14 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP to X combinational negative_unate | cell_rise | 35, 30, 6 | 6 | 0.01000 ns, 0.5000 fF | 98.068 | 162.803 | +64.735 | 0.981 | +66.01 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP to X combinational negative_unate | fall_transition | 35, 30, 6 | 6 | 0.4286 ns, 0.5000 fF | 14.469 | 22.285 | +7.816 | 0.500 | +15.63 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP to X combinational negative_unate | ocv_sigma_cell_fall early | 35, 30, 6 | 2 | 0.01000 ns, 0.5000 fF | 3.297 | 6.817 | +3.520 | 2.382 | +1.48 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP to X combinational negative_unate | ocv_sigma_cell_fall late | 35, 30, 6 | 2 | 0.01000 ns, 0.5000 fF | 2.663 | 5.307 | +2.644 | 1.924 | +1.37 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP to X combinational negative_unate | ocv_sigma_cell_rise early | 35, 30, 6 | 2 | 0.03500 ns, 0.5000 fF | 2.298 | 5.035 | +2.736 | 1.660 | +1.65 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP to X combinational negative_unate | ocv_sigma_cell_rise late | 35, 30, 6 | 3 | 0.01000 ns, 0.5000 fF | 2.761 | 6.144 | +3.383 | 1.995 | +1.70 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP to X combinational negative_unate | ocv_sigma_fall_transition early | 35, 30, 6 | 0 | 1.500 ns, 0.5000 fF | 0.330 | 0.751 | +0.421 | 0.500 | +0.84 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP to X combinational negative_unate | ocv_sigma_fall_transition late | 35, 30, 6 | 0 | 1.500 ns, 0.5000 fF | 0.315 | 0.687 | +0.372 | 0.500 | +0.74 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP to X combinational negative_unate | ocv_sigma_rise_transition early | 35, 30, 6 | 0 | 0.01000 ns, 0.5000 fF | 0.244 | 0.523 | +0.279 | 0.500 | +0.56 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP to X combinational negative_unate | ocv_sigma_rise_transition late | 35, 30, 6 | 0 | 0.4286 ns, 0.5000 fF | 0.232 | 0.494 | +0.262 | 0.500 | +0.52 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP to X combinational negative_unate | rise_transition | 35, 30, 6 | 6 | 0.03500 ns, 0.5000 fF | 16.535 | 25.226 | +8.691 | 0.500 | +17.38 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | A to X combinational positive_unate | cell_fall | 40, 35, 7 | 7 | 0.01000 ns, 0.5000 fF | 135.048 | 233.426 | +98.378 | 1.350 | +72.85 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | A to X combinational positive_unate | cell_rise | 40, 35, 7 | 7 | 1.500 ns, 0.5000 fF | 92.028 | 301.898 | +209.870 | 0.920 | +228.05 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | A to X combinational positive_unate | fall_transition | 40, 35, 7 | 7 | 0.01000 ns, 0.5000 fF | 24.321 | 38.671 | +14.349 | 0.500 | +28.70 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | A to X combinational positive_unate | ocv_sigma_cell_fall early | 40, 35, 7 | 4 | 0.03500 ns, 0.5000 fF | 5.001 | 10.149 | +5.147 | 3.613 | +1.42 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | A to X combinational positive_unate | ocv_sigma_cell_fall late | 40, 35, 7 | 4 | 0.01000 ns, 0.5000 fF | 4.275 | 8.996 | +4.721 | 3.088 | +1.53 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | A to X combinational positive_unate | ocv_sigma_cell_rise early | 40, 35, 7 | 2 | 0.01000 ns, 0.5000 fF | 1.373 | 2.827 | +1.454 | 0.992 | +1.47 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | A to X combinational positive_unate | ocv_sigma_cell_rise late | 40, 35, 7 | 2 | 0.01000 ns, 0.5000 fF | 2.027 | 4.284 | +2.257 | 1.464 | +1.54 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | A to X combinational positive_unate | ocv_sigma_fall_transition early | 40, 35, 7 | 6 | 0.2291 ns, 0.5000 fF | 0.441 | 1.093 | +0.651 | 0.500 | +1.30 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | A to X combinational positive_unate | ocv_sigma_fall_transition late | 40, 35, 7 | 3 | 0.4286 ns, 0.5000 fF | 0.350 | 0.904 | +0.554 | 0.500 | +1.11 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | A to X combinational positive_unate | ocv_sigma_rise_transition early | 40, 35, 7 | 0 | 0.03500 ns, 0.5000 fF | 0.218 | 0.473 | +0.255 | 0.500 | +0.51 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | A to X combinational positive_unate | ocv_sigma_rise_transition late | 40, 35, 7 | 0 | 0.01000 ns, 0.5000 fF | 0.274 | 0.507 | +0.233 | 0.500 | +0.47 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | A to X combinational positive_unate | rise_transition | 40, 35, 7 | 7 | 1.500 ns, 0.5000 fF | 39.913 | 49.878 | +9.965 | 0.500 | +19.93 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | SLEEP to X combinational positive_unate | cell_fall | 40, 35, 7 | 7 | 0.01000 ns, 0.5000 fF | 144.575 | 246.934 | +102.359 | 1.446 | +70.80 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | SLEEP to X combinational positive_unate | cell_rise | 40, 35, 7 | 7 | 1.500 ns, 0.5000 fF | 118.535 | 334.068 | +215.533 | 1.185 | +181.83 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | SLEEP to X combinational positive_unate | fall_transition | 40, 35, 7 | 7 | 0.01000 ns, 0.5000 fF | 24.321 | 38.671 | +14.349 | 0.500 | +28.70 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | SLEEP to X combinational positive_unate | ocv_sigma_cell_fall early | 40, 35, 7 | 4 | 0.01000 ns, 0.5000 fF | 4.498 | 9.365 | +4.866 | 3.250 | +1.50 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | SLEEP to X combinational positive_unate | ocv_sigma_cell_fall late | 40, 35, 7 | 4 | 0.03500 ns, 0.5000 fF | 4.314 | 8.850 | +4.536 | 3.117 | +1.46 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | SLEEP to X combinational positive_unate | ocv_sigma_cell_rise early | 40, 35, 7 | 2 | 0.01000 ns, 0.5000 fF | 1.845 | 3.930 | +2.085 | 1.333 | +1.56 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | SLEEP to X combinational positive_unate | ocv_sigma_cell_rise late | 40, 35, 7 | 2 | 0.01000 ns, 0.5000 fF | 2.204 | 4.658 | +2.454 | 1.592 | +1.54 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | SLEEP to X combinational positive_unate | ocv_sigma_fall_transition early | 40, 35, 7 | 6 | 0.2291 ns, 0.5000 fF | 0.417 | 1.093 | +0.676 | 0.500 | +1.35 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | SLEEP to X combinational positive_unate | ocv_sigma_fall_transition late | 40, 35, 7 | 2 | 0.4286 ns, 0.5000 fF | 0.357 | 0.954 | +0.597 | 0.500 | +1.19 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | SLEEP to X combinational positive_unate | ocv_sigma_rise_transition early | 40, 35, 7 | 0 | 0.03500 ns, 0.5000 fF | 0.258 | 0.503 | +0.245 | 0.500 | +0.49 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | SLEEP to X combinational positive_unate | ocv_sigma_rise_transition late | 40, 35, 7 | 0 | 0.03500 ns, 0.5000 fF | 0.263 | 0.550 | +0.287 | 0.500 | +0.57 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | SLEEP to X combinational positive_unate | rise_transition | 40, 35, 7 | 7 | 1.500 ns, 0.5000 fF | 36.807 | 46.005 | +9.198 | 0.500 | +18.40 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | D to Q combinational positive_unate | cell_fall | 30, 30, 6 | 6 | 0.01000 ns, 0.5000 fF | 208.110 | 337.883 | +129.773 | 2.081 | +62.36 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | D to Q combinational positive_unate | cell_rise | 30, 30, 6 | 6 | 1.500 ns, 0.5000 fF | 248.841 | 515.400 | +266.560 | 2.488 | +107.12 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | D to Q combinational positive_unate | fall_transition | 30, 30, 6 | 6 | 0.1225 ns, 0.5000 fF | 35.040 | 52.479 | +17.439 | 0.500 | +34.88 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | D to Q combinational positive_unate | ocv_sigma_cell_fall early | 30, 30, 6 | 3 | 0.1225 ns, 0.5000 fF | 8.353 | 15.075 | +6.722 | 6.034 | +1.11 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | D to Q combinational positive_unate | ocv_sigma_cell_fall late | 30, 30, 6 | 4 | 0.03500 ns, 0.5000 fF | 9.842 | 19.567 | +9.724 | 7.110 | +1.37 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | D to Q combinational positive_unate | ocv_sigma_cell_rise early | 30, 30, 6 | 2 | 0.01000 ns, 0.5000 fF | 2.946 | 6.652 | +3.706 | 2.128 | +1.74 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | D to Q combinational positive_unate | ocv_sigma_cell_rise late | 30, 30, 6 | 2 | 0.01000 ns, 0.5000 fF | 2.798 | 7.466 | +4.668 | 2.021 | +2.31 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | D to Q combinational positive_unate | ocv_sigma_fall_transition early | 30, 30, 6 | 6 | 0.4286 ns, 0.5000 fF | 1.136 | 2.424 | +1.288 | 0.820 | +1.57 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | D to Q combinational positive_unate | ocv_sigma_fall_transition late | 30, 30, 6 | 6 | 0.4286 ns, 0.5000 fF | 1.395 | 3.354 | +1.959 | 1.008 | +1.94 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | D to Q combinational positive_unate | ocv_sigma_rise_transition early | 30, 30, 6 | 3 | 0.1225 ns, 0.5000 fF | 0.378 | 1.039 | +0.660 | 0.500 | +1.32 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | D to Q combinational positive_unate | ocv_sigma_rise_transition late | 30, 30, 6 | 3 | 0.1225 ns, 0.5000 fF | 0.396 | 1.088 | +0.692 | 0.500 | +1.38 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | D to Q combinational positive_unate | rise_transition | 30, 30, 6 | 6 | 0.01000 ns, 0.5000 fF | 20.706 | 34.870 | +14.164 | 0.500 | +28.33 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B to Q rising_edge non_unate | cell_fall | 30, 30, 6 | 6 | 1.500 ns, 0.5000 fF | 283.017 | 599.938 | +316.921 | 2.830 | +111.98 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B to Q rising_edge non_unate | cell_rise | 30, 30, 6 | 6 | 1.500 ns, 0.5000 fF | 200.900 | 486.672 | +285.772 | 2.009 | +142.25 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B to Q rising_edge non_unate | fall_transition | 30, 30, 6 | 6 | 0.8018 ns, 0.5000 fF | 35.279 | 52.985 | +17.706 | 0.500 | +35.41 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B to Q rising_edge non_unate | ocv_sigma_cell_fall early | 30, 30, 6 | 2 | 0.01000 ns, 0.5000 fF | 8.743 | 15.595 | +6.851 | 6.316 | +1.08 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B to Q rising_edge non_unate | ocv_sigma_cell_fall late | 30, 30, 6 | 3 | 0.01000 ns, 0.5000 fF | 9.548 | 18.411 | +8.863 | 6.898 | +1.28 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B to Q rising_edge non_unate | ocv_sigma_cell_rise early | 30, 30, 6 | 2 | 0.03500 ns, 0.5000 fF | 2.634 | 6.615 | +3.980 | 1.903 | +2.09 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B to Q rising_edge non_unate | ocv_sigma_cell_rise late | 30, 30, 6 | 2 | 0.03500 ns, 0.5000 fF | 3.150 | 7.986 | +4.836 | 2.275 | +2.13 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B to Q rising_edge non_unate | ocv_sigma_fall_transition early | 30, 30, 6 | 6 | 0.8018 ns, 0.5000 fF | 1.255 | 2.418 | +1.163 | 0.907 | +1.28 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B to Q rising_edge non_unate | ocv_sigma_fall_transition late | 30, 30, 6 | 6 | 0.8018 ns, 0.5000 fF | 1.578 | 3.266 | +1.688 | 1.140 | +1.48 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B to Q rising_edge non_unate | ocv_sigma_rise_transition early | 30, 30, 6 | 6 | 0.01000 ns, 0.5000 fF | 0.472 | 1.040 | +0.568 | 0.500 | +1.14 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B to Q rising_edge non_unate | ocv_sigma_rise_transition late | 30, 30, 6 | 6 | 0.4286 ns, 0.5000 fF | 0.467 | 1.090 | +0.623 | 0.500 | +1.25 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B to Q rising_edge non_unate | rise_transition | 30, 30, 6 | 6 | 0.03500 ns, 0.5000 fF | 20.728 | 34.881 | +14.153 | 0.500 | +28.31 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | A to X combinational positive_unate | cell_fall | 80, 56, 8 | 8 | 0.01000 ns, 0.5000 fF | 73.609 | 119.251 | +45.643 | 0.736 | +62.01 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | A to X combinational positive_unate | cell_rise | 80, 56, 8 | 8 | 1.500 ns, 0.5000 fF | 103.093 | 312.560 | +209.467 | 1.031 | +203.18 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | A to X combinational positive_unate | fall_transition | 80, 56, 8 | 8 | 1.500 ns, 0.5000 fF | 44.256 | 54.910 | +10.654 | 0.500 | +21.31 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | A to X combinational positive_unate | ocv_sigma_cell_fall early | 80, 56, 8 | 4 | 0.03500 ns, 0.5000 fF | 2.272 | 4.591 | +2.320 | 1.641 | +1.41 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | A to X combinational positive_unate | ocv_sigma_cell_fall late | 80, 56, 8 | 4 | 0.01000 ns, 0.5000 fF | 2.785 | 5.732 | +2.948 | 2.012 | +1.47 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | A to X combinational positive_unate | ocv_sigma_cell_rise early | 80, 56, 8 | 1 | 0.01000 ns, 0.5000 fF | 1.349 | 2.773 | +1.424 | 0.975 | +1.46 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | A to X combinational positive_unate | ocv_sigma_cell_rise late | 80, 56, 8 | 2 | 0.01000 ns, 0.5000 fF | 1.668 | 3.578 | +1.911 | 1.205 | +1.59 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | A to X combinational positive_unate | ocv_sigma_fall_transition early | 80, 56, 8 | 0 | 0.2291 ns, 0.5000 fF | 0.146 | 0.588 | +0.442 | 0.500 | +0.88 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | A to X combinational positive_unate | ocv_sigma_fall_transition late | 80, 56, 8 | 2 | 1.500 ns, 0.5000 fF | 1.549 | 0.725 | -0.825 | 0.650 | -1.27 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | A to X combinational positive_unate | ocv_sigma_rise_transition early | 80, 56, 8 | 0 | 0.2291 ns, 0.5000 fF | 0.380 | 0.686 | +0.306 | 0.500 | +0.61 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | A to X combinational positive_unate | ocv_sigma_rise_transition late | 80, 56, 8 | 0 | 0.2291 ns, 0.5000 fF | 0.379 | 0.611 | +0.231 | 0.500 | +0.46 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | A to X combinational positive_unate | rise_transition | 80, 56, 8 | 8 | 1.500 ns, 0.5000 fF | 51.578 | 66.739 | +15.161 | 0.516 | +29.40 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | SLEEP to X combinational negative_unate | cell_fall | 80, 56, 8 | 8 | 1.500 ns, 0.5000 fF | 6.311 | 143.757 | +137.447 | 0.500 | +274.89 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | SLEEP to X combinational negative_unate | cell_rise | 80, 56, 8 | 8 | 0.01000 ns, 0.5000 fF | 45.839 | 67.053 | +21.214 | 0.500 | +42.43 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | SLEEP to X combinational negative_unate | fall_transition | 80, 56, 8 | 8 | 1.500 ns, 0.5000 fF | 127.073 | 151.771 | +24.698 | 1.271 | +19.44 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | SLEEP to X combinational negative_unate | ocv_sigma_cell_fall early | 80, 56, 8 | 0 | 0.01000 ns, 0.5000 fF | 0.509 | 0.935 | +0.425 | 0.500 | +0.85 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | SLEEP to X combinational negative_unate | ocv_sigma_cell_fall late | 80, 56, 8 | 1 | 0.01000 ns, 0.5000 fF | 0.614 | 1.141 | +0.528 | 0.500 | +1.06 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | SLEEP to X combinational negative_unate | ocv_sigma_cell_rise early | 80, 56, 8 | 0 | 0.03500 ns, 0.5000 fF | 0.756 | 1.236 | +0.481 | 0.546 | +0.88 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | SLEEP to X combinational negative_unate | ocv_sigma_cell_rise late | 80, 56, 8 | 0 | 0.01000 ns, 0.5000 fF | 0.578 | 1.014 | +0.437 | 0.500 | +0.87 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | SLEEP to X combinational negative_unate | ocv_sigma_fall_transition early | 80, 56, 8 | 0 | 1.500 ns, 0.5000 fF | 1.491 | 2.491 | +1.000 | 1.077 | +0.93 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | SLEEP to X combinational negative_unate | ocv_sigma_fall_transition late | 80, 56, 8 | 0 | 0.03500 ns, 0.5000 fF | 0.061 | 0.433 | +0.372 | 0.500 | +0.74 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | SLEEP to X combinational negative_unate | ocv_sigma_rise_transition early | 80, 56, 8 | 1 | 0.8018 ns, 0.5000 fF | 1.767 | 0.629 | -1.137 | 0.741 | -1.53 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | SLEEP to X combinational negative_unate | ocv_sigma_rise_transition late | 80, 56, 8 | 2 | 0.8018 ns, 0.5000 fF | 1.554 | 0.630 | -0.924 | 0.652 | -1.42 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | SLEEP to X combinational negative_unate | rise_transition | 80, 56, 8 | 8 | 0.01000 ns, 0.5000 fF | 32.858 | 47.057 | +14.198 | 0.500 | +28.40 |

![Changes of tt_ss in units of their bound](regression/tt_ss.svg)

828 comparisons lie in 1228 bins from -2 to 305 units, 430 of them past their bound.

## tt_ff

A corner case, expected flagged: held (6 of 6 cells past a bound).

| counted | past the bound | compared |
|---|---|---|
| cells | 6 | 6 |
| comparisons | 370 | 948 |

The largest change in units of its bound is -212.71 (sky130_fd_sc_hd__lpflow_isobufsrc_1, SLEEP to X combinational negative_unate cell_fall, 1.500 ns, 0.5000 fF).

Every cell_rise, cell_fall, rise_transition and fall_transition value is held to 1% of the baseline's or 0.5 ps, the larger. Every ocv_sigma value, early and late, is held to the 99% F interval for two semi-deviations of 25 samples each, with 0.5 ps as the least width. Values are compared at the grid points that both tables hold, after each library's time_unit (1ns and 1ns) and load unit.

These timing groups of both libraries hold no delay, transition or sigma table, so none of their values is compared:

| timing group (tables) |
|---|
| sky130_fd_sc_hd__lpflow_inputisolatch_1 SLEEP_B to D hold_falling (rise_constraint, fall_constraint) |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 SLEEP_B to D setup_falling (rise_constraint, fall_constraint) |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 SLEEP_B to SLEEP_B min_pulse_width (rise_constraint) |

| cell | arc | table | points (baseline, candidate, common) | past the bound | largest at (slew, load) | baseline (ps) | candidate (ps) | change (ps) | bound (ps) | units |
|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1 | A to X combinational positive_unate | cell_fall | 40, 56, 8 | 8 | 0.4286 ns, 0.5000 fF | 172.892 | 133.806 | -39.086 | 1.729 | -22.61 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1 | A to X combinational positive_unate | cell_rise | 40, 56, 8 | 8 | 1.500 ns, 0.5000 fF | 63.096 | -43.077 | -106.173 | 0.631 | -168.27 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1 | A to X combinational positive_unate | fall_transition | 40, 56, 8 | 8 | 1.500 ns, 0.5000 fF | 33.622 | 30.257 | -3.366 | 0.500 | -6.73 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1 | A to X combinational positive_unate | ocv_sigma_cell_fall early | 40, 56, 8 | 0 | 0.01000 ns, 0.5000 fF | 1.058 | 0.717 | -0.341 | 0.500 | -0.68 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1 | A to X combinational positive_unate | ocv_sigma_cell_fall late | 40, 56, 8 | 0 | 0.03500 ns, 0.5000 fF | 1.351 | 0.905 | -0.446 | 0.567 | -0.79 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1 | A to X combinational positive_unate | ocv_sigma_cell_rise early | 40, 56, 8 | 0 | 0.01000 ns, 0.5000 fF | 1.076 | 0.648 | -0.428 | 0.500 | -0.86 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1 | A to X combinational positive_unate | ocv_sigma_cell_rise late | 40, 56, 8 | 0 | 0.01000 ns, 0.5000 fF | 1.367 | 0.805 | -0.562 | 0.573 | -0.98 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1 | A to X combinational positive_unate | ocv_sigma_fall_transition early | 40, 56, 8 | 0 | 1.500 ns, 0.5000 fF | 1.316 | 0.780 | -0.536 | 0.552 | -0.97 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1 | A to X combinational positive_unate | ocv_sigma_fall_transition late | 40, 56, 8 | 0 | 1.500 ns, 0.5000 fF | 1.151 | 0.789 | -0.362 | 0.500 | -0.72 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1 | A to X combinational positive_unate | ocv_sigma_rise_transition early | 40, 56, 8 | 0 | 0.4286 ns, 0.5000 fF | 0.282 | 0.112 | -0.171 | 0.500 | -0.34 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1 | A to X combinational positive_unate | ocv_sigma_rise_transition late | 40, 56, 8 | 0 | 1.097 ns, 0.5000 fF | 0.552 | 0.355 | -0.197 | 0.500 | -0.39 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1 | A to X combinational positive_unate | rise_transition | 40, 56, 8 | 8 | 0.01000 ns, 0.5000 fF | 13.582 | 10.877 | -2.705 | 0.500 | -5.41 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A to Y combinational negative_unate | cell_fall | 81, 90, 9 | 9 | 1.500 ns, 0.5000 fF | 17.326 | -67.989 | -85.315 | 0.500 | -170.63 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A to Y combinational negative_unate | cell_rise | 81, 90, 9 | 9 | 0.2291 ns, 0.5000 fF | 59.773 | 45.880 | -13.893 | 0.598 | -23.24 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A to Y combinational negative_unate | fall_transition | 81, 90, 9 | 8 | 0.4286 ns, 0.5000 fF | 52.038 | 46.535 | -5.503 | 0.520 | -10.57 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A to Y combinational negative_unate | ocv_sigma_cell_fall early | 81, 90, 9 | 0 | 0.01000 ns, 0.5000 fF | 0.970 | 0.580 | -0.391 | 0.500 | -0.78 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A to Y combinational negative_unate | ocv_sigma_cell_fall late | 81, 90, 9 | 0 | 0.01000 ns, 0.5000 fF | 1.238 | 0.722 | -0.515 | 0.519 | -0.99 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A to Y combinational negative_unate | ocv_sigma_cell_rise early | 81, 90, 9 | 0 | 0.4286 ns, 0.5000 fF | 5.579 | 8.346 | +2.767 | 4.031 | +0.69 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A to Y combinational negative_unate | ocv_sigma_cell_rise late | 81, 90, 9 | 0 | 0.2291 ns, 0.5000 fF | 2.128 | 3.507 | +1.379 | 1.537 | +0.90 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A to Y combinational negative_unate | ocv_sigma_fall_transition early | 81, 90, 9 | 3 | 0.4286 ns, 0.5000 fF | 1.400 | 0.288 | -1.112 | 0.587 | -1.89 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A to Y combinational negative_unate | ocv_sigma_fall_transition late | 81, 90, 9 | 1 | 0.4286 ns, 0.5000 fF | 1.798 | 0.504 | -1.294 | 0.754 | -1.72 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A to Y combinational negative_unate | ocv_sigma_rise_transition early | 81, 90, 9 | 4 | 0.8018 ns, 0.5000 fF | 2.982 | 0.404 | -2.577 | 1.251 | -2.06 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A to Y combinational negative_unate | ocv_sigma_rise_transition late | 81, 90, 9 | 3 | 1.097 ns, 0.5000 fF | 5.667 | 1.327 | -4.339 | 2.377 | -1.83 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A to Y combinational negative_unate | rise_transition | 81, 90, 9 | 7 | 0.4286 ns, 0.5000 fF | 56.107 | 51.176 | -4.930 | 0.561 | -8.79 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | A to X combinational positive_unate | cell_fall | 35, 56, 7 | 7 | 0.01000 ns, 0.5000 fF | 87.269 | 61.652 | -25.616 | 0.873 | -29.35 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | A to X combinational positive_unate | cell_rise | 35, 56, 7 | 7 | 1.500 ns, 0.5000 fF | 138.164 | 5.206 | -132.958 | 1.382 | -96.23 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | A to X combinational positive_unate | fall_transition | 35, 56, 7 | 7 | 1.500 ns, 0.5000 fF | 42.017 | 35.392 | -6.625 | 0.500 | -13.25 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | A to X combinational positive_unate | ocv_sigma_cell_fall early | 35, 56, 7 | 0 | 0.01000 ns, 0.5000 fF | 3.411 | 2.201 | -1.209 | 1.430 | -0.85 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | A to X combinational positive_unate | ocv_sigma_cell_fall late | 35, 56, 7 | 0 | 0.03500 ns, 0.5000 fF | 3.535 | 2.161 | -1.375 | 1.483 | -0.93 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | A to X combinational positive_unate | ocv_sigma_cell_rise early | 35, 56, 7 | 0 | 0.01000 ns, 0.5000 fF | 1.938 | 1.174 | -0.764 | 0.813 | -0.94 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | A to X combinational positive_unate | ocv_sigma_cell_rise late | 35, 56, 7 | 1 | 0.01000 ns, 0.5000 fF | 1.882 | 0.959 | -0.923 | 0.789 | -1.17 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | A to X combinational positive_unate | ocv_sigma_fall_transition early | 35, 56, 7 | 0 | 0.1225 ns, 0.5000 fF | 0.439 | 0.173 | -0.265 | 0.500 | -0.53 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | A to X combinational positive_unate | ocv_sigma_fall_transition late | 35, 56, 7 | 0 | 1.500 ns, 0.5000 fF | 1.058 | 1.503 | +0.446 | 0.764 | +0.58 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | A to X combinational positive_unate | ocv_sigma_rise_transition early | 35, 56, 7 | 0 | 0.4286 ns, 0.5000 fF | 0.183 | 0.262 | +0.079 | 0.500 | +0.16 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | A to X combinational positive_unate | ocv_sigma_rise_transition late | 35, 56, 7 | 0 | 0.8018 ns, 0.5000 fF | 0.286 | 0.405 | +0.119 | 0.500 | +0.24 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | A to X combinational positive_unate | rise_transition | 35, 56, 7 | 7 | 1.500 ns, 0.5000 fF | 39.399 | 34.555 | -4.845 | 0.500 | -9.69 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP to X combinational negative_unate | cell_fall | 35, 56, 7 | 7 | 1.500 ns, 0.5000 fF | 105.075 | -18.757 | -123.831 | 1.051 | -117.85 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP to X combinational negative_unate | cell_rise | 35, 56, 7 | 7 | 0.01000 ns, 0.5000 fF | 98.068 | 69.614 | -28.455 | 0.981 | -29.02 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP to X combinational negative_unate | fall_transition | 35, 56, 7 | 7 | 0.1225 ns, 0.5000 fF | 14.431 | 10.804 | -3.626 | 0.500 | -7.25 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP to X combinational negative_unate | ocv_sigma_cell_fall early | 35, 56, 7 | 0 | 0.01000 ns, 0.5000 fF | 3.297 | 1.974 | -1.323 | 1.383 | -0.96 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP to X combinational negative_unate | ocv_sigma_cell_fall late | 35, 56, 7 | 0 | 0.01000 ns, 0.5000 fF | 2.663 | 1.650 | -1.013 | 1.117 | -0.91 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP to X combinational negative_unate | ocv_sigma_cell_rise early | 35, 56, 7 | 1 | 0.01000 ns, 0.5000 fF | 2.344 | 1.331 | -1.013 | 0.983 | -1.03 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP to X combinational negative_unate | ocv_sigma_cell_rise late | 35, 56, 7 | 0 | 0.01000 ns, 0.5000 fF | 2.761 | 1.611 | -1.150 | 1.158 | -0.99 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP to X combinational negative_unate | ocv_sigma_fall_transition early | 35, 56, 7 | 0 | 1.500 ns, 0.5000 fF | 0.330 | 0.128 | -0.201 | 0.500 | -0.40 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP to X combinational negative_unate | ocv_sigma_fall_transition late | 35, 56, 7 | 0 | 1.500 ns, 0.5000 fF | 0.315 | 0.158 | -0.157 | 0.500 | -0.31 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP to X combinational negative_unate | ocv_sigma_rise_transition early | 35, 56, 7 | 0 | 0.1225 ns, 0.5000 fF | 0.243 | 0.176 | -0.067 | 0.500 | -0.13 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP to X combinational negative_unate | ocv_sigma_rise_transition late | 35, 56, 7 | 0 | 0.1225 ns, 0.5000 fF | 0.257 | 0.162 | -0.096 | 0.500 | -0.19 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP to X combinational negative_unate | rise_transition | 35, 56, 7 | 7 | 0.01000 ns, 0.5000 fF | 16.538 | 13.392 | -3.146 | 0.500 | -6.29 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | A to X combinational positive_unate | cell_fall | 40, 70, 8 | 8 | 0.01000 ns, 0.5000 fF | 135.048 | 90.553 | -44.496 | 1.350 | -32.95 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | A to X combinational positive_unate | cell_rise | 40, 70, 8 | 8 | 1.500 ns, 0.5000 fF | 92.028 | -39.450 | -131.478 | 0.920 | -142.87 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | A to X combinational positive_unate | fall_transition | 40, 70, 8 | 8 | 1.500 ns, 0.5000 fF | 51.628 | 42.184 | -9.444 | 0.516 | -18.29 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | A to X combinational positive_unate | ocv_sigma_cell_fall early | 40, 70, 8 | 0 | 0.01000 ns, 0.5000 fF | 4.788 | 2.787 | -2.001 | 2.008 | -1.00 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | A to X combinational positive_unate | ocv_sigma_cell_fall late | 40, 70, 8 | 0 | 0.01000 ns, 0.5000 fF | 4.275 | 2.641 | -1.634 | 1.793 | -0.91 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | A to X combinational positive_unate | ocv_sigma_cell_rise early | 40, 70, 8 | 0 | 0.01000 ns, 0.5000 fF | 1.373 | 0.848 | -0.525 | 0.576 | -0.91 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | A to X combinational positive_unate | ocv_sigma_cell_rise late | 40, 70, 8 | 1 | 0.01000 ns, 0.5000 fF | 2.027 | 1.087 | -0.940 | 0.850 | -1.11 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | A to X combinational positive_unate | ocv_sigma_fall_transition early | 40, 70, 8 | 0 | 0.8018 ns, 0.5000 fF | 0.728 | 1.245 | +0.518 | 0.526 | +0.99 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | A to X combinational positive_unate | ocv_sigma_fall_transition late | 40, 70, 8 | 1 | 0.8018 ns, 0.5000 fF | 0.622 | 1.137 | +0.515 | 0.500 | +1.03 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | A to X combinational positive_unate | ocv_sigma_rise_transition early | 40, 70, 8 | 0 | 1.097 ns, 0.5000 fF | 0.372 | 0.485 | +0.113 | 0.500 | +0.23 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | A to X combinational positive_unate | ocv_sigma_rise_transition late | 40, 70, 8 | 0 | 0.03500 ns, 0.5000 fF | 0.272 | 0.147 | -0.125 | 0.500 | -0.25 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | A to X combinational positive_unate | rise_transition | 40, 70, 8 | 8 | 1.500 ns, 0.5000 fF | 39.913 | 35.618 | -4.295 | 0.500 | -8.59 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | SLEEP to X combinational positive_unate | cell_fall | 40, 70, 8 | 8 | 0.01000 ns, 0.5000 fF | 144.575 | 98.112 | -46.462 | 1.446 | -32.14 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | SLEEP to X combinational positive_unate | cell_rise | 40, 70, 8 | 8 | 1.500 ns, 0.5000 fF | 118.535 | -16.278 | -134.813 | 1.185 | -113.73 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | SLEEP to X combinational positive_unate | fall_transition | 40, 70, 8 | 8 | 1.500 ns, 0.5000 fF | 43.650 | 35.641 | -8.010 | 0.500 | -16.02 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | SLEEP to X combinational positive_unate | ocv_sigma_cell_fall early | 40, 70, 8 | 0 | 0.01000 ns, 0.5000 fF | 4.498 | 2.640 | -1.858 | 1.887 | -0.99 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | SLEEP to X combinational positive_unate | ocv_sigma_cell_fall late | 40, 70, 8 | 0 | 0.01000 ns, 0.5000 fF | 4.426 | 2.669 | -1.757 | 1.856 | -0.95 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | SLEEP to X combinational positive_unate | ocv_sigma_cell_rise early | 40, 70, 8 | 0 | 0.01000 ns, 0.5000 fF | 1.845 | 1.092 | -0.753 | 0.774 | -0.97 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | SLEEP to X combinational positive_unate | ocv_sigma_cell_rise late | 40, 70, 8 | 1 | 0.01000 ns, 0.5000 fF | 2.204 | 1.227 | -0.977 | 0.924 | -1.06 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | SLEEP to X combinational positive_unate | ocv_sigma_fall_transition early | 40, 70, 8 | 2 | 1.097 ns, 0.5000 fF | 0.620 | 1.271 | +0.651 | 0.500 | +1.30 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | SLEEP to X combinational positive_unate | ocv_sigma_fall_transition late | 40, 70, 8 | 2 | 1.097 ns, 0.5000 fF | 0.447 | 1.293 | +0.846 | 0.500 | +1.69 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | SLEEP to X combinational positive_unate | ocv_sigma_rise_transition early | 40, 70, 8 | 0 | 1.500 ns, 0.5000 fF | 0.462 | 0.603 | +0.141 | 0.500 | +0.28 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | SLEEP to X combinational positive_unate | ocv_sigma_rise_transition late | 40, 70, 8 | 0 | 0.03500 ns, 0.5000 fF | 0.263 | 0.161 | -0.101 | 0.500 | -0.20 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | SLEEP to X combinational positive_unate | rise_transition | 40, 70, 8 | 8 | 1.500 ns, 0.5000 fF | 36.807 | 33.059 | -3.749 | 0.500 | -7.50 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | D to Q combinational positive_unate | cell_fall | 30, 42, 6 | 6 | 0.01000 ns, 0.5000 fF | 208.110 | 144.690 | -63.420 | 2.081 | -30.47 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | D to Q combinational positive_unate | cell_rise | 30, 42, 6 | 6 | 1.500 ns, 0.5000 fF | 248.841 | 85.640 | -163.201 | 2.488 | -65.58 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | D to Q combinational positive_unate | fall_transition | 30, 42, 6 | 6 | 0.1225 ns, 0.5000 fF | 35.040 | 26.217 | -8.822 | 0.500 | -17.64 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | D to Q combinational positive_unate | ocv_sigma_cell_fall early | 30, 42, 6 | 0 | 0.03500 ns, 0.5000 fF | 8.755 | 5.592 | -3.163 | 3.672 | -0.86 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | D to Q combinational positive_unate | ocv_sigma_cell_fall late | 30, 42, 6 | 0 | 0.1225 ns, 0.5000 fF | 10.217 | 6.356 | -3.862 | 4.285 | -0.90 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | D to Q combinational positive_unate | ocv_sigma_cell_rise early | 30, 42, 6 | 1 | 0.01000 ns, 0.5000 fF | 2.946 | 1.587 | -1.359 | 1.235 | -1.10 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | D to Q combinational positive_unate | ocv_sigma_cell_rise late | 30, 42, 6 | 1 | 0.01000 ns, 0.5000 fF | 2.798 | 1.486 | -1.312 | 1.174 | -1.12 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | D to Q combinational positive_unate | ocv_sigma_fall_transition early | 30, 42, 6 | 5 | 0.4286 ns, 0.5000 fF | 1.136 | 0.576 | -0.560 | 0.500 | -1.12 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | D to Q combinational positive_unate | ocv_sigma_fall_transition late | 30, 42, 6 | 5 | 0.4286 ns, 0.5000 fF | 1.395 | 0.637 | -0.758 | 0.585 | -1.30 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | D to Q combinational positive_unate | ocv_sigma_rise_transition early | 30, 42, 6 | 0 | 0.1225 ns, 0.5000 fF | 0.378 | 0.174 | -0.204 | 0.500 | -0.41 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | D to Q combinational positive_unate | ocv_sigma_rise_transition late | 30, 42, 6 | 0 | 0.01000 ns, 0.5000 fF | 0.470 | 0.255 | -0.214 | 0.500 | -0.43 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | D to Q combinational positive_unate | rise_transition | 30, 42, 6 | 6 | 1.500 ns, 0.5000 fF | 42.392 | 37.220 | -5.172 | 0.500 | -10.34 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B to Q rising_edge non_unate | cell_fall | 30, 42, 6 | 6 | 1.500 ns, 0.5000 fF | 283.017 | 110.616 | -172.401 | 2.830 | -60.92 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B to Q rising_edge non_unate | cell_rise | 30, 42, 6 | 6 | 1.500 ns, 0.5000 fF | 200.900 | 46.657 | -154.243 | 2.009 | -76.78 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B to Q rising_edge non_unate | fall_transition | 30, 42, 6 | 6 | 0.4286 ns, 0.5000 fF | 35.276 | 26.294 | -8.982 | 0.500 | -17.96 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B to Q rising_edge non_unate | ocv_sigma_cell_fall early | 30, 42, 6 | 0 | 0.03500 ns, 0.5000 fF | 8.891 | 5.631 | -3.260 | 3.729 | -0.87 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B to Q rising_edge non_unate | ocv_sigma_cell_fall late | 30, 42, 6 | 0 | 0.01000 ns, 0.5000 fF | 9.548 | 6.101 | -3.447 | 4.005 | -0.86 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B to Q rising_edge non_unate | ocv_sigma_cell_rise early | 30, 42, 6 | 0 | 0.01000 ns, 0.5000 fF | 2.898 | 1.688 | -1.210 | 1.216 | -1.00 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B to Q rising_edge non_unate | ocv_sigma_cell_rise late | 30, 42, 6 | 1 | 0.01000 ns, 0.5000 fF | 3.384 | 1.818 | -1.565 | 1.419 | -1.10 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B to Q rising_edge non_unate | ocv_sigma_fall_transition early | 30, 42, 6 | 6 | 1.500 ns, 0.5000 fF | 1.255 | 0.671 | -0.584 | 0.526 | -1.11 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B to Q rising_edge non_unate | ocv_sigma_fall_transition late | 30, 42, 6 | 6 | 0.4286 ns, 0.5000 fF | 1.580 | 0.788 | -0.792 | 0.663 | -1.20 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B to Q rising_edge non_unate | ocv_sigma_rise_transition early | 30, 42, 6 | 0 | 1.500 ns, 0.5000 fF | 0.477 | 0.263 | -0.213 | 0.500 | -0.43 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B to Q rising_edge non_unate | ocv_sigma_rise_transition late | 30, 42, 6 | 0 | 0.01000 ns, 0.5000 fF | 0.477 | 0.252 | -0.225 | 0.500 | -0.45 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B to Q rising_edge non_unate | rise_transition | 30, 42, 6 | 6 | 0.03500 ns, 0.5000 fF | 20.728 | 15.914 | -4.814 | 0.500 | -9.63 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | A to X combinational positive_unate | cell_fall | 80, 100, 10 | 10 | 0.01000 ns, 0.5000 fF | 73.609 | 51.992 | -21.617 | 0.736 | -29.37 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | A to X combinational positive_unate | cell_rise | 80, 100, 10 | 10 | 1.500 ns, 0.5000 fF | 103.093 | -22.023 | -125.116 | 1.031 | -121.36 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | A to X combinational positive_unate | fall_transition | 80, 100, 10 | 10 | 1.500 ns, 0.5000 fF | 44.256 | 35.645 | -8.611 | 0.500 | -17.22 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | A to X combinational positive_unate | ocv_sigma_cell_fall early | 80, 100, 10 | 0 | 0.01000 ns, 0.5000 fF | 2.196 | 1.337 | -0.859 | 0.921 | -0.93 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | A to X combinational positive_unate | ocv_sigma_cell_fall late | 80, 100, 10 | 0 | 0.01000 ns, 0.5000 fF | 2.785 | 1.716 | -1.069 | 1.168 | -0.91 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | A to X combinational positive_unate | ocv_sigma_cell_rise early | 80, 100, 10 | 0 | 0.01000 ns, 0.5000 fF | 1.349 | 0.839 | -0.510 | 0.566 | -0.90 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | A to X combinational positive_unate | ocv_sigma_cell_rise late | 80, 100, 10 | 1 | 0.01000 ns, 0.5000 fF | 1.668 | 0.926 | -0.742 | 0.699 | -1.06 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | A to X combinational positive_unate | ocv_sigma_fall_transition early | 80, 100, 10 | 0 | 0.5862 ns, 0.5000 fF | 0.511 | 0.768 | +0.256 | 0.500 | +0.51 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | A to X combinational positive_unate | ocv_sigma_fall_transition late | 80, 100, 10 | 1 | 0.8018 ns, 0.5000 fF | 0.583 | 1.124 | +0.541 | 0.500 | +1.08 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | A to X combinational positive_unate | ocv_sigma_rise_transition early | 80, 100, 10 | 0 | 0.1225 ns, 0.5000 fF | 0.443 | 0.334 | -0.109 | 0.500 | -0.22 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | A to X combinational positive_unate | ocv_sigma_rise_transition late | 80, 100, 10 | 0 | 1.500 ns, 0.5000 fF | 0.841 | 0.480 | -0.361 | 0.500 | -0.72 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | A to X combinational positive_unate | rise_transition | 80, 100, 10 | 10 | 0.03500 ns, 0.5000 fF | 32.715 | 26.963 | -5.752 | 0.500 | -11.50 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | SLEEP to X combinational negative_unate | cell_fall | 80, 100, 10 | 10 | 1.500 ns, 0.5000 fF | 6.311 | -100.045 | -106.355 | 0.500 | -212.71 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | SLEEP to X combinational negative_unate | cell_rise | 80, 100, 10 | 10 | 0.2291 ns, 0.5000 fF | 114.986 | 93.420 | -21.566 | 1.150 | -18.76 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | SLEEP to X combinational negative_unate | fall_transition | 80, 100, 10 | 10 | 0.4286 ns, 0.5000 fF | 55.150 | 48.911 | -6.239 | 0.552 | -11.31 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | SLEEP to X combinational negative_unate | ocv_sigma_cell_fall early | 80, 100, 10 | 0 | 0.01000 ns, 0.5000 fF | 0.509 | 0.294 | -0.215 | 0.500 | -0.43 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | SLEEP to X combinational negative_unate | ocv_sigma_cell_fall late | 80, 100, 10 | 0 | 0.01000 ns, 0.5000 fF | 0.614 | 0.350 | -0.263 | 0.500 | -0.53 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | SLEEP to X combinational negative_unate | ocv_sigma_cell_rise early | 80, 100, 10 | 0 | 0.4286 ns, 0.5000 fF | 5.292 | 4.332 | -0.961 | 2.220 | -0.43 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | SLEEP to X combinational negative_unate | ocv_sigma_cell_rise late | 80, 100, 10 | 0 | 0.2291 ns, 0.5000 fF | 2.750 | 2.376 | -0.374 | 1.153 | -0.32 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | SLEEP to X combinational negative_unate | ocv_sigma_fall_transition early | 80, 100, 10 | 2 | 1.097 ns, 0.5000 fF | 1.181 | 0.618 | -0.563 | 0.500 | -1.13 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | SLEEP to X combinational negative_unate | ocv_sigma_fall_transition late | 80, 100, 10 | 2 | 1.097 ns, 0.5000 fF | 1.399 | 0.752 | -0.647 | 0.587 | -1.10 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | SLEEP to X combinational negative_unate | ocv_sigma_rise_transition early | 80, 100, 10 | 3 | 0.4286 ns, 0.5000 fF | 0.322 | 1.276 | +0.955 | 0.500 | +1.91 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | SLEEP to X combinational negative_unate | ocv_sigma_rise_transition late | 80, 100, 10 | 3 | 0.5862 ns, 0.5000 fF | 0.681 | 1.992 | +1.311 | 0.500 | +2.62 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | SLEEP to X combinational negative_unate | rise_transition | 80, 100, 10 | 10 | 0.01000 ns, 0.5000 fF | 32.858 | 27.203 | -5.655 | 0.500 | -11.31 |

![Changes of tt_ff in units of their bound](regression/tt_ff.svg)

948 comparisons lie in 876 bins from -213 to 6 units, 370 of them past their bound.

## cells_reltol_1e-4

A cells case, expected steady: held (cells past a bound: none).

| counted | past the bound | compared |
|---|---|---|
| cells | 0 | 6 |
| comparisons | 0 | 192 |

The largest change in units of its bound is +0.03 (sky130_fd_sc_hd__lpflow_isobufsrc_1, A to X fall delay, 0.01000 ns, 70.36 fF).

The candidate is on the baseline's seeds, so each sigma is held to the Pitman-Morgan test of the paired samples, and the F interval on the same samples is given beside it.

| difference | baseline | candidate |
|---|---|---|
| options | none | reltol=1e-4 |

| cell | arc | points | compared | past the bound | nominal | sigma | largest (units) |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1 | A to X | 4 | 32 | 0 | 0 | 0 | -0.00 (A to X fall delay, 0.01000 ns, 0.5000 fF) |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A to Y | 4 | 32 | 0 | 0 | 0 | +0.00 (A to Y rise transition, 0.01000 ns, 0.5000 fF) |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | A to X | 4 | 32 | 0 | 0 | 0 | -0.00 (A to X fall delay, 0.01000 ns, 0.5000 fF) |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | A to X | 4 | 32 | 0 | 0 | 0 | +0.00 (A to X rise transition, 0.01000 ns, 0.5000 fF) |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | D to Q | 4 | 32 | 0 | 0 | 0 | +0.00 (D to Q fall delay, 0.01000 ns, 0.5000 fF) |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | A to X | 4 | 32 | 0 | 0 | 0 | +0.03 (A to X fall delay, 0.01000 ns, 70.36 fF) |

No figure of any cell is past its bound.

![Changes of cells_reltol_1e-4 in units of their bound](regression/cells_reltol_1e-4.svg)

192 comparisons lie in 8 bins from -1 to 1 units, 0 of them past their bound.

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
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A to Y rise delay sigma | 1.500 ns, 217.0 fF | 21.222 | 27.586 | +6.364 | 2.496 | +2.55 | Pitman-Morgan t = -346.8215, limit 2.6822, changed; F ratio 1.6897 in [0.4733, 2.1130], unchanged by the F interval on the same samples |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A to Y rise delay sigma | 0.01000 ns, 217.0 fF | 16.721 | 21.736 | +5.015 | 1.967 | +2.55 | Pitman-Morgan t = -272.2151, limit 2.6822, changed; F ratio 1.6898 in [0.4733, 2.1130], unchanged by the F interval on the same samples |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A to Y rise transition sigma | 0.01000 ns, 217.0 fF | 22.333 | 29.031 | +6.698 | 2.627 | +2.55 | Pitman-Morgan t = -262.3851, limit 2.6822, changed; F ratio 1.6898 in [0.4733, 2.1130], unchanged by the F interval on the same samples |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A to Y rise transition sigma | 1.500 ns, 217.0 fF | 19.737 | 25.659 | +5.922 | 2.324 | +2.55 | Pitman-Morgan t = -198.2734, limit 2.6822, changed; F ratio 1.6902 in [0.4733, 2.1130], unchanged by the F interval on the same samples |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A to Y rise delay sigma | 1.500 ns, 0.5000 fF | 30.007 | 38.761 | +8.754 | 3.443 | +2.54 | Pitman-Morgan t = -68.3979, limit 2.6822, changed; F ratio 1.6686 in [0.4733, 2.1130], unchanged by the F interval on the same samples |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A to Y fall delay sigma | 1.500 ns, 0.5000 fF | 59.300 | 77.555 | +18.254 | 7.179 | +2.54 | Pitman-Morgan t = -141.5208, limit 2.6822, changed; F ratio 1.7104 in [0.4733, 2.1130], unchanged by the F interval on the same samples |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A to Y fall delay sigma | 1.500 ns, 217.0 fF | 133.754 | 175.600 | +41.846 | 16.510 | +2.53 | Pitman-Morgan t = -84.9719, limit 2.6822, changed; F ratio 1.7236 in [0.4733, 2.1130], unchanged by the F interval on the same samples |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A to Y fall delay sigma | 0.01000 ns, 217.0 fF | 95.073 | 125.479 | +30.406 | 12.047 | +2.52 | Pitman-Morgan t = -62.8640, limit 2.6822, changed; F ratio 1.7419 in [0.4733, 2.1130], unchanged by the F interval on the same samples |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A to Y fall transition sigma | 0.01000 ns, 217.0 fF | 124.639 | 164.606 | +39.967 | 15.842 | +2.52 | Pitman-Morgan t = -61.5306, limit 2.6822, changed; F ratio 1.7441 in [0.4733, 2.1130], unchanged by the F interval on the same samples |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A to Y fall transition sigma | 1.500 ns, 217.0 fF | 108.506 | 144.555 | +36.049 | 14.390 | +2.51 | Pitman-Morgan t = -46.6107, limit 2.6822, changed; F ratio 1.7749 in [0.4733, 2.1130], unchanged by the F interval on the same samples |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A to Y rise transition sigma | 1.500 ns, 0.5000 fF | 5.319 | 7.030 | +1.711 | 0.685 | +2.50 | Pitman-Morgan t = -37.0179, limit 2.6822, changed; F ratio 1.7467 in [0.4733, 2.1130], unchanged by the F interval on the same samples |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A to Y fall transition sigma | 1.500 ns, 0.5000 fF | 3.483 | 4.576 | +1.093 | 0.500 | +2.19 | Pitman-Morgan t = -27.8558, limit 2.6822, changed; F ratio 1.7260 in [0.4733, 2.1130], unchanged by the F interval on the same samples |

![Changes of cells_mismatch_1.3 in units of their bound](regression/cells_mismatch_1.3.svg)

32 comparisons lie in 12 bins from 0 to 3 units, 12 of them past their bound.

## tt_gear

A devices case, expected reported: not gated (0 of 19 sizes drifted).

| counted | past the bound | compared |
|---|---|---|
| device sizes | 0 | 19 |
| comparisons | 0 | 171 |

The largest change in units of its bound is -0.60 (pfet_01v8_hvt W = 0.64 um L = 0.15 um, score).

The drift stage judged `build/devices/tt/gear/samples.csv` against `baselines/tt.json` (baseline corner tt), with tests paired (seeds 1 to 50, the baseline's own).

| against the baseline's runs |
|---|
| options added: method=gear |

| device size | verdict | score (units) | largest mean change (units) | largest sd change (units) |
|---|---|---|---|---|
| nfet_01v8 W = 0.42 um L = 0.15 um | steady | +0.11 (score) | +0.00 (mean vt_mv) | +0.00 (sd vt_mv) |
| nfet_01v8 W = 0.52 um L = 0.15 um | steady | -0.01 (score) | +0.00 (mean vt_mv) | +0.00 (sd vt_mv) |
| nfet_01v8 W = 0.65 um L = 0.15 um | steady | -0.20 (score) | +0.00 (mean vt_mv) | +0.00 (sd vt_mv) |
| nfet_01v8_lvt W = 0.42 um L = 0.15 um | steady | +0.03 (score) | +0.00 (mean vt_mv) | +0.00 (sd vt_mv) |
| nfet_01v8_lvt W = 0.52 um L = 0.15 um | steady | -0.19 (score) | +0.00 (mean vt_mv) | +0.00 (sd vt_mv) |
| nfet_01v8_lvt W = 0.65 um L = 0.15 um | steady | +0.06 (score) | +0.00 (mean vt_mv) | +0.00 (sd vt_mv) |
| pfet_01v8 W = 0.42 um L = 0.15 um | steady | -0.16 (score) | +0.00 (mean vt_mv) | +0.00 (sd vt_mv) |
| pfet_01v8 W = 0.55 um L = 0.15 um | steady | -0.38 (score) | +0.00 (mean vt_mv) | +0.00 (sd vt_mv) |
| pfet_01v8 W = 0.64 um L = 0.15 um | steady | +0.37 (score) | +0.00 (mean vt_mv) | +0.00 (sd vt_mv) |
| pfet_01v8 W = 0.79 um L = 0.15 um | steady | +0.01 (score) | +0.00 (mean vt_mv) | +0.00 (sd vt_mv) |
| pfet_01v8 W = 0.84 um L = 0.15 um | steady | +0.20 (score) | +0.00 (mean vt_mv) | +0.00 (sd vt_mv) |
| pfet_01v8 W = 1 um L = 0.15 um | steady | -0.15 (score) | +0.00 (mean vt_mv) | +0.00 (sd vt_mv) |
| pfet_01v8_hvt W = 0.42 um L = 0.15 um | steady | +0.12 (score) | +0.00 (mean vt_mv) | +0.00 (sd vt_mv) |
| pfet_01v8_hvt W = 0.55 um L = 0.15 um | steady | -0.13 (score) | +0.00 (mean vt_mv) | +0.00 (sd vt_mv) |
| pfet_01v8_hvt W = 0.64 um L = 0.15 um | steady | -0.60 (score) | +0.00 (mean vt_mv) | +0.00 (sd vt_mv) |
| pfet_01v8_hvt W = 0.79 um L = 0.15 um | steady | -0.51 (score) | +0.00 (mean vt_mv) | +0.00 (sd vt_mv) |
| pfet_01v8_hvt W = 0.84 um L = 0.15 um | steady | +0.15 (score) | +0.00 (mean vt_mv) | +0.00 (sd vt_mv) |
| pfet_01v8_hvt W = 1 um L = 0.15 um | steady | -0.16 (score) | +0.00 (mean vt_mv) | +0.00 (sd vt_mv) |
| special_nfet_01v8 W = 0.36 um L = 0.15 um | steady | -0.38 (score) | +0.00 (mean vt_mv) | +0.00 (sd vt_mv) |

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
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | A to X | 4 | 32 | 0 | 0 | 0 | -0.04 (A to X rise delay, 0.01000 ns, 142.3 fF) |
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
| comparisons | 137 | 192 |

The largest change in units of its bound is -43.88 (sky130_fd_sc_hd__lpflow_clkbufkapwr_1, A to X rise delay, 1.500 ns, 0.5000 fF).

The candidate is on the baseline's seeds, so each sigma is held to the Pitman-Morgan test of the paired samples, and the F interval on the same samples is given beside it.

| difference | baseline | candidate |
|---|---|---|
| model library | /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice | /opt/pdk/sky130A/libs.tech/ngspice/sky130.lib.spice |
| model files | 119 files | 170 files, 148 of 217 differ ($PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_mim_m3_1.model.spice, $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_mim_m3_2.model.spice, $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield.model.spice, $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_02p4x04p6_m1m2_noshield.model.spice, ...) |

| cell | arc | points | compared | past the bound | nominal | sigma | largest (units) |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1 | A to X | 4 | 32 | 21 | 16 | 5 | -43.88 (A to X rise delay, 1.500 ns, 0.5000 fF) |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A to Y | 4 | 32 | 24 | 15 | 9 | -10.77 (A to Y rise transition, 0.01000 ns, 217.0 fF) |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | A to X | 4 | 32 | 22 | 16 | 6 | -12.76 (A to X fall transition, 0.01000 ns, 142.2 fF) |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | A to X | 4 | 32 | 25 | 16 | 9 | -12.77 (A to X fall transition, 0.01000 ns, 142.3 fF) |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | D to Q | 4 | 32 | 21 | 15 | 6 | -12.74 (D to Q fall transition, 0.01000 ns, 142.2 fF) |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | A to X | 4 | 32 | 24 | 16 | 8 | -12.79 (A to X fall transition, 0.01000 ns, 70.36 fF) |

The 25 largest of the 137 figures past their bound are listed, and the histogram counts every one.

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
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A to Y rise transition | 0.01000 ns, 217.0 fF | 1352.553 | 1206.871 | -145.682 | 13.526 | -10.77 | 1% or 0.5 ps |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | A to X fall delay | 0.01000 ns, 142.3 fF | 637.488 | 570.029 | -67.459 | 6.375 | -10.58 | 1% or 0.5 ps |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | A to X fall delay | 0.01000 ns, 70.36 fF | 312.880 | 279.986 | -32.894 | 3.129 | -10.51 | 1% or 0.5 ps |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | A to X rise transition | 0.01000 ns, 70.36 fF | 1484.428 | 1330.336 | -154.092 | 14.844 | -10.38 | 1% or 0.5 ps |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | A to X rise transition | 1.500 ns, 70.36 fF | 1485.134 | 1331.030 | -154.104 | 14.851 | -10.38 | 1% or 0.5 ps |

![Changes of cells_ngspice_models in units of their bound](regression/cells_ngspice_models.svg)

192 comparisons lie in 192 bins from -44 to 4 units, 137 of them past their bound.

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
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A to Y fall transition sigma | 1.500 ns, 217.0 fF | 108.506 | 109.730 | +1.224 | 0.500 | +2.45 | Pitman-Morgan t = -1210.8832, limit 2.6822, changed; F ratio 1.0227 in [0.4733, 2.1130], unchanged by the F interval on the same samples |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A to Y fall transition sigma | 0.01000 ns, 217.0 fF | 124.639 | 125.643 | +1.004 | 0.500 | +2.01 | Pitman-Morgan t = -181.5584, limit 2.6822, changed; F ratio 1.0162 in [0.4733, 2.1130], unchanged by the F interval on the same samples |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | D to Q rise delay | 1.500 ns, 0.5000 fF | 248.498 | 252.627 | +4.129 | 2.485 | +1.66 | 1% or 0.5 ps |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A to Y fall delay sigma | 1.500 ns, 217.0 fF | 133.754 | 134.508 | +0.754 | 0.500 | +1.51 | Pitman-Morgan t = -118.2082, limit 2.6822, changed; F ratio 1.0113 in [0.4733, 2.1130], unchanged by the F interval on the same samples |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A to Y fall delay sigma | 0.01000 ns, 217.0 fF | 95.073 | 95.822 | +0.749 | 0.500 | +1.50 | Pitman-Morgan t = -183.9039, limit 2.6822, changed; F ratio 1.0158 in [0.4733, 2.1130], unchanged by the F interval on the same samples |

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

