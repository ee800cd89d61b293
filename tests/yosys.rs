// ---------------------------------------------------------------------------
// yosys.rs    Yosys maps a design onto the written libraries
// ---------------------------------------------------------------------------

use btikit::header::read_header;
use btikit::kit::{Kit, corner};
use btikit::lef::cell_area;
use btikit::liberty::write_library;
use btikit::mapping::{Mapper, check_cells, instance_types, written_libraries};
use btikit::model::{CellModel, PinModel, Table, TimingArc};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

const RING_CELLS: [&str; 3] = ["sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_nor2_1"];

fn case(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/yosys").join(name)
}

// ---------------------------------------------------------------------------
// Test libraries
// ---------------------------------------------------------------------------

// The table entries are made up for mapping only and stand for no simulation.
fn table(base: f64) -> Table {
    Table {
        index_1: vec![0.02e-9, 0.5e-9, 2.5e-9],
        index_2: vec![1e-15, 50e-15, 300e-15],
        values: (0..3)
            .map(|i| (0..3).map(|j| (base + 40.0 * i as f64 + 90.0 * j as f64) * 1e-12).collect())
            .collect(),
    }
}

fn arc(related_pin: &str) -> TimingArc {
    TimingArc {
        related_pin:     related_pin.to_string(),
        timing_type:     "combinational".to_string(),
        timing_sense:    "negative_unate".to_string(),
        when:            None,
        cell_rise:       Some(table(20.0)),
        rise_transition: Some(table(25.0)),
        cell_fall:       Some(table(15.0)),
        fall_transition: Some(table(18.0)),
    }
}

fn input(name: &str) -> PinModel {
    PinModel {
        name:             name.to_string(),
        direction:        "input".to_string(),
        function:         None,
        rise_capacitance: Some(2.0e-15),
        fall_capacitance: Some(2.2e-15),
        max_capacitance:  None,
        max_transition:   None,
        timing:           Vec::new(),
        constraints:      Vec::new(),
    }
}

fn gate(kit: &Kit, name: &str, inputs: &[&str], function: &str) -> CellModel {
    let mut pins: Vec<PinModel> = inputs.iter().map(|pin| input(pin)).collect();
    pins.push(PinModel {
        name:             "Y".to_string(),
        direction:        "output".to_string(),
        function:         Some(function.to_string()),
        rise_capacitance: None,
        fall_capacitance: None,
        max_capacitance:  None,
        max_transition:   None,
        timing:           inputs.iter().map(|pin| arc(pin)).collect(),
        constraints:      Vec::new(),
    });
    CellModel { name: name.to_string(), area: cell_area(&kit.stdcell_lef(), name).unwrap(), pins, storage: None }
}

fn library(folder: &Path, file: &str, cells: &[&str]) -> PathBuf {
    library_by(folder, file, cells, "the Yosys tests of btikit (tests/yosys.rs), made-up tables for mapping only")
}

fn library_by(folder: &Path, file: &str, cells: &[&str], generator: &str) -> PathBuf {
    let kit = Kit::from_env().unwrap();
    let header = read_header(&kit.typical_liberty()).unwrap();
    let models: Vec<CellModel> = cells
        .iter()
        .map(|cell| match *cell {
            "sg13g2_inv_1"   => gate(&kit, cell, &["A"], "!A"),
            "sg13g2_nand2_1" => gate(&kit, cell, &["A", "B"], "!(A&B)"),
            "sg13g2_nor2_1"  => gate(&kit, cell, &["A", "B"], "!(A|B)"),
            _ => panic!("no test model of {cell}"),
        })
        .collect();

    let path = folder.join(file);
    let corner = corner("typ_1p20V_25C").unwrap();
    write_library(&path, "btikit_yosys_test", generator, &corner, &header, &models).unwrap();
    path
}

// ---------------------------------------------------------------------------
// Mapping with yosys
// ---------------------------------------------------------------------------

