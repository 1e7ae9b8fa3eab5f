// Cell sample table

use std::collections::{BTreeSet, HashMap};
use std::path::Path;

use anyhow::{anyhow, bail, Context, Result};
use serde::{Deserialize, Serialize};

/// One measured figure of one sample, in SI units (s, F, W, V).
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Row {
    /// 0 is the nominal sample (mismatch switch off)
    pub sample: u32,
    /// empty for the nominal sample
    pub seed: Option<u64>,
    /// delay, transition, capacitance, leakage, level, max_load, or the timing_type of a constraint
    pub quantity: String,
    pub pin: String,
    pub related_pin: String,
    /// output edge for delay and transition, input edge for capacitance
    pub edge: String,
    /// input edge for delay and transition
    pub related_edge: String,
    /// input vector for leakage and level, as a Liberty when string
    pub when: String,
    pub slew: Option<f64>,
    pub load: Option<f64>,
    pub value: f64,
    /// transition of the constrained pin of a setup or hold row
    #[serde(default)]
    pub constrained_slew: Option<f64>,
}

pub const QUANTITIES: [&str; 9] = [
    "delay",
    "transition",
    "capacitance",
    "leakage",
    "level",
    "max_load",
    "setup_falling",
    "hold_falling",
    "min_pulse_width",
];

pub fn write(path: &Path, rows: &[Row]) -> Result<()> {
    write_atomic(path, &format(rows)?)
}

/// The bytes of a sample table, as `write` puts them in place.
pub fn format(rows: &[Row]) -> Result<Vec<u8>> {
    let mut writer = csv::Writer::from_writer(Vec::new());
    for row in rows {
        writer.serialize(row)?;
    }
    writer.into_inner().map_err(|error| anyhow!("cannot format a sample table: {}", error.error()))
}

/// The whole text of a file that igrav wrote, `what` naming its kind in messages. Every such file ends with a newline
/// and is renamed into place whole, so a last line without one means that the file was cut short, perhaps inside its
/// last number, and it is refused.
pub fn read_written(path: &Path, what: &str) -> Result<String> {
    let text = std::fs::read_to_string(path).with_context(|| format!("cannot read {what} {}", path.display()))?;
    if !text.is_empty() && !text.ends_with('\n') {
        let line = text.matches('\n').count() + 1;
        bail!("{what} {}: line {line} has no newline at its end, so the file was cut short", path.display());
    }
    Ok(text)
}

/// Writes a whole file under a temporary name in the same folder and renames it, so a reader never sees part of it.
pub fn write_atomic(path: &Path, bytes: &[u8]) -> Result<()> {
    let name = path.file_name().ok_or_else(|| anyhow!("{} names no file", path.display()))?;
    let temporary = path.with_file_name(format!(".{}.{}.tmp", name.to_string_lossy(), std::process::id()));
    let written = std::fs::write(&temporary, bytes)
        .and_then(|()| std::fs::rename(&temporary, path))
        .with_context(|| format!("cannot write {}", path.display()));
    if written.is_err() {
        let _ = std::fs::remove_file(&temporary);
    }
    written
}

/// Writes a value as pretty JSON with a final newline, creating the folder, under a temporary name.
pub fn write_json_atomic<T: serde::Serialize>(path: &Path, value: &T) -> Result<()> {
    if let Some(folder) = path.parent().filter(|folder| !folder.as_os_str().is_empty()) {
        std::fs::create_dir_all(folder).with_context(|| format!("cannot create {}", folder.display()))?;
    }
    let mut text = serde_json::to_string_pretty(value)?;
    text.push('\n');
    write_atomic(path, text.as_bytes())
}

/// Removes a result of an earlier run; a file that is not there is fine.
pub fn remove_stale(path: &Path) -> Result<()> {
    match std::fs::remove_file(path) {
        Err(error) if error.kind() != std::io::ErrorKind::NotFound => {
            Err(error).with_context(|| format!("cannot remove {}", path.display()))
        }
        _ => Ok(()),
    }
}

pub fn read(path: &Path) -> Result<Vec<Row>> {
    let text = read_written(path, "sample table")?;
    let mut reader = csv::Reader::from_reader(text.as_bytes());
    let mut rows = Vec::new();
    for (line, record) in reader.deserialize::<Row>().enumerate() {
        let row = record.with_context(|| format!("{}: row {} cannot be parsed", path.display(), line + 2))?;
        if !QUANTITIES.contains(&row.quantity.as_str()) {
            bail!("{}: row {} has unknown quantity {}", path.display(), line + 2, row.quantity);
        }
        if !row.value.is_finite() {
            bail!("{}: row {} has a value that is not finite", path.display(), line + 2);
        }
        rows.push(row);
    }
    if rows.is_empty() {
        bail!("{} holds no samples", path.display());
    }
    Ok(rows)
}

