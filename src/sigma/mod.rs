// Sigma reference at unseen points

pub mod deck;
pub mod output;

use std::collections::{BTreeMap, BTreeSet, HashMap};
use std::ffi::OsString;
use std::io::{BufRead, BufReader};
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};
use std::time::Instant;

use anyhow::{anyhow, bail, Context, Result};
use serde::{Deserialize, Serialize};

use crate::cell::bench::{CellFacts, Setup};
use crate::cell::deck::read_template;
use crate::cell::measure::Direction;
use crate::config::Config;
use crate::kit::{models, Kit};
use crate::samples::{self, Row};
use crate::stats::sigma::semi_deviations;
use crate::workers::{self, Share, WorkerCommand};
use deck::Levels;

pub const TEMPLATE: &str = "templates/sigma_reference.sp";
pub const REFERENCE: &str = "sigma_reference.csv";

pub use crate::cell::bench::Drive;

/// One arc of the cell and the unseen points it runs.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct ArcPlan {
    pub related_pin: String,
    pub pin: String,
    /// side inputs and the levels that let the arc through
    pub side: Vec<(String, f64)>,
    /// output edge that follows a rising input of a pulse arc
    pub output_on_rise: Direction,
    #[serde(default)]
    pub drive: Drive,
    /// (slew, load) in s and F
    pub points: Vec<(f64, f64)>,
    /// the bench's longest nominal delay plus transition of the arc at the grid points around each point
    pub edge_times: Vec<f64>,
}

impl ArcPlan {
    pub fn name(&self) -> String {
        format!("{} to {}", self.related_pin, self.pin)
    }
}

/// Everything a reference worker needs, written once by the parent.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Plan {
    pub corner: String,
    pub cell: String,
    pub model_library: PathBuf,
    /// the corner's section with mismatch, for example tt_mm
    pub section: String,
    pub netlist: PathBuf,
    pub temperature: f64,
    pub supply: f64,
    pub levels: Levels,
    pub ports: Vec<String>,
    pub supplies: Vec<(String, f64)>,
    pub inputs: Vec<String>,
    pub output: String,
    pub arcs: Vec<ArcPlan>,
    pub first_seed: u64,
    /// simulator options set after every reset (KEY=VALUE, for example reltol=1e-4)
    #[serde(default)]
    pub options: Vec<String>,
    /// parameters of the model library altered before the first sample, for example mismatch_factor
    #[serde(default)]
    pub params: Vec<(String, f64)>,
}

impl Plan {
    /// Sample numbers and seeds of samples `first..=last`.
    pub fn seeds(&self, first: u32, last: u32) -> Vec<(u32, u64)> {
        (first..=last).map(|sample| (sample, self.first_seed + u64::from(sample) - 1)).collect()
    }
}

/// Geometric midpoint of an interval.
fn midpoint(low: f64, high: f64) -> f64 {
    (low * high).sqrt()
}

/// Midpoints of the first and the last interval of an axis, once each.
fn axis_midpoints(axis: &[f64], name: &str) -> Result<Vec<f64>> {
    if axis.len() < 2 {
        bail!("the {name} axis has {} points, and an interval needs 2", axis.len());
    }
    if axis.iter().any(|value| !(value.is_finite() && *value > 0.0)) || axis.windows(2).any(|pair| pair[1] <= pair[0]) {
        bail!("the {name} axis {axis:?} is not positive and rising");
    }
    let first = midpoint(axis[0], axis[1]);
    let last = midpoint(axis[axis.len() - 2], axis[axis.len() - 1]);
    Ok(if axis.len() == 2 { vec![first] } else { vec![first, last] })
}

/// Points the bench never ran: the midpoints of the first and last slew interval, each with those of the first and
/// last load interval.
pub fn unseen_points(slews: &[f64], loads: &[f64]) -> Result<Vec<(f64, f64)>> {
    let slews = axis_midpoints(slews, "slew")?;
    let loads = axis_midpoints(loads, "load")?;
    Ok(slews.iter().flat_map(|&slew| loads.iter().map(move |&load| (slew, load))).collect())
}

/// Least sigma that a turn is measured against, the sigma check's floor.
const TURN_FLOOR: f64 = 0.5e-12;

/// Sigma by slew and then load, in seconds.
pub type Table = Vec<Vec<f64>>;

/// How far a table turns at an interior grid point: its distance from the bilinear interpolation of the four diagonal
/// neighbours, relative to its own value or the floor where that is larger.
fn turn(slews: &[f64], loads: &[f64], table: &Table, a: usize, b: usize) -> f64 {
    let u = (slews[a] - slews[a - 1]) / (slews[a + 1] - slews[a - 1]);
    let v = (loads[b] - loads[b - 1]) / (loads[b + 1] - loads[b - 1]);
    let estimate = (1.0 - u) * (1.0 - v) * table[a - 1][b - 1]
        + u * (1.0 - v) * table[a + 1][b - 1]
        + (1.0 - u) * v * table[a - 1][b + 1]
        + u * v * table[a + 1][b + 1];
    (table[a][b] - estimate).abs() / table[a][b].max(TURN_FLOOR)
}

/// Score of the cell of slew interval i and load interval j: the greatest sum, over the tables, of the turns at its
/// four corners.
pub fn cell_score(slews: &[f64], loads: &[f64], tables: &[Table], i: usize, j: usize) -> f64 {
    let corners = [(i, j), (i, j + 1), (i + 1, j), (i + 1, j + 1)];
    tables
        .iter()
        .map(|table| corners.iter().map(|&(a, b)| turn(slews, loads, table, a, b)).sum::<f64>())
        .fold(0.0, f64::max)
}

