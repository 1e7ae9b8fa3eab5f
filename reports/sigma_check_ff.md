<!-- Written by tests/python/sigma_check.py --corner ff (make sigma-check, make test and make sample). Do not edit. -->
# Sigma check at ff

This report was written by `tests/python/sigma_check.py --corner ff` in a run on commit 2e7589c, with no uncommitted changes.
It compares every LVF sigma table of the written Liberty, interpolated at the unseen points, with the independent
reference of `igrav sigma-reference` (ngspice -b, the `_mm` section, `.measure tran`, its own seeds).

The run checks the cells of `IGRAV_SCOPE=all` at ff: sky130_fd_sc_hd__lpflow_clkbufkapwr_1, sky130_fd_sc_hd__lpflow_clkinvkapwr_1, sky130_fd_sc_hd__lpflow_inputiso0p_1, sky130_fd_sc_hd__lpflow_inputiso1p_1, sky130_fd_sc_hd__lpflow_inputisolatch_1, sky130_fd_sc_hd__lpflow_isobufsrc_1.

The reference figures per point are read from the committed files under `references/`, which `make all` refreshes.
A reference of `library.fresh_references` is also run again by make test under `build/check/`, and signoff's `[[rebuilt]]`
holds it to the committed copy. A test holds the digest in each committed file to the one of the inputs now.

| cell | reference samples | unseen figures | inputs digest | rebuilt by make test |
|---|---|---|---|---|
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1 | 200 | 16 | 6e4c0b8ef991 | yes |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | 200 | 16 | 473693b126ee | no |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | 200 | 32 | bb9754f893f4 | no |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | 200 | 32 | bf6fbed35055 | no |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | 200 | 32 | 70f9bad66acb | no |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | 200 | 32 | b047d6b8587a | no |

## Arc classes

Each class is held at 99% family-wise, split among its m comparisons by the Sidak rule. A point passes when its bench sigma lies within its allowed range. That range is the F interval of the side counts times the reference sigma, widened to 0.5 ps either side of the reference where the interval is narrower. The floor is a least width and is never added to the F interval. The units of the bound count from a ratio of 1 to the limits of the allowed range.

| arc class | m | level each | worst ratio | its F interval | allowed (ps) | in units of its bound | misses |
|---|---|---|---|---|---|---|---|
| ocv_sigma_cell_rise early | 40 | 0.999749 | 1.307 | [0.480, 1.720] | 11.440 to 40.986 | +0.49 | 0 |
| ocv_sigma_cell_rise late | 40 | 0.999749 | 0.706 | [0.496, 1.705] | 0.874 to 3.003 | -0.50 | 0 |
| ocv_sigma_cell_fall early | 40 | 0.999749 | 1.201 | [0.490, 1.697] | 4.460 to 15.443 | +0.35 | 0 |
| ocv_sigma_cell_fall late | 40 | 0.999749 | 1.376 | [0.489, 1.709] | 0.371 to 1.488 | +0.60 | 0 |
| ocv_sigma_rise_transition early | 40 | 0.999749 | 1.769 | [0.538, 1.608] | 0.070 to 1.070 | +0.91 | 0 |
| ocv_sigma_rise_transition late | 40 | 0.999749 | 1.187 | [0.480, 1.720] | 0.006 to 1.006 | +0.25 | 0 |
| ocv_sigma_fall_transition early | 40 | 0.999749 | 5.444 | [0.509, 1.654] | -0.459 to 0.541 | +0.66 | 0 |
| ocv_sigma_fall_transition late | 40 | 0.999749 | 3.506 | [0.445, 1.822] | -0.407 to 0.593 | +0.68 | 0 |

## Caught scale of late cell_rise

A uniform scale of a written sigma table moves only the bench value, because the bounds depend on the sample counts and the reference alone.
Every written ocv_sigma_cell_rise late sigma scaled by a factor above 1.326 makes a point miss. The first to miss is sky130_fd_sc_hd__lpflow_inputiso0p_1 SLEEP to X ocv_sigma_cell_rise late at point 3 (slew 1.28259 ns, load 75.3684 fF), written 43.336 ps and allowed up to 57.448 ps. A factor below 0.702 makes a point miss. The first to miss is sky130_fd_sc_hd__lpflow_inputiso0p_1 A to X ocv_sigma_cell_rise late at point 0 (slew 0.01871 ns, load 0.7154 fF), written 1.244 ps and allowed down to 0.874 ps.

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
| -0.5 to -0.25 | 12 | 2 | 14 |
| -0.25 to 0 | 66 | 67 | 133 |
| 0 to 0.25 | 53 | 68 | 121 |
| 0.25 to 0.5 | 26 | 20 | 46 |
| 0.5 to 0.75 | 3 | 2 | 5 |
| 0.75 to 1 | 0 | 1 | 1 |
| 1 and above | 0 | 0 | 0 |