/// Checks that the rows hold the nominal sample and samples 1 to `count` with their own seeds, each exactly once at every
/// measured point. Other figures belong to the nominal sample alone.
pub fn check_plan(rows: &[Row], count: u32, seed: impl Fn(u32) -> u64) -> Result<()> {
    // check every row's sample and seed
    for (index, row) in rows.iter().enumerate() {
        let line = index + 2;
        if row.sample > count {
            bail!("row {line}: sample {} lies past the {count} samples of the configuration", row.sample);
        }
        let expected = (row.sample > 0).then(|| seed(row.sample));
        if row.seed != expected {
            bail!(
                "row {line}: sample {} has seed {}, where the configuration gives {}",
                row.sample,
                seed_text(row.seed),
                seed_text(expected)
            );
        }
    }

    // group the samples by measured point, in the order of the file
    let mut order = Vec::new();
    let mut points: HashMap<Point, Vec<(u32, usize)>> = HashMap::new();
    for (index, row) in rows.iter().enumerate() {
        let point = Point::of(row);
        let entry = points.entry(point.clone()).or_default();
        if entry.is_empty() {
            order.push(point);
        }
        entry.push((row.sample, index + 2));
    }

    // find the first point with a sample missing or repeated
    for point in &order {
        let timed = point.quantity == "delay" || point.quantity == "transition";
        let last = if timed { count } else { 0 };
        let mut seen = BTreeSet::new();
        for &(sample, line) in &points[point] {
            if !seen.insert(sample) {
                bail!("row {line}: sample {sample} is given twice for {}", point.describe());
            }
            if sample > last {
                bail!("row {line}: sample {sample} carries {}, which only the nominal sample has", point.quantity);
            }
        }
        let missing: Vec<u32> = (0..=last).filter(|sample| !seen.contains(sample)).collect();
        if !missing.is_empty() {
            bail!("{} misses {}", point.describe(), spans(&missing));
        }
    }
    Ok(())
}

fn seed_text(seed: Option<u64>) -> String {
    seed.map_or_else(|| "none".to_string(), |seed| seed.to_string())
}

/// Writes sample numbers as runs, for example "samples 3 to 25 and 27".
pub fn spans(samples: &[u32]) -> String {
    let mut runs: Vec<(u32, u32)> = Vec::new();
    for &sample in samples {
        match runs.last_mut() {
            Some((_, last)) if *last + 1 == sample => *last = sample,
            _ => runs.push((sample, sample)),
        }
    }
    let parts: Vec<String> = runs
        .iter()
        .map(|&(first, last)| if first == last { first.to_string() } else { format!("{first} to {last}") })
        .collect();
    let noun = if samples.len() == 1 { "sample" } else { "samples" };
    match parts.split_last() {
        Some((last, [])) => format!("{noun} {last}"),
        Some((last, rest)) => format!("{noun} {} and {last}", rest.join(", ")),
        None => "no samples".to_string(),
    }
}

/// One measured figure, apart from its sample.
#[derive(Debug, Clone, PartialEq, Eq, Hash)]
struct Point {
    quantity: String,
    pin: String,
    related_pin: String,
    edge: String,
    related_edge: String,
    when: String,
    slew: Option<u64>,
    load: Option<u64>,
    constrained_slew: Option<u64>,
}

impl Point {
    fn of(row: &Row) -> Point {
        Point {
            quantity: row.quantity.clone(),
            pin: row.pin.clone(),
            related_pin: row.related_pin.clone(),
            edge: row.edge.clone(),
            related_edge: row.related_edge.clone(),
            when: row.when.clone(),
            slew: row.slew.map(f64::to_bits),
            load: row.load.map(f64::to_bits),
            constrained_slew: row.constrained_slew.map(f64::to_bits),
        }
    }

