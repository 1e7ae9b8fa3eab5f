<!-- Written by tests/python/sigma_check.py --corner ss (make sigma-check, make test and make sample). Do not edit. -->
# Sigma check at ss

This report was written by `tests/python/sigma_check.py --corner ss` in a run on commit 9700dfc, with no uncommitted changes.
It compares every LVF sigma table of the written Liberty, interpolated at the unseen points, with the independent
reference of `igrav sigma-reference` (ngspice -b, the `_mm` section, `.measure tran`, its own seeds).

The run checks the cells of `IGRAV_SCOPE=all` at ss: sky130_fd_sc_hd__lpflow_clkbufkapwr_1, sky130_fd_sc_hd__lpflow_clkinvkapwr_1, sky130_fd_sc_hd__lpflow_inputiso0p_1, sky130_fd_sc_hd__lpflow_inputiso1p_1, sky130_fd_sc_hd__lpflow_inputisolatch_1, sky130_fd_sc_hd__lpflow_isobufsrc_1.

The reference figures per point are read from the committed files under `references/`, which `make all` refreshes.
A reference of `library.fresh_references` is also run again by make test under `build/check/`, and signoff's `[[rebuilt]]`
holds it to the committed copy. A test holds the digest in each committed file to the one of the inputs now.

| cell | reference samples | unseen figures | inputs digest | rebuilt by make test |
|---|---|---|---|---|
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1 | 200 | 24 | 079f67f97f0a | yes |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | 200 | 24 | d3aae83b92ef | no |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | 200 | 40 | 4c2871fc7aae | no |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | 200 | 40 | 43f760458907 | no |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | 200 | 48 | b7dddb9f1f5c | no |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | 200 | 48 | 9496810c246d | no |

## Arc classes

Each class is held at 99% family-wise, split among its m comparisons by the Sidak rule. A point passes when its bench sigma lies within its allowed range. That range is the F interval of the side counts times the reference sigma, widened to 0.5 ps either side of the reference where the interval is narrower. The floor is a least width and is never added to the F interval. The units of the bound count from a ratio of 1 to the limits of the allowed range.

| arc class | m | level each | worst ratio | its F interval | allowed (ps) | in units of its bound | misses |
|---|---|---|---|---|---|---|---|
| ocv_sigma_cell_rise early | 56 | 0.999821 | 1.341 | [0.489, 1.707] | 7.817 to 27.303 | +0.55 | 0 |
| ocv_sigma_cell_rise late | 56 | 0.999821 | 1.451 | [0.429, 1.791] | 0.489 to 2.041 | +0.64 | 0 |
| ocv_sigma_cell_fall early | 56 | 0.999821 | 1.233 | [0.471, 1.736] | 8.178 to 30.142 | +0.38 | 0 |
| ocv_sigma_cell_fall late | 56 | 0.999821 | 1.275 | [0.471, 1.736] | 38.252 to 140.984 | +0.44 | 0 |
| ocv_sigma_rise_transition early | 56 | 0.999821 | 1.751 | [0.439, 1.792] | 0.010 to 1.010 | +0.82 | 0 |
| ocv_sigma_rise_transition late | 56 | 0.999821 | 1.862 | [0.480, 1.723] | -0.011 to 0.989 | +0.88 | 0 |
| ocv_sigma_fall_transition early | 56 | 0.999821 | 1.451 | [0.482, 1.702] | 3.764 to 13.290 | +0.70 | 0 |
| ocv_sigma_fall_transition late | 56 | 0.999821 | 1.812 | [0.402, 1.848] | 0.193 to 1.280 | +0.97 | 0 |

## Caught scale of late cell_rise

A uniform scale of a written sigma table moves only the bench value, because the bounds depend on the sample counts and the reference alone.
Every written ocv_sigma_cell_rise late sigma scaled by a factor above 1.234 makes a point miss. The first to miss is sky130_fd_sc_hd__lpflow_isobufsrc_1 SLEEP to X ocv_sigma_cell_rise late at point 0 (slew 0.01871 ns, load 0.8872 fF), written 1.654 ps and allowed up to 2.041 ps. A factor below 0.562 makes a point miss. The first to miss is sky130_fd_sc_hd__lpflow_clkinvkapwr_1 A to Y ocv_sigma_cell_rise late at point 4 (slew 0.14323 ns, load 2.3881 fF), written 1.481 ps and allowed down to 0.832 ps.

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
| -0.25 to 0 | 61 | 57 | 118 |
| 0 to 0.25 | 104 | 86 | 190 |
| 0.25 to 0.5 | 52 | 58 | 110 |
| 0.5 to 0.75 | 6 | 16 | 22 |
| 0.75 to 1 | 0 | 3 | 3 |
| 1 and above | 0 | 0 | 0 |
