// ---------------------------------------------------------------------------
// paths.rs    timed paths: error figure, readers, sensitisation and benches
// ---------------------------------------------------------------------------

use btikit::cells::write_netlists;
use btikit::char::Edge;
use btikit::kit::{Kit, corner};
use btikit::paths::{
    Comparison, MAX_STEP, MappedDesign, PathPoint, Stimulus, TimedPath, error_pct, map_and_time, measured_nets, net_levels,
    parse_sta, path_job, read_mapped, read_path_library, read_pin_order, sensitise, spice_arrival, within_limit, worst,
};
use btikit::runner::Runner;
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::Command;

const SAMPLE: &str = "liberty/sample/tt_1p20V_125C.lib";
const DESIGN: &str = "tests/cases/paths/reg_paths.v";
const CELLS: [&str; 4] = ["sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_nor2_1", "sg13g2_dfrbp_1"];

fn case(name: &str) -> PathBuf {
    Path::new("tests/cases/paths").join(name)
}

fn comparison(label: &str, error_pct: f64) -> Comparison {
    let point = |pin: &str, time_ns| PathPoint { pin: pin.to_string(), edge: Edge::Rise, time_ns, slew_ns: 0.05 };
    Comparison {
        corner: "tt_1p20V_125C".to_string(),
        registers: "r to q".to_string(),
        stages: Vec::new(),
        library: PathBuf::from("a.lib"),
        path: TimedPath {
            endpoint: format!("{label}/D"),
            edge: Edge::Rise,
            arrival_ns: 1.0,
            points: vec![point("r/CLK", 0.0), point("r/Q", 0.5), point(&format!("{label}/D"), 1.0)],
        },
        spice_ns: 1.0,
        error_pct,
        run: label.to_string(),
        stimulus: Stimulus { launch: "r".to_string(), before: BTreeMap::new(), after: BTreeMap::new() },
    }
}

// The sample design mapped and timed at tt_1p20V_125C, with the cells'
// netlists written into the scratch folder
fn mapped_sample(folder: &Path) -> (Kit, MappedDesign) {
    let kit = Kit::from_env().unwrap();
    let netlists = folder.join("netlists");
    let cells: Vec<String> = CELLS.iter().map(|cell| cell.to_string()).collect();
    write_netlists(&kit, &corner("tt_1p20V_125C").unwrap(), &cells, None, &netlists).unwrap();
    let mapped = map_and_time(Path::new(DESIGN), "reg_paths", Path::new(SAMPLE), Some(&netlists), &folder.join("map")).unwrap();
    (kit, mapped)
}

fn flipped(edge: Edge) -> Edge {
    if edge == Edge::Rise { Edge::Fall } else { Edge::Rise }
}

// ---------------------------------------------------------------------------
// Error figure
// ---------------------------------------------------------------------------

#[test]
fn error_figure_by_hand() {
    let error = error_pct(1.100, 1.000).unwrap();
    assert!((error - 10.0).abs() < 1e-9, "{error}");
    assert!(within_limit(error));

    let error = error_pct(1.101, 1.000).unwrap();
    assert!((error - 10.1).abs() < 1e-9, "{error}");
    assert!(!within_limit(error));

    // Just past the limit
    assert!(!within_limit(error_pct(1.10000001, 1.000).unwrap()));
    assert!(!within_limit(error_pct(0.89999999, 1.000).unwrap()));

    // Early by the same share
    assert!(within_limit(error_pct(0.900, 1.000).unwrap()));
    assert!(!within_limit(error_pct(0.899, 1.000).unwrap()));

    // In percent of ngspice's arrival, not OpenSTA's
    assert!((error_pct(1.000, 1.100).unwrap() + 9.0909).abs() < 1e-4);
}

#[test]
fn error_figure_refuses_missing_arrivals() {
    assert!(error_pct(1.0, 0.0).is_err());
    assert!(error_pct(1.0, -0.2).is_err());
    assert!(error_pct(f64::NAN, 1.0).is_err());
    assert!(error_pct(1.0, f64::INFINITY).is_err());
}

