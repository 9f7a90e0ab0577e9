pub mod bench;
pub mod check;
pub mod charge;
pub mod circuit;
pub mod complex;
pub mod equations;
pub mod gmid;
pub mod layout;
pub mod noise;
pub mod pdk;
pub mod predict;
pub mod sizing;
pub mod spec;

use anyhow::{Context, Result};
use std::path::Path;

/// Writes through a temporary file, so that a failed step leaves nothing half-written
pub fn write_atomic(path: &Path, text: &str) -> Result<()> {
    if let Some(dir) = path.parent() {
        std::fs::create_dir_all(dir).with_context(|| format!("creating {}", dir.display()))?;
    }
    let partial = path.with_extension("partial");
    std::fs::write(&partial, text).with_context(|| format!("writing {}", partial.display()))?;
    std::fs::rename(&partial, path).with_context(|| format!("moving to {}", path.display()))?;
    Ok(())
}
