// Device case of the report

use std::collections::BTreeSet;
use std::fmt::Write as _;

use anyhow::{bail, Result};

use super::bounds::{self, Bound};
use super::{CaseReport, CaseSpec, Class, Comparison, Expect, Input, Unit, Verdict};
use crate::drift::report::pairing_text;
use crate::drift::samples::METRIC_COLUMNS;
use crate::drift::{Case, DeviceVerdict, Expected};

const METRIC_UNITS: [&str; 4] = ["mV", "decade", "uA", "mV/dec"];

fn short(name: &str) -> &str {
    name.strip_prefix("sky130_fd_pr__").unwrap_or(name)
}

/// Checks a recorded verdict against its own numbers, allowing a change that equals its bound either way.
fn consistent(bound: &Bound, changed: bool, label: &str) -> Result<()> {
    if bound.moved != changed && (bound.units.abs() - 1.0).abs() > 1e-6 {
        bail!(
            "{label}: the drift file says {} but its change lies {:+.3} units from the baseline",
            if changed { "changed" } else { "unchanged" },
            bound.units
        );
    }
    Ok(())
}

/// The score, mean and variance comparisons of one size.
fn size_comparisons(device: &DeviceVerdict, pairs: usize) -> Result<Vec<Comparison>> {
    let subject = format!("{} W = {} um L = {} um", short(&device.device), device.w_um, device.l_um);
    let mut comparisons = Vec::new();

    // Score, one-sided
    let score = &device.score;
    let width = score.threshold - score.s_ba;
    let mut bound = Bound::sided(score.score - score.s_ba, width, width, 0.0)
        .map_err(|error| anyhow::anyhow!("{subject}: score threshold {} over s_BA {}: {error}", score.threshold, score.s_ba))?;
    bound.moved = score.score > score.threshold;
    if bound.moved != score.drift {
        bail!("{subject}: the drift file gives score {} against threshold {} and drift {}", score.score, score.threshold, score.drift);
    }
    comparisons.push(Comparison {
        subject: subject.clone(),
        item: "score".to_string(),
        point: String::new(),
        class: Class::Score,
        baseline: score.s_ba,
        candidate: score.score,
        unit: Unit::Plain("nat"),
        bound,
        note: format!("threshold {:.3}, one-sided", score.threshold),
    });

    // Mean and spread of each metric
    if device.metrics.len() != METRIC_COLUMNS.len() {
        bail!("{subject}: {} metrics where the drift stage writes {}", device.metrics.len(), METRIC_COLUMNS.len());
    }
    for (index, metric) in device.metrics.iter().enumerate() {
        if metric.metric != METRIC_COLUMNS[index] {
            bail!("{subject}: metric {} stands where {} belongs", metric.metric, METRIC_COLUMNS[index]);
        }
        let unit = Unit::Plain(METRIC_UNITS[index]);
        let label = format!("{subject} {}", metric.metric);

        let mean = &metric.mean;
        let bound = Bound::sided(mean.difference, mean.bound, mean.bound, 0.0)
            .map_err(|error| anyhow::anyhow!("{label}: mean bound {}: {error}", mean.bound))?;
        consistent(&bound, mean.changed, &format!("{label} mean"))?;
        comparisons.push(Comparison {
            subject: subject.clone(),
            item: format!("mean {}", metric.metric),
            point: String::new(),
            class: Class::Mean,
            baseline: mean.baseline_mean,
            candidate: mean.candidate_mean,
            unit,
            bound: Bound { moved: mean.changed, ..bound },
            note: format!("{:?}, floor {}", mean.method, super::significant(mean.floor)).to_lowercase(),
        });

        let variance = &metric.variance;
        let bound = bounds::recorded_sigma(variance, pairs, &format!("{label} variance"))?;
        let note = match variance.statistic {
            None => "below the floor, against the floor".to_string(),
            Some(statistic) => format!("{:?} {statistic:.3} in [{:.3}, {:.3}]", variance.method, variance.lower, variance.upper),
        };
        comparisons.push(Comparison {
            subject: subject.clone(),
            item: format!("sd {}", metric.metric),
            point: String::new(),
            class: Class::Variance,
            baseline: variance.baseline_sd,
            candidate: variance.candidate_sd,
            unit,
            bound,
            note,
        });
    }
    let any = comparisons.iter().any(|comparison| comparison.bound.moved);
    if any != device.drift {
        bail!("{subject}: the drift file gives the size's verdict as {} but its tests as {}", device.drift, any);
    }
    Ok(comparisons)
}

