// Cell candidates at fixed points

pub mod changes;
pub mod points;
pub mod record;

use std::ffi::OsString;
use std::path::{Path, PathBuf};
use std::time::Instant;

use anyhow::{anyhow, bail, Context, Result};

use crate::cell::bench::Setup;
use crate::config::Config;
use crate::inputs;
use crate::kit::{models, netlist, Kit};
use crate::samples::{self, Row};
use crate::sigma::{self, output, ArcPlan, Plan};
use crate::workers::{self, WorkerCommand};
pub use record::{CellRun, RunRecord, RUN};

/// Name of the committed cell baseline's run
pub const BASELINE: &str = "baseline";

/// What a candidate changes against the baseline.
#[derive(Debug, Clone, Default, PartialEq)]
pub struct Change {
    pub options: Vec<String>,
    pub params: Vec<(String, f64)>,
    pub model_library: Option<PathBuf>,
    pub first_seed: Option<u64>,
    pub samples: Option<u32>,
}

/// Where a run writes and how it is started.
#[derive(Debug, Clone)]
pub struct Target {
    pub name: String,
    pub out: PathBuf,
    pub jobs: u32,
    /// the command line, as the record gives it
    pub command: String,
}

/// A name becomes a folder name, so it must be one plain word.
pub fn check_name(name: &str) -> Result<()> {
    if name.is_empty() || !name.chars().all(|character| character.is_ascii_alphanumeric() || "._-".contains(character)) || name.starts_with('.') {
        bail!("--name {name:?}: use letters, digits, '.', '_' and '-', since it names a folder");
    }
    if name == BASELINE {
        bail!("--name {BASELINE} is the name of the cell baseline's run; give the candidate a name of its own");
    }
    Ok(())
}

/// The model library as an absolute path, because ngspice reads the deck in the worker's folder.
fn absolute(path: &Path) -> Result<PathBuf> {
    Ok(if path.is_absolute() { path.to_path_buf() } else { std::env::current_dir()?.join(path) })
}

/// The arc of every configured cell at the four corners of its tt bench grid, with the nominal edge times there.
pub fn baseline_arcs(config: &Config, build: &Path, corner: &str) -> Result<Vec<(String, ArcPlan)>> {
    let root = std::env::current_dir()?;
    let ngspice = inputs::ngspice_version()?;
    let mut arcs = Vec::new();
    for cell in &config.cells.names {
        let paths = crate::cell::Paths::new(build, corner, cell);

        // check that the bench ran on the inputs there are now
        let bench = inputs::bench_parts(config, &root, corner, cell, &ngspice)?.digest();
        inputs::check_recorded(&paths.out.join("bench.json"), &bench)?;

        // read the bench's setup and nominal rows
        let setup_path = paths.run.join("setup.json");
        let text = std::fs::read_to_string(&setup_path)
            .with_context(|| format!("cannot read {}: run igrav cell for {cell} at {corner} first", setup_path.display()))?;
        let setup: Setup = serde_json::from_str(&text).with_context(|| format!("{} cannot be parsed", setup_path.display()))?;
        if setup.cell != *cell || setup.corner != corner {
            bail!("{} belongs to {} at {}, not to {cell} at {corner}", setup_path.display(), setup.cell, setup.corner);
        }
        let samples_path = paths.out.join("samples.csv");
        let nominal: Vec<Row> = samples::read(&samples_path)?.into_iter().filter(|row| row.sample == 0).collect();

        // take the first arc at the grid corners
        let arc = setup.arcs.first().ok_or_else(|| anyhow!("{} holds no arc", setup_path.display()))?;
        let grid = points::grid_corners(&setup.slews, &setup.loads).with_context(|| format!("{cell} at {corner}"))?;
        let edge_times = grid
            .iter()
            .map(|&point| points::grid_edge_time(&nominal, &arc.related_pin, &arc.pin, point))
            .collect::<Result<Vec<f64>>>()
            .with_context(|| format!("{cell} at {corner}, {}, in {}", arc.name(), samples_path.display()))?;
        arcs.push((
            cell.clone(),
            ArcPlan {
                related_pin: arc.related_pin.clone(),
                pin: arc.pin.clone(),
                side: arc.side.clone(),
                output_on_rise: arc.output_on_rise,
                drive: arc.drive.clone(),
                points: grid,
                edge_times,
            },
        ));
    }
    Ok(arcs)
}

