// ---------------------------------------------------------------------------
// aged.rs    aged corner netlists and each shift alone
// ---------------------------------------------------------------------------

mod common;

use btikit::audit::audit_netlist;
use btikit::cells::{CELL_DIR, described_cells, netlist_text};
use btikit::char::aged::{SHIFT_AGREEMENT, sense_is_right, shifts_add_up};
use btikit::char::deck::Bench;
use btikit::char::grid::GridIndex;
use btikit::char::sweep::{Kind, Sweep};
use btikit::char::{Edge, Thresholds};
use btikit::kit::{Kit, corner};
use btikit::netlist::{ShiftFile, Stress};
use btikit::runner::Runner;
use common::{kit_cell, kit_header, liberty_table};
use std::path::Path;

const AGED: &str = "tt_1p20V_125C_bti10y";
const FRESH: &str = "tt_1p20V_125C";

fn shifts() -> ShiftFile {
    ShiftFile::read(Path::new(corner(AGED).unwrap().shift_file.unwrap())).unwrap()
}

// ---------------------------------------------------------------------------
// Netlist audit
// ---------------------------------------------------------------------------

// Every device of every cell carries its type's shift, by the kit model's
// name, sign and the file's value.
#[test]
fn aged_corner_netlists_pass_the_audit() {
    let kit = Kit::from_env().unwrap();
    let aged = corner(AGED).unwrap();
    let shifts = shifts();
    let cells = described_cells(Path::new(CELL_DIR)).unwrap();
    assert_eq!(cells.len(), 8);
    for cell in &cells {
        let text = netlist_text(&kit, &aged, cell, Some(&shifts)).unwrap();
        audit_netlist(&text, Some(&shifts)).unwrap_or_else(|error| panic!("{cell}: {error:#}"));
        let devices = text.lines().filter(|line| line.starts_with("XP") || line.starts_with("XN")).count();
        let sources = text.lines().filter(|line| line.starts_with('V') && line.split_whitespace().next().unwrap().ends_with("_dvth")).count();
        assert!(devices > 0 && sources == devices, "{cell}: {sources} shift sources on {devices} devices");
    }
}

// ---------------------------------------------------------------------------
// Each shift alone
// ---------------------------------------------------------------------------

// The shift file with one stress kind only
fn alone(kind: Stress) -> ShiftFile {
    let mut file = shifts();
    file.stress.retain(|entry| entry.kind == kind);
    assert_eq!(file.stress.len(), 1);
    file
}

struct Delays {
    fresh: f64,
    pmos: f64,
    nmos: f64,
}

// Delay of one arc and output edge at one grid point, simulated with the
// fresh netlist and with each shift alone
fn delays(cell: &str, pin: &str, related: &str, timing_type: &str, transition: f64, load: f64, folder: &Path) -> Vec<(Edge, Delays)> {
    let kit = Kit::from_env().unwrap();
    let aged = corner(AGED).unwrap();
    let mut description = kit_cell(cell);
    description.arcs.retain(|arc| arc.pin == pin && arc.related_pin == related && arc.timing_type == timing_type);
    description.constraints.clear();
    assert_eq!(description.arcs.len(), 1, "{cell} {related}→{pin} {timing_type}");
    let thresholds = Thresholds::from_header(&kit_header()).unwrap();
    let runner = Runner::new(&kit, folder.join("runs"), btikit::runner::default_workers().min(4));
    let mut benches = Vec::new();
    for (name, shift) in [("fresh", None), ("pmos", Some(alone(Stress::Nbti))), ("nmos", Some(alone(Stress::Pbti)))] {
        let netlist = folder.join(format!("{cell}_{name}.sp"));
        let text = match &shift {
            None => netlist_text(&kit, &corner(FRESH).unwrap(), cell, None).unwrap(),
            Some(shift) => netlist_text(&kit, &aged, cell, Some(shift)).unwrap(),
        };
        std::fs::write(&netlist, text).unwrap();
        benches.push(Bench::new(&kit, &aged, &netlist, &description).unwrap());
    }
    let mut sweep = Sweep::new(benches, thresholds).unwrap();
    sweep.measure(&runner, &[transition], &[load]).unwrap();
    sweep
        .arc_edges(0, 0)
        .into_iter()
        .map(|edge| {
            let value = |bench: usize| sweep.slowest_value(bench, 0, edge, Kind::Delay, transition, load).unwrap();
            (edge, Delays { fresh: value(0), pmos: value(1), nmos: value(2) })
        })
        .collect()
}