#[test]
fn ring_library_maps_the_design() {
    let folder = tempfile::tempdir().unwrap();
    let ring = library(folder.path(), "ring.lib", &RING_CELLS);
    let mapper = Mapper::new(&folder.path().join("work"));

    let mapping = mapper.map(&case("parity_mux.v"), "parity_mux", &ring).unwrap();
    assert!(mapping.total() >= 5, "{:?}", mapping.cells);
    for kind in mapping.cells.keys() {
        assert!(RING_CELLS.contains(&kind.as_str()), "{kind}");
    }
}

// ABC refuses a library of one cell class. The case kept in tests/cases/yosys/
// is the library that this test writes; the test writes it again and requires
// the committed file to equal it, then maps both.
const INVERTER_ALONE: &str = "inv_1_alone.lib";
const INVERTER_ALONE_GENERATOR: &str =
    "the test inverter_alone_fails_with_abc_reason of tests/yosys.rs, made-up tables for mapping only";
const ABC_ONE_CLASS: &str = "Library with only 1 cell classes cannot be used";

#[test]
fn inverter_alone_fails_with_abc_reason() {
    let folder = tempfile::tempdir().unwrap();
    let written = library_by(folder.path(), INVERTER_ALONE, &["sg13g2_inv_1"], INVERTER_ALONE_GENERATOR);
    let committed = case(INVERTER_ALONE);
    let written_text = std::fs::read_to_string(&written).unwrap();
    if std::fs::read_to_string(&committed).ok().as_deref() != Some(written_text.as_str()) {
        let kept = folder.keep().join(INVERTER_ALONE);
        panic!("{} is missing or differs from the library written now, kept at {}", committed.display(), kept.display());
    }

    for (run, inverter) in [written, committed].iter().enumerate() {
        let mapper = Mapper::new(&folder.path().join(format!("work{run}")));
        let error = format!("{:#}", mapper.map(&case("parity_mux.v"), "parity_mux", inverter).unwrap_err());
        assert!(error.contains(ABC_ONE_CLASS), "{error}");
        assert!(error.contains(&inverter.display().to_string()), "{error}");
    }
}

// The mapping step fails on a library that does not exist, naming its path,
// whether it comes first or last.
#[test]
fn missing_library_fails_the_step() {
    let folder = tempfile::tempdir().unwrap();
    let ring = library(folder.path(), "ring.lib", &RING_CELLS);
    one_of_two_fails_in_either_order(folder.path(), &ring, &folder.path().join("absent.lib"));
}

// The same through `btikit map`, the command that CI runs
#[test]
fn map_command_fails_on_a_missing_library() {
    let folder = tempfile::tempdir().unwrap();
    let ring = library(folder.path(), "ring.lib", &RING_CELLS);
    let absent = folder.path().join("absent.lib");
    let run = |libraries: &[&Path]| {
        std::process::Command::new(env!("CARGO_BIN_EXE_btikit"))
            .arg("map")
            .arg("--design")
            .arg(case("parity_mux.v"))
            .args(["--top", "parity_mux"])
            .args(libraries)
            .arg("--root")
            .arg(folder.path())
            .current_dir(folder.path())
            .env("TMPDIR", "/tmp")
            .output()
            .unwrap()
    };

    let passed = run(&[&ring]);
    assert!(passed.status.success(), "{}", String::from_utf8_lossy(&passed.stderr));
    assert!(String::from_utf8_lossy(&passed.stdout).contains("ring.lib"));

    let failed = run(&[&ring, &absent]);
    let stderr = String::from_utf8_lossy(&failed.stderr);
    assert!(!failed.status.success());

    // Named relative to the root, which the first line names
    assert!(stderr.contains("absent.lib"), "{stderr}");
    assert!(stderr.contains(&folder.path().canonicalize().unwrap().display().to_string()), "{stderr}");
}

