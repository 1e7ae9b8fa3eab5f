// Cell case of the report

use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::{Path, PathBuf};

use anyhow::{bail, Context, Result};

use super::bounds::{self, Bound, SigmaBound, FLOOR};
use super::{CaseReport, CaseSpec, Class, Comparison, Expect, Input, Unit, Verdict};
use crate::cell::measure::Direction;
use crate::samples;
use crate::sigma::ArcPlan;
use crate::stats::variance::VarianceMethod;

/// Hand estimate of a first-stage threshold shift: the drive changes by 1.3 x dV / (supply - 0.45 V).
pub const DRIVE_FACTOR: f64 = 1.3;
pub const DRIVE_OVERDRIVE_OFFSET: f64 = 0.45;

/// Relative tolerance of two slews or loads that name the same point.
const SAME_POINT: f64 = 1e-9;

/// The run records of the candidate stage, read here under the report's names
pub use crate::candidate::record::{CellRun as CellPlan, RunRecord as CellRun};

impl CellRun {
    /// Reads a run folder and checks what the report relies on.
    pub fn read_checked(folder: &Path) -> Result<CellRun> {
        let run = CellRun::read(folder)?;
        run.report_check().with_context(|| format!("cell run record {}", folder.join("run.json").display()))?;
        Ok(run)
    }

    fn report_check(&self) -> Result<()> {
        if self.samples < 3 {
            bail!("{} samples, and a sigma test needs at least 3", self.samples);
        }
        if self.first_seed == 0 {
            bail!("first_seed 0, where seeds start at 1");
        }
        if !(self.supply.is_finite() && self.supply > 0.0) {
            bail!("supply {} V is not a positive number", self.supply);
        }
        let levels = &self.levels;
        if !(levels.lower_rise < levels.upper_rise && levels.lower_fall < levels.upper_fall && levels.derate > 0.0) {
            bail!("slew levels {levels:?} are not ordered or have no positive derate");
        }
        if self.cells.is_empty() {
            bail!("the run holds no cells");
        }
        for (index, plan) in self.cells.iter().enumerate() {
            if self.cells[..index].iter().any(|other| other.cell == plan.cell) {
                bail!("cell {} is listed twice", plan.cell);
            }
            if plan.arc.points.is_empty() {
                bail!("{}: the arc {} has no points", plan.cell, plan.arc.name());
            }
            if let Some(point) = plan.arc.points.iter().find(|(slew, load)| !(slew.is_finite() && *slew > 0.0 && load.is_finite() && *load > 0.0)) {
                bail!("{}: point {point:?} is not a positive slew and load", plan.cell);
            }
        }
        Ok(())
    }

    fn last_seed(&self) -> u64 {
        self.first_seed + u64::from(self.samples) - 1
    }

    fn seeds(&self) -> String {
        format!("{} samples on seeds {} to {}", self.samples, self.first_seed, self.last_seed())
    }
}

fn same(first: f64, second: f64) -> bool {
    (first - second).abs() <= SAME_POINT * first.abs().max(second.abs())
}

fn point_text((slew, load): (f64, f64)) -> String {
    format!("{} ns, {} fF", super::significant(slew * 1e9), super::significant(load * 1e15))
}

/// The version line of ngspice's banner, for example "ngspice-45 : Circuit level simulation program".
pub fn ngspice_text(banner: &str) -> String {
    let lines: Vec<&str> = banner.lines().map(|line| line.trim_matches(|c: char| c == '*' || c.is_whitespace())).filter(|line| !line.is_empty()).collect();
    lines.iter().find(|line| line.contains("ngspice-")).or(lines.first()).map_or_else(String::new, |line| line.to_string())
}

/// How the candidate's samples pair with the baseline's.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Pairing {
    Paired,
    OtherSeeds,
}

