// The noise bench: its capacitor reader, its deck, the command with a stand-in ngspice, and the
// comparison of its total with the model on the loop bench.

mod common;

use brusize::bench::capacitors::{self, Capacitors};
use brusize::bench::noise_deck::{self, TITLE};
use brusize::gmid::{PassiveCorner, Passives};
use brusize::noise::corners::{evaluate, figure_names, opamp_noise, spec_inputs};
use brusize::noise::{HALVES, PLATES, budget};
use brusize::sizing::file::SizingFile;
use common::Scratch;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

const ROOT: &str = env!("CARGO_MANIFEST_DIR");
const FF: f64 = 1e-15;
const AF: f64 = 1e-18;

fn case(name: &str) -> PathBuf {
    Path::new(ROOT).join("tests/cases/noise_bench").join(name)
}

fn case_text(name: &str) -> String {
    std::fs::read_to_string(case(name)).unwrap()
}

fn passives() -> Passives {
    Passives::load(&Path::new(ROOT).join("tests/cases/gmid_slice")).unwrap()
}

fn spec() -> brusize::spec::Spec {
    brusize::spec::load(&Path::new(ROOT).join("specs/frontend.toml")).unwrap()
}

fn read(text: &str, corner: PassiveCorner) -> anyhow::Result<Capacitors> {
    capacitors::parse(text, "case", &passives(), corner)
}

fn failure(text: &str) -> String {
    format!(
        "{:#}",
        read(text, PassiveCorner::Typ).expect_err("the reader must refuse this case")
    )
}

fn edited(text: &str, from: &str, to: &str) -> String {
    assert!(text.contains(from), "{from}");
    text.replacen(from, to, 1)
}

fn close(got: f64, hand: f64) -> bool {
    (got / hand - 1.0).abs() < 1e-4
}

/// A square MIM at typ, by hand from the slice's typ squares: 2.000 fF/um2 over the side plus 0.15 um
fn mim_by_hand(side_um: f64) -> f64 {
    2.0 * FF * (side_um + 0.15).powi(2)
}

// CAPACITOR READER
#[test]
fn schematic_case_gives_each_side_its_sized_capacitors() {
    let capacitors = read(&case_text("schematic.spice"), PassiveCorner::Typ).unwrap();
    for (side, (output, summing)) in capacitors.sides.iter().zip([("outp", "sum_n"), ("outn", "sum_p")]) {
        assert_eq!((side.output.as_str(), side.summing.as_str()), (output, summing));
        assert!(close(side.c_f, 1000.386 * FF), "{}", side.c_f);
        assert!(
            side.c_fb_halves.iter().all(|half| close(*half, 500.228 * FF)),
            "{:?}",
            side.c_fb_halves
        );
        assert!(close(side.c_c, 100.111 * FF), "{}", side.c_c);
    }
    assert!(close(capacitors.c_fb(), 1000.457 * FF));

    // the high cap corner values the same squares from its own table
    let high = read(&case_text("schematic.spice"), PassiveCorner::High).unwrap();
    let half = passives().mim(PassiveCorner::High, 15.665, 15.665).unwrap();
    assert!(close(high.c_fb(), 2.0 * half));
    assert!(high.c_fb() > 1.1 * capacitors.c_fb());
}

#[test]
fn extracted_case_is_read_by_its_connections() {
    let capacitors = read(&case_text("extracted.spice"), PassiveCorner::Typ).unwrap();
    let [outp, outn] = &capacitors.sides;
    assert_eq!(outp.summing, "a_100_200#");
    assert_eq!(outn.summing, "a_300_200#");
    // C_f of outp in two units, the Miller and CMFB capacitors and the parasitics left out
    assert!(close(outp.c_f, 2.0 * mim_by_hand(15.665)), "{}", outp.c_f);
    assert!(close(outn.c_f, mim_by_hand(22.215)), "{}", outn.c_f);
    assert!(close(outp.c_fb(), 2.0 * mim_by_hand(15.665)), "{}", outp.c_fb());
    let mut halves = outn.c_fb_halves;
    halves.sort_by(f64::total_cmp);
    assert!(close(halves[0], 2.0 * mim_by_hand(11.0)), "{halves:?}");
    assert!(close(halves[1], mim_by_hand(15.665)), "{halves:?}");
    assert!(close(outp.c_c, mim_by_hand(6.925)) && close(outn.c_c, mim_by_hand(6.925)));
    assert!(close(
        capacitors.c_f(),
        (2.0 * mim_by_hand(15.665) + mim_by_hand(22.215)) / 2.0
    ));
}

