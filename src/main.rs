// igrav command

use std::path::PathBuf;

use anyhow::Result;
use clap::{Parser, Subcommand};

use igrav::config::Config;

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
    },
    /// Write one cell group from its samples.csv
    Liberty {
        #[arg(long)]
        corner: String,
        #[arg(long)]
        cell: String,
        /// default: build/cells/CORNER/CELL/samples.csv
        #[arg(long)]
        samples: Option<PathBuf>,
        /// default: build/lib/CORNER/cells/CELL.lib
        #[arg(long)]
        out: Option<PathBuf>,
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
    Cells,
    /// Time the session method against one ngspice -b deck per sample
    CompareBatch {
        #[arg(long)]
        corner: String,
        #[arg(long)]
        cell: String,
        #[arg(long, default_value_t = 5)]
        samples: u32,
    },
    /// Run a range of samples in one session (started by `cell`)
    #[command(hide = true)]
    CellWorker {
        #[arg(long)]
        setup: PathBuf,
        #[arg(long)]
        first: u32,
        #[arg(long)]
        last: u32,
        #[arg(long)]
        folder: PathBuf,
        /// digest of what the worker runs, kept in its record
        #[arg(long)]
        digest: String,
    },
}

fn main() -> Result<()> {
    let cli = Cli::parse();
    let config = Config::read(&cli.config)?;
    match cli.command {
        Step::Cell { corner, cell, jobs: requested } => {
            let jobs = igrav::config::jobs(requested, std::env::var_os("IGRAV_JOBS").as_deref())?;
            igrav::cell::characterise(&config, &cli.config, &cli.build, &corner, &cell, jobs)?;
        }
        Step::Liberty { corner, cell, samples, out } => {
            let samples = samples.unwrap_or_else(|| cli.build.join("cells").join(&corner).join(&cell).join("samples.csv"));
            let out = out.unwrap_or_else(|| cli.build.join("lib").join(&corner).join("cells").join(format!("{cell}.lib")));
            igrav::liberty::write_cell_file(&config, &corner, &cell, &samples, &out)?;
            eprintln!("{cell} {corner}: wrote {}", out.display());
        }
        Step::Header { corner, out } => {
            let out = out.unwrap_or_else(|| cli.build.join("lib").join(&corner).join("header.lib"));
            igrav::liberty::write_header_file(&config, &corner, &out)?;
            eprintln!("{corner}: wrote {}", out.display());
        }
        Step::Cells => {
            for cell in &config.cells.names {
                println!("{cell}");
            }
        }
        Step::CompareBatch { corner, cell, samples } => {
            let run = cli.build.join("runs").join(format!("cell-{corner}-{cell}"));
            let (session, batch) = igrav::cell::batch::compare(&config, &run.join("setup.json"), samples, &run.join("batch"))?;
            println!(
                "{cell} {corner}: nominal and {samples} samples, session {session:.1} s, batch {batch:.1} s, ratio {:.2}",
                batch / session
            );
        }
        Step::CellWorker { setup, first, last, folder, digest } => {
            igrav::cell::worker(&config, &setup, first, last, &folder, &digest)?;
        }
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