#[test]
fn worse_path_is_reported_whichever_order() {
    let small = comparison("small", 3.0);
    let large = comparison("large", -7.5);
    assert_eq!(worst(&[small.clone(), large.clone()]).unwrap().run, "large");
    assert_eq!(worst(&[large.clone(), small.clone()]).unwrap().run, "large");
    assert!(worst(&[]).is_none());
}

// ---------------------------------------------------------------------------
// OpenSTA report
// ---------------------------------------------------------------------------

const REPORT: &str = "path r2/D rise
Startpoint: r1 (rising edge-triggered flip-flop clocked by clk)
Endpoint: r2/D (internal pin)
Path Group: unconstrained
Path Type: max

      Slew      Delay       Time   Description
-----------------------------------------------------------------
  0.050000   0.000000   0.000000 ^ r1/CLK (sg13g2_dfrbp_1)
  0.043140   0.195230   0.195230 v r1/Q (sg13g2_dfrbp_1)
  0.043140   0.000000   0.195230 v g1/A (sg13g2_inv_1)
  0.021350   0.035040   0.230270 ^ g1/Y (sg13g2_inv_1)
  0.021350   0.000000   0.230270 ^ r2/D (sg13g2_dfrbp_1)
                        0.230270   data arrival time
-----------------------------------------------------------------
(Path is unconstrained)

path r2/D fall
Startpoint: r1 (rising edge-triggered flip-flop clocked by clk)
Endpoint: r2/D (internal pin)
Path Group: unconstrained
Path Type: max

      Slew      Delay       Time   Description
-----------------------------------------------------------------
  0.050000   0.000000   0.000000 ^ r1/CLK (sg13g2_dfrbp_1)
  0.036270   0.176980   0.176980 ^ r1/Q (sg13g2_dfrbp_1)
  0.036270   0.000000   0.176980 ^ g1/A (sg13g2_inv_1)
  0.025560   0.030000   0.206980 v g1/Y (sg13g2_inv_1)
  0.025560   0.000000   0.206980 v r2/D (sg13g2_dfrbp_1)
                        0.206980   data arrival time
-----------------------------------------------------------------
(Path is unconstrained)
";

#[test]
fn sta_report_is_read() {
    let paths = parse_sta(REPORT, &["r2/D".to_string()]).unwrap();
    assert_eq!(paths.len(), 2);
    assert_eq!(paths[0].edge, Edge::Rise);
    assert!((paths[0].arrival_ns - 0.230270).abs() < 1e-12);
    assert_eq!(paths[0].points.len(), 5);
    assert_eq!(paths[0].points[1].pin, "r1/Q");
    assert_eq!(paths[0].points[1].edge, Edge::Fall);
    assert_eq!(paths[1].edge, Edge::Fall);
    assert!((paths[1].arrival_ns - 0.206980).abs() < 1e-12);
    assert_eq!(paths[0].launch().unwrap(), "r1");
    assert!((paths[0].points[0].slew_ns - 0.05).abs() < 1e-12);
}

// Endpoints whose names begin alike, asked for in either order
#[test]
fn endpoints_with_common_prefixes_are_told_apart() {
    let short = REPORT.replace("r2/D", "_3_/D");
    let long = REPORT.replace("r2/D", "_35_/D").replace("0.230270", "0.240270").replace("0.206980", "0.216980");
    let both = format!("{short}{long}");
    for endpoints in [["_3_/D", "_35_/D"], ["_35_/D", "_3_/D"]] {
        let endpoints: Vec<String> = endpoints.iter().map(|name| name.to_string()).collect();
        let paths = parse_sta(&both, &endpoints).unwrap();
        for path in &paths {
            let expected = if path.endpoint == "_3_/D" { [0.230270, 0.206980] } else { [0.240270, 0.216980] };
            let own = if path.edge == Edge::Rise { expected[0] } else { expected[1] };
            assert!((path.arrival_ns - own).abs() < 1e-12, "{} {}", path.endpoint, path.arrival_ns);
        }
    }
}