#[test]
fn a_missing_c_fb_half_fails_on_either_side() {
    let text = case_text("schematic.spice");
    let no_half = edited(
        &text,
        "XCFBN fbb_top_n fbb_bottom_n sky130_fd_pr__cap_mim_m3_1 w=15.665 l=15.665 m=1\n",
        "",
    );
    let error = failure(&no_half);
    assert!(
        error.contains("1 C_FB halves between sum_p and outn, not 2: fba_top_n-fba_bottom_n"),
        "{error}"
    );

    let no_half = edited(
        &text,
        "XCFAP fba_top_p fba_bottom_p sky130_fd_pr__cap_mim_m3_1 w=15.665 l=15.665 m=1\n",
        "",
    );
    assert!(failure(&no_half).contains("1 C_FB halves between sum_n and outp"));
}

#[test]
fn garbled_or_missing_sizes_fail() {
    let text = case_text("schematic.spice");
    let line = "XCFAP fba_top_p fba_bottom_p sky130_fd_pr__cap_mim_m3_1 w=15.665 l=15.665 m=1";
    for (to, says) in [
        ("w=15.66x l=15.665 m=1", "garbled w=15.66x"),
        ("w=0 l=15.665 m=1", "garbled w=0"),
        ("w=-15.665 l=15.665 m=1", "garbled w=-15.665"),
        ("w=15.665u l=15.665 m=1", "garbled w=15.665u"),
        ("w= l=15.665 m=1", "garbled w="),
        ("l=15.665 m=1", "a MIM needs both W and L"),
        ("w=15.665 l=15.665 m=1 mult=2", "both m and mult"),
        ("w=15.665 l=15.665 nf=2", "unknown parameter nf"),
        ("w=15.665 w=15.665 l=15.665", "w is given twice"),
    ] {
        let broken = edited(
            &text,
            line,
            &format!("XCFAP fba_top_p fba_bottom_p sky130_fd_pr__cap_mim_m3_1 {to}"),
        );
        let error = failure(&broken);
        assert!(error.contains(says), "{to}: {error}");
        assert!(error.contains("case:118: xcfap"), "{to}: {error}");
    }
    let error = failure(&edited(
        &text,
        line,
        "XCFAP fba_top_p sky130_fd_pr__cap_mim_m3_1 w=15.665 l=15.665",
    ));
    assert!(error.contains("xcfap has 1 nets, a MIM has 2"), "{error}");
}

#[test]
fn missing_capacitors_or_cell_fail() {
    let text = case_text("schematic.spice");
    let no_feedback = edited(
        &text,
        "XCFN sum_p outn sky130_fd_pr__cap_mim_m3_1 w=22.215 l=22.215 m=1\n",
        "",
    );
    assert!(failure(&no_feedback).contains("no C_f: no MIM joins outn to a summing node"));

    let no_drive = edited(
        &text,
        "XCCP sum_n cc_drive_p sky130_fd_pr__cap_mim_m3_1 w=6.925 l=6.925 m=1\n",
        "",
    );
    assert!(failure(&no_drive).contains("no C_c: no MIM on sum_n but C_f"));

    let second_drive = edited(
        &text,
        "XCCP sum_n cc_drive_p",
        "XEXTRA sum_n stray sky130_fd_pr__cap_mim_m3_1 w=5 l=5\nXCCP sum_n cc_drive_p",
    );
    assert!(failure(&second_drive).contains("sum_n has MIMs to 2 nets besides outp"));

    // without plate steering no net is a summing node
    let unsteered = text.replace(
        " sense_b vdd sky130_fd_pr__pfet_01v8",
        " plate_x vdd sky130_fd_pr__pfet_01v8",
    );
    assert!(failure(&unsteered).contains("no C_f"));

    let renamed = edited(&text, ".subckt frontend ", ".subckt front_end ");
    assert!(failure(&renamed).contains("case: no .subckt frontend"));
    let unended = edited(&text, ".ends frontend", "");
    assert!(failure(&unended).contains(".subckt frontend has no .ends"));
    let no_port = edited(
        &text,
        "sense_a sense_b exc outp outn v_agnd",
        "sense_a sense_b exc outp out_n v_agnd",
    );
    assert!(failure(&no_port).contains("has no port outn"));

    let missing = capacitors::read(
        Path::new("tests/cases/noise_bench/none.spice"),
        &passives(),
        PassiveCorner::Typ,
    );
    assert!(format!("{:#}", missing.unwrap_err()).contains("no netlist tests/cases/noise_bench/none.spice"));
}

