use super::{Grid, MIM_SIDES_UM, NOISE_FREQUENCIES_HZ, RES_LENGTHS_UM, RES_WIDTHS_UM, TEMPERATURES, decimal};
use anyhow::{Context, Result, bail};
use std::fmt::Write;
use std::path::Path;

/// Stamp of the grid a deck folder was swept on, written once its deck has run
pub const STAMP_FILE: &str = "grid.txt";

// GRID STAMPS
/// Name of a grid of this brusize, `custom` for any other
pub fn grid_name(grid: &Grid) -> &'static str {
    if *grid == Grid::full() {
        "full"
    } else if *grid == Grid::slice() {
        "slice"
    } else {
        "custom"
    }
}

fn list(values: &[f64]) -> String {
    values.iter().map(|value| decimal(*value)).collect::<Vec<_>>().join(" ")
}

pub fn grid_stamp(grid: &Grid) -> String {
    let mut text = String::new();
    let out = &mut text;
    writeln!(out, "grid {}", grid_name(grid)).unwrap();
    writeln!(out, "lengths_um {}", list(&grid.lengths_um)).unwrap();
    writeln!(out, "widths_um {}", list(&grid.widths_um)).unwrap();
    writeln!(
        out,
        "vgs_v 0 to {} by {}",
        decimal(grid.vgs_stop),
        decimal(grid.vgs_step)
    )
    .unwrap();
    writeln!(
        out,
        "vds_v 0 to {} by {}",
        decimal(grid.vds_stop),
        decimal(grid.vds_step)
    )
    .unwrap();
    writeln!(out, "vsb_v {}", list(&grid.vsb)).unwrap();
    writeln!(
        out,
        "noise_vgs_v 0 to {} by {}",
        decimal(grid.vgs_stop),
        decimal(grid.noise_vgs_step)
    )
    .unwrap();
    writeln!(out, "noise_vds_v {}", list(&grid.noise_vds)).unwrap();
    writeln!(out, "noise_hz {}", list(&NOISE_FREQUENCIES_HZ)).unwrap();
    text
}

/// Stamp of the passive decks, which sweep the same structures for the full tables and the slice
pub fn passives_stamp() -> String {
    let temperatures: Vec<f64> = TEMPERATURES.iter().map(|temp_c| *temp_c as f64).collect();
    let mut text = String::new();
    let out = &mut text;
    writeln!(out, "grid passives").unwrap();
    writeln!(out, "res_widths_um {}", list(&RES_WIDTHS_UM)).unwrap();
    writeln!(out, "res_lengths_um {}", list(&RES_LENGTHS_UM)).unwrap();
    writeln!(out, "mim_sides_um {}", list(&MIM_SIDES_UM)).unwrap();
    writeln!(out, "temperatures_c {}", list(&temperatures)).unwrap();
    text
}

/// A stamp in words, such as `the slice grid`. A stamp of no known grid is named by its first line
/// that the stamp the reader needs does not hold.
fn label(stamp: &str, needed: &str) -> String {
    let known = [
        ("full", grid_stamp(&Grid::full())),
        ("slice", grid_stamp(&Grid::slice())),
        ("passive", passives_stamp()),
    ];
    if let Some((name, _)) = known.iter().find(|(_, text)| text == stamp) {
        return format!("the {name} grid");
    }
    let differing = stamp
        .lines()
        .find(|line| !needed.lines().any(|own| own == *line))
        .or_else(|| stamp.lines().next())
        .unwrap_or_default();
    format!("a grid this brusize does not know ('{differing}')")
}

/// The command that makes a tables folder
pub fn mend(dir: &Path, grid: &Grid) -> String {
    if grid_name(grid) == "slice" {
        format!("run `brusize tables --slice --out {}` to make them", dir.display())
    } else {
        format!(
            "run `brusize tables --out {}` (or `make tables` for build/gmid) to make them",
            dir.display()
        )
    }
}

