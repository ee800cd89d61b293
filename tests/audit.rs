// ---------------------------------------------------------------------------
// audit.rs    netlist audit against correct and faulty netlists
// ---------------------------------------------------------------------------

use btikit::audit::{audit_against_kit, audit_folder, audit_netlist};
use btikit::cells::{netlist_text, write_netlists};
use btikit::kit::{Kit, corner};
use btikit::netlist::{ShiftFile, Stress};
use std::path::{Path, PathBuf};
use std::process::Command;

const RING_CELLS: [&str; 3] = ["sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_nor2_1"];
const AGED: &str = "tt_1p20V_125C_bti10y";

fn case(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/audit").join(name)
}

fn shifts() -> ShiftFile {
    ShiftFile::read(&case("shift.toml")).unwrap()
}

fn nand2() -> String {
    std::fs::read_to_string(case("nand2_shifted.sp")).unwrap()
}

fn fresh_nand2() -> String {
    nand2()
        .lines()
        .filter(|line| !line.starts_with("VX"))
        .map(|line| line.replace("XP1_g", "B").replace("XP0_g", "A").replace("XN1_g", "B").replace("XN0_g", "A"))
        .collect::<Vec<_>>()
        .join("\n")
}

// Audits and returns the whole error chain, which must name the device.
fn finding(text: &str, shifts: Option<&ShiftFile>, device: &str) -> String {
    let error = audit_netlist(text, shifts).expect_err("the audit passed a faulty netlist");
    let message = format!("{error:#}");
    assert!(message.contains(device), "finding does not name {device}: {message}");
    message
}

// ---------------------------------------------------------------------------
// Correct netlists
// ---------------------------------------------------------------------------

#[test]
fn correct_shifted_nand2_passes() {
    audit_netlist(&nand2(), Some(&shifts())).unwrap();
}

#[test]
fn fresh_nand2_passes_as_fresh() {
    audit_netlist(&fresh_nand2(), None).unwrap();
}

#[test]
fn zero_shift_needs_no_source() {
    let mut zero = shifts();
    zero.stress.retain(|entry| entry.kind == Stress::Nbti);
    zero.stress.push(btikit::netlist::StressShift { kind: Stress::Pbti, shift_mv: 0.0, law: None, log: None });
    let text: String = nand2()
        .lines()
        .filter(|line| !line.starts_with("VXN"))
        .map(|line| line.replace("XN1_g", "B").replace("XN0_g", "A") + "\n")
        .collect();
    audit_netlist(&text, Some(&zero)).unwrap();
}

// ---------------------------------------------------------------------------
// Faulty netlists
// ---------------------------------------------------------------------------

#[test]
fn source_on_wrong_device_type_fails() {
    // NBTI alone, so the NMOS must carry nothing; the first NMOS source in the file is on XN1.
    let mut nbti_only = shifts();
    nbti_only.stress.retain(|entry| entry.kind == Stress::Nbti);
    let message = finding(&nand2(), Some(&nbti_only), "XN1");
    assert!(message.contains("pbti"), "{message}");

    // NBTI written onto the NMOS as a faulty stress mapping would, and none on the PMOS
    let swapped = fresh_nand2()
        .replace("XN1 net1 B ", "VXN1_dvth XN1_g B DC -0.00317\nXN1 net1 XN1_g ")
        .replace("XN0 Y A ", "VXN0_dvth XN0_g A DC -0.00317\nXN0 Y XN0_g ");
    finding(&swapped, Some(&nbti_only), "XN1");
}

#[test]
fn missing_source_fails() {
    let text = nand2().replace("VXP0_dvth XP0_g A DC 0.00317\n", "").replace("XP0 Y XP0_g", "XP0 Y A");
    let message = finding(&text, Some(&shifts()), "XP0");
    assert!(message.contains("no shift source"), "{message}");

    finding(&fresh_nand2(), Some(&shifts()), "XP1");
}

#[test]
fn wrong_sign_fails() {
    let text = nand2().replace("VXN1_dvth XN1_g B DC -0.00142", "VXN1_dvth XN1_g B DC 0.00142");
    let message = finding(&text, Some(&shifts()), "XN1");
    assert!(message.contains("wrong sign"), "{message}");

    let text = nand2().replace("VXP0_dvth XP0_g A DC 0.00317", "VXP0_dvth XP0_g A DC -0.00317");
    finding(&text, Some(&shifts()), "XP0");
}

#[test]
fn wrong_value_fails() {
    let text = nand2().replace("VXP1_dvth XP1_g B DC 0.00317", "VXP1_dvth XP1_g B DC 0.00318");
    finding(&text, Some(&shifts()), "XP1");

    let swapped = nand2().replace("DC 0.00317", "DC 0.00142").replace("DC -0.00142", "DC -0.00317");
    finding(&swapped, Some(&shifts()), "XP1");
}

