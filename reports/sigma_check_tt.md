<!-- Written by tests/python/sigma_check.py --corner tt (make sigma-check, make test and make sample). Do not edit. -->
# Sigma check at tt

This report was written by `tests/python/sigma_check.py --corner tt` in a run on commit 9700dfc, with no uncommitted changes.
It compares every LVF sigma table of the written Liberty, interpolated at the unseen points, with the independent
reference of `igrav sigma-reference` (ngspice -b, the `_mm` section, `.measure tran`, its own seeds).

The run checks the cells of `IGRAV_SCOPE=all` at tt: sky130_fd_sc_hd__lpflow_clkbufkapwr_1, sky130_fd_sc_hd__lpflow_clkinvkapwr_1, sky130_fd_sc_hd__lpflow_inputiso0p_1, sky130_fd_sc_hd__lpflow_inputiso1p_1, sky130_fd_sc_hd__lpflow_inputisolatch_1, sky130_fd_sc_hd__lpflow_isobufsrc_1.

The reference figures per point are read from the committed files under `references/`, which `make all` refreshes.
A reference of `library.fresh_references` is also run again by make test under `build/check/`, and signoff's `[[rebuilt]]`
holds it to the committed copy. A test holds the digest in each committed file to the one of the inputs now.

| cell | reference samples | unseen figures | inputs digest | rebuilt by make test |
|---|---|---|---|---|
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1 | 200 | 20 | 6dabdf9d5f2c | yes |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | 200 | 24 | ece13264fc71 | no |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | 200 | 48 | da0a9a63c275 | no |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | 200 | 44 | cdd6379ed586 | no |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | 200 | 48 | 2a8a1f799331 | no |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | 200 | 48 | a6f7187cb702 | no |

## Arc classes

Each class is held at 99% family-wise, split among its m comparisons by the Sidak rule. A point passes when its bench sigma lies within its allowed range. That range is the F interval of the side counts times the reference sigma, widened to 0.5 ps either side of the reference where the interval is narrower. The floor is a least width and is never added to the F interval. The units of the bound count from a ratio of 1 to the limits of the allowed range.

| arc class | m | level each | worst ratio | its F interval | allowed (ps) | in units of its bound | misses |
|---|---|---|---|---|---|---|---|
| ocv_sigma_cell_rise early | 58 | 0.999827 | 1.363 | [0.479, 1.727] | 3.014 to 10.869 | +0.57 | 0 |
| ocv_sigma_cell_rise late | 58 | 0.999827 | 1.382 | [0.440, 1.780] | 7.451 to 30.164 | +0.56 | 0 |
| ocv_sigma_cell_fall early | 58 | 0.999827 | 1.344 | [0.479, 1.725] | 0.590 to 2.124 | +0.54 | 0 |
| ocv_sigma_cell_fall late | 58 | 0.999827 | 1.283 | [0.486, 1.726] | 0.643 to 2.284 | +0.46 | 0 |
| ocv_sigma_rise_transition early | 58 | 0.999827 | 1.598 | [0.427, 1.812] | -0.193 to 0.807 | +0.48 | 0 |
| ocv_sigma_rise_transition late | 58 | 0.999827 | 1.478 | [0.440, 1.780] | 0.248 to 1.331 | +0.68 | 0 |
| ocv_sigma_fall_transition early | 58 | 0.999827 | 1.967 | [0.450, 1.774] | -0.107 to 0.893 | +0.82 | 0 |
| ocv_sigma_fall_transition late | 58 | 0.999827 | 2.398 | [0.439, 1.787] | -0.066 to 0.934 | +1.14 | 1 |

## Caught scale of late cell_rise

A uniform scale of a written sigma table moves only the bench value, because the bounds depend on the sample counts and the reference alone.
Every written ocv_sigma_cell_rise late sigma scaled by a factor above 1.288 makes a point miss. The first to miss is sky130_fd_sc_hd__lpflow_isobufsrc_1 A to X ocv_sigma_cell_rise late at point 1 (slew 0.01871 ns, load 65.1266 fF), written 23.426 ps and allowed up to 30.164 ps. A factor below 0.536 makes a point miss. The first to miss is sky130_fd_sc_hd__lpflow_clkinvkapwr_1 A to Y ocv_sigma_cell_rise late at point 1 (slew 0.01871 ns, load 148.4484 fF), written 12.444 ps and allowed down to 6.668 ps.

## Misses

| point | bench (ps) | reference (ps) | ratio | F interval | allowed (ps) |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 A to Y ocv_sigma_fall_transition late at point 4 (slew 0.08954 ns, load 3.3356 fF) | 1.041 | 0.434 | 2.398 | [0.439, 1.787] | -0.066 to 0.934 |

## Miss list

`signoff/pending` lists `project:sigma_check:tt/sky130_fd_sc_hd__lpflow_clkinvkapwr_1`. The fresh misses fall in sky130_fd_sc_hd__lpflow_clkinvkapwr_1.
They agree, so the check passes.

## Ratio in units of its bound

Each point counts once per arc class. A ratio of 1 is 0, the upper limit of the allowed range +1 and its lower limit -1.

| bin | delay | transition | all |
|---|---|---|---|
| below -1 | 0 | 0 | 0 |
| -1 to -0.75 | 0 | 0 | 0 |
| -0.75 to -0.5 | 0 | 0 | 0 |
| -0.5 to -0.25 | 1 | 6 | 7 |
| -0.25 to 0 | 65 | 56 | 121 |
| 0 to 0.25 | 106 | 81 | 187 |
| 0.25 to 0.5 | 55 | 70 | 125 |
| 0.5 to 0.75 | 5 | 16 | 21 |
| 0.75 to 1 | 0 | 2 | 2 |
| 1 and above | 0 | 1 | 1 |