#[test]
fn c_fb_halves_and_plates_at_125_c_by_hand() {
    // kT = 5.4971e-21 J at 398.15 K. C_FB = 2 x 2.000 fF/um2 x (15.665 + 0.15 um)^2 = 1000.457 fF from the
    // reader; 4 kT C_FB = 2.1998e-32 C^2 a period, 148.32 aC; x sqrt(200 / 64000) = 8.291 aC over 1 V.
    // Plates: 16 kT x 10.1 pF = 8.883e-31 C^2, 942.5 aC, 52.69 aF.
    let capacitors = read(&case_text("schematic.spice"), PassiveCorner::Typ).unwrap();
    let mut inputs = spec_inputs(&spec(), 125.0, opamp_noise(&case("noise.log")).unwrap());
    inputs.c_f = capacitors.c_f();
    inputs.c_fb = capacitors.c_fb();
    inputs.c_c = capacitors.c_c();
    let budget = budget(&inputs).unwrap();
    assert!(
        (budget.term(HALVES).unwrap() / AF - 8.2912).abs() < 0.0005,
        "{:?}",
        budget.term(HALVES)
    );
    assert!(
        (budget.term(PLATES).unwrap() / AF - 52.688).abs() < 0.001,
        "{:?}",
        budget.term(PLATES)
    );
}

// DECK
#[test]
fn deck_carries_its_title_and_every_figure_the_reader_needs() {
    let sizing = SizingFile::read(&Path::new(ROOT).join("tests/cases/sizing/sizing.json")).unwrap();
    let generated = noise_deck::deck(&sizing, &spec()).unwrap();
    let committed = std::fs::read_to_string(Path::new(ROOT).join("benches/noise.sp")).unwrap();
    for deck in [&generated, &committed] {
        assert_eq!(deck.lines().next(), Some(TITLE));
        for figure in figure_names() {
            assert_eq!(deck.matches(&format!("echo \"{figure} = $&")).count(), 1, "{figure}");
        }
        assert_eq!(deck.matches("\nnoise v(xp,xn) vnoise ").count(), 2);
        // two chopper states with the plates connected, two runs of the probe each
        assert_eq!(deck.matches("\nac dec").count(), 4);
        assert!(!deck.contains(".include") && !deck.contains(".lib"));
        assert!(deck.ends_with(".endc\n.end\n"));
    }
}

#[test]
fn includes_go_under_the_title() {
    let deck = "Title of the bench\n* note\nV1 a 0 1\n.end\n";
    let text = noise_deck::with_includes(deck, "deck", Path::new("/run/h.spice"), Path::new("/run/c.spice")).unwrap();
    assert_eq!(
        text,
        "Title of the bench\n.include \"/run/h.spice\"\n.include \"/run/c.spice\"\n* note\nV1 a 0 1\n.end\n"
    );
    let header = Path::new("h");
    for (deck, says) in [
        (
            ".include models\nV1 a 0 1\n.end\n",
            "the first line must be the deck's title",
        ),
        ("\nV1 a 0 1\n.end\n", "the first line must be the deck's title"),
        ("Title\nV1 a 0 1\n", "no .end line"),
    ] {
        let error = noise_deck::with_includes(deck, "deck", header, header)
            .unwrap_err()
            .to_string();
        assert!(error.contains(says), "{error}");
    }
}

// COMMAND
/// A run folder with the corner's header, the netlist case and a stand-in ngspice that prints `log`
struct Bench {
    scratch: Scratch,
    netlist: PathBuf,
}

impl Bench {
    fn new(test: &str, log: &str) -> Bench {
        let scratch = Scratch::new(&format!("noise-bench-{test}"));
        let tools = scratch.path("tools");
        std::fs::create_dir_all(&tools).unwrap();
        std::fs::write(scratch.path("canned.log"), log).unwrap();
        let ngspice = tools.join("ngspice");
        std::fs::write(
            &ngspice,
            "#!/bin/sh\ncat \"$STAND_IN_LOG\"\nexit \"${STAND_IN_STATUS:-0}\"\n",
        )
        .unwrap();
        use std::os::unix::fs::PermissionsExt;
        std::fs::set_permissions(&ngspice, std::fs::Permissions::from_mode(0o755)).unwrap();
        std::fs::write(scratch.path("header.spice"), "* tt_hot\n.temp 125\n.param vdd=1.8\n").unwrap();
        let netlist = scratch.path("cells.spice");
        std::fs::write(&netlist, case_text("schematic.spice")).unwrap();
        Bench { scratch, netlist }
    }

