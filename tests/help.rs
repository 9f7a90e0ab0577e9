use std::process::{Command, Output};

const COMMANDS: [&str; 11] = [
    "tables",
    "kit-stamp",
    "size",
    "netlist",
    "layout",
    "benches",
    "check-layout",
    "noise",
    "predict",
    "charge-check",
    "",
];

fn brusize(args: &[&str]) -> Output {
    Command::new(env!("CARGO_BIN_EXE_brusize"))
        .args(args.iter().filter(|arg| !arg.is_empty()))
        .current_dir(env!("CARGO_MANIFEST_DIR"))
        .output()
        .unwrap()
}

fn help(command: &str) -> String {
    let output = brusize(&[command, "--help"]);
    assert!(output.status.success(), "{command}");
    String::from_utf8(output.stdout).unwrap()
}

/// Entries of the Arguments and Options sections that have no text after their name
fn undescribed(help: &str) -> Vec<String> {
    let mut section = false;
    let mut found = Vec::new();
    for line in help.lines() {
        if line.ends_with(':') && !line.starts_with(' ') {
            section = matches!(line, "Arguments:" | "Options:");
            continue;
        }
        let entry = line.trim_start();
        if !section || entry.is_empty() {
            continue;
        }
        // A name is `-h, --help`, `--out <OUT>` or `<SPEC>`, and two spaces part it from its text
        if !entry.contains("  ") {
            found.push(entry.to_string());
        }
    }
    found
}

#[test]
fn every_argument_is_described() {
    for command in COMMANDS {
        let text = help(command);
        assert!(text.contains("Options:"), "{command}: {text}");
        assert_eq!(undescribed(&text), Vec::<String>::new(), "{command}: {text}");
    }
}

#[test]
fn an_undescribed_entry_is_found() {
    let text = "Usage: x\n\nArguments:\n  <SPEC>\n\nOptions:\n      --tables <TABLES>  folder [default: a]\n      --out <OUT>\n";
    assert_eq!(undescribed(text), ["<SPEC>", "--out <OUT>"]);
}

#[test]
fn the_cell_options_list_their_cells() {
    assert!(help("netlist").contains("[possible values: input_pair, opamp, bias, frontend]"));
    assert!(help("layout").contains("[possible values: input_pair]"));
    let output = brusize(&["netlist", "--cell", "nocell", "--out", "/nonexistent/x.spice"]);
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(!output.status.success());
    assert!(
        stderr.contains("[possible values: input_pair, opamp, bias, frontend]"),
        "{stderr}"
    );
}

#[test]
fn the_run_folders_are_the_last_signoff_run() {
    for command in ["noise", "predict"] {
        let text = help(command);
        assert!(
            text.contains("Log folder of the loop bench in the last `signoff run signoff/frontend.toml`"),
            "{command}: {text}"
        );
    }
}

fn failure(args: &[&str]) -> String {
    let output = brusize(args);
    assert!(!output.status.success(), "{args:?}");
    String::from_utf8_lossy(&output.stderr).into_owned()
}

#[test]
fn a_missing_input_names_the_step_that_makes_it() {
    let missing = "/nonexistent/brusize";
    let committed = "tests/cases/predict/predictions.json";
    for args in [
        vec!["noise", "--runs", missing],
        vec!["predict", "--predictions", committed, "--runs", missing],
    ] {
        let command = args[0];
        let stderr = failure(&args);
        assert!(
            stderr.contains(&format!(
                "no run log {missing}/tt_cold/run.log; run `make` or `signoff run signoff/frontend.toml`"
            )),
            "{command}: {stderr}"
        );
    }
    let predictions = format!("{missing}/predictions.json");
    let stderr = failure(&["predict", "--predictions", &predictions]);
    assert!(stderr.contains("run `brusize size` (or `make size`)"), "{stderr}");
    let sizing = format!("{missing}/sizing.json");
    for command in ["netlist", "layout", "benches"] {
        let stderr = failure(&[command, "--sizing", &sizing, "--out", "/nonexistent/out"]);
        assert!(
            stderr.contains(&format!("no sizing file {sizing}; run `brusize size` (or `make size`)")),
            "{command}: {stderr}"
        );
    }
    let stderr = failure(&["size", "specs/frontend.toml", "--tables", missing]);
    assert!(stderr.contains("run `brusize tables"), "{stderr}");
}
