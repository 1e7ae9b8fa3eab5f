// Batch-mode check of the device metrics

use std::collections::HashMap;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};
use std::time::Instant;

use anyhow::{anyhow, bail, Context, Result};
use serde::Serialize;

use super::deck::{self, Conditions};
use super::table::{self, DeviceRow};
use super::{CornerFacts, RunSizes, Size, CHECK_TEMPLATE};
use crate::cell::deck::{read_template, render};
use crate::config::{Config, SS_GATE_MV};
use crate::ngspice::{is_error_line, SETTINGS};
use crate::samples::{remove_stale, write_atomic};

/// The measurement stops this far short of the supply, because ngspice sums the sweep steps and its last point falls
/// short of the supply by about 1e-13 V, which `find ... at=` refuses as out of interval.
pub const ION_OFFSET_V: f64 = 1e-6;

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Metric {
    Vt,
    Log10Ion,
    Log10Ioff,
    Ss,
}

impl Metric {
    pub const ALL: [Metric; 4] = [Metric::Vt, Metric::Log10Ion, Metric::Log10Ioff, Metric::Ss];

    pub fn name(self) -> &'static str {
        match self {
            Metric::Vt => "vt_mv",
            Metric::Log10Ion => "log10_ion",
            Metric::Log10Ioff => "log10_ioff",
            Metric::Ss => "ss_mv_per_dec",
        }
    }

    /// Agreement bound of the specification: 1 mV, 0.01 decade, 0.01 decade, 0.5 mV/dec.
    pub fn bound(self) -> f64 {
        match self {
            Metric::Vt => 1.0,
            Metric::Log10Ion | Metric::Log10Ioff => 0.01,
            Metric::Ss => 0.5,
        }
    }

    /// The value of this metric in a row of the callback table.
    pub fn of(self, row: &DeviceRow) -> f64 {
        match self {
            Metric::Vt => row.vt_mv,
            Metric::Log10Ion => (row.ion_ua * 1e-6).log10(),
            Metric::Log10Ioff => row.log10_ioff,
            Metric::Ss => row.ss_mv_per_dec,
        }
    }

    /// Name of the vector that the batch deck prints for size `index` (0-based) at `sample`.
    pub fn vector(self, index: usize, sample: u32) -> String {
        format!("{}_{}_{sample}", self.name(), index + 1)
    }
}

/// One metric of one size at one point, from both paths.
#[derive(Debug, Clone, PartialEq, Serialize)]
pub struct Comparison {
    pub device: String,
    pub w_um: f64,
    pub l_um: f64,
    pub sample: u32,
    pub seed: Option<u64>,
    pub metric: String,
    pub callback: f64,
    pub measure: f64,
    pub difference: f64,
    pub bound: f64,
    pub pass: bool,
}

impl Comparison {
    pub fn new(size: &Size, sample: u32, seed: Option<u64>, metric: Metric, callback: f64, measure: f64) -> Comparison {
        let difference = callback - measure;
        Comparison {
            device: size.device.clone(),
            w_um: size.w_um,
            l_um: size.l_um,
            sample,
            seed,
            metric: metric.name().to_string(),
            callback,
            measure,
            difference,
            bound: metric.bound(),
            pass: within(difference, metric.bound()),
        }
    }

    pub fn describe(&self) -> String {
        let seed = self.seed.map_or_else(|| "nominal".to_string(), |seed| format!("sample {} seed {seed}", self.sample));
        format!(
            "{} W {} um {seed}: callback {:.6}, measure {:.6}, difference {:.3e} against {}",
            self.device, self.w_um, self.callback, self.measure, self.difference, self.bound
        )
    }
}

/// Whether a difference lies within its bound; a difference that is not a number never does.
pub fn within(difference: f64, bound: f64) -> bool {
    difference.abs() <= bound
}

