// Regression report

pub mod bounds;
pub mod cells;
pub mod corner;
pub mod devices;
pub mod histogram;
pub mod markdown;

use std::path::{Path, PathBuf};

use anyhow::{bail, Context, Result};

use bounds::Bound;
use histogram::Histogram;

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Kind {
    Devices,
    Cells,
    Corner,
}

impl Kind {
    pub fn name(self) -> &'static str {
        match self {
            Kind::Devices => "devices",
            Kind::Cells => "cells",
            Kind::Corner => "corner",
        }
    }

    fn files(self) -> usize {
        match self {
            Kind::Devices => 1,
            Kind::Cells | Kind::Corner => 2,
        }
    }
}

/// What a case expects of its comparisons.
#[derive(Debug, Clone, PartialEq)]
pub enum Expect {
    /// nothing past its bound
    Steady,
    /// every cell past its bound somewhere, or for devices at least one size
    Flagged,
    /// every cell with a sigma past its bound by the paired test
    SigmaFlagged,
    /// the drift file's own bin expectation for this model card
    Bin(String),
    /// no gate
    Reported,
}

impl Expect {
    pub fn text(&self) -> String {
        match self {
            Expect::Steady => "steady".to_string(),
            Expect::Flagged => "flagged".to_string(),
            Expect::SigmaFlagged => "sigma-flagged".to_string(),
            Expect::Bin(model) => format!("bin={model}"),
            Expect::Reported => "reported".to_string(),
        }
    }

    pub fn gated(&self) -> bool {
        *self != Expect::Reported
    }
}

/// One `--case NAME:KIND:EXPECT:FILE[:FILE][:estimate=VOLTS | :pending=PATH]`.
#[derive(Debug, Clone, PartialEq)]
pub struct CaseSpec {
    pub name: String,
    pub kind: Kind,
    pub expect: Expect,
    pub files: Vec<PathBuf>,
    /// threshold shift of the hand estimate, in V
    pub estimate: Option<f64>,
    /// pending list whose sigma and grid rows leave cells out of a corner case's libraries
    pub pending: Option<PathBuf>,
}

impl CaseSpec {
    pub fn parse(text: &str) -> Result<CaseSpec> {
        let usage = "a case is NAME:KIND:EXPECT:FILE[:FILE][:estimate=VOLTS | :pending=PATH]";
        let mut parts: Vec<&str> = text.split(':').collect();
        if parts.len() < 4 {
            bail!("case {text:?}: {usage}");
        }
        let name = parts[0];
        if name.is_empty() || !name.chars().all(|c| c.is_ascii_alphanumeric() || "._+-".contains(c)) {
            bail!("case {text:?}: the name {name:?} must be letters, digits and . _ + - only, because it names the case's figure");
        }
        let kind = match parts[1] {
            "devices" => Kind::Devices,
            "cells" => Kind::Cells,
            "corner" => Kind::Corner,
            other => bail!("case {name}: kind {other:?} is none of devices, cells and corner"),
        };
        let expect = match parts[2] {
            "steady" => Expect::Steady,
            "flagged" => Expect::Flagged,
            "sigma-flagged" => Expect::SigmaFlagged,
            "reported" => Expect::Reported,
            other => match other.strip_prefix("bin=") {
                Some(model) if !model.is_empty() => Expect::Bin(model.to_string()),
                _ => bail!("case {name}: expectation {other:?} is none of steady, flagged, sigma-flagged, bin=MODEL and reported"),
            },
        };
        match (&expect, kind) {
            (Expect::Bin(_), Kind::Cells | Kind::Corner) => bail!("case {name}: bin=MODEL is an expectation of a devices case only"),
            (Expect::SigmaFlagged, Kind::Devices | Kind::Corner) => {
                bail!("case {name}: sigma-flagged needs paired cell samples, so it is an expectation of a cells case only")
            }
            _ => {}
        }

        // Take the estimate off the end
        let mut estimate = None;
        if let Some(volts) = parts.last().and_then(|last| last.strip_prefix("estimate=")) {
            if kind != Kind::Cells {
                bail!("case {name}: estimate=VOLTS belongs to a cells case");
            }
            let value: f64 = volts.parse().with_context(|| format!("case {name}: estimate {volts:?} is not a number of volts"))?;
            if !(value.is_finite() && value != 0.0) {
                bail!("case {name}: estimate {volts:?} must be a finite, non-zero shift in V");
            }
            estimate = Some(value);
            parts.pop();
        }
        // Take the pending list off the end
        let mut pending = None;
        if let Some(path) = parts.last().and_then(|last| last.strip_prefix("pending=")) {
            if kind != Kind::Corner {
                bail!("case {name}: pending=PATH belongs to a corner case");
            }
            if path.is_empty() {
                bail!("case {name}: pending= names no file");
            }
            pending = Some(PathBuf::from(path));
            parts.pop();
        }
        let files: Vec<PathBuf> = parts[3..].iter().map(PathBuf::from).collect();
        if files.len() != kind.files() || files.iter().any(|file| file.as_os_str().is_empty()) {
            bail!("case {name}: a {} case takes {} file(s), got {:?}", kind.name(), kind.files(), &parts[3..]);
        }
        Ok(CaseSpec { name: name.to_string(), kind, expect, files, estimate, pending })
    }
}

