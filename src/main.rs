// igrav command

use std::io::Write;
use std::path::PathBuf;
use std::process::ExitCode;

use anyhow::{bail, Context, Result};
use clap::{Args, Parser, Subcommand};

use igrav::candidate;
use igrav::config::Config;
use igrav::inputs;
use igrav::liberty::Views;
use igrav::workers;

#[derive(Parser)]
#[command(name = "igrav", about = "Device variation and LVF sigma bench for the sky130 lpflow cells")]
struct Cli {
    /// configuration file
    #[arg(long, global = true, default_value = "config/igrav.toml")]
    config: PathBuf,
    /// folder of the generated files
    #[arg(long, global = true, default_value = "build")]
    build: PathBuf,
    #[command(subcommand)]
    command: Step,
}

#[derive(Subcommand)]
enum Step {
    /// Characterise one cell at one corner into samples.csv
    Cell {
        #[arg(long)]
        corner: String,
        #[arg(long)]
        cell: String,
        /// worker processes (default: IGRAV_JOBS or the core count)
        #[arg(long)]
        jobs: Option<u32>,
        /// run the nominal phase alone, for a file of nominal tables with no LVF
        #[arg(long)]
        nominal_only: bool,
    },
    /// Write one cell group from its samples.csv
    Liberty {
        #[arg(long)]
        corner: String,
        #[arg(long)]
        cell: String,
        /// default: build/cells/CORNER/CELL/samples.csv, with its bench.json beside it
        #[arg(long)]
        samples: Option<PathBuf>,
        /// default: build/lib/CORNER/cells/CELL.lib
        #[arg(long)]
        out: Option<PathBuf>,
        /// write the nominal tables alone, from the samples of `cell --nominal-only`
        #[arg(long)]
        nominal_only: bool,
    },
    /// Print the digest of what a cell's samples, cell file, sigma reference or cell baseline depends on
    Digest {
        #[arg(long)]
        corner: String,
        #[arg(long)]
        cell: String,
        /// bench, library, reference or baseline
        #[arg(long, default_value = "library")]
        kind: String,
    },
    /// Write the library header of one corner from the kit's header
    Header {
        #[arg(long)]
        corner: String,
        /// default: build/lib/CORNER/header.lib
        #[arg(long)]
        out: Option<PathBuf>,
    },
    /// List the configured cells, one a line
    Cells {
        /// print the cell lists, the library corners and the source lists as make variables
        #[arg(long)]
        makefile: bool,
    },
    /// Time the session method against one ngspice -b deck per sample
    CompareBatch {
        #[arg(long)]
        corner: String,
        #[arg(long)]
        cell: String,
        #[arg(long, default_value_t = 5)]
        samples: u32,
    },
    /// Measure the device metrics of one corner and seed set into samples.csv
    Devices {
        #[arg(long)]
        corner: String,
        /// seed set of devices.seed_sets, or fresh for all of devices.fresh_sets in one run
        #[arg(long, default_value = "A")]
        set: String,
        /// ngspice option added to the deck's .option line, as KEY=VALUE (repeatable)
        #[arg(long = "option", value_name = "KEY=VALUE")]
        options: Vec<String>,
        /// model library in place of the kit's, e.g. a model revision's sky130.lib.spice
        #[arg(long, value_name = "PATH")]
        model_library: Option<PathBuf>,
        /// output folder under build/devices/CORNER (default: the set; needed with --option and --model-library)
        #[arg(long)]
        name: Option<String>,
        /// worker processes (default: IGRAV_JOBS or the core count)
        #[arg(long)]
        jobs: Option<u32>,
    },
    /// Copy the corner's model library with one parameter of one model card changed
    ModelRevision {
        #[arg(long)]
        corner: String,
        /// model card, e.g. nshort_model.48
        #[arg(long)]
        model: String,
        /// parameter of the card, e.g. vth0
        #[arg(long)]
        parameter: String,
        /// amount added to the parameter's value
        #[arg(long, allow_negative_numbers = true)]
        add: f64,
        /// folder of the copy, e.g. build/revisions/NAME
        #[arg(long)]
        out: PathBuf,
    },
    /// Compare the device metrics with an independent ngspice -b deck using .measure
    DeviceCheck {
        #[arg(long)]
        corner: String,
        #[arg(long, default_value = "A")]
        set: String,
    },
    /// Run the independent sigma reference of one cell at its unseen points
    SigmaReference {
        #[arg(long)]
        corner: String,
        #[arg(long)]
        cell: String,
        /// worker processes (default: IGRAV_JOBS or the core count)
        #[arg(long)]
        jobs: Option<u32>,
    },
    /// Run the first arc of every cell at the corners of its bench grid into the cell baseline
    CellBaseline {
        #[arg(long)]
        corner: String,
        /// default: baselines/cells_CORNER
        #[arg(long)]
        out: Option<PathBuf>,
        /// worker processes (default: IGRAV_JOBS or the core count)
        #[arg(long)]
        jobs: Option<u32>,
    },
    /// Run a cell candidate at the points of the cell baseline
    Candidate {
        #[arg(long)]
        corner: String,
        /// name of the case, which names its folder
        #[arg(long)]
        name: String,
        /// folder of the cell baseline, whose run.json gives the arcs, points and edge times
        #[arg(long)]
        baseline: PathBuf,
        /// simulator option set after every reset, as KEY=VALUE (repeatable)
        #[arg(long = "option", value_name = "KEY=VALUE")]
        options: Vec<String>,
        /// model parameter altered before the first draw, as NAME=VALUE (repeatable)
        #[arg(long = "param", value_name = "NAME=VALUE")]
        params: Vec<String>,
        /// model library in place of the kit's, holding the corner's plain and _mm sections
        #[arg(long, value_name = "PATH")]
        model_library: Option<PathBuf>,
        /// seed of sample 1 (default: monte_carlo.first_seed)
        #[arg(long)]
        first_seed: Option<u64>,
        /// Monte Carlo samples (default: monte_carlo.samples)
        #[arg(long)]
        samples: Option<u32>,
        /// cells of the baseline to run (default: all)
        #[arg(long, value_delimiter = ',')]
        cells: Option<Vec<String>>,
        /// default: build/candidates/NAME
        #[arg(long)]
        out: Option<PathBuf>,
        /// worker processes (default: IGRAV_JOBS or the core count)
        #[arg(long)]
        jobs: Option<u32>,
    },
    /// Run a range of reference samples with ngspice -b (started by `sigma-reference`)
    #[command(hide = true)]
    SigmaReferenceWorker(Share),
    /// Run a range of device samples in one session (started by `devices`)
    #[command(hide = true)]
    DeviceWorker(Share),
    /// Fit set A of the device samples and derive the drift threshold from set B
    Baseline {
        #[arg(long)]
        corner: String,
        /// default: build/devices/CORNER/A/samples.csv
        #[arg(long)]
        fit: Option<PathBuf>,
        /// default: build/devices/CORNER/B/samples.csv
        #[arg(long)]
        threshold: Option<PathBuf>,
        /// default: baselines/CORNER.json
        #[arg(long)]
        out: Option<PathBuf>,
    },
    /// Judge candidate device samples against a baseline
    Drift {
        baseline: PathBuf,
        candidate: PathBuf,
        /// exit non-zero when any device size drifts
        #[arg(long, conflicts_with_all = ["expect", "expect_bin", "fresh_sets"])]
        fail_on_drift: bool,
        /// exit non-zero when any device size disagrees
        #[arg(long, value_enum, conflicts_with_all = ["expect_bin", "fresh_sets"])]
        expect: Option<igrav::drift::Expectation>,
        /// exit non-zero unless exactly the sizes that select this model card drift (e.g. nshort_model.48)
        #[arg(long, value_name = "MODEL", conflicts_with = "fresh_sets")]
        expect_bin: Option<String>,
        /// read the sizes listed as misses of this case from the pending list (e.g. signoff/pending)
        #[arg(long, value_name = "FILE", conflicts_with = "fresh_sets")]
        misses: Option<PathBuf>,
        /// judge the candidate as fresh sets of the baseline's sample count each, a score and never a gate
        #[arg(long)]
        fresh_sets: bool,
        /// name of the case in the report (default: the candidate's folder)
        #[arg(long)]
        case: Option<String>,
        /// write the verdicts as JSON for the report
        #[arg(long)]
        json: Option<PathBuf>,
    },
    /// Write the drift report from the JSON verdicts of `drift`
    DriftReport {
        #[arg(long, default_value = "reports/drift.md")]
        out: PathBuf,
        /// verdicts of `drift --fresh-sets`, reported as false drifts
        #[arg(long)]
        fresh: Option<PathBuf>,
        #[arg(required = true)]
        cases: Vec<PathBuf>,
    },
    /// Write the regression report of device, cell and corner cases, with one histogram a case
    Report {
        #[arg(long, default_value = "reports/regression.md")]
        out: PathBuf,
        /// folder of the SVG histograms
        #[arg(long, default_value = "reports/regression")]
        figures: PathBuf,
        /// name of the run, given in the first lines
        #[arg(long)]
        run: String,
        /// NAME:KIND:EXPECT:FILE[:FILE][:estimate=VOLTS] (repeatable)
        #[arg(long = "case", value_name = "CASE", required = true)]
        cases: Vec<String>,
    },
    /// Run a range of samples in one session (started by `cell`)
    #[command(hide = true)]
    CellWorker(Share),
}