// A constrained path reads the same: the capture clock and the slack after
// the data arrival line are not path points
#[test]
fn constrained_report_reads_the_data_path_only() {
    let constrained = REPORT.replacen(
        "                        0.230270   data arrival time\n-----------------------------------------------------------------\n(Path is unconstrained)",
        "                        0.230270   data arrival time\n\n  0.050000  10.000000  10.000000 ^ r2/CLK (sg13g2_dfrbp_1)\n            -0.050000   9.950000   library setup time\n                        9.950000   data required time\n                        9.719730   slack (MET)",
        1,
    );
    assert_ne!(constrained, REPORT);
    let paths = parse_sta(&constrained, &["r2/D".to_string()]).unwrap();
    assert_eq!(paths[0].points.len(), 5);
    assert!((paths[0].arrival_ns - 0.230270).abs() < 1e-12);
}

#[test]
fn garbled_or_missing_sta_report_fails() {
    let endpoints = ["r2/D".to_string()];

    // A path not printed
    assert!(parse_sta(REPORT, &["r3/D".to_string()]).is_err());
    let rise_only = &REPORT[..REPORT.find("path r2/D fall").unwrap()];
    assert!(parse_sta(rise_only, &endpoints).is_err());

    // No arrival line, a time that is not a number, an arrival that is not the endpoint's
    assert!(parse_sta(&REPORT.replacen("0.230270   data arrival time", "", 1), &endpoints).is_err());
    assert!(parse_sta(&REPORT.replacen("0.195230   0.195230", "0.195230   0.19x230", 1), &endpoints).is_err());
    assert!(parse_sta(&REPORT.replacen("0.230270   data arrival time", "0.240270   data arrival time", 1), &endpoints).is_err());

    // A cut pin line, a line without an edge, a time that goes back, no table rule
    assert!(parse_sta(&REPORT.replacen("  0.043140   0.000000   0.195230 v g1/A (sg13g2_inv_1)", "  0.043140   0.000000   0.195230 v", 1), &endpoints).is_err());
    assert!(parse_sta(&REPORT.replacen("0.195230 v g1/A", "0.195230 x g1/A", 1), &endpoints).is_err());
    assert!(parse_sta(&REPORT.replacen("0.035040   0.230270 ^ g1/Y", "0.035040   0.190270 ^ g1/Y", 1), &endpoints).is_err());
    assert!(parse_sta(&REPORT.replace("-----------------------------------------------------------------\n  0.050000", "  0.050000"), &endpoints).is_err());

    // The wrong edge at the endpoint, and a warning anywhere
    assert!(parse_sta(&REPORT.replacen("^ r2/D", "v r2/D", 1), &endpoints).is_err());
    assert!(parse_sta(&format!("Warning: sta.tcl line 3, pin not found.\n{REPORT}"), &endpoints).is_err());
    assert!(parse_sta(&REPORT.replacen("(Path is unconstrained)", "No paths found.", 1), &endpoints).is_err());
    assert!(parse_sta("", &endpoints).is_err());
}

// ---------------------------------------------------------------------------
// Mapped netlist
// ---------------------------------------------------------------------------

const MAPPED: &str = "module top(clk, d, q);
  input clk;
  wire clk;
  input [1:0] d;
  wire [1:0] d;
  output q;
  wire q;
  wire n1;
  sg13g2_inv_1 g1 (
    .A(d[1]),
    .Y(n1)
  );
endmodule
";

#[test]
fn mapped_netlist_is_read() {
    let netlist = read_mapped(MAPPED).unwrap();
    assert_eq!(netlist.inputs, ["clk", "d[0]", "d[1]"]);
    assert_eq!(netlist.outputs, ["q"]);
    assert_eq!(netlist.instances.len(), 1);
    assert_eq!(netlist.instances[0].pins["A"], "d[1]");
}

#[test]
fn garbled_mapped_netlist_fails() {
    assert!(read_mapped(&MAPPED.replace("  wire n1;\n", "  assign q = n1;\n")).is_err());
    assert!(read_mapped(&MAPPED.replace(".A(d[1]),", ".A d[1],")).is_err());
    assert!(read_mapped(&MAPPED.replace("  );\n", "")).is_err());
    assert!(read_mapped(&MAPPED.replace("sg13g2_inv_1 g1 (", "sg13g2_inv_1 (")).is_err());
    assert!(read_mapped("module top(a);\n  input a;\nendmodule\n").is_err());
}