/// How a figure is shown.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Unit {
    /// a time in s, shown in ps
    Seconds,
    /// a figure shown as it is, with its unit's name
    Plain(&'static str),
}

impl Unit {
    pub fn show(self, value: f64) -> String {
        match self {
            Unit::Seconds => format!("{:.3}", value * 1e12),
            Unit::Plain(_) => significant(value),
        }
    }

    pub fn signed(self, value: f64) -> String {
        let text = self.show(value);
        if text.starts_with('-') { text } else { format!("+{text}") }
    }

    pub fn name(self) -> &'static str {
        match self {
            Unit::Seconds => "ps",
            Unit::Plain(name) => name,
        }
    }
}

/// Four significant digits, or an exponent for very large and small values.
pub fn significant(value: f64) -> String {
    let size = value.abs();
    if value == 0.0 {
        "0".to_string()
    } else if (1e-3..1e5).contains(&size) {
        let decimals = (3 - size.log10().floor() as i32).max(0) as usize;
        format!("{value:.decimals$}")
    } else {
        format!("{value:.3e}")
    }
}

/// What kind of test a comparison ran.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Class {
    Nominal,
    Sigma,
    Score,
    Mean,
    Variance,
}

/// One figure of the candidate against the baseline's.
#[derive(Debug, Clone, PartialEq)]
pub struct Comparison {
    /// cell or device size
    pub subject: String,
    /// arc and table, or metric and test
    pub item: String,
    pub point: String,
    pub class: Class,
    pub baseline: f64,
    pub candidate: f64,
    pub unit: Unit,
    pub bound: Bound,
    /// the test's statistic and verdict, where there is one
    pub note: String,
}

/// The comparison of largest |units|, the first of equals.
pub fn largest(comparisons: &[Comparison]) -> Option<&Comparison> {
    let mut worst: Option<&Comparison> = None;
    for comparison in comparisons {
        if worst.is_none_or(|held| comparison.bound.units.abs() > held.bound.units.abs()) {
            worst = Some(comparison);
        }
    }
    worst
}

/// Rows of a case's list of figures past their bound, so that the committed report stays short.
pub const LISTED: usize = 25;

/// The figures past their bound, largest change first and at most `LISTED` of them, with the count of all.
pub fn listed(comparisons: &[Comparison]) -> (Vec<&Comparison>, usize) {
    let mut moved: Vec<&Comparison> = comparisons.iter().filter(|comparison| comparison.bound.moved).collect();
    let count = moved.len();
    moved.sort_by(|one, other| other.bound.units.abs().total_cmp(&one.bound.units.abs()));
    moved.truncate(LISTED);
    (moved, count)
}

/// The line above a list of moved figures that was cut to its largest.
pub fn listed_note(shown: usize, count: usize) -> String {
    if shown < count {
        format!("The {shown} largest of the {count} figures past their bound are listed, and the histogram counts every one.\n\n")
    } else {
        String::new()
    }
}

/// Whether a case's expectation held, None for a case that is no gate.
#[derive(Debug, Clone, PartialEq)]
pub struct Verdict {
    pub held: Option<bool>,
    pub text: String,
}

impl Verdict {
    pub fn new(expect: &Expect, held: bool, text: String) -> Verdict {
        Verdict { held: expect.gated().then_some(held), text }
    }

    pub fn missed(&self) -> bool {
        self.held == Some(false)
    }
}

/// A file a case read, with what the report says of it.
#[derive(Debug, Clone, PartialEq)]
pub struct Input {
    pub path: String,
    pub contents: String,
}

/// One case, compared and judged.
#[derive(Debug, Clone)]
pub struct CaseReport {
    pub spec: CaseSpec,
    pub inputs: Vec<Input>,
    pub comparisons: Vec<Comparison>,
    /// the things the gate counts (sizes or cells), as (label, moved, compared)
    pub counts: Vec<(String, usize, usize)>,
    pub verdict: Verdict,
    /// the kind's own tables
    pub body: String,
}

impl CaseReport {
    pub fn moved(&self) -> usize {
        self.comparisons.iter().filter(|comparison| comparison.bound.moved).count()
    }

    pub fn histogram(&self) -> Result<Histogram> {
        let units: Vec<f64> = self.comparisons.iter().map(|comparison| comparison.bound.units).collect();
        Histogram::new(&units).with_context(|| format!("case {}", self.spec.name))
    }
}

