// The predict subcommand on the case under tests/cases/predict.

use std::process::Command;

fn brusize_predict(runs: &str) -> std::process::Output {
    let case = concat!(env!("CARGO_MANIFEST_DIR"), "/tests/cases/predict");
    Command::new(env!("CARGO_BIN_EXE_brusize"))
        .args(["predict", "--predictions", &format!("{case}/predictions.json")])
        .args([
            "--runs",
            &format!("{case}/{runs}"),
            "--pending",
            &format!("{case}/pending"),
        ])
        .output()
        .unwrap()
}

#[test]
fn predict_prints_the_table_and_the_rows() {
    let output = brusize_predict("loop");
    let stdout = String::from_utf8_lossy(&output.stdout);
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    assert!(stdout.contains("tt_hot   current_ua            50.0       40.0    25.1 %  miss"));
    assert!(stdout.contains("brusize:predict:frontend:ss_hot.current_ua       predicted 30.0 uA, ngspice 40.0 uA"));
}

#[test]
fn predict_without_run_logs_fails() {
    let output = brusize_predict("no_such_loop");
    assert!(!output.status.success());
    assert!(String::from_utf8_lossy(&output.stderr).contains("no_such_loop/tt_cold/run.log"));
}
