// ---------------------------------------------------------------------------
// grid.rs    delay index refinement over the fresh corners
// ---------------------------------------------------------------------------

use anyhow::{Result, bail};
use btikit::cells::{CellDescription, netlist_text};
use btikit::char::deck::Bench;
use btikit::char::grid::{
    Check, CornerChecks, CornerSweep, CornerTables, GROUPS, GridIndex, IndexGroup, Place, Refinement, refine, report,
    table_checks, with_earlier_constraints,
};
use btikit::char::sweep::Sweep;
use btikit::char::{Thresholds, grid_corners, grid_generator, grid_start};
use btikit::kit::{Kit, corner};
use btikit::runner::Runner;
use std::collections::HashSet;
use std::path::Path;
mod common;

use common::kit_header;

// ---------------------------------------------------------------------------
// Tables of a made-up corner
// ---------------------------------------------------------------------------

// Bilinear in transition and load, which the grid interpolates exactly, plus
// an optional bump at one point
struct Analytic {
    corner: String,
    base: f64,
    bump: Option<(f64, f64, f64)>,
    measured: HashSet<(u64, u64)>,
    requests: Vec<(Vec<f64>, Vec<f64>)>,
}

impl Analytic {
    fn new(corner: &str, base: f64, bump: Option<(f64, f64, f64)>) -> Analytic {
        Analytic { corner: corner.into(), base, bump, measured: HashSet::new(), requests: Vec::new() }
    }

    fn value(&self, transition: f64, load: f64) -> f64 {
        let plain = self.base + 2e-3 * transition + 10.0 * load;
        match self.bump {
            Some((at_transition, at_load, size)) if (transition - at_transition).abs() < 0.05e-12 && (load - at_load).abs() < 0.005e-15 => {
                plain + size
            }
            _ => plain,
        }
    }
}

impl CornerTables for Analytic {
    fn corner(&self) -> &str {
        &self.corner
    }

    // One run for each transition that has a load not known yet
    fn measure(&mut self, transitions: &[f64], loads: &[f64]) -> Result<usize> {
        self.requests.push((transitions.to_vec(), loads.to_vec()));
        let mut runs = 0;
        for &transition in transitions {
            let mut fresh = false;
            for &load in loads {
                fresh |= self.measured.insert((transition.to_bits(), load.to_bits()));
            }
            runs += usize::from(fresh);
        }
        Ok(runs)
    }

    fn checks(&self, index: &GridIndex) -> Result<Vec<Check>> {
        table_checks("sg13g2_inv_1", "A→Y", "cell_rise", index, |transition, load| {
            if !self.measured.contains(&(transition.to_bits(), load.to_bits())) {
                bail!("no simulated point at {transition:e}, {load:e}");
            }
            Ok(self.value(transition, load))
        })
    }
}

// Middles rounded to 0.1 ps and 0.01 fF as the index rounds them
fn transition_middle(first: f64, second: f64) -> f64 {
    (0.5 * (first + second) * 1e12 * 10.0).round() / 10.0 * 1e-12
}

fn load_middle(first: f64, second: f64) -> f64 {
    (0.5 * (first + second) * 1e15 * 100.0).round() / 100.0 * 1e-15
}

// Midpoint of the second transition interval at the third load of the initial index
fn transition_midpoint() -> (f64, f64) {
    let initial = GridIndex::initial();
    (transition_middle(initial.transitions[1], initial.transitions[2]), initial.loads[2])
}

// Midpoint of the first load interval at the fourth transition
fn load_midpoint() -> (f64, f64) {
    let initial = GridIndex::initial();
    (initial.transitions[3], load_middle(initial.loads[0], initial.loads[1]))
}