/// Refuses a candidate that runs other cells, arcs or points, and pairs it by its seeds.
pub fn pairing(baseline: &CellRun, candidate: &CellRun) -> Result<Pairing> {
    let names = |run: &CellRun| run.cells.iter().map(|plan| plan.cell.clone()).collect::<Vec<String>>();
    let (ours, theirs) = (names(baseline), names(candidate));
    let only = |these: &[String], those: &[String]| these.iter().filter(|name| !those.contains(name)).cloned().collect::<Vec<String>>();
    let added = only(&theirs, &ours);
    if !added.is_empty() {
        bail!("the candidate runs cells that the baseline does not hold ({}), so it is not compared", added.join(", "));
    }
    for other in &candidate.cells {
        let plan = baseline.cells.iter().find(|plan| plan.cell == other.cell).expect("every candidate cell is in the baseline");
        let (arc, theirs) = (&plan.arc, &other.arc);
        if arc.related_pin != theirs.related_pin || arc.pin != theirs.pin || arc.side != theirs.side || arc.output_on_rise != theirs.output_on_rise
            || arc.drive != theirs.drive
        {
            bail!(
                "{}: the candidate's arc {} (side {:?}, {:?}) is not the baseline's {} (side {:?}, {:?}), so it is not compared",
                plan.cell,
                theirs.name(),
                theirs.side,
                theirs.drive,
                arc.name(),
                arc.side,
                arc.drive
            );
        }
        let points_match = arc.points.len() == theirs.points.len()
            && arc.points.iter().zip(&theirs.points).all(|(first, second)| same(first.0, second.0) && same(first.1, second.1));
        if !points_match {
            let show = |points: &[(f64, f64)]| points.iter().map(|&point| point_text(point)).collect::<Vec<String>>().join("; ");
            bail!(
                "{}: the candidate runs points {} where the baseline runs {}, so it is not compared",
                plan.cell,
                show(&theirs.points),
                show(&arc.points)
            );
        }
    }

    if baseline.first_seed == candidate.first_seed && baseline.samples == candidate.samples {
        return Ok(Pairing::Paired);
    }
    if candidate.first_seed <= baseline.last_seed() && baseline.first_seed <= candidate.last_seed() {
        bail!(
            "the candidate's {} overlap the baseline's {} without being the same, so they can be neither paired nor taken as \
             independent",
            candidate.seeds(),
            baseline.seeds()
        );
    }
    Ok(Pairing::OtherSeeds)
}

/// A model file's path below the kit variant that holds the library (three folders above sky130.lib.spice), so that
/// a copy of the library in another folder compares file by file.
fn model_key(library: &str, path: &str) -> String {
    let root = Path::new(library).ancestors().nth(3).map(Path::to_path_buf).unwrap_or_default();
    match Path::new(path).strip_prefix(&root) {
        Ok(relative) if !root.as_os_str().is_empty() => relative.display().to_string(),
        _ => path.to_string(),
    }
}