// Each kind of delay arc of each cell at the middle of its index: the two
// shifts' own changes add up to the characterised change within 10 % of it,
// and the PMOS shift moves the rising output more than the falling one, the
// NMOS shift the falling one more. An arc whose delay an inner stage of the
// opposite edge dominates can miss the sense; it must then stand on the
// pending list with its figures.
#[test]
fn aged_delays_agree_with_each_shift_alone() {
    let fresh_library = std::fs::read_to_string(format!("liberty/{FRESH}.lib")).unwrap();
    let aged_library = std::fs::read_to_string(format!("liberty/{AGED}.lib")).unwrap();
    let pending = std::fs::read_to_string("signoff/pending").unwrap();
    let folder = tempfile::tempdir().unwrap();
    let mut misses = Vec::new();
    let mut judged = 0;
    for cell in described_cells(Path::new(CELL_DIR)).unwrap() {
        let description = kit_cell(&cell);
        let index = GridIndex::read(Path::new(if description.ff.is_some() || description.latch.is_some() { "models/index_sequential.toml" } else { "models/index.toml" })).unwrap();
        let (transition, load) = (index.transitions[index.transitions.len() / 2], index.loads[index.loads.len() / 2]);
        let mut kinds = Vec::new();
        for arc in &description.arcs {
            if kinds.contains(&arc.timing_type) {
                continue;
            }
            kinds.push(arc.timing_type.clone());
            let mut changes = Vec::new();
            for (edge, simulated) in delays(&cell, &arc.pin, &arc.related_pin, &arc.timing_type, transition, load, folder.path()) {
                let table = if edge == Edge::Rise { "cell_rise" } else { "cell_fall" };
                let written = |library: &str| {
                    let table = liberty_table(library, &cell, &arc.pin, &arc.related_pin, &arc.timing_type, table)
                        .unwrap_or_else(|| panic!("{cell} {} {table} is not written", arc.timing_type));
                    let i = table.index_1.iter().position(|v| (v - transition).abs() < 1e-16).unwrap();
                    // The reader scales every index by the 1 ns time unit, so the
                    // load index comes back as its pF figure times 1e-9
                    let j = table.index_2.iter().position(|v| (v * 1e9 - load * 1e12).abs() < 1e-6).unwrap();
                    table.values[i][j]
                };
                let characterised = written(&aged_library) - written(&fresh_library);
                let second = (simulated.pmos - simulated.fresh) + (simulated.nmos - simulated.fresh);
                let label = format!("{cell} {}→{} {} {table} at {:.1} ps, {:.2} fF", arc.related_pin, arc.pin, arc.timing_type, transition * 1e12, load * 1e15);
                println!(
                    "{label}: characterised {:+.4} ps, PMOS alone {:+.4} ps, NMOS alone {:+.4} ps, sum {:+.4} ps",
                    characterised * 1e12,
                    (simulated.pmos - simulated.fresh) * 1e12,
                    (simulated.nmos - simulated.fresh) * 1e12,
                    second * 1e12
                );
                judged += 1;
                if let Err(error) = shifts_add_up(characterised, simulated.pmos - simulated.fresh, simulated.nmos - simulated.fresh) {
                    misses.push(format!("{label}: {error}"));
                }
                changes.push((edge, simulated.pmos - simulated.fresh, simulated.nmos - simulated.fresh));
            }
            // A sense that misses stays a miss of CI unless the pending list
            // names the arc
            if let [(Edge::Rise, pmos_rise, nmos_rise), (Edge::Fall, pmos_fall, nmos_fall)] | [(Edge::Fall, pmos_fall, nmos_fall), (Edge::Rise, pmos_rise, nmos_rise)] = changes.as_slice()
                && let Err(error) = sense_is_right((*pmos_rise, *nmos_rise), (*pmos_fall, *nmos_fall))
            {
                let arc_name = format!("{}→{}", arc.related_pin, arc.pin);
                if pending.lines().any(|line| line.starts_with(&format!("btikit:derate:sense/{cell} ")) && line.contains(&arc_name)) {
                    println!("listed: {cell} {arc_name} {}: {error}", arc.timing_type);
                } else {
                    misses.push(format!("{cell} {arc_name} {}: {error}", arc.timing_type));
                }
            }
        }
    }
    for miss in &misses {
        println!("miss: {miss}");
    }
    assert!(judged >= 20, "only {judged} edges judged");
    assert!(misses.is_empty(), "{} misses", misses.len());
}

