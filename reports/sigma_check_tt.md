<!-- Written by tests/python/sigma_check.py --corner tt (make sigma-check and make test). Do not edit. -->
# Sigma check at tt

This report was written by `tests/python/sigma_check.py --corner tt` in a run on commit e541fd4 with uncommitted changes.
It compares every LVF sigma table of the written Liberty, interpolated at the unseen points, with the independent
reference of `igrav sigma-reference` (ngspice -b, the `_mm` section, `.measure tran`, its own seeds).

| cell | reference samples | first seed | unseen points | jobs | wall time (s) |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1 | 200 | 5001 | 4 | 8 | 16 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | 200 | 5001 | 4 | 8 | 13 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | 200 | 5001 | 8 | 8 | 37 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | 200 | 5001 | 8 | 8 | 30 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | 200 | 5001 | 8 | 8 | 33 |

## Arc classes

Each class is held at 99% family-wise, split among its m comparisons by the Sidak rule. A point misses when its ratio lies outside the F interval of its side counts by more than 0.5 ps.

| arc class | m | level each | worst ratio | its bound | in units of its bound | misses |
|---|---|---|---|---|---|---|
| ocv_sigma_cell_rise early | 32 | 0.999686 | 0.728 | [0.520, 1.650] | -0.48 | 0 |
| ocv_sigma_cell_rise late | 32 | 0.999686 | 1.477 | [0.477, 1.716] | +0.72 | 0 |
| ocv_sigma_cell_fall early | 32 | 0.999686 | 1.272 | [0.504, 1.677] | +0.47 | 0 |
| ocv_sigma_cell_fall late | 32 | 0.999686 | 1.391 | [0.494, 1.703] | +0.62 | 0 |
| ocv_sigma_rise_transition early | 32 | 0.999686 | 1.742 | [0.467, 1.734] | +1.01 | 0 |
| ocv_sigma_rise_transition late | 32 | 0.999686 | 1.333 | [0.518, 1.664] | +0.56 | 0 |
| ocv_sigma_fall_transition early | 32 | 0.999686 | 1.238 | [0.487, 1.699] | +0.40 | 0 |
| ocv_sigma_fall_transition late | 32 | 0.999686 | 1.283 | [0.485, 1.718] | +0.46 | 0 |

## Misses

No point misses its bound.

## Miss list

`signoff/pending` lists no row. The fresh misses fall in no cell.
They agree, so the check passes.

## Ratio in units of its bound

Each point counts once per arc class. A ratio of 1 is 0, the upper bound +1 and the lower bound -1.

| bin | delay | transition | all |
|---|---|---|---|
| below -1 | 0 | 0 | 0 |
| -1 to -0.75 | 0 | 0 | 0 |
| -0.75 to -0.5 | 1 | 0 | 1 |
| -0.5 to -0.25 | 11 | 6 | 17 |
| -0.25 to 0 | 54 | 61 | 115 |
| 0 to 0.25 | 33 | 43 | 76 |
| 0.25 to 0.5 | 25 | 16 | 41 |
| 0.5 to 0.75 | 4 | 1 | 5 |
| 0.75 to 1 | 0 | 0 | 0 |
| 1 and above | 0 | 1 | 1 |
