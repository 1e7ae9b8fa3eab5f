<!-- Written by tests/python/sigma_check.py --corner ff (make sigma-check, make test and make sample). Do not edit. -->
# Sigma check at ff

This report was written by `tests/python/sigma_check.py --corner ff` in a run on commit b3f3a60, with no uncommitted changes.
It compares every LVF sigma table of the written Liberty, interpolated at the unseen points, with the independent
reference of `igrav sigma-reference` (ngspice -b, the `_mm` section, `.measure tran`, its own seeds).

The run checks the cells of `IGRAV_SCOPE=all` at ff: sky130_fd_sc_hd__lpflow_clkbufkapwr_1, sky130_fd_sc_hd__lpflow_clkinvkapwr_1, sky130_fd_sc_hd__lpflow_inputiso0p_1, sky130_fd_sc_hd__lpflow_inputiso1p_1, sky130_fd_sc_hd__lpflow_inputisolatch_1, sky130_fd_sc_hd__lpflow_isobufsrc_1.

The reference figures per point are read from the committed files under `references/`, which `make all` refreshes.
A reference of `library.fresh_references` is also run again by make test under `build/check/`, and signoff's `[[rebuilt]]`
holds it to the committed copy. A test holds the digest in each committed file to the one of the inputs now.

| cell | reference samples | unseen figures | inputs digest | rebuilt by make test |
|---|---|---|---|---|
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1 | 200 | 16 | 64c42bfec579 | yes |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | 200 | 16 | 6543a62f8e51 | no |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | 200 | 32 | fdd8d67a35e7 | no |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | 200 | 32 | 2739859f7bc6 | no |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | 200 | 32 | a794d04ddee9 | no |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | 200 | 32 | 69207a6d0a00 | no |

## Arc classes

Each class is held at 99% family-wise, split among its m comparisons by the Sidak rule. A point passes when its bench sigma lies within its allowed range. That range is the F interval of the side counts times the reference sigma, widened to 0.5 ps either side of the reference where the interval is narrower. The floor is a least width and is never added to the F interval. The units of the bound count from a ratio of 1 to the limits of the allowed range.

| arc class | m | level each | worst ratio | its F interval | allowed (ps) | in units of its bound | misses |
|---|---|---|---|---|---|---|---|
| ocv_sigma_cell_rise early | 40 | 0.999749 | 1.258 | [0.489, 1.702] | 12.121 to 42.143 | +0.43 | 0 |
| ocv_sigma_cell_rise late | 40 | 0.999749 | 1.394 | [0.460, 1.755] | 0.934 to 3.565 | +0.59 | 0 |
| ocv_sigma_cell_fall early | 40 | 0.999749 | 1.269 | [0.489, 1.703] | 33.862 to 117.868 | +0.45 | 0 |
| ocv_sigma_cell_fall late | 40 | 0.999749 | 1.251 | [0.504, 1.690] | 0.453 to 1.611 | +0.43 | 0 |
| ocv_sigma_rise_transition early | 40 | 0.999749 | 1.492 | [0.550, 1.592] | 0.166 to 1.166 | +0.71 | 0 |
| ocv_sigma_rise_transition late | 40 | 0.999749 | 1.329 | [0.461, 1.739] | 6.401 to 24.129 | +0.51 | 0 |
| ocv_sigma_fall_transition early | 40 | 0.999749 | 6.037 | [0.474, 1.702] | -0.454 to 0.546 | +0.72 | 0 |
| ocv_sigma_fall_transition late | 40 | 0.999749 | 2.922 | [0.455, 1.810] | -0.389 to 0.611 | +0.63 | 0 |

## Caught scale of late cell_rise

A uniform scale of a written sigma table moves only the bench value, because the bounds depend on the sample counts and the reference alone.
Every written ocv_sigma_cell_rise late sigma scaled by a factor above 1.259 makes a point miss. The first to miss is sky130_fd_sc_hd__lpflow_inputisolatch_1 SLEEP_B to Q ocv_sigma_cell_rise late at point 0 (slew 0.01871 ns, load 1.0272 fF), written 2.831 ps and allowed up to 3.565 ps. A factor below 0.558 makes a point miss. The first to miss is sky130_fd_sc_hd__lpflow_clkinvkapwr_1 A to Y ocv_sigma_cell_rise late at point 1 (slew 0.01871 ns, load 185.7275 fF), written 11.223 ps and allowed down to 6.263 ps.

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
| -0.5 to -0.25 | 0 | 5 | 5 |
| -0.25 to 0 | 36 | 47 | 83 |
| 0 to 0.25 | 71 | 61 | 132 |
| 0.25 to 0.5 | 50 | 41 | 91 |
| 0.5 to 0.75 | 3 | 6 | 9 |
| 0.75 to 1 | 0 | 0 | 0 |
| 1 and above | 0 | 0 | 0 |