// Bump whose error is the given share of its limit: 1 ps below 40 ps, 2.5 %
// of the simulated value above
fn bumped(corner: &str, base: f64, at: (f64, f64), share: f64) -> Analytic {
    let plain = Analytic::new(corner, base, None).value(at.0, at.1);
    let size = if plain < 30e-12 { share * 1e-12 } else { share * 0.025 * plain / (1.0 - share * 0.025) };
    Analytic::new(corner, base, Some((at.0, at.1, size)))
}

fn flat(corner: &str, base: f64) -> Analytic {
    Analytic::new(corner, base, None)
}

fn one_more(axis: &[f64], added: f64) -> Vec<f64> {
    let mut all = axis.to_vec();
    all.push(added);
    all.sort_by(f64::total_cmp);
    all
}

// ---------------------------------------------------------------------------
// Refinement over two corners
// ---------------------------------------------------------------------------

#[test]
fn miss_at_either_corner_splits_its_interval() {
    let initial = GridIndex::initial();
    let at = transition_midpoint();
    let expected = GridIndex { transitions: one_more(&initial.transitions, at.0), loads: initial.loads.clone() };

    // The miss at the first corner, then at the second
    for bumped_first in [true, false] {
        let mut corners = if bumped_first {
            vec![bumped("typ_1p20V_25C", 20e-12, at, 1.01), flat("tt_1p20V_125C", 20e-12)]
        } else {
            vec![flat("typ_1p20V_25C", 20e-12), bumped("tt_1p20V_125C", 20e-12, at, 1.01)]
        };
        let refinement = refine(&mut corners, initial.clone(), 6).unwrap();
        assert!(refinement.converged);
        assert_eq!(refinement.index, expected, "bumped first: {bumped_first}");
        assert_eq!(refinement.rounds.len(), 2);
        let misses: Vec<usize> = refinement.rounds[0].corners.iter().map(|figure| figure.misses).collect();
        assert_eq!(misses, if bumped_first { [1, 0] } else { [0, 1] });
        assert!(refinement.rounds[1].corners.iter().all(|figure| figure.misses == 0));

        // Both corners simulate the same points in every round
        assert_eq!(corners[0].requests, corners[1].requests);
        assert_eq!(corners[0].requests.len(), 2);
    }
}

#[test]
fn misses_at_both_corners_split_both_intervals() {
    let initial = GridIndex::initial();
    let (along_transition, along_load) = (transition_midpoint(), load_midpoint());
    for swapped in [false, true] {
        let (first, second) = if swapped { (along_load, along_transition) } else { (along_transition, along_load) };
        let mut corners = vec![bumped("typ_1p20V_25C", 20e-12, first, 1.2), bumped("tt_1p20V_125C", 20e-12, second, 1.2)];
        let refinement = refine(&mut corners, initial.clone(), 6).unwrap();
        assert!(refinement.converged);
        assert_eq!(refinement.index.transitions, one_more(&initial.transitions, along_transition.0));
        assert_eq!(refinement.index.loads, one_more(&initial.loads, along_load.1));
    }
}

#[test]
fn split_starts_just_past_the_limit() {
    let initial = GridIndex::initial();
    let at = transition_midpoint();

    // Below 40 ps (1 ps) and above it (2.5 %), at each corner
    for base in [20e-12, 200e-12] {
        for bumped_first in [true, false] {
            for (share, splits) in [(0.99, false), (1.01, true)] {
                let mut corners = if bumped_first {
                    vec![bumped("typ_1p20V_25C", base, at, share), flat("tt_1p20V_125C", base)]
                } else {
                    vec![flat("typ_1p20V_25C", base), bumped("tt_1p20V_125C", base, at, share)]
                };
                let refinement = refine(&mut corners, initial.clone(), 6).unwrap();
                let worst = refinement.rounds[0].corners.iter().map(|figure| figure.misses).sum::<usize>();
                assert_eq!(worst > 0, splits, "base {base:e}, share {share}");
                assert_eq!(refinement.index.transitions.len(), if splits { 6 } else { 5 });
                assert_eq!(refinement.rounds.len(), if splits { 2 } else { 1 });
            }
        }
    }
}

