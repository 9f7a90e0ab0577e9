// The sizing file read back by the netlist, layout and bench steps.

use crate::spec::InputPairSpec;
use anyhow::{Context, Result, bail};
use serde::Deserialize;
use std::path::Path;

#[derive(Clone, Debug, Deserialize)]
pub struct DeviceEntry {
    pub name: String,
    pub role: String,
    pub model: String,
    pub length_um: f64,
    pub finger_width_um: f64,
    pub fingers: usize,
    pub current_ua: f64,
}

#[derive(Clone, Debug, Deserialize)]
pub struct ResistorEntry {
    pub name: String,
    pub width_um: f64,
    pub length_um: f64,
    pub kohm: f64,
}

#[derive(Clone, Debug, Deserialize)]
pub struct CapacitorEntry {
    pub name: String,
    pub side_um: f64,
    pub ff: f64,
}

#[derive(Clone, Debug, Deserialize)]
pub struct SwitchEntry {
    pub role: String,
    pub count: usize,
    pub model: String,
    pub width_um: f64,
    pub length_um: f64,
}

/// An inverter that turns a phase pin into the gate level of its pfet switches
#[derive(Clone, Debug, Deserialize)]
pub struct DriverEntry {
    pub role: String,
    pub input: String,
    pub nfet_width_um: f64,
    pub pfet_width_um: f64,
    pub length_um: f64,
}

/// The pair's array, as `brusize layout` draws it
#[derive(Clone, Debug, Deserialize)]
pub struct PairEntry {
    pub finger_width_um: f64,
    pub length_um: f64,
    pub fingers: usize,
}

#[derive(Clone, Debug, Deserialize)]
pub struct SizingFile {
    pub generator: String,
    pub input_pair: PairEntry,
    pub opamp: Vec<DeviceEntry>,
    pub bias: Vec<DeviceEntry>,
    pub startup_stack: usize,
    pub resistors: Vec<ResistorEntry>,
    pub capacitors: Vec<CapacitorEntry>,
    pub switches: Vec<SwitchEntry>,
    /// Absent from a file of a design without the front end, which no netlist but the front end's reads
    #[serde(default)]
    pub drivers: Vec<DriverEntry>,
}

fn find<'a, T>(items: &'a [T], key: impl Fn(&T) -> &str, wanted: &str, what: &str) -> Result<&'a T> {
    let mut found = items.iter().filter(|item| key(item) == wanted);
    let first = found.next().with_context(|| format!("the sizing file has no {what} {wanted}"))?;
    if found.next().is_some() {
        bail!("the sizing file has two {what}s named {wanted}");
    }
    Ok(first)
}

impl SizingFile {
    pub fn read(path: &Path) -> Result<SizingFile> {
        let text = crate::read_input(path, "sizing file", "run `brusize size` (or `make size`) to write it")?;
        let file: SizingFile =
            serde_json::from_str(&text).with_context(|| format!("{}: not a sizing file", path.display()))?;
        file.check().with_context(|| format!("{}", path.display()))?;
        Ok(file)
    }

    fn check(&self) -> Result<()> {
        self.input_pair()?;
        for d in self.opamp.iter().chain(&self.bias) {
            if !(d.length_um > 0.0 && d.finger_width_um > 0.0 && d.fingers > 0) {
                bail!("device {} has no size", d.name);
            }
        }
        for s in &self.switches {
            if !(s.width_um > 0.0 && s.length_um > 0.0 && s.count > 0) {
                bail!("switch '{}' has no size", s.role);
            }
        }
        for d in &self.drivers {
            if !(d.nfet_width_um > 0.0 && d.pfet_width_um > 0.0 && d.length_um > 0.0) {
                bail!("driver '{}' has no size", d.role);
            }
        }
        if let Some(c) = self.capacitors.iter().find(|c| c.side_um <= 0.0) {
            bail!("capacitor {} has no size", c.name);
        }
        if let Some(r) = self.resistors.iter().find(|r| r.length_um <= 0.0) {
            bail!("resistor {} has no length", r.name);
        }
        if self.startup_stack == 0 {
            bail!("the start-up stack is empty");
        }
        Ok(())
    }

    /// The pair's array, refused unless the generator can draw it
    pub fn input_pair(&self) -> Result<InputPairSpec> {
        let pair = &self.input_pair;
        InputPairSpec::from_um("the sizing file", pair.finger_width_um, pair.length_um, pair.fingers)
    }