/// One worker's share of the samples, as its parent starts it
#[derive(Args)]
struct Share {
    /// setup or plan written by the parent
    #[arg(long)]
    setup: PathBuf,
    /// samples to run, for example 1-17,26
    #[arg(long, value_parser = parse_samples)]
    samples: SampleList,
    /// the worker's own folder
    #[arg(long)]
    folder: PathBuf,
    /// folder of the finished samples, shared by the workers of a run
    #[arg(long)]
    finished: PathBuf,
    /// digest of what the worker runs, kept with each sample
    #[arg(long)]
    digest: String,
    /// SHA-256 of the deck, kept with each sample
    #[arg(long)]
    deck_digest: String,
}

#[derive(Clone)]
struct SampleList(Vec<u32>);

fn parse_samples(text: &str) -> Result<SampleList> {
    igrav::workers::parse_sample_list(text).map(SampleList)
}

impl Share {
    fn split(self) -> (PathBuf, workers::Share) {
        let share = workers::Share {
            samples: self.samples.0,
            folder: self.folder,
            finished: self.finished,
            digest: self.digest,
            deck: self.deck_digest,
        };
        (self.setup, share)
    }
}

/// The cell lists, library corners and source lists for the Makefile, so that it keeps no second copy.
fn make_variables(config: &Config) -> Result<String> {
    let root = std::env::current_dir()?;
    let files = |patterns: &[&str]| -> Result<String> {
        Ok(inputs::expand(&root, patterns)?.iter().map(|file| file.display().to_string()).collect::<Vec<_>>().join(" "))
    };
    let mut text = format!("CONFIGURED_CELLS := {}\n", config.cells.names.join(" "));
    text += &format!("LIBRARY_CORNERS := {}\n", config.library.corners.join(" "));
    for corner in &config.library.corners {
        text += &format!("FRESH_CELLS_{corner} := {}\n", config.fresh_cells(corner).join(" "));
        text += &format!("FRESH_REFERENCES_{corner} := {}\n", config.fresh_references(corner).join(" "));
    }
    text += &format!("BENCH_SOURCES := {}\n", files(inputs::BENCH_SOURCES)?);
    text += &format!("WRITER_SOURCES := {}\n", files(inputs::WRITER_SOURCES)?);
    text += &format!("REFERENCE_SOURCES := {}\n", files(inputs::REFERENCE_SOURCES)?);
    text += &format!("CANDIDATE_SOURCES := {}\n", files(inputs::CANDIDATE_SOURCES)?);
    Ok(text)
}

