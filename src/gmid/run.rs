use super::deck::{self, Deck, SPICEINIT};
use super::{Grid, PASSIVE_CORNERS, Passives, Process, Table, Tables, passives_name};
use anyhow::{Context, Result, anyhow, bail};
use std::fmt;
use std::fs::File;
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};
use std::sync::Mutex;
use std::sync::atomic::{AtomicUsize, Ordering};
use std::time::Instant;

pub const NGSPICE: &str = "ngspice";

#[derive(Clone, Debug)]
pub struct DeckRows {
    pub name: String,
    pub rows: usize,
}

#[derive(Clone, Debug)]
pub struct RunSummary {
    pub seconds: f64,
    pub decks: Vec<DeckRows>,
}

impl fmt::Display for RunSummary {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        writeln!(f, "{} decks in {:.1} s", self.decks.len(), self.seconds)?;
        for deck in &self.decks {
            writeln!(f, "  {:<14} {:>8} rows", deck.name, deck.rows)?;
        }
        Ok(())
    }
}

/// Absolute kit folder, after checking that it holds the combined model library
pub fn check_kit(kit_dir: &Path) -> Result<PathBuf> {
    let library = kit_dir.join(deck::LIBRARY);
    if !library.is_file() {
        bail!(
            "{}: no SKY130 model library at {}",
            kit_dir.display(),
            library.display()
        );
    }
    kit_dir
        .canonicalize()
        .with_context(|| format!("resolving the kit folder {}", kit_dir.display()))
}

/// Writes every deck of the full tables, runs them and loads the result
pub fn run_tables(kit_dir: &Path, out: &Path, jobs: usize) -> Result<RunSummary> {
    let start = Instant::now();
    let kit = check_kit(kit_dir)?;
    let decks = deck::all_decks(&kit, &Grid::full());
    run_decks(&decks, out, jobs)?;
    let tables = Tables::load(out)?;
    let mut rows: Vec<DeckRows> = tables
        .tables()
        .iter()
        .map(|table| DeckRows {
            name: table.name().to_string(),
            rows: table.rows(),
        })
        .collect();
    rows.extend(passive_rows(tables.passives()));
    Ok(RunSummary {
        seconds: start.elapsed().as_secs_f64(),
        decks: rows,
    })
}

/// Tables of the reduced grid at tt and 27 C, and the passives, for the committed test slice
pub fn run_slice(kit_dir: &Path, out: &Path, jobs: usize) -> Result<RunSummary> {
    let start = Instant::now();
    let kit = check_kit(kit_dir)?;
    let grid = Grid::slice();
    let mut decks = vec![deck::transistor_deck(&kit, Process::Tt, 27, &grid)];
    decks.extend(PASSIVE_CORNERS.map(|corner| deck::passives_deck(&kit, corner)));
    run_decks(&decks, out, jobs)?;
    let table = Table::load(out, Process::Tt, 27, &grid)?;
    let passives = Passives::load(out)?;
    let mut rows = vec![DeckRows {
        name: table.name().to_string(),
        rows: table.rows(),
    }];
    rows.extend(passive_rows(&passives));
    Ok(RunSummary {
        seconds: start.elapsed().as_secs_f64(),
        decks: rows,
    })
}

fn passive_rows(passives: &Passives) -> Vec<DeckRows> {
    PASSIVE_CORNERS
        .iter()
        .map(|&corner| DeckRows {
            name: passives_name(corner),
            rows: passives.rows(corner),
        })
        .collect()
}

/// Runs the decks, at most `jobs` ngspice processes at once, each in its own folder under `out`
pub fn run_decks(decks: &[Deck], out: &Path, jobs: usize) -> Result<()> {
    if jobs == 0 {
        bail!("jobs must be at least 1");
    }
    let next = AtomicUsize::new(0);
    let results: Vec<Mutex<Option<Result<()>>>> = decks.iter().map(|_| Mutex::new(None)).collect();
    std::thread::scope(|scope| {
        for _ in 0..jobs.min(decks.len()) {
            scope.spawn(|| {
                loop {
                    let index = next.fetch_add(1, Ordering::SeqCst);
                    let Some(deck) = decks.get(index) else { break };
                    let result = run_deck(deck, out);
                    *results[index].lock().unwrap() = Some(result);
                }
            });
        }
    });
    let failures: Vec<String> = results
        .into_iter()
        .map(|slot| {
            slot.into_inner()
                .unwrap()
                .unwrap_or_else(|| Err(anyhow!("deck was not run")))
        })
        .filter_map(|result| result.err().map(|error| format!("{error:#}")))
        .collect();
    if !failures.is_empty() {
        bail!(
            "{} of {} decks failed:\n{}",
            failures.len(),
            decks.len(),
            failures.join("\n")
        );
    }
    Ok(())
}