pub fn compare(spec: &CaseSpec, samples_per_side: Option<usize>) -> Result<CaseReport> {
    let report = match spec.kind {
        Kind::Devices => devices::compare(spec),
        Kind::Cells => cells::compare(spec),
        Kind::Corner => {
            let Some(count) = samples_per_side else {
                bail!("case {}: a corner case needs the Monte Carlo sample count of the configuration", spec.name);
            };
            corner::compare(spec, count)
        }
    }
    .with_context(|| format!("case {}", spec.name))?;
    if report.comparisons.is_empty() {
        bail!("case {}: nothing was compared", spec.name);
    }
    Ok(report)
}

/// What `igrav report` was asked to write.
pub struct Request {
    pub out: PathBuf,
    pub figures: PathBuf,
    pub run: String,
    pub command: String,
    /// digest of the report's inputs, written in its first lines
    pub digest: String,
    pub cases: Vec<CaseSpec>,
    /// each side of a semi-deviation of the libraries' LVF tables holds this many samples
    pub samples_per_side: Option<usize>,
}

/// Compares every case and writes the figures and then the Markdown, each under a temporary name. An error leaves no
/// report behind, so an earlier one cannot pass for this run's. The cases whose expectation missed are returned.
pub fn write(request: &Request) -> Result<Vec<String>> {
    let written = build(request);
    if written.is_err() {
        crate::samples::remove_stale(&request.out)?;
    }
    written
}

fn build(request: &Request) -> Result<Vec<String>> {
    if request.cases.is_empty() {
        bail!("the report needs at least one --case");
    }
    for (index, case) in request.cases.iter().enumerate() {
        if request.cases[..index].iter().any(|other| other.name == case.name) {
            bail!("case name {} is given twice", case.name);
        }
    }

    // Compare every case before writing anything
    let mut reports = Vec::new();
    for spec in &request.cases {
        eprintln!("report: comparing case {} ({})", spec.name, spec.kind.name());
        let report = compare(spec, request.samples_per_side)?;
        eprintln!(
            "report: case {}: {} of {} comparisons moved, expectation {} {}",
            spec.name,
            report.moved(),
            report.comparisons.len(),
            spec.expect.text(),
            match report.verdict.held {
                Some(true) => "held",
                Some(false) => "missed",
                None => "not gated",
            }
        );
        reports.push(report);
    }
    let histograms: Vec<Histogram> = reports.iter().map(CaseReport::histogram).collect::<Result<_>>()?;

    // Write the figures, then the Markdown that links them
    std::fs::create_dir_all(&request.figures).with_context(|| format!("cannot create {}", request.figures.display()))?;
    let mut links = Vec::new();
    for (report, histogram) in reports.iter().zip(&histograms) {
        let path = request.figures.join(format!("{}.svg", report.spec.name));
        let title = format!("{}: {} comparisons, {} past their bound", report.spec.name, histogram.total(), report.moved());
        crate::samples::write_atomic(&path, histogram.svg(&title)?.as_bytes())?;
        links.push(relative_link(&request.out, &path)?);
    }
    let text = markdown::write(request, &reports, &histograms, &links);
    if let Some(folder) = request.out.parent().filter(|folder| !folder.as_os_str().is_empty()) {
        std::fs::create_dir_all(folder).with_context(|| format!("cannot create {}", folder.display()))?;
    }
    crate::samples::write_atomic(&request.out, text.as_bytes())?;
    eprintln!("report: wrote {} and {} figures under {}", request.out.display(), reports.len(), request.figures.display());
    Ok(reports.iter().filter(|report| report.verdict.missed()).map(|report| report.spec.name.clone()).collect())
}