// Print a user error with its context chain and no backtrace, which RUST_BACKTRACE would add to a Result from main.
fn main() -> ExitCode {
    match run() {
        Ok(code) => code,
        Err(error) => {
            let _ = writeln!(std::io::stderr(), "error: {error:#}");
            ExitCode::FAILURE
        }
    }
}

fn run() -> Result<ExitCode> {
    let cli = Cli::parse();

    // The drift steps read no configuration, and the report reads it for a corner case only
    let command = match cli.command {
        command @ (Step::Drift { .. } | Step::DriftReport { .. }) => return drift(command).map(|()| ExitCode::SUCCESS),
        Step::Report { out, figures, run, cases } => return Ok(report(&cli.config, out, figures, run, &cases)),
        command => command,
    };
    let config = Config::read(&cli.config)?;
    match command {
        Step::Cell { corner, cell, jobs: requested, nominal_only } => {
            let jobs = igrav::config::jobs(requested, std::env::var_os("IGRAV_JOBS").as_deref())?;
            let views = if nominal_only { Views::NominalOnly } else { Views::Sigma };
            igrav::cell::characterise(&config, &cli.config, &cli.build, &corner, &cell, jobs, views)?;
        }
        Step::Liberty { corner, cell, samples, out, nominal_only } => {
            let samples = samples.unwrap_or_else(|| cli.build.join("cells").join(&corner).join(&cell).join("samples.csv"));
            let out = out.unwrap_or_else(|| cli.build.join("lib").join(&corner).join("cells").join(format!("{cell}.lib")));
            let views = if nominal_only { Views::NominalOnly } else { Views::Sigma };

            // the samples must come from the inputs there are now
            let root = std::env::current_dir()?;
            let ngspice = inputs::ngspice_version()?;
            let bench = inputs::bench_parts(&config, &root, &corner, &cell, &ngspice)?.digest();
            inputs::check_recorded(&samples.with_file_name("bench.json"), &bench)?;
            let library = inputs::library_parts(&bench, &root, &config)?.digest();
            igrav::liberty::write_cell_file(&config, &corner, &cell, &samples, &out, views, &library)?;
            eprintln!("{cell} {corner}: wrote {}", out.display());
        }
        Step::Digest { corner, cell, kind } => {
            let kind = inputs::Kind::parse(&kind)?;
            if !config.cells.names.contains(&cell) {
                bail!("cell {cell} is not in cells.names of {}", cli.config.display());
            }
            println!("{}", inputs::digest(&config, &std::env::current_dir()?, kind, &corner, &cell)?);
        }
        Step::Header { corner, out } => {
            let out = out.unwrap_or_else(|| cli.build.join("lib").join(&corner).join("header.lib"));
            igrav::liberty::write_header_file(&config, &corner, &out)?;
            eprintln!("{corner}: wrote {}", out.display());
        }
        Step::Cells { makefile: false } => {
            for cell in &config.cells.names {
                println!("{cell}");
            }
        }
        Step::Cells { makefile: true } => print!("{}", make_variables(&config)?),
        Step::CompareBatch { corner, cell, samples } => {
            let run = cli.build.join("runs").join(format!("cell-{corner}-{cell}"));
            let (session, batch) = igrav::cell::batch::compare(&config, &run.join("setup.json"), samples, &run.join("batch"))?;
            println!(
                "{cell} {corner}: nominal and {samples} samples, session {session:.1} s, batch {batch:.1} s, ratio {:.2}",
                batch / session
            );
        }
        Step::Devices { corner, set, options, model_library, name, jobs: requested } => {
            let jobs = igrav::config::jobs(requested, std::env::var_os("IGRAV_JOBS").as_deref())?;
            let variant = igrav::device::Variant::new(&config, &set, name.as_deref(), &options, model_library.as_deref())?;
            igrav::device::characterise(&config, &cli.config, &cli.build, &corner, &set, &variant, jobs)?;
        }
        Step::ModelRevision { corner, model, parameter, add, out } => {
            let section = &config.corner(&corner)?.section;
            let library = igrav::kit::Kit::open(&config.kit)?.model_library();
            let change = igrav::kit::revision::Change { model: &model, parameter: &parameter, add };
            let command =
                format!("igrav model-revision --corner {corner} --model {model} --parameter {parameter} --add {add} --out {}", out.display());
            eprintln!("{model}: copying the folder of {} to {}", library.display(), out.display());
            let revision = igrav::kit::revision::build(&library, section, &change, &out, &command)?;
            eprintln!(
                "{model}: {parameter} {} -> {} in {} line {}, library {}, wrote {}",
                revision.old_value,
                revision.new_value,
                revision.file,
                revision.line,
                revision.library,
                out.join(igrav::kit::revision::RECORD).display()
            );
        }
        Step::DeviceCheck { corner, set } => {
            let report = igrav::device::check::check(&config, &cli.build, &corner, &set)?;
            for line in report.lines() {
                println!("device check {corner}: {line}");
            }
            let misses = report.misses().len();
            if misses > 0 {
                bail!("device check {corner}: {misses} of {} comparisons miss their bound; see {}", report.comparisons.len(), report.path.display());
            }
            println!(
                "device check {corner}: all {} comparisons within bounds in {:.1} s, written to {}",
                report.comparisons.len(),
                report.wall_seconds,
                report.path.display()
            );
        }
        Step::SigmaReference { corner, cell, jobs: requested } => {
            let jobs = igrav::config::jobs(requested, std::env::var_os("IGRAV_JOBS").as_deref())?;
            igrav::sigma::reference(&config, &cli.config, &cli.build, &corner, &cell, jobs)?;
        }
        Step::CellBaseline { corner, out, jobs: requested } => {
            let jobs = igrav::config::jobs(requested, std::env::var_os("IGRAV_JOBS").as_deref())?;
            let out = out.unwrap_or_else(|| PathBuf::from("baselines").join(format!("cells_{corner}")));
            let arcs = candidate::baseline_arcs(&config, &cli.build, &corner)?;
            let target = candidate::Target { name: candidate::BASELINE.to_string(), out, jobs, command: candidate::command_line() };
            candidate::run(&config, &cli.config, &cli.build, &corner, arcs, &candidate::Change::default(), &target)?;
        }
        Step::Candidate { corner, name, baseline, options, params, model_library, first_seed, samples, cells, out, jobs: requested } => {
            let jobs = igrav::config::jobs(requested, std::env::var_os("IGRAV_JOBS").as_deref())?;
            candidate::check_name(&name)?;
            let change = candidate::Change {
                options: candidate::changes::check_options(&options)?,
                params: candidate::changes::parse_params(&params)?,
                model_library,
                first_seed,
                samples,
            };
            let record = candidate::RunRecord::read(&baseline).with_context(|| format!("baseline {}", baseline.display()))?;
            let arcs = candidate::candidate_arcs(&record, &corner, cells.as_deref())?;
            let out = out.unwrap_or_else(|| cli.build.join("candidates").join(&name));
            let target = candidate::Target { name, out, jobs, command: candidate::command_line() };
            candidate::run(&config, &cli.config, &cli.build, &corner, arcs, &change, &target)?;
        }
        Step::SigmaReferenceWorker(share) => {
            let (setup, share) = share.split();
            igrav::sigma::worker(&setup, &share)?;
        }
        Step::DeviceWorker(share) => {
            let (setup, share) = share.split();
            igrav::device::worker(&setup, &share)?;
        }
        Step::Baseline { corner, fit, threshold, out } => {
            config.corner(&corner)?;
            let folder = cli.build.join("devices").join(&corner);
            let fit = fit.unwrap_or_else(|| folder.join("A").join("samples.csv"));
            let threshold = threshold.unwrap_or_else(|| folder.join("B").join("samples.csv"));
            let out = out.unwrap_or_else(|| PathBuf::from("baselines").join(format!("{corner}.json")));
            let set_a = igrav::drift::samples::read(&fit)?;
            let set_b = igrav::drift::samples::read(&threshold)?;
            let provenance = igrav::drift::baseline_provenance(&corner, &fit, &threshold)?;
            let generator = format!("igrav baseline --corner {corner}");
            let baseline = igrav::drift::Baseline::build(&generator, &corner, (&fit, &set_a), (&threshold, &set_b), provenance)?;
            baseline.write(&out)?;
            for device in &baseline.devices {
                let reference = &device.reference;
                eprintln!("{}: s_BA {:.4}, se_BA {:.4}", device.label(), reference.s_ba, reference.se_ba);
            }
            eprintln!("{corner}: wrote {}", out.display());
        }
        Step::Drift { .. } | Step::DriftReport { .. } | Step::Report { .. } => {
            unreachable!("the drift steps and the report run before the configuration is read")
        }
        Step::CellWorker(share) => {
            let (setup, share) = share.split();
            igrav::cell::worker(&config, &setup, &share)?;
        }
    }
    Ok(ExitCode::SUCCESS)
}

