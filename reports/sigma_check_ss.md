<!-- Written by tests/python/sigma_check.py --corner ss (make sigma-check, make test and make sample). Do not edit. -->
# Sigma check at ss

This report was written by `tests/python/sigma_check.py --corner ss` in a run on commit 2e7589c, with no uncommitted changes.
It compares every LVF sigma table of the written Liberty, interpolated at the unseen points, with the independent
reference of `igrav sigma-reference` (ngspice -b, the `_mm` section, `.measure tran`, its own seeds).

The run checks the cells of `IGRAV_SCOPE=all` at ss: sky130_fd_sc_hd__lpflow_clkbufkapwr_1, sky130_fd_sc_hd__lpflow_clkinvkapwr_1, sky130_fd_sc_hd__lpflow_inputiso0p_1, sky130_fd_sc_hd__lpflow_inputiso1p_1, sky130_fd_sc_hd__lpflow_inputisolatch_1, sky130_fd_sc_hd__lpflow_isobufsrc_1.

The reference figures per point are read from the committed files under `references/`, which `make all` refreshes.
A reference of `library.fresh_references` is also run again by make test under `build/check/`, and signoff's `[[rebuilt]]`
holds it to the committed copy. A test holds the digest in each committed file to the one of the inputs now.

| cell | reference samples | unseen figures | inputs digest | rebuilt by make test |
|---|---|---|---|---|
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1 | 200 | 16 | d676e6cd0165 | no |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | 200 | 16 | bd8549dc6a0f | yes |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | 200 | 32 | 033bd858cd3a | no |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | 200 | 32 | e3cfaa5873fd | no |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | 200 | 32 | 4a93c1e2ce3c | no |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | 200 | 32 | eafbe440e33b | no |

## Arc classes

Each class is held at 99% family-wise, split among its m comparisons by the Sidak rule. A point passes when its bench sigma lies within its allowed range. That range is the F interval of the side counts times the reference sigma, widened to 0.5 ps either side of the reference where the interval is narrower. The floor is a least width and is never added to the F interval. The units of the bound count from a ratio of 1 to the limits of the allowed range.

| arc class | m | level each | worst ratio | its F interval | allowed (ps) | in units of its bound | misses |
|---|---|---|---|---|---|---|---|
| ocv_sigma_cell_rise early | 40 | 0.999749 | 1.293 | [0.490, 1.701] | 7.691 to 26.713 | +0.48 | 0 |
| ocv_sigma_cell_rise late | 40 | 0.999749 | 0.692 | [0.488, 1.714] | 3.235 to 11.356 | -0.51 | 0 |
| ocv_sigma_cell_fall early | 40 | 0.999749 | 1.286 | [0.480, 1.720] | 12.764 to 45.726 | +0.46 | 0 |
| ocv_sigma_cell_fall late | 40 | 0.999749 | 1.338 | [0.450, 1.764] | 5.553 to 21.785 | +0.51 | 0 |
| ocv_sigma_rise_transition early | 40 | 0.999749 | 1.378 | [0.460, 1.756] | 0.493 to 1.885 | +0.57 | 0 |
| ocv_sigma_rise_transition late | 40 | 0.999749 | 1.338 | [0.498, 1.690] | 0.396 to 1.515 | +0.55 | 0 |
| ocv_sigma_fall_transition early | 40 | 0.999749 | 1.350 | [0.506, 1.677] | 1.080 to 3.578 | +0.58 | 0 |
| ocv_sigma_fall_transition late | 40 | 0.999749 | 1.555 | [0.469, 1.746] | 1.094 to 4.067 | +0.79 | 0 |

## Caught scale of late cell_rise

A uniform scale of a written sigma table moves only the bench value, because the bounds depend on the sample counts and the reference alone.
Every written ocv_sigma_cell_rise late sigma scaled by a factor above 1.379 makes a point miss. The first to miss is sky130_fd_sc_hd__lpflow_inputiso0p_1 SLEEP to X ocv_sigma_cell_rise late at point 3 (slew 1.09669 ns, load 53.4432 fF), written 34.202 ps and allowed up to 47.172 ps. A factor below 0.705 makes a point miss. The first to miss is sky130_fd_sc_hd__lpflow_inputiso0p_1 A to X ocv_sigma_cell_rise late at point 0 (slew 0.01871 ns, load 0.9746 fF), written 4.587 ps and allowed down to 3.235 ps.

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
| -0.5 to -0.25 | 15 | 3 | 18 |
| -0.25 to 0 | 75 | 63 | 138 |
| 0 to 0.25 | 46 | 60 | 106 |
| 0.25 to 0.5 | 22 | 30 | 52 |
| 0.5 to 0.75 | 1 | 3 | 4 |
| 0.75 to 1 | 0 | 1 | 1 |
| 1 and above | 0 | 0 | 0 |
