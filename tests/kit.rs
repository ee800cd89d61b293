// ---------------------------------------------------------------------------
// kit.rs    kit and corner look-up refuse what is not there
// ---------------------------------------------------------------------------

use btikit::kit::{KIT_NAME, Kit, corner};
use std::process::Command;

#[test]
fn installed_kit_is_found() {
    let kit = Kit::from_env().unwrap();
    assert!(kit.stdcell_spice().is_file());
}

#[test]
fn other_kit_is_refused() {
    let installed = Kit::from_env().unwrap();
    let error = Kit::at(&installed.pdk_root, "nokit").unwrap_err();
    assert!(error.to_string().contains("nokit"), "{error}");
}

#[test]
fn missing_pdk_root_fails() {
    let folder = tempfile::tempdir().unwrap();
    let missing = folder.path().join("missing");
    let error = Kit::at(&missing, KIT_NAME).unwrap_err();
    assert!(error.to_string().contains(&missing.display().to_string()), "{error}");
}

#[test]
fn empty_kit_folder_fails() {
    let folder = tempfile::tempdir().unwrap();
    std::fs::create_dir_all(folder.path().join(KIT_NAME)).unwrap();
    assert!(Kit::at(folder.path(), KIT_NAME).is_err());
}

#[test]
fn unknown_corner_fails() {
    assert!(corner("tt_1p20V_125C").is_ok());
    assert!(corner("tt_1p20V_126C").is_err());
    assert!(corner("").is_err());
}

#[test]
fn vth_command_without_kit_fails_and_writes_nothing() {
    let work = tempfile::tempdir().unwrap();
    let output = Command::new(env!("CARGO_BIN_EXE_btikit"))
        .args(["vth", "-j", "1", "--root"])
        .arg(work.path())
        .env("PDK_ROOT", work.path().join("missing"))
        .current_dir(work.path())
        .output()
        .unwrap();
    assert!(!output.status.success());
    assert!(String::from_utf8_lossy(&output.stderr).contains("missing"));
    assert!(!work.path().join("models").exists());
    assert!(!work.path().join("reports").exists());
}
