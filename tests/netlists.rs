// The op-amp and bias schematics and the loop bench, written from a committed sizing file.

use brusize::bench::loop_bench;
use brusize::circuit::{Element, Subcircuit, bias, frontend, opamp};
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
    // pfets conduct with the gate low, so state 1 switches take state2 and the reverse; the input
    // chopper takes the inverted state lines instead, so that it breaks before it makes
    for (name, from, gate, to) in [
        ("XCI1", "inp", "state1_b", "gate_a"),
        ("XCI3", "inp", "state2_b", "gate_b"),
        ("XCU1", "fold_a", "state2", "cascode_source_pa"),
        ("XCU3", "fold_a", "state1", "cascode_source_pb"),
        ("XCL1", "sink_a", "state1", "cascode_source_na"),
        ("XCL3", "sink_a", "state2", "cascode_source_nb"),
    ] {
        let d = device(&cell, name);
        assert_eq!((d.drain.as_str(), d.gate.as_str(), d.source.as_str()), (from, gate, to), "{name}");
    }
    for (inverter, input, output) in [("XIS1", "state1", "state1_b"), ("XIS2", "state2", "state2_b")] {
        for half in ["N", "P"] {
            let d = device(&cell, &format!("{inverter}{half}"));
            assert_eq!((d.gate.as_str(), d.drain.as_str()), (input, output), "{inverter}{half}");
        }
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

// FRONT END

fn instance<'a>(cell: &'a Subcircuit, name: &str) -> &'a brusize::circuit::Instance {
    cell.elements
        .iter()
        .find_map(|e| match e {
            Element::Instance(x) if x.name == name => Some(x),
            _ => None,
        })
        .unwrap_or_else(|| panic!("no {name} in {}", cell.name))
}

#[test]
fn front_end_holds_kit_devices_and_its_own_cells_only() {
    let cell = frontend::schematic(&sizing()).unwrap();
    assert_eq!(cell.ports, frontend::PORTS.map(String::from).to_vec());
    for element in &cell.elements {
        match element {
            Element::Section(_) => {}
            Element::Mos(d) => assert!(
                [brusize::pdk::NFET, brusize::pdk::PFET].contains(&d.model.as_str()),
                "{}: {}",
                d.name,
                d.model
            ),
            Element::Capacitor(_) | Element::Resistor(_) => {}
            Element::Instance(x) => assert!(["bias", "opamp"].contains(&x.cell.as_str()), "{}: {}", x.name, x.cell),
        }
    }
    let text = cell.to_spice("test");
    for line in text.lines().filter(|l| !l.starts_with('*') && !l.starts_with('.') && !l.is_empty()) {
        let first = line.chars().next().unwrap();
        assert_eq!(first, 'X', "a device that is not a kit subcircuit or a cell: {line}");
    }
}

#[test]
fn front_end_joins_the_cmfb_to_the_loads_and_feeds_back_outp_to_inn() {
    let cell = frontend::schematic(&sizing()).unwrap();
    let op = instance(&cell, "XOP");
    let net = |port: &str| {
        let index = opamp::PORTS.iter().position(|p| *p == port).unwrap();
        op.nets[index].as_str()
    };
    assert_eq!(net("cmfb"), net("load_gate"));
    assert_eq!((net("inn"), net("outp")), ("sum_n", "outp"));
    assert_eq!((net("inp"), net("outn")), ("sum_p", "outn"));
    let cf = cell
        .elements
        .iter()
        .find_map(|e| match e {
            Element::Capacitor(c) if c.name == "XCFP" => Some(c),
            _ => None,
        })
        .unwrap();
    assert_eq!((cf.top.as_str(), cf.bottom.as_str()), ("sum_n", "outp"));
}

#[test]
fn phase_one_steers_sense_a_to_the_outp_side_while_the_mass_rises() {
    // with C_S1 > C_S2 the outp side then takes the larger packet and V_o1 goes negative
    let cell = frontend::schematic(&sizing()).unwrap();
    for (name, sum, gate, plate) in [
        ("XPLP1", "sum_n", "phi1_b", "sense_a"),
        ("XPLN1", "sum_p", "phi1_b", "sense_b"),
        ("XPLP2", "sum_n", "phi2_b", "sense_b"),
        ("XPLN2", "sum_p", "phi2_b", "sense_a"),
    ] {
        let d = device(&cell, name);
        assert_eq!((d.drain.as_str(), d.gate.as_str(), d.source.as_str()), (sum, gate, plate), "{name}");
    }
    let rise = device(&cell, "XEXR");
    assert_eq!((rise.drain.as_str(), rise.gate.as_str(), rise.source.as_str()), ("exc", "phi1d_b", "v_r"));
    let fall = device(&cell, "XEXA");
    assert_eq!((fall.gate.as_str(), fall.source.as_str()), ("phi2d_b", "v_agnd"));
    // C_c moves against the mass
    assert_eq!(device(&cell, "XCDP1").gate, "phi1d_b");
    assert_eq!(device(&cell, "XCDP1").source, "v_agnd");
    assert_eq!(device(&cell, "XCDP2").source, "v_r");
}

