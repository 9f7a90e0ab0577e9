use super::deck::{self, Deck, SPICEINIT};
use super::{Grid, PASSIVE_CORNERS, PROCESSES, Passives, Process, TEMPERATURES, Table, Tables, passives_name, stamp};
use anyhow::{Context, Result, anyhow, bail};
use std::fmt;
use std::fs::File;
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};
use std::sync::Mutex;
use std::sync::atomic::{AtomicUsize, Ordering};
use std::time::Instant;

pub const NGSPICE: &str = "ngspice";

// FOLDERS
pub const TABLES_DIR: &str = "build/gmid";
pub const SLICE_DIR: &str = "tests/cases/gmid_slice";
pub const SUMMARY_FILE: &str = "summary.txt";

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

/// Writes every deck of the full tables, runs them, loads the result and writes its summary
pub fn run_tables(kit_dir: &Path, out: &Path, jobs: usize) -> Result<RunSummary> {
    let start = Instant::now();
    let kit = check_kit(kit_dir)?;
    let grid = Grid::full();
    let mut corners = Vec::new();
    for process in PROCESSES {
        for temp_c in TEMPERATURES {
            corners.push((process, temp_c));
        }
    }
    sweep(&kit, &grid, &corners, out, jobs, Storage::Compressed)?;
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
    let summary = RunSummary {
        seconds: start.elapsed().as_secs_f64(),
        decks: rows,
    };
    crate::write_atomic(&out.join(SUMMARY_FILE), &summary.to_string())?;
    Ok(summary)
}

