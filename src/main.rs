use anyhow::Result;
use brusize::{bench, check, circuit, gmid, layout, noise, sizing, spec, write_atomic};
use clap::{Args, Parser, Subcommand};
use std::path::PathBuf;

#[derive(Parser)]
#[command(
    name = "brusize",
    version,
    about = "Sizes, draws and proves an SC capacitance-to-voltage front end on SKY130"
)]
struct Cli {
    #[command(subcommand)]
    command: Command,
}

/// Cells with a schematic, and the cells that are drawn
const SCHEMATIC_CELLS: [&str; 4] = ["input_pair", "opamp", "bias", "frontend"];
const DRAWN_CELLS: [&str; 1] = ["input_pair"];

#[derive(Args)]
struct NetlistArgs {
    /// Sizing file that `brusize size` writes
    #[arg(long, default_value = "build/sizing.json")]
    sizing: PathBuf,
    /// Cell whose schematic is written
    #[arg(long, default_value = "input_pair", value_parser = SCHEMATIC_CELLS)]
    cell: String,
    /// SPICE file to write
    #[arg(long)]
    out: PathBuf,
}

#[derive(Args)]
struct LayoutArgs {
    /// Sizing file that `brusize size` writes
    #[arg(long, default_value = "build/sizing.json")]
    sizing: PathBuf,
    /// Cell to draw
    #[arg(long, default_value = "input_pair", value_parser = DRAWN_CELLS)]
    cell: String,
    /// GDS file to write
    #[arg(long)]
    out: PathBuf,
}

/// Log folder of the loop bench in the last `signoff run signoff/frontend.toml`, one folder per corner
const RUNS: &str = "build/signoff/frontend/spec/loop";
/// The same for the noise bench
const NOISE_RUNS: &str = "build/signoff/frontend/spec/noise";