    fn run(&self, unset: &[&str], status: i32) -> Output {
        let run_dir = self.scratch.path("run");
        let path = format!(
            "{}:{}",
            self.scratch.path("tools").display(),
            std::env::var("PATH").unwrap_or_default()
        );
        let mut command = Command::new(env!("CARGO_BIN_EXE_brusize"));
        command
            .current_dir(ROOT)
            .args(["noise-bench", "--tables", "tests/cases/gmid_slice"])
            .env("PATH", path)
            .env("STAND_IN_LOG", self.scratch.path("canned.log"))
            .env("STAND_IN_STATUS", status.to_string())
            .env("SIGNOFF_CORNER", "tt_hot")
            .env("SIGNOFF_DIR", &run_dir)
            .env("SIGNOFF_HEADER", self.scratch.path("header.spice"))
            .env("SIGNOFF_NETLIST", &self.netlist)
            .env("SIGNOFF_TEMP", "125")
            .env("SIGNOFF_CAP", "typ");
        for name in unset {
            command.env_remove(name);
        }
        command.output().unwrap()
    }
}

fn figure(stdout: &str, name: &str) -> f64 {
    let line = stdout
        .lines()
        .find(|line| line.starts_with(&format!("{name} = ")))
        .unwrap_or_else(|| panic!("no {name} in {stdout}"));
    line.split_once(" = ").unwrap().1.parse().unwrap()
}

fn refused(output: &Output, says: &str) {
    let stdout = String::from_utf8_lossy(&output.stdout);
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert_eq!(output.status.code(), Some(1), "{stdout}{stderr}");
    assert!(!stdout.contains("input_noise_af"), "{stdout}");
    assert!(stderr.contains(says), "{stderr}");
}

#[test]
fn command_prints_every_input_and_term_then_the_judged_figures() {
    let bench = Bench::new("prints", &case_text("noise.log"));
    let output = bench.run(&[], 0);
    let stdout = String::from_utf8_lossy(&output.stdout);
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    assert!(stdout.lines().all(|line| line.split_once(" = ").is_some()), "{stdout}");
    let last: Vec<&str> = stdout.lines().rev().take(2).collect();
    assert!(last[1].starts_with("input_noise_af = ") && last[0].starts_with("dynamic_range_db = "));
    assert!((figure(&stdout, "input_noise_af") - 133.07).abs() < 0.01, "{stdout}");
    assert!((figure(&stdout, "dynamic_range_db") - 54.508).abs() < 0.001, "{stdout}");
    assert!((figure(&stdout, "floor_nv") - 53.0105).abs() < 1e-4);
    assert!((figure(&stdout, "bandwidth_khz") - 599.046).abs() < 1e-3);
    assert!((figure(&stdout, "c_fb_ff") - 1000.457).abs() < 1e-3);
    assert!((figure(&stdout, "c_fb_outn_ff") - 1000.457).abs() < 1e-3);
    assert!((figure(&stdout, "plates_ktc_af") - 52.688).abs() < 1e-3);
    assert!((figure(&stdout, "cfb_halves_ktc_af") - 8.2912).abs() < 1e-3);

    let run = bench.scratch.path("run");
    let deck = std::fs::read_to_string(run.join("noise.sp")).unwrap();
    let mut lines = deck.lines();
    assert_eq!(lines.next(), Some(TITLE));
    assert_eq!(
        lines.next().unwrap(),
        format!(".include \"{}\"", bench.scratch.path("header.spice").display())
    );
    assert_eq!(
        lines.next().unwrap(),
        format!(".include \"{}\"", bench.netlist.display())
    );
    let spiceinit = std::fs::read_to_string(run.join(".spiceinit")).unwrap();
    assert!(spiceinit.contains("set num_threads=1"), "{spiceinit}");
}

#[test]
fn missing_variables_fail() {
    let bench = Bench::new("variables", &case_text("noise.log"));
    for name in [
        "SIGNOFF_NETLIST",
        "SIGNOFF_HEADER",
        "SIGNOFF_DIR",
        "SIGNOFF_TEMP",
        "SIGNOFF_CAP",
    ] {
        refused(&bench.run(&[name], 0), &format!("{name} is not set"));
    }
}