#[test]
fn pin_order_is_read_and_garbled_order_fails() {
    let orders = read_pin_order("/* x */\nmodule sg13g2_nand2_1(A, B, Y);\n  input A;\nendmodule\nmodule sg13g2_inv_1(A,\n  Y);\nendmodule\n").unwrap();
    assert_eq!(orders["sg13g2_nand2_1"], ["A", "B", "Y"]);
    assert_eq!(orders["sg13g2_inv_1"], ["A", "Y"]);
    assert!(read_pin_order("module sg13g2_inv_1(A, Y\nendmodule\n").is_err());
    assert!(read_pin_order("").is_err());
}

// ---------------------------------------------------------------------------
// Sensitisation
// ---------------------------------------------------------------------------

// Register a through a NAND with register b into register c: a falling moves
// the NAND's output up only while b is high
const NAND_STAGE: &str = "module top(clk, rst_n, a_in, b_in, c);
  input clk;
  input rst_n;
  input a_in;
  input b_in;
  output c;
  sg13g2_dfrbp_1 ra (
    .CLK(clk),
    .D(a_in),
    .Q(a),
    .Q_N(an),
    .RESET_B(rst_n)
  );
  sg13g2_dfrbp_1 rb (
    .CLK(clk),
    .D(b_in),
    .Q(b),
    .Q_N(bn),
    .RESET_B(rst_n)
  );
  sg13g2_nand2_1 g (
    .A(a),
    .B(b),
    .Y(y)
  );
  sg13g2_dfrbp_1 rc (
    .CLK(clk),
    .D(y),
    .Q(c),
    .Q_N(cn),
    .RESET_B(rst_n)
  );
endmodule
";

fn nand_path(side: &str) -> TimedPath {
    let point = |pin: &str, edge, time_ns| PathPoint { pin: pin.to_string(), edge, time_ns, slew_ns: 0.05 };
    TimedPath {
        endpoint: "rc/D".to_string(),
        edge: Edge::Rise,
        arrival_ns: 0.25,
        points: vec![
            point("ra/CLK", Edge::Rise, 0.0),
            point("ra/Q", Edge::Fall, 0.2),
            point(&format!("g/{side}"), Edge::Fall, 0.2),
            point("g/Y", Edge::Rise, 0.25),
            point("rc/D", Edge::Rise, 0.25),
        ],
    }
}

#[test]
fn side_input_is_held_at_its_passing_level() {
    let library = read_path_library(Path::new(SAMPLE)).unwrap();
    let netlist = read_mapped(NAND_STAGE).unwrap();
    let stimulus = sensitise(&nand_path("A"), &netlist, &library).unwrap();
    assert_eq!(stimulus.launch, "ra");
    assert_eq!(stimulus.before, BTreeMap::from([("ra".to_string(), true), ("rb".to_string(), true)]));
    assert_eq!(stimulus.after, BTreeMap::from([("ra".to_string(), false), ("rb".to_string(), true)]));

    let levels = net_levels(&netlist, &library, &stimulus.after).unwrap();
    assert!(levels["y"]);
    assert!(!levels["an"] == levels["a"]);
}

#[test]
fn path_that_no_state_moves_fails() {
    let library = read_path_library(Path::new(SAMPLE)).unwrap();

    // Both NAND inputs from the launching register through Q and Q_N
    let netlist = read_mapped(&NAND_STAGE.replace(".B(b),", ".B(an),")).unwrap();
    let message = sensitise(&nand_path("A"), &netlist, &library).unwrap_err().to_string();
    assert!(message.contains("no state"), "{message}");

    // A path through a pin that the launching register does not reach
    let netlist = read_mapped(NAND_STAGE).unwrap();
    assert!(sensitise(&nand_path("B"), &netlist, &library).is_err());
}

// A path with a pin left out does not follow the mapped netlist
#[test]
fn path_with_a_dropped_pin_fails() {
    let library = read_path_library(Path::new(SAMPLE)).unwrap();
    let netlist = read_mapped(NAND_STAGE).unwrap();
    let mut path = nand_path("A");
    path.points.remove(2);
    let message = sensitise(&path, &netlist, &library).unwrap_err().to_string();
    assert!(message.contains("does not follow"), "{message}");
}