/// Every way in which the candidate's run differs from the baseline's, as (what, baseline, candidate).
pub fn differences(baseline: &CellRun, candidate: &CellRun, pairing: Pairing) -> Vec<(String, String, String)> {
    let mut found = Vec::new();
    let mut differ = |what: &str, ours: String, theirs: String| {
        if ours != theirs {
            found.push((what.to_string(), ours, theirs));
        }
    };
    if pairing == Pairing::OtherSeeds {
        differ("seeds", baseline.seeds(), candidate.seeds());
    }
    let left: Vec<&str> = baseline
        .cells
        .iter()
        .filter(|plan| !candidate.cells.iter().any(|other| other.cell == plan.cell))
        .map(|plan| plan.cell.as_str())
        .collect();
    if !left.is_empty() {
        differ("cells", format!("{} cells", baseline.cells.len()), format!("{} cells, not run: {}", candidate.cells.len(), left.join(", ")));
    }
    differ("corner", baseline.corner.clone(), candidate.corner.clone());
    differ("model library", baseline.model_library.display().to_string(), candidate.model_library.display().to_string());
    differ("sections", format!("{} and {}", baseline.nominal_section, baseline.section), format!("{} and {}", candidate.nominal_section, candidate.section));

    // Banners that differ only past the version line are shown whole
    let (ours, theirs) = (ngspice_text(&baseline.ngspice), ngspice_text(&candidate.ngspice));
    match baseline.ngspice == candidate.ngspice {
        true => {}
        false if ours != theirs => differ("ngspice", ours, theirs),
        false => differ("ngspice banner", baseline.ngspice.replace('\n', " "), candidate.ngspice.replace('\n', " ")),
    }
    differ("supply (V)", baseline.supply.to_string(), candidate.supply.to_string());
    differ("levels", format!("{:?}", baseline.levels), format!("{:?}", candidate.levels));

    // Model files by their place in the kit
    let files = |run: &CellRun| -> BTreeMap<String, String> {
        run.model_files.iter().map(|file| (model_key(&run.model_library.display().to_string(), &file.path), file.sha256.clone())).collect()
    };
    let (ours, theirs) = (files(baseline), files(candidate));
    let mut keys: Vec<&String> = ours.keys().chain(theirs.keys()).collect();
    keys.sort();
    keys.dedup();
    let changed: Vec<&String> = keys.iter().copied().filter(|key| ours.get(*key) != theirs.get(*key)).collect();
    if !changed.is_empty() {
        let shown: Vec<&str> = changed.iter().take(4).map(|key| key.as_str()).collect();
        let more = if changed.len() > shown.len() { ", ..." } else { "" };
        differ(
            "model files",
            format!("{} files", ours.len()),
            format!("{} files, {} of {} differ ({}{more})", theirs.len(), changed.len(), keys.len(), shown.join(", ")),
        );
    }

    // Options and parameters
    let listed = |items: &[String]| if items.is_empty() { "none".to_string() } else { items.join(" ") };
    differ("options", listed(&baseline.options), listed(&candidate.options));
    let params = |run: &CellRun| run.params.iter().map(|(name, value)| format!("{name}={value}")).collect::<Vec<String>>();
    differ("params", listed(&params(baseline)), listed(&params(candidate)));

    // Each cell's inputs
    for plan in &baseline.cells {
        let other = candidate.cells.iter().find(|other| other.cell == plan.cell);
        if let Some(other) = other {
            differ(&format!("{} devices", plan.cell), plan.devices.join(", "), other.devices.join(", "));
            let times = |arc: &ArcPlan| arc.edge_times.iter().map(|time| format!("{time:e}")).collect::<Vec<String>>().join(" ");
            differ(&format!("{} edge times (s)", plan.cell), times(&plan.arc), times(&other.arc));
        }
    }
    found
}

/// Nominal value, samples in sample order and the input edge of one measured figure.
struct Series {
    nominal: f64,
    samples: Vec<f64>,
    related_edge: String,
}

/// (quantity, output edge, point index) of a series.
type Key = (String, String, usize);

/// Reads one cell's samples and checks them against the run's seeds, arc and points.
fn read_series(folder: &Path, run: &CellRun, plan: &CellPlan) -> Result<BTreeMap<Key, Series>> {
    let path = folder.join(format!("{}.csv", plan.cell));
    if !path.exists() {
        bail!("{} is missing, and the run lists {}", path.display(), plan.cell);
    }
    let rows = samples::read(&path)?;
    let first_seed = run.first_seed;
    samples::check_plan(&rows, run.samples, |sample| first_seed + u64::from(sample) - 1)
        .with_context(|| format!("{} against the seeds of its run.json", path.display()))?;

    let mut series: BTreeMap<Key, Series> = BTreeMap::new();
    let arc = &plan.arc;
    for (index, row) in rows.iter().enumerate() {
        let line = index + 2;
        let place = || format!("{} row {line}", path.display());
        if row.quantity != "delay" && row.quantity != "transition" {
            bail!("{}: quantity {}, where a cell run holds delay and transition only", place(), row.quantity);
        }
        if row.pin != arc.pin || row.related_pin != arc.related_pin {
            bail!("{}: arc {} to {}, where the run lists {}", place(), row.related_pin, row.pin, arc.name());
        }
        if row.edge != "rise" && row.edge != "fall" {
            bail!("{}: output edge {:?} is neither rise nor fall", place(), row.edge);
        }
        let (Some(slew), Some(load)) = (row.slew, row.load) else {
            bail!("{}: a delay or transition row needs a slew and a load", place());
        };
        let Some(point) = arc.points.iter().position(|&(first, second)| same(first, slew) && same(second, load)) else {
            bail!("{}: point {} is none of the run's points", place(), point_text((slew, load)));
        };
        let entry = series.entry((row.quantity.clone(), row.edge.clone(), point)).or_insert_with(|| Series {
            nominal: f64::NAN,
            samples: vec![f64::NAN; run.samples as usize],
            related_edge: row.related_edge.clone(),
        });
        if entry.related_edge != row.related_edge {
            bail!("{}: input edge {} where earlier rows of the figure give {}", place(), row.related_edge, entry.related_edge);
        }
        match row.sample {
            0 => entry.nominal = row.value,
            sample => entry.samples[sample as usize - 1] = row.value,
        }
    }

    // Every point needs both edges of both figures
    for point in 0..arc.points.len() {
        for quantity in ["delay", "transition"] {
            for edge in ["rise", "fall"] {
                if !series.contains_key(&(quantity.to_string(), edge.to_string(), point)) {
                    bail!("{}: no {quantity} of {} {edge} at {}", path.display(), arc.pin, point_text(arc.points[point]));
                }
            }
        }
    }
    Ok(series)
}

