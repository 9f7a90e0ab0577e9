// The noise model at the six corners, read from the loop bench logs under tests/cases/noise.

use brusize::noise::corners::{CornerBudget, evaluate};
use brusize::noise::{OPAMP_FLICKER, OPAMP_OUTPUT, OPAMP_WHITE, PLATES};
use brusize::spec;
use std::path::{Path, PathBuf};
use std::process::Command;

const CASE: &str = concat!(env!("CARGO_MANIFEST_DIR"), "/tests/cases/noise/loop");
const CORNERS: [&str; 6] = ["tt_cold", "tt_hot", "ss_cold", "ss_hot", "ff_cold", "ff_hot"];

fn spec() -> spec::Spec {
    spec::load(Path::new(concat!(env!("CARGO_MANIFEST_DIR"), "/specs/frontend.toml"))).unwrap()
}

fn scratch(test: &str) -> PathBuf {
    let dir = std::env::temp_dir().join(format!("brusize-noise-{}-{test}", std::process::id()));
    let _ = std::fs::remove_dir_all(&dir);
    for corner in CORNERS {
        std::fs::create_dir_all(dir.join(corner)).unwrap();
        std::fs::copy(
            Path::new(CASE).join(corner).join("run.log"),
            dir.join(corner).join("run.log"),
        )
        .unwrap();
    }
    dir
}

fn edit(dir: &Path, corner: &str, from: &str, to: &str) {
    let path = dir.join(corner).join("run.log");
    let text = std::fs::read_to_string(&path).unwrap();
    assert!(text.contains(from), "{from}");
    std::fs::write(&path, text.replace(from, to)).unwrap();
}

fn at<'a>(budgets: &'a [CornerBudget], corner: &str) -> &'a CornerBudget {
    budgets.iter().find(|b| b.corner == corner).unwrap()
}

fn failure(dir: &Path) -> String {
    format!(
        "{:#}",
        evaluate(&spec(), dir).err().expect("the model must refuse this case")
    )
}

#[test]
fn case_reads_every_corner_at_its_temperature() {
    let budgets = evaluate(&spec(), Path::new(CASE)).unwrap();
    assert_eq!(budgets.iter().map(|b| b.corner).collect::<Vec<_>>(), CORNERS);
    let hot = at(&budgets, "tt_hot");
    assert_eq!(hot.inputs.temperature_c, 125.0);
    assert!((hot.inputs.opamp.harmonics[0] - 130.717e-9).abs() < 1e-15);
    assert!((hot.inputs.opamp.harmonics[7] - 55.4906e-9).abs() < 1e-15);
    assert!((hot.inputs.opamp.floor - 53.0104e-9).abs() < 1e-15);
    assert!((hot.inputs.opamp.bandwidth - 599.046e3).abs() < 1e-6);
    assert!((hot.inputs.c_plate - 10.1e-12).abs() < 1e-18);
    // plates at 398.15 K: 45.75 aF x sqrt(398.15 / 300.15)
    let plates = hot.budget.term(PLATES).unwrap();
    assert!((plates / 52.69e-18 - 1.0).abs() < 0.002, "{plates}");
    let cold = at(&budgets, "tt_cold");
    assert!(cold.budget.term(PLATES).unwrap() < plates);
}

#[test]
fn wider_chopper_state_sets_the_bandwidth_in_either_order() {
    let dir = scratch("chop2");
    edit(
        &dir,
        "ss_cold",
        "crossover_plates_chop2_khz = 485.797",
        "crossover_plates_chop2_khz = 700",
    );
    let wider = evaluate(&spec(), &dir).unwrap();
    assert!((at(&wider, "ss_cold").inputs.opamp.bandwidth - 700e3).abs() < 1e-6);

    let dir = scratch("chop1");
    edit(
        &dir,
        "ss_cold",
        "crossover_plates_chop1_khz = 485.797",
        "crossover_plates_chop1_khz = 700",
    );
    let wider_first = evaluate(&spec(), &dir).unwrap();
    let budget = &at(&wider_first, "ss_cold").budget;
    assert!((at(&wider_first, "ss_cold").inputs.opamp.bandwidth - 700e3).abs() < 1e-6);
    let narrow = evaluate(&spec(), Path::new(CASE)).unwrap();
    assert!(budget.total() > at(&narrow, "ss_cold").budget.total());
}