    fn describe(&self) -> String {
        let mut text = self.quantity.clone();
        if !self.pin.is_empty() {
            text += &format!(" of {}", self.pin);
        }
        if !self.edge.is_empty() {
            text += &format!(" {}", self.edge);
        }
        if !self.related_pin.is_empty() {
            text += &format!(" from {} {}", self.related_pin, self.related_edge);
        }
        if !self.when.is_empty() {
            text += &format!(" when {}", self.when);
        }
        if let (Some(slew), Some(load)) = (self.slew, self.load) {
            text += &format!(" at slew {:e} s, load {:e} F", f64::from_bits(slew), f64::from_bits(load));
        }
        if let (Some(slew), Some(constrained)) = (self.slew, self.constrained_slew) {
            text += &format!(" at slew {:e} s, constrained slew {:e} s", f64::from_bits(slew), f64::from_bits(constrained));
        }
        text
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn row(sample: u32, seed: Option<u64>, quantity: &str, slew: Option<f64>) -> Row {
        Row {
            sample,
            seed,
            quantity: quantity.to_string(),
            pin: "X".to_string(),
            related_pin: if slew.is_some() { "A".to_string() } else { String::new() },
            edge: "rise".to_string(),
            related_edge: if slew.is_some() { "rise".to_string() } else { String::new() },
            when: String::new(),
            slew,
            load: slew.map(|_| 5e-16),
            value: 1e-11,
            constrained_slew: None,
        }
    }

    /// Two points, samples 0 to 4 with seed 100 + k, and one nominal-only figure.
    fn plan() -> Vec<Row> {
        let mut rows = vec![row(0, None, "max_load", None)];
        for slew in [1e-11, 5e-10] {
            rows.push(row(0, None, "delay", Some(slew)));
            for sample in 1..=4 {
                rows.push(row(sample, Some(99 + u64::from(sample)), "delay", Some(slew)));
            }
        }
        rows
    }

    fn check(rows: &[Row]) -> String {
        match check_plan(rows, 4, |sample| 99 + u64::from(sample)) {
            Ok(()) => "ok".to_string(),
            Err(error) => error.to_string(),
        }
    }

    #[test]
    fn full_plan_passes() {
        assert_eq!(check(&plan()), "ok");
    }

    #[test]
    fn missing_samples_are_named() {
        let rows: Vec<Row> = plan().into_iter().filter(|row| row.sample <= 2).collect();
        assert_eq!(check(&rows), "delay of X rise from A rise at slew 1e-11 s, load 5e-16 F misses samples 3 to 4");

        // drop the nominal row of the second point only
        let mut rows = plan();
        rows.remove(6);
        assert!(check(&rows).starts_with("delay of X rise from A rise at slew 5e-10 s"), "{}", check(&rows));
        assert!(check(&rows).ends_with("misses sample 0"));
    }

    #[test]
    fn extra_sample_fails() {
        let mut rows = plan();
        rows.push(row(5, Some(104), "delay", Some(1e-11)));
        assert_eq!(check(&rows), "row 13: sample 5 lies past the 4 samples of the configuration");
    }

    #[test]
    fn shifted_seed_fails() {
        let mut rows = plan();
        rows[3].seed = Some(1101);
        assert_eq!(check(&rows), "row 5: sample 2 has seed 1101, where the configuration gives 101");
        let mut rows = plan();
        rows[1].seed = Some(1);
        assert_eq!(check(&rows), "row 3: sample 0 has seed 1, where the configuration gives none");
        let mut rows = plan();
        rows[2].seed = None;
        assert_eq!(check(&rows), "row 4: sample 1 has seed none, where the configuration gives 100");
    }

    #[test]
    fn repeated_sample_fails() {
        let mut rows = plan();
        let copy = rows[3].clone();
        rows.insert(4, copy);
        assert_eq!(check(&rows), "row 6: sample 2 is given twice for delay of X rise from A rise at slew 1e-11 s, load 5e-16 F");
        let mut rows = plan();
        rows.push(row(0, None, "max_load", None));
        assert_eq!(check(&rows), "row 13: sample 0 is given twice for max_load of X rise");
    }

    #[test]
    fn monte_carlo_sample_of_a_nominal_figure_fails() {
        let mut rows = plan();
        rows.push(row(1, Some(100), "max_load", None));
        assert_eq!(check(&rows), "row 13: sample 1 carries max_load, which only the nominal sample has");
    }

    #[test]
    fn spans_merge_runs() {
        assert_eq!(spans(&[3, 4, 5, 7]), "samples 3 to 5 and 7");
        assert_eq!(spans(&[1, 2, 4, 6, 7]), "samples 1 to 2, 4 and 6 to 7");
        assert_eq!(spans(&[9]), "sample 9");
        assert_eq!(spans(&[]), "no samples");
    }

    #[test]
    fn atomic_write_replaces_whole_file() {
        let folder = std::env::temp_dir().join(format!("igrav-samples-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let path = folder.join("samples.csv");
        std::fs::write(&path, "old").unwrap();
        write(&path, &plan()).unwrap();
        assert_eq!(read(&path).unwrap(), plan());
        let names: Vec<_> = std::fs::read_dir(&folder).unwrap().map(|entry| entry.unwrap().file_name()).collect();
        assert_eq!(names, vec![std::ffi::OsString::from("samples.csv")], "a temporary file was left");
        remove_stale(&path).unwrap();
        remove_stale(&path).unwrap();
        assert!(!path.exists());
        std::fs::remove_dir_all(&folder).unwrap();
    }
}