/// The inner cell whose corners turn most, as (slew interval, load interval). An inner cell has four interior
/// corners, so an axis of fewer than 4 points gives none. A tie goes to the first cell by slew and then load interval.
pub fn turn_cell(slews: &[f64], loads: &[f64], tables: &[Table]) -> Result<Option<(usize, usize)>> {
    for table in tables {
        if table.len() != slews.len() || table.iter().any(|row| row.len() != loads.len()) {
            bail!("a sigma table does not span the {} x {} grid", slews.len(), loads.len());
        }
        if table.iter().flatten().any(|value| !value.is_finite()) {
            bail!("a sigma table holds a value that is not finite");
        }
    }

    let mut best: Option<((usize, usize), f64)> = None;
    for i in 1..slews.len().saturating_sub(2) {
        for j in 1..loads.len().saturating_sub(2) {
            let score = cell_score(slews, loads, tables, i, j);
            if best.is_none_or(|(_, top)| score > top) {
                best = Some(((i, j), score));
            }
        }
    }
    Ok(best.map(|(cell, _)| cell))
}

/// Early and late sigma of delay and then transition of one output edge of an arc at every grid point, from samples 1
/// to `count`.
pub fn edge_tables(rows: &[Row], related_pin: &str, pin: &str, edge: &str, slews: &[f64], loads: &[f64], count: u32) -> Result<Vec<Table>> {
    let mut found: HashMap<(&str, u64, u64), Vec<(u32, f64)>> = HashMap::new();
    for row in rows {
        let timed = row.quantity == "delay" || row.quantity == "transition";
        if row.sample == 0 || !timed || row.related_pin != related_pin || row.pin != pin || row.edge != edge {
            continue;
        }
        let (Some(slew), Some(load)) = (row.slew, row.load) else {
            bail!("sample {} of {} {} {edge} from {related_pin} has no slew or load", row.sample, row.quantity, pin);
        };
        found.entry((row.quantity.as_str(), slew.to_bits(), load.to_bits())).or_default().push((row.sample, row.value));
    }

    let mut tables = Vec::new();
    for quantity in ["delay", "transition"] {
        let (mut early, mut late) = (Table::new(), Table::new());
        for &slew in slews {
            let (mut early_row, mut late_row) = (Vec::new(), Vec::new());
            for &load in loads {
                let place = format!("{quantity} of {pin} {edge} from {related_pin} at slew {slew:e} s, load {load:e} F");
                let Some(samples) = found.get_mut(&(quantity, slew.to_bits(), load.to_bits())) else {
                    bail!("no samples of {place}");
                };
                samples.sort_by_key(|(sample, _)| *sample);
                if !samples.iter().map(|(sample, _)| *sample).eq(1..=count) {
                    bail!("{place} does not hold samples 1 to {count} once each");
                }
                let values: Vec<f64> = samples.iter().map(|(_, value)| *value).collect();
                let (low, high) = semi_deviations(&values).with_context(|| place.clone())?;
                early_row.push(low);
                late_row.push(high);
            }
            early.push(early_row);
            late.push(late_row);
        }
        tables.push(early);
        tables.push(late);
    }
    Ok(tables)
}

/// Centres of the inner cells where the sigma of an arc turns most: that of its rise tables, then that of its fall
/// tables unless both edges pick the same cell.
pub fn turn_points(rows: &[Row], related_pin: &str, pin: &str, slews: &[f64], loads: &[f64], count: u32) -> Result<Vec<(f64, f64)>> {
    let mut cells = Vec::new();
    for edge in ["rise", "fall"] {
        let tables = edge_tables(rows, related_pin, pin, edge, slews, loads, count)?;
        if let Some(cell) = turn_cell(slews, loads, &tables)? {
            if !cells.contains(&cell) {
                cells.push(cell);
            }
        }
    }
    Ok(cells.into_iter().map(|(i, j)| (midpoint(slews[i], slews[i + 1]), midpoint(loads[j], loads[j + 1]))).collect())
}

pub fn run_folder(build: &Path, corner: &str, cell: &str) -> PathBuf {
    build.join("runs").join(format!("sigma-{corner}-{cell}"))
}

pub fn reference_path(build: &Path, corner: &str, cell: &str) -> PathBuf {
    build.join("check").join(corner).join(cell).join(REFERENCE)
}

/// The plan of one cell: kit facts of its own, and the arcs, drives, side states and grid of the bench's setup.
pub fn plan(config: &Config, build: &Path, corner: &str, cell: &str) -> Result<Plan> {
    let setup_path = crate::cell::Paths::new(build, corner, cell).run.join("setup.json");
    let text = std::fs::read_to_string(&setup_path)
        .with_context(|| format!("cannot read {}: run igrav cell for {cell} at {corner} first", setup_path.display()))?;
    let setup: Setup = serde_json::from_str(&text).with_context(|| format!("{} cannot be parsed", setup_path.display()))?;
    if setup.cell != cell || setup.corner != corner {
        bail!("{} belongs to {} at {}, not to {cell} at {corner}", setup_path.display(), setup.cell, setup.corner);
    }

    let midpoints = unseen_points(&setup.slews, &setup.loads).with_context(|| format!("{cell} at {corner}"))?;
    let samples_path = crate::cell::Paths::new(build, corner, cell).out.join("samples.csv");
    let rows = samples::read(&samples_path)?;
    let nominal: Vec<Row> = rows.iter().filter(|row| row.sample == 0).cloned().collect();
    let mut arcs = Vec::new();
    for arc in &setup.arcs {
        // add the inner points where the arc's sigma turns
        let mut points = midpoints.clone();
        let turns = turn_points(&rows, &arc.related_pin, &arc.pin, &setup.slews, &setup.loads, config.monte_carlo.samples)
            .with_context(|| format!("{cell} at {corner}, {} to {}, in {}", arc.related_pin, arc.pin, samples_path.display()))?;
        points.extend(turns);

        let edge_times = points
            .iter()
            .map(|&point| edge_time(&nominal, &arc.related_pin, &arc.pin, &setup.slews, &setup.loads, point))
            .collect::<Result<Vec<f64>>>()
            .with_context(|| format!("{cell} at {corner}, {} to {}, in {}", arc.related_pin, arc.pin, samples_path.display()))?;
        arcs.push(ArcPlan {
            related_pin: arc.related_pin.clone(),
            pin: arc.pin.clone(),
            side: arc.side.clone(),
            output_on_rise: arc.output_on_rise,
            drive: arc.drive.clone(),
            points,
            edge_times,
        });
    }
    plan_arcs(config, corner, cell, arcs)
}

