// ---------------------------------------------------------------------------
// aged.rs    aged corner netlists and each shift alone
// ---------------------------------------------------------------------------

mod common;

use btikit::audit::audit_netlist;
use btikit::cells::{CELL_DIR, described_cells, netlist_text};
use btikit::char::aged::{SHIFT_AGREEMENT, sense_is_right, shifts_add_up};
use btikit::char::deck::{Bench, FIRST_EDGE, delay_values, output_edges, probe_file};
use btikit::char::grid::GridIndex;
use btikit::char::sequential::{sequential_values, timing};
use btikit::char::stages::{Chain, ChainLevels, Channels, StageChange, inner_nets, read_waveforms, stage_chain, stage_changes, stage_senses};
use btikit::char::sweep::Sweep;
use btikit::char::{Edge, Thresholds};
use btikit::kit::{Kit, corner};
use btikit::netlist::{ShiftFile, Stress, read_kit_subckt};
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

// One output edge of an arc at one grid point: the slowest delay over its
// side states with the fresh netlist and with each shift alone, and the
// stages of the side state that is slowest fresh
struct Probed {
    edge: Edge,
    fresh: f64,
    pmos: f64,
    nmos: f64,
    stages: Vec<StageChange>,
}

// One timed transient of one bench and side state
struct Timed {
    bench: usize,
    session: usize,
    edge: Edge,
    delay: f64,
    chain: Chain,
}