#[test]
fn each_gate_driver_carries_the_switches_it_was_sized_for() {
    let cell = frontend::schematic(&sizing()).unwrap();
    for role in brusize::sizing::drivers::ROLES {
        let output = frontend::gate(role.input);
        let sized: usize = role.loads.iter().map(|(_, gates)| gates).sum();
        let drawn = gates_on(&cell, &output).len();
        assert_eq!(drawn, sized, "{}: {output}", role.name);
        let driver = device(&cell, &format!("XD{}N", role.input.to_uppercase()));
        assert_eq!((driver.gate.as_str(), driver.drain.as_str()), (role.input, output.as_str()));
    }
}

#[test]
fn an_nfet_where_the_drivers_give_a_pfet_level_is_refused() {
    let text = std::fs::read_to_string("tests/cases/sizing/sizing.json").unwrap();
    let role = "\"role\": \"plate steering\"";
    let at = text.find(role).unwrap();
    let entry_start = text[..at].rfind('{').unwrap();
    let entry_end = at + text[at..].find('}').unwrap();
    let entry = text[entry_start..entry_end].replace("pfet_01v8", "nfet_01v8");
    let changed = format!("{}{}{}", &text[..entry_start], entry, &text[entry_end..]);
    assert_ne!(changed, text);
    let dir = std::env::temp_dir().join(format!("brusize-frontend-{}", std::process::id()));
    std::fs::create_dir_all(&dir).unwrap();
    let path = dir.join("nfet_steering.json");
    std::fs::write(&path, changed).unwrap();
    let error = format!("{:#}", frontend::schematic(&SizingFile::read(&path).unwrap()).unwrap_err());
    assert!(error.contains("plate steering is an nfet_01v8"), "{error}");
    let no_drivers = dir.join("no_drivers.json");
    std::fs::write(&no_drivers, text.replace("\"drivers\"", "\"drivers_gone\"")).unwrap();
    let error = format!("{:#}", frontend::schematic(&SizingFile::read(&no_drivers).unwrap()).unwrap_err());
    assert!(error.contains("driver"), "{error}");
    std::fs::remove_dir_all(&dir).ok();
}

/// A device line as its kit model and drawn sizes, its name and nets left out
fn model_and_size(line: &str) -> String {
    let words: Vec<&str> = line.split_whitespace().collect();
    let model = words.iter().find(|w| w.starts_with("sky130_fd_pr__")).unwrap();
    let sizes: Vec<&str> = words.iter().copied().filter(|w| w.starts_with("W=") || w.starts_with("L=")).collect();
    format!("{model} {}", sizes.join(" "))
}

#[test]
fn loop_bench_loads_the_op_amp_with_the_front_end_s_own_devices() {
    // the loop bench draws the integrator load again with static gates; it must hold the same
    // switches and capacitors as the front end, apart from the excitation, which it leaves ideal
    let sizing = sizing();
    let spec = brusize::spec::load(Path::new("specs/frontend.toml")).unwrap();
    let deck = loop_bench::deck(&sizing, &spec).unwrap();
    let mut bench: Vec<String> = deck
        .lines()
        .filter(|line| line.starts_with('X') && !line.starts_with("Xop") && !line.starts_with("Xbias"))
        .map(model_and_size)
        .collect();
    let netlist = frontend::schematic(&sizing).unwrap().to_spice("test");
    let mut front: Vec<String> = netlist
        .lines()
        .filter(|line| line.starts_with('X'))
        .filter(|line| !["XD", "XEX", "XOP", "XBIAS"].iter().any(|prefix| line.starts_with(prefix)))
        .map(model_and_size)
        .collect();
    bench.sort();
    front.sort();
    assert_eq!(bench.len(), 40, "{bench:#?}");
    assert_eq!(bench, front);
}