/// The grid values on either side of a point of an axis.
fn neighbours(axis: &[f64], value: f64) -> Result<[f64; 2]> {
    axis.windows(2)
        .find(|pair| pair[0] < value && value < pair[1])
        .map(|pair| [pair[0], pair[1]])
        .ok_or_else(|| anyhow!("{value:e} lies between no two grid points of {axis:?}"))
}

/// The longest nominal delay plus transition, over both output edges, at the four grid points around an unseen point.
pub fn edge_time(nominal: &[Row], related_pin: &str, pin: &str, slews: &[f64], loads: &[f64], point: (f64, f64)) -> Result<f64> {
    let mut longest: f64 = 0.0;
    for slew in neighbours(slews, point.0)? {
        for load in neighbours(loads, point.1)? {
            for edge in ["rise", "fall"] {
                let mut sum = 0.0;
                for quantity in ["delay", "transition"] {
                    let found: Vec<f64> = nominal
                        .iter()
                        .filter(|row| {
                            row.quantity == quantity && row.pin == pin && row.related_pin == related_pin && row.edge == edge
                                && row.slew == Some(slew) && row.load == Some(load)
                        })
                        .map(|row| row.value)
                        .collect();
                    let [value] = found.as_slice() else {
                        bail!("{} nominal {quantity} rows of {pin} {edge} at slew {slew:e} s, load {load:e} F, where one is needed", found.len());
                    };
                    sum += value;
                }
                longest = longest.max(sum);
            }
        }
    }
    Ok(longest)
}

/// The plan of one cell for the given arcs and points, with the kit facts of its own.
pub fn plan_arcs(config: &Config, corner: &str, cell: &str, arcs: Vec<ArcPlan>) -> Result<Plan> {
    let facts = CellFacts::read(config, corner, cell)?;

    // name the mismatch section and check that the kit has it
    let section = format!("{}_mm", facts.section);
    if !models::library_sections(&facts.model_library)?.contains(&section) {
        bail!("model library {} has no section {section}", facts.model_library.display());
    }

    let inputs = facts.inputs();
    let outputs = facts.outputs();
    let [output] = outputs.as_slice() else {
        bail!("{cell}: the reference drives cells with one output, found {}", outputs.len());
    };
    let mut supplies = Vec::new();
    for port in &facts.subckt.ports {
        if !inputs.contains(port) && port != output {
            let volts = facts.header.voltage(port).with_context(|| format!("{cell}: port {port} is neither a pin nor in the voltage_map"))?;
            supplies.push((port.clone(), volts));
        }
    }

    let kit = Kit::open(&config.kit)?;
    Ok(Plan {
        corner: corner.to_string(),
        cell: cell.to_string(),
        model_library: facts.model_library.clone(),
        section,
        netlist: kit.cell_spice(),
        temperature: facts.header.nom_temperature,
        supply: facts.header.nom_voltage,
        levels: Levels::from_header(&facts.header)?,
        ports: facts.subckt.ports.clone(),
        supplies,
        inputs,
        output: output.clone(),
        arcs,
        first_seed: config.sigma_check.first_seed,
        options: Vec::new(),
        params: Vec::new(),
    })
}