/// Tables of the reduced grid at tt and 27 C, and the passives, for the committed test slice
pub fn run_slice(kit_dir: &Path, out: &Path, jobs: usize) -> Result<RunSummary> {
    let start = Instant::now();
    let kit = check_kit(kit_dir)?;
    let grid = Grid::slice();
    sweep(&kit, &grid, &[(Process::Tt, 27)], out, jobs, Storage::Plain)?;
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

/// How the transistor decks' tables are kept once ngspice has written them
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Storage {
    Plain,
    /// gzip, because the full tables at five finger widths are some 2.5 GB of text
    Compressed,
}

/// Runs the transistor decks of a grid and the passive decks, the long transistor decks first.
/// Each deck is reported on stderr as it ends, and its folder is stamped with its grid once it
/// has run.
fn sweep(kit: &Path, grid: &Grid, corners: &[(Process, i32)], out: &Path, jobs: usize, storage: Storage) -> Result<()> {
    let mut decks = Vec::new();
    let mut stamps = Vec::new();
    for &(process, temp_c) in corners {
        decks.push(deck::transistor_deck(kit, process, temp_c, grid));
        stamps.push(stamp::grid_stamp(grid));
    }
    for corner in PASSIVE_CORNERS {
        decks.push(deck::passives_deck(kit, corner));
        stamps.push(stamp::passives_stamp());
    }

    // An old summary goes first, because make takes it as proof that the folder is complete
    remove_if_present(&out.join(SUMMARY_FILE))?;

    // The count is held while its line is printed, so the lines come out in order
    let done = Mutex::new(0);
    run_each(&decks, out, jobs, |index, seconds, result| {
        let deck = &decks[index];
        let transistors = index < corners.len();
        let result = result.and_then(|()| {
            if transistors && storage == Storage::Compressed {
                for name in &deck.outputs {
                    compress(&out.join(&deck.name).join(name))?;
                }
            }
            let path = out.join(&deck.name).join(stamp::STAMP_FILE);
            std::fs::write(&path, &stamps[index]).with_context(|| format!("writing {}", path.display()))
        });
        let mut count = done.lock().unwrap();
        *count += 1;
        eprintln!("{}", progress(deck, seconds, *count, decks.len(), result.is_ok()));
        result
    })
}

/// One line of progress, such as `tt_27  nfet_01v8 pfet_01v8  21.4 s  3 of 12 decks`
fn progress(deck: &Deck, seconds: f64, count: usize, total: usize, passed: bool) -> String {
    format!(
        "{:<14} {:<26} {seconds:>6.1} s  {count:>2} of {total} decks{}",
        deck.name,
        deck::devices(&deck.text).join(" "),
        if passed { "" } else { ", failed" }
    )
}

/// The gzip file that stands for a table file
pub fn compressed_path(path: &Path) -> PathBuf {
    let mut name = path.as_os_str().to_owned();
    name.push(".gz");
    PathBuf::from(name)
}

/// Replaces a file by its gzip file
pub fn compress(path: &Path) -> Result<()> {
    let target = compressed_path(path);
    let write = || -> std::io::Result<()> {
        let mut input = std::io::BufReader::new(File::open(path)?);
        let output = std::io::BufWriter::new(File::create(&target)?);
        let mut encoder = flate2::write::GzEncoder::new(output, flate2::Compression::fast());
        std::io::copy(&mut input, &mut encoder)?;
        use std::io::Write;
        encoder.finish()?.flush()
    };
    write().with_context(|| format!("compressing {} into {}", path.display(), target.display()))?;
    std::fs::remove_file(path).with_context(|| format!("removing {}", path.display()))
}

fn remove_if_present(path: &Path) -> Result<()> {
    match std::fs::remove_file(path) {
        Err(error) if error.kind() != std::io::ErrorKind::NotFound => {
            Err(error).with_context(|| format!("removing {}", path.display()))
        }
        _ => Ok(()),
    }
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
    run_each(decks, out, jobs, |_, _, result| result)
}

/// Runs the decks like `run_decks`, and hands each deck's index, seconds and outcome to `finished`
/// as it ends, whose answer becomes the outcome
fn run_each(
    decks: &[Deck],
    out: &Path,
    jobs: usize,
    finished: impl Fn(usize, f64, Result<()>) -> Result<()> + Sync,
) -> Result<()> {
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
                    let start = Instant::now();
                    let result = run_deck(deck, out);
                    let result = finished(index, start.elapsed().as_secs_f64(), result);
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

    // Old outputs go first, plain or compressed, because the decks append to their files, and the old
    // stamp with them
    for name in deck.outputs.iter().chain(&["ngspice.log", stamp::STAMP_FILE]) {
        remove_if_present(&folder.join(name))?;
        remove_if_present(&compressed_path(&folder.join(name)))?;
    }
    for (name, text) in [(".spiceinit", SPICEINIT), ("deck.sp", deck.text.as_str())] {
        let path = folder.join(name);
        std::fs::write(&path, text).with_context(|| format!("writing {}", path.display()))?;
    }

    ngspice(&folder, "deck.sp", &log).with_context(|| format!("deck {}", deck.name))?;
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

/// Runs `ngspice -b` on a deck in its folder, single-threaded by the folder's .spiceinit, with stdout and
/// stderr in the log; an exit status other than success or an error line in the log fails
pub fn ngspice(folder: &Path, deck: &str, log: &Path) -> Result<()> {
    let stdout = File::create(log).with_context(|| format!("creating {}", log.display()))?;
    let stderr = stdout
        .try_clone()
        .with_context(|| format!("opening {}", log.display()))?;
    // ngspice frees and takes back its vectors around every noise analysis, and glibc hands the top
    // of the heap back to the kernel each time, which cost a table deck about a fifth of its time. A high
    // trim threshold keeps that memory in the process.
    let status = Command::new(NGSPICE)
        .arg("-b")
        .arg(deck)
        .env("GLIBC_TUNABLES", "glibc.malloc.trim_threshold=268435456")
        .current_dir(folder)
        .stdin(Stdio::null())
        .stdout(stdout)
        .stderr(stderr)
        .status()
        .with_context(|| format!("starting {NGSPICE}"))?;

    let text = std::fs::read_to_string(log).with_context(|| format!("reading {}", log.display()))?;
    let first_error = error_lines(&text).into_iter().next();
    if !status.success() {
        bail!(
            "ngspice exited with {status}, see {}{}",
            log.display(),
            first_error
                .map(|(number, line)| format!(":{number}: {line}"))
                .unwrap_or_default()
        );
    }
    if let Some((number, line)) = first_error {
        bail!("ngspice: {}:{number}: {line}", log.display());
    }
    Ok(())
}

/// Lines of an ngspice log that report a failure, with their line numbers
pub fn error_lines(log: &str) -> Vec<(usize, String)> {
    const STARTS: [&str; 3] = ["error", "fatal", "warning from checkvalid"];
    const CONTAINS: [&str; 14] = [
        "fatal error",
        "too many args",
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
                   ERROR: fatal error in ngspice, exit(1)\nNo. of Data Rows : 3160\nsave: too many args.\n";
        let lines: Vec<usize> = error_lines(log).into_iter().map(|(number, _)| number).collect();
        assert_eq!(lines, vec![3, 4, 5, 6, 8]);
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
