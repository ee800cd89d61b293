// ---------------------------------------------------------------------------
// root.rs    btikit run from outside its repository
// ---------------------------------------------------------------------------

use btikit::root::{BUILD_ROOT, find_root, given, is_repository};
use std::path::{Path, PathBuf};
use std::process::Command;

const CASE: &str = "nor_nbti_m1x_1p2v";

fn repository() -> PathBuf {
    std::env::current_dir().unwrap().canonicalize().unwrap()
}

// A folder laid out as a btikit repository, with nothing in its folders
fn bare_repository(folder: &Path) {
    std::fs::write(folder.join("Cargo.toml"), "[package]\nname = \"btikit\"\n").unwrap();
    for name in ["models", "decks", "cells"] {
        std::fs::create_dir_all(folder.join(name)).unwrap();
    }
}

fn fit(working: &Path, log: &Path, out: &Path, root: Option<&Path>) {
    let mut command = Command::new(env!("CARGO_BIN_EXE_btikit"));
    command.arg("fit").arg(log).arg("--out").arg(out).current_dir(working);
    if let Some(root) = root {
        command.arg("--root").arg(root);
    }
    let output = command.output().unwrap();
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
}

fn report_files(folder: &Path) -> Vec<(String, String)> {
    ["md", "csv", "svg"]
        .iter()
        .map(|extension| {
            let name = format!("{CASE}.{extension}");
            let text = std::fs::read_to_string(folder.join(&name)).unwrap_or_else(|_| panic!("no {name} in {}", folder.display()));
            (name, text)
        })
        .collect()
}

// ---------------------------------------------------------------------------
// Fit from a scratch folder
// ---------------------------------------------------------------------------

// The log is named by its absolute path and the report folder relative to
// the scratch folder; the report must equal the committed one, which names
// the log relative to the root.
#[test]
fn fit_from_a_scratch_folder_writes_the_committed_report() {
    let root = repository();
    let scratch = tempfile::tempdir().unwrap();
    let scratch_path = scratch.path().canonicalize().unwrap();
    assert!(!scratch_path.starts_with(&root));
    let log = root.join(format!("tests/cases/logs/{CASE}.csv"));

    fit(&scratch_path, &log, Path::new("out"), None);
    let from_scratch = report_files(&scratch_path.join("out"));

    let beside = tempfile::tempdir().unwrap();
    fit(&root, Path::new(&format!("tests/cases/logs/{CASE}.csv")), beside.path(), None);
    let from_root = report_files(beside.path());

    let committed = report_files(&root.join("reports/fit"));
    for ((name, scratch_text), (_, root_text)) in from_scratch.iter().zip(&from_root) {
        assert_eq!(scratch_text, root_text, "{name} differs between the scratch folder and the root");
    }
    for ((name, scratch_text), (_, committed_text)) in from_scratch.iter().zip(&committed) {
        assert_eq!(scratch_text, committed_text, "{name} differs from the committed report");
    }
    assert!(from_scratch[0].1.contains(&format!("`btikit fit tests/cases/logs/{CASE}.csv`")));
}

// Given a root that lacks the models, the same fit fails and names the
// model file and the root
#[test]
fn fit_with_an_empty_root_fails_and_names_the_root() {
    let scratch = tempfile::tempdir().unwrap();
    let log = repository().join(format!("tests/cases/logs/{CASE}.csv"));
    let output = Command::new(env!("CARGO_BIN_EXE_btikit"))
        .arg("fit")
        .arg(&log)
        .args(["--out", "out", "--root"])
        .arg(scratch.path())
        .current_dir(scratch.path())
        .output()
        .unwrap();
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(!output.status.success());
    assert!(stderr.contains("models/ring_tt_1p20V_125C.csv"), "{stderr}");
    assert!(stderr.contains(&scratch.path().canonicalize().unwrap().display().to_string()), "{stderr}");
    assert!(!scratch.path().join("out").exists());
}

// ---------------------------------------------------------------------------
// Finding the root
// ---------------------------------------------------------------------------

#[test]
fn root_is_the_repository_above_the_working_folder() {
    let outer = tempfile::tempdir().unwrap();
    let outer_path = outer.path().canonicalize().unwrap();
    bare_repository(&outer_path);
    let below = outer_path.join("tests/cases");
    std::fs::create_dir_all(&below).unwrap();

    assert_eq!(find_root(None, &below, Path::new(BUILD_ROOT)).unwrap(), outer_path);
    assert_eq!(find_root(None, &outer_path, Path::new(BUILD_ROOT)).unwrap(), outer_path);
}