#[test]
fn flip_flop_left_over_fails() {
    let folder = tempfile::tempdir().unwrap();
    let ring = library(folder.path(), "ring.lib", &RING_CELLS);
    let mapper = Mapper::new(&folder.path().join("work"));

    let error = format!("{:#}", mapper.map(&case("register.v"), "register", &ring).unwrap_err());
    assert!(error.contains("$_DFF_P_"), "{error}");
}

#[test]
fn one_failing_library_fails_the_check_in_either_order() {
    let folder = tempfile::tempdir().unwrap();
    let ring = library(folder.path(), "ring.lib", &RING_CELLS);
    let inverter = library(folder.path(), "inverter.lib", &["sg13g2_inv_1"]);

    one_of_two_fails_in_either_order(folder.path(), &ring, &inverter);
}

// check_all with a good and a bad library fails in either order, naming the bad one
fn one_of_two_fails_in_either_order(folder: &Path, good: &Path, bad: &Path) {
    for (run, libraries) in [[good, bad], [bad, good]].iter().enumerate() {
        let libraries: Vec<PathBuf> = libraries.iter().map(|path| path.to_path_buf()).collect();
        let mapper = Mapper::new(&folder.join(format!("work{run}")));
        let error = format!("{:#}", mapper.check_all(&case("parity_mux.v"), "parity_mux", &libraries).unwrap_err());
        assert!(error.contains("1 of 2") && error.contains(&bad.display().to_string()), "{error}");
    }
}

#[test]
fn missing_yosys_fails() {
    let folder = tempfile::tempdir().unwrap();
    let ring = library(folder.path(), "ring.lib", &RING_CELLS);
    let mut mapper = Mapper::new(&folder.path().join("work"));
    mapper.program = PathBuf::from("/nonexistent/yosys");

    let error = format!("{:#}", mapper.map(&case("parity_mux.v"), "parity_mux", &ring).unwrap_err());
    assert!(error.contains("/nonexistent/yosys"), "{error}");
}

#[test]
fn garbled_design_fails() {
    let folder = tempfile::tempdir().unwrap();
    let ring = library(folder.path(), "ring.lib", &RING_CELLS);
    let design = folder.path().join("garbled.v");
    std::fs::write(&design, "module garbled (input a, output y);\n  assign y = ~ ;\nendmodule\n").unwrap();
    let mapper = Mapper::new(&folder.path().join("work"));

    let error = format!("{:#}", mapper.map(&design, "garbled", &ring).unwrap_err());
    assert!(error.contains("exited"), "{error}");
}

#[test]
fn missing_design_fails() {
    let folder = tempfile::tempdir().unwrap();
    let ring = library(folder.path(), "ring.lib", &RING_CELLS);
    let mapper = Mapper::new(&folder.path().join("work"));
    assert!(mapper.map(&case("absent.v"), "absent", &ring).is_err());
}

#[test]
fn garbled_library_fails() {
    let folder = tempfile::tempdir().unwrap();
    let broken = folder.path().join("broken.lib");
    std::fs::write(&broken, "library (broken) {\n  cell (sg13g2_inv_1) {\n    area : ;\n").unwrap();
    let mapper = Mapper::new(&folder.path().join("work"));
    let error = format!("{:#}", mapper.map(&case("parity_mux.v"), "parity_mux", &broken).unwrap_err());
    assert!(error.contains("broken.lib"), "{error}");
}

// ---------------------------------------------------------------------------
// Committed libraries
// ---------------------------------------------------------------------------

// Every committed library, the CI sample under liberty/sample/ included
#[test]
fn committed_libraries_map_the_design() {
    let folder = Path::new(env!("CARGO_MANIFEST_DIR")).join("liberty");
    let libraries = written_libraries(&folder).unwrap();
    assert!(libraries.iter().any(|path| path.parent().is_some_and(|parent| parent.ends_with("sample"))));
    let work = tempfile::tempdir().unwrap();

    let mappings = Mapper::new(work.path()).check_all(&case("parity_mux.v"), "parity_mux", &libraries).unwrap();
    assert_eq!(mappings.len(), libraries.len());
}

