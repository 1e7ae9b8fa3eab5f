// Drift report

use std::fmt::Write as _;
use std::path::Path;

use anyhow::{bail, Result};

use super::baseline::{Baseline, FLOOR_DECADE, FLOOR_SS_MV_PER_DEC, FLOOR_VT_MV, THRESHOLD_ERRORS};
use super::compare::{DeviceVerdict, Expectation, VARIANCE_LEVEL};
use super::samples::METRIC_LABELS;
use super::Case;
use crate::stats::fit;
use crate::stats::variance::VarianceTest;

pub fn expectation_text(expected: Expectation) -> &'static str {
    match expected {
        Expectation::Drift => "drift",
        Expectation::Steady => "steady",
    }
}

pub fn verdict_text(device: &DeviceVerdict) -> &'static str {
    match (device.score_drift, device.drift) {
        (true, _) => "drift (score)",
        (false, true) => "drift (variance)",
        (false, false) => "steady",
    }
}

/// Ratio of the standard deviations, candidate over baseline, with a mark when the test finds a change.
pub fn variance_cell(test: &VarianceTest) -> String {
    let ratio = test.candidate_sd / test.baseline_sd;
    let ratio = if ratio.is_finite() { format!("{ratio:.3}") } else { "-".to_string() };
    match (test.t, test.changed) {
        (None, _) => format!("{ratio} f"),
        (Some(_), true) => format!("{ratio} !"),
        (Some(_), false) => ratio,
    }
}

fn variance_markdown(test: &VarianceTest) -> String {
    let ratio = test.candidate_sd / test.baseline_sd;
    let ratio = if ratio.is_finite() { format!("{ratio:.3}") } else { "-".to_string() };
    match test.t {
        None => format!("{ratio} (floor)"),
        Some(t) if test.changed => format!("**{ratio} (t = {t:.1})**"),
        Some(t) => format!("{ratio} (t = {t:.2})"),
    }
}

fn gate_text(case: &Case) -> String {
    match case.expected {
        None => "not a gate".to_string(),
        Some(expected) => {
            let missed = case.disagreements().len();
            if missed == 0 {
                format!("holds ({} expected)", expectation_text(expected))
            } else {
                format!("**fails**: {missed} sizes are not {}", expectation_text(expected))
            }
        }
    }
}

fn short_device(name: &str) -> &str {
    name.strip_prefix("sky130_fd_pr__").unwrap_or(name)
}

