mod common;

use brusize::gmid::stamp::{STAMP_FILE, grid_stamp};
use brusize::gmid::{Grid, PROCESSES, TEMPERATURES, table_name};
use common::Scratch;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

const SLICE_DECKS: [&str; 4] = ["tt_27", "passives_typ", "passives_low", "passives_high"];

fn manifest_dir() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

fn slice_dir() -> PathBuf {
    manifest_dir().join("tests/cases/gmid_slice")
}

fn spec() -> String {
    manifest_dir().join("specs/frontend.toml").display().to_string()
}

fn brusize(dir: &Path, args: &[&str]) -> Output {
    Command::new(env!("CARGO_BIN_EXE_brusize"))
        .args(args)
        .current_dir(dir)
        .output()
        .expect("starting brusize")
}

fn text(bytes: &[u8]) -> String {
    String::from_utf8_lossy(bytes).into_owned()
}

fn copy_folder(from: &Path, to: &Path) {
    std::fs::create_dir_all(to).unwrap();
    for entry in std::fs::read_dir(from).unwrap() {
        let entry = entry.unwrap();
        std::fs::copy(entry.path(), to.join(entry.file_name())).unwrap();
    }
}

// SLICE RUNS
#[test]
fn a_slice_goes_to_its_own_folder() {
    let scratch = Scratch::new("slice_home");
    let summary = scratch.0.join("build/gmid/summary.txt");
    let before = "12 decks in 57.0 s\n";
    std::fs::create_dir_all(summary.parent().unwrap()).unwrap();
    std::fs::write(&summary, before).unwrap();

    let output = brusize(&scratch.0, &["tables", "--slice", "--spec", &spec(), "--jobs", "2"]);
    assert!(output.status.success(), "{}", text(&output.stderr));
    assert_eq!(std::fs::read_to_string(&summary).unwrap(), before);
    assert!(!scratch.0.join("build/gmid/tt_27").exists());
    for deck in SLICE_DECKS {
        let written = scratch.0.join("tests/cases/gmid_slice").join(deck).join(STAMP_FILE);
        let committed = slice_dir().join(deck).join(STAMP_FILE);
        assert_eq!(
            std::fs::read_to_string(&written).unwrap(),
            std::fs::read_to_string(&committed).unwrap(),
            "{}",
            written.display()
        );
    }
}

#[test]
fn every_deck_reports_as_it_finishes() {
    let scratch = Scratch::new("progress");
    let out = scratch.0.join("slice").display().to_string();
    let output = brusize(
        manifest_dir(),
        &["tables", "--slice", "--spec", &spec(), "--out", &out, "--jobs", "2"],
    );
    let stderr = text(&output.stderr);
    assert!(output.status.success(), "{stderr}");

    let lines: Vec<&str> = stderr.lines().collect();
    assert_eq!(lines.len(), SLICE_DECKS.len(), "{stderr}");
    let mut names = Vec::new();
    for (index, line) in lines.iter().enumerate() {
        let fields: Vec<&str> = line.split_whitespace().collect();
        let devices = if fields[0] == "tt_27" {
            ["nfet_01v8", "pfet_01v8"]
        } else {
            ["res_high_po", "cap_mim_m3_1"]
        };
        assert_eq!(fields[1..3], devices, "{line}");
        let seconds: f64 = fields[3].parse().unwrap_or(-1.0);
        assert!(seconds >= 0.0 && fields[4] == "s", "{line}");
        assert_eq!(fields[5..], [&(index + 1).to_string(), "of", "4", "decks"], "{line}");
        names.push(fields[0]);
    }
    names.sort();
    assert_eq!(names, ["passives_high", "passives_low", "passives_typ", "tt_27"]);

    let stdout = text(&output.stdout);
    assert!(stdout.starts_with("4 decks in "), "{stdout}");
    assert_eq!(stdout.lines().count(), 5, "{stdout}");
}

// READING
#[test]
fn size_refuses_tables_of_different_grids() {
    let scratch = Scratch::new("mixed");
    let tables = scratch.0.join("tables");
    for deck in SLICE_DECKS {
        copy_folder(&slice_dir().join(deck), &tables.join(deck));
    }
    let mut full = Vec::new();
    for process in PROCESSES {
        for temp_c in TEMPERATURES {
            let name = table_name(process, temp_c);
            if name != "tt_27" {
                std::fs::create_dir_all(tables.join(&name)).unwrap();
                std::fs::write(tables.join(&name).join(STAMP_FILE), grid_stamp(&Grid::full())).unwrap();
                full.push(name);
            }
        }
    }
    let out = scratch.0.join("out");
    let sizing = out.join("sizing.json");
    let before = "{\"cells\": {}}\n";
    std::fs::create_dir_all(&out).unwrap();
    std::fs::write(&sizing, before).unwrap();

    let tables_arg = tables.display().to_string();
    let out_arg = out.display().to_string();
    let output = brusize(
        manifest_dir(),
        &["size", &spec(), "--tables", &tables_arg, "--out", &out_arg],
    );
    let stderr = text(&output.stderr);
    assert!(!output.status.success(), "{stderr}");
    let expected = format!(
        "{tables_arg}: the tables come from different grids (tt_27 from the slice grid; {} from the full grid), \
         where the reader needs the full grid; run `brusize tables --out {tables_arg}`",
        full.join(", ")
    );
    assert!(stderr.contains(&expected), "{stderr}");
    assert_eq!(std::fs::read_to_string(&sizing).unwrap(), before);
}

// HELP
#[test]
fn the_options_of_tables_are_described() {
    let output = brusize(manifest_dir(), &["tables", "--help"]);
    assert!(output.status.success());
    let help = text(&output.stdout);
    for option in ["--spec", "--out", "--jobs", "--slice"] {
        let line = help
            .lines()
            .find(|line| line.trim_start().starts_with(option))
            .unwrap_or_else(|| panic!("no {option} in\n{help}"));
        let described = line.split("[default").next().unwrap();
        assert!(
            described.split_whitespace().count() > 2,
            "{option} has no description: {line}"
        );
    }
    assert!(help.contains("build/gmid"), "{help}");
    assert!(help.contains("tests/cases/gmid_slice with --slice"), "{help}");
}