#[derive(Subcommand)]
enum Command {
    /// Run the ngspice sweeps that make the gm/ID tables
    Tables {
        /// Spec file whose kit the decks use
        #[arg(long, default_value = "specs/frontend.toml")]
        spec: PathBuf,
        /// Tables folder (default: build/gmid, and tests/cases/gmid_slice with --slice)
        #[arg(long)]
        out: Option<PathBuf>,
        /// ngspice processes at once (default: one per core)
        #[arg(long)]
        jobs: Option<usize>,
        /// Only the reduced grid at tt and 27 C and the passives, the committed test slice
        #[arg(long)]
        slice: bool,
    },
    /// Write the kit stamp that the gm/ID tables depend on, only when the kit has changed
    KitStamp {
        /// Spec file that names the kit
        #[arg(long, default_value = "specs/frontend.toml")]
        spec: PathBuf,
        /// Stamp file
        #[arg(long, default_value = "build/kit.txt")]
        out: PathBuf,
    },
    /// Size the op-amp, its bias and the switches, and write the sizing and the predictions
    Size {
        /// Spec file, such as specs/frontend.toml
        spec: PathBuf,
        /// gm/ID tables folder that `brusize tables` writes
        #[arg(long, default_value = "build/gmid")]
        tables: PathBuf,
        /// Folder for sizing.json and predictions.json, which are written together or not at all
        #[arg(long, default_value = "build")]
        out: PathBuf,
    },
    /// Write the schematic netlist of a cell
    Netlist(NetlistArgs),
    /// Write the GDS of a cell
    Layout(LayoutArgs),
    /// Write the benches that signoff runs
    Benches {
        /// Spec file of the references, clocks and sensor
        #[arg(long, default_value = "specs/frontend.toml")]
        spec: PathBuf,
        /// Sizing file that `brusize size` writes
        #[arg(long, default_value = "build/sizing.json")]
        sizing: PathBuf,
        /// Folder for the decks
        #[arg(long, default_value = "build/benches")]
        out: PathBuf,
    },
    /// Check the common-centroid pair, its dummies and its guard ring in a GDS
    CheckLayout {
        /// GDS file to read
        gds: PathBuf,
        /// Cell in it to check (input_pair)
        cell: String,
    },
    /// Evaluate the z-domain noise model at the six locked corners from the loop bench's .noise figures
    Noise {
        /// Spec file of the sensor and the clock
        #[arg(long, default_value = "specs/frontend.toml")]
        spec: PathBuf,
        /// Log folder of the loop bench in the last `signoff run signoff/frontend.toml` (one folder per corner)
        #[arg(long, default_value = RUNS)]
        runs: PathBuf,
        /// JSON file to write
        #[arg(long, default_value = "build/noise.json")]
        out: PathBuf,
        /// Log folder of the noise bench (one folder per corner); its total at tt_hot must lie within 5 %
        /// of the model's on the loop bench
        #[arg(long, value_name = "RUNS", num_args = 0..=1, default_missing_value = NOISE_RUNS)]
        bench_runs: Option<PathBuf>,
    },
    /// Run the noise bench at the corner that signoff names in its SIGNOFF_ variables and print its figures
    NoiseBench {
        /// Bench deck that `brusize benches` writes
        #[arg(long, default_value = bench::noise_bench::DECK)]
        deck: PathBuf,
        /// Spec file of the sensor, the clock and the references
        #[arg(long, default_value = "specs/frontend.toml")]
        spec: PathBuf,
        /// gm/ID tables folder, whose passives value the MIM capacitors
        #[arg(long, default_value = "build/gmid")]
        tables: PathBuf,
    },
    /// Compare the transfer bench of the last signoff run with the charge model at its seven imbalances
    ChargeCheck {
        /// Log folder of the transfer bench in the last `signoff run signoff/frontend.toml` (one folder per corner)
        #[arg(long, default_value = "build/signoff/frontend/spec/transfer")]
        runs: PathBuf,
        /// Corner whose log is compared
        #[arg(long, default_value = "tt_hot")]
        corner: String,
        /// Sizing file that `brusize size` writes
        #[arg(long, default_value = "build/sizing.json")]
        sizing: PathBuf,
        /// Spec file of the sensor and the references
        #[arg(long, default_value = "specs/frontend.toml")]
        spec: PathBuf,
    },
    /// Compare the predicted op-amp figures with ngspice at the six locked corners
    Predict {
        /// Predictions that `brusize size` writes
        #[arg(long, default_value = "build/predictions.json")]
        predictions: PathBuf,
        /// Log folder of the loop bench in the last `signoff run signoff/frontend.toml` (one folder per corner)
        #[arg(long, default_value = RUNS)]
        runs: PathBuf,
        /// Open rows; a figure more than 25 % off must stand here with both figures
        #[arg(long, default_value = "signoff/pending")]
        pending: PathBuf,
    },
}