/// The comparison with the largest difference of each metric. A difference that is not a number ranks worst.
pub fn worst(comparisons: &[Comparison]) -> Vec<(Metric, Option<&Comparison>)> {
    Metric::ALL
        .iter()
        .map(|metric| {
            let largest = comparisons.iter().filter(|comparison| comparison.metric == metric.name()).max_by(|first, second| {
                let size = |comparison: &Comparison| {
                    if comparison.difference.is_nan() {
                        f64::INFINITY
                    } else {
                        comparison.difference.abs()
                    }
                };
                size(first).total_cmp(&size(second))
            });
            (*metric, largest)
        })
        .collect()
}

/// Reads the printed `name = value` lines of the batch run. Every name must appear exactly once with a number.
pub fn parse_measures(output: &str, names: &[String]) -> Result<HashMap<String, f64>> {
    let mut values: HashMap<String, f64> = HashMap::new();
    for (number, line) in output.lines().enumerate() {
        let Some((left, right)) = line.split_once('=') else { continue };
        let name = left.trim().to_ascii_lowercase();
        if !names.contains(&name) {
            continue;
        }
        let text = right.trim();
        let value: f64 = text
            .parse()
            .ok()
            .filter(|value: &f64| value.is_finite())
            .ok_or_else(|| anyhow!("output line {}: measurement {name} has the value {text:?}, which is not a number", number + 1))?;
        if values.insert(name.clone(), value).is_some() {
            bail!("output line {}: measurement {name} is printed twice", number + 1);
        }
    }
    let missing: Vec<&str> = names.iter().filter(|name| !values.contains_key(*name)).map(String::as_str).collect();
    if !missing.is_empty() {
        let shown: Vec<&str> = missing.iter().take(8).copied().collect();
        bail!("{} measurements are missing from the ngspice output: {}{}", missing.len(), shown.join(", "), if missing.len() > 8 { ", ..." } else { "" });
    }
    Ok(values)
}

/// Control lines of one batch deck: one DC sweep per point, then .measure and the derived metrics.
pub fn control(sizes: &[Size], supply: f64, step: f64, points: &[(u32, Option<u64>)]) -> String {
    let mut lines: Vec<String> = SETTINGS.iter().map(|line| line.to_string()).collect();
    lines.push("set numdgt=12".to_string());

    // constant-current target of each size, 100 nA per square
    for (index, size) in sizes.iter().enumerate() {
        lines.push(format!("let target_{} = 100e-9 * {} / {}", index + 1, size.w_um, size.l_um));
    }
    for &(sample, seed) in points {
        if let Some(seed) = seed {
            lines.push(format!("setseed {seed}"));
        }
        lines.push("reset".to_string());
        lines.push(deck::sweep(supply, step));
        for (index, _) in sizes.iter().enumerate() {
            let current = format!("i({})", deck::source_name(index));
            let tag = format!("{}_{sample}", index + 1);
            lines.push(format!("meas dc ioff_{tag} find {current} at=0"));
            lines.push(format!("meas dc iss_{tag} find {current} at={}", SS_GATE_MV / 1e3));
            lines.push(format!("meas dc ion_{tag} find {current} at={}", ((supply - ION_OFFSET_V) * 1e9).round() / 1e9));
            lines.push(format!("meas dc vt_{tag} when {current}=$&target_{} rise=1", index + 1));
            lines.push(format!("let {} = vt_{tag} * 1e3", Metric::Vt.vector(index, sample)));
            lines.push(format!("let {} = log10(ion_{tag})", Metric::Log10Ion.vector(index, sample)));
            lines.push(format!("let {} = log10(ioff_{tag})", Metric::Log10Ioff.vector(index, sample)));
            lines.push(format!("let {} = {SS_GATE_MV} / (log10(iss_{tag}) - log10(ioff_{tag}))", Metric::Ss.vector(index, sample)));
            let printed: Vec<String> = Metric::ALL.iter().map(|metric| metric.vector(index, sample)).collect();
            lines.push(format!("print {}", printed.join(" ")));
        }
    }
    lines.join("\n")
}

