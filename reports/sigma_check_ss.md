<!-- Written by tests/python/sigma_check.py --corner ss (make sigma-check, make test and make sample). Do not edit. -->
# Sigma check at ss

This report was written by `tests/python/sigma_check.py --corner ss` in a run on commit 67f37cf, with no uncommitted changes.
It compares every LVF sigma table of the written Liberty, interpolated at the unseen points, with the independent
reference of `igrav sigma-reference` (ngspice -b, the `_mm` section, `.measure tran`, its own seeds).

The run checks the cells of `IGRAV_SCOPE=all` at ss: sky130_fd_sc_hd__lpflow_clkbufkapwr_1, sky130_fd_sc_hd__lpflow_clkinvkapwr_1, sky130_fd_sc_hd__lpflow_inputiso0p_1, sky130_fd_sc_hd__lpflow_inputiso1p_1, sky130_fd_sc_hd__lpflow_inputisolatch_1, sky130_fd_sc_hd__lpflow_isobufsrc_1.

The reference figures per point are read from the committed files under `references/`, which `make all` refreshes.
A reference of `library.fresh_references` is also run again by make test under `build/check/`, and signoff's `[[rebuilt]]`
holds it to the committed copy. A test holds the digest in each committed file to the one of the inputs now.

| cell | reference samples | unseen figures | inputs digest | rebuilt by make test |
|---|---|---|---|---|
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1 | 200 | 24 | 7749074810fd | yes |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | 200 | 24 | 5ed45c1a278f | no |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | 200 | 44 | 3a99355f038e | no |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | 200 | 48 | 740ce657705f | no |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | 200 | 48 | b09b52d13066 | no |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | 200 | 48 | fb09364ff167 | no |

## Arc classes

Each class is held at 99% family-wise, split among its m comparisons by the Sidak rule. A point passes when its bench sigma lies within its allowed range. That range is the F interval of the side counts times the reference sigma, widened to 0.5 ps either side of the reference where the interval is narrower. The floor is a least width and is never added to the F interval. The units of the bound count from a ratio of 1 to the limits of the allowed range.

| arc class | m | level each | worst ratio | its F interval | allowed (ps) | in units of its bound | misses |
|---|---|---|---|---|---|---|---|
| ocv_sigma_cell_rise early | 59 | 0.999830 | 1.341 | [0.487, 1.710] | 7.794 to 27.351 | +0.55 | 0 |
| ocv_sigma_cell_rise late | 59 | 0.999830 | 1.451 | [0.428, 1.794] | 0.487 to 2.045 | +0.64 | 0 |
| ocv_sigma_cell_fall early | 59 | 0.999830 | 1.223 | [0.478, 1.726] | 32.392 to 116.864 | +0.37 | 0 |
| ocv_sigma_cell_fall late | 59 | 0.999830 | 1.275 | [0.470, 1.739] | 38.134 to 141.239 | +0.44 | 0 |
| ocv_sigma_rise_transition early | 59 | 0.999830 | 1.445 | [0.427, 1.801] | 0.136 to 1.146 | +0.63 | 0 |
| ocv_sigma_rise_transition late | 59 | 0.999830 | 1.402 | [0.451, 1.758] | 0.266 to 1.348 | +0.60 | 0 |
| ocv_sigma_fall_transition early | 59 | 0.999830 | 1.834 | [0.442, 1.749] | -0.209 to 0.791 | +0.61 | 0 |
| ocv_sigma_fall_transition late | 59 | 0.999830 | 1.733 | [0.436, 1.819] | -0.164 to 0.836 | +0.60 | 0 |

## Caught scale of late cell_rise

A uniform scale of a written sigma table moves only the bench value, because the bounds depend on the sample counts and the reference alone.
Every written ocv_sigma_cell_rise late sigma scaled by a factor above 1.236 makes a point miss. The first to miss is sky130_fd_sc_hd__lpflow_isobufsrc_1 SLEEP to X ocv_sigma_cell_rise late at point 0 (slew 0.01871 ns, load 0.8872 fF), written 1.654 ps and allowed up to 2.045 ps. A factor below 0.545 makes a point miss. The first to miss is sky130_fd_sc_hd__lpflow_clkinvkapwr_1 A to Y ocv_sigma_cell_rise late at point 5 (slew 1.18600 ns, load 35.2840 fF), written 12.310 ps and allowed down to 6.713 ps.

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
| -0.5 to -0.25 | 1 | 4 | 5 |
| -0.25 to 0 | 65 | 61 | 126 |
| 0 to 0.25 | 109 | 89 | 198 |
| 0.25 to 0.5 | 54 | 65 | 119 |
| 0.5 to 0.75 | 7 | 17 | 24 |
| 0.75 to 1 | 0 | 0 | 0 |
| 1 and above | 0 | 0 | 0 |
