mod common;

use common::{Scratch, listing};
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

// These tests size from the full tables of build/gmid, which `make tables` writes.

fn project(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join(name)
}

/// `brusize size` on a spec written into the scratch folder, sizing into `out`
fn size(scratch: &Scratch, spec_text: &str, out: &Path) -> Output {
    let spec = scratch.path("frontend.toml");
    std::fs::write(&spec, spec_text).unwrap();
    Command::new(env!("CARGO_BIN_EXE_brusize"))
        .arg("size")
        .arg(&spec)
        .arg("--tables")
        .arg(project("build/gmid"))
        .arg("--out")
        .arg(out)
        .output()
        .unwrap()
}

fn spec_text() -> String {
    std::fs::read_to_string(project("specs/frontend.toml")).unwrap()
}

/// A folder holding a good sizing and predictions, with their bytes
fn good_outputs(scratch: &Scratch) -> (PathBuf, Vec<u8>) {
    let out = scratch.path("build");
    std::fs::create_dir(&out).unwrap();
    let sizing = std::fs::read(project("tests/cases/sizing/sizing.json")).unwrap();
    std::fs::write(out.join("sizing.json"), &sizing).unwrap();
    std::fs::write(out.join("predictions.json"), "{}\n").unwrap();
    (out, sizing)
}

#[test]
fn a_v_agnd_without_headroom_is_refused_and_keeps_the_good_outputs() {
    let scratch = Scratch::new("headroom");
    let (out, sizing) = good_outputs(&scratch);
    let output = size(&scratch, &spec_text().replace("v_agnd = 1.10", "v_agnd = 0.3"), &out);
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(!output.status.success());
    assert!(stderr.contains("the design is refused:"), "{stderr}");
    assert!(stderr.contains("references.v_agnd = 0.3 V is"), "{stderr}");
    assert!(!stderr.contains("outside the table"), "{stderr}");
    assert_eq!(std::fs::read(out.join("sizing.json")).unwrap(), sizing);
    assert_eq!(std::fs::read(out.join("predictions.json")).unwrap(), b"{}\n");
    assert_eq!(listing(&out), ["predictions.json", "sizing.json"]);
}

#[test]
fn predictions_that_cannot_be_written_leave_the_sizing_unchanged() {
    let scratch = Scratch::new("folder");
    let (out, sizing) = good_outputs(&scratch);
    std::fs::remove_file(out.join("predictions.json")).unwrap();
    std::fs::create_dir(out.join("predictions.json")).unwrap();
    let output = size(&scratch, &spec_text(), &out);
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(!output.status.success());
    assert!(stderr.contains("predictions.json is a folder"), "{stderr}");
    assert_eq!(std::fs::read(out.join("sizing.json")).unwrap(), sizing);
    assert_eq!(listing(&out), ["predictions.json", "sizing.json"]);
    assert_eq!(listing(&scratch.0), ["build", "frontend.toml"]);
}