/// Exit status 1 when a gated case misses its expectation, 2 when an input is missing or garbled.
fn report(config: &std::path::Path, out: PathBuf, figures: PathBuf, run: String, cases: &[String]) -> ExitCode {
    let written = (|| -> Result<Vec<String>> {
        let texts = cases;
        let cases: Vec<igrav::report::CaseSpec> = cases.iter().map(|case| igrav::report::CaseSpec::parse(case)).collect::<Result<_>>()?;

        // Each side of a semi-deviation holds half of the Monte Carlo samples
        let settings = Config::read(config)?;
        let samples_per_side = match cases.iter().any(|case| case.kind == igrav::report::Kind::Corner) {
            true => Some(settings.monte_carlo.samples as usize / 2),
            false => None,
        };
        let digest = inputs::report_parts(&settings, config, &std::env::current_dir()?, texts)?.digest();
        let command = std::env::args().map(|argument| if argument.contains(' ') { format!("{argument:?}") } else { argument }).collect::<Vec<_>>();
        let command = format!("igrav {}", command[1..].join(" "));
        let request = igrav::report::Request { out, figures, run, command, digest, cases, samples_per_side };
        igrav::report::write(&request)
    })();
    match written {
        Ok(missed) if missed.is_empty() => ExitCode::SUCCESS,
        Ok(missed) => {
            let _ = writeln!(std::io::stderr(), "error: {} gated cases missed their expectation: {}", missed.len(), missed.join(", "));
            ExitCode::from(1)
        }
        Err(error) => {
            let _ = writeln!(std::io::stderr(), "error: {error:#}");
            ExitCode::from(2)
        }
    }
}