/// Names of every printed value for these sizes and points.
pub fn measure_names(sizes: &[Size], points: &[(u32, Option<u64>)]) -> Vec<String> {
    let mut names = Vec::new();
    for &(sample, _) in points {
        for index in 0..sizes.len() {
            names.extend(Metric::ALL.iter().map(|metric| metric.vector(index, sample)));
        }
    }
    names
}

/// Checks that every sample moves Vt of some size from the nominal point by more than the Vt bound, so that equal
/// draws can be told from different ones.
pub fn draws_move_vt(measured: &HashMap<String, f64>, sizes: &[Size], samples: &[u32]) -> Result<Vec<(u32, f64)>> {
    let mut shifts = Vec::new();
    for &sample in samples {
        let mut largest: f64 = 0.0;
        for (index, size) in sizes.iter().enumerate() {
            let nominal = measured.get(&Metric::Vt.vector(index, 0)).ok_or_else(|| anyhow!("no nominal Vt of {}", size.label()))?;
            let drawn = measured.get(&Metric::Vt.vector(index, sample)).ok_or_else(|| anyhow!("no Vt of {} sample {sample}", size.label()))?;
            largest = largest.max((drawn - nominal).abs());
        }
        if !(largest > Metric::Vt.bound()) {
            bail!(
                "sample {sample} moves Vt from the nominal point by {largest:.3} mV at most, within the {} mV bound, so the mismatch draw is not shown to act",
                Metric::Vt.bound()
            );
        }
        shifts.push((sample, largest));
    }
    Ok(shifts)
}

/// What the check found.
#[derive(Debug)]
pub struct CheckReport {
    pub comparisons: Vec<Comparison>,
    pub draw_shifts: Vec<(u32, f64)>,
    pub not_built: Vec<String>,
    pub wall_seconds: f64,
    pub path: PathBuf,
}

impl CheckReport {
    pub fn misses(&self) -> Vec<&Comparison> {
        self.comparisons.iter().filter(|comparison| !comparison.pass).collect()
    }

    pub fn lines(&self) -> Vec<String> {
        let mut lines = Vec::new();
        for (metric, comparison) in worst(&self.comparisons) {
            match comparison {
                Some(comparison) => lines.push(format!(
                    "worst {}: {:.3e} (bound {}) on {}",
                    metric.name(),
                    comparison.difference.abs(),
                    metric.bound(),
                    comparison.describe()
                )),
                None => lines.push(format!("worst {}: nothing compared", metric.name())),
            }
        }
        for (sample, shift) in &self.draw_shifts {
            lines.push(format!("sample {sample} moves Vt by up to {shift:.1} mV from nominal in both paths"));
        }
        for text in &self.not_built {
            lines.push(format!("not built, not compared: {text}"));
        }
        for miss in self.misses() {
            lines.push(format!("miss: {} {}", miss.metric, miss.describe()));
        }
        lines
    }
}

/// Runs one batch deck with ngspice -b and returns its output, failing on any error line.
fn run_batch(path: &Path, log: &Path) -> Result<(String, f64)> {
    let started = Instant::now();

    // run in the deck's folder, where BSIM4 writes its parameter warnings (bsim4v5.out) and .spiceinit holds the kit's mode
    let deck = path.canonicalize().with_context(|| format!("cannot find {}", path.display()))?;
    let folder = deck.parent().ok_or_else(|| anyhow!("{} has no folder", deck.display()))?;
    let output: Output = Command::new("ngspice")
        .arg("-b")
        .arg(&deck)
        .current_dir(folder)
        .output()
        .with_context(|| format!("cannot run ngspice -b {}", path.display()))?;
    let text = String::from_utf8_lossy(&output.stdout).to_string() + &String::from_utf8_lossy(&output.stderr);
    write_atomic(log, text.as_bytes())?;
    let errors: Vec<&str> = text.lines().filter(|line| is_error_line(line)).collect();
    if !output.status.success() || !errors.is_empty() {
        bail!(
            "ngspice -b {} failed ({}){}; see {}",
            path.display(),
            output.status,
            errors.iter().take(5).map(|line| format!("\n    {line}")).collect::<String>(),
            log.display()
        );
    }
    crate::ngspice::check_mode(text.lines(), &format!("ngspice -b {}", path.display())).with_context(|| format!("see {}", log.display()))?;
    Ok((text, started.elapsed().as_secs_f64()))
}