// CHECK
/// Refuses a tables folder unless every deck folder holds the stamp expected of it. The
/// expectations are pairs of deck name and stamp.
pub fn check(dir: &Path, expected: &[(String, String)], mend: &str) -> Result<()> {
    if !dir.is_dir() {
        bail!("{}: no gm/ID tables folder; {mend}", dir.display());
    }

    let missing: Vec<&str> = expected
        .iter()
        .map(|(name, _)| name.as_str())
        .filter(|name| !dir.join(name).is_dir())
        .collect();
    match missing[..] {
        [] => {}
        [name] => bail!("{}: missing deck folder; {mend}", dir.join(name).display()),
        _ => bail!("{}: missing deck folders {}; {mend}", dir.display(), missing.join(", ")),
    }

    let mut found = Vec::new();
    let mut unstamped = Vec::new();
    for (name, _) in expected {
        let path = dir.join(name).join(STAMP_FILE);
        match std::fs::read_to_string(&path) {
            Ok(text) => found.push(text),
            Err(error) if error.kind() == std::io::ErrorKind::NotFound => unstamped.push(name.as_str()),
            Err(error) => return Err(error).with_context(|| format!("reading {}", path.display())),
        }
    }
    let older = format!("so the tables come from an older brusize; {mend}");
    match unstamped[..] {
        [] => {}
        [name] => bail!("{}: no grid stamp, {older}", dir.join(name).join(STAMP_FILE).display()),
        _ => bail!(
            "{}: no grid stamp ({STAMP_FILE}) in {}, {older}",
            dir.display(),
            unstamped.join(", ")
        ),
    }

    // Folders that should share a stamp are judged together, so a message names all of them
    let mut stamps: Vec<&str> = Vec::new();
    for (_, stamp) in expected {
        if !stamps.contains(&stamp.as_str()) {
            stamps.push(stamp);
        }
    }
    for stamp in stamps {
        let members: Vec<(&str, &str)> = expected
            .iter()
            .zip(&found)
            .filter(|((_, own), _)| own == stamp)
            .map(|((name, _), text)| (name.as_str(), text.as_str()))
            .collect();
        if members.iter().all(|(_, text)| *text == stamp) {
            continue;
        }
        let mut groups: Vec<(&str, Vec<&str>)> = Vec::new();
        for (name, text) in members {
            match groups.iter_mut().find(|(group, _)| *group == text) {
                Some((_, names)) => names.push(name),
                None => groups.push((text, vec![name])),
            }
        }
        groups.sort_by_key(|(text, _)| *text == stamp);
        let sources: Vec<String> = groups
            .iter()
            .map(|(text, names)| format!("{} from {}", names.join(", "), label(text, stamp)))
            .collect();
        let found = match groups.as_slice() {
            [(text, names)] => format!("the tables of {} come from {}", names.join(", "), label(text, stamp)),
            _ => format!("the tables come from different grids ({})", sources.join("; ")),
        };
        bail!(
            "{}: {found}, where the reader needs {}; {mend}",
            dir.display(),
            label(stamp, stamp)
        );
    }
    Ok(())
}

// KIT STAMP
/// Name and resolved folder of the kit, the one input of the tables outside brusize
pub fn kit_stamp(kit: &str, kit_dir: &Path) -> Result<String> {
    let folder = super::run::check_kit(kit_dir)?;
    Ok(format!("kit {kit}\nfolder {}\n", folder.display()))
}

/// Writes a file only when its text changes, so that make sees a newer file only then. True when
/// the file was written.
pub fn write_if_different(path: &Path, text: &str) -> Result<bool> {
    if std::fs::read_to_string(path).is_ok_and(|old| old == text) {
        return Ok(false);
    }
    crate::write_atomic(path, text)?;
    Ok(true)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn stamps_name_their_grid() {
        let full = grid_stamp(&Grid::full());
        assert!(full.starts_with("grid full\nlengths_um 0.15 0.18 0.25 "));
        assert!(full.contains("\nwidths_um 0.42 1 2 5 100\n"));
        assert!(grid_stamp(&Grid::slice()).contains("\nwidths_um 1 2 5\nvgs_v 0 to 1.95 by 0.025\n"));
        assert!(grid_stamp(&Grid::slice()).contains("\nvds_v 0 to 1.8 by 0.45\nvsb_v 0 0.3\n"));
        assert_eq!(label(&grid_stamp(&Grid::slice()), &full), "the slice grid");
        assert_eq!(label(&passives_stamp(), &full), "the passive grid");
        assert_eq!(
            label("grid full\nlengths_um 1\n", &full),
            "a grid this brusize does not know ('lengths_um 1')"
        );
        assert_eq!(label("", &full), "a grid this brusize does not know ('')");
    }

    #[test]
    fn a_stamp_of_other_widths_is_named_by_its_widths() {
        let full = grid_stamp(&Grid::full());
        let other = full.replace("widths_um 0.42 1 2 5 100\n", "widths_um 0.42 1 2 4 100\n");
        assert_eq!(
            label(&other, &full),
            "a grid this brusize does not know ('widths_um 0.42 1 2 4 100')"
        );
        let single = full.replace("widths_um 0.42 1 2 5 100\n", "") + "width_um 5\n";
        assert_eq!(label(&single, &full), "a grid this brusize does not know ('width_um 5')");
    }

    #[test]
    fn a_stamp_is_rewritten_only_when_it_changes() {
        let dir = std::env::temp_dir().join(format!("gmid-stamp-{}", std::process::id()));
        let path = dir.join("kit.txt");
        let _ = std::fs::remove_dir_all(&dir);
        let modified = || std::fs::metadata(&path).unwrap().modified().unwrap();
        let age = || {
            let file = std::fs::File::options().append(true).open(&path).unwrap();
            file.set_modified(std::time::SystemTime::now() - std::time::Duration::from_secs(3600))
                .unwrap();
        };

        assert!(write_if_different(&path, "kit sky130A\n").unwrap());
        age();
        let before = modified();
        assert!(!write_if_different(&path, "kit sky130A\n").unwrap());
        assert_eq!(modified(), before);
        assert!(write_if_different(&path, "kit nokit\n").unwrap());
        assert!(modified() > before);
        assert_eq!(std::fs::read_to_string(&path).unwrap(), "kit nokit\n");
        std::fs::remove_dir_all(&dir).unwrap();
    }
}