/// The hand estimate of the change of a nominal delay for a first-stage threshold shift.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Estimate {
    pub drive: f64,
    pub trip: f64,
    pub value: f64,
}

/// The larger of the drive term, 1.3 x dV / (supply - 0.45 V) x delay, and the trip-point term, dV x full input ramp /
/// supply, since a slow ramp moves the crossing of the shifted switching point.
pub fn estimate(volts: f64, supply: f64, delay: f64, ramp: f64) -> Result<Estimate> {
    if supply <= DRIVE_OVERDRIVE_OFFSET {
        bail!("a supply of {supply} V leaves no overdrive above {DRIVE_OVERDRIVE_OFFSET} V for the drive estimate");
    }
    let drive = DRIVE_FACTOR * volts / (supply - DRIVE_OVERDRIVE_OFFSET) * delay;
    let trip = volts * ramp / supply;
    let value = if trip.abs() > drive.abs() { trip } else { drive };
    Ok(Estimate { drive, trip, value })
}

/// One cell's figures at one point and edge, compared.
pub struct PointComparison {
    pub cell: String,
    pub arc: String,
    pub edge: String,
    pub quantity: String,
    pub point: (f64, f64),
    pub nominal: Bound,
    pub nominal_values: (f64, f64),
    pub sigma: SigmaBound,
    /// the F interval on the same samples, beside a paired test
    pub unpaired: Option<SigmaBound>,
    pub estimate: Option<Estimate>,
}

fn compare_cell(plan: &CellPlan, ours: &BTreeMap<Key, Series>, theirs: &BTreeMap<Key, Series>, pairing: Pairing, run: &CellRun, volts: Option<f64>)
    -> Result<Vec<PointComparison>> {
    let mut compared = Vec::new();
    for (key, series) in ours {
        let (quantity, edge, point) = key;
        let other = theirs.get(key).ok_or_else(|| anyhow::anyhow!("{}: the candidate has no {quantity} {edge}", plan.cell))?;
        let label = format!("{} {} {edge} {quantity} at {}", plan.cell, plan.arc.name(), point_text(plan.arc.points[*point]));
        let nominal = bounds::nominal(series.nominal, other.nominal).with_context(|| label.clone())?;
        let (sigma, unpaired) = match pairing {
            Pairing::Paired => (
                bounds::paired_sigma(&series.samples, &other.samples, FLOOR, &label)?,
                Some(bounds::unpaired_sigma(&series.samples, &other.samples, FLOOR, &label)?),
            ),
            Pairing::OtherSeeds => (bounds::unpaired_sigma(&series.samples, &other.samples, FLOOR, &label)?, None),
        };
        let estimate = match (volts, quantity.as_str()) {
            (Some(volts), "delay") => {
                let input = match series.related_edge.as_str() {
                    "rise" => Direction::Rise,
                    "fall" => Direction::Fall,
                    other => bail!("{label}: input edge {other:?} is neither rise nor fall"),
                };
                let ramp = run.levels.ramp(plan.arc.points[*point].0, input);
                Some(estimate(volts, run.supply, series.nominal, ramp).with_context(|| label.clone())?)
            }
            _ => None,
        };
        compared.push(PointComparison {
            cell: plan.cell.clone(),
            arc: plan.arc.name(),
            edge: edge.clone(),
            quantity: quantity.clone(),
            point: plan.arc.points[*point],
            nominal,
            nominal_values: (series.nominal, other.nominal),
            sigma,
            unpaired,
            estimate,
        });
    }
    Ok(compared)
}