/// Runs one arc deck over some samples with ngspice -b in `folder`, and reads its rows.
/// With `progress`, each finished sample is announced on stdout as the worker runner expects.
pub fn run_arc(plan: &Plan, arc: usize, samples: &[(u32, u64)], folder: &Path, progress: bool) -> Result<Vec<Row>> {
    let arc_plan = plan.arcs.get(arc).ok_or_else(|| anyhow!("{} has no arc {arc}", plan.cell))?;
    let text = deck::text(&read_template(Path::new(TEMPLATE))?, plan, arc_plan, samples)?;
    std::fs::create_dir_all(folder).with_context(|| format!("cannot create {}", folder.display()))?;
    let deck_path = folder.join(format!("arc{arc}.sp"));
    let log_path = folder.join(format!("arc{arc}.log"));
    samples::write_atomic(&deck_path, text.as_bytes())?;

    // run in the deck's folder, where BSIM4 may write its parameter warnings and ngspice reads the kit's mode
    crate::ngspice::write_spiceinit(folder)?;
    let mut child = Command::new("ngspice")
        .arg("-b")
        .arg(deck_path.file_name().ok_or_else(|| anyhow!("{} names no file", deck_path.display()))?)
        .current_dir(folder)
        .stdin(Stdio::null())
        .stdout(Stdio::piped())
        .stderr(Stdio::piped())
        .spawn()
        .context("cannot run ngspice -b: is ngspice on PATH?")?;

    // keep stderr apart on a thread, so neither pipe can fill while the other is read
    let stderr = child.stderr.take().ok_or_else(|| anyhow!("no stderr pipe from ngspice"))?;
    let errors = std::thread::spawn(move || {
        let mut text = String::new();
        let _ = std::io::Read::read_to_string(&mut BufReader::new(stderr), &mut text);
        text
    });
    let last_point = arc_plan.points.len().saturating_sub(1);
    let mut printed = String::new();
    let mut announcing = progress;
    let mut out = std::io::stdout().lock();
    let stdout = child.stdout.take().ok_or_else(|| anyhow!("no stdout pipe from ngspice"))?;
    for line in BufReader::new(stdout).lines() {
        let line = line.context("cannot read the output of ngspice")?;
        if announcing {
            if let Some((sample, point)) = line.trim().strip_prefix("igrav sample ").and_then(|rest| rest.split_once(" point ")) {
                // Finish the deck when the parent has gone, because ngspice runs every sample of it anyway and the
                // worker keeps them.
                if point.parse::<usize>().ok() == Some(last_point) {
                    if let Err(error) = sample.parse::<u32>().map_err(anyhow::Error::from).and_then(|sample| workers::announce(&mut out, sample)) {
                        eprintln!("{error:#}; the deck runs to its end and its samples are kept");
                        announcing = false;
                    }
                }
            }
        }
        printed.push_str(&line);
        printed.push('\n');
    }
    let status = child.wait().context("cannot wait for ngspice")?;
    let errors = errors.join().map_err(|_| anyhow!("the stderr reader of ngspice failed"))?;
    printed.push_str(&errors);
    samples::write_atomic(&log_path, printed.as_bytes())?;

    crate::ngspice::check_mode(printed.lines(), &format!("ngspice -b {}", deck_path.display()))
        .with_context(|| format!("see {}", log_path.display()))?;
    let rows = output::read(&printed, plan, arc_plan, samples).with_context(|| format!("see {}", log_path.display()))?;
    if !status.success() {
        bail!("ngspice -b {} ended with {status}; see {}", deck_path.display(), log_path.display());
    }
    Ok(rows)
}

/// Checks that every arc, point, quantity and edge holds samples 1 to `count` exactly once.
pub fn check_complete(rows: &[Row], plan: &Plan, count: u32) -> Result<()> {
    let mut found: BTreeMap<(String, String, String, String, u64, u64), BTreeSet<u32>> = BTreeMap::new();
    for row in rows {
        let (Some(slew), Some(load)) = (row.slew, row.load) else {
            bail!("reference row of sample {} has no slew or load", row.sample);
        };
        let key = (row.quantity.clone(), row.related_pin.clone(), row.edge.clone(), row.related_edge.clone(), slew.to_bits(), load.to_bits());
        if !found.entry(key).or_default().insert(row.sample) {
            bail!("sample {} is given twice for {} of {} from {} at slew {slew:e} s, load {load:e} F", row.sample, row.quantity, row.pin, row.related_pin);
        }
    }
    let expected: usize = plan.arcs.iter().map(|arc| arc.points.len() * 4).sum();
    if found.len() != expected {
        bail!("the reference holds {} figures, the plan {expected}", found.len());
    }
    for ((quantity, related_pin, edge, _, slew, load), samples) in &found {
        if !samples.iter().copied().eq(1..=count) {
            let missing: Vec<u32> = (1..=count).filter(|sample| !samples.contains(sample)).collect();
            bail!(
                "{quantity} {edge} from {related_pin} at slew {:e} s, load {:e} F misses {}",
                f64::from_bits(*slew),
                f64::from_bits(*load),
                samples::spans(&missing)
            );
        }
    }
    Ok(())
}

/// Runs the reference of one cell in worker processes and writes its table.
pub fn reference(config: &Config, config_path: &Path, build: &Path, corner: &str, cell: &str, jobs: u32) -> Result<PathBuf> {
    let started = Instant::now();
    let out = reference_path(build, corner, cell);
    let summary_path = out.with_file_name("sigma_reference.json");
    samples::remove_stale(&out)?;
    samples::remove_stale(&summary_path)?;
    let folder = run_folder(build, corner, cell);
    std::fs::create_dir_all(&folder).with_context(|| format!("cannot create {}", folder.display()))?;
    std::fs::create_dir_all(out.parent().unwrap_or(build)).with_context(|| format!("cannot create the folder of {}", out.display()))?;

    // the grid must be that of the bench's inputs now, since the unseen points come from it
    let root = std::env::current_dir()?;
    let ngspice = crate::inputs::ngspice_version()?;
    let bench = crate::inputs::bench_parts(config, &root, corner, cell, &ngspice)?.digest();
    crate::inputs::check_recorded(&crate::cell::Paths::new(build, corner, cell).out.join("bench.json"), &bench)?;
    let inputs_digest = crate::inputs::reference_parts(&bench, &root, config, corner)?.digest();

    let plan = plan(config, build, corner, cell)?;
    let plan_path = folder.join("plan.json");
    samples::write_json_atomic(&plan_path, &plan)?;
    let count = config.sigma_check.samples;
    let points: usize = plan.arcs.iter().map(|arc| arc.points.len()).sum();
    eprintln!(
        "{cell} {corner}: sigma reference of {} arcs at {points} unseen points, {count} samples from seed {}, section {}",
        plan.arcs.len(),
        plan.first_seed,
        plan.section
    );

    // run the samples in workers of this same program
    let command = WorkerCommand {
        program: std::env::current_exe().context("cannot find the igrav executable")?,
        arguments: vec![
            OsString::from("--config"),
            config_path.into(),
            "sigma-reference-worker".into(),
            "--setup".into(),
            plan_path.clone().into(),
        ],
        inputs: [plan_path, PathBuf::from(TEMPLATE), plan.netlist.clone()]
            .into_iter()
            .chain(models::library_files(&plan.model_library)?)
            .collect(),
        deck: PathBuf::from(TEMPLATE),
        seeds: plan.seeds(1, count).into_iter().collect(),
        points: workers::point_digest(&output::point_list(&plan)),
    };
    let label = format!("{cell} {corner} sigma reference");
    let outcome: workers::Outcome<Row> = workers::run(&command, &folder, count, jobs, &label)?;
    check_complete(&outcome.rows, &plan, count).with_context(|| format!("{cell} at {corner}: the reference is incomplete"))?;
    samples::write(&out, &outcome.rows)?;

    let summary = serde_json::json!({
        "cell": cell,
        "corner": corner,
        "inputs_sha256": inputs_digest,
        "samples": count,
        "first_seed": plan.first_seed,
        "points": points,
        "jobs": jobs,
        "reused": outcome.reused,
        "worker_peak_kib": outcome.peak_kib,
        "wall_seconds": started.elapsed().as_secs_f64(),
    });
    samples::write_json_atomic(&summary_path, &summary)?;
    eprintln!("{cell} {corner}: wrote {} ({} rows) in {:.1} s", out.display(), outcome.rows.len(), started.elapsed().as_secs_f64());
    Ok(out)
}

