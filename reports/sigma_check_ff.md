<!-- Written by tests/python/sigma_check.py --corner ff (make sigma-check, make test and make sample). Do not edit. -->
# Sigma check at ff

This report was written by `tests/python/sigma_check.py --corner ff` in a run on commit 67f37cf, with no uncommitted changes.
It compares every LVF sigma table of the written Liberty, interpolated at the unseen points, with the independent
reference of `igrav sigma-reference` (ngspice -b, the `_mm` section, `.measure tran`, its own seeds).

The run checks the cells of `IGRAV_SCOPE=all` at ff: sky130_fd_sc_hd__lpflow_clkbufkapwr_1, sky130_fd_sc_hd__lpflow_clkinvkapwr_1, sky130_fd_sc_hd__lpflow_inputiso0p_1, sky130_fd_sc_hd__lpflow_inputiso1p_1, sky130_fd_sc_hd__lpflow_inputisolatch_1, sky130_fd_sc_hd__lpflow_isobufsrc_1.

The reference figures per point are read from the committed files under `references/`, which `make all` refreshes.
A reference of `library.fresh_references` is also run again by make test under `build/check/`, and signoff's `[[rebuilt]]`
holds it to the committed copy. A test holds the digest in each committed file to the one of the inputs now.

| cell | reference samples | unseen figures | inputs digest | rebuilt by make test |
|---|---|---|---|---|
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1 | 200 | 24 | 3e7f716543a7 | yes |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | 200 | 24 | ab0e20b97c08 | no |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | 200 | 48 | 3e79658baecd | no |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | 200 | 48 | c1c57a27c989 | no |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | 200 | 48 | 97ebd3c06858 | no |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | 200 | 48 | b15abcb761d6 | no |

## Arc classes

Each class is held at 99% family-wise, split among its m comparisons by the Sidak rule. A point passes when its bench sigma lies within its allowed range. That range is the F interval of the side counts times the reference sigma, widened to 0.5 ps either side of the reference where the interval is narrower. The floor is a least width and is never added to the F interval. The units of the bound count from a ratio of 1 to the limits of the allowed range.

| arc class | m | level each | worst ratio | its F interval | allowed (ps) | in units of its bound | misses |
|---|---|---|---|---|---|---|---|
| ocv_sigma_cell_rise early | 60 | 0.999833 | 1.255 | [0.478, 1.727] | 13.019 to 47.041 | +0.41 | 0 |
| ocv_sigma_cell_rise late | 60 | 0.999833 | 1.394 | [0.448, 1.781] | 0.910 to 3.618 | +0.58 | 0 |
| ocv_sigma_cell_fall early | 60 | 0.999833 | 1.243 | [0.478, 1.726] | 22.007 to 79.429 | +0.40 | 0 |
| ocv_sigma_cell_fall late | 60 | 0.999833 | 1.285 | [0.449, 1.774] | 3.090 to 12.219 | +0.44 | 0 |
| ocv_sigma_rise_transition early | 60 | 0.999833 | 1.327 | [0.545, 1.605] | 0.314 to 1.314 | +0.59 | 0 |
| ocv_sigma_rise_transition late | 60 | 0.999833 | 1.365 | [0.437, 1.799] | 0.437 to 1.798 | +0.53 | 0 |
| ocv_sigma_fall_transition early | 60 | 0.999833 | 6.037 | [0.462, 1.725] | -0.454 to 0.546 | +0.72 | 0 |
| ocv_sigma_fall_transition late | 60 | 0.999833 | 2.922 | [0.443, 1.839] | -0.389 to 0.611 | +0.63 | 0 |

## Caught scale of late cell_rise

A uniform scale of a written sigma table moves only the bench value, because the bounds depend on the sample counts and the reference alone.
Every written ocv_sigma_cell_rise late sigma scaled by a factor above 1.278 makes a point miss. The first to miss is sky130_fd_sc_hd__lpflow_inputisolatch_1 SLEEP_B to Q ocv_sigma_cell_rise late at point 0 (slew 0.01871 ns, load 1.0272 fF), written 2.831 ps and allowed up to 3.618 ps. A factor below 0.546 makes a point miss. The first to miss is sky130_fd_sc_hd__lpflow_clkinvkapwr_1 A to Y ocv_sigma_cell_rise late at point 1 (slew 0.01871 ns, load 185.7275 fF), written 11.223 ps and allowed down to 6.129 ps.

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
| -0.25 to 0 | 60 | 65 | 125 |
| 0 to 0.25 | 113 | 93 | 206 |
| 0.25 to 0.5 | 62 | 71 | 133 |
| 0.5 to 0.75 | 3 | 7 | 10 |
| 0.75 to 1 | 0 | 0 | 0 |
| 1 and above | 0 | 0 | 0 |