fn sigma_note(test: &SigmaBound) -> String {
    let verdict = if test.test.changed { "changed" } else { "unchanged" };
    match (test.test.method, test.test.statistic) {
        (_, None) => format!("sd differ by less than the floor, {verdict}"),
        (VarianceMethod::PitmanMorgan, Some(t)) => format!("Pitman-Morgan t = {t:.4}, limit {:.4}, {verdict}", test.test.upper),
        (VarianceMethod::FInterval, Some(ratio)) => {
            format!("F ratio {ratio:.4} in [{:.4}, {:.4}], {verdict}", test.test.lower, test.test.upper)
        }
    }
}

/// The comparisons of every cell of two run folders.
pub fn compare_runs(baseline_folder: &Path, candidate_folder: &Path, volts: Option<f64>) -> Result<(CellRun, CellRun, Pairing, Vec<PointComparison>)> {
    let baseline = CellRun::read_checked(baseline_folder)?;
    let candidate = CellRun::read_checked(candidate_folder)?;
    let pairing = pairing(&baseline, &candidate).with_context(|| format!("{} against {}", candidate_folder.display(), baseline_folder.display()))?;
    let mut compared = Vec::new();
    for plan in baseline.cells.iter().filter(|plan| candidate.cells.iter().any(|other| other.cell == plan.cell)) {
        let other = candidate.cells.iter().find(|other| other.cell == plan.cell).expect("filtered");
        let ours = read_series(baseline_folder, &baseline, plan)?;
        let theirs = read_series(candidate_folder, &candidate, other)?;
        compared.extend(compare_cell(plan, &ours, &theirs, pairing, &baseline, volts)?);
    }
    Ok((baseline, candidate, pairing, compared))
}

pub fn compare(spec: &CaseSpec) -> Result<CaseReport> {
    let (baseline_folder, candidate_folder): (&PathBuf, &PathBuf) = (&spec.files[0], &spec.files[1]);
    let (baseline, candidate, pairing, compared) = compare_runs(baseline_folder, candidate_folder, spec.estimate)?;

    // Two comparisons a figure: nominal and sigma
    let mut comparisons = Vec::new();
    for figure in &compared {
        let subject = figure.cell.clone();
        let item = format!("{} {} {}", figure.arc, figure.edge, figure.quantity);
        let point = point_text(figure.point);
        comparisons.push(Comparison {
            subject: subject.clone(),
            item: item.clone(),
            point: point.clone(),
            class: Class::Nominal,
            baseline: figure.nominal_values.0,
            candidate: figure.nominal_values.1,
            unit: Unit::Seconds,
            bound: figure.nominal,
            note: "1% or 0.5 ps".to_string(),
        });
        let mut note = sigma_note(&figure.sigma);
        if let Some(unpaired) = &figure.unpaired {
            note += &format!("; {} by the F interval on the same samples", sigma_note(unpaired));
        }
        comparisons.push(Comparison {
            subject,
            item: format!("{item} sigma"),
            point,
            class: Class::Sigma,
            baseline: figure.sigma.test.baseline_sd,
            candidate: figure.sigma.test.candidate_sd,
            unit: Unit::Seconds,
            bound: figure.sigma.bound,
            note,
        });
    }

    // Judge the cells
    let cells: Vec<&str> = baseline
        .cells
        .iter()
        .filter(|plan| candidate.cells.iter().any(|other| other.cell == plan.cell))
        .map(|plan| plan.cell.as_str())
        .collect();
    let moved_cells = |class: Option<Class>| -> Vec<&str> {
        cells
            .iter()
            .copied()
            .filter(|cell| {
                comparisons.iter().any(|comparison| comparison.subject == *cell && comparison.bound.moved && class.is_none_or(|class| comparison.class == class))
            })
            .collect()
    };
    let flagged = moved_cells(None);
    let sigma_flagged = moved_cells(Some(Class::Sigma));
    let names = |list: &[&str]| if list.is_empty() { "none".to_string() } else { list.join(", ") };
    let verdict = match &spec.expect {
        Expect::Steady => Verdict::new(&spec.expect, flagged.is_empty(), format!("cells past a bound: {}", names(&flagged))),
        Expect::Flagged => Verdict::new(
            &spec.expect,
            flagged.len() == cells.len(),
            format!("{} of {} cells past a bound ({})", flagged.len(), cells.len(), names(&flagged)),
        ),
        Expect::SigmaFlagged => match pairing {
            Pairing::Paired => Verdict::new(
                &spec.expect,
                sigma_flagged.len() == cells.len(),
                format!("{} of {} cells with a sigma past its bound by the paired test ({})", sigma_flagged.len(), cells.len(), names(&sigma_flagged)),
            ),
            Pairing::OtherSeeds => Verdict::new(&spec.expect, false, "the candidate is on other seeds, so no paired test ran".to_string()),
        },
        Expect::Reported => Verdict::new(&spec.expect, true, format!("{} of {} cells past a bound", flagged.len(), cells.len())),
        Expect::Bin(_) => bail!("bin=MODEL is no expectation of a cells case"),
    };

    let describe = |run: &CellRun| {
        format!(
            "cell run {} at {}: {} cells, {}, {}, run by `{}` ({} jobs, {:.1} s)",
            run.name,
            run.corner,
            run.cells.len(),
            run.seeds(),
            ngspice_text(&run.ngspice),
            run.command,
            run.jobs,
            run.wall_seconds
        )
    };
    let inputs = vec![
        Input { path: baseline_folder.display().to_string(), contents: describe(&baseline) },
        Input { path: candidate_folder.display().to_string(), contents: describe(&candidate) },
    ];
    let counts = vec![("cells".to_string(), flagged.len(), cells.len())];
    let found = differences(&baseline, &candidate, pairing);
    let body = body(&baseline, &candidate, pairing, &found, &compared, &comparisons, spec.estimate);
    Ok(CaseReport { spec: spec.clone(), inputs, comparisons, counts, verdict, body })
}

