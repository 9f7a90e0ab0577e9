mod common;

use common::Scratch;
use std::path::Path;
use std::process::{Command, Output};

const CASE: &str = "tests/cases/charge_check";

fn charge_check(runs: &Path, corner: &str) -> Output {
    Command::new(env!("CARGO_BIN_EXE_brusize"))
        .arg("charge-check")
        .arg("--runs")
        .arg(runs)
        .args(["--corner", corner, "--sizing", "tests/cases/sizing/sizing.json"])
        .current_dir(env!("CARGO_MANIFEST_DIR"))
        .output()
        .unwrap()
}

/// The log with the sign of V_o1 reversed on every point line
fn reversed(text: &str) -> String {
    text.lines()
        .map(|line| match line.split_once("V_o1 = ") {
            Some((head, tail)) if line.starts_with("point ") => match tail.strip_prefix('-') {
                Some(magnitude) => format!("{head}V_o1 = {magnitude}\n"),
                None => format!("{head}V_o1 = -{tail}\n"),
            },
            _ => format!("{line}\n"),
        })
        .collect()
}

#[test]
fn the_tt_hot_log_agrees_with_the_charge_model() {
    let output = charge_check(Path::new(CASE), "tt_hot");
    let stdout = String::from_utf8_lossy(&output.stdout);
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(output.status.success(), "{stdout}{stderr}");
    assert!(stdout.contains("Transfer bench against the charge model"), "{stdout}");
    assert!(stdout.contains("bench - model (mV)"), "{stdout}");
    for delta_c in [
        "-50.0000", "-33.3333", "-16.6667", "0.0000", "16.6667", "33.3333", "50.0000",
    ] {
        assert!(
            stdout.lines().any(|line| line.trim_start().starts_with(delta_c)),
            "no row at {delta_c} fF: {stdout}"
        );
    }
    assert!(stdout.contains("gain (mV/fF)           1.9941"), "{stdout}");
    assert!(stdout.contains("nonlinearity (%)"), "{stdout}");
}

#[test]
fn a_log_of_reversed_sign_fails() {
    let scratch = Scratch::new("charge-check-reversed");
    let text =
        std::fs::read_to_string(Path::new(env!("CARGO_MANIFEST_DIR")).join(CASE).join("tt_hot/run.log")).unwrap();
    let flipped = reversed(&text);
    assert!(flipped.contains("point 7: dC = 50 fF, V_o1 = 0.0997057 V"), "{flipped}");
    assert!(
        flipped.contains("point 1: dC = -50 fF, V_o1 = -0.0997057 V"),
        "{flipped}"
    );
    std::fs::create_dir(scratch.path("tt_hot")).unwrap();
    std::fs::write(scratch.path("tt_hot/run.log"), flipped).unwrap();

    let output = charge_check(&scratch.0, "tt_hot");
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(!output.status.success(), "{stderr}");
    assert!(stderr.contains("fails the charge check"), "{stderr}");
    assert!(stderr.contains("gain: bench -1.9941 mV/fF"), "{stderr}");
    assert!(stderr.contains("must be negative in both"), "{stderr}");
}

#[test]
fn a_corner_without_a_log_fails() {
    let output = charge_check(Path::new(CASE), "ss_hot");
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(!output.status.success());
    assert!(stderr.contains("tests/cases/charge_check/ss_hot/run.log"), "{stderr}");
}
