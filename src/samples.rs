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
    /// delay, transition, capacitance, leakage, level, max_load, or a constraint's Liberty timing_type
    pub quantity: String,
    pub pin: String,
    pub related_pin: String,
    /// output edge for delay and transition, input edge for capacitance, constrained pin's edge for a constraint
    pub edge: String,
    /// input edge for delay, transition and constraints
    pub related_edge: String,
    /// input vector for leakage and level, as a Liberty when string
    pub when: String,
    /// input slew, or the related pin's transition of a constraint
    pub slew: Option<f64>,
    pub load: Option<f64>,
    pub value: f64,
    /// constrained pin's transition of setup and hold; tables written before the column read as empty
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

/// Constraints whose table spans the related and the constrained pin's transition.
pub const TWO_AXIS_CONSTRAINTS: [&str; 2] = ["setup_falling", "hold_falling"];

/// Constraints whose table spans the related pin's transition alone.
pub const ONE_AXIS_CONSTRAINTS: [&str; 1] = ["min_pulse_width"];

/// Whether a quantity is a timing constraint, which only the nominal sample carries.
pub fn is_constraint(quantity: &str) -> bool {
    TWO_AXIS_CONSTRAINTS.contains(&quantity) || ONE_AXIS_CONSTRAINTS.contains(&quantity)
}

