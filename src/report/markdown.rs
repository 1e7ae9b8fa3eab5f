// Markdown of the report

use std::fmt::Write as _;

use super::histogram::Histogram;
use super::{largest, CaseReport, Request};

fn held_text(report: &CaseReport) -> &'static str {
    match report.verdict.held {
        Some(true) => "held",
        Some(false) => "**missed**",
        None => "not gated",
    }
}

fn largest_text(report: &CaseReport) -> String {
    match largest(&report.comparisons) {
        Some(worst) => {
            let at = [worst.subject.as_str(), worst.item.as_str(), worst.point.as_str()]
                .iter()
                .filter(|part| !part.is_empty())
                .copied()
                .collect::<Vec<&str>>()
                .join(", ");
            format!("{:+.2} ({at})", worst.bound.units)
        }
        None => "none".to_string(),
    }
}

pub fn write(request: &Request, reports: &[CaseReport], histograms: &[Histogram], links: &[String]) -> String {
    let mut text = String::new();
    let _ = writeln!(text, "# Regression report: {}\n", request.run);
    let _ = writeln!(text, "Written by `{}` from the files listed under each case, {} {}\n", request.command, crate::inputs::DIGEST_MARK, request.digest);

    // Misses first
    let missed: Vec<&CaseReport> = reports.iter().filter(|report| report.verdict.missed()).collect();
    let gated = reports.iter().filter(|report| report.verdict.held.is_some()).count();
    if missed.is_empty() {
        let _ = writeln!(text, "Every one of the {gated} gated cases held its expectation.\n");
    } else {
        let _ = writeln!(text, "**{} of {gated} gated cases missed their expectation.**\n", missed.len());
        let _ = writeln!(text, "| missed case | expectation | found |\n|---|---|---|");
        for report in &missed {
            let _ = writeln!(text, "| {} | {} | {} |", report.spec.name, report.spec.expect.text(), report.verdict.text);
        }
        let _ = writeln!(text);
    }

    // Cases
    let _ = writeln!(text, "| case | kind | expectation | result | moved / compared | largest change (units) |");
    let _ = writeln!(text, "|---|---|---|---|---|---|");
    for report in reports {
        let _ = writeln!(
            text,
            "| [{}](#{}) | {} | {} | {} | {} / {} | {} |",
            report.spec.name,
            anchor(&report.spec.name),
            report.spec.kind.name(),
            report.spec.expect.text(),
            held_text(report),
            report.moved(),
            report.comparisons.len(),
            largest_text(report)
        );
    }
    let _ = writeln!(text);

    // Inputs
    let _ = writeln!(text, "| case | file | contents |\n|---|---|---|");
    for report in reports {
        for input in &report.inputs {
            let _ = writeln!(text, "| {} | `{}` | {} |", report.spec.name, input.path, input.contents.replace('|', "\\|"));
        }
    }
    let _ = writeln!(text);

    // Units of bound
    let _ = writeln!(text, "## Bounds\n");
    let _ = writeln!(
        text,
        "Each change is given in units of its bound: the signed change divided by the change allowed on its side, so a \
         figure past its bound lies beyond -1 or +1. A floor is a least width, so the allowed change is the larger of the \
         statistical bound and the floor. Each histogram counts every comparison of its case in bins of 0.25 units, which \
         mirror about zero so that a change of exactly one bound falls within it.\n"
    );
    let _ = writeln!(text, "| figure | allowed change |\n|---|---|");
    let _ = writeln!(text, "| nominal delay or transition | 1% of the baseline value or 0.5 ps, the larger |");
    let _ = writeln!(
        text,
        "| sigma, candidate on the baseline's seeds | the standard deviation at which Pitman-Morgan's test of the paired samples reaches 99%, or 0.5 ps, the larger |"
    );
    let _ = writeln!(
        text,
        "| sigma, candidate on other seeds or a Liberty value | the standard deviation at the edge of the 99% F interval for the two sample counts, or 0.5 ps, the larger |"
    );
    let _ = writeln!(
        text,
        "| device score | the drift stage's threshold over set B's mean score s_BA, on both sides; only a rise past it counts, so a score below s_BA is no change however far it lies |"
    );
    let _ = writeln!(text, "| device metric mean | the drift stage's bound of the mean test |");
    let _ = writeln!(
        text,
        "| device metric spread | as for sigma, with the drift stage's floor and level; a test below its floor took no statistic and is given against the floor |"
    );
    let _ = writeln!(text);

    // One section a case
    for ((report, histogram), link) in reports.iter().zip(histograms).zip(links) {
        let _ = writeln!(text, "## {}\n", report.spec.name);
        let _ = writeln!(
            text,
            "A {} case, expected {}: {} ({}).\n",
            report.spec.kind.name(),
            report.spec.expect.text(),
            held_text(report),
            report.verdict.text
        );
        let _ = writeln!(text, "| counted | past the bound | compared |\n|---|---|---|");
        for (label, moved, compared) in &report.counts {
            let _ = writeln!(text, "| {label} | {moved} | {compared} |");
        }
        let _ = writeln!(text, "| comparisons | {} | {} |", report.moved(), report.comparisons.len());
        let _ = writeln!(text);
        let _ = writeln!(text, "The largest change in units of its bound is {}.\n", largest_text(report));
        text.push_str(&report.body);
        let _ = writeln!(
            text,
            "![Changes of {} in units of their bound]({link})\n\n{} comparisons lie in {} bins from {} to {} units, {} of them past their bound.\n",
            report.spec.name,
            histogram.total(),
            histogram.counts.len(),
            histogram.lower,
            histogram.upper,
            report.moved()
        );
    }
    text
}

/// GitHub's heading anchor for a case name.
fn anchor(name: &str) -> String {
    name.to_lowercase().chars().filter(|c| c.is_ascii_alphanumeric() || *c == '-' || *c == '_').collect()
}