// A register that stores its pin through parentheses is loaded; one that
// stores it inverted is refused when used
#[test]
fn stored_pin_is_read_from_next_state() {
    let text = std::fs::read_to_string(SAMPLE).unwrap();
    assert!(text.contains("next_state : \"D\" ;"));
    let folder = tempfile::tempdir().unwrap();
    let path = folder.path().join("a.lib");
    std::fs::write(&path, text.replace("next_state : \"D\" ;", "next_state : \"(D)\" ;")).unwrap();
    let library = read_path_library(&path).unwrap();
    let cell = &library.cells["sg13g2_dfrbp_1"];
    assert!(cell.refused.is_none());
    assert_eq!(cell.register.as_ref().unwrap().data, "D");

    std::fs::write(&path, text.replace("next_state : \"D\" ;", "next_state : \"!D\" ;")).unwrap();
    assert!(read_path_library(&path).unwrap().cells["sg13g2_dfrbp_1"].refused.is_some());
}

// A launching register loaded through logic cannot be set by the bench
#[test]
fn register_loaded_through_logic_fails() {
    let library = read_path_library(Path::new(SAMPLE)).unwrap();
    let netlist = read_mapped(&NAND_STAGE.replace(".D(a_in),", ".D(y),")).unwrap();
    assert!(sensitise(&nand_path("A"), &netlist, &library).is_err());
}

#[test]
fn missing_or_garbled_library_fails() {
    let folder = tempfile::tempdir().unwrap();
    let message = read_path_library(&folder.path().join("absent.lib")).unwrap_err().to_string();
    assert!(message.contains("absent.lib"), "{message}");

    let text = std::fs::read_to_string(SAMPLE).unwrap();
    let nokit = folder.path().join("nokit.lib");
    std::fs::write(&nokit, text.replace("default_operating_conditions : tt_1p20V_125C", "default_operating_conditions : nokit")).unwrap();
    assert!(read_path_library(&nokit).is_err());

    let cut = folder.path().join("cut.lib");
    std::fs::write(&cut, &text[..text.len() / 2]).unwrap();
    assert!(read_path_library(&cut).is_err());
}

// ---------------------------------------------------------------------------
// Bench results
// ---------------------------------------------------------------------------

fn bench_log(before: f64, arrival: f64, last: f64, after: f64) -> btikit::runner::Results {
    let log = format!("launch = 4.0e-09\nbefore1 = {before}\narrival1 = {arrival}\nlast1 = {last}\nafter1 = {after}\n");
    let names: Vec<String> = ["launch", "before1", "arrival1", "last1", "after1"].iter().map(|name| name.to_string()).collect();
    btikit::runner::parse_log(&log, &names).unwrap()
}

#[test]
fn bench_arrival_is_taken_from_the_clock() {
    let measured = [("q".to_string(), Edge::Rise)];
    let arrival = spice_arrival(&bench_log(0.001, 4.25e-9, 4.25e-9, 1.199), &measured, 1.2).unwrap();
    assert!((arrival - 0.25).abs() < 1e-9, "{arrival}");
}

// A second crossing of the same sense, a net that does not reach its rail,
// and a net that moves the other way each fail
#[test]
fn glitch_rail_miss_or_opposite_edge_fails() {
    let rising = [("q".to_string(), Edge::Rise)];
    assert!(spice_arrival(&bench_log(0.001, 4.25e-9, 4.40e-9, 1.199), &rising, 1.2).is_err());
    assert!(spice_arrival(&bench_log(0.001, 4.25e-9, 4.25e-9, 1.079), &rising, 1.2).is_err());
    assert!(spice_arrival(&bench_log(0.121, 4.25e-9, 4.25e-9, 1.199), &rising, 1.2).is_err());
    assert!(spice_arrival(&bench_log(1.199, 4.25e-9, 4.25e-9, 0.001), &rising, 1.2).is_err());

    // Just inside the rails
    assert!(spice_arrival(&bench_log(0.119, 4.25e-9, 4.25e-9, 1.081), &rising, 1.2).is_ok());
    let falling = [("q".to_string(), Edge::Fall)];
    assert!(spice_arrival(&bench_log(1.199, 4.25e-9, 4.25e-9, 0.001), &falling, 1.2).is_ok());
    assert!(spice_arrival(&bench_log(0.001, 4.25e-9, 4.25e-9, 1.199), &falling, 1.2).is_err());
}

