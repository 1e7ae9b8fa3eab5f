// igrav command

use std::path::PathBuf;

use anyhow::Result;
use clap::{Parser, Subcommand};

use igrav::config::Config;

#[derive(Parser)]
#[command(name = "igrav", about = "Device variation and LVF sigma bench for the sky130 lpflow cells")]
struct Cli {
    #[arg(long, default_value = "config/igrav.toml")]
    config: PathBuf,
    #[arg(long, default_value = "build")]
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
    },
}

fn jobs(requested: Option<u32>) -> u32 {
    requested
        .or_else(|| std::env::var("IGRAV_JOBS").ok().and_then(|text| text.parse().ok()))
        .unwrap_or_else(|| std::thread::available_parallelism().map(|count| count.get() as u32).unwrap_or(1))
}

fn main() -> Result<()> {
    let cli = Cli::parse();
    let config = Config::read(&cli.config)?;
    match cli.command {
        Step::Cell { corner, cell, jobs: requested } => {
            igrav::cell::characterise(&config, &cli.config, &cli.build, &corner, &cell, jobs(requested))?;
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
        Step::CompareBatch { corner, cell, samples } => {
            let run = cli.build.join("runs").join(format!("cell-{corner}-{cell}"));
            let (session, batch) = igrav::cell::batch::compare(&config, &run.join("setup.json"), samples, &run.join("batch"))?;
            println!(
                "{cell} {corner}: nominal and {samples} samples, session {session:.1} s, batch {batch:.1} s, ratio {:.2}",
                batch / session
            );
        }
        Step::CellWorker { setup, first, last, folder } => {
            igrav::cell::worker(&config, &setup, first, last, &folder)?;
        }
    }
    Ok(())
}
