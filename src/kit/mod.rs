// Process kit facts

pub mod bins;
pub mod header;
pub mod lef;
pub mod liberty;
pub mod models;
pub mod netlist;
pub mod provenance;
pub mod revision;

use std::path::{Path, PathBuf};

use anyhow::{bail, Result};
use serde::{Deserialize, Serialize};

/// The kit and the files IGRAV reads from it.
#[derive(Debug, Clone)]
pub struct Kit {
    pub name: String,
    pub root: PathBuf,
}

/// One characterisation corner and the kit files that define it.
#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
pub struct Corner {
    pub name: String,
    /// section of the model library, e.g. "tt"
    pub section: String,
    /// kit Liberty whose header sets units, thresholds and conditions
    pub liberty: String,
}

impl Kit {
    /// Opens a kit under PDK_ROOT. Only sky130A is known.
    pub fn open(name: &str) -> Result<Kit> {
        Kit::open_at(name, &provenance::pdk_root())
    }

    pub fn open_at(name: &str, pdk_root: &Path) -> Result<Kit> {
        if name != "sky130A" {
            bail!("unknown kit {name}: IGRAV reads sky130A only");
        }
        let root = pdk_root.join(name);
        if !root.is_dir() {
            bail!("kit {name} not found at {}", root.display());
        }
        Ok(Kit { name: name.to_string(), root })
    }

    pub fn model_library(&self) -> PathBuf {
        self.root.join("libs.tech/combined/sky130.lib.spice")
    }

    pub fn cell_spice(&self) -> PathBuf {
        self.root.join("libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
    }

    pub fn cell_lef(&self) -> PathBuf {
        self.root.join("libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef")
    }

    pub fn liberty(&self, file: &str) -> PathBuf {
        self.root.join("libs.ref/sky130_fd_sc_hd/lib").join(file)
    }
}

/// Reads a kit file, naming it when it is missing.
pub fn read_kit_file(path: &Path) -> Result<String> {
    match std::fs::read_to_string(path) {
        Ok(text) => Ok(text),
        Err(error) => bail!("kit file {} cannot be read: {error}", path.display()),
    }
}
