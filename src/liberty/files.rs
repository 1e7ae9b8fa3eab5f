// Liberty files of one corner

use std::path::Path;

use anyhow::{Context, Result};

use crate::config::Config;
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

/// One cell group from the cell's samples.
pub fn write_cell_file(config: &Config, corner: &str, cell: &str, samples_path: &Path, out: &Path) -> Result<()> {
    let kit = Kit::open(&config.kit)?;
    let entry = config.corner(corner)?;
    let liberty = kit.liberty(&entry.liberty);
    let header = Header::read(&liberty)?;
    let structure = crate::kit::liberty::read_cell(&liberty, cell)?;
    let (width, height) = crate::kit::lef::cell_size(&kit.cell_lef(), cell)?;
    let rows = samples::read(samples_path)?;
    samples::check_plan(&rows, config.monte_carlo.samples, |sample| config.seed(sample)).with_context(|| {
        format!(
            "{} does not hold the {} samples and seeds of the configuration",
            samples_path.display(),
            config.monte_carlo.samples
        )
    })?;
    let text = super::cell_text(&structure, &rows, &header, width * height).with_context(|| format!("{cell} at {corner}"))?;
    write(out, &text)
}
