// Spec files: read with serde, checked for units and ranges.

use crate::layout::input_pair;
use crate::pdk;
use anyhow::{Context, Result, bail};
use serde::Deserialize;
use std::path::{Path, PathBuf};

// FRONT-END SPEC FILE
#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct SpecFile {
    kit: String,
    sensor: Sensor,
    clock: Clock,
    references: References,
    integrator: Integrator,
    opamp: OpampTargets,
}

#[derive(Clone, Copy, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Sensor {
    pub c_s0_ff: f64,
    pub wiring_pf: f64,
    pub full_scale_ff: f64, // peak of C_S1 - C_S2
}

#[derive(Clone, Copy, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Clock {
    pub fs_khz: f64,
    pub nonoverlap_ns: f64,
    pub delay_ns: f64,
}

#[derive(Clone, Copy, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct References {
    pub v_agnd: f64,
    pub v_r: f64,
}

#[derive(Clone, Copy, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Integrator {
    pub c_f_pf: f64,
    pub c_fb_pf: f64,
    pub c_c_ff: f64,
}

#[derive(Clone, Copy, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct OpampTargets {
    pub ugbw_mhz: f64,
    pub noise_nv: f64, // input-referred thermal density, nV/rtHz
    pub phase_margin_deg: f64,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Spec {
    pub kit: String,
    pub kit_dir: PathBuf,
    pub sensor: Sensor,
    pub clock: Clock,
    pub references: References,
    pub integrator: Integrator,
    pub opamp: OpampTargets,
}

impl Spec {
    pub fn period_s(&self) -> f64 {
        1e-3 / self.clock.fs_khz
    }
}

/// The kits that brusize draws for; each must lie under PDK_ROOT
pub const KITS: [&str; 1] = ["sky130A"];

// Lowest and highest accepted value of every number, so that a unit slip (pF for fF) is refused
const RANGES: [(&str, f64, f64); 13] = [
    ("sensor.c_s0_ff", 10.0, 1000.0),
    ("sensor.wiring_pf", 0.0, 50.0),
    ("sensor.full_scale_ff", 1.0, 1000.0),
    ("clock.fs_khz", 1.0, 1000.0),
    ("clock.nonoverlap_ns", 1.0, 1000.0),
    ("clock.delay_ns", 1.0, 1000.0),
    ("references.v_agnd", 0.3, 1.5),
    ("references.v_r", 0.3, 1.8),
    ("integrator.c_f_pf", 0.1, 20.0),
    ("integrator.c_fb_pf", 0.1, 20.0),
    ("integrator.c_c_ff", 10.0, 1000.0), // the least MIM square, 2 um a side, holds about 9 fF
    ("opamp.ugbw_mhz", 0.1, 100.0),
    ("opamp.noise_nv", 1.0, 1000.0),
];
const PHASE_MARGIN_RANGE: (f64, f64) = (30.0, 90.0);

fn in_range(path: &Path, key: &str, value: f64, low: f64, high: f64) -> Result<()> {
    if !value.is_finite() || value < low || value > high {
        bail!("{}: {key} = {value} is outside {low} to {high}", path.display());
    }
    Ok(())
}

pub fn parse(path: &Path, text: &str, pdk_root: Option<&Path>) -> Result<Spec> {
    let file: SpecFile = toml::from_str(text).with_context(|| format!("{}: not a valid spec file", path.display()))?;
    let values = [
        file.sensor.c_s0_ff,
        file.sensor.wiring_pf,
        file.sensor.full_scale_ff,
        file.clock.fs_khz,
        file.clock.nonoverlap_ns,
        file.clock.delay_ns,
        file.references.v_agnd,
        file.references.v_r,
        file.integrator.c_f_pf,
        file.integrator.c_fb_pf,
        file.integrator.c_c_ff,
        file.opamp.ugbw_mhz,
        file.opamp.noise_nv,
    ];
    for ((key, low, high), value) in RANGES.iter().zip(values) {
        in_range(path, key, value, *low, *high)?;
    }
    let (low, high) = PHASE_MARGIN_RANGE;
    in_range(path, "opamp.phase_margin_deg", file.opamp.phase_margin_deg, low, high)?;
    if file.references.v_r <= file.references.v_agnd {
        bail!(
            "{}: references.v_r = {} must lie above references.v_agnd = {}",
            path.display(),
            file.references.v_r,
            file.references.v_agnd
        );
    }
    if file.clock.nonoverlap_ns + file.clock.delay_ns >= 0.25e6 / file.clock.fs_khz {
        bail!(
            "{}: clock.nonoverlap_ns + clock.delay_ns take a quarter period or more",
            path.display()
        );
    }

    if !KITS.contains(&file.kit.as_str()) {
        bail!(
            "{}: kit = \"{}\" is not a kit that brusize draws for ({})",
            path.display(),
            file.kit,
            KITS.join(", ")
        );
    }
    let root = match pdk_root {
        Some(root) => root.to_path_buf(),
        None => PathBuf::from(
            std::env::var_os("PDK_ROOT")
                .with_context(|| format!("{}: kit = \"{}\" needs PDK_ROOT to be set", path.display(), file.kit))?,
        ),
    };
    let kit_dir = root.join(&file.kit);
    if !kit_dir.join("libs.tech").is_dir() {
        bail!(
            "{}: kit = \"{}\" is not installed under {}",
            path.display(),
            file.kit,
            root.display()
        );
    }

    Ok(Spec {
        kit: file.kit,
        kit_dir,
        sensor: file.sensor,
        clock: file.clock,
        references: file.references,
        integrator: file.integrator,
        opamp: file.opamp,
    })
}