// ---------------------------------------------------------------------------
// Benches in ngspice
// ---------------------------------------------------------------------------

// The longest path of the sample design simulated at the benches' step and
// at a 1 ps maximum step, and the same path launched on the opposite edge
// of Q, which must give a different arrival
#[test]
fn path_holds_at_a_finer_step_and_differs_on_the_opposite_edge() {
    let folder = tempfile::tempdir().unwrap();
    let (kit, mapped) = mapped_sample(folder.path());
    let path = mapped.paths.iter().max_by(|a, b| a.arrival_ns.total_cmp(&b.arrival_ns)).unwrap().clone();
    let stimulus = sensitise(&path, &mapped.netlist, &mapped.library).unwrap();

    let mut opposite = path.clone();
    opposite.edge = flipped(path.edge);
    for point in opposite.points.iter_mut().skip(1) {
        point.edge = flipped(point.edge);
    }
    let swapped = Stimulus { launch: stimulus.launch.clone(), before: stimulus.after.clone(), after: stimulus.before.clone() };

    let jobs = vec![
        path_job(&kit, &mapped, &path, &stimulus, MAX_STEP, "own").unwrap(),
        path_job(&kit, &mapped, &path, &stimulus, 1e-12, "fine").unwrap(),
        path_job(&kit, &mapped, &opposite, &swapped, MAX_STEP, "opposite").unwrap(),
    ];
    let results = Runner::new(&kit, folder.path().join("runs"), 3).run_all(&jobs).unwrap();
    let vdd = mapped.library.corner.vdd;
    let own = spice_arrival(&results[0], &measured_nets(&mapped, &path).unwrap(), vdd).unwrap();
    let fine = spice_arrival(&results[1], &measured_nets(&mapped, &path).unwrap(), vdd).unwrap();
    let other = spice_arrival(&results[2], &measured_nets(&mapped, &opposite).unwrap(), vdd).unwrap();
    println!("{}: {own:.5} ns, at 1 ps {fine:.5} ns, opposite edge {other:.5} ns, OpenSTA {:.5} ns", path.label(), path.arrival_ns);

    assert!((own - fine).abs() <= 0.01 * fine, "{own} ns against {fine} ns at 1 ps");
    assert!(within_limit(error_pct(path.arrival_ns, own).unwrap()));
    assert!((other - own).abs() > 0.03 * own, "the opposite edge gives {other} ns against {own} ns");

    // Measured on the own edges, the opposite launch moves no net as timed
    assert!(spice_arrival(&results[2], &measured_nets(&mapped, &path).unwrap(), vdd).is_err());

    // The clock's transition reached the launching pin in OpenSTA
    assert!(mapped.paths.iter().all(|path| (path.points[0].slew_ns - 0.05).abs() < 1e-9));
}

// A cell whose Yosys pins differ from its netlist's ports gets no bench
#[test]
fn pin_order_that_differs_from_the_netlist_fails() {
    let folder = tempfile::tempdir().unwrap();
    let (kit, mut mapped) = mapped_sample(folder.path());
    let path = mapped.paths[0].clone();
    let stimulus = sensitise(&path, &mapped.netlist, &mapped.library).unwrap();
    assert_eq!(mapped.pin_order["sg13g2_inv_1"], ["A", "Y"]);
    mapped.pin_order.insert("sg13g2_inv_1".to_string(), vec!["AN".to_string(), "Y".to_string()]);
    let message = path_job(&kit, &mapped, &path, &stimulus, MAX_STEP, "renamed").unwrap_err().to_string();
    assert!(message.contains("sg13g2_inv_1"), "{message}");
}

