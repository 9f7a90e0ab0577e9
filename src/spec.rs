// Spec files: read with serde, checked for units and ranges.

use crate::layout::input_pair;
use crate::pdk;
use anyhow::{Context, Result, bail};
use serde::Deserialize;
use std::path::Path;

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct SpecFile {
    input_pair: InputPairFile,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct InputPairFile {
    finger_width_um: f64,
    length_um: f64,
    fingers: usize,
}

/// Input pair sizes in nm on the grid; `fingers` is per device
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct InputPairSpec {
    pub finger_width_nm: i64,
    pub length_nm: i64,
    pub fingers: usize,
}

pub const MAX_FINGER_WIDTH_NM: i64 = 20_000;
pub const MAX_LENGTH_NM: i64 = 10_000;
pub const MAX_FINGERS: usize = 64;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Spec {
    pub input_pair: InputPairSpec,
}

fn to_grid(path: &Path, key: &str, um: f64) -> Result<i64> {
    if !um.is_finite() || um <= 0.0 {
        bail!("{}: {key} = {um} must be a positive length in um", path.display());
    }
    let nm = um * 1000.0;
    let snapped = (nm / pdk::GRID as f64).round() as i64 * pdk::GRID;
    if (nm - snapped as f64).abs() > 1e-6 {
        bail!(
            "{}: {key} = {um} um is not on the {} nm grid",
            path.display(),
            pdk::GRID
        );
    }
    Ok(snapped)
}

pub fn parse(path: &Path, text: &str) -> Result<Spec> {
    let file: SpecFile = toml::from_str(text).with_context(|| format!("{}: not a valid spec file", path.display()))?;
    let pair = &file.input_pair;
    let width = to_grid(path, "input_pair.finger_width_um", pair.finger_width_um)?;
    let length = to_grid(path, "input_pair.length_um", pair.length_um)?;
    let min_width = input_pair::min_finger_width();
    if !(min_width..=MAX_FINGER_WIDTH_NM).contains(&width) {
        bail!(
            "{}: input_pair.finger_width_um = {} is outside {} to {} um",
            path.display(),
            pair.finger_width_um,
            min_width as f64 / 1000.0,
            MAX_FINGER_WIDTH_NM as f64 / 1000.0
        );
    }
    if !(pdk::POLY_WIDTH.nm..=MAX_LENGTH_NM).contains(&length) {
        bail!(
            "{}: input_pair.length_um = {} is outside {} ({}) to {} um",
            path.display(),
            pair.length_um,
            pdk::POLY_WIDTH.nm as f64 / 1000.0,
            pdk::POLY_WIDTH.name,
            MAX_LENGTH_NM as f64 / 1000.0
        );
    }
    if pair.fingers == 0 || pair.fingers % 4 != 0 || pair.fingers > MAX_FINGERS {
        bail!(
            "{}: input_pair.fingers = {} must be a multiple of 4 up to {} (two rows of two-finger units)",
            path.display(),
            pair.fingers,
            MAX_FINGERS
        );
    }
    Ok(Spec {
        input_pair: InputPairSpec {
            finger_width_nm: width,
            length_nm: length,
            fingers: pair.fingers,
        },
    })
}

pub fn load(path: &Path) -> Result<Spec> {
    let text = std::fs::read_to_string(path).with_context(|| format!("reading spec file {}", path.display()))?;
    parse(path, &text)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn spec(width: &str, length: &str, fingers: &str) -> Result<Spec> {
        let text = format!("[input_pair]\nfinger_width_um = {width}\nlength_um = {length}\nfingers = {fingers}\n");
        parse(Path::new("test.toml"), &text)
    }

    #[test]
    fn placeholder_sizes_parse() {
        let s = spec("2.0", "0.5", "8").unwrap();
        assert_eq!(
            s.input_pair,
            InputPairSpec {
                finger_width_nm: 2000,
                length_nm: 500,
                fingers: 8
            }
        );
    }

    #[test]
    fn limits_hold_at_their_edges() {
        assert!(spec("1.24", "0.15", "4").is_ok());
        assert!(spec("1.235", "0.5", "8").is_err());
        assert!(spec("2", "0.145", "8").is_err());
        assert!(spec("20", "10", "64").is_ok());
        assert!(spec("20.005", "0.5", "8").is_err());
        assert!(spec("2", "10.005", "8").is_err());
        assert!(spec("2", "0.5", "68").is_err());
    }

    #[test]
    fn bad_values_fail() {
        assert!(spec("2.0", "0.5", "6").is_err());
        assert!(spec("2.0", "0.5", "0").is_err());
        assert!(spec("2.002", "0.5", "8").is_err());
        assert!(spec("-2", "0.5", "8").is_err());
        assert!(spec("nan", "0.5", "8").is_err());
    }

    #[test]
    fn garbled_or_incomplete_files_fail() {
        let path = Path::new("test.toml");
        assert!(parse(path, "[input_pair]\nfinger_width_um = 2.0\n").is_err());
        assert!(parse(path, "[input_pair\nfinger_width_um = 2.0").is_err());
        assert!(
            parse(
                path,
                "[input_pair]\nfinger_width_um = 2.0\nlength_um = 0.5\nfingers = 8\nwidth = 1\n"
            )
            .is_err()
        );
        assert!(load(Path::new("tests/cases/no_such_spec.toml")).is_err());
    }
}