fn drift(command: Step) -> Result<()> {
    match command {
        Step::Drift { baseline, candidate, fail_on_drift, expect, expect_bin, misses, fresh_sets, case, json } => {
            let name = case.unwrap_or_else(|| igrav::drift::case_name(&candidate));

            // Judge fresh sets block by block
            if fresh_sets {
                let cases = igrav::drift::Case::run_blocks(&name, &baseline, &candidate)?;
                for case in &cases {
                    print!("{}", case.table());
                }
                let flagged = cases.iter().filter(|case| case.drifted() > 0).count();
                println!("{name}: {flagged} of {} fresh sets flagged at least one size", cases.len());
                if let Some(json) = json {
                    igrav::samples::write_json_atomic(&json, &cases)?;
                    eprintln!("{name}: wrote {}", json.display());
                }
                return Ok(());
            }

            let expected = match (expect, expect_bin) {
                (Some(expect), _) => Some(expect.into()),
                (None, Some(model)) => {
                    let record = igrav::drift::RunRecord::beside(&candidate)?;
                    let read = igrav::drift::Baseline::read(&baseline)?;
                    let sizes = igrav::drift::bin_sizes(&read, &record, &model)?;
                    Some(igrav::drift::Expected::Bin { model, sizes })
                }
                (None, None) => None,
            };
            let mut result = igrav::drift::Case::run(&name, &baseline, &candidate, expected)?;
            if let Some(pending) = &misses {
                result.read_listed(pending)?;
            }
            print!("{}", result.table());
            if let Some(json) = json {
                result.write(&json)?;
                eprintln!("{name}: wrote {}", json.display());
            }
            let (unlisted, stale) = result.gate_failures();
            for device in result.disagreements() {
                if !unlisted.iter().any(|other| other.label() == device.label()) {
                    eprintln!("{name}: listed miss {}: score {:.3} against {:.3}", device.label(), device.score.score, device.score.threshold);
                }
            }
            if !unlisted.is_empty() {
                let names: Vec<String> = unlisted.iter().map(|device| device.label()).collect();
                bail!("{name}: {} device sizes disagree with the expectation: {}", unlisted.len(), names.join(", "));
            }
            if !stale.is_empty() {
                bail!("{name}: the pending list names misses that now agree with the expectation: {}", stale.join(", "));
            }
            if fail_on_drift && result.drifted() > 0 {
                bail!("{name}: {} of {} device sizes drifted", result.drifted(), result.devices.len());
            }
        }
        Step::DriftReport { out, fresh, cases } => {
            let cases: Vec<igrav::drift::Case> = cases.iter().map(|path| igrav::drift::Case::read(path)).collect::<Result<_>>()?;
            let fresh = match &fresh {
                Some(path) => igrav::drift::Case::read_blocks(path)?,
                None => Vec::new(),
            };
            let text = igrav::drift::report::write(&cases, &fresh, "make drift")?;
            if let Some(folder) = out.parent().filter(|folder| !folder.as_os_str().is_empty()) {
                std::fs::create_dir_all(folder)?;
            }
            igrav::samples::write_atomic(&out, text.as_bytes())?;
            eprintln!("wrote {}", out.display());
        }
        _ => unreachable!("only the drift steps come here"),
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn global_options_after_the_step() {
        let cli = Cli::try_parse_from([
            "igrav", "liberty", "--corner", "tt", "--cell", "x", "--config", "tests/cases/liberty/igrav.toml", "--build", "b",
        ])
        .unwrap();
        assert_eq!(cli.config, PathBuf::from("tests/cases/liberty/igrav.toml"));
        assert_eq!(cli.build, PathBuf::from("b"));

        let cli = Cli::try_parse_from(["igrav", "--build", "b", "cell", "--corner", "tt", "--cell", "x"]).unwrap();
        assert_eq!(cli.config, PathBuf::from("config/igrav.toml"));
        assert_eq!(cli.build, PathBuf::from("b"));
        assert!(matches!(cli.command, Step::Cell { jobs: None, .. }));
    }

    #[test]
    fn unknown_option_fails() {
        assert!(Cli::try_parse_from(["igrav", "cell", "--corner", "tt", "--cell", "x", "--configuration", "c"]).is_err());
    }
}
