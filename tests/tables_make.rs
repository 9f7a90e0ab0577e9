use std::path::{Path, PathBuf};
use std::process::Command;
use std::time::{Duration, SystemTime};

const SUMMARY: &str = "build/gmid/summary.txt";
const KIT_STAMP: &str = "build/kit.txt";

/// Scratch copy of the Makefile and the spec, in a folder of its own that is removed when the test ends
struct Project(PathBuf);

impl Project {
    fn new(test: &str) -> Project {
        let dir = std::env::temp_dir().join(format!("tables-make-{}-{test}", std::process::id()));
        let _ = std::fs::remove_dir_all(&dir);
        for folder in ["specs", "src"] {
            std::fs::create_dir_all(dir.join(folder)).unwrap();
        }
        let source = Path::new(env!("CARGO_MANIFEST_DIR"));
        for file in ["Makefile", "specs/frontend.toml"] {
            std::fs::copy(source.join(file), dir.join(file)).unwrap();
        }
        Project(dir)
    }

    /// Recipes that make would run for the tables, with the real brusize and PDK_ROOT at `pdk_root`
    fn dry_run(&self, pdk_root: &Path) -> String {
        let output = Command::new("make")
            .args(["-n", SUMMARY, "SOURCES="])
            .arg(format!("BRUSIZE={}", env!("CARGO_BIN_EXE_brusize")))
            .env("PDK_ROOT", pdk_root)
            .current_dir(&self.0)
            .output()
            .expect("starting make");
        let recipes = String::from_utf8_lossy(&output.stdout).into_owned();
        assert!(
            output.status.success(),
            "{recipes}{}",
            String::from_utf8_lossy(&output.stderr)
        );
        recipes
    }

    fn read(&self, file: &str) -> String {
        std::fs::read_to_string(self.0.join(file)).unwrap_or_else(|error| panic!("{file}: {error}"))
    }

    fn modified(&self, file: &str) -> SystemTime {
        std::fs::metadata(self.0.join(file)).unwrap().modified().unwrap()
    }

    fn age(&self, file: &str, seconds: u64) {
        let file = std::fs::File::options().append(true).open(self.0.join(file)).unwrap();
        file.set_modified(SystemTime::now() - Duration::from_secs(seconds))
            .unwrap();
    }
}

impl Drop for Project {
    fn drop(&mut self) {
        let _ = std::fs::remove_dir_all(&self.0);
    }
}

fn sweeps(recipes: &str) -> bool {
    recipes.lines().any(|line| line.contains(" tables --spec "))
}

#[test]
fn only_a_change_of_kit_reruns_the_sweeps() {
    let project = Project::new("kit");
    let pdk_root = PathBuf::from(std::env::var("PDK_ROOT").expect("PDK_ROOT must name the folder that holds sky130A"));

    // No tables yet
    let recipes = project.dry_run(&pdk_root);
    assert!(sweeps(&recipes), "{recipes}");
    let kit = pdk_root.join("sky130A").canonicalize().unwrap();
    assert_eq!(
        project.read(KIT_STAMP),
        format!("kit sky130A\nfolder {}\n", kit.display())
    );

    // Tables newer than the stamp, then an edit of another key of the spec
    std::fs::create_dir_all(project.0.join("build/gmid")).unwrap();
    std::fs::write(project.0.join(SUMMARY), "12 decks in 57.0 s\n").unwrap();
    project.age(KIT_STAMP, 7200);
    project.age(SUMMARY, 3600);
    let stamped = project.modified(KIT_STAMP);
    let spec = project.read("specs/frontend.toml");
    let edited = spec.replace("nonoverlap_ns = 50.0", "nonoverlap_ns = 40.0");
    assert_ne!(spec, edited);
    std::fs::write(project.0.join("specs/frontend.toml"), edited).unwrap();
    let recipes = project.dry_run(&pdk_root);
    assert!(!sweeps(&recipes), "{recipes}");
    assert_eq!(project.modified(KIT_STAMP), stamped);

    // The same kit in another folder
    let other_root = project.0.join("pdk");
    let library = other_root.join("sky130A/libs.tech/combined/sky130.lib.spice");
    std::fs::create_dir_all(library.parent().unwrap()).unwrap();
    std::fs::write(&library, "").unwrap();
    let recipes = project.dry_run(&other_root);
    assert!(sweeps(&recipes), "{recipes}");
    let moved = other_root.join("sky130A").canonicalize().unwrap();
    assert_eq!(
        project.read(KIT_STAMP),
        format!("kit sky130A\nfolder {}\n", moved.display())
    );
}