pub fn compare(spec: &CaseSpec) -> Result<CaseReport> {
    let path = &spec.files[0];
    let case = Case::read(path)?;
    if case.devices.is_empty() {
        bail!("drift case {} holds no device sizes", path.display());
    }
    if case.candidate_seeds.last < case.candidate_seeds.first {
        bail!("drift case {}: seeds {} to {} run backwards", path.display(), case.candidate_seeds.first, case.candidate_seeds.last);
    }
    let pairs = (case.candidate_seeds.last - case.candidate_seeds.first + 1) as usize;

    let mut comparisons = Vec::new();
    for device in &case.devices {
        comparisons.extend(size_comparisons(device, pairs)?);
    }

    // Judge the sizes
    let drifted: Vec<String> = case.devices.iter().filter(|device| device.drift).map(DeviceVerdict::label).collect();
    let names = |labels: &[String]| if labels.is_empty() { "none".to_string() } else { labels.join(", ") };
    let verdict = match &spec.expect {
        Expect::Steady => Verdict::new(&spec.expect, drifted.is_empty(), format!("drifted sizes: {}", names(&drifted))),
        Expect::Flagged => Verdict::new(
            &spec.expect,
            !drifted.is_empty(),
            format!("{} of {} sizes drifted", drifted.len(), case.devices.len()),
        ),
        Expect::Bin(model) => match &case.expected {
            Some(Expected::Bin { model: own, sizes }) if own.eq_ignore_ascii_case(model) => {
                let wanted: BTreeSet<&String> = sizes.iter().collect();
                let found: BTreeSet<&String> = drifted.iter().collect();
                let text = format!("sizes of {own}: {}; drifted sizes: {}", names(sizes), names(&drifted));
                Verdict::new(&spec.expect, wanted == found, text)
            }
            other => Verdict::new(
                &spec.expect,
                false,
                format!(
                    "the drift file expects {}, not the sizes of {model}",
                    other.as_ref().map_or_else(|| "nothing".to_string(), Expected::text)
                ),
            ),
        },
        Expect::Reported => Verdict::new(&spec.expect, true, format!("{} of {} sizes drifted", drifted.len(), case.devices.len())),
        Expect::SigmaFlagged => bail!("sigma-flagged is no expectation of a devices case"),
    };

    let inputs = vec![Input {
        path: path.display().to_string(),
        contents: format!("drift case {}: candidate run {}, tests {}", case.case, case.candidate_run, pairing_text(&case)),
    }];
    let counts = vec![("device sizes".to_string(), drifted.len(), case.devices.len())];
    let body = body(&case, &comparisons);
    Ok(CaseReport { spec: spec.clone(), inputs, comparisons, counts, verdict, body })
}

fn body(case: &Case, comparisons: &[Comparison]) -> String {
    let mut text = String::new();
    let _ = writeln!(
        text,
        "The drift stage judged `{}` against `{}` (baseline corner {}), with tests {}.\n",
        case.candidate,
        case.baseline,
        case.baseline_corner,
        pairing_text(case)
    );
    if case.changes.is_empty() {
        let _ = writeln!(text, "The candidate ran with the baseline's corner, model files and options.\n");
    } else {
        let _ = writeln!(text, "| against the baseline's runs |\n|---|");
        for change in &case.changes {
            let _ = writeln!(text, "| {} |", change.replace('|', "\\|"));
        }
        let _ = writeln!(text);
    }
    if !case.listed.is_empty() {
        let _ = writeln!(
            text,
            "The drift file lists {} as misses in `signoff/pending`. The report's gate does not excuse them.\n",
            case.listed.join(", ")
        );
    }

    // Sizes
    let _ = writeln!(text, "| device size | verdict | score (units) | largest mean change (units) | largest sd change (units) |");
    let _ = writeln!(text, "|---|---|---|---|---|");
    for device in &case.devices {
        let subject = format!("{} W = {} um L = {} um", short(&device.device), device.w_um, device.l_um);
        let own: Vec<&Comparison> = comparisons.iter().filter(|comparison| comparison.subject == subject).collect();
        let pick = |class: Class| {
            let chosen: Vec<Comparison> = own.iter().filter(|comparison| comparison.class == class).map(|comparison| (*comparison).clone()).collect();
            super::largest(&chosen).map_or_else(String::new, |worst| format!("{:+.2} ({})", worst.bound.units, worst.item))
        };
        let _ = writeln!(
            text,
            "| {subject} | {} | {} | {} | {} |",
            crate::drift::report::verdict_text(device),
            pick(Class::Score),
            pick(Class::Mean),
            pick(Class::Variance)
        );
    }
    let _ = writeln!(text);

    // Tests past their bound
    let (moved, count) = super::listed(comparisons);
    text.push_str(&super::listed_note(moved.len(), count));
    if moved.is_empty() {
        let _ = writeln!(text, "No test of any size is past its bound.\n");
    } else {
        let _ = writeln!(text, "| device size | test | baseline | candidate | change | bound | units | unit | test detail |");
        let _ = writeln!(text, "|---|---|---|---|---|---|---|---|---|");
        for comparison in moved {
            let unit = comparison.unit;
            let _ = writeln!(
                text,
                "| {} | {} | {} | {} | {} | {} | {:+.2} | {} | {} |",
                comparison.subject,
                comparison.item,
                unit.show(comparison.baseline),
                unit.show(comparison.candidate),
                unit.signed(comparison.bound.change),
                unit.show(comparison.bound.allowed),
                comparison.bound.units,
                unit.name(),
                comparison.note
            );
        }
        let _ = writeln!(text);
    }
    text
}