/// Worker process body: every arc deck over the share's samples, each sample kept once all arcs have run.
pub fn worker(plan_path: &Path, share: &Share) -> Result<()> {
    let started = Instant::now();
    let text = std::fs::read_to_string(plan_path).with_context(|| format!("cannot read {}", plan_path.display()))?;
    let plan: Plan = serde_json::from_str(&text).with_context(|| format!("{} cannot be parsed", plan_path.display()))?;
    let seeds: Vec<(u32, u64)> = share.samples.iter().flat_map(|&sample| plan.seeds(sample, sample)).collect();
    eprintln!("{} {}: sigma reference {}", plan.cell, plan.corner, samples::spans(&share.samples));

    // announce progress on the last arc only, so each sample counts once
    let mut rows = Vec::new();
    for arc in 0..plan.arcs.len() {
        let arc_rows = run_arc(&plan, arc, &seeds, &share.folder, arc + 1 == plan.arcs.len())?;
        eprintln!("{} done at {:.1} s", plan.arcs[arc].name(), started.elapsed().as_secs_f64());
        rows.extend(arc_rows);
    }
    rows.sort_by_key(|row| row.sample);

    // keep each sample, since every arc deck runs the whole share
    for chunk in rows.chunk_by(|one, other| one.sample == other.sample) {
        share.keep(chunk[0].sample, chunk, None, None)?;
    }
    eprintln!("{} rows of {} samples kept at {:.1} s", rows.len(), share.samples.len(), started.elapsed().as_secs_f64());
    Ok(())
}

#[cfg(test)]
pub(crate) mod tests {
    use super::*;

    #[test]
    fn unseen_points_lie_off_the_grid_in_both_axes() {
        let slews = [1e-11, 4e-11, 1e-10, 9e-10];
        let loads = [5e-16, 2e-15, 8e-14];
        let points = unseen_points(&slews, &loads).unwrap();
        println!("{points:?}");
        let last_load = (2e-15f64 * 8e-14).sqrt();
        let expected = [(2e-11, 1e-15), (2e-11, last_load), (3e-10, 1e-15), (3e-10, last_load)];
        assert_eq!(points.len(), 4);
        for ((slew, load), (want_slew, want_load)) in points.iter().zip(expected) {
            assert!((slew / want_slew - 1.0).abs() < 1e-12, "slew {slew:e} against {want_slew:e}");
            assert!((load / want_load - 1.0).abs() < 1e-12, "load {load:e} against {want_load:e}");
            assert!(!slews.contains(slew) && !loads.contains(load));
        }
        // two of the four lie in the last slew interval
        assert_eq!(points.iter().filter(|(slew, _)| *slew > slews[2] && *slew < slews[3]).count(), 2);
    }

    #[test]
    fn a_two_point_axis_gives_one_midpoint() {
        let points = unseen_points(&[1e-11, 4e-11], &[5e-16, 2e-15, 8e-15]).unwrap();
        assert_eq!(points.len(), 2);
    }

    #[test]
    fn short_or_garbled_axes_fail() {
        assert!(unseen_points(&[1e-11], &[5e-16, 2e-15]).unwrap_err().to_string().contains("slew axis has 1 points"));
        assert!(unseen_points(&[1e-11, 2e-11], &[5e-16, 5e-16]).unwrap_err().to_string().contains("load axis"));
        assert!(unseen_points(&[1e-11, f64::NAN], &[5e-16, 2e-15]).is_err());
        assert!(unseen_points(&[-1e-11, 2e-11], &[5e-16, 2e-15]).is_err());
    }

    pub fn plan_with(points: Vec<(f64, f64)>) -> Plan {
        let levels = crate::sigma::deck::tests::levels();
        Plan {
            corner: "tt".to_string(),
            cell: "nokit_buf".to_string(),
            model_library: PathBuf::from("models.lib"),
            section: "tt_mm".to_string(),
            netlist: PathBuf::from("cells.spice"),
            temperature: 25.0,
            supply: 1.8,
            levels,
            ports: vec!["A".to_string(), "X".to_string()],
            supplies: Vec::new(),
            inputs: vec!["A".to_string()],
            output: "X".to_string(),
            arcs: vec![ArcPlan {
                related_pin: "A".to_string(),
                pin: "X".to_string(),
                side: Vec::new(),
                output_on_rise: Direction::Rise,
                drive: Drive::Pulse,
                edge_times: vec![0.0; points.len()],
                points,
            }],
            first_seed: 5001,
            options: Vec::new(),
            params: Vec::new(),
        }
    }

