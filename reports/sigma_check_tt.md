<!-- Written by tests/python/sigma_check.py --corner tt (make sigma-check, make test and make sample). Do not edit. -->
# Sigma check at tt

This report was written by `tests/python/sigma_check.py --corner tt` in a run on commit 67f37cf, with no uncommitted changes.
It compares every LVF sigma table of the written Liberty, interpolated at the unseen points, with the independent
reference of `igrav sigma-reference` (ngspice -b, the `_mm` section, `.measure tran`, its own seeds).

The run checks the cells of `IGRAV_SCOPE=all` at tt: sky130_fd_sc_hd__lpflow_clkbufkapwr_1, sky130_fd_sc_hd__lpflow_clkinvkapwr_1, sky130_fd_sc_hd__lpflow_inputiso0p_1, sky130_fd_sc_hd__lpflow_inputiso1p_1, sky130_fd_sc_hd__lpflow_inputisolatch_1, sky130_fd_sc_hd__lpflow_isobufsrc_1.

The reference figures per point are read from the committed files under `references/`, which `make all` refreshes.
A reference of `library.fresh_references` is also run again by make test under `build/check/`, and signoff's `[[rebuilt]]`
holds it to the committed copy. A test holds the digest in each committed file to the one of the inputs now.

| cell | reference samples | unseen figures | inputs digest | rebuilt by make test |
|---|---|---|---|---|
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1 | 200 | 24 | 5113ca0152d9 | yes |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | 200 | 24 | 7606411e6c3b | no |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | 200 | 48 | 1afd8131f8c2 | no |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | 200 | 48 | 56c9d6012c70 | no |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | 200 | 48 | ddcaccb0e911 | no |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | 200 | 48 | e6657a974093 | no |

## Arc classes

Each class is held at 99% family-wise, split among its m comparisons by the Sidak rule. A point passes when its bench sigma lies within its allowed range. That range is the F interval of the side counts times the reference sigma, widened to 0.5 ps either side of the reference where the interval is narrower. The floor is a least width and is never added to the F interval. The units of the bound count from a ratio of 1 to the limits of the allowed range.

| arc class | m | level each | worst ratio | its F interval | allowed (ps) | in units of its bound | misses |
|---|---|---|---|---|---|---|---|
| ocv_sigma_cell_rise early | 60 | 0.999833 | 1.363 | [0.478, 1.729] | 3.008 to 10.882 | +0.57 | 0 |
| ocv_sigma_cell_rise late | 60 | 0.999833 | 1.377 | [0.439, 1.778] | 0.182 to 1.213 | +0.56 | 0 |
| ocv_sigma_cell_fall early | 60 | 0.999833 | 1.344 | [0.478, 1.727] | 0.589 to 2.127 | +0.54 | 0 |
| ocv_sigma_cell_fall late | 60 | 0.999833 | 1.299 | [0.468, 1.748] | 7.393 to 27.589 | +0.47 | 0 |
| ocv_sigma_rise_transition early | 60 | 0.999833 | 1.350 | [0.470, 1.734] | -0.070 to 0.930 | +0.39 | 0 |
| ocv_sigma_rise_transition late | 60 | 0.999833 | 1.467 | [0.439, 1.780] | 0.250 to 1.334 | +0.66 | 0 |
| ocv_sigma_fall_transition early | 60 | 0.999833 | 1.401 | [0.469, 1.744] | 0.457 to 1.699 | +0.61 | 0 |
| ocv_sigma_fall_transition late | 60 | 0.999833 | 1.514 | [0.437, 1.800] | 1.040 to 4.282 | +0.71 | 0 |

## Caught scale of late cell_rise

A uniform scale of a written sigma table moves only the bench value, because the bounds depend on the sample counts and the reference alone.
Every written ocv_sigma_cell_rise late sigma scaled by a factor above 1.291 makes a point miss. The first to miss is sky130_fd_sc_hd__lpflow_isobufsrc_1 SLEEP to X ocv_sigma_cell_rise late at point 0 (slew 0.01871 ns, load 0.9279 fF), written 0.939 ps and allowed up to 1.213 ps. A factor below 0.535 makes a point miss. The first to miss is sky130_fd_sc_hd__lpflow_clkinvkapwr_1 A to Y ocv_sigma_cell_rise late at point 1 (slew 0.01871 ns, load 148.4484 fF), written 12.444 ps and allowed down to 6.655 ps.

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
| -0.75 to -0.5 | 0 | 0 | 0 |
| -0.5 to -0.25 | 2 | 4 | 6 |
| -0.25 to 0 | 66 | 58 | 124 |
| 0 to 0.25 | 109 | 97 | 206 |
| 0.25 to 0.5 | 58 | 66 | 124 |
| 0.5 to 0.75 | 5 | 15 | 20 |
| 0.75 to 1 | 0 | 0 | 0 |
| 1 and above | 0 | 0 | 0 |
