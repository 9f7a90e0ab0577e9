use std::path::Path;
use std::process::Command;

fn project_file(name: &str) -> String {
    let path = Path::new(env!("CARGO_MANIFEST_DIR")).join(name);
    std::fs::read_to_string(&path).unwrap_or_else(|e| panic!("{}: {e}", path.display()))
}

fn pending_keys() -> Vec<String> {
    project_file("signoff/pending")
        .lines()
        .filter(|line| !line.trim().is_empty() && !line.starts_with('#'))
        .map(|line| line.split_whitespace().next().unwrap().to_string())
        .collect()
}

fn stretch_rows(limits: &str) -> Vec<String> {
    let value: toml::Value = toml::from_str(limits).unwrap();
    value["spec"]
        .as_array()
        .unwrap()
        .iter()
        .filter(|row| row.get("stretch").and_then(toml::Value::as_bool) == Some(true))
        .map(|row| row["name"].as_str().unwrap().to_string())
        .collect()
}

/// Whether the configuration holds a front-end cell with a layout of its own
fn frontend_is_laid_out(config: &str) -> bool {
    let value: toml::Value = toml::from_str(config).unwrap();
    value["cell"].as_array().unwrap().iter().any(|cell| {
        cell["name"].as_str() == Some("frontend") && cell.get("layout").and_then(toml::Value::as_str) != Some("")
    })
}

// Stretch rows gate nothing in signoff, and none is judged after extraction before the front end
// is laid out, so each stands in the list until then
#[test]
fn every_stretch_row_is_open_until_the_front_end_is_laid_out() {
    let rows = stretch_rows(&project_file("signoff/frontend.limits.toml"));
    assert_eq!(rows, ["dynamic_range", "dc_gain", "area"]);
    if frontend_is_laid_out(&project_file("signoff/frontend.toml")) {
        return;
    }
    let keys = pending_keys();
    for row in rows {
        let key = format!("brusize:stretch:{row}");
        assert!(keys.contains(&key), "signoff/pending has no {key}");
    }
}

#[test]
fn a_laid_out_front_end_is_told_from_a_schematic_one() {
    let schematic = "[[cell]]\nname = \"frontend\"\nlayout = \"\"\n[[cell]]\nname = \"input_pair\"\n";
    let drawn = "[[cell]]\nname = \"input_pair\"\n[[cell]]\nname = \"frontend\"\n";
    let absent = "[[cell]]\nname = \"input_pair\"\n";
    assert!(!frontend_is_laid_out(schematic));
    assert!(frontend_is_laid_out(drawn));
    assert!(!frontend_is_laid_out(absent));
}

// The views that the specification names stand in the list while brusize has no command for them
#[test]
fn every_view_without_a_command_is_open() {
    let output = Command::new(env!("CARGO_BIN_EXE_brusize"))
        .arg("--help")
        .output()
        .unwrap();
    assert!(output.status.success());
    let help = String::from_utf8(output.stdout).unwrap();
    let commands: Vec<&str> = help
        .lines()
        .skip_while(|line| !line.starts_with("Commands:"))
        .skip(1)
        .take_while(|line| line.starts_with("  "))
        .filter_map(|line| line.split_whitespace().next())
        .collect();
    assert!(commands.contains(&"netlist"), "{help}");
    let keys = pending_keys();
    for view in ["lef", "datasheet"] {
        if !commands.contains(&view) {
            let key = format!("brusize:view:{view}");
            assert!(keys.contains(&key), "signoff/pending has no {key}");
        }
    }
}
