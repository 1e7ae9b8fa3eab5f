# Device drift

The drift stage tells you whether a device run still has the distribution of a stored baseline. A baseline is fitted per corner from two seed sets of `igrav devices` and committed under `baselines/`. Every later run is judged against it device size by device size, and all sizes of a corner are judged as one family of tests.

## Baseline

For each device size, `igrav baseline` takes the 50 samples of set A (sample 0, the nominal point, is left out) and fits the maximum-likelihood mean vector and covariance, with divisor n, of (Vt, log10 Ioff, Ion, SS). The kit's mismatch model moves only vth0, so these four metrics are nearly functions of one variable and the covariance is close to singular (condition number 1.0e14 on nfet_01v8 at W = 0.42 um). The score therefore uses the covariance plus a diagonal floor, the squares of the measurement tolerances of the batch check. The same floors are the least bounds of the mean and variance tests below.

| metric | floor (standard deviation) |
|---|---|
| Vt | 1 mV |
| log10 Ioff | 0.01 decade |
| Ion | Ion x ln(10) x 0.01 uA, with Ion the baseline mean (0.01 decade) |
| SS | 0.5 mV/dec |

The floored matrix is factored by Cholesky (nalgebra). A matrix that has no factor stops the stage with an error that names the device size, and no regularised stand-in is used.

Set B (seeds 1001 to 1050) is scored under set A's floored fit. Its mean score s_BA and the standard error se_BA of its per-sample scores are the reference of the score test.

`baselines/<corner>.json` holds the command that wrote it, the corner, both seed ranges, the deck's `.option` settings, the model library (as `$PDK_ROOT/...` when it lies under `PDK_ROOT`) with a SHA-256 digest of every file in its folder, named relative to that folder, and per size the mean, covariance, floor, Cholesky factor, ln|S|, s_BA and se_BA, set A's samples and set B's samples. On reading, the stage recomputes the fit, floor, factor, s_BA and se_BA from the stored samples and refuses a file where any of them disagrees, so an edited or damaged baseline is never scored against. The nominal point of set A is not stored, because no test uses it and it cannot be recomputed from the samples. A file that holds a field the format does not name, such as the `nominal` of earlier baselines, is refused, and so is a file whose last line has no newline.

## Score and tests

The score of a candidate is its mean negative log-likelihood per sample under the baseline's floored fit, 0.5 (d ln 2pi + ln|S| + (x - m)' S^-1 (x - m)) with d = 4, averaged over the candidate's samples. The baseline always provides the fit and the candidate always the samples.

Which tests run depends on the candidate's seeds.

| candidate | score | means | variances |
|---|---|---|---|
| the baseline's seeds, sample for sample (paired) | one-sided Welch against s_BA at the family's level | mean of the paired differences against the larger of 3 standard errors and the floor | Pitman-Morgan at 99%, two-sided |
| seeds that set A does not hold (unpaired) | the same | Welch's t at the family's level, two-sided, the floor as least bound | F interval at the family's level, two-sided |

A candidate that holds some but not all of set A's seeds is refused, because its samples are neither pairs nor independent draws. In both variance tests, standard deviations that differ by less than the floor are taken as no change and no statistic is computed, so bit-identical samples pass. A size has drifted when any of its tests finds a change.

A vth0 shift of a few millivolts is invisible to the score against a Vt sigma of 40 to 63 mV, but the paired differences of such a shift hardly vary, so the paired mean test sees it at the 1 mV floor. A narrower distribution scores lower, so only the variance tests see a loss of variation.

## Family-wise level

All sizes of a corner are judged at once, so one verdict on a candidate is a family of tests, and its false-alarm level is 1% over the corner. Each size counts 5 tests: the score, and for the means and for the variances one test for (Vt, log10 Ioff, Ion), which follow the same vth0 draw, and one for SS. With N sizes each test runs at 1% / 5N (Bonferroni), which holds the family at or below 1% whatever the correlation between the tests. The Vt, log10 Ioff and Ion tests of a size each run at that level, since they test nearly the same variable.

The score test compares the candidate's mean score with s_BA by Welch's t, one-sided. Its threshold is s_BA + k sqrt(se_BA^2 + se^2), with se the candidate's own standard error and k Student's quantile at 1 - 1% / 5N on the Welch-Satterthwaite degrees of freedom. The candidate's own standard error is part of the bound because the per-sample scores are heavy-tailed. The curvature of Ioff and Ion in vth0 puts a few samples far off the fitted line, at squared distances of 20 to more than 100 against a floor that is tight across it. A set that holds such a sample has a high mean score and a large standard error together, while set B may hold none, so a bound built on se_BA alone is crossed by far more fresh sets than its level says.

The paired tests are not split over the family. On the baseline's own seeds a rerun repeats the same draws, its differences are zero or of the solver's size, and the floors decide.

`reports/drift.md` writes out this derivation with the numbers of the committed baseline, and scores ten fresh sets (seeds 3001 to 3500) on which nothing but the seeds differs. Their false drifts are a score of the derivation, not a gate.

## Running it

```
make drift
```

This runs the gates below against the committed `baselines/tt.json` and writes `reports/drift.md`. `make test` depends on it, and a gate that fails stops the build.

| case | candidate | tests | expected |
|---|---|---|---|
| tt_rerun | tt, set A, as the baseline | paired | steady |
| tt_reltol_1e-4 | tt, set A, `.option reltol=1e-4` | paired | steady |
| tt_set_c | tt, set C (seeds 2001 to 2050) | unpaired | steady |
| nshort48_vth0_plus3mV | tt, set A, on a copy of the model library with vth0 of `nshort_model.48` raised by 3 mV | paired | drift on exactly the sizes that take `nshort_model.48` |
| ss | ss, set A | paired | drift |
| ff | ff, set A | paired | drift |

The copy of the model library is made by `igrav model-revision` under `build/revisions/` when the case runs, and is never committed. The sizes that take the altered card are read from the candidate run's `run.json`, where the bench keeps the card that ngspice took for each size, so they are not listed by hand.

A size that disagrees with its case's expectation fails the gate, unless `signoff/pending` lists it as a miss of that case in a row `project:drift:<case>/<device>/W<width>` with its figures. A listed miss that agrees again also fails, so the row is removed once the case holds.

You can judge any run yourself:

```
igrav drift baselines/tt.json build/devices/tt/reltol_1e-4/samples.csv
```

It prints which tests ran and, per device size, the score and its threshold, each metric's mean difference and ratio of standard deviations (marked `!` for a change), and the verdict. The command reads no configuration. It exits with a non-zero status on drift only with `--fail-on-drift`. With `--expect steady`, `--expect drift` or `--expect-bin MODEL` it fails when any device size disagrees, and `--misses signoff/pending` reads the listed misses. `--fresh-sets` judges a run of several fresh sets (`devices.fresh_sets`) block by block, as `make drift` does for the score. `--json FILE` keeps the verdicts for `igrav drift-report`.

The candidate must hold the same device sizes as the baseline. Its `run.json`, which `igrav devices` writes beside the samples, must be present. The stage lists the corner, model library, model files and options in which the candidate's run differs from the baseline's.

## Refreshing the baseline

```
make baseline
```

This runs seed set B of tt if needed and rewrites `baselines/tt.json` from `build/devices/tt/A` and `build/devices/tt/B`. Both runs must be of the same corner, model files and options. You refresh it only after a change that is meant to move the device metrics, such as a new cell that brings device sizes of its own, and commit it with that change. A kit updated in place then shows up in `igrav drift` as model files that differ from the baseline's, judged against the stored samples.