/// The arcs of the baseline's cells, or of the named ones among them.
pub fn candidate_arcs(baseline: &RunRecord, corner: &str, cells: Option<&[String]>) -> Result<Vec<(String, ArcPlan)>> {
    if baseline.corner != corner {
        bail!("the baseline ran at {}, not at {corner}", baseline.corner);
    }
    match cells {
        None => Ok(baseline.cells.iter().map(|cell| (cell.cell.clone(), cell.arc.clone())).collect()),
        Some(names) => {
            if names.is_empty() {
                bail!("--cells names no cell");
            }
            let mut arcs: Vec<(String, ArcPlan)> = Vec::new();
            for name in names {
                if arcs.iter().any(|(cell, _)| cell == name) {
                    bail!("--cells lists {name} twice");
                }
                arcs.push((name.clone(), baseline.cell(name).with_context(|| format!("--cells {name}"))?.arc.clone()));
            }
            Ok(arcs)
        }
    }
}

/// Runs every cell's arc at its points, sample 0 on the plain section and the draws on the mismatch section, and
/// writes one table a cell and then the record.
pub fn run(config: &Config, config_path: &Path, build: &Path, corner: &str, arcs: Vec<(String, ArcPlan)>, change: &Change, target: &Target) -> Result<RunRecord> {
    let started = Instant::now();
    let root = std::env::current_dir()?;

    // name the sections and the library, and check the changes against them
    let plain = config.corner(corner)?.section.clone();
    let mismatch = format!("{plain}_mm");
    let library = match &change.model_library {
        Some(path) => absolute(path)?,
        None => Kit::open(&config.kit)?.model_library(),
    };
    changes::check_library(&library, &[&plain, &mismatch])?;
    changes::check_params_in(&library, &[&plain, &mismatch], &change.params)?;
    let count = change.samples.unwrap_or(config.monte_carlo.samples);
    let first_seed = change.first_seed.unwrap_or(config.monte_carlo.first_seed);
    if count < 2 || first_seed < 1 {
        bail!("a run needs at least 2 samples and a first seed of at least 1, not {count} samples from seed {first_seed}");
    }

    // clear an earlier record and the tables it named, so a failed run leaves nothing that looks done
    std::fs::create_dir_all(&target.out).with_context(|| format!("cannot create {}", target.out.display()))?;
    samples::remove_stale(&target.out.join(RUN))?;
    for cell in &config.cells.names {
        samples::remove_stale(&RunRecord::table(&target.out, cell))?;
    }

    let ngspice = inputs::ngspice_version()?;
    let model_files = record::model_files(&library, &[&plain, &mismatch])?;
    let kit = Kit::open(&config.kit)?;
    let mut cells = Vec::new();
    let mut shared: Option<(f64, sigma::deck::Levels)> = None;
    eprintln!(
        "{}: {} cells at {corner}, {count} samples from seed {first_seed}, library {}, options {:?}, params {:?}",
        target.name,
        arcs.len(),
        library.display(),
        change.options,
        change.params
    );
    for (cell, arc) in arcs {
        let cell_started = Instant::now();

        // plan the draws on the mismatch section and sample 0 on the plain one
        let mut plan = sigma::plan_arcs(config, corner, &cell, vec![arc.clone()])?;
        plan.model_library = library.clone();
        plan.section = mismatch.clone();
        plan.first_seed = first_seed;
        plan.options = change.options.clone();
        plan.params = change.params.clone();
        let nominal_plan = Plan { section: plain.clone(), ..plan.clone() };
        match &shared {
            None => shared = Some((plan.supply, plan.levels)),
            Some((supply, levels)) if *supply != plan.supply || *levels != plan.levels => {
                bail!("{cell}: supply {} V and thresholds differ from those of the run's first cell", plan.supply)
            }
            Some(_) => {}
        }

        // digest what the cell's figures depend on
        let bench = inputs::bench_parts(config, &root, corner, &cell, &ngspice)?.digest();
        let mut parts = inputs::baseline_parts(&bench, &root, config, corner, &library)?;
        inputs::add_changes(&mut parts, &change.options, &change.params, config, change.first_seed, change.samples);
        let inputs_sha256 = parts.digest();

        // run both sections in workers of this program
        let folder = build.join("runs").join(format!("candidate-{}", target.name)).join(&cell);
        let nominal_rows = run_plan(config_path, &nominal_plan, &folder.join(&plain), 1, 1, &format!("{cell} {} {plain}", target.name))?;
        let drawn = run_plan(config_path, &plan, &folder.join(&mismatch), count, target.jobs, &format!("{cell} {} {mismatch}", target.name))?;

        // write sample 0 without a seed, then the draws
        let mut rows: Vec<Row> = nominal_rows.into_iter().map(|row| Row { sample: 0, seed: None, ..row }).collect();
        rows.extend(drawn);
        record::check_table(&rows, &arc, count, first_seed).with_context(|| format!("{cell} in run {}", target.name))?;
        samples::write(&RunRecord::table(&target.out, &cell), &rows)?;

        let subckt = netlist::read_subckt(&kit.cell_spice(), &cell)?;
        cells.push(CellRun { cell: cell.clone(), inputs_sha256, devices: record::devices(&subckt), arc });
        eprintln!("{cell} {}: {} rows in {:.1} s", target.name, rows.len(), cell_started.elapsed().as_secs_f64());
    }

    // write the record last
    let (supply, levels) = shared.ok_or_else(|| anyhow!("run {} names no cell", target.name))?;
    let record = RunRecord {
        name: target.name.clone(),
        corner: corner.to_string(),
        model_library: library,
        section: mismatch,
        nominal_section: plain,
        model_files,
        ngspice,
        options: change.options.clone(),
        params: change.params.clone(),
        samples: count,
        first_seed,
        supply,
        levels,
        cells,
        command: target.command.clone(),
        jobs: target.jobs,
        wall_seconds: started.elapsed().as_secs_f64(),
    };
    samples::write_json_atomic(&target.out.join(RUN), &record)?;
    eprintln!("{}: wrote {} in {:.1} s", target.name, target.out.join(RUN).display(), record.wall_seconds);
    Ok(record)
}

