<!-- Written by tests/python/sigma_check.py --corner tt (make sigma-check and make test). Do not edit. -->
# Sigma check at tt

This report was written by `tests/python/sigma_check.py --corner tt` in a run on commit 2dda2c4.
It compares every LVF sigma table of the written Liberty, interpolated at the unseen points, with the independent
reference of `igrav sigma-reference` (ngspice -b, the `_mm` section, `.measure tran`, its own seeds).

| cell | reference samples | first seed | unseen points | jobs | wall time (s) |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1 | 200 | 5001 | 4 | 2 | 36 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | 200 | 5001 | 8 | 2 | 105 |

## Arc classes

Each class is held at 99% family-wise, split among its m comparisons by the Sidak rule. A point misses when its ratio lies outside the F interval of its side counts by more than 0.5 ps.

| arc class | m | level each | worst ratio | its bound | in units of its bound | misses |
|---|---|---|---|---|---|---|
| ocv_sigma_cell_rise early | 12 | 0.999163 | 0.728 | [0.549, 1.594] | -0.53 | 0 |
| ocv_sigma_cell_rise late | 12 | 0.999163 | 1.477 | [0.508, 1.654] | +0.77 | 0 |
| ocv_sigma_cell_fall early | 12 | 0.999163 | 1.171 | [0.508, 1.653] | +0.31 | 0 |
| ocv_sigma_cell_fall late | 12 | 0.999163 | 1.251 | [0.488, 1.683] | +0.43 | 0 |
| ocv_sigma_rise_transition early | 12 | 0.999163 | 1.275 | [0.533, 1.621] | +0.50 | 0 |
| ocv_sigma_rise_transition late | 12 | 0.999163 | 0.833 | [0.525, 1.633] | -0.28 | 0 |
| ocv_sigma_fall_transition early | 12 | 0.999163 | 1.238 | [0.518, 1.638] | +0.43 | 0 |
| ocv_sigma_fall_transition late | 12 | 0.999163 | 0.795 | [0.508, 1.657] | -0.34 | 0 |

## Misses

No point misses its bound.

## Miss list

`signoff/pending` lists `project:sigma_check:left_out`. The fresh misses fall in no cell.
The check fails, because:

- signoff/pending: project:sigma_check:left_out names no cell of the configuration, so the row must be removed

## Ratio in units of its bound

Each point counts once per arc class. A ratio of 1 is 0, the upper bound +1 and the lower bound -1.

| bin | delay | transition | all |
|---|---|---|---|
| below -1 | 0 | 0 | 0 |
| -1 to -0.75 | 0 | 0 | 0 |
| -0.75 to -0.5 | 2 | 0 | 2 |
| -0.5 to -0.25 | 7 | 5 | 12 |
| -0.25 to 0 | 13 | 22 | 35 |
| 0 to 0.25 | 17 | 15 | 32 |
| 0.25 to 0.5 | 7 | 2 | 9 |
| 0.5 to 0.75 | 1 | 4 | 5 |
| 0.75 to 1 | 1 | 0 | 1 |
| 1 and above | 0 | 0 | 0 |