#[test]
fn refinement_from_its_own_result_changes_nothing() {
    let at = transition_midpoint();
    let corners = || vec![bumped("typ_1p20V_25C", 20e-12, at, 1.5), flat("tt_1p20V_125C", 20e-12)];
    let first = refine(&mut corners(), GridIndex::initial(), 6).unwrap();
    assert!(first.converged && first.rounds.len() == 2);

    let again = refine(&mut corners(), first.index.clone(), 6).unwrap();
    assert!(again.converged);
    assert_eq!(again.rounds.len(), 1);
    assert_eq!(again.rounds[0].corners.iter().map(|figure| figure.misses).sum::<usize>(), 0);
    let names = ["typ_1p20V_25C", "tt_1p20V_125C"];
    assert_eq!(again.index.text(&names, "btikit grid --from-committed"), first.index.text(&names, "btikit grid --from-committed"));
}

#[test]
fn unconverged_refinement_keeps_the_misses_of_each_corner() {
    let at = transition_midpoint();
    let mut corners = vec![flat("typ_1p20V_25C", 20e-12), bumped("tt_1p20V_125C", 20e-12, at, 1.01)];
    let refinement = refine(&mut corners, GridIndex::initial(), 1).unwrap();
    assert!(!refinement.converged);
    let misses = refinement.misses();
    assert_eq!(misses.len(), 1);
    assert_eq!(misses[0].0, "tt_1p20V_125C");
    assert_eq!(misses[0].1.place, Place::AlongTransition);

    // A corner whose point was never simulated fails
    let mut empty: Vec<Analytic> = Vec::new();
    assert!(refine(&mut empty, GridIndex::initial(), 1).is_err());
    assert!(flat("typ_1p20V_25C", 20e-12).checks(&GridIndex::initial()).is_err());
}

// sg13g2_inv_1 on a 2 by 2 index, one round at each fresh corner
#[test]
fn both_fresh_corners_run_their_own_sweep() {
    let kit = Kit::from_env().unwrap();
    let folder = tempfile::tempdir().unwrap();
    let description = CellDescription::load(Path::new("cells"), "sg13g2_inv_1").unwrap();
    let thresholds = Thresholds::from_header(&kit_header()).unwrap();

    let mut corners = Vec::new();
    for fresh in grid_corners(None) {
        let netlist = folder.path().join(format!("{}.sp", fresh.name));
        std::fs::write(&netlist, netlist_text(&kit, &fresh, "sg13g2_inv_1", None).unwrap()).unwrap();
        let bench = Bench::new(&kit, &fresh, &netlist, &description).unwrap();
        corners.push(CornerSweep {
            corner: fresh.name,
            sweep: Sweep::new(vec![bench], thresholds.clone()).unwrap(),
            runner: Runner::new(&kit, folder.path().join(fresh.name), 2),
        });
    }
    let start = GridIndex { transitions: vec![18.6e-12, 2507.4e-12], loads: vec![1e-15, 300e-15] };
    let refinement = refine(&mut corners, start, 1).unwrap();

    // Three transitions of one session each, five midpoints of four tables
    let figures = &refinement.rounds[0].corners;
    assert_eq!(figures.iter().map(|figure| figure.corner.as_str()).collect::<Vec<_>>(), ["typ_1p20V_25C", "tt_1p20V_125C"]);
    assert!(figures.iter().all(|figure| figure.runs == 3 && figure.checks == 20));

    // Each corner simulates its own model at the same midpoints
    let (typical, hot) = (&refinement.corners[0].checks, &refinement.corners[1].checks);
    assert_eq!(typical.len(), hot.len());
    for (cool, warm) in typical.iter().zip(hot) {
        assert_eq!((cool.table, cool.place, cool.i, cool.j), (warm.table, warm.place, warm.i, warm.j));
        assert!((warm.simulated - cool.simulated).abs() > 0.01 * cool.simulated, "{} against {}", warm.describe(), cool.describe());
    }
}