    /// A latch with the data arc D to Q and the enable arc SLEEP_B to Q.
    pub fn latch_plan(points: Vec<(f64, f64)>) -> Plan {
        let enable = ArcPlan {
            related_pin: "SLEEP_B".to_string(),
            pin: "Q".to_string(),
            side: Vec::new(),
            output_on_rise: Direction::Rise,
            drive: Drive::Enable { data: "D".to_string() },
            edge_times: vec![0.0; points.len()],
            points: points.clone(),
        };
        let data = ArcPlan {
            related_pin: "D".to_string(),
            side: vec![("SLEEP_B".to_string(), 1.8)],
            drive: Drive::Pulse,
            ..enable.clone()
        };
        Plan {
            cell: "nokit_latch".to_string(),
            ports: ["D", "SLEEP_B", "VGND", "VPWR", "Q"].map(String::from).to_vec(),
            supplies: vec![("VGND".to_string(), 0.0), ("VPWR".to_string(), 1.8)],
            inputs: vec!["D".to_string(), "SLEEP_B".to_string()],
            output: "Q".to_string(),
            arcs: vec![data, enable],
            ..plan_with(points)
        }
    }

    /// A nominal row of A to X.
    fn arc_row(quantity: &str, edge: &str, slew: f64, load: f64, value: f64) -> Row {
        Row {
            sample: 0,
            seed: None,
            quantity: quantity.to_string(),
            pin: "X".to_string(),
            related_pin: "A".to_string(),
            edge: edge.to_string(),
            related_edge: edge.to_string(),
            when: String::new(),
            slew: Some(slew),
            load: Some(load),
            value,
            constrained_slew: None,
        }
    }

    fn rows(plan: &Plan, count: u32) -> Vec<Row> {
        let mut rows = Vec::new();
        for (sample, seed) in plan.seeds(1, count) {
            for &(slew, load) in &plan.arcs[0].points {
                for (quantity, edge) in [("delay", "rise"), ("transition", "rise"), ("delay", "fall"), ("transition", "fall")] {
                    rows.push(Row { sample, seed: Some(seed), ..arc_row(quantity, edge, slew, load, 1e-11) });
                }
            }
        }
        rows
    }

    /// Nominal rows of A to X on a 2 x 2 grid, where delay plus transition differ at every corner and edge.
    fn nominal_grid() -> Vec<Row> {
        let mut rows = Vec::new();
        let sums = [(1e-11, 5e-16, 10e-12, 20e-12), (1e-11, 2e-15, 30e-12, 25e-12), (1e-10, 5e-16, 40e-12, 35e-12), (1e-10, 2e-15, 50e-12, 70e-12)];
        for (slew, load, rise, fall) in sums {
            for (edge, sum) in [("rise", rise), ("fall", fall)] {
                for (quantity, share) in [("delay", 0.75), ("transition", 0.25)] {
                    rows.push(arc_row(quantity, edge, slew, load, sum * share));
                }
            }
        }
        rows
    }

    #[test]
    fn edge_time_is_the_longest_around_the_point() {
        let (slews, loads) = ([1e-11, 1e-10], [5e-16, 2e-15]);
        let rows = nominal_grid();
        let longest = edge_time(&rows, "A", "X", &slews, &loads, (3e-11, 1e-15)).unwrap();
        assert!((longest - 70e-12).abs() < 1e-24, "{longest:e}");

        // the longest moved to the other edge and another corner
        let mut moved = rows.clone();
        for row in moved.iter_mut().filter(|row| row.slew == Some(1e-11) && row.load == Some(2e-15) && row.edge == "rise") {
            row.value *= 4.0;
        }
        let longest = edge_time(&moved, "A", "X", &slews, &loads, (3e-11, 1e-15)).unwrap();
        assert!((longest - 120e-12).abs() < 1e-24, "{longest:e}");

        // a point outside the grid, a missing row and a repeated row fail
        assert!(edge_time(&rows, "A", "X", &slews, &loads, (2e-10, 1e-15)).is_err());
        assert!(edge_time(&rows, "A", "X", &slews, &loads, (1e-11, 1e-15)).is_err());
        assert!(edge_time(&rows[1..], "A", "X", &slews, &loads, (3e-11, 1e-15)).is_err());
        let mut twice = rows.clone();
        twice.push(rows[0].clone());
        assert!(format!("{:#}", edge_time(&twice, "A", "X", &slews, &loads, (3e-11, 1e-15)).unwrap_err()).contains("2 nominal delay rows"));
        assert!(edge_time(&rows, "SLEEP", "X", &slews, &loads, (3e-11, 1e-15)).is_err());
    }

    // Axes and sigma on exact binary steps, so that every interpolation weight is exactly 1/2
    const SLEW_STEP: f64 = 1.0 / (1u64 << 36) as f64;
    const LOAD_STEP: f64 = 1.0 / (1u64 << 50) as f64;
    const SIGMA_STEP: f64 = 1.0 / (1u64 << 40) as f64;

    fn even_axis(count: usize, step: f64) -> Vec<f64> {
        (1..=count).map(|point| point as f64 * step).collect()
    }

    fn flat_table(slews: usize, loads: usize, value: f64) -> Table {
        vec![vec![value; loads]; slews]
    }