// The tolerance is 1e-12 V: 2e-12 V off fails, 0.5e-12 V off passes.
#[test]
fn value_tolerance_edges() {
    let past = nand2().replace("VXN0_dvth XN0_g A DC -0.00142", "VXN0_dvth XN0_g A DC -0.001420000002");
    finding(&past, Some(&shifts()), "XN0");

    let within = nand2().replace("VXN0_dvth XN0_g A DC -0.00142", "VXN0_dvth XN0_g A DC -0.0014200000005");
    audit_netlist(&within, Some(&shifts())).unwrap();
}

#[test]
fn fresh_netlist_with_source_fails() {
    let message = finding(&nand2(), None, "XP1");
    assert!(message.contains("fresh"), "{message}");

    let one = fresh_nand2().replace("XN0 Y A ", "VXN0_dvth XN0_g A DC 0\nXN0 Y XN0_g ");
    finding(&one, None, "XN0");
}

#[test]
fn miswired_source_fails() {
    let floating = nand2().replace("VXN0_dvth XN0_g A DC", "VXN0_dvth XN0_g nowhere DC");
    finding(&floating, Some(&shifts()), "XN0");

    let bypassed = nand2().replace("XN0 Y XN0_g net1", "XN0 Y A net1");
    finding(&bypassed, Some(&shifts()), "XN0");

    let reversed = nand2().replace("VXN0_dvth XN0_g A DC", "VXN0_dvth A XN0_g DC");
    finding(&reversed, Some(&shifts()), "XN0");

    let shared = nand2().replace("XN1 net1 XN1_g", "XN1 net1 XN0_g");
    finding(&shared, Some(&shifts()), "XN");

    let unknown = nand2().replace("VXN0_dvth XN0_g", "VXN7_dvth XN7_g");
    finding(&unknown, Some(&shifts()), "XN7");

    let twice = nand2().replace("VXN0_dvth XN0_g A DC -0.00142\n", "VXN0_dvth XN0_g A DC -0.00142\nVXN0_dvth XN0_g A DC -0.00142\n");
    finding(&twice, Some(&shifts()), "XN0");
}

#[test]
fn device_type_comes_from_the_model_name() {
    // XN0 named like an NMOS but built as a PMOS must carry the NBTI value.
    let text = nand2().replace("XN0 Y XN0_g net1 VSS sg13_lv_nmos", "XN0 Y XN0_g net1 VSS sg13_lv_pmos");
    let message = finding(&text, Some(&shifts()), "XN0");
    assert!(message.contains("sg13_lv_pmos"), "{message}");
}

#[test]
fn garbled_netlist_fails() {
    let shifts = shifts();
    let garbled = [
        nand2().replace("DC -0.00142", "DC abc"),
        nand2().replace("DC -0.00142", "DC {-dvn}"),
        nand2().replace("DC -0.00142", "DC nan"),
        nand2().replace("DC -0.00142", "-0.00142"),
        nand2().replace(".ends\n", ""),
        nand2().replace("sg13_lv_nmos", "sg13_lv_nmosx"),
        nand2().replace("XN0 Y XN0_g net1 VSS sg13_lv_nmos", "XN0 Y XN0_g net1 VSS sg13_lv_nmos\n+ m=1"),
        nand2().replace(".ends", "R1 Y VSS 1k\n.ends"),
        nand2().replace(".subckt sg13g2_nand2_1 Y A B VDD VSS\n", ""),
        String::new(),
        "* comment only\n".to_string(),
    ];
    for text in &garbled {
        assert!(audit_netlist(text, Some(&shifts)).is_err(), "garbled netlist passed:\n{text}");
    }
}

#[test]
fn ambiguous_shift_file_fails() {
    let mut doubled = shifts();
    doubled.stress.push(doubled.stress[0].clone());
    assert!(audit_netlist(&nand2(), Some(&doubled)).is_err());

    let mut not_a_number = shifts();
    not_a_number.stress[1].shift_mv = f64::NAN;
    assert!(audit_netlist(&nand2(), Some(&not_a_number)).is_err());
}

// ---------------------------------------------------------------------------
// Written netlists
// ---------------------------------------------------------------------------

#[test]
fn written_ring_cells_pass() {
    let kit = Kit::from_env().unwrap();
    let cells: Vec<String> = RING_CELLS.iter().map(|cell| cell.to_string()).collect();
    let shifts = shifts();

    let aged = tempfile::tempdir().unwrap();
    write_netlists(&kit, &corner(AGED).unwrap(), &cells, Some(&shifts), aged.path()).unwrap();
    assert_eq!(audit_folder(aged.path(), Some(&shifts), &kit.stdcell_spice()).unwrap().len(), 3);
    let error = audit_folder(aged.path(), None, &kit.stdcell_spice()).unwrap_err();
    assert!(format!("{error:#}").contains("sg13g2_inv_1.sp"), "{error:#}");

    let fresh = tempfile::tempdir().unwrap();
    write_netlists(&kit, &corner("tt_1p20V_125C").unwrap(), &cells, None, fresh.path()).unwrap();
    assert_eq!(audit_folder(fresh.path(), None, &kit.stdcell_spice()).unwrap().len(), 3);
    assert!(audit_folder(fresh.path(), Some(&shifts), &kit.stdcell_spice()).is_err());
}