fn run_deck(deck: &Deck, out: &Path) -> Result<()> {
    let folder = out.join(&deck.name);
    std::fs::create_dir_all(&folder).with_context(|| format!("creating {}", folder.display()))?;
    let log = folder.join("ngspice.log");

    // Old outputs go first, because the decks append to their files
    for name in deck.outputs.iter().chain(&["ngspice.log"]) {
        let path = folder.join(name);
        match std::fs::remove_file(&path) {
            Err(error) if error.kind() != std::io::ErrorKind::NotFound => {
                return Err(error).with_context(|| format!("removing {}", path.display()));
            }
            _ => {}
        }
    }
    for (name, text) in [(".spiceinit", SPICEINIT), ("deck.sp", deck.text.as_str())] {
        let path = folder.join(name);
        std::fs::write(&path, text).with_context(|| format!("writing {}", path.display()))?;
    }

    let stdout = File::create(&log).with_context(|| format!("creating {}", log.display()))?;
    let stderr = stdout
        .try_clone()
        .with_context(|| format!("opening {}", log.display()))?;
    let status = Command::new(NGSPICE)
        .arg("-b")
        .arg("deck.sp")
        .current_dir(&folder)
        .stdin(Stdio::null())
        .stdout(stdout)
        .stderr(stderr)
        .status()
        .with_context(|| format!("deck {}: starting {NGSPICE}", deck.name))?;

    let text =
        std::fs::read_to_string(&log).with_context(|| format!("deck {}: reading {}", deck.name, log.display()))?;
    let first_error = error_lines(&text).into_iter().next();
    if !status.success() {
        bail!(
            "deck {}: ngspice exited with {status}, see {}{}",
            deck.name,
            log.display(),
            first_error
                .map(|(number, line)| format!(":{number}: {line}"))
                .unwrap_or_default()
        );
    }
    if let Some((number, line)) = first_error {
        bail!("deck {}: {}:{number}: {line}", deck.name, log.display());
    }
    for name in &deck.outputs {
        let path = folder.join(name);
        let size = std::fs::metadata(&path).map(|meta| meta.len()).unwrap_or(0);
        if size == 0 {
            bail!(
                "deck {}: ngspice wrote no {}, see {}",
                deck.name,
                path.display(),
                log.display()
            );
        }
    }
    Ok(())
}

/// Lines of an ngspice log that report a failure, with their line numbers
pub fn error_lines(log: &str) -> Vec<(usize, String)> {
    const STARTS: [&str; 3] = ["error", "fatal", "warning from checkvalid"];
    const CONTAINS: [&str; 13] = [
        "fatal error",
        "aborted",
        "no such command",
        "no such vector",
        "no such device",
        "timestep too small",
        "iteration limit reached",
        "unable to open",
        "could not find",
        "cannot open",
        "no such file",
        "singular matrix",
        "unknown parameter",
    ];
    log.lines()
        .enumerate()
        .filter(|(_, line)| {
            let lower = line.trim().to_lowercase();
            STARTS.iter().any(|start| lower.starts_with(start)) || CONTAINS.iter().any(|part| lower.contains(part))
        })
        .map(|(index, line)| (index + 1, line.trim().to_string()))
        .collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn error_lines_are_found() {
        let log = "\nNote: Compatibility modes selected: hs a\nError: Could not find library file nokit/x\n\
                   doAnalyses: iteration limit reached\nfoo: no such command available in ngspice\n\
                   ERROR: fatal error in ngspice, exit(1)\nNo. of Data Rows : 3160\n";
        let lines: Vec<usize> = error_lines(log).into_iter().map(|(number, _)| number).collect();
        assert_eq!(lines, vec![3, 4, 5, 6]);
    }

    #[test]
    fn a_clean_log_has_no_errors() {
        let log = "Circuit: * brusize gm/ID tables tt_27\nDoing analysis at TEMP = 27.000000 and TNOM = 27.000000\n\
                   Using SPARSE 1.3 as Direct Linear Solver\nNote: Simulation executed from .control section\n";
        assert!(error_lines(log).is_empty());
    }

    #[test]
    fn a_kit_without_models_is_refused() {
        let error = check_kit(Path::new("nokit")).unwrap_err().to_string();
        assert!(error.contains("nokit"), "{error}");
        assert!(error.contains("libs.tech/combined/sky130.lib.spice"), "{error}");
    }

    #[test]
    fn zero_jobs_are_refused() {
        assert!(run_decks(&[], Path::new("unused"), 0).is_err());
    }
}