// Simulates one arc with the fresh netlist and with each shift alone, each
// transient writing the waveforms of the cell's inner nets, as read from the
// kit netlist
fn probed_delays(cell: &str, pin: &str, related: &str, timing_type: &str, transition: f64, load: f64, folder: &Path) -> Vec<Probed> {
    let kit = Kit::from_env().unwrap();
    let aged = corner(AGED).unwrap();
    let mut description = kit_cell(cell);
    description.arcs.retain(|arc| arc.pin == pin && arc.related_pin == related && arc.timing_type == timing_type);
    description.constraints.clear();
    assert_eq!(description.arcs.len(), 1, "{cell} {related}→{pin} {timing_type}");
    let arc = description.arcs[0].clone();
    let thresholds = Thresholds::from_header(&kit_header()).unwrap();
    let runner = Runner::new(&kit, folder.join("runs"), 2);
    let subckt = read_kit_subckt(&kit.stdcell_spice(), cell).unwrap();
    let (nets, channels) = (inner_nets(&subckt), Channels::of(&subckt));
    let mut benches = Vec::new();
    for (name, shift) in [("fresh", None), ("pmos", Some(alone(Stress::Nbti))), ("nmos", Some(alone(Stress::Pbti)))] {
        let netlist = folder.join(format!("{cell}_{name}.sp"));
        let text = match &shift {
            None => netlist_text(&kit, &corner(FRESH).unwrap(), cell, None).unwrap(),
            Some(shift) => netlist_text(&kit, &aged, cell, Some(shift)).unwrap(),
        };
        std::fs::write(&netlist, text).unwrap();
        let mut bench = Bench::new(&kit, &aged, &netlist, &description).unwrap();
        bench.probes = Some(nets.clone());
        benches.push(bench);
    }
    let sweep = Sweep::new(benches, thresholds.clone()).unwrap();
    let sessions = &sweep.sessions[0][0];

    // One run for each bench and side state, as the sweep would make it
    let mut jobs = Vec::new();
    let mut keys = Vec::new();
    for (number, bench) in sweep.benches.iter().enumerate() {
        for (position, session) in sessions.iter().enumerate() {
            let name = format!("{cell}_{related}_{pin}_b{number}_e{position}");
            jobs.push(match &session.stimulus {
                Some(stimulus) => bench.sequential_job(&name, &arc, stimulus, &thresholds, transition, &[load]).unwrap(),
                None => bench.delay_job(&name, &arc, &arc.side_states[session.state], &thresholds, transition, &[load]).unwrap(),
            });
            keys.push((number, position));
        }
    }
    let results = runner.run_all(&jobs).unwrap();

    // Delay and chain of each transient; the chain's stages must add up to
    // the measured delay
    let vdd = sweep.benches[0].vdd;
    let probes = sweep.benches[0].probes_of(&arc);
    let mut timed = Vec::new();
    for ((job, results), &(bench, session)) in jobs.iter().zip(&results).zip(&keys) {
        let transients: Vec<(Edge, Edge, f64, f64)> = match &sessions[session].stimulus {
            Some(stimulus) => {
                let value = sequential_values(results, stimulus, &thresholds, vdd, &[load]).unwrap()[0];
                let input = if stimulus.related_rises { Edge::Rise } else { Edge::Fall };
                let output = if stimulus.output_after { Edge::Rise } else { Edge::Fall };
                vec![(input, output, value.delay, timing(stimulus, &thresholds, transition, load).timed)]
            }
            None => {
                let value = delay_values(results, &arc, &thresholds, vdd, &[load]).unwrap()[0];
                let (after_rise, after_fall) = output_edges(&arc);
                vec![(Edge::Rise, after_rise, value.edge(after_rise).delay, FIRST_EDGE), (Edge::Fall, after_fall, value.edge(after_fall).delay, FIRST_EDGE)]
            }
        };
        for (input, output, delay, start) in transients {
            let file = results.file(&probe_file(&job.name, 0, input)).unwrap();
            let waves = read_waveforms(file, &probes).unwrap_or_else(|error| panic!("{}: {error:#}", job.name));
            let levels = ChainLevels { vdd, input: thresholds.input_level(input, vdd), output: thresholds.output_level(output, vdd) };
            let chain = stage_chain(&waves, &arc.related_pin, &arc.pin, start, &levels, &channels).unwrap_or_else(|error| panic!("{}: {error:#}", job.name));
            let total = chain.stages.last().unwrap().time - chain.input.time;
            assert!((total - delay).abs() < 1e-15, "{}: stages add up to {:.4} ps against {:.4} ps measured", job.name, total * 1e12, delay * 1e12);
            timed.push(Timed { bench, session, edge: output, delay, chain });
        }
    }

    // Slowest side state of each output edge, by bench
    [Edge::Rise, Edge::Fall]
        .into_iter()
        .filter(|edge| timed.iter().any(|entry| entry.edge == *edge))
        .map(|edge| {
            let of = |bench: usize| timed.iter().filter(move |entry| entry.bench == bench && entry.edge == edge);
            let slowest = |bench: usize| of(bench).fold(None, |kept: Option<&Timed>, entry| if kept.is_none_or(|kept| entry.delay > kept.delay) { Some(entry) } else { kept }).unwrap();
            let session = slowest(0).session;
            let chain = |bench: usize| &of(bench).find(|entry| entry.session == session).unwrap().chain;
            let stages = stage_changes(chain(0), chain(1), chain(2)).unwrap_or_else(|error| panic!("{cell} {related}→{pin} {}: {error:#}", edge.word()));
            Probed { edge, fresh: slowest(0).delay, pmos: slowest(1).delay, nmos: slowest(2).delay, stages }
        })
        .collect()
}

// One line a stage
fn stage_lines(label: &str, probed: &Probed) -> Vec<String> {
    probed
        .stages
        .iter()
        .map(|stage| {
            format!(
                "{label} {} output, stage {} {}: fresh {:.2} ps, PMOS alone {:+.4} ps, NMOS alone {:+.4} ps",
                probed.edge.word(),
                stage.node,
                if stage.rises { "rising" } else { "falling" },
                stage.fresh * 1e12,
                stage.pmos * 1e12,
                stage.nmos * 1e12
            )
        })
        .collect()
}