// ---------------------------------------------------------------------------
// Worst midpoint and report
// ---------------------------------------------------------------------------

fn check_of_ratio(cell: &str, ratio: f64) -> Check {
    Check {
        cell: cell.into(),
        arc: "A→Y".into(),
        table: "cell_rise",
        place: Place::Centre,
        i: 0,
        j: 0,
        transition: 1e-10,
        load: 1e-14,
        simulated: 1e-10,
        interpolated: 1e-10,
        ratio,
    }
}

#[test]
fn worst_midpoint_in_either_order() {
    for ratios in [[0.3, 0.8], [0.8, 0.3]] {
        let corner = CornerChecks { corner: "typ_1p20V_25C".into(), checks: ratios.iter().map(|&ratio| check_of_ratio("sg13g2_inv_1", ratio)).collect() };
        assert_eq!(corner.worst().unwrap().ratio, 0.8);
        assert!(corner.misses().is_empty());
    }
    let past = CornerChecks { corner: "typ_1p20V_25C".into(), checks: vec![check_of_ratio("sg13g2_inv_1", 1.0), check_of_ratio("sg13g2_inv_1", 1.001)] };
    assert_eq!(past.misses().len(), 1);
    let none = CornerChecks { corner: "typ_1p20V_25C".into(), checks: Vec::new() };
    assert!(none.worst().is_none());
}

fn refined_pair() -> Refinement {
    let mut corners = vec![bumped("typ_1p20V_25C", 20e-12, transition_midpoint(), 1.01), flat("tt_1p20V_125C", 20e-12)];
    refine(&mut corners, GridIndex::initial(), 6).unwrap()
}

#[test]
fn report_gives_both_corners() {
    let refinement = refined_pair();
    let names = ["typ_1p20V_25C", "tt_1p20V_125C"];
    let text = report(&[(GROUPS[0], &refinement)], &names, false, "btikit grid", 1.0);
    assert!(text.contains("Generated by `btikit grid`."));
    assert!(text.contains("refined at the fresh corners typ_1p20V_25C and tt_1p20V_125C."));
    assert!(text.contains("| combinational |     1 | typ_1p20V_25C |              5 |              5 |        56 |      1 |"));
    assert!(text.contains("| combinational |     1 | tt_1p20V_125C |              5 |              5 |        56 |      0 |"));
    assert!(text.contains("| combinational |     2 | typ_1p20V_25C |              6 |              5 |"));
    assert!(text.contains("| combinational |     2 | tt_1p20V_125C |              6 |              5 |"));
    assert!(text.contains("Every midpoint of the last combinational round lies within its limit at both corners."));
    assert!(text.contains("| combinational | typ_1p20V_25C |"));
    assert!(text.contains("| combinational | tt_1p20V_125C |"));
    assert!(text.contains("| sg13g2_inv_1    | A→Y          | cell_rise       | typ_1p20V_25C |"));
    assert!(text.contains("| sg13g2_inv_1    | A→Y          | cell_rise       | tt_1p20V_125C |"));
    assert!(!text.contains("Each index starts from the index file"));

    // A start from the written files gives that start
    let text = report(&[(GROUPS[0], &refinement)], &names, true, "btikit grid --from-committed", 1.0);
    assert!(text.contains("Each index starts from the index file that the command read (models/index.toml for the combinational group)"));
    assert!(text.contains("| combinational | index_1, input transition (ns) |      5 |"));

    // One corner and a round that still misses
    let mut corners = vec![bumped("tt_1p20V_125C", 20e-12, transition_midpoint(), 1.01)];
    let missing = refine(&mut corners, GridIndex::initial(), 1).unwrap();
    let text = report(&[(GROUPS[1], &missing)], &["tt_1p20V_125C"], false, "btikit grid --corner tt_1p20V_125C", 1.0);
    assert!(text.contains("refined at the fresh corner tt_1p20V_125C."));
    assert!(text.contains("The last sequential round still holds 1 misses (1 at tt_1p20V_125C)"));
}