/// The check of one corner: the nominal deck on the plain section, samples 1 to `check_samples` on the `_mm`
/// section with `setseed` and `reset`, against the callback table of `set`.
pub fn check(config: &Config, build: &Path, corner: &str, set: &str) -> Result<CheckReport> {
    let started = Instant::now();
    let out = build.join("devices").join(corner);
    let path = out.join("check.csv");
    remove_stale(&path)?;
    remove_stale(&out.join("check.json"))?;

    // read the sizes that the run built and its callback table, and hold both to the plan
    let facts = CornerFacts::read(config, corner)?;
    let record_path = out.join(set).join("run.json");
    let recorded = RunSizes::read(&record_path)?;
    let sizes = &recorded.built(&facts.plan, &record_path)?;
    let first_seed = config.devices.first_seed(set)?;
    let samples_path = out.join(set).join("samples.csv");
    let rows = table::read(&samples_path)?;
    table::check_plan(&rows, sizes, config.devices.set_samples(set)?, |sample| first_seed + u64::from(sample) - 1)
        .with_context(|| format!("{} cannot be compared", samples_path.display()))?;

    // write both batch decks
    let folder = build.join("runs").join(format!("device-check-{corner}"));
    std::fs::create_dir_all(&folder).with_context(|| format!("cannot create {}", folder.display()))?;
    // both decks run at once in this folder, and ngspice -b reads the kit's mode from it
    crate::ngspice::write_spiceinit(&folder)?;
    let template = read_template(Path::new(CHECK_TEMPLATE))?;
    let step = config.devices.step_mv / 1e3;
    let nominal_points = [(0, None)];
    let drawn: Vec<u32> = (1..=config.devices.check_samples).collect();
    let mismatch_points: Vec<(u32, Option<u64>)> =
        drawn.iter().map(|&sample| (sample, Some(first_seed + u64::from(sample) - 1))).collect();
    let mismatch_section = format!("{}_mm", facts.section);
    let plain = facts.conditions(corner, config, &[]);
    let varied = Conditions { section: &mismatch_section, ..plain.clone() };
    let mut decks = Vec::new();
    for (name, conditions, points) in [("nominal", &plain, &nominal_points[..]), ("mismatch", &varied, &mismatch_points[..])] {
        let mut fields = deck::fields(conditions, sizes);
        fields.insert("point", format!("{name} ({} section)", conditions.section));
        fields.insert("control", control(sizes, conditions.supply, step, points));
        let deck_path = folder.join(format!("{name}.sp"));
        write_atomic(&deck_path, render(&template, &fields)?.as_bytes())?;
        decks.push((deck_path, folder.join(format!("{name}.log")), points));
    }

    // run both decks at once
    eprintln!("device check {corner}: ngspice -b on the nominal and the {mismatch_section} deck");
    let results: Vec<Result<(String, f64)>> = std::thread::scope(|scope| {
        let handles: Vec<_> = decks.iter().map(|(deck, log, _)| scope.spawn(move || run_batch(deck, log))).collect();
        handles.into_iter().map(|handle| handle.join().unwrap_or_else(|_| Err(anyhow!("a batch run panicked")))).collect()
    });
    let mut measured = HashMap::new();
    let mut batch_seconds = Vec::new();
    for ((deck_path, _, points), result) in decks.iter().zip(results) {
        let (text, seconds) = result?;
        batch_seconds.push(seconds);
        let values = parse_measures(&text, &measure_names(sizes, points)).with_context(|| format!("reading the output of {}", deck_path.display()))?;
        measured.extend(values);
    }
    let draw_shifts = draws_move_vt(&measured, sizes, &drawn)?;

    // compare every size, point and metric
    let mut comparisons = Vec::new();
    for &(sample, seed) in nominal_points.iter().chain(&mismatch_points) {
        for (index, size) in sizes.iter().enumerate() {
            let row = rows
                .iter()
                .find(|row| row.is(size) && row.sample == sample)
                .ok_or_else(|| anyhow!("{} has no sample {sample} in {}", size.label(), samples_path.display()))?;
            for metric in Metric::ALL {
                let measure = measured[&metric.vector(index, sample)];
                comparisons.push(Comparison::new(size, sample, seed, metric, metric.of(row), measure));
            }
        }
    }
    write_comparisons(&path, &comparisons)?;

    let not_built = recorded.not_built.iter().map(|size| format!("{} W {} um ({})", size.device, size.w_um, size.reason)).collect();
    let report = CheckReport { comparisons, draw_shifts, not_built, wall_seconds: started.elapsed().as_secs_f64(), path };
    let summary = serde_json::json!({
        "corner": corner,
        "set": set,
        "wall_seconds": report.wall_seconds,
        "batch_seconds": batch_seconds,
        "comparisons": report.comparisons.len(),
        "misses": report.misses().len(),
    });
    crate::samples::write_json_atomic(&out.join("check.json"), &summary)?;
    Ok(report)
}

