use anyhow::{Context, Result};
use brusize::{check, layout, spec};
use clap::{Args, Parser, Subcommand};
use std::path::{Path, PathBuf};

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
    #[arg(long, default_value = "specs/frontend.toml")]
    spec: PathBuf,
    #[arg(long, default_value = "input_pair")]
    cell: String,
    #[arg(long)]
    out: PathBuf,
}

#[derive(Subcommand)]
enum Command {
    /// Write the schematic netlist of a cell
    Netlist(CellArgs),
    /// Write the GDS of a cell
    Layout(CellArgs),
    /// Check the common-centroid pair, its dummies and its guard ring in a GDS
    CheckLayout { gds: PathBuf, cell: String },
}

/// Writes through a temporary file, so that a failed step leaves nothing half-written
fn write_atomic(path: &Path, text: &str) -> Result<()> {
    if let Some(dir) = path.parent() {
        std::fs::create_dir_all(dir).with_context(|| format!("creating {}", dir.display()))?;
    }
    let partial = path.with_extension("partial");
    std::fs::write(&partial, text).with_context(|| format!("writing {}", partial.display()))?;
    std::fs::rename(&partial, path).with_context(|| format!("moving to {}", path.display()))?;
    Ok(())
}

fn known_cell(cell: &str) -> Result<()> {
    if cell != "input_pair" {
        anyhow::bail!("unknown cell {cell}; this release draws input_pair");
    }
    Ok(())
}

fn run(cli: Cli) -> Result<()> {
    match cli.command {
        Command::Netlist(CellArgs { spec, cell, out }) => {
            known_cell(&cell)?;
            let spec = spec::load(&spec)?;
            let text = layout::input_pair::schematic(&spec.input_pair).to_spice("brusize netlist");
            write_atomic(&out, &text)
        }
        Command::Layout(CellArgs { spec, cell, out }) => {
            known_cell(&cell)?;
            let spec = spec::load(&spec)?;
            layout::input_pair::layout(&spec.input_pair)?.write_gds(&out)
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