fn run(cli: Cli) -> Result<()> {
    match cli.command {
        Command::Tables { spec, out, jobs, slice } => {
            let spec = spec::load(&spec)?;
            let jobs = jobs.unwrap_or_else(|| std::thread::available_parallelism().map_or(1, |n| n.get()));
            let summary = if slice {
                let out = out.unwrap_or_else(|| PathBuf::from(gmid::run::SLICE_DIR));
                gmid::run::run_slice(&spec.kit_dir, &out, jobs)?
            } else {
                let out = out.unwrap_or_else(|| PathBuf::from(gmid::run::TABLES_DIR));
                gmid::run::run_tables(&spec.kit_dir, &out, jobs)?
            };
            print!("{summary}");
            Ok(())
        }
        Command::KitStamp { spec, out } => {
            let spec = spec::load(&spec)?;
            gmid::stamp::write_if_different(&out, &gmid::stamp::kit_stamp(&spec.kit, &spec.kit_dir)?)?;
            Ok(())
        }
        Command::Size { spec, tables, out } => {
            let spec = spec::load(&spec)?;
            let tables = gmid::Tables::load(&tables)?;
            let sized = sizing::size(&spec, &tables)?;
            println!("{}", sizing::report::summary(&sized));
            if !sized.refusals.is_empty() {
                return Err(sizing::checks::Refused(sized.refusals).into());
            }
            let sizing_text = sizing::report::json_text(&sizing::report::sizing_json(&sized))?;
            let predictions_text = sizing::report::json_text(&sizing::report::predictions_json(&sized))?;
            brusize::write_all_atomic(&[
                (&out.join("sizing.json"), sizing_text.as_bytes()),
                (&out.join("predictions.json"), predictions_text.as_bytes()),
            ])
        }
        Command::Netlist(NetlistArgs { sizing, cell, out }) => {
            let sizing = sizing::file::SizingFile::read(&sizing)?;
            let schematic = match cell.as_str() {
                "input_pair" => layout::input_pair::schematic(&sizing.input_pair()?),
                "opamp" => circuit::opamp::schematic(&sizing)?,
                "bias" => circuit::bias::schematic(&sizing)?,
                "frontend" => circuit::frontend::schematic(&sizing)?,
                other => unreachable!("clap admits only the schematic cells, not {other}"),
            };
            write_atomic(&out, &schematic.to_spice("brusize netlist"))
        }
        Command::Layout(LayoutArgs { sizing, cell, out }) => {
            let sizing = sizing::file::SizingFile::read(&sizing)?;
            let cell = match cell.as_str() {
                "input_pair" => layout::input_pair::layout(&sizing.input_pair()?)?,
                other => unreachable!("clap admits only the drawn cells, not {other}"),
            };
            cell.write_gds(&out)
        }
        Command::Benches { spec, sizing, out } => {
            let spec = spec::load(&spec)?;
            let sizing = sizing::file::SizingFile::read(&sizing)?;
            let dut = bench::transient::DUT;
            let transfer = bench::transfer::deck(&sizing, &spec, dut)?;
            let supply = bench::supply::deck(&sizing, &spec, dut)?;
            let offset = bench::offset::deck(&sizing, &spec, dut)?;
            let startup = bench::startup::deck(&sizing, &spec, dut, &bench::startup::inner_nets(&sizing)?)?;
            let loop_deck = bench::loop_bench::deck(&sizing, &spec)?;
            let noise_deck = bench::noise_deck::deck(&sizing, &spec)?;
            brusize::write_all_atomic(&[
                (&out.join("loop.sp"), loop_deck.as_bytes()),
                (&out.join("noise.sp"), noise_deck.as_bytes()),
                (&out.join("transfer.sp"), transfer.as_bytes()),
                (&out.join("supply.sp"), supply.as_bytes()),
                (&out.join("offset.sp"), offset.as_bytes()),
                (&out.join("startup.sp"), startup.as_bytes()),
            ])
        }
        Command::CheckLayout { gds, cell } => {
            let report = check::check_layout(&gds, &cell)?;
            println!("{report}");
            Ok(())
        }
        Command::Noise {
            spec,
            runs,
            out,
            bench_runs,
        } => {
            let spec = spec::load(&spec)?;
            let budgets = noise::corners::evaluate(&spec, &runs)?;
            let full_scale = spec.sensor.full_scale_ff * 1e-15;
            print!("{}", noise::corners::table(&budgets, full_scale));
            let json = noise::corners::to_json(&budgets, full_scale);
            write_atomic(&out, &format!("{}\n", serde_json::to_string_pretty(&json)?))?;
            if let Some(bench_runs) = bench_runs {
                let cross = noise::cross_check::compare(&budgets, &bench_runs)?;
                println!("{cross}");
                cross.check()?;
            }
            Ok(())
        }
        Command::NoiseBench { deck, spec, tables } => {
            let corner = bench::noise_bench::Corner::from_env()?;
            let spec = spec::load(&spec)?;
            let passives = gmid::Passives::load(&tables)?;
            let run = bench::noise_bench::run(&corner, &deck, &spec, &passives)?;
            let figures = bench::noise_bench::figures(&run, spec.sensor.full_scale_ff * 1e-15);
            print!("{}", bench::noise_bench::text(&figures));
            Ok(())
        }
        Command::ChargeCheck {
            runs,
            corner,
            sizing,
            spec,
        } => {
            let spec = spec::load(&spec)?;
            let sizing = sizing::file::SizingFile::read(&sizing)?;
            let comparison = bench::charge_check::compare(&spec, &sizing, &runs.join(corner).join("run.log"))?;
            print!("{}", comparison.table());
            comparison.check()
        }
        Command::Predict { predictions, runs, pending } => {
            let report = brusize::predict::compare(&predictions, &runs, &pending)?;
            println!("{report}");
            report.check()
        }
    }
}

fn main() {
    if let Err(error) = run(Cli::parse()) {
        eprintln!("brusize: {error:#}");
        std::process::exit(1);
    }
}
