// ---------------------------------------------------------------------------
// flow.rs    btikit flow stages against the committed outputs
// ---------------------------------------------------------------------------

use btikit::flow::{CONSTRAINED, LEFT_OUT, example_logs};
use std::path::Path;
use std::process::{Command, Output};

fn flow(root: &Path, stages: &[&str]) -> Output {
    Command::new(env!("CARGO_BIN_EXE_btikit"))
        .arg("flow")
        .arg("--stages")
        .args(stages)
        .arg("--root")
        .arg(root)
        .env("PDK", "ihp-sg13g2")
        .output()
        .unwrap()
}

fn copy(from: &Path, to: &Path) {
    std::fs::create_dir_all(to.parent().unwrap()).unwrap();
    std::fs::copy(from, to).unwrap_or_else(|error| panic!("{}: {error}", from.display()));
}

// A root holding only the inputs of the fit and age stages
fn fit_root(folder: &Path) {
    for log in example_logs().unwrap() {
        copy(&log, &folder.join(&log));
    }
    for model in ["models/ring_tt_1p20V_125C.csv", "models/vth_tt_1p20V_125C.toml", "models/vth_typ_1p20V_25C.toml"] {
        copy(Path::new(model), &folder.join(model));
    }
}

// ---------------------------------------------------------------------------
// Stages
// ---------------------------------------------------------------------------

// The fit and age stages, run in a scratch root and given in the reverse
// order, write every committed fit report and the committed shift file.
#[test]
fn fit_and_age_stages_write_the_committed_files() {
    let folder = tempfile::tempdir().unwrap();
    fit_root(folder.path());
    let output = flow(folder.path(), &["age", "fit"]);
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));

    let stdout = String::from_utf8_lossy(&output.stdout);
    let fit_line = stdout.lines().position(|line| line.starts_with("fit ")).expect("fit time");
    let age_line = stdout.lines().position(|line| line.starts_with("age ")).expect("age time");
    assert!(fit_line < age_line, "{stdout}");

    let mut compared = 0;
    for entry in std::fs::read_dir("reports/fit").unwrap() {
        let committed = entry.unwrap().path();
        let written = folder.path().join("reports/fit").join(committed.file_name().unwrap());
        let written_text = std::fs::read_to_string(&written).unwrap_or_else(|_| panic!("{} not written", written.display()));
        assert_eq!(written_text, std::fs::read_to_string(&committed).unwrap(), "{}", committed.display());
        compared += 1;
    }
    assert_eq!(compared, 3 * (example_logs().unwrap().len() + 1));

    let shift = "models/shift_tt_1p20V_125C_bti10y.toml";
    assert_eq!(std::fs::read_to_string(folder.path().join(shift)).unwrap(), std::fs::read_to_string(shift).unwrap());
}

// A missing log folder fails the fit stage and names it
#[test]
fn fit_stage_without_logs_fails() {
    let folder = tempfile::tempdir().unwrap();
    fit_root(folder.path());
    std::fs::remove_dir_all(folder.path().join("tests/cases/logs")).unwrap();
    let output = flow(folder.path(), &["fit"]);
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(!output.status.success());
    assert!(stderr.contains("flow stage fit failed"), "{stderr}");
    assert!(stderr.contains("tests/cases/logs"), "{stderr}");
}

// A garbled log fails the stage and writes no shift file
#[test]
fn garbled_log_fails_the_age_stage() {
    let folder = tempfile::tempdir().unwrap();
    fit_root(folder.path());
    let log = folder.path().join("tests/cases/logs/nand_pbti_m1x_1p2v.csv");
    let text = std::fs::read_to_string(&log).unwrap();
    std::fs::write(&log, text.replacen("# stress_v = 1.2", "# stress_v = one", 1)).unwrap();
    let output = flow(folder.path(), &["age"]);
    assert!(!output.status.success());
    assert!(String::from_utf8_lossy(&output.stderr).contains("flow stage age failed"));
    assert!(!folder.path().join("models/shift_tt_1p20V_125C_bti10y.toml").exists());
}

#[test]
fn unknown_stage_is_refused() {
    let folder = tempfile::tempdir().unwrap();
    let output = flow(folder.path(), &["synth"]);
    assert!(!output.status.success());
    assert!(String::from_utf8_lossy(&output.stderr).contains("synth"));
}

// ---------------------------------------------------------------------------
// Libraries
// ---------------------------------------------------------------------------

// The committed libraries are written by the char stage's command, whose
// generator line names the same constrained cells and left-out kinds, or by
// that command taking its constraint tables from the corner's own earlier
// library, whose line must then name the char stage's command too
fn names_the_flow_lists(first: &str, corner: &str) -> bool {
    let path = format!("liberty/{corner}.lib");
    let command = format!("btikit char --corner {corner} --constraints {} --leave-out {}", CONSTRAINED.join(" "), LEFT_OUT.join(" "));
    let written = format!("/* Generated file, written by {command} */");
    let reused = format!("/* Generated file, written by {command} --reuse {path}; its two-axis constraint tables were written by {command} */");
    let both = format!("/* Generated file, written by {command} --reuse {path}; its pulse-width tables were written by {command} --reuse {path}, and its two-axis constraint tables by {command} */");
    first == written || first == reused || first == both
}

#[test]
fn committed_libraries_name_the_flow_lists() {
    for corner in ["typ_1p20V_25C", "tt_1p20V_125C", "tt_1p20V_125C_bti10y"] {
        let path = format!("liberty/{corner}.lib");
        let text = std::fs::read_to_string(&path).unwrap();
        let first = text.lines().next().unwrap();
        assert!(names_the_flow_lists(first, corner), "{path}: {first}");
    }

    // Another corner's library reused, or an earlier line with other lists
    let first = std::fs::read_to_string("liberty/tt_1p20V_125C.lib").unwrap().lines().next().unwrap().to_string();
    if first.contains("--reuse") {
        assert!(!names_the_flow_lists(&first.replace("--reuse liberty/tt_1p20V_125C.lib", "--reuse liberty/typ_1p20V_25C.lib"), "tt_1p20V_125C"));
        let cut = first.rfind(" sg13g2_dllrq_1:hold_rising */").unwrap();
        assert!(!names_the_flow_lists(&format!("{} */", &first[..cut]), "tt_1p20V_125C"));
    }
}
