# Device drift

The drift stage tells you whether a device run still has the distribution of a stored baseline. A baseline is fitted per corner from two seed sets of `igrav devices`, committed under `baselines/`, and every later run of the same seeds is judged against it device size by device size.

## Baseline

For each device size, `igrav baseline` takes the 50 samples of set A (sample 0, the nominal point, is left out) and fits the maximum-likelihood mean vector and covariance, with divisor n, of (Vt, log10 Ioff, Ion, SS). The kit's mismatch model moves only vth0, so these four metrics are nearly functions of one variable and the covariance is close to singular (condition number 1.0e14 on nfet_01v8 at W = 0.42 um). The score therefore uses the covariance plus a diagonal floor, the squares of the measurement tolerances of the batch check.

| metric | floor (standard deviation) |
|---|---|
| Vt | 1 mV |
| log10 Ioff | 0.01 decade |
| Ion | Ion x ln(10) x 0.01 uA, with Ion the baseline mean (0.01 decade) |
| SS | 0.5 mV/dec |

The floored matrix is factored by Cholesky (nalgebra). A matrix that has no factor stops the stage with an error that names the device size, and no regularised stand-in is used.

The threshold of a size comes from set B (seeds 1001 to 1050), scored under set A's floored fit: with s_BA the mean of B's per-sample scores and se_BA their standard error, the threshold is s_BA + 3 se_BA.

`baselines/<corner>.json` holds the command that wrote it, the corner, both seed ranges, the model library with a SHA-256 digest of every file in its folder, the deck's `.option` settings, and per size the mean, covariance, floor, Cholesky factor, ln|S|, the threshold with s_BA and se_BA, and set A's nominal point and samples. On reading, the stage recomputes the fit, floor, factor and threshold from the stored samples and refuses a file where any of them disagrees, so an edited or damaged baseline is never scored against.

## Score and verdict

The score of a candidate is its mean negative log-likelihood per sample under the baseline's floored fit, 0.5 (d ln 2pi + ln|S| + (x - m)' S^-1 (x - m)) with d = 4, averaged over the candidate's samples. The baseline always provides the fit and the candidate always the samples. A size whose score exceeds its threshold has drifted.

A narrower distribution scores lower, so the score cannot see a loss of variation. Each metric is therefore also tested for equal variance against the baseline's samples of the same seed, by the Pitman-Morgan test (the correlation r of X + Y with X - Y, and t = r sqrt((n - 2) / (1 - r^2)) with n - 2 degrees of freedom), two-sided at 99%. The critical value comes from statrs. When the two standard deviations differ by less than the metric's floor, the test reports no change without computing r, so bit-identical samples pass. A size has drifted when the score or any of its four variance tests fails.

## Running it

```
make drift
```

This runs the gates below against the committed `baselines/tt.json` and writes `reports/drift.md`. `make test` depends on it, and a gate that fails stops the build.

| case | candidate | expected |
|---|---|---|
| tt_rerun | tt, set A, as the baseline | steady |
| tt_reltol_1e-4 | tt, set A, `.option reltol=1e-4` | steady |
| ss | ss, set A | drift |
| ff | ff, set A | drift |

You can judge any run yourself:

```
igrav drift baselines/tt.json build/devices/tt/reltol_1e-4/samples.csv
```

It prints per device size the score, the threshold, the ratio of standard deviations of each metric (marked `!` for a change and `f` for a difference below the floor) and the verdict. It exits with a non-zero status on drift only with `--fail-on-drift`. With `--expect steady` or `--expect drift` it fails when any device size disagrees, which is how the gates run. `--json FILE` keeps the verdicts for `igrav drift-report`.

The candidate must hold the same device sizes as the baseline and the baseline's seeds, sample for sample, because the variance tests pair them. Its `run.json`, which `igrav devices` writes beside the samples, must be present. The stage lists the corner, model files and options in which the candidate's run differs from the baseline's.

## Refreshing the baseline

```
make baseline
```

This runs seed set B of tt if needed and rewrites `baselines/tt.json` from `build/devices/tt/A` and `build/devices/tt/B`. Both runs must be of the same corner, model files and options. You refresh it only after a change that is meant to move the device metrics, and commit it with that change. A kit updated in place then shows up in `igrav drift` as model files that differ from the baseline's, judged against the stored samples.