/// Runs samples 1..=count of a plan through the sigma reference's worker and checks that every figure came back.
fn run_plan(config_path: &Path, plan: &Plan, folder: &Path, count: u32, jobs: u32, label: &str) -> Result<Vec<Row>> {
    std::fs::create_dir_all(folder).with_context(|| format!("cannot create {}", folder.display()))?;
    let plan_path = folder.join("plan.json");
    samples::write_json_atomic(&plan_path, plan)?;
    let command = WorkerCommand {
        program: std::env::current_exe().context("cannot find the igrav executable")?,
        arguments: vec![
            OsString::from("--config"),
            config_path.into(),
            "sigma-reference-worker".into(),
            "--setup".into(),
            plan_path.clone().into(),
        ],
        inputs: [plan_path, PathBuf::from(sigma::TEMPLATE), plan.netlist.clone()]
            .into_iter()
            .chain(models::library_files(&plan.model_library)?)
            .collect(),
        deck: PathBuf::from(sigma::TEMPLATE),
        seeds: plan.seeds(1, count).into_iter().collect(),
        points: workers::point_digest(&output::point_list(plan)),
    };
    let outcome: workers::Outcome<Row> = workers::run(&command, folder, count, jobs, label)?;
    sigma::check_complete(&outcome.rows, plan, count).with_context(|| format!("{label}: the run is incomplete"))?;
    Ok(outcome.rows)
}

/// The command line of this process, as a record gives it.
pub fn command_line() -> String {
    let arguments: Vec<String> = std::env::args().skip(1).collect();
    std::iter::once("igrav".to_string()).chain(arguments).collect::<Vec<_>>().join(" ")
}

#[cfg(test)]
mod tests {
    use super::*;

    fn record() -> RunRecord {
        let text = std::fs::read_to_string("baselines/cells_tt/run.json").expect("the committed cell baseline");
        serde_json::from_str(&text).unwrap()
    }

    #[test]
    fn names_are_plain_words_other_than_the_baseline() {
        for name in ["reltol_1e-4", "mismatch_1.3", "gear"] {
            check_name(name).unwrap();
        }
        for name in ["", "a/b", "a b", ".hidden", BASELINE] {
            assert!(check_name(name).is_err(), "{name}");
        }
    }

    #[test]
    fn candidate_takes_the_baseline_arcs_or_the_named_cells() {
        let baseline = record();
        let all = candidate_arcs(&baseline, "tt", None).unwrap();
        assert_eq!(all.len(), baseline.cells.len());
        let first = baseline.cells[0].cell.clone();
        let one = candidate_arcs(&baseline, "tt", Some(&[first.clone()])).unwrap();
        assert_eq!(one, vec![(first.clone(), baseline.cells[0].arc.clone())]);
        assert!(candidate_arcs(&baseline, "ss", None).unwrap_err().to_string().contains("not at ss"));
        assert!(format!("{:#}", candidate_arcs(&baseline, "tt", Some(&["nokit_inv".to_string()])).unwrap_err()).contains("no cell nokit_inv"));
        assert!(candidate_arcs(&baseline, "tt", Some(&[first.clone(), first])).unwrap_err().to_string().contains("twice"));
        assert!(candidate_arcs(&baseline, "tt", Some(&[])).is_err());
    }
}