    /// A flat sigma of 1 step with two raised points, on 6 slews and 4 loads.
    fn two_bumps(first: f64, second: f64) -> (Vec<f64>, Vec<f64>, Table) {
        let mut table = flat_table(6, 4, SIGMA_STEP);
        table[1][1] += first;
        table[4][1] += second;
        (even_axis(6, SLEW_STEP), even_axis(4, LOAD_STEP), table)
    }

    #[test]
    fn turns_of_a_cell_whose_corners_all_differ() {
        let (slews, loads) = (even_axis(4, SLEW_STEP), even_axis(4, LOAD_STEP));
        let steps = [[1.0, 2.0, 3.0, 4.0], [2.0, 6.0, 5.0, 6.0], [3.0, 4.0, 8.0, 7.0], [4.0, 6.0, 7.0, 9.0]];
        let table: Table = steps.iter().map(|row| row.iter().map(|value| value * SIGMA_STEP).collect()).collect();

        // 2.25 / 6, 0.75 / 5, 0.5 / 4 and 1.25 / 8 at the corners (1, 1), (1, 2), (2, 1) and (2, 2)
        let score = cell_score(&slews, &loads, std::slice::from_ref(&table), 1, 1);
        println!("score {score}");
        assert!((score - 0.80625).abs() < 1e-12, "{score}");
        assert_eq!(turn_cell(&slews, &loads, &[table]).unwrap(), Some((1, 1)));
    }

    #[test]
    fn unequal_scores_pick_the_greater_in_both_orders() {
        let (slews, loads, table) = two_bumps(2.0 * SIGMA_STEP, SIGMA_STEP);
        let scores: Vec<f64> = (1..=3).map(|i| cell_score(&slews, &loads, std::slice::from_ref(&table), i, 1)).collect();
        println!("scores {scores:?}");
        assert_eq!(turn_cell(&slews, &loads, &[table]).unwrap(), Some((1, 1)));

        let (slews, loads, table) = two_bumps(SIGMA_STEP, 2.0 * SIGMA_STEP);
        assert_eq!(turn_cell(&slews, &loads, &[table]).unwrap(), Some((3, 1)));
    }

    #[test]
    fn a_tie_goes_to_the_first_cell_and_just_past_it_to_the_other() {
        let (slews, loads, table) = two_bumps(SIGMA_STEP, SIGMA_STEP);
        let tables = [table];
        let (first, other) = (cell_score(&slews, &loads, &tables, 1, 1), cell_score(&slews, &loads, &tables, 3, 1));
        println!("tie: {first} and {other}");
        assert_eq!(first, other);
        assert_eq!(turn_cell(&slews, &loads, &tables).unwrap(), Some((1, 1)));

        let (slews, loads, table) = two_bumps(SIGMA_STEP, SIGMA_STEP * (1.0 + 1e-9));
        assert_eq!(turn_cell(&slews, &loads, &[table]).unwrap(), Some((3, 1)));
    }

    #[test]
    fn the_greatest_table_of_a_group_decides() {
        let (slews, loads, first) = two_bumps(2.0 * SIGMA_STEP, 0.0);
        let (_, _, second) = two_bumps(0.0, 3.0 * SIGMA_STEP);
        assert_eq!(turn_cell(&slews, &loads, &[first.clone(), second.clone()]).unwrap(), Some((3, 1)));
        assert_eq!(turn_cell(&slews, &loads, &[second, first]).unwrap(), Some((3, 1)));
    }

    #[test]
    fn axes_of_two_and_three_points_give_no_inner_cell() {
        for (slew_count, load_count) in [(2, 5), (3, 5), (5, 2), (5, 3), (3, 3)] {
            let table = flat_table(slew_count, load_count, SIGMA_STEP);
            let cell = turn_cell(&even_axis(slew_count, SLEW_STEP), &even_axis(load_count, LOAD_STEP), &[table]).unwrap();
            assert_eq!(cell, None, "{slew_count} x {load_count}");
        }
        let table = flat_table(4, 4, SIGMA_STEP);
        assert_eq!(turn_cell(&even_axis(4, SLEW_STEP), &even_axis(4, LOAD_STEP), &[table]).unwrap(), Some((1, 1)));
    }

    #[test]
    fn zero_sigma_is_measured_against_the_floor() {
        let (slews, loads) = (even_axis(4, SLEW_STEP), even_axis(4, LOAD_STEP));

        // a sigma of zero everywhere turns nowhere, and the first cell is kept
        let zero = flat_table(4, 4, 0.0);
        assert_eq!(cell_score(&slews, &loads, std::slice::from_ref(&zero), 1, 1), 0.0);
        assert_eq!(turn_cell(&slews, &loads, &[zero]).unwrap(), Some((1, 1)));

        // 1 ps with a dip to zero at (2, 2): 1 ps / 0.5 ps there, and 0.25 ps / 1 ps at (1, 1)
        let mut dip = flat_table(4, 4, 1e-12);
        dip[2][2] = 0.0;
        let score = cell_score(&slews, &loads, &[dip], 1, 1);
        println!("score {score}");
        assert!((score - 2.25).abs() < 1e-9, "{score}");
    }

    #[test]
    fn tables_of_another_shape_or_not_finite_fail() {
        let (slews, loads) = (even_axis(4, SLEW_STEP), even_axis(4, LOAD_STEP));
        assert!(turn_cell(&slews, &loads, &[flat_table(4, 3, SIGMA_STEP)]).unwrap_err().to_string().contains("4 x 4 grid"));
        let mut table = flat_table(4, 4, SIGMA_STEP);
        table[0][3] = f64::NAN;
        assert!(turn_cell(&slews, &loads, &[table]).unwrap_err().to_string().contains("not finite"));
    }