#[test]
fn report_keeps_the_constraint_section() {
    let refinement = refined_pair();
    let text = report(&[(GROUPS[0], &refinement)], &["typ_1p20V_25C", "tt_1p20V_125C"], false, "btikit grid", 1.0);
    let earlier = "# Table index\n\n## 1 Index\n\nstale index figures\n\n## 5 Constraint index\n\nkept figures\n\n### Check at tt_1p20V_125C\n\nkept check\n";
    let joined = with_earlier_constraints(&text, Some(earlier));
    assert!(joined.starts_with(&text.trim_end().to_string()));
    assert!(joined.ends_with("## 5 Constraint index\n\nkept figures\n\n### Check at tt_1p20V_125C\n\nkept check\n"));
    assert!(!joined.contains("stale index figures"));
    assert_eq!(with_earlier_constraints(&text, None), text);
    assert_eq!(with_earlier_constraints(&text, Some("# Table index\n\n## 1 Index\n")), text);
}

// ---------------------------------------------------------------------------
// Command parts
// ---------------------------------------------------------------------------

#[test]
fn command_names_its_corners_and_start() {
    let names: Vec<&str> = grid_corners(None).iter().map(|corner| corner.name).collect();
    assert_eq!(names, ["typ_1p20V_25C", "tt_1p20V_125C"]);
    let hot = corner("tt_1p20V_125C").unwrap();
    assert_eq!(grid_corners(Some(&hot)).len(), 1);

    assert_eq!(grid_generator(None, false), "btikit grid");
    assert_eq!(grid_generator(None, true), "btikit grid --from-committed");
    assert_eq!(grid_generator(Some(&hot), true), "btikit grid --corner tt_1p20V_125C --from-committed");
}

fn scratch_group(name: &str, text: Option<&str>) -> IndexGroup {
    let folder = std::path::Path::new(env!("CARGO_TARGET_TMPDIR")).join("grid_start");
    std::fs::create_dir_all(&folder).unwrap();
    let path = folder.join(name);
    let _ = std::fs::remove_file(&path);
    if let Some(text) = text {
        std::fs::write(&path, text).unwrap();
    }
    let file: &'static str = Box::leak(path.display().to_string().into_boxed_str());
    IndexGroup { name: "combinational", file, sequential: false }
}

#[test]
fn start_from_a_missing_or_garbled_index_fails() {
    assert_eq!(grid_start(&scratch_group("unused.toml", None), false).unwrap(), GridIndex::initial());

    let written = GridIndex::initial().text(&["typ_1p20V_25C", "tt_1p20V_125C"], "btikit grid");
    assert_eq!(grid_start(&scratch_group("good.toml", Some(&written)), true).unwrap(), GridIndex::initial());

    assert!(grid_start(&scratch_group("missing.toml", None), true).is_err());
    assert!(grid_start(&scratch_group("empty.toml", Some("")), true).is_err());
    assert!(grid_start(&scratch_group("cut.toml", Some(&written[..written.len() - 20])), true).is_err());
    assert!(grid_start(&scratch_group("kit.toml", Some(&written.replace("typ_1p20V_25C", "nokit"))), true).is_err());

    // Ends off the fixed range, just inside it on either axis
    for (from, to) in [("[18.6,", "[18.7,"), ("2507.4]", "2507.3]"), ("[1.00,", "[1.01,"), ("300.00]", "299.99]")] {
        assert!(written.contains(from), "{from}");
        let moved = written.replace(from, to);
        assert!(GridIndex::parse(&moved).is_ok());
        assert!(grid_start(&scratch_group("ends.toml", Some(&moved)), true).is_err(), "{to}");
    }

    // The committed files are whole
    for group in GROUPS {
        grid_start(&group, true).unwrap();
    }
}