#[test]
fn a_failed_or_erring_ngspice_fails() {
    let bench = Bench::new("failed", &case_text("noise.log"));
    refused(&bench.run(&[], 1), "ngspice exited with exit status: 1");

    let log = edited(
        &case_text("noise.log"),
        "No. of Data Rows : 8\n",
        "Error: no such vector inoise_spectrum\n",
    );
    let bench = Bench::new("erring", &log);
    refused(
        &bench.run(&[], 0),
        "noise.log:37: Error: no such vector inoise_spectrum",
    );
}

#[test]
fn missing_or_garbled_figures_fail() {
    let log = edited(&case_text("noise.log"), "crossover_plates_chop2_khz = 599.046\n", "");
    refused(
        &Bench::new("missing", &log).run(&[], 0),
        "no crossover_plates_chop2_khz line",
    );

    let log = edited(
        &case_text("noise.log"),
        "input_noise_h9_nv = 61.852",
        "input_noise_h9_nv = 61.8.52",
    );
    refused(
        &Bench::new("garbled", &log).run(&[], 0),
        "garbled input_noise_h9_nv line",
    );

    let log = edited(
        &case_text("noise.log"),
        "crossover_plates_chop1_khz = 599.046",
        "crossover_plates_chop1_khz = 0",
    );
    refused(
        &Bench::new("no_crossover", &log).run(&[], 0),
        "crossover_plates_chop1_khz: 0 is not a positive",
    );
}

#[test]
fn a_missing_capacitor_fails_before_ngspice_runs() {
    let bench = Bench::new("capacitor", &case_text("noise.log"));
    let text = edited(
        &case_text("schematic.spice"),
        "XCFBP fbb_top_p fbb_bottom_p sky130_fd_pr__cap_mim_m3_1 w=15.665 l=15.665 m=1\n",
        "",
    );
    std::fs::write(&bench.netlist, text).unwrap();
    refused(&bench.run(&[], 0), "1 C_FB halves between sum_n and outp, not 2");
    assert!(!bench.scratch.path("run").join("noise.log").exists());
}

// COMPARISON WITH THE LOOP BENCH
const LOOP_CASE: &str = "tests/cases/noise/loop";

fn loop_total_af() -> f64 {
    let budgets = evaluate(&spec(), &Path::new(ROOT).join(LOOP_CASE)).unwrap();
    budgets.iter().find(|b| b.corner == "tt_hot").unwrap().budget.total() / AF
}

fn compare(test: &str, bench_af: Option<f64>) -> Output {
    let scratch = Scratch::new(&format!("noise-compare-{test}"));
    let runs = scratch.path("noise");
    std::fs::create_dir_all(runs.join("tt_hot")).unwrap();
    if let Some(af) = bench_af {
        let log = format!("floor_nv = 53.0105\ninput_noise_af = {af:.6}\ndynamic_range_db = 54.5\n");
        std::fs::write(runs.join("tt_hot").join("command.log"), log).unwrap();
    }
    Command::new(env!("CARGO_BIN_EXE_brusize"))
        .current_dir(ROOT)
        .args(["noise", "--runs", LOOP_CASE, "--out"])
        .arg(scratch.path("noise.json"))
        .arg("--bench-runs")
        .arg(&runs)
        .output()
        .unwrap()
}

#[test]
fn bench_total_just_past_five_per_cent_of_the_loop_figure_fails_either_way() {
    let loop_af = loop_total_af();
    assert!((loop_af - 133.07).abs() < 0.01, "{loop_af}");
    for factor in [1.0501, 0.9499] {
        let output = compare(&format!("{factor}"), Some(loop_af * factor));
        let stderr = String::from_utf8_lossy(&output.stderr);
        assert_eq!(output.status.code(), Some(1), "{factor}: {stderr}");
        assert!(stderr.contains("at most 5 % is allowed"), "{stderr}");
    }
    for factor in [1.0499, 0.9501] {
        let output = compare(&format!("{factor}"), Some(loop_af * factor));
        let stdout = String::from_utf8_lossy(&output.stdout);
        assert!(
            output.status.success(),
            "{factor}: {}",
            String::from_utf8_lossy(&output.stderr)
        );
        assert_eq!(stdout.lines().count(), 8, "{stdout}");
        assert!(
            stdout.lines().last().unwrap().starts_with("tt_hot: noise bench "),
            "{stdout}"
        );
    }
}

#[test]
fn comparison_without_the_bench_log_fails() {
    let output = compare("missing", None);
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert_eq!(output.status.code(), Some(1));
    assert!(
        stderr.contains("no noise bench log") && stderr.contains("tt_hot/command.log"),
        "{stderr}"
    );
}