pub fn load(path: &Path) -> Result<Spec> {
    let text = std::fs::read_to_string(path).with_context(|| format!("reading spec file {}", path.display()))?;
    parse(path, &text, None)
}

// INPUT PAIR SIZES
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

fn to_grid(source: &str, key: &str, um: f64) -> Result<i64> {
    if !um.is_finite() || um <= 0.0 {
        bail!("{source}: {key} = {um} must be a positive length in um");
    }
    let nm = um * 1000.0;
    let snapped = (nm / pdk::GRID as f64).round() as i64 * pdk::GRID;
    if (nm - snapped as f64).abs() > 1e-6 {
        bail!("{source}: {key} = {um} um is not on the {} nm grid", pdk::GRID);
    }
    Ok(snapped)
}

impl InputPairSpec {
    /// Checks sizes given in um against the generator's range; `source` names where they came from
    pub fn from_um(source: &str, finger_width_um: f64, length_um: f64, fingers: usize) -> Result<InputPairSpec> {
        let width = to_grid(source, "input_pair.finger_width_um", finger_width_um)?;
        let length = to_grid(source, "input_pair.length_um", length_um)?;
        let min_width = input_pair::min_finger_width();
        if !(min_width..=MAX_FINGER_WIDTH_NM).contains(&width) {
            bail!(
                "{source}: input_pair.finger_width_um = {finger_width_um} is outside {} to {} um",
                min_width as f64 / 1000.0,
                MAX_FINGER_WIDTH_NM as f64 / 1000.0
            );
        }
        if !(pdk::POLY_WIDTH.nm..=MAX_LENGTH_NM).contains(&length) {
            bail!(
                "{source}: input_pair.length_um = {length_um} is outside {} ({}) to {} um",
                pdk::POLY_WIDTH.nm as f64 / 1000.0,
                pdk::POLY_WIDTH.name,
                MAX_LENGTH_NM as f64 / 1000.0
            );
        }
        if fingers == 0 || fingers % 4 != 0 || fingers > MAX_FINGERS {
            bail!(
                "{source}: input_pair.fingers = {fingers} must be a multiple of 4 up to {MAX_FINGERS} (two rows of two-finger units)"
            );
        }
        Ok(InputPairSpec {
            finger_width_nm: width,
            length_nm: length,
            fingers,
        })
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const GOOD: &str = r#"
kit = "sky130A"

[sensor]
c_s0_ff = 100.0
wiring_pf = 10.0
full_scale_ff = 100.0

[clock]
fs_khz = 64.0
nonoverlap_ns = 50.0
delay_ns = 50.0

[references]
v_agnd = 1.05
v_r = 1.55

[integrator]
c_f_pf = 1.0
c_fb_pf = 1.0
c_c_ff = 100.0

[opamp]
ugbw_mhz = 5.0
noise_nv = 30.0
phase_margin_deg = 60.0
"#;

    /// A kit folder of our own, so that the tests do not depend on where the PDK lies
    fn fake_root() -> PathBuf {
        let root = std::env::temp_dir().join(format!("brusize-spec-{}", std::process::id()));
        std::fs::create_dir_all(root.join("sky130A/libs.tech")).unwrap();
        root
    }

    fn parse_text(text: &str) -> Result<Spec> {
        parse(Path::new("test.toml"), text, Some(&fake_root()))
    }

    fn error(text: &str) -> String {
        format!("{:#}", parse_text(text).unwrap_err())
    }

    #[test]
    fn plan_values_parse() {
        let spec = parse_text(GOOD).unwrap();
        assert_eq!(spec.references.v_agnd, 1.05);
        assert_eq!(spec.integrator.c_fb_pf, 1.0);
        assert!((spec.period_s() - 15.625e-6).abs() < 1e-12);
    }

    #[test]
    fn negative_capacitance_names_its_key() {
        let text = GOOD.replace("c_fb_pf = 1.0", "c_fb_pf = -1.0");
        assert!(error(&text).contains("integrator.c_fb_pf = -1"), "{}", error(&text));
    }

    #[test]
    fn unknown_key_is_named() {
        let text = GOOD.replace("c_c_ff = 100.0", "c_c_ff = 100.0\nc_x_ff = 3.0");
        assert!(error(&text).contains("c_x_ff"), "{}", error(&text));
    }

    #[test]
    fn unknown_kit_is_named() {
        let text = GOOD.replace("\"sky130A\"", "\"nokit\"");
        assert!(error(&text).contains("kit = \"nokit\""), "{}", error(&text));
    }

    #[test]
    fn missing_kit_folder_fails() {
        let empty = std::env::temp_dir().join(format!("brusize-spec-empty-{}", std::process::id()));
        std::fs::create_dir_all(&empty).unwrap();
        let result = parse(Path::new("test.toml"), GOOD, Some(&empty));
        assert!(format!("{:#}", result.unwrap_err()).contains("not installed"));
    }

    #[test]
    fn ranges_hold_at_their_edges() {
        assert!(parse_text(&GOOD.replace("c_f_pf = 1.0", "c_f_pf = 20.0")).is_ok());
        assert!(error(&GOOD.replace("c_f_pf = 1.0", "c_f_pf = 20.01")).contains("integrator.c_f_pf"));
        assert!(parse_text(&GOOD.replace("phase_margin_deg = 60.0", "phase_margin_deg = 90.0")).is_ok());
        assert!(
            error(&GOOD.replace("phase_margin_deg = 60.0", "phase_margin_deg = 90.1"))
                .contains("opamp.phase_margin_deg")
        );
        assert!(error(&GOOD.replace("c_s0_ff = 100.0", "c_s0_ff = 0.1")).contains("sensor.c_s0_ff"));
    }

    #[test]
    fn references_in_the_wrong_order_fail() {
        let text = GOOD.replace("v_r = 1.55", "v_r = 1.0");
        assert!(error(&text).contains("references.v_r = 1"), "{}", error(&text));
    }

    #[test]
    fn garbled_or_incomplete_files_fail() {
        assert!(error(&GOOD.replace("[opamp]", "[opamp")).contains("not a valid spec file"));
        let without = GOOD.replace("noise_nv = 30.0\n", "");
        assert!(error(&without).contains("noise_nv"), "{}", error(&without));
        assert!(error(&GOOD.replace("fs_khz = 64.0", "fs_khz = \"fast\"")).contains("fs_khz"));
        assert!(load(Path::new("tests/cases/no_such_spec.toml")).is_err());
    }

    #[test]
    fn input_pair_limits_hold_at_their_edges() {
        let pair = |w, l, f| InputPairSpec::from_um("test", w, l, f);
        assert_eq!(
            pair(2.0, 0.5, 8).unwrap(),
            InputPairSpec {
                finger_width_nm: 2000,
                length_nm: 500,
                fingers: 8
            }
        );
        assert!(pair(1.24, 0.15, 4).is_ok());
        assert!(pair(1.235, 0.5, 8).is_err());
        assert!(pair(2.0, 0.145, 8).is_err());
        assert!(pair(20.0, 10.0, 64).is_ok());
        assert!(pair(20.005, 0.5, 8).is_err());
        assert!(pair(2.0, 10.005, 8).is_err());
        assert!(pair(2.0, 0.5, 68).is_err());
        assert!(pair(2.0, 0.5, 6).is_err());
        assert!(pair(2.0, 0.5, 0).is_err());
        assert!(pair(2.002, 0.5, 8).is_err());
        assert!(pair(f64::NAN, 0.5, 8).is_err());
    }
}
