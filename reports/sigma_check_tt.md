<!-- Written by tests/python/sigma_check.py --corner tt (make sigma-check, make test and make sample). Do not edit. -->
# Sigma check at tt

This report was written by `tests/python/sigma_check.py --corner tt` in a run on commit b3f3a60, with no uncommitted changes.
It compares every LVF sigma table of the written Liberty, interpolated at the unseen points, with the independent
reference of `igrav sigma-reference` (ngspice -b, the `_mm` section, `.measure tran`, its own seeds).

The run checks the cells of `IGRAV_SCOPE=all` at tt: sky130_fd_sc_hd__lpflow_clkbufkapwr_1, sky130_fd_sc_hd__lpflow_clkinvkapwr_1, sky130_fd_sc_hd__lpflow_inputiso0p_1, sky130_fd_sc_hd__lpflow_inputiso1p_1, sky130_fd_sc_hd__lpflow_inputisolatch_1, sky130_fd_sc_hd__lpflow_isobufsrc_1.

The reference figures per point are read from the committed files under `references/`, which `make all` refreshes.
A reference of `library.fresh_references` is also run again by make test under `build/check/`, and signoff's `[[rebuilt]]`
holds it to the committed copy. A test holds the digest in each committed file to the one of the inputs now.

| cell | reference samples | unseen figures | inputs digest | rebuilt by make test |
|---|---|---|---|---|
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1 | 200 | 16 | b205a0cebce7 | yes |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | 200 | 16 | ac1b9276478b | no |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | 200 | 32 | 0b32f55699a6 | no |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | 200 | 32 | 6306c29f5c8c | no |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | 200 | 32 | d89d3f35d69e | no |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | 200 | 32 | 280de24edc52 | no |

## Arc classes

Each class is held at 99% family-wise, split among its m comparisons by the Sidak rule. A point passes when its bench sigma lies within its allowed range. That range is the F interval of the side counts times the reference sigma, widened to 0.5 ps either side of the reference where the interval is narrower. The floor is a least width and is never added to the F interval. The units of the bound count from a ratio of 1 to the limits of the allowed range.

| arc class | m | level each | worst ratio | its F interval | allowed (ps) | in units of its bound | misses |
|---|---|---|---|---|---|---|---|
| ocv_sigma_cell_rise early | 40 | 0.999749 | 1.285 | [0.498, 1.688] | 5.727 to 19.407 | +0.48 | 0 |
| ocv_sigma_cell_rise late | 40 | 0.999749 | 1.399 | [0.439, 1.774] | 5.977 to 24.170 | +0.59 | 0 |
| ocv_sigma_cell_fall early | 40 | 0.999749 | 1.344 | [0.489, 1.703] | 0.602 to 2.097 | +0.56 | 0 |
| ocv_sigma_cell_fall late | 40 | 0.999749 | 1.283 | [0.496, 1.704] | 0.657 to 2.255 | +0.47 | 0 |
| ocv_sigma_rise_transition early | 40 | 0.999749 | 1.186 | [0.481, 1.710] | 5.598 to 19.903 | +0.32 | 0 |
| ocv_sigma_rise_transition late | 40 | 0.999749 | 1.326 | [0.472, 1.722] | 7.726 to 28.207 | +0.52 | 0 |
| ocv_sigma_fall_transition early | 40 | 0.999749 | 1.294 | [0.437, 1.799] | 0.424 to 1.748 | +0.44 | 0 |
| ocv_sigma_fall_transition late | 40 | 0.999749 | 1.226 | [0.448, 1.779] | 30.211 to 119.834 | +0.35 | 0 |

## Caught scale of late cell_rise

A uniform scale of a written sigma table moves only the bench value, because the bounds depend on the sample counts and the reference alone.
Every written ocv_sigma_cell_rise late sigma scaled by a factor above 1.269 makes a point miss. The first to miss is sky130_fd_sc_hd__lpflow_isobufsrc_1 A to X ocv_sigma_cell_rise late at point 1 (slew 0.01871 ns, load 51.6480 fF), written 19.053 ps and allowed up to 24.170 ps. A factor below 0.547 makes a point miss. The first to miss is sky130_fd_sc_hd__lpflow_clkinvkapwr_1 A to Y ocv_sigma_cell_rise late at point 1 (slew 0.01871 ns, load 148.4484 fF), written 12.444 ps and allowed down to 6.805 ps.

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
| -0.25 to 0 | 40 | 44 | 84 |
| 0 to 0.25 | 71 | 65 | 136 |
| 0.25 to 0.5 | 43 | 44 | 87 |
| 0.5 to 0.75 | 5 | 3 | 8 |
| 0.75 to 1 | 0 | 0 | 0 |
| 1 and above | 0 | 0 | 0 |
