// Liberty files of one corner

use std::path::Path;

use anyhow::{Context, Result};

use super::Views;
use crate::config::Config;
use crate::inputs::DIGEST_MARK;
use crate::kit::header::Header;
use crate::kit::Kit;
use crate::samples;

fn write(out: &Path, text: &str) -> Result<()> {
    if let Some(folder) = out.parent() {
        std::fs::create_dir_all(folder)?;
    }
    samples::write_atomic(out, text.as_bytes())
}

/// Library header of a corner, with the generator named in its first line.
pub fn write_header_file(config: &Config, corner: &str, out: &Path) -> Result<()> {
    let kit = Kit::open(&config.kit)?;
    let entry = config.corner(corner)?;
    let header = Header::read(&kit.liberty(&entry.liberty))?;
    let mut text = format!(
        "/* Written by igrav (make lib) from its own ngspice runs at the {corner} corner.\n   Units, thresholds and conditions follow the kit's {} header. */\n",
        header.library
    );
    text.push_str(&super::header_text(&header, &format!("igrav_lpflow_{corner}"))?);
    write(out, &text)
}

/// One cell group from the cell's samples, with the generator and the digest of its inputs in its first lines.
pub fn write_cell_file(config: &Config, corner: &str, cell: &str, samples_path: &Path, out: &Path, views: Views, inputs: &str) -> Result<()> {
    let kit = Kit::open(&config.kit)?;
    let entry = config.corner(corner)?;
    let liberty = kit.liberty(&entry.liberty);
    let header = Header::read(&liberty)?;
    let structure = crate::kit::liberty::read_cell(&liberty, cell)?;
    let (width, height) = crate::kit::lef::cell_size(&kit.cell_lef(), cell)?;
    let rows = samples::read(samples_path)?;
    let count = match views {
        Views::Sigma => config.monte_carlo.samples,
        Views::NominalOnly => 0,
    };
    samples::check_plan(&rows, count, |sample| config.seed(sample))
        .with_context(|| format!("{} does not hold the {count} samples and seeds of the configuration", samples_path.display()))?;
    let tables = match views {
        Views::Sigma => "Its NLDM tables hold the nominal sample and its LVF tables the spread of the Monte Carlo.",
        Views::NominalOnly => "It holds the nominal NLDM tables alone, with no LVF tables.",
    };
    let mut text = format!(
        "    /* Written by igrav liberty (make lib) from its own ngspice runs of {cell} at the {corner} corner.\n       {tables}\n       {DIGEST_MARK}{inputs} */\n"
    );
    text.push_str(&super::cell_text(&structure, &rows, &header, width * height, views).with_context(|| format!("{cell} at {corner}"))?);
    write(out, &text)
}