// ---------------------------------------------------------------------------
// Constraint change
// ---------------------------------------------------------------------------

#[test]
fn reported_points_are_the_corners_and_the_middle() {
    use btikit::char::aged::reported_points;
    let points = reported_points(&[1.0, 2.0, 3.0, 4.0], &[10.0, 20.0, 30.0]);
    assert_eq!(points, vec![(1.0, Some(10.0)), (1.0, Some(30.0)), (4.0, Some(10.0)), (4.0, Some(30.0)), (3.0, Some(20.0))]);
    assert_eq!(reported_points(&[1.0, 2.0, 3.0], &[]), vec![(1.0, None), (2.0, None), (3.0, None)]);
}

// The greatest side state is found in either order, and a state that
// failed fails the point.
#[test]
fn greatest_side_state_is_found_in_either_order() {
    use btikit::char::aged::greatest_of;
    assert_eq!(greatest_of(&[Ok(1.5e-12), Ok(-0.5e-12)], "t").unwrap(), 1.5e-12);
    assert_eq!(greatest_of(&[Ok(-0.5e-12), Ok(1.5e-12)], "t").unwrap(), 1.5e-12);
    for failed in ["both ends of the bracket pass", "both ends of the bracket fail"] {
        let error = greatest_of(&[Ok(1.5e-12), Err(failed.to_string())], "t").unwrap_err().to_string();
        assert!(error.contains(failed), "{error}");
    }
    assert!(greatest_of(&[], "t").unwrap_err().to_string().contains("no side state"));
}

// A search to the fine resolution must end on a bracket within it.
#[test]
fn fine_bracket_wider_than_its_resolution_fails() {
    use btikit::char::aged::CHANGE_RESOLUTION;
    use btikit::char::constraint::constraint_values_at;
    let names: Vec<String> = ["c_point", "c_status", "c_low", "c_high", "c_reference", "c_trial", "c_offset", "c_pass", "c_margin", "c_margined"].iter().map(|s| s.to_string()).collect();
    let log = |high: &str| format!("c_reference = 2E-10\nc_trial = 1\nc_offset = 1.2E-10\nc_pass = 0\nc_margin = -1E-12\nc_margined = 1\nc_trial = 1\nc_offset = {high}\nc_pass = 1\nc_margin = 1E-12\nc_margined = 1\nc_point = 1\nc_status = 0\nc_low = 1.2E-10\nc_high = {high}\n");
    let inside = btikit::runner::parse_log(&log("1.20014E-10"), &names).unwrap();
    assert_eq!(constraint_values_at(&inside, 1, CHANGE_RESOLUTION).unwrap()[0].value, Ok(1.20014e-10));
    let past = btikit::runner::parse_log(&log("1.20016E-10"), &names).unwrap();
    assert!(constraint_values_at(&past, 1, CHANGE_RESOLUTION).unwrap_err().to_string().contains("is not within"));
}