#[test]
fn missing_or_garbled_figures_fail() {
    let dir = scratch("missing");
    std::fs::remove_file(dir.join("ff_hot").join("run.log")).unwrap();
    assert!(failure(&dir).contains("ff_hot/run.log"));

    let dir = scratch("garbled");
    edit(
        &dir,
        "tt_cold",
        "input_noise_h5_nv = 68.0382",
        "input_noise_h5_nv = 68.0x",
    );
    assert!(failure(&dir).contains("garbled input_noise_h5_nv line"));

    let dir = scratch("line");
    edit(&dir, "tt_cold", "input_noise_h15_nv = 49.6473\n", "");
    assert!(failure(&dir).contains("no input_noise_h15_nv line"));

    let dir = scratch("no_crossover");
    edit(
        &dir,
        "ss_hot",
        "crossover_plates_chop1_khz = 507.048",
        "crossover_plates_chop1_khz = 0",
    );
    assert!(failure(&dir).contains("crossover_plates_chop1_khz: 0 is not a positive finite number"));
}

#[test]
fn floor_is_the_least_point_of_either_sweep() {
    // h15 is 46.3701 nV/rtHz at ff_cold; a decade-sweep floor above it gives way to it, one below it stands
    let dir = scratch("floor_above");
    edit(
        &dir,
        "ff_cold",
        "input_noise_floor_nv = 39.9578",
        "input_noise_floor_nv = 46.5",
    );
    let budgets = evaluate(&spec(), &dir).unwrap();
    assert!((at(&budgets, "ff_cold").inputs.opamp.floor - 46.3701e-9).abs() < 1e-15);

    let dir = scratch("floor_below");
    edit(
        &dir,
        "ff_cold",
        "input_noise_floor_nv = 39.9578",
        "input_noise_floor_nv = 46.3",
    );
    let budgets = evaluate(&spec(), &dir).unwrap();
    assert!((at(&budgets, "ff_cold").inputs.opamp.floor - 46.3e-9).abs() < 1e-15);
}

#[test]
fn op_amp_terms_follow_the_densities_and_the_rest_stays() {
    let dir = scratch("louder");
    let path = dir.join("tt_hot").join("run.log");
    let text = std::fs::read_to_string(&path).unwrap();
    let doubled: String = text
        .lines()
        .map(|line| match line.split_once(" = ") {
            Some((name, value)) if name.starts_with("input_noise_") => {
                format!("{name} = {}\n", 2.0 * value.parse::<f64>().unwrap())
            }
            _ => format!("{line}\n"),
        })
        .collect();
    std::fs::write(&path, doubled).unwrap();
    let louder = evaluate(&spec(), &dir).unwrap();
    let base = evaluate(&spec(), Path::new(CASE)).unwrap();
    let (louder, base) = (&at(&louder, "tt_hot").budget, &at(&base, "tt_hot").budget);
    for (term, factor) in [
        (OPAMP_WHITE, 2.0),
        (OPAMP_FLICKER, 2.0),
        (OPAMP_OUTPUT, 2.0),
        (PLATES, 1.0),
    ] {
        let ratio = louder.term(term).unwrap() / base.term(term).unwrap();
        assert!((ratio - factor).abs() < 1e-9, "{term}: {ratio}");
    }
}

#[test]
fn command_prints_the_table_and_writes_the_file() {
    let out = std::env::temp_dir().join(format!("brusize-noise-{}.json", std::process::id()));
    let output = Command::new(env!("CARGO_BIN_EXE_brusize"))
        .current_dir(env!("CARGO_MANIFEST_DIR"))
        .args(["noise", "--runs", CASE, "--out"])
        .arg(&out)
        .output()
        .unwrap();
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    let stdout = String::from_utf8_lossy(&output.stdout);
    assert!(stdout.lines().next().unwrap().contains("plates_ktc"));
    assert_eq!(stdout.lines().count(), 7);
    let json: serde_json::Value = serde_json::from_str(&std::fs::read_to_string(&out).unwrap()).unwrap();
    assert_eq!(json["corners"].as_array().unwrap().len(), 6);
    assert_eq!(json["generator"], "brusize noise");
}