// ---------------------------------------------------------------------------
// Library folder
// ---------------------------------------------------------------------------

#[test]
fn libraries_are_found_in_subfolders() {
    let folder = tempfile::tempdir().unwrap();
    std::fs::create_dir_all(folder.path().join("sample")).unwrap();
    for file in ["b.lib", "sample/a.lib", "notes.md", "sample/a.lib.old"] {
        std::fs::write(folder.path().join(file), "").unwrap();
    }
    let libraries = written_libraries(folder.path()).unwrap();
    assert_eq!(libraries, vec![folder.path().join("b.lib"), folder.path().join("sample/a.lib")]);
}

#[test]
fn empty_or_missing_folder_fails() {
    let folder = tempfile::tempdir().unwrap();
    std::fs::write(folder.path().join("notes.md"), "").unwrap();
    assert!(written_libraries(folder.path()).is_err());
    assert!(written_libraries(&folder.path().join("absent")).is_err());
}

#[test]
fn empty_library_list_fails() {
    let folder = tempfile::tempdir().unwrap();
    let mapper = Mapper::new(folder.path());
    assert!(mapper.check_all(&case("parity_mux.v"), "parity_mux", &[]).is_err());
}

// ---------------------------------------------------------------------------
// Netlist reading
// ---------------------------------------------------------------------------

const MAPPED: &str = "\
module register(clock, data, stored);
  input clock;
  wire clock;
  wire _0_;
  sg13g2_inv_1 _1_ (
    .A(data),
    .Y(_0_)
  );
  sg13g2_inv_1 _2_ (
    .A(_0_),
    .Y(_3_)
  );
  \\$_DFF_P_  stored_reg /* _4_ */ (
    .C(clock),
    .D(_3_),
    .Q(stored)
  );
endmodule
";

#[test]
fn instances_are_counted_by_type() {
    let cells = instance_types(MAPPED).unwrap();
    let expected = BTreeMap::from([("$_DFF_P_".to_string(), 1), ("sg13g2_inv_1".to_string(), 2)]);
    assert_eq!(cells, expected);
}

#[test]
fn netlist_without_one_module_fails() {
    assert!(instance_types("  sg13g2_inv_1 _1_ (\n").is_err());
    assert!(instance_types(&format!("{MAPPED}{MAPPED}")).is_err());
}

#[test]
fn foreign_or_missing_cells_fail() {
    let library = vec!["sg13g2_inv_1".to_string()];
    let good = BTreeMap::from([("sg13g2_inv_1".to_string(), 2)]);
    assert!(check_cells(&good, &library).is_ok());

    let foreign = BTreeMap::from([("$_XOR_".to_string(), 1), ("sg13g2_inv_1".to_string(), 2)]);
    let error = format!("{:#}", check_cells(&foreign, &library).unwrap_err());
    assert!(error.contains("$_XOR_") && !error.contains("sg13g2_inv_1"), "{error}");

    assert!(check_cells(&BTreeMap::new(), &library).is_err());
}

// ---------------------------------------------------------------------------
// Flip-flops
// ---------------------------------------------------------------------------

// dfflibmap reads the ff group of every committed library, the CI sample's
// clock-only sg13g2_dfrbp_1 included, and maps both registers onto a dfrbp cell.
#[test]
fn committed_libraries_map_a_reset_register() {
    let folder = Path::new(env!("CARGO_MANIFEST_DIR")).join("liberty");
    let libraries = written_libraries(&folder).unwrap();
    let work = tempfile::tempdir().unwrap();
    let mappings = Mapper::new(work.path()).check_all(&case("reset_register.v"), "reset_register", &libraries).unwrap();
    assert_eq!(mappings.len(), libraries.len());
    for mapping in mappings {
        let flops: usize = mapping.cells.iter().filter(|(kind, _)| kind.starts_with("sg13g2_dfrbp")).map(|(_, count)| count).sum();
        assert_eq!(flops, 2, "{}: {:?}", mapping.library.display(), mapping.cells);
    }
}
