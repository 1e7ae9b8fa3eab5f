<!-- Written by tests/python/sigma_check.py --corner tt (make sigma-check, make test and make sample). Do not edit. -->
# Sigma check at tt

This report was written by `tests/python/sigma_check.py --corner tt` in a run on commit 2e7589c, with no uncommitted changes.
It compares every LVF sigma table of the written Liberty, interpolated at the unseen points, with the independent
reference of `igrav sigma-reference` (ngspice -b, the `_mm` section, `.measure tran`, its own seeds).

The run checks the cells of `IGRAV_SCOPE=all` at tt: sky130_fd_sc_hd__lpflow_clkbufkapwr_1, sky130_fd_sc_hd__lpflow_clkinvkapwr_1, sky130_fd_sc_hd__lpflow_inputiso0p_1, sky130_fd_sc_hd__lpflow_inputiso1p_1, sky130_fd_sc_hd__lpflow_inputisolatch_1, sky130_fd_sc_hd__lpflow_isobufsrc_1.

The reference figures per point are read from the committed files under `references/`, which `make all` refreshes.
A reference of `library.fresh_references` is also run again by make test under `build/check/`, and signoff's `[[rebuilt]]`
holds it to the committed copy. A test holds the digest in each committed file to the one of the inputs now.

| cell | reference samples | unseen figures | inputs digest | rebuilt by make test |
|---|---|---|---|---|
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1 | 200 | 16 | 3276a4b69b56 | yes |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | 200 | 16 | 3dbea39ae552 | no |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | 200 | 32 | f17dde0360da | no |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | 200 | 32 | b24cd2a01ddc | no |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | 200 | 32 | adbd43781d45 | no |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | 200 | 32 | ca2eeca29ea2 | yes |

## Arc classes

Each class is held at 99% family-wise, split among its m comparisons by the Sidak rule. A point passes when its bench sigma lies within its allowed range. That range is the F interval of the side counts times the reference sigma, widened to 0.5 ps either side of the reference where the interval is narrower. The floor is a least width and is never added to the F interval. The units of the bound count from a ratio of 1 to the limits of the allowed range.

| arc class | m | level each | worst ratio | its F interval | allowed (ps) | in units of its bound | misses |
|---|---|---|---|---|---|---|---|
| ocv_sigma_cell_rise early | 40 | 0.999749 | 1.331 | [0.490, 1.701] | 5.383 to 18.696 | +0.54 | 0 |
| ocv_sigma_cell_rise late | 40 | 0.999749 | 1.477 | [0.471, 1.730] | 10.971 to 40.307 | +0.71 | 0 |
| ocv_sigma_cell_fall early | 40 | 0.999749 | 1.272 | [0.498, 1.690] | 0.544 to 1.847 | +0.46 | 0 |
| ocv_sigma_cell_fall late | 40 | 0.999749 | 1.391 | [0.488, 1.717] | 0.592 to 2.084 | +0.61 | 0 |
| ocv_sigma_rise_transition early | 40 | 0.999749 | 1.276 | [0.497, 1.693] | 7.018 to 23.885 | +0.46 | 0 |
| ocv_sigma_rise_transition late | 40 | 0.999749 | 1.290 | [0.448, 1.782] | 2.316 to 9.212 | +0.44 | 0 |
| ocv_sigma_fall_transition early | 40 | 0.999749 | 1.242 | [0.471, 1.726] | -0.129 to 0.871 | +0.25 | 0 |
| ocv_sigma_fall_transition late | 40 | 0.999749 | 1.283 | [0.479, 1.732] | 36.381 to 131.661 | +0.45 | 0 |

## Caught scale of late cell_rise

A uniform scale of a written sigma table moves only the bench value, because the bounds depend on the sample counts and the reference alone.
Every written ocv_sigma_cell_rise late sigma scaled by a factor above 1.172 makes a point miss. The first to miss is sky130_fd_sc_hd__lpflow_inputiso0p_1 SLEEP to X ocv_sigma_cell_rise late at point 3 (slew 1.09669 ns, load 70.1685 fF), written 34.406 ps and allowed up to 40.307 ps. A factor below 0.729 makes a point miss. The first to miss is sky130_fd_sc_hd__lpflow_inputiso0p_1 A to X ocv_sigma_cell_rise late at point 0 (slew 0.01871 ns, load 1.0132 fF), written 2.101 ps and allowed down to 1.532 ps.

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
| -0.5 to -0.25 | 16 | 1 | 17 |
| -0.25 to 0 | 66 | 76 | 142 |
| 0 to 0.25 | 44 | 63 | 107 |
| 0.25 to 0.5 | 29 | 20 | 49 |
| 0.5 to 0.75 | 4 | 0 | 4 |
| 0.75 to 1 | 0 | 0 | 0 |
| 1 and above | 0 | 0 | 0 |
