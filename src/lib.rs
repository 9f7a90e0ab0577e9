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

use anyhow::{Context, Result, bail};
use std::path::{Path, PathBuf};

/// Text of an input file; a missing one is named with the step that makes it
pub fn read_input(path: &Path, what: &str, mend: &str) -> Result<String> {
    match std::fs::read_to_string(path) {
        Err(error) if error.kind() == std::io::ErrorKind::NotFound => {
            bail!("no {what} {}; {mend}", path.display())
        }
        result => result.with_context(|| format!("reading {what} {}", path.display())),
    }
}

/// Writes through a temporary file, so that a failed step leaves nothing half-written
pub fn write_atomic(path: &Path, text: &str) -> Result<()> {
    write_all_atomic(&[(path, text.as_bytes())])
}

/// Writes several files together: either every one is replaced or none is, and no temporary file
/// survives a failure
pub fn write_all_atomic(files: &[(&Path, &[u8])]) -> Result<()> {
    for (path, _) in files {
        if path.is_dir() {
            bail!("{} is a folder; give a file name", path.display());
        }
    }
    let mut written: Vec<PathBuf> = Vec::new();
    let staged = files.iter().try_for_each(|(path, bytes)| {
        let partial = partial_name(path);
        written.push(partial.clone());
        stage(path, &partial, bytes)
    });
    if let Err(error) = staged {
        remove_all(&written);
        return Err(error);
    }

    // Old contents of every file but the last are held, so that a rename that fails part way can
    // be undone; a single file needs none
    let old: Vec<Option<Vec<u8>>> = files[..files.len().saturating_sub(1)]
        .iter()
        .map(|(path, _)| std::fs::read(path).ok())
        .collect();
    for (index, ((path, _), partial)) in files.iter().zip(&written).enumerate() {
        if let Err(error) = std::fs::rename(partial, path) {
            remove_all(&written[index..]);
            for ((earlier, _), contents) in files[..index].iter().zip(&old) {
                match contents {
                    Some(bytes) => {
                        let _ = std::fs::write(earlier, bytes);
                    }
                    None => {
                        let _ = std::fs::remove_file(earlier);
                    }
                }
            }
            return Err(error).with_context(|| format!("moving {} to {}", partial.display(), path.display()));
        }
    }
    Ok(())
}

/// The file's own name with `.partial` after it, so that `a.json` and `a.txt` never share one
fn partial_name(path: &Path) -> PathBuf {
    let mut name = path.file_name().unwrap_or_default().to_os_string();
    name.push(".partial");
    path.with_file_name(name)
}

fn stage(path: &Path, partial: &Path, bytes: &[u8]) -> Result<()> {
    if let Some(dir) = path.parent().filter(|dir| !dir.as_os_str().is_empty()) {
        std::fs::create_dir_all(dir).with_context(|| format!("creating {}", dir.display()))?;
    }
    std::fs::write(partial, bytes).with_context(|| format!("writing {}", partial.display()))
}

fn remove_all(paths: &[PathBuf]) {
    for path in paths {
        let _ = std::fs::remove_file(path);
    }
}
