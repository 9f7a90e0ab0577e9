mod common;

use brusize::{write_all_atomic, write_atomic};
use common::Scratch;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

fn brusize(args: &[&str]) -> Output {
    Command::new(env!("CARGO_BIN_EXE_brusize"))
        .args(args)
        .current_dir(env!("CARGO_MANIFEST_DIR"))
        .output()
        .unwrap()
}

fn committed_sizing() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/sizing/sizing.json")
}

#[test]
fn a_pair_is_written_whole() {
    let scratch = Scratch::new("whole");
    let (first, second) = (scratch.path("sizing.json"), scratch.path("predictions.json"));
    write_all_atomic(&[(&first, b"one\n"), (&second, b"two\n")]).unwrap();
    assert_eq!(std::fs::read(&first).unwrap(), b"one\n");
    assert_eq!(std::fs::read(&second).unwrap(), b"two\n");
    assert_eq!(scratch.names(), ["predictions.json", "sizing.json"]);
}

#[test]
fn a_pair_with_a_folder_as_either_target_changes_nothing() {
    for folder_first in [false, true] {
        let scratch = Scratch::new(&format!("folder-{folder_first}"));
        let (file, folder) = (scratch.path("sizing.json"), scratch.path("predictions.json"));
        std::fs::write(&file, "good\n").unwrap();
        std::fs::create_dir(&folder).unwrap();
        let files: [(&Path, &[u8]); 2] = if folder_first {
            [(&folder, b"new"), (&file, b"new")]
        } else {
            [(&file, b"new"), (&folder, b"new")]
        };
        let error = format!("{:#}", write_all_atomic(&files).unwrap_err());
        assert!(error.contains("predictions.json is a folder"), "{error}");
        assert_eq!(std::fs::read(&file).unwrap(), b"good\n");
        assert_eq!(scratch.names(), ["predictions.json", "sizing.json"]);
    }
}

#[test]
fn a_second_file_that_cannot_be_staged_leaves_the_first_unchanged() {
    let scratch = Scratch::new("part-way");
    let first = scratch.path("sizing.json");
    std::fs::write(&first, "good\n").unwrap();
    // The second target's folder is a file, so its staging fails after the first is staged
    std::fs::write(scratch.path("blocked"), "").unwrap();
    let second = scratch.path("blocked/predictions.json");
    assert!(write_all_atomic(&[(&first, b"new"), (&second, b"new")]).is_err());
    assert_eq!(std::fs::read(&first).unwrap(), b"good\n");
    assert_eq!(scratch.names(), ["blocked", "sizing.json"]);
}

#[test]
fn one_file_over_a_folder_leaves_no_partial() {
    let scratch = Scratch::new("single");
    let folder = scratch.path("netlist");
    std::fs::create_dir(&folder).unwrap();
    assert!(write_atomic(&folder, "x").is_err());
    assert_eq!(scratch.names(), ["netlist"]);
}

#[test]
fn netlist_and_layout_into_a_folder_fail_and_leave_no_partial() {
    let sizing = committed_sizing();
    for (command, cell, target) in [("netlist", "opamp", "out"), ("layout", "input_pair", "pair.gds")] {
        let scratch = Scratch::new(&format!("{command}-cli"));
        let folder = scratch.path(target);
        std::fs::create_dir(&folder).unwrap();
        let output = brusize(&[
            command,
            "--sizing",
            sizing.to_str().unwrap(),
            "--cell",
            cell,
            "--out",
            folder.to_str().unwrap(),
        ]);
        let stderr = String::from_utf8_lossy(&output.stderr);
        assert!(!output.status.success(), "{command}");
        assert!(stderr.contains(&format!("{target} is a folder")), "{command}: {stderr}");
        assert_eq!(scratch.names(), [target]);
    }
}