pub fn write_comparisons(path: &Path, comparisons: &[Comparison]) -> Result<()> {
    let mut writer = csv::Writer::from_writer(Vec::new());
    for comparison in comparisons {
        writer.serialize(comparison)?;
    }
    let bytes = writer.into_inner().map_err(|error| anyhow!("cannot format {}: {}", path.display(), error.error()))?;
    write_atomic(path, &bytes)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit::bins::Polarity;

    fn size() -> Size {
        Size::new("pfet_01v8_hvt", "sky130_fd_pr__pfet_01v8_hvt", 0.42, 0.15, Polarity::P)
    }

    #[test]
    fn just_past_each_bound_fails() {
        for metric in Metric::ALL {
            let bound = metric.bound();
            let inside = Comparison::new(&size(), 1, Some(1), metric, 100.0 + 0.99 * bound, 100.0);
            let outside = Comparison::new(&size(), 1, Some(1), metric, 100.0 + 1.01 * bound, 100.0);
            let below = Comparison::new(&size(), 1, Some(1), metric, 100.0 - 1.01 * bound, 100.0);
            eprintln!("{}: {} passes, {} and {} fail", metric.name(), inside.difference, outside.difference, below.difference);
            assert!(inside.pass);
            assert!(!outside.pass);
            assert!(!below.pass);
        }

        // Vt in mV: 0.99 passes and 1.01 fails
        assert!(Comparison::new(&size(), 0, None, Metric::Vt, 500.99, 500.0).pass);
        assert!(!Comparison::new(&size(), 0, None, Metric::Vt, 501.01, 500.0).pass);
        assert!(!Comparison::new(&size(), 0, None, Metric::Ss, f64::NAN, 80.0).pass);
    }

    #[test]
    fn worst_in_either_order() {
        let small = Comparison::new(&size(), 1, Some(1), Metric::Vt, 500.2, 500.0);
        let large = Comparison::new(&size(), 2, Some(2), Metric::Vt, 499.5, 500.0);
        let other = Comparison::new(&size(), 1, Some(1), Metric::Ss, 80.1, 80.0);
        for order in [vec![small.clone(), large.clone(), other.clone()], vec![other.clone(), large.clone(), small.clone()]] {
            let found = worst(&order);
            assert_eq!(found[0].0, Metric::Vt);
            assert_eq!(found[0].1, Some(&large));
            assert_eq!(found[3].1, Some(&other));
            assert_eq!(found[1].1, None);
        }

        // a difference that is not a number ranks worst
        let broken = Comparison::new(&size(), 3, Some(3), Metric::Vt, f64::NAN, 500.0);
        assert_eq!(worst(&[large.clone(), broken.clone()])[0].1.map(|found| found.sample), Some(3));
        assert_eq!(worst(&[broken, large])[0].1.map(|found| found.sample), Some(3));
    }

    #[test]
    fn measures_are_read_and_garbled_or_missing_lines_fail() {
        let names = vec!["vt_mv_1_0".to_string(), "ss_mv_per_dec_1_0".to_string()];
        let output = "No. of Data Rows : 1801\nvt_1_0              =  6.075107e-01\nvt_mv_1_0 = 6.075107e+02\nss_mv_per_dec_1_0 = 8.51340e+01\n";
        let values = parse_measures(output, &names).unwrap();
        assert_eq!(values["vt_mv_1_0"], 607.5107);
        assert_eq!(values["ss_mv_per_dec_1_0"], 85.134);

        let garbled = output.replace("6.075107e+02", "6.07x107e+02");
        let error = parse_measures(&garbled, &names).unwrap_err().to_string();
        eprintln!("{error}");
        assert!(error.contains("line 3: measurement vt_mv_1_0"), "{error}");

        let missing = output.replace("ss_mv_per_dec_1_0 = 8.51340e+01\n", "");
        let error = parse_measures(&missing, &names).unwrap_err().to_string();
        eprintln!("{error}");
        assert!(error.contains("1 measurements are missing") && error.contains("ss_mv_per_dec_1_0"), "{error}");

        let empty = output.replace("8.51340e+01", "");
        assert!(parse_measures(&empty, &names).is_err());
        let twice = format!("{output}vt_mv_1_0 = 6.075107e+02\n");
        assert!(parse_measures(&twice, &names).unwrap_err().to_string().contains("printed twice"));
        assert!(parse_measures(&output.replace("8.51340e+01", "inf"), &names).is_err());
    }

    #[test]
    fn draws_must_move_vt_past_the_bound() {
        let sizes = [size()];
        let measured = |shift: f64| -> HashMap<String, f64> {
            [("vt_mv_1_0".to_string(), 500.0), ("vt_mv_1_1".to_string(), 500.0 + shift)].into_iter().collect()
        };
        assert!(draws_move_vt(&measured(1.01), &sizes, &[1]).is_ok());
        assert!(draws_move_vt(&measured(-1.01), &sizes, &[1]).is_ok());
        let error = draws_move_vt(&measured(0.99), &sizes, &[1]).unwrap_err().to_string();
        assert!(error.contains("sample 1 moves Vt from the nominal point by 0.990 mV"), "{error}");
        assert!(draws_move_vt(&measured(5.0), &sizes, &[2]).is_err());
    }

    #[test]
    fn control_measures_every_size_at_every_point() {
        let sizes = [size(), Size::new("nfet_01v8", "sky130_fd_pr__nfet_01v8", 0.42, 0.15, Polarity::N)];
        let text = control(&sizes, 1.8, 1e-3, &[(1, Some(1)), (2, Some(2))]);
        eprintln!("{text}");
        assert!(text.starts_with("set num_threads=1\n"));
        assert!(text.contains("let target_1 = 100e-9 * 0.42 / 0.15\n"));
        assert!(text.contains("setseed 2\nreset\ndc vg 0 1.8 0.001\n"));
        assert!(text.contains("meas dc ion_2_2 find i(vs2) at=1.799999\n"));
        assert!(text.contains("meas dc vt_1_1 when i(vs1)=$&target_1 rise=1\n"));
        assert!(!text.contains("alterparam"), "the check draws its mismatch from the _mm section");
        assert_eq!(text.matches("print ").count(), 4);
        assert_eq!(measure_names(&sizes, &[(1, Some(1)), (2, Some(2))]).len(), 16);
    }
}
