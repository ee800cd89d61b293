// ---------------------------------------------------------------------------
// class_bound.rs    setup and hold at points that no table saw
// ---------------------------------------------------------------------------

mod common;

use btikit::cells::CellDescription;
use btikit::char::Thresholds;
use btikit::char::constraint::{ConstraintPoint, Mode, constraint_values};
use btikit::char::deck::Bench;
use btikit::char::table::constraint_at;
use btikit::kit::{Kit, corner};
use btikit::runner::Runner;
use btikit::storage::{constraint_edges, constraint_stimulus};
use common::{kit_cell, kit_header, liberty_table};
use std::path::Path;

// ---------------------------------------------------------------------------
// Points and bound
// ---------------------------------------------------------------------------

// Constrained and related transition in ps. None lies on an index value, and
// the fifth lies in the last interval of both axes. CI runs the second and
// the fifth.
const POINTS_PS: [(f64, f64); 6] =
    [(30.1, 41.7), (97.3, 333.3), (512.9, 155.5), (1203.7, 877.1), (2301.9, 2222.2), (2450.2, 66.6)];
const CI_POINTS: [usize; 2] = [1, 4];

// Worst difference of setup and hold from the written value, one figure for
// the class
const CLASS_BOUND: f64 = 2e-12;

const CELLS: [&str; 5] = ["sg13g2_dfrbp_1", "sg13g2_dfrbp_2", "sg13g2_sdfbbp_1", "sg13g2_dlhq_1", "sg13g2_dllrq_1"];
const CORNERS: [&str; 2] = ["typ_1p20V_25C", "tt_1p20V_125C"];

// ---------------------------------------------------------------------------
// Direct bisection
// ---------------------------------------------------------------------------

struct Difference {
    label: String,
    written: f64,
    simulated: f64,
}

// Setup and hold of every constrained edge of one cell at the chosen points,
// each the greatest over its side states, against the written tables
fn differences(corner_name: &str, cell: &str, chosen: &[usize], workers: usize) -> Vec<Difference> {
    let kit = Kit::from_env().unwrap();
    let corner = corner(corner_name).unwrap();
    let folder = tempfile::tempdir().unwrap();
    let description: CellDescription = kit_cell(cell);
    let netlist = folder.path().join(format!("{cell}.sp"));
    std::fs::write(&netlist, btikit::cells::netlist_text(&kit, &corner, cell, None).unwrap()).unwrap();
    let bench = Bench::new(&kit, &corner, &netlist, &description).unwrap();
    let thresholds = Thresholds::from_header(&kit_header()).unwrap();
    let runner = Runner::new(&kit, folder.path().join("runs"), workers);
    let library = std::fs::read_to_string(Path::new("liberty").join(format!("{corner_name}.lib"))).unwrap();

    // A cell whose tables missed the bound is left out of the library, and
    // the pending list names it with its measured error
    let mut judged = Vec::new();
    for constraint in description.constraints.iter().filter(|c| c.timing_type.starts_with("setup_") || c.timing_type.starts_with("hold_")) {
        if liberty_table(&library, cell, &constraint.pin, &constraint.related_pin, &constraint.timing_type, "rise_constraint").is_some() {
            judged.push(constraint);
        } else {
            assert!(
                withheld(corner_name, cell, &constraint.timing_type),
                "{corner_name} {cell}: no {} table of {} is written, and the pending list does not name it",
                constraint.timing_type,
                constraint.pin
            );
            println!("{corner_name} {cell}: no {} table of {} is written; the pending list names it", constraint.timing_type, constraint.pin);
        }
    }
    if judged.is_empty() {
        return Vec::new();
    }

    let mut jobs = Vec::new();
    let mut keys = Vec::new();
    let mut tables = Vec::new();
    for constraint in judged {
        for rises in [true, false] {
            let table_name = if rises { "rise_constraint" } else { "fall_constraint" };
            let table = liberty_table(&library, cell, &constraint.pin, &constraint.related_pin, &constraint.timing_type, table_name)
                .unwrap_or_else(|| panic!("{corner_name} {cell}: no {} {table_name} of {}", constraint.timing_type, constraint.pin));
            let label = format!("{corner_name} {cell} {} {} {table_name}", constraint.timing_type, constraint.pin);
            let last = |axis: &[f64], value: f64| value > axis[axis.len() - 2] && value < axis[axis.len() - 1];
            assert!(
                chosen.iter().any(|&k| last(&table.index_1, POINTS_PS[k].0 * 1e-12) && last(&table.index_2, POINTS_PS[k].1 * 1e-12)),
                "{label}: no chosen point lies in the last interval of both axes"
            );
            let points: Vec<ConstraintPoint> = chosen
                .iter()
                .map(|&k| {
                    let (constrained, related) = (POINTS_PS[k].0 * 1e-12, POINTS_PS[k].1 * 1e-12);
                    for (axis, value) in [(&table.index_1, constrained), (&table.index_2, related)] {
                        assert!(!axis.iter().any(|v| (v - value).abs() < 0.05e-12), "{label}: {value:e} lies on the index");
                    }
                    ConstraintPoint { constrained, related, seed: Some(constraint_at(&table, constrained, related).unwrap()) }
                })
                .collect();
            for state in &constraint.side_states {
                if !constraint_edges(&description, constraint, state).unwrap().contains(&rises) {
                    continue;
                }
                let stimulus = constraint_stimulus(&description, constraint, state, rises).unwrap().unwrap();
                let name = format!("{}_{}_{}_{}", constraint.pin, constraint.timing_type, table_name, jobs.len());
                jobs.push(bench.constraint_job(&name, &stimulus, &thresholds, &points, &Mode::Bisection).unwrap());
                keys.push(tables.len());
            }
            tables.push((label, table, points));
        }
    }

    let results = runner.run_all(&jobs).unwrap();
    let mut greatest: Vec<Vec<f64>> = tables.iter().map(|(_, _, points)| vec![f64::MIN; points.len()]).collect();
    for (results, &table) in results.iter().zip(&keys) {
        let values = constraint_values(results, tables[table].2.len()).unwrap();
        for (k, value) in values.into_iter().enumerate() {
            let value = value.value.unwrap_or_else(|reason| panic!("{}: {reason}", tables[table].0));
            greatest[table][k] = greatest[table][k].max(value);
        }
    }
    let mut out = Vec::new();
    for ((label, table, points), values) in tables.iter().zip(greatest) {
        for (point, simulated) in points.iter().zip(values) {
            out.push(Difference {
                label: format!("{label} at {:.1} ps, {:.1} ps", point.constrained * 1e12, point.related * 1e12),
                written: constraint_at(table, point.constrained, point.related).unwrap(),
                simulated,
            });
        }
    }
    out
}

