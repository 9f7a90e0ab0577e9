// The op-amp and bias schematics and the loop bench, written from a committed sizing file.

use brusize::bench::loop_bench;
use brusize::circuit::{Element, Subcircuit, bias, opamp};
use brusize::sizing::file::SizingFile;
use std::path::Path;

fn sizing() -> SizingFile {
    SizingFile::read(Path::new("tests/cases/sizing/sizing.json")).unwrap()
}

fn device<'a>(cell: &'a Subcircuit, name: &str) -> &'a brusize::circuit::Device {
    cell.elements
        .iter()
        .find_map(|e| match e {
            Element::Mos(d) if d.name == name => Some(d),
            _ => None,
        })
        .unwrap_or_else(|| panic!("no {name} in {}", cell.name))
}

fn gates_on<'a>(cell: &'a Subcircuit, net: &str) -> Vec<&'a str> {
    cell.elements
        .iter()
        .filter_map(|e| match e {
            Element::Mos(d) if d.gate == net => Some(d.name.as_str()),
            _ => None,
        })
        .collect()
}

#[test]
fn cmfb_drives_only_the_second_stage_loads() {
    let cell = opamp::schematic(&sizing()).unwrap();
    assert_eq!(gates_on(&cell, "load_gate"), vec!["XM7A", "XM7B"]);
    assert_eq!(gates_on(&cell, "bias_p"), vec!["XM3A", "XM3B"]);
    let text = cell.to_spice("test");
    assert!(text.contains("\nXCSP cmfb outp "), "{text}");
    assert!(text.contains("\nXCSN cmfb outn "), "{text}");
}

#[test]
fn first_stage_common_mode_sinks_take_both_outputs() {
    let cell = opamp::schematic(&sizing()).unwrap();
    let sinks = gates_on(&cell, "first_a");
    for name in ["XM8A1", "XM8B1", "XM6A"] {
        assert!(sinks.contains(&name), "{name} not on first_a: {sinks:?}");
    }
    let other = gates_on(&cell, "first_b");
    for name in ["XM8A2", "XM8B2", "XM6B"] {
        assert!(other.contains(&name), "{name} not on first_b: {other:?}");
    }
}

#[test]
fn choppers_cross_in_state_two() {
    let cell = opamp::schematic(&sizing()).unwrap();
    // pfets conduct with the gate low, so state 1 switches take state2 and the reverse
    for (name, from, gate, to) in [
        ("XCI1", "inp", "state2", "gate_a"),
        ("XCI3", "inp", "state1", "gate_b"),
        ("XCU1", "fold_a", "state2", "cascode_source_pa"),
        ("XCU3", "fold_a", "state1", "cascode_source_pb"),
        ("XCL1", "sink_a", "state1", "cascode_source_na"),
        ("XCL3", "sink_a", "state2", "cascode_source_nb"),
    ] {
        let d = device(&cell, name);
        assert_eq!((d.drain.as_str(), d.gate.as_str(), d.source.as_str()), (from, gate, to), "{name}");
    }
}

#[test]
fn mirrored_devices_share_their_finger_width() {
    let sizing = sizing();
    let (op, core) = (opamp::schematic(&sizing).unwrap(), bias::schematic(&sizing).unwrap());
    for (copy, reference) in [("XM0", "XMB1"), ("XM3A", "XMB3B"), ("XM7A", "XMB3B"), ("XM5A", "XMCN"), ("XM4A", "XMCP")] {
        let (a, b) = (device(&op, copy), device(&core, reference));
        assert_eq!(a.width_nm, b.width_nm, "{copy} and {reference}");
    }
    assert_eq!(device(&core, "XMB2").width_nm, device(&core, "XMB1").width_nm);
    let (driver, sink) = (device(&op, "XM6A"), device(&op, "XM8A1"));
    let ratio = driver.width_nm as f64 / sink.width_nm as f64;
    assert!((ratio - 1.0).abs() < 0.15, "driver finger {} nm against sink {} nm", driver.width_nm, sink.width_nm);
}

#[test]
fn startup_stack_hangs_from_vdd_to_the_startup_node() {
    let sizing = sizing();
    let cell = bias::schematic(&sizing).unwrap();
    let first = device(&cell, "XMSU1");
    let last = device(&cell, &format!("XMSU{}", sizing.startup_stack));
    assert_eq!(first.source, "vdd");
    assert_eq!(last.drain, "startup");
    assert_eq!(device(&cell, "XMSK").drain, "bias_p");
}

#[test]
fn a_sizing_without_a_switch_or_resistor_is_refused() {
    let text = std::fs::read_to_string("tests/cases/sizing/sizing.json").unwrap();
    let dir = std::env::temp_dir().join(format!("brusize-netlists-{}", std::process::id()));
    std::fs::create_dir_all(&dir).unwrap();
    let no_chopper = dir.join("no_chopper.json");
    std::fs::write(&no_chopper, text.replace("\"upper demodulating chopper\"", "\"upper chopper\"")).unwrap();
    let error = format!("{:#}", opamp::schematic(&SizingFile::read(&no_chopper).unwrap()).unwrap_err());
    assert!(error.contains("upper demodulating chopper"), "{error}");
    let no_resistor = dir.join("no_resistor.json");
    std::fs::write(&no_resistor, text.replace("\"RCP\"", "\"RXX\"")).unwrap();
    let error = format!("{:#}", bias::schematic(&SizingFile::read(&no_resistor).unwrap()).unwrap_err());
    assert!(error.contains("RCP"), "{error}");
    std::fs::remove_dir_all(&dir).ok();
}

#[test]
fn loop_bench_names_its_replacement_and_prints_every_figure() {
    let spec = brusize::spec::load(Path::new("specs/frontend.toml")).unwrap();
    let deck = loop_bench::deck(&sizing(), &spec).unwrap();
    let title = deck.lines().next().unwrap();
    assert!(title.contains("replaced by its DC equivalent"), "{title}");
    for figure in ["phase_margin_deg", "cm_phase_margin_deg", "dc_gain_db", "ugbw_mhz", "current_ua", "input_noise_nv"] {
        assert!(deck.contains(&format!("echo \"{figure} = ")), "{figure}");
    }
    // four states, each with a differential and a common-mode probe of two runs
    assert_eq!(deck.matches("\nac dec").count(), 16);
}