/// Writes the report on the cases, all against one baseline.
pub fn write(cases: &[Case], command: &str) -> Result<String> {
    if cases.is_empty() {
        bail!("the drift report needs at least one case");
    }
    let baseline_path = &cases[0].baseline;
    if let Some(other) = cases.iter().find(|case| &case.baseline != baseline_path) {
        bail!("case {} is judged against {}, the others against {baseline_path}", other.case, other.baseline);
    }
    let baseline = Baseline::read(Path::new(baseline_path))?;
    let first = &baseline.devices[0];
    let sample_count = first.samples.len();
    let critical = cases[0].devices[0].metrics[0].test.critical;

    let mut text = String::new();
    let _ = writeln!(text, "# Device drift\n");
    let _ = writeln!(
        text,
        "This report was written by `{command}`. It judges the device runs listed under Results against the baseline \
         `{baseline_path}`, which `{}` wrote from seed sets A (seeds {} to {}) and B (seeds {} to {}) at the {} corner.\n",
        baseline.generator,
        baseline.fit_seeds.first,
        baseline.fit_seeds.last,
        baseline.threshold_seeds.first,
        baseline.threshold_seeds.last,
        baseline.corner
    );

    // Method
    let _ = writeln!(text, "## Score and threshold\n");
    let _ = writeln!(
        text,
        "For every device size the baseline holds the maximum-likelihood mean m and covariance (divisor n) of \
         (Vt, log10 Ioff, Ion, SS) over the {sample_count} samples of set A. The kit's mismatch moves only vth0, so that \
         covariance is close to singular. The score uses S, the covariance plus a diagonal measurement floor, whose \
         standard deviations are {FLOOR_VT_MV} mV for Vt, {FLOOR_DECADE} decade for log10 Ioff, Ion x ln(10) x {FLOOR_DECADE} \
         for Ion (in uA, at the baseline mean) and {FLOOR_SS_MV_PER_DEC} mV/dec for SS.\n"
    );
    let _ = writeln!(
        text,
        "The score of a candidate is its mean negative log-likelihood per sample, \
         0.5 (d ln 2pi + ln|S| + (x - m)' S^-1 (x - m)) averaged over its samples, with d = 4. The threshold of a size \
         is s_BA + {THRESHOLD_ERRORS} se_BA, where s_BA is the mean score of set B under set A's fit and se_BA the \
         standard error of set B's per-sample scores.\n"
    );
    let _ = writeln!(
        text,
        "A smaller spread lowers the score, so the score alone cannot see a loss of variation. Every metric is therefore \
         also tested for equal variance on the samples paired by seed (Pitman-Morgan: the correlation of X + Y with X - Y, \
         t with n - 2 degrees of freedom), two-sided at {:.0}%, which gives a critical |t| of {critical:.3} for {sample_count} \
         pairs. A difference of the two standard deviations below the metric's floor is taken as no change. A size has \
         drifted when its score exceeds the threshold or any of its variance tests finds a change.\n",
        VARIANCE_LEVEL * 100.0
    );

    // Summary of the cases
    let _ = writeln!(text, "## Results\n");
    let _ = writeln!(text, "| case | candidate run | samples | drifted sizes | gate |");
    let _ = writeln!(text, "|---|---|---|---|---|");
    for case in cases {
        let _ = writeln!(
            text,
            "| {} | {} | `{}` | {} of {} | {} |",
            case.case,
            case.candidate_run,
            case.candidate,
            case.drifted(),
            case.devices.len(),
            gate_text(case)
        );
    }
    let _ = writeln!(
        text,
        "\nIn the tables below each variance column gives the ratio of the candidate's standard deviation to the \
         baseline's and the statistic t. A change is set in bold, and \"floor\" marks a difference below the floor.\n"
    );
    for case in cases {
        let _ = writeln!(text, "### {}\n", case.case);
        let _ = writeln!(
            text,
            "| device | W (um) | score | threshold | {} | {} | {} | {} | verdict |",
            METRIC_LABELS[0], METRIC_LABELS[1], METRIC_LABELS[2], METRIC_LABELS[3]
        );
        let _ = writeln!(text, "|---|---|---|---|---|---|---|---|---|");
        for device in &case.devices {
            let tests: Vec<String> = device.metrics.iter().map(|metric| variance_markdown(&metric.test)).collect();
            let _ = writeln!(
                text,
                "| {} | {} | {} | {:.3} | {} | {} | {} | {} | {} |",
                short_device(&device.device),
                device.w_um,
                score_text(device.score),
                device.threshold,
                tests[0],
                tests[1],
                tests[2],
                tests[3],
                verdict_text(device)
            );
        }
        let _ = writeln!(text);
    }

    // Threshold derivation
    let _ = writeln!(text, "## Threshold derivation\n");
    let _ = writeln!(
        text,
        "Set B ({} samples a size) scored under set A's floored fit. Note that a same-seed run of the baseline scores \
         below s_BA, because set A is the fitted set.\n",
        first.threshold.samples
    );
    let _ = writeln!(text, "| device | W (um) | ln\\|S\\| | s_BA | se_BA | threshold = s_BA + {THRESHOLD_ERRORS} se_BA |");
    let _ = writeln!(text, "|---|---|---|---|---|---|");
    for device in &baseline.devices {
        let threshold = &device.threshold;
        let _ = writeln!(
            text,
            "| {} | {} | {:.3} | {:.4} | {:.4} | {:.4} + {THRESHOLD_ERRORS} x {:.4} = {:.4} |",
            short_device(&device.device),
            device.w_um,
            device.log_determinant,
            threshold.s_ba,
            threshold.se_ba,
            threshold.s_ba,
            threshold.se_ba,
            threshold.threshold
        );
    }
    let _ = writeln!(text);

    // Normality of set A
    let top = fit::chi_square_quantile((sample_count as f64 - 0.5) / sample_count as f64)?;
    let tail = fit::chi_square_quantile(0.99)?;
    let _ = writeln!(text, "## Normality of set A\n");
    let _ = writeln!(
        text,
        "Squared Mahalanobis distances d2 of set A's samples under the floored fit, against the quantiles of chi-square \
         with 4 degrees of freedom at (i - 0.5) / n. For a Gaussian sample the median of d2 lies near {:.2} and the \
         largest near {top:.2}. The floor widens S, so the distances run below those quantiles when the metrics vary by \
         little more than their floor. The last column counts samples beyond the 99% quantile ({tail:.2}), of which \
         {:.1} are expected.\n",
        fit::chi_square_quantile(0.5)?,
        0.01 * sample_count as f64
    );
    let _ = writeln!(text, "| device | W (um) | median d2 | largest d2 | largest deviation from its quantile | beyond 99% |");
    let _ = writeln!(text, "|---|---|---|---|---|---|");
    for device in &baseline.devices {
        let gaussian = device.gaussian()?;
        let pairs = fit::chi_square_pairs(&gaussian, &device.vectors())?;
        let distances: Vec<f64> = pairs.iter().map(|(distance, _)| *distance).collect();
        let median = if distances.len() % 2 == 1 {
            distances[distances.len() / 2]
        } else {
            0.5 * (distances[distances.len() / 2 - 1] + distances[distances.len() / 2])
        };
        let (worst, quantile) = pairs
            .iter()
            .copied()
            .max_by(|first, second| (first.0 - first.1).abs().total_cmp(&(second.0 - second.1).abs()))
            .unwrap();
        let beyond = distances.iter().filter(|&&distance| distance > tail).count();
        let _ = writeln!(
            text,
            "| {} | {} | {median:.2} | {:.2} | {worst:.2} against {quantile:.2} | {beyond} |",
            short_device(&device.device),
            device.w_um,
            distances.last().unwrap()
        );
    }
    Ok(text)
}

fn score_text(score: f64) -> String {
    if score.abs() >= 1e5 {
        format!("{score:.3e}")
    } else {
        format!("{score:.3}")
    }
}