// The change of sg13g2_dfrbp_1's recovery at the middle of its table, found
// by the fine search at both corners, against transients of the aged
// netlist outside the search: half the change short of the aged value must
// fail, the aged value must pass, and the fresh value must pass exactly when
// the change is not positive, so a change of twice or of the opposite sign
// cannot pass.
#[test]
fn recovery_change_holds_against_aged_transients() {
    use btikit::char::aged::{CHANGE_HALF_WIDTH, CHANGE_RESOLUTION};
    use btikit::char::constraint::{ConstraintPoint, Mode, constraint_values_at, offset_values};
    use btikit::storage::constraint_stimulus;
    let kit = Kit::from_env().unwrap();
    let folder = tempfile::tempdir().unwrap();
    let cell = "sg13g2_dfrbp_1";
    let mut description = kit_cell(cell);
    description.arcs.clear();
    description.constraints.retain(|constraint| constraint.timing_type == "recovery_rising");
    let constraint = description.constraints[0].clone();
    let stimulus = constraint_stimulus(&description, &constraint, &constraint.side_states[0], true).unwrap().unwrap();
    let thresholds = Thresholds::from_header(&kit_header()).unwrap();
    let runner = Runner::new(&kit, folder.path().join("runs"), 2);

    let fresh_library = std::fs::read_to_string(format!("liberty/{FRESH}.lib")).unwrap();
    let table = liberty_table(&fresh_library, cell, "RESET_B", "CLK", "recovery_rising", "rise_constraint").unwrap();
    let (i, j) = (table.index_1.len() / 2, table.index_2.len() / 2);
    let point = ConstraintPoint { constrained: table.index_1[i], related: table.index_2[j], seed: Some(table.values[i][j]) };

    let bench = |name: &str, shift: Option<ShiftFile>| {
        let netlist = folder.path().join(format!("{name}.sp"));
        let text = match &shift {
            None => netlist_text(&kit, &corner(FRESH).unwrap(), cell, None).unwrap(),
            Some(shift) => netlist_text(&kit, &corner(AGED).unwrap(), cell, Some(shift)).unwrap(),
        };
        std::fs::write(&netlist, text).unwrap();
        Bench::new(&kit, &corner(AGED).unwrap(), &netlist, &description).unwrap()
    };
    let fresh = bench("fresh", None);
    let aged = bench("aged", Some(shifts()));
    let mode = Mode::Around { half_width: CHANGE_HALF_WIDTH, resolution: CHANGE_RESOLUTION };
    let jobs = vec![
        fresh.constraint_job("fresh", &stimulus, &thresholds, &[point], &mode).unwrap(),
        aged.constraint_job("aged", &stimulus, &thresholds, &[point], &mode).unwrap(),
    ];
    let values: Vec<f64> = runner.run_all(&jobs).unwrap().iter().map(|results| constraint_values_at(results, 1, CHANGE_RESOLUTION).unwrap()[0].value.clone().unwrap()).collect();
    let (fresh_value, aged_value) = (values[0], values[1]);
    let change = aged_value - fresh_value;
    println!("{cell} recovery at {:.1} ps, {:.1} ps: fresh {:.3} ps, aged {:.3} ps, change {:+.3} ps", point.constrained * 1e12, point.related * 1e12, fresh_value * 1e12, aged_value * 1e12, change * 1e12);
    assert!(change.abs() >= 4.0 * CHANGE_RESOLUTION, "a change of {:.3} ps is too small to judge", change * 1e12);

    let offsets = vec![aged_value - change.abs() / 2.0, aged_value, fresh_value];
    let job = aged.constraint_job("offsets", &stimulus, &thresholds, &[point], &Mode::Offsets { offsets: offsets.clone(), dump: None }).unwrap();
    let flags: Vec<bool> = offset_values(&runner.run(&job).unwrap()).unwrap().trials.iter().map(|(_, pass)| *pass).collect();
    assert_eq!(flags, vec![false, true, change <= 0.0], "aged transients at {offsets:?}");
}