#[test]
fn empty_or_missing_folder_fails() {
    let kit = Kit::from_env().unwrap();
    let folder = tempfile::tempdir().unwrap();
    assert!(audit_folder(folder.path(), None, &kit.stdcell_spice()).is_err());
    assert!(audit_folder(&folder.path().join("missing"), None, &kit.stdcell_spice()).is_err());
    assert!(audit_folder(folder.path(), None, &folder.path().join("no_kit.spice")).is_err());
}

#[test]
fn audit_command_names_file_and_device() {
    let kit = Kit::from_env().unwrap();
    let cells: Vec<String> = RING_CELLS.iter().map(|cell| cell.to_string()).collect();
    let work = tempfile::tempdir().unwrap();
    let run = || {
        Command::new(env!("CARGO_BIN_EXE_btikit"))
            .args(["audit", "--corner", AGED, "--root"])
            .arg(work.path())
            .current_dir(work.path())
            .output()
            .unwrap()
    };

    // No netlists yet
    assert!(!run().status.success());

    // The corner's own shift file, here the test case
    let corner = corner(AGED).unwrap();
    let shift_path = work.path().join(corner.shift_file.unwrap());
    std::fs::create_dir_all(shift_path.parent().unwrap()).unwrap();
    std::fs::copy(case("shift.toml"), &shift_path).unwrap();
    let folder = work.path().join(corner.netlist_dir());
    write_netlists(&kit, &corner, &cells, Some(&shifts()), &folder).unwrap();
    let output = run();
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));

    // One source dropped from the NOR
    let nor = folder.join("sg13g2_nor2_1.sp");
    let text = std::fs::read_to_string(&nor).unwrap();
    let dropped: String = text.lines().filter(|line| !line.starts_with("VXP1_dvth")).map(|line| format!("{line}\n")).collect();
    std::fs::write(&nor, dropped.replace("XP1 Y XP1_g", "XP1 Y B")).unwrap();
    let output = run();
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(!output.status.success());
    assert!(stderr.contains("sg13g2_nor2_1.sp") && stderr.contains("XP1"), "{stderr}");
}

// ---------------------------------------------------------------------------
// Wiring against the kit
// ---------------------------------------------------------------------------

fn kit_text() -> String {
    std::fs::read_to_string(Kit::from_env().unwrap().stdcell_spice()).unwrap()
}

// The shifted NAND2 as the writer gives it, with the kit's full instance lines
fn written_nand2() -> String {
    let kit = Kit::from_env().unwrap();
    netlist_text(&kit, &corner(AGED).unwrap(), "sg13g2_nand2_1", Some(&shifts())).unwrap()
}

#[test]
fn written_netlist_is_wired_as_the_kit() {
    audit_against_kit(&written_nand2(), &kit_text()).unwrap();
}

#[test]
fn source_on_the_wrong_input_net_fails() {
    // XP0 is driven by A in the kit; its source is moved to B
    let text = written_nand2().replace("VXP0_dvth XP0_g A", "VXP0_dvth XP0_g B");
    assert_ne!(text, written_nand2());
    audit_netlist(&text, Some(&shifts())).unwrap();
    let error = format!("{:#}", audit_against_kit(&text, &kit_text()).unwrap_err());
    assert!(error.contains("XP0"), "{error}");
}

#[test]
fn rewired_or_resized_device_fails() {
    let kit = kit_text();
    let original = written_nand2();
    let swapped = original.replace("XN0 Y XN0_g net1", "XN0 net1 XN0_g Y");
    assert_ne!(swapped, original);
    assert!(audit_against_kit(&swapped, &kit).is_err());
    let resized = original.replacen("w=740.00n", "w=750.00n", 1);
    assert_ne!(resized, original);
    assert!(audit_against_kit(&resized, &kit).is_err());
    let dropped: String = original.lines().filter(|line| !line.starts_with("XN1 ")).map(|line| format!("{line}\n")).collect();
    assert_ne!(dropped, original);
    assert!(audit_against_kit(&dropped, &kit).is_err());
    let unknown = original.replace("sg13g2_nand2_1", "sg13g2_nand9_1");
    assert!(audit_against_kit(&unknown, &kit).is_err());
}

#[test]
fn shift_file_of_another_corner_is_refused() {
    let kit = Kit::from_env().unwrap();
    assert!(netlist_text(&kit, &corner("tt_1p20V_125C").unwrap(), "sg13g2_nand2_1", Some(&shifts())).is_err());
    assert!(written_nand2().contains("shifted by btikit (nbti 3.17 mV, pbti 1.42 mV)"));
}