    pub fn opamp_device(&self, name: &str) -> Result<&DeviceEntry> {
        find(&self.opamp, |d| &d.name, name, "op-amp device")
    }

    pub fn bias_device(&self, name: &str) -> Result<&DeviceEntry> {
        find(&self.bias, |d| &d.name, name, "bias device")
    }

    pub fn resistor(&self, name: &str) -> Result<&ResistorEntry> {
        find(&self.resistors, |r| &r.name, name, "resistor")
    }

    pub fn capacitor(&self, name: &str) -> Result<&CapacitorEntry> {
        find(&self.capacitors, |c| &c.name, name, "capacitor")
    }

    pub fn switch(&self, role: &str) -> Result<&SwitchEntry> {
        find(&self.switches, |s| &s.role, role, "switch")
    }

    pub fn driver(&self, role: &str) -> Result<&DriverEntry> {
        find(&self.drivers, |d| &d.role, role, "driver")
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const GOOD: &str = r#"{
        "generator": "brusize size",
        "input_pair": {"finger_width_um": 2.0, "length_um": 0.5, "fingers": 8},
        "opamp": [{"name": "M1", "role": "input pair", "model": "nfet_01v8", "length_um": 0.5,
                   "finger_width_um": 1.9, "fingers": 4, "current_ua": 5.5}],
        "bias": [],
        "startup_stack": 3,
        "resistors": [{"name": "RB", "width_um": 0.69, "length_um": 100.0, "kohm": 50.0}],
        "capacitors": [{"name": "CF", "side_um": 22.0, "ff": 1000.0}],
        "switches": [{"role": "input chopper", "count": 4, "model": "pfet_01v8", "width_um": 8.0, "length_um": 0.15}]
    }"#;

    fn scratch(name: &str, text: &str) -> std::path::PathBuf {
        let path = std::env::temp_dir().join(format!("brusize-file-{}-{name}.json", std::process::id()));
        std::fs::write(&path, text).unwrap();
        path
    }

    #[test]
    fn entries_are_found_by_name() {
        let file = SizingFile::read(&scratch("good", GOOD)).unwrap();
        assert_eq!(file.opamp_device("M1").unwrap().fingers, 4);
        assert_eq!(file.switch("input chopper").unwrap().width_um, 8.0);
        assert!(format!("{:#}", file.opamp_device("M9").unwrap_err()).contains("no op-amp device M9"));
    }

    #[test]
    fn missing_garbled_or_empty_sizing_fails() {
        assert!(SizingFile::read(Path::new("tests/cases/no_such_sizing.json")).is_err());
        assert!(SizingFile::read(&scratch("garbled", &GOOD[..GOOD.len() - 5])).is_err());
        let no_fingers = GOOD.replace("\"fingers\": 4", "\"fingers\": 0");
        assert!(SizingFile::read(&scratch("no_fingers", &no_fingers)).is_err());
        let no_stack = GOOD.replace("\"startup_stack\": 3", "\"startup_stack\": 0");
        assert!(SizingFile::read(&scratch("no_stack", &no_stack)).is_err());
    }

    #[test]
    fn input_pair_reads_back() {
        let pair = SizingFile::read(&scratch("pair", GOOD)).unwrap().input_pair().unwrap();
        assert_eq!((pair.finger_width_nm, pair.length_nm, pair.fingers), (2000, 500, 8));
    }

    #[test]
    fn an_input_pair_the_generator_cannot_draw_fails() {
        for (name, change, says) in [
            ("no_length", ("\"length_um\": 0.5, ", ""), "missing field `length_um`"),
            ("fraction", ("\"fingers\": 8}", "\"fingers\": 8.5}"), "not a sizing file"),
            ("odd", ("\"fingers\": 8}", "\"fingers\": 6}"), "multiple of 4"),
            ("narrow", ("\"finger_width_um\": 2.0", "\"finger_width_um\": 0.2"), "input_pair.finger_width_um"),
        ] {
            let text = GOOD.replacen(change.0, change.1, 1);
            assert_ne!(text, GOOD, "{name}");
            let error = format!("{:#}", SizingFile::read(&scratch(name, &text)).unwrap_err());
            assert!(error.contains(says), "{name}: {error}");
        }
    }
}