// Each kind of delay arc of each cell at the middle of its index: the two
// shifts' own changes add up to the characterised change within 10 % of it,
// and each stage of the arc's chain follows the sense of its own edge, which
// for a one-stage arc is the output edge. An arc that misses the sense by
// stage must stand on the pending list with its stage figures.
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
            let arc_name = format!("{}→{}", arc.related_pin, arc.pin);
            let probed = probed_delays(&cell, &arc.pin, &arc.related_pin, &arc.timing_type, transition, load, folder.path());
            for simulated in &probed {
                let table = if simulated.edge == Edge::Rise { "cell_rise" } else { "cell_fall" };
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
                let (pmos_alone, nmos_alone) = (simulated.pmos - simulated.fresh, simulated.nmos - simulated.fresh);
                let label = format!("{cell} {arc_name} {} {table} at {:.1} ps, {:.2} fF", arc.timing_type, transition * 1e12, load * 1e15);
                println!(
                    "{label}: characterised {:+.4} ps, PMOS alone {:+.4} ps, NMOS alone {:+.4} ps, sum {:+.4} ps",
                    characterised * 1e12,
                    pmos_alone * 1e12,
                    nmos_alone * 1e12,
                    (pmos_alone + nmos_alone) * 1e12
                );
                for line in stage_lines(&format!("{cell} {arc_name} {}", arc.timing_type), simulated) {
                    println!("  {line}");
                }
                judged += 1;
                if let Err(error) = shifts_add_up(characterised, pmos_alone, nmos_alone) {
                    misses.push(format!("{label}: {error}"));
                }
            }

            // An arc timed on one output edge has no sense to judge. A
            // sense that misses stays a miss of CI unless the pending list
            // names the arc.
            if let [rising, falling] = probed.as_slice() {
                let verdict = stage_senses(&rising.stages, &falling.stages);
                println!("{cell} {arc_name} {}: sense by stage {}", arc.timing_type, match &verdict {
                    Ok(count) => format!("holds on {count} stages"),
                    Err(error) => format!("misses: {error:#}"),
                });
                if let Err(error) = verdict {
                    if pending.lines().any(|line| line.starts_with(&format!("btikit:derate:sense/{cell} ")) && line.contains(&arc_name)) {
                        println!("listed: {cell} {arc_name} {}", arc.timing_type);
                    } else {
                        misses.push(format!("{cell} {arc_name} {}: {error:#}", arc.timing_type));
                    }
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

// On D→Q of sg13g2_dlhq_1 the output edge alone misses the sense. Under
// each output edge, the stage with the largest change of either shift takes
// the edge opposite to Q's, and carries the larger change for the shift of
// its own device type: the NMOS shift where it falls, the PMOS shift where
// it rises.
#[test]
fn latch_delay_is_set_by_a_stage_of_the_opposite_edge() {
    let folder = tempfile::tempdir().unwrap();
    let index = GridIndex::read(Path::new("models/index_sequential.toml")).unwrap();
    let (transition, load) = (index.transitions[index.transitions.len() / 2], index.loads[index.loads.len() / 2]);
    let probed = probed_delays("sg13g2_dlhq_1", "Q", "D", "combinational", transition, load, folder.path());
    let [rising, falling] = probed.as_slice() else { panic!("D→Q is timed on {} output edges", probed.len()) };
    assert!(rising.edge == Edge::Rise && falling.edge == Edge::Fall);
    assert!(sense_is_right((rising.pmos - rising.fresh, rising.nmos - rising.fresh), (falling.pmos - falling.fresh, falling.nmos - falling.fresh)).is_err());

    for (output, other) in [(rising, falling), (falling, rising)] {
        for line in stage_lines("sg13g2_dlhq_1 D→Q", output) {
            println!("{line}");
        }
        let largest = |stage: &StageChange| stage.pmos.abs().max(stage.nmos.abs());
        let (position, inner) = output.stages.iter().enumerate().max_by(|a, b| largest(a.1).total_cmp(&largest(b.1))).unwrap();
        let opposite = &other.stages[position];
        assert!(position + 1 < output.stages.len() && inner.rises != (output.edge == Edge::Rise), "{} is no inner stage of the opposite edge", inner.node);
        assert!(opposite.node == inner.node && opposite.rises != inner.rises);
        let (own, own_opposite, other_device) = if inner.rises { (inner.pmos, opposite.pmos, inner.nmos) } else { (inner.nmos, opposite.nmos, inner.pmos) };
        assert!(own > own_opposite && own > other_device, "{}: {:+.4} ps against {:+.4} ps on its other edge and {:+.4} ps of the other shift", inner.node, own * 1e12, own_opposite * 1e12, other_device * 1e12);
    }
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

// A stage of one timed edge with its changes in picoseconds
fn stage(node: &str, rises: bool, pmos: f64, nmos: f64) -> StageChange {
    StageChange { node: node.to_string(), rises, fresh: 50e-12, pmos: pmos * 1e-12, nmos: nmos * 1e-12 }
}

// The figures of the pending row of sg13g2_dlhq_1 D→Q, judged on the output
// edge alone as a one-stage arc, miss in either order of the edges.
#[test]
fn output_edge_alone_misses_on_the_latch_figures() {
    let rising = [stage("Q", true, 0.2878, 1.6218)];
    let falling = [stage("Q", false, 0.8939, 0.3852)];
    assert!(stage_senses(&rising, &falling).is_err());
    assert!(stage_senses(&falling, &rising).is_err());
}

// Each stage is judged by its own edge, whichever edge is given first; the
// figures of one stage swapped between its edges miss, and the miss names
// that stage only.
#[test]
fn each_stage_is_judged_by_its_own_edge() {
    let rising = [stage("qint_b", false, 0.1, 1.5), stage("Q", true, 0.2, 0.1)];
    let falling = [stage("qint_b", true, 0.8, 0.3), stage("Q", false, 0.1, 0.1001)];
    assert_eq!(stage_senses(&rising, &falling).unwrap(), 2);
    assert_eq!(stage_senses(&falling, &rising).unwrap(), 2);

    let inner_swapped = [stage("qint_b", false, 0.8, 0.3), stage("Q", true, 0.2, 0.1)];
    let error = stage_senses(&inner_swapped, &[stage("qint_b", true, 0.1, 1.5), stage("Q", false, 0.1, 0.1001)]).unwrap_err().to_string();
    assert!(error.contains("stage qint_b") && !error.contains("stage Q:"), "{error}");
    let error = stage_senses(&rising, &[stage("qint_b", true, 0.8, 0.3), stage("Q", false, 0.2, 0.1)]).unwrap_err().to_string();
    assert!(error.contains("stage Q:") && !error.contains("stage qint_b"), "{error}");
}

// Just inside and just past each comparison: an equal change is no 'more'.
#[test]
fn equal_changes_do_not_pass_the_stage_sense() {
    let judge = |rising_pmos: f64, falling_nmos: f64| stage_senses(&[stage("Y", true, rising_pmos, 0.3)], &[stage("Y", false, 0.5, falling_nmos)]);
    assert!(judge(0.5001, 0.3001).is_ok());
    assert!(judge(0.5, 0.3001).is_err());
    assert!(judge(0.5001, 0.3).is_err());
    assert!(judge(0.4999, 0.3001).is_err());
    assert!(judge(0.5001, 0.2999).is_err());
}

// The two edges must pass the same stages and end on opposite output edges;
// a stage whose net takes the same edge under both is not judged.
#[test]
fn edges_must_pass_the_same_stages() {
    let rising = [stage("db", false, 0.1, 0.5), stage("Q", true, 0.6, 0.1)];
    assert!(stage_senses(&rising, &[stage("Q", false, 0.1, 0.6)]).is_err());
    assert!(stage_senses(&rising, &[stage("db", true, 0.5, 0.1), stage("Q", true, 0.6, 0.1)]).is_err());
    assert!(stage_senses(&[], &[]).is_err());
    let clock = [stage("clkneg", false, 0.9, 0.9), stage("Q", true, 0.6, 0.1)];
    assert_eq!(stage_senses(&clock, &[stage("clkneg", false, 0.1, 0.1), stage("Q", false, 0.1, 0.6)]).unwrap(), 1);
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