fn escape(text: &str) -> String {
    text.replace('|', "\\|")
}

#[allow(clippy::too_many_arguments)]
fn body(
    baseline: &CellRun,
    candidate: &CellRun,
    pairing: Pairing,
    found: &[(String, String, String)],
    compared: &[PointComparison],
    comparisons: &[Comparison],
    volts: Option<f64>,
) -> String {
    let mut text = String::new();
    let tests = match pairing {
        Pairing::Paired => "The candidate is on the baseline's seeds, so each sigma is held to the Pitman-Morgan test of the paired samples, \
                            and the F interval on the same samples is given beside it."
            .to_string(),
        Pairing::OtherSeeds => format!(
            "The candidate is on other seeds ({} against the baseline's {}), so each sigma is held to the F interval of the two \
             sample counts.",
            candidate.seeds(),
            baseline.seeds()
        ),
    };
    let _ = writeln!(text, "{tests}\n");

    // Differences of the runs
    if found.is_empty() {
        let _ = writeln!(text, "The two runs differ in none of seeds, corner, model files, ngspice, options, parameters, supply and levels.\n");
    } else {
        let _ = writeln!(text, "| difference | baseline | candidate |\n|---|---|---|");
        for (what, ours, theirs) in found {
            let _ = writeln!(text, "| {} | {} | {} |", escape(what), escape(ours), escape(theirs));
        }
        let _ = writeln!(text);
    }

    // Cells
    let _ = writeln!(text, "| cell | arc | points | compared | past the bound | nominal | sigma | largest (units) |");
    let _ = writeln!(text, "|---|---|---|---|---|---|---|---|");
    for plan in baseline.cells.iter().filter(|plan| candidate.cells.iter().any(|other| other.cell == plan.cell)) {
        let own: Vec<Comparison> = comparisons.iter().filter(|comparison| comparison.subject == plan.cell).cloned().collect();
        let moved = |class: Class| own.iter().filter(|comparison| comparison.class == class && comparison.bound.moved).count();
        let worst = super::largest(&own).map_or_else(String::new, |worst| format!("{:+.2} ({}, {})", worst.bound.units, worst.item, worst.point));
        let _ = writeln!(
            text,
            "| {} | {} | {} | {} | {} | {} | {} | {worst} |",
            plan.cell,
            plan.arc.name(),
            plan.arc.points.len(),
            own.len(),
            own.iter().filter(|comparison| comparison.bound.moved).count(),
            moved(Class::Nominal),
            moved(Class::Sigma)
        );
    }
    let _ = writeln!(text);

    // Figures past their bound
    let (moved, count) = super::listed(comparisons);
    text.push_str(&super::listed_note(moved.len(), count));
    if moved.is_empty() {
        let _ = writeln!(text, "No figure of any cell is past its bound.\n");
    } else {
        let _ = writeln!(text, "| cell | figure | point (slew, load) | baseline (ps) | candidate (ps) | change (ps) | bound (ps) | units | test |");
        let _ = writeln!(text, "|---|---|---|---|---|---|---|---|---|");
        for comparison in moved {
            let unit = comparison.unit;
            let _ = writeln!(
                text,
                "| {} | {} | {} | {} | {} | {} | {} | {:+.2} | {} |",
                comparison.subject,
                comparison.item,
                comparison.point,
                unit.show(comparison.baseline),
                unit.show(comparison.candidate),
                unit.signed(comparison.bound.change),
                unit.show(comparison.bound.allowed),
                comparison.bound.units,
                comparison.note
            );
        }
        let _ = writeln!(text);
    }

    // Hand estimate beside every nominal delay
    if let Some(volts) = volts {
        let _ = writeln!(
            text,
            "Each nominal delay is set beside a hand estimate of its change for a threshold shift of {} mV on a first-stage \
             device, at the baseline's supply of {} V. The drive term is {DRIVE_FACTOR} x dV / (supply - {DRIVE_OVERDRIVE_OFFSET} V) \
             x delay, and the trip-point term is dV x full input ramp / supply, with the full ramp of slew x derate over the \
             share of the swing between the slew thresholds. The estimate is the larger of the two and gives the size of the \
             change, because its sign depends on which edge the shifted device drives.\n",
            super::significant(volts * 1e3),
            baseline.supply
        );
        let _ = writeln!(
            text,
            "| cell | edge | point (slew, load) | delay (ps) | change (ps) | units | drive term (ps) | trip-point term (ps) | estimate (ps) | estimate (units of the bound) |"
        );
        let _ = writeln!(text, "|---|---|---|---|---|---|---|---|---|---|");
        for figure in compared.iter().filter(|figure| figure.estimate.is_some()) {
            let estimate = figure.estimate.expect("filtered");
            let _ = writeln!(
                text,
                "| {} | {} {} | {} | {:.3} | {:+.3} | {:+.2} | {:.3} | {:.3} | {:.3} | {:.2} |",
                figure.cell,
                figure.arc,
                figure.edge,
                point_text(figure.point),
                figure.nominal_values.0 * 1e12,
                figure.nominal.change * 1e12,
                figure.nominal.units,
                estimate.drive.abs() * 1e12,
                estimate.trip.abs() * 1e12,
                estimate.value.abs() * 1e12,
                estimate.value.abs() / figure.nominal.allowed
            );
        }
        let _ = writeln!(text);
    }
    text
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn estimate_takes_the_larger_term() {
        // 3 mV at 1.8 V: the drive term is 0.289% of the delay
        let slow = estimate(0.003, 1.8, 100e-12, 2.5e-9).unwrap();
        assert!((slow.drive - 0.2889e-12).abs() < 1e-15, "{slow:?}");
        assert!((slow.trip - 4.1667e-12).abs() < 1e-15, "{slow:?}");
        assert_eq!(slow.value, slow.trip);

        // A long delay on a fast ramp takes the drive term
        let fast = estimate(0.003, 1.8, 2e-9, 0.01e-9 / 0.6).unwrap();
        assert_eq!(fast.value, fast.drive);
        assert!(estimate(0.003, 0.4, 1e-10, 1e-9).is_err());
    }

    #[test]
    fn model_files_compare_below_the_kit_variant() {
        let library = "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice";
        assert_eq!(model_key(library, "/opt/pdk/sky130A/libs.ref/sky130_fd_pr/spice/a.spice"), "libs.ref/sky130_fd_pr/spice/a.spice");
        let copy = "build/revisions/r/libs.tech/combined/sky130.lib.spice";
        assert_eq!(model_key(copy, "build/revisions/r/libs.tech/combined/continuous/models_fet.spice"), "libs.tech/combined/continuous/models_fet.spice");
        assert_eq!(model_key(copy, "/elsewhere/x.spice"), "/elsewhere/x.spice");
    }
}
