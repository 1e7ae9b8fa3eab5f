<!-- Written by tests/python/sigma_check.py --corner ss (make sigma-check, make test and make sample). Do not edit. -->
# Sigma check at ss

This report was written by `tests/python/sigma_check.py --corner ss` in a run on commit b3f3a60, with no uncommitted changes.
It compares every LVF sigma table of the written Liberty, interpolated at the unseen points, with the independent
reference of `igrav sigma-reference` (ngspice -b, the `_mm` section, `.measure tran`, its own seeds).

The run checks the cells of `IGRAV_SCOPE=all` at ss: sky130_fd_sc_hd__lpflow_clkbufkapwr_1, sky130_fd_sc_hd__lpflow_clkinvkapwr_1, sky130_fd_sc_hd__lpflow_inputiso0p_1, sky130_fd_sc_hd__lpflow_inputiso1p_1, sky130_fd_sc_hd__lpflow_inputisolatch_1, sky130_fd_sc_hd__lpflow_isobufsrc_1.

The reference figures per point are read from the committed files under `references/`, which `make all` refreshes.
A reference of `library.fresh_references` is also run again by make test under `build/check/`, and signoff's `[[rebuilt]]`
holds it to the committed copy. A test holds the digest in each committed file to the one of the inputs now.

| cell | reference samples | unseen figures | inputs digest | rebuilt by make test |
|---|---|---|---|---|
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1 | 200 | 16 | c94b587b091b | no |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | 200 | 16 | 947e795c211d | yes |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | 200 | 32 | 77b06d6d55a5 | no |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | 200 | 32 | d875f4474bfd | no |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | 200 | 32 | 6eadc005d898 | no |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | 200 | 32 | 10b70ff574aa | no |

## Arc classes

Each class is held at 99% family-wise, split among its m comparisons by the Sidak rule. A point passes when its bench sigma lies within its allowed range. That range is the F interval of the side counts times the reference sigma, widened to 0.5 ps either side of the reference where the interval is narrower. The floor is a least width and is never added to the F interval. The units of the bound count from a ratio of 1 to the limits of the allowed range.

| arc class | m | level each | worst ratio | its F interval | allowed (ps) | in units of its bound | misses |
|---|---|---|---|---|---|---|---|
| ocv_sigma_cell_rise early | 40 | 0.999749 | 1.341 | [0.498, 1.688] | 7.966 to 26.992 | +0.56 | 0 |
| ocv_sigma_cell_rise late | 40 | 0.999749 | 1.451 | [0.439, 1.769] | 0.501 to 2.016 | +0.65 | 0 |
| ocv_sigma_cell_fall early | 40 | 0.999749 | 1.228 | [0.489, 1.702] | 28.624 to 99.523 | +0.39 | 0 |
| ocv_sigma_cell_fall late | 40 | 0.999749 | 1.264 | [0.480, 1.717] | 34.319 to 122.670 | +0.43 | 0 |
| ocv_sigma_rise_transition early | 40 | 0.999749 | 1.500 | [0.461, 1.747] | 0.513 to 1.945 | +0.73 | 0 |
| ocv_sigma_rise_transition late | 40 | 0.999749 | 1.402 | [0.462, 1.734] | 0.266 to 1.329 | +0.61 | 0 |
| ocv_sigma_fall_transition early | 40 | 0.999749 | 1.405 | [0.505, 1.685] | 1.205 to 4.022 | +0.65 | 0 |
| ocv_sigma_fall_transition late | 40 | 0.999749 | 1.667 | [0.470, 1.736] | 1.170 to 4.318 | +0.93 | 0 |

## Caught scale of late cell_rise

A uniform scale of a written sigma table moves only the bench value, because the bounds depend on the sample counts and the reference alone.
Every written ocv_sigma_cell_rise late sigma scaled by a factor above 1.219 makes a point miss. The first to miss is sky130_fd_sc_hd__lpflow_isobufsrc_1 SLEEP to X ocv_sigma_cell_rise late at point 0 (slew 0.01871 ns, load 0.8872 fF), written 1.654 ps and allowed up to 2.016 ps. A factor below 0.547 makes a point miss. The first to miss is sky130_fd_sc_hd__lpflow_clkinvkapwr_1 A to Y ocv_sigma_cell_rise late at point 3 (slew 1.09669 ns, load 91.7428 fF), written 16.740 ps and allowed down to 9.157 ps.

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
| -0.25 to 0 | 37 | 43 | 80 |
| 0 to 0.25 | 79 | 61 | 140 |
| 0.25 to 0.5 | 37 | 40 | 77 |
| 0.5 to 0.75 | 6 | 11 | 17 |
| 0.75 to 1 | 0 | 1 | 1 |
| 1 and above | 0 | 0 | 0 |
