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

#[derive(Args)]
struct CellArgs {
    #[arg(long, default_value = "build/sizing.json")]
    sizing: PathBuf,
    #[arg(long, default_value = "input_pair")]
    cell: String,
    #[arg(long)]
    out: PathBuf,
}

#[derive(Subcommand)]
enum Command {
    /// Run the ngspice sweeps that make the gm/ID tables
    Tables {
        #[arg(long, default_value = "specs/frontend.toml")]
        spec: PathBuf,
        #[arg(long, default_value = "build/gmid")]
        out: PathBuf,
        /// ngspice processes at once (default: one per core)
        #[arg(long)]
        jobs: Option<usize>,
        /// Only the reduced grid at tt and 27 C and the passives, the committed test slice
        #[arg(long)]
        slice: bool,
    },
    /// Size the op-amp, its bias and the switches, and write the sizing and the predictions
    Size {
        spec: PathBuf,
        #[arg(long, default_value = "build/gmid")]
        tables: PathBuf,
        #[arg(long, default_value = "build")]
        out: PathBuf,
    },
    /// Write the schematic netlist of a cell
    Netlist(CellArgs),
    /// Write the GDS of a cell
    Layout(CellArgs),
    /// Write the benches that signoff runs
    Benches {
        #[arg(long, default_value = "specs/frontend.toml")]
        spec: PathBuf,
        #[arg(long, default_value = "build/sizing.json")]
        sizing: PathBuf,
        #[arg(long, default_value = "build/benches")]
        out: PathBuf,
    },
    /// Check the common-centroid pair, its dummies and its guard ring in a GDS
    CheckLayout { gds: PathBuf, cell: String },
    /// Evaluate the z-domain noise model at the six locked corners from the loop bench's .noise figures
    Noise {
        #[arg(long, default_value = "specs/frontend.toml")]
        spec: PathBuf,
        #[arg(long, default_value = "build/signoff/frontend/spec/loop")]
        runs: PathBuf,
        #[arg(long, default_value = "build/noise.json")]
        out: PathBuf,
    },
    /// Compare the predicted op-amp figures with ngspice at the six locked corners
    Predict {
        #[arg(long, default_value = "build/predictions.json")]
        predictions: PathBuf,
        #[arg(long, default_value = "build/signoff/frontend/spec/loop")]
        runs: PathBuf,
        #[arg(long, default_value = "signoff/pending")]
        pending: PathBuf,
    },
}

fn drawn_cell(cell: &str) -> Result<()> {
    if cell != "input_pair" {
        anyhow::bail!("no layout of {cell}; this release draws input_pair");
    }
    Ok(())
}

fn run(cli: Cli) -> Result<()> {
    match cli.command {
        Command::Tables { spec, out, jobs, slice } => {
            let spec = spec::load(&spec)?;
            let jobs = jobs.unwrap_or_else(|| std::thread::available_parallelism().map_or(1, |n| n.get()));
            if slice {
                print!("{}", gmid::run::run_slice(&spec.kit_dir, &out, jobs)?);
                return Ok(());
            }
            let summary = gmid::run::run_tables(&spec.kit_dir, &out, jobs)?;
            print!("{summary}");
            write_atomic(&out.join("summary.txt"), &summary.to_string())
        }
        Command::Size { spec, tables, out } => {
            let spec = spec::load(&spec)?;
            let tables = gmid::Tables::load(&tables)?;
            let sized = sizing::size(&spec, &tables)?;
            println!("{}", sizing::report::summary(&sized));
            if !sized.refusals.is_empty() {
                anyhow::bail!("the design is refused:\n{}", sized.refusals.join("\n"));
            }
            sizing::report::write_json(&out.join("sizing.json"), &sizing::report::sizing_json(&sized))?;
            sizing::report::write_json(&out.join("predictions.json"), &sizing::report::predictions_json(&sized))
        }
        Command::Netlist(CellArgs { sizing, cell, out }) => {
            let sizing = sizing::file::SizingFile::read(&sizing)?;
            let schematic = match cell.as_str() {
                "input_pair" => layout::input_pair::schematic(&sizing.input_pair()?),
                "opamp" => circuit::opamp::schematic(&sizing)?,
                "bias" => circuit::bias::schematic(&sizing)?,
                other => anyhow::bail!("unknown cell {other}; the cells are input_pair, opamp and bias"),
            };
            write_atomic(&out, &schematic.to_spice("brusize netlist"))
        }
        Command::Layout(CellArgs { sizing, cell, out }) => {
            drawn_cell(&cell)?;
            let pair = sizing::file::SizingFile::read(&sizing)?.input_pair()?;
            layout::input_pair::layout(&pair)?.write_gds(&out)
        }
        Command::Benches { spec, sizing, out } => {
            let spec = spec::load(&spec)?;
            let sizing = sizing::file::SizingFile::read(&sizing)?;
            write_atomic(&out.join("loop.sp"), &bench::loop_bench::deck(&sizing, &spec)?)
        }
        Command::CheckLayout { gds, cell } => {
            let report = check::check_layout(&gds, &cell)?;
            println!("{report}");
            Ok(())
        }
        Command::Noise { spec, runs, out } => {
            let spec = spec::load(&spec)?;
            let budgets = noise::corners::evaluate(&spec, &runs)?;
            let full_scale = spec.sensor.full_scale_ff * 1e-15;
            print!("{}", noise::corners::table(&budgets, full_scale));
            let json = noise::corners::to_json(&budgets, full_scale);
            write_atomic(&out, &format!("{}\n", serde_json::to_string_pretty(&json)?))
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