// Tables left out and named, kind and corner, on the pending list's row of
// the cell's tables left out
fn withheld(corner_name: &str, cell: &str, timing_type: &str) -> bool {
    let pending = std::fs::read_to_string("signoff/pending").unwrap();
    pending.lines().any(|line| {
        line.starts_with(&format!("btikit:constraints:left_out/{cell} ")) && line.contains(&format!("{cell} {timing_type} at {corner_name}"))
    })
}

fn judge(chosen: &[usize], workers: usize) {
    let mut all = Vec::new();
    for corner in CORNERS {
        for cell in CELLS {
            all.extend(differences(corner, cell, chosen, workers));
        }
    }
    if all.is_empty() {
        println!("every setup and hold table is left out and listed; nothing is written to judge");
        return;
    }
    let worst = all.iter().max_by(|a, b| (a.written - a.simulated).abs().total_cmp(&(b.written - b.simulated).abs())).unwrap();
    for difference in &all {
        println!("{}: written {:.3} ps, bisected {:.3} ps", difference.label, difference.written * 1e12, difference.simulated * 1e12);
    }
    let figure = (worst.written - worst.simulated).abs();
    println!("class figure {:.3} ps over {} values, at {}", figure * 1e12, all.len(), worst.label);
    assert!(figure <= CLASS_BOUND, "setup and hold miss the class bound: {:.3} ps at {}", figure * 1e12, worst.label);
}

// ---------------------------------------------------------------------------
// Tests
// ---------------------------------------------------------------------------

#[test]
fn setup_and_hold_meet_the_class_bound_at_two_points() {
    judge(&CI_POINTS, btikit::runner::default_workers());
}

// All six points of every cell and corner; run outside CI
#[test]
#[ignore]
fn setup_and_hold_meet_the_class_bound_at_six_points() {
    judge(&[0, 1, 2, 3, 4, 5], btikit::runner::default_workers());
}

// ---------------------------------------------------------------------------
// Agreement with the earlier search
// ---------------------------------------------------------------------------

// Every constraint value of the written tables against the libraries of
// 1581ec2, written by whole-bracket bisection: both searches end on a bracket
// of at most 0.25 ps around the same boundary, and each value is written to
// 0.001 ps. Reads the history of the repository; run outside CI.
const EARLIER: &str = "1581ec2";
const AGREEMENT: f64 = 0.25e-12 + 1e-15;

#[test]
#[ignore]
fn constraint_tables_agree_with_the_earlier_search() {
    let mut misses = Vec::new();
    for corner in CORNERS {
        let library = std::fs::read_to_string(Path::new("liberty").join(format!("{corner}.lib"))).unwrap();
        let shown = std::process::Command::new("git").args(["show", &format!("{EARLIER}:liberty/{corner}.lib")]).output().unwrap();
        assert!(shown.status.success(), "git show {EARLIER}: {}", String::from_utf8_lossy(&shown.stderr));
        let earlier = String::from_utf8(shown.stdout).unwrap();
        for cell in CELLS {
            let description = kit_cell(cell);
            for constraint in &description.constraints {
                for table_name in ["rise_constraint", "fall_constraint"] {
                    let find = |text: &str| liberty_table(text, cell, &constraint.pin, &constraint.related_pin, &constraint.timing_type, table_name);
                    let (Some(now), Some(before)) = (find(&library), find(&earlier)) else { continue };
                    assert_eq!((&now.index_1, &now.index_2), (&before.index_1, &before.index_2), "{corner} {cell}: the index changed");
                    let mut worst: f64 = 0.0;
                    for (i, (row, earlier_row)) in now.values.iter().zip(&before.values).enumerate() {
                        for (j, (value, earlier_value)) in row.iter().zip(earlier_row).enumerate() {
                            let difference = (value - earlier_value).abs();
                            worst = worst.max(difference);
                            if difference > AGREEMENT {
                                let related = now.index_2.get(j).map_or(String::new(), |r| format!(", {:.1} ps", r * 1e12));
                                misses.push(format!(
                                    "{corner} {cell} {} {} {table_name} at {:.1} ps{related}: {:.3} ps against {:.3} ps",
                                    constraint.timing_type,
                                    constraint.pin,
                                    now.index_1[i] * 1e12,
                                    value * 1e12,
                                    earlier_value * 1e12
                                ));
                            }
                        }
                    }
                    println!("{corner} {cell} {} {} {table_name}: worst {:.3} ps", constraint.timing_type, constraint.pin, worst * 1e12);
                }
            }
        }
    }
    for miss in &misses {
        println!("moved: {miss}");
    }
    assert!(misses.is_empty(), "{} values moved more than 0.25 ps", misses.len());
}