/// The figure's path as the Markdown file links it.
fn relative_link(out: &Path, figure: &Path) -> Result<String> {
    let root = std::env::current_dir()?;
    let folder = root.join(out).parent().map(Path::to_path_buf).unwrap_or_else(|| root.clone());
    let target = root.join(figure);
    let normal = |path: &Path| -> Vec<String> {
        let mut parts: Vec<String> = Vec::new();
        for component in path.components() {
            match component {
                std::path::Component::ParentDir => {
                    parts.pop();
                }
                std::path::Component::CurDir => {}
                other => parts.push(other.as_os_str().to_string_lossy().to_string()),
            }
        }
        parts
    };
    let (from, to) = (normal(&folder), normal(&target));
    let shared = from.iter().zip(&to).take_while(|(a, b)| a == b).count();
    let mut link: Vec<String> = vec!["..".to_string(); from.len() - shared];
    link.extend(to[shared..].iter().cloned());
    Ok(link.join("/"))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn comparison(units: f64) -> Comparison {
        Comparison {
            subject: format!("at {units}"),
            item: String::new(),
            point: String::new(),
            class: Class::Nominal,
            baseline: 0.0,
            candidate: 0.0,
            unit: Unit::Seconds,
            bound: Bound { change: units, allowed: 1.0, units, moved: units.abs() > 1.0 },
            note: String::new(),
        }
    }

    #[test]
    fn largest_takes_the_greatest_magnitude_in_either_order() {
        let forward = [comparison(0.5), comparison(-2.5), comparison(2.0)];
        assert_eq!(largest(&forward).unwrap().bound.units, -2.5);
        let backward = [comparison(2.0), comparison(-2.5), comparison(0.5)];
        assert_eq!(largest(&backward).unwrap().bound.units, -2.5);
        let rising = [comparison(0.1), comparison(0.3)];
        assert_eq!(largest(&rising).unwrap().bound.units, 0.3);
        let falling = [comparison(0.3), comparison(0.1)];
        assert_eq!(largest(&falling).unwrap().bound.units, 0.3);
        assert!(largest(&[]).is_none());
    }

    #[test]
    fn listed_keeps_the_largest_moved_in_either_order() {
        let mut values: Vec<f64> = (0..LISTED + 1).map(|index| 1.5 + index as f64).collect();
        values.push(0.5);
        values.push(-40.0);
        let forward: Vec<Comparison> = values.iter().map(|&units| comparison(units)).collect();
        let backward: Vec<Comparison> = values.iter().rev().map(|&units| comparison(units)).collect();
        for comparisons in [forward, backward] {
            let (shown, count) = listed(&comparisons);
            assert_eq!(count, LISTED + 2);
            assert_eq!(shown.len(), LISTED);
            assert_eq!(shown[0].bound.units, -40.0);
            assert_eq!(shown[1].bound.units, 1.5 + LISTED as f64);
            assert!(shown.iter().all(|comparison| comparison.bound.units != 1.5 && comparison.bound.units != 0.5));
        }

        // a list of exactly LISTED is shown whole, with no note
        let whole: Vec<Comparison> = (0..LISTED).map(|index| comparison(2.0 + index as f64)).collect();
        let (shown, count) = listed(&whole);
        assert_eq!((shown.len(), count), (LISTED, LISTED));
        assert!(listed_note(shown.len(), count).is_empty());
        assert!(listed_note(LISTED, LISTED + 1).contains("25 largest of the 26"));
    }

    #[test]
    fn parses_the_case_syntax() {
        let case = CaseSpec::parse("revision:cells:reported:baselines/cells_tt:build/candidates/revision:estimate=0.003").unwrap();
        assert_eq!(case.kind, Kind::Cells);
        assert_eq!(case.expect, Expect::Reported);
        assert_eq!(case.files.len(), 2);
        assert_eq!(case.estimate, Some(0.003));

        let case = CaseSpec::parse("bin:devices:bin=nshort_model.48:build/drift/x.json").unwrap();
        assert_eq!(case.expect, Expect::Bin("nshort_model.48".to_string()));

        let case = CaseSpec::parse("tt_ss:corner:flagged:a.lib:b.lib:pending=signoff/pending").unwrap();
        assert_eq!((case.files.len(), case.pending), (2, Some(PathBuf::from("signoff/pending"))));
        for wrong in ["x:cells:steady:a:b:pending=p", "x:corner:flagged:a:b:pending=", "x:corner:flagged:a:pending=p"] {
            assert!(CaseSpec::parse(wrong).is_err(), "{wrong}");
        }

        for wrong in [
            "x:devices:steady",
            "x:cell:steady:a:b",
            "x:cells:steady:a",
            "x:devices:steady:a:b",
            "x:devices:sigma-flagged:a",
            "x:corner:bin=m:a:b",
            "x:corner:steady:a:b:estimate=0.003",
            "x:cells:steady:a:b:estimate=volts",
            "x:cells:drift:a:b",
            "x/y:cells:steady:a:b",
            ":cells:steady:a:b",
        ] {
            assert!(CaseSpec::parse(wrong).is_err(), "{wrong} was accepted");
        }
    }

    #[test]
    fn links_are_relative_to_the_report() {
        assert_eq!(relative_link(Path::new("reports/regression.md"), Path::new("reports/regression/tt.svg")).unwrap(), "regression/tt.svg");
        assert_eq!(relative_link(Path::new("out/a.md"), Path::new("figures/tt.svg")).unwrap(), "../figures/tt.svg");
    }

    #[test]
    fn significant_digits() {
        assert_eq!(significant(602.5954), "602.6");
        assert_eq!(significant(-0.0100104), "-0.01001");
        assert_eq!(significant(0.0), "0");
        assert_eq!(significant(2.5e-6), "2.500e-6");
    }
}