// The sum of the shifts alone just inside and just past 10 % of the
// characterised change, on either side; a change that is no slowing fails.
#[test]
fn shift_agreement_holds_just_inside_and_not_just_past() {
    let characterised = 1.0e-12;
    let inside = SHIFT_AGREEMENT * characterised * 0.999;
    let past = SHIFT_AGREEMENT * characterised * 1.001;
    assert!(shifts_add_up(characterised, 0.7e-12, 0.3e-12 + inside).is_ok());
    assert!(shifts_add_up(characterised, 0.7e-12, 0.3e-12 - inside).is_ok());
    assert!(shifts_add_up(characterised, 0.7e-12, 0.3e-12 + past).is_err());
    assert!(shifts_add_up(characterised, 0.7e-12, 0.3e-12 - past).is_err());
    assert!(shifts_add_up(-characterised, -0.7e-12, -0.3e-12).is_err());
    assert!(shifts_add_up(characterised, f64::NAN, 0.3e-12).is_err());
}

// The senses of the two shifts on the two output edges, and each swapped
#[test]
fn sense_of_each_shift_is_judged() {
    assert!(sense_is_right((0.6e-12, 0.1e-12), (0.2e-12, 0.5e-12)).is_ok());
    assert!(sense_is_right((0.2e-12, 0.1e-12), (0.6e-12, 0.5e-12)).is_err());
    assert!(sense_is_right((0.6e-12, 0.5e-12), (0.2e-12, 0.1e-12)).is_err());
}

// The aged corner's search starts from the fresh library: the recovery and
// removal tables of sg13g2_dfrbp_1 (one side state each) are seeded at every
// grid point, its pulse widths (two side states) keep their neighbours'
// predictions, and a table that the library lacks is refused.
#[test]
fn aged_search_is_seeded_from_the_fresh_library() {
    use btikit::char::constraint::ConstraintSweep;
    let rig = common::rig("sg13g2_dfrbp_1", 1);
    let thresholds = Thresholds::from_header(&kit_header()).unwrap();
    let library = std::fs::read_to_string(format!("liberty/{FRESH}.lib")).unwrap();
    let index = btikit::char::constraint_grid::ConstraintIndex::read(Path::new("models/index_constraint.toml")).unwrap();
    let mut description = rig.description.clone();
    description.constraints.retain(|constraint| !constraint.timing_type.starts_with("setup") && !constraint.timing_type.starts_with("hold"));
    let bench = Bench::new(&Kit::from_env().unwrap(), &corner(AGED).unwrap(), &rig.netlist, &description).unwrap();
    let mut sweep = ConstraintSweep::new(vec![bench.clone()], thresholds.clone()).unwrap();
    assert_eq!(sweep.seed_from(&library, "fresh").unwrap(), 2 * index.constrained.len() * index.related.len());

    let without = library.replacen("timing_type : recovery_rising ;", "timing_type : recovery_falling ;", 1);
    let mut refused = ConstraintSweep::new(vec![bench], thresholds).unwrap();
    let error = refused.seed_from(&without, "fresh").unwrap_err().to_string();
    assert!(error.contains("recovery_rising"), "{error}");
}

// A table left out of the fresh library must be named on the pending list
// for its cell, kind and corner.
#[test]
fn left_out_tables_are_found_on_the_pending_list() {
    use btikit::char::aged::listed_as_left_out;
    let pending = std::fs::read_to_string("signoff/pending").unwrap();
    assert!(listed_as_left_out(&pending, "sg13g2_dfrbp_1", "hold_rising", FRESH));
    assert!(listed_as_left_out(&pending, "sg13g2_dlhq_1", "setup_falling", FRESH));
    assert!(!listed_as_left_out(&pending, "sg13g2_dfrbp_1", "recovery_rising", FRESH));
    assert!(!listed_as_left_out(&pending, "sg13g2_dfrbp_1", "hold_rising", "nokit_corner"));
    assert!(!listed_as_left_out("", "sg13g2_dfrbp_1", "hold_rising", FRESH));
}
