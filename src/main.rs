use anyhow::Result;
use brusize::{check, gmid, layout, sizing, spec, write_atomic};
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
    /// Check the common-centroid pair, its dummies and its guard ring in a GDS
    CheckLayout { gds: PathBuf, cell: String },
}

fn known_cell(cell: &str) -> Result<()> {
    if cell != "input_pair" {
        anyhow::bail!("unknown cell {cell}; this release draws input_pair");
    }
    Ok(())
}

fn run(cli: Cli) -> Result<()> {
    match cli.command {
        Command::Tables { spec, out, jobs } => {
            let spec = spec::load(&spec)?;
            let jobs = jobs.unwrap_or_else(|| std::thread::available_parallelism().map_or(1, |n| n.get()));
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
            known_cell(&cell)?;
            let pair = sizing::report::read_input_pair(&sizing)?;
            let text = layout::input_pair::schematic(&pair).to_spice("brusize netlist");
            write_atomic(&out, &text)
        }
        Command::Layout(CellArgs { sizing, cell, out }) => {
            known_cell(&cell)?;
            let pair = sizing::report::read_input_pair(&sizing)?;
            layout::input_pair::layout(&pair)?.write_gds(&out)
        }
        Command::CheckLayout { gds, cell } => {
            let report = check::check_layout(&gds, &cell)?;
            println!("{report}");
            Ok(())
        }
    }
}

fn main() {
    if let Err(error) = run(Cli::parse()) {
        eprintln!("brusize: {error:#}");
        std::process::exit(1);
    }
}