// Every cell_rise and cell_fall value of a library text multiplied by the factor
fn slowed(text: &str, factor: f64) -> String {
    let mut out = String::new();
    let mut in_delay = false;
    let mut in_values = false;
    for line in text.lines() {
        let trimmed = line.trim_start();
        if trimmed.starts_with("cell_rise (") || trimmed.starts_with("cell_fall (") {
            in_delay = true;
        }
        if in_delay && trimmed.starts_with("values (") {
            in_values = true;
        }
        if in_values {
            let (head, rest) = line.split_once('"').unwrap();
            let (numbers, tail) = rest.split_once('"').unwrap();
            let scaled: Vec<String> = numbers.split(',').map(|number| format!("{}", number.trim().parse::<f64>().unwrap() * factor)).collect();
            out += &format!("{head}\"{}\"{tail}\n", scaled.join(", "));
            if tail.contains(')') {
                in_values = false;
                in_delay = false;
            }
            continue;
        }
        out += line;
        out.push('\n');
    }
    out
}

// The sample library with every delay table 20 % slow: btikit paths must
// write its report and then fail, so that the gate can fail at all
#[test]
fn library_with_slow_delay_tables_fails_the_command() {
    let folder = tempfile::tempdir().unwrap();
    let text = std::fs::read_to_string(SAMPLE).unwrap();
    let slow_text = slowed(&text, 1.2);
    assert_ne!(slow_text, text);
    let slow = folder.path().join("slow.lib");
    std::fs::write(&slow, &slow_text).unwrap();

    let kit = Kit::from_env().unwrap();
    let netlists = folder.path().join("netlists");
    let cells: Vec<String> = CELLS.iter().map(|cell| cell.to_string()).collect();
    write_netlists(&kit, &corner("tt_1p20V_125C").unwrap(), &cells, None, &netlists).unwrap();

    // The library, the netlist folder and the report are named from the
    // scratch folder, outside the repository
    let output = Command::new(env!("CARGO_BIN_EXE_btikit"))
        .args(["paths", "slow.lib", "--netlists", "netlists", "--out", "paths.md", "-j", "4"])
        .current_dir(folder.path())
        .env("PDK", "ihp-sg13g2")
        .env("TMPDIR", "/tmp")
        .output()
        .unwrap();
    let stderr = String::from_utf8_lossy(&output.stderr);
    println!("{}", String::from_utf8_lossy(&output.stdout));
    assert!(!output.status.success());
    assert!(stderr.contains("4 of 4 paths miss the 10 % limit"), "{stderr}");
    let report = std::fs::read_to_string(folder.path().join("paths.md")).unwrap();
    assert!(report.contains("| miss |"), "{report}");
}

#[test]
fn missing_design_fails_and_names_it() {
    let folder = tempfile::tempdir().unwrap();
    let absent = folder.path().join("absent.v");
    let output = paths_command(folder.path(), &absent, "reg_paths", &[Path::new(SAMPLE)]);
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(!output.status.success());
    assert!(stderr.contains(&absent.display().to_string()), "{stderr}");
}

// ---------------------------------------------------------------------------
// Command
// ---------------------------------------------------------------------------

fn paths_command(folder: &Path, design: &Path, top: &str, libraries: &[&Path]) -> std::process::Output {
    Command::new(env!("CARGO_BIN_EXE_btikit"))
        .arg("paths")
        .args(libraries)
        .arg("--design")
        .arg(design)
        .args(["--top", top, "--out"])
        .arg(folder.join("paths.md"))
        .args(["-j", "1"])
        .env("PDK", "ihp-sg13g2")
        .env("TMPDIR", "/tmp")
        .output()
        .unwrap()
}

#[test]
fn unmapped_cell_fails_and_names_the_design() {
    let folder = tempfile::tempdir().unwrap();
    let design = std::path::absolute(case("latch_stage.v")).unwrap();
    let output = paths_command(folder.path(), &design, "latch_stage", &[Path::new(SAMPLE)]);
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(!output.status.success());
    assert!(stderr.contains("tests/cases/paths/latch_stage.v"), "{stderr}");
    assert!(stderr.contains("unmapped"), "{stderr}");
    assert!(!folder.path().join("paths.md").exists());
}

#[test]
fn missing_library_fails_and_names_it() {
    let folder = tempfile::tempdir().unwrap();
    let absent = folder.path().join("absent.lib");
    let output = paths_command(folder.path(), Path::new(DESIGN), "reg_paths", &[&absent]);
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(!output.status.success());
    assert!(stderr.contains(&absent.display().to_string()), "{stderr}");
    assert!(!folder.path().join("paths.md").exists());
}