    /// Samples 1 to `count` of A to X, each figure spread by its sigma of the tables: by edge, then delay and
    /// transition.
    fn sample_rows(slews: &[f64], loads: &[f64], sigma: impl Fn(&str, &str, usize, usize) -> f64, count: u32) -> Vec<Row> {
        let mut rows = Vec::new();
        for (a, &slew) in slews.iter().enumerate() {
            for (b, &load) in loads.iter().enumerate() {
                for edge in ["rise", "fall"] {
                    for quantity in ["delay", "transition"] {
                        rows.push(arc_row(quantity, edge, slew, load, 1e-10));
                        for sample in 1..=count {
                            let side = if sample % 2 == 0 { 1.0 } else { -1.0 };
                            let value = 1e-10 + side * sigma(edge, quantity, a, b);
                            rows.push(Row { sample, seed: Some(u64::from(sample)), ..arc_row(quantity, edge, slew, load, value) });
                        }
                    }
                }
            }
        }
        rows
    }

    #[test]
    fn turn_points_from_samples() {
        let (slews, loads) = (even_axis(6, SLEW_STEP), even_axis(4, LOAD_STEP));
        let (_, _, rise) = two_bumps(2.0 * SIGMA_STEP, 0.0);
        let (_, _, fall) = two_bumps(0.0, 2.0 * SIGMA_STEP);
        let centre = |i: usize, j: usize| (midpoint(slews[i], slews[i + 1]), midpoint(loads[j], loads[j + 1]));

        // rise delay turns in the first inner cell, fall transition in the last
        let apart = sample_rows(&slews, &loads, |edge, quantity, a, b| match (edge, quantity) {
            ("rise", "delay") => rise[a][b],
            ("fall", "transition") => fall[a][b],
            _ => SIGMA_STEP,
        }, 4);
        let tables = edge_tables(&apart, "A", "X", "rise", &slews, &loads, 4).unwrap();
        assert_eq!(tables.len(), 4);
        assert!((tables[0][1][1] / rise[1][1] - 1.0).abs() < 1e-9 && (tables[1][1][1] / rise[1][1] - 1.0).abs() < 1e-9);
        let points = turn_points(&apart, "A", "X", &slews, &loads, 4).unwrap();
        println!("{points:?}");
        assert_eq!(points, vec![centre(1, 1), centre(3, 1)]);

        // both edges in one cell give one point
        let together = sample_rows(&slews, &loads, |_, _, a, b| fall[a][b], 4);
        assert_eq!(turn_points(&together, "A", "X", &slews, &loads, 4).unwrap(), vec![centre(3, 1)]);

        // three slews give none
        assert_eq!(turn_points(&apart, "A", "X", &slews[..3], &loads, 4).unwrap(), Vec::new());
    }

    #[test]
    fn a_grid_point_missing_from_the_samples_fails() {
        let (slews, loads) = (even_axis(4, SLEW_STEP), even_axis(4, LOAD_STEP));
        let rows = sample_rows(&slews, &loads, |_, _, _, _| SIGMA_STEP, 4);
        let missing: Vec<Row> =
            rows.iter().filter(|row| !(row.slew == Some(slews[2]) && row.load == Some(loads[1]) && row.edge == "fall")).cloned().collect();
        let message = format!("{:#}", turn_points(&missing, "A", "X", &slews, &loads, 4).unwrap_err());
        println!("{message}");
        assert!(message.starts_with("no samples of delay of X fall from A at slew"), "{message}");

        // a missing sample and a sample given twice fail too
        let short: Vec<Row> = rows.iter().filter(|row| !(row.sample == 3 && row.slew == Some(slews[0]) && row.load == Some(loads[0]))).cloned().collect();
        assert!(format!("{:#}", turn_points(&short, "A", "X", &slews, &loads, 4).unwrap_err()).contains("does not hold samples 1 to 4 once each"));
        let mut twice = rows.clone();
        twice.push(rows[1].clone());
        assert!(turn_points(&twice, "A", "X", &slews, &loads, 4).is_err());
        assert!(turn_points(&rows, "SLEEP", "X", &slews, &loads, 4).unwrap_err().to_string().starts_with("no samples of delay of X rise from SLEEP"));
    }

    #[test]
    fn seeds_count_from_the_first() {
        let plan = plan_with(vec![(2e-11, 1e-15)]);
        assert_eq!(plan.seeds(1, 3), vec![(1, 5001), (2, 5002), (3, 5003)]);
        assert_eq!(plan.seeds(200, 200), vec![(200, 5200)]);
    }

    #[test]
    fn complete_reference_passes_and_gaps_are_named() {
        let plan = plan_with(vec![(2e-11, 1e-15), (3e-10, 1e-15)]);
        let full = rows(&plan, 5);
        check_complete(&full, &plan, 5).unwrap();

        let mut gap = full.clone();
        gap.retain(|row| !(row.sample == 3 && row.quantity == "transition" && row.edge == "fall" && row.slew == Some(3e-10)));
        let message = check_complete(&gap, &plan, 5).unwrap_err().to_string();
        println!("{message}");
        assert!(message.contains("transition fall from A at slew 3e-10 s, load 1e-15 F misses sample 3"));

        let mut twice = full.clone();
        twice.push(full[0].clone());
        assert!(check_complete(&twice, &plan, 5).unwrap_err().to_string().contains("sample 1 is given twice"));

        let one_point = plan_with(vec![(2e-11, 1e-15)]);
        assert!(check_complete(&full, &one_point, 5).unwrap_err().to_string().contains("holds 8 figures, the plan 4"));
    }
}