#[test]
fn root_outside_any_repository_is_the_build_repository() {
    let scratch = tempfile::tempdir().unwrap();
    let found = find_root(None, scratch.path(), Path::new(BUILD_ROOT)).unwrap();
    assert_eq!(found, Path::new(BUILD_ROOT).canonicalize().unwrap());
    assert!(is_repository(&found));
}

#[test]
fn given_root_wins_over_the_working_folder() {
    let outer = tempfile::tempdir().unwrap();
    bare_repository(outer.path());
    let other = tempfile::tempdir().unwrap();
    let found = find_root(Some(other.path()), outer.path(), Path::new(BUILD_ROOT)).unwrap();
    assert_eq!(found, other.path().canonicalize().unwrap());

    // Relative to the working folder
    std::fs::create_dir_all(outer.path().join("inner")).unwrap();
    let found = find_root(Some(Path::new("inner")), outer.path(), Path::new(BUILD_ROOT)).unwrap();
    assert_eq!(found, outer.path().join("inner").canonicalize().unwrap());
}

#[test]
fn missing_root_fails() {
    let scratch = tempfile::tempdir().unwrap();
    let missing = scratch.path().join("missing");
    let message = find_root(Some(&missing), scratch.path(), Path::new(BUILD_ROOT)).unwrap_err().to_string();
    assert!(message.contains("missing"), "{message}");

    // No repository above, and the build repository gone
    let message = find_root(None, scratch.path(), &missing).unwrap_err().to_string();
    assert!(message.contains("--root"), "{message}");
}

// A Cargo.toml of another package, or a btikit one without the decks, is no root
#[test]
fn other_or_incomplete_repository_is_no_root() {
    let folder = tempfile::tempdir().unwrap();
    bare_repository(folder.path());
    assert!(is_repository(folder.path()));

    std::fs::write(folder.path().join("Cargo.toml"), "[package]\nname = \"btikitx\"\n").unwrap();
    assert!(!is_repository(folder.path()));

    bare_repository(folder.path());
    std::fs::remove_dir(folder.path().join("decks")).unwrap();
    assert!(!is_repository(folder.path()));

    std::fs::write(folder.path().join("Cargo.toml"), [0xff, 0xfe, 0x00]).unwrap();
    assert!(!is_repository(folder.path()));
}

// ---------------------------------------------------------------------------
// Paths given on the command line
// ---------------------------------------------------------------------------

#[test]
fn given_paths_inside_the_root_are_named_from_it() {
    let root = Path::new("/repository");
    let working = Path::new("/repository/tests/cases");
    assert_eq!(given(Path::new("logs/a.csv"), working, root), Path::new("tests/cases/logs/a.csv"));
    assert_eq!(given(Path::new("../../models/t.csv"), working, root), Path::new("models/t.csv"));
    assert_eq!(given(Path::new("./logs/../logs/a.csv"), working, root), Path::new("tests/cases/logs/a.csv"));
    assert_eq!(given(Path::new("../../.."), working, root), Path::new("/"));
    assert_eq!(given(Path::new("../.."), working, root), Path::new("."));

    // Outside the root
    let outside = Path::new("/scratch");
    assert_eq!(given(Path::new("a.csv"), outside, root), Path::new("/scratch/a.csv"));
    assert_eq!(given(Path::new("/repository2/a.csv"), working, root), Path::new("/repository2/a.csv"));
}

// A link in a given path is followed as the kernel follows it: link/.. is
// the parent of the link's target
#[test]
fn given_paths_follow_links() {
    let folder = tempfile::tempdir().unwrap();
    let root = folder.path().canonicalize().unwrap();
    std::fs::create_dir_all(root.join("real/sub")).unwrap();
    std::fs::write(root.join("real/x.csv"), "").unwrap();
    std::os::unix::fs::symlink(root.join("real/sub"), root.join("link")).unwrap();
    assert_eq!(given(Path::new("link/../x.csv"), &root, &root), Path::new("real/x.csv"));

    // An output below a link that does not exist yet
    assert_eq!(given(Path::new("link/out/a.md"), &root, &root), Path::new("real/sub/out/a.md"));

    // The root reached through a link is still the root
    std::os::unix::fs::symlink(&root, root.join("alias")).unwrap();
    assert_eq!(given(Path::new("alias/real/x.csv"), &root, &root), Path::new("real/x.csv"));
}
