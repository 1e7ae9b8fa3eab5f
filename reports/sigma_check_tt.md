<!-- Written by tests/python/sigma_check.py --corner tt (make sigma-check, make test and make sample). Do not edit. -->
# Sigma check at tt

This report was written by `tests/python/sigma_check.py --corner tt` in a run on commit 9c82e70, with no uncommitted changes.
It compares every LVF sigma table of the written Liberty, interpolated at the unseen points, with the independent
reference of `igrav sigma-reference` (ngspice -b, the `_mm` section, `.measure tran`, its own seeds).

The reference figures per point are read from the committed files under `references/`, which `make all` refreshes.
A reference of `library.fresh_references` is also run again by make test under `build/check/`, and signoff's `[[rebuilt]]`
holds it to the committed copy. A test holds the digest in each committed file to the one of the inputs now.

| cell | reference samples | unseen figures | inputs digest | rebuilt by make test |
|---|---|---|---|---|
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1 | 200 | 16 | 0dc1087e4069 | yes |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | 200 | 16 | 213407090948 | no |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | 200 | 32 | e68bbed12e97 | no |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | 200 | 32 | 5b463c8439db | no |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | 200 | 32 | 4670d03845de | yes |

## Arc classes

Each class is held at 99% family-wise, split among its m comparisons by the Sidak rule. A point passes when its bench sigma lies within its allowed range. That range is the F interval of the side counts times the reference sigma, widened to 0.5 ps either side of the reference where the interval is narrower. The floor is a least width and is never added to the F interval. The units of the bound count from a ratio of 1 to the limits of the allowed range.

| arc class | m | level each | worst ratio | its F interval | allowed (ps) | in units of its bound | misses |
|---|---|---|---|---|---|---|---|
| ocv_sigma_cell_rise early | 32 | 0.999686 | 0.732 | [0.513, 1.660] | 1.655 to 5.360 | -0.47 | 0 |
| ocv_sigma_cell_rise late | 32 | 0.999686 | 1.477 | [0.477, 1.716] | 11.124 to 39.983 | +0.72 | 0 |
| ocv_sigma_cell_fall early | 32 | 0.999686 | 1.272 | [0.504, 1.677] | 0.551 to 1.833 | +0.47 | 0 |
| ocv_sigma_cell_fall late | 32 | 0.999686 | 1.391 | [0.494, 1.703] | 0.600 to 2.067 | +0.62 | 0 |
| ocv_sigma_rise_transition early | 32 | 0.999686 | 1.275 | [0.504, 1.680] | 7.109 to 23.706 | +0.47 | 0 |
| ocv_sigma_rise_transition late | 32 | 0.999686 | 1.290 | [0.455, 1.767] | 2.351 to 9.134 | +0.45 | 0 |
| ocv_sigma_fall_transition early | 32 | 0.999686 | 1.242 | [0.478, 1.712] | -0.129 to 0.871 | +0.25 | 0 |
| ocv_sigma_fall_transition late | 32 | 0.999686 | 1.283 | [0.485, 1.718] | 36.873 to 130.591 | +0.46 | 0 |

## Caught scale of late cell_rise

A uniform scale of a written sigma table moves only the bench value, because the bounds depend on the sample counts and the reference alone.
Every written ocv_sigma_cell_rise late sigma scaled by a factor above 1.162 makes a point miss. The first to miss is sky130_fd_sc_hd__lpflow_inputiso0p_1 SLEEP to X ocv_sigma_cell_rise late at point 3 (slew 1.09669 ns, load 70.1685 fF), written 34.406 ps and allowed up to 39.983 ps. A factor below 0.738 makes a point miss. The first to miss is sky130_fd_sc_hd__lpflow_inputiso0p_1 A to X ocv_sigma_cell_rise late at point 0 (slew 0.01871 ns, load 1.0132 fF), written 2.101 ps and allowed down to 1.551 ps.

## Misses

No point misses its bound.

## Miss list

`signoff/pending` lists no row. The fresh misses fall in no cell.
They agree, so the check passes.

## Ratio in units of its bound

Each point counts once per arc class. A ratio of 1 is 0, the upper limit of the allowed range +1 and its lower limit -1.

| bin | delay | transition | all |
|---|---|---|---|
| below -1 | 0 | 0 | 0 |
| -1 to -0.75 | 0 | 0 | 0 |
| -0.75 to -0.5 | 1 | 0 | 1 |
| -0.5 to -0.25 | 11 | 1 | 12 |
| -0.25 to 0 | 54 | 66 | 120 |
| 0 to 0.25 | 34 | 45 | 79 |
| 0.25 to 0.5 | 24 | 16 | 40 |
| 0.5 to 0.75 | 4 | 0 | 4 |
| 0.75 to 1 | 0 | 0 | 0 |
| 1 and above | 0 | 0 | 0 |