/// Checks that a row's transitions and load suit its quantity.
fn check_axes(row: &Row) -> Result<()> {
    let two_axis = TWO_AXIS_CONSTRAINTS.contains(&row.quantity.as_str());
    if is_constraint(&row.quantity) {
        if row.slew.is_none() {
            bail!("{} has no related pin transition in slew", row.quantity);
        }
        if row.load.is_some() {
            bail!("{} has a load, which a constraint does not take", row.quantity);
        }
    }
    match (two_axis, row.constrained_slew) {
        (true, None) => bail!("{} has no constrained_slew", row.quantity),
        (false, Some(_)) => bail!("{} has a constrained_slew, which only setup and hold take", row.quantity),
        _ => {}
    }
    if let Some(bad) = [row.slew, row.load, row.constrained_slew].into_iter().flatten().find(|number| !number.is_finite()) {
        bail!("{} has an axis value {bad} that is not finite", row.quantity);
    }
    Ok(())
}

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
        check_axes(&row).with_context(|| format!("{}: row {}", path.display(), line + 2))?;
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
        match (self.slew, self.load, self.constrained_slew) {
            (Some(slew), Some(load), _) => text += &format!(" at slew {:e} s, load {:e} F", f64::from_bits(slew), f64::from_bits(load)),
            (Some(slew), None, Some(constrained)) => {
                text += &format!(" at slew {:e} s, constrained slew {:e} s", f64::from_bits(slew), f64::from_bits(constrained))
            }
            (Some(slew), None, None) => text += &format!(" at slew {:e} s", f64::from_bits(slew)),
            _ => {}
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

    fn constraint(quantity: &str, edge: &str, slew: f64, constrained_slew: Option<f64>) -> Row {
        Row {
            sample: 0,
            seed: None,
            quantity: quantity.to_string(),
            pin: if constrained_slew.is_some() { "D" } else { "SLEEP_B" }.to_string(),
            related_pin: "SLEEP_B".to_string(),
            edge: edge.to_string(),
            related_edge: if constrained_slew.is_some() { "fall" } else { "rise" }.to_string(),
            when: String::new(),
            slew: Some(slew),
            load: None,
            value: -6.0e-11,
            constrained_slew,
        }
    }

    /// The plan with setup, hold and pulse width rows on a 3 x 3 transition grid.
    fn latch_plan() -> Vec<Row> {
        let slews = [1e-11, 5e-10, 1.5e-9];
        let mut rows = plan();
        for quantity in TWO_AXIS_CONSTRAINTS {
            for related in slews {
                for constrained in slews {
                    for edge in ["rise", "fall"] {
                        rows.push(constraint(quantity, edge, related, Some(constrained)));
                    }
                }
            }
        }
        rows.extend(slews.map(|related| constraint("min_pulse_width", "rise", related, None)));
        rows
    }

    #[test]
    fn constraints_belong_to_the_nominal_sample() {
        assert_eq!(check(&latch_plan()), "ok");

        let mut rows = latch_plan();
        rows.push(Row { sample: 3, seed: Some(102), ..constraint("hold_falling", "fall", 5e-10, Some(1.5e-9)) });
        assert_eq!(check(&rows), format!("row {}: sample 3 carries hold_falling, which only the nominal sample has", rows.len() + 1));

        // points differ by their constrained transition alone
        let mut rows = latch_plan();
        rows.push(constraint("setup_falling", "rise", 5e-10, Some(1e-11)));
        let message = check(&rows);
        println!("{message}");
        assert_eq!(
            message,
            format!("row {}: sample 0 is given twice for setup_falling of D rise from SLEEP_B fall at slew 5e-10 s, constrained slew 1e-11 s", rows.len() + 1)
        );
        let mut rows = latch_plan();
        rows.push(constraint("min_pulse_width", "rise", 1.5e-9, None));
        assert!(check(&rows).ends_with("is given twice for min_pulse_width of SLEEP_B rise from SLEEP_B rise at slew 1.5e-9 s"), "{}", check(&rows));
    }

    #[test]
    fn tables_without_the_constrained_column_still_read() {
        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/liberty/samples.csv");
        let text = std::fs::read_to_string(&path).unwrap();
        assert!(text.starts_with("sample,seed,quantity,pin,related_pin,edge,related_edge,when,slew,load,value\n"));
        let rows = read(&path).unwrap();
        println!("{} rows of {} read with the earlier header", rows.len(), path.display());
        assert!(rows.iter().all(|row| row.constrained_slew.is_none()));

        // the column is added empty, and the earlier fields stay as they were
        let written = String::from_utf8(format(&rows).unwrap()).unwrap();
        for (before, after) in text.lines().zip(written.lines()).skip(1) {
            let number = |line: &str| line.rsplit_once(',').map(|(_, value)| value.parse::<f64>().unwrap()).unwrap();
            let (fields, value) = before.rsplit_once(',').unwrap();
            let (fields_after, _) = after.trim_end_matches(',').rsplit_once(',').unwrap();
            assert_eq!(fields, fields_after);
            assert_eq!(value.parse::<f64>().unwrap(), number(after.trim_end_matches(',')));
            assert!(after.ends_with(','), "{after}");
        }
        assert!(written.starts_with("sample,seed,quantity,pin,related_pin,edge,related_edge,when,slew,load,value,constrained_slew\n"));
    }

    #[test]
    fn constraint_rows_round_trip_and_garbled_axes_fail() {
        let folder = std::env::temp_dir().join(format!("igrav-constraint-samples-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let path = folder.join("samples.csv");
        write(&path, &latch_plan()).unwrap();
        assert_eq!(read(&path).unwrap(), latch_plan());
        let text = std::fs::read_to_string(&path).unwrap();
        assert!(text.contains("\n0,,setup_falling,D,SLEEP_B,rise,fall,,1e-11,,-6e-11,1.5e-9\n"), "{text}");
        assert!(text.contains("\n0,,min_pulse_width,SLEEP_B,SLEEP_B,rise,rise,,5e-10,,-6e-11,\n"), "{text}");

        let setup = constraint("setup_falling", "rise", 1e-11, Some(5e-10));
        let pulse = constraint("min_pulse_width", "rise", 1e-11, None);
        let cases = [
            (Row { constrained_slew: None, ..setup.clone() }, "setup_falling has no constrained_slew"),
            (Row { slew: None, ..setup.clone() }, "setup_falling has no related pin transition in slew"),
            (Row { load: Some(5e-16), ..setup.clone() }, "setup_falling has a load, which a constraint does not take"),
            (Row { constrained_slew: Some(f64::INFINITY), ..setup.clone() }, "setup_falling has an axis value inf that is not finite"),
            (Row { slew: Some(f64::NAN), ..row(0, None, "delay", Some(1e-11)) }, "delay has an axis value NaN that is not finite"),
            (Row { constrained_slew: Some(1e-11), ..pulse }, "min_pulse_width has a constrained_slew, which only setup and hold take"),
            (Row { constrained_slew: Some(1e-11), ..row(0, None, "delay", Some(1e-11)) }, "delay has a constrained_slew, which only setup and hold take"),
        ];
        for (bad, expected) in cases {
            let mut rows = latch_plan();
            rows.insert(4, bad);
            write(&path, &rows).unwrap();
            let message = format!("{:#}", read(&path).unwrap_err());
            println!("{message}");
            assert_eq!(message, format!("{}: row 6: {expected}", path.display()));
        }

        // a constrained transition that is not a number
        let garbled = text.replacen(",-6e-11,1.5e-9\n", ",-6e-11,fast\n", 1);
        std::fs::write(&path, garbled).unwrap();
        let message = format!("{:#}", read(&path).unwrap_err());
        println!("{message}");
        assert!(message.contains("cannot be parsed"), "{message}");
        std::fs::remove_dir_all(&folder).unwrap();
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
