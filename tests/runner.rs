// ---------------------------------------------------------------------------
// runner.rs    ngspice runner refuses every failed run
// ---------------------------------------------------------------------------

use btikit::kit::{Kit, corner};
use btikit::runner::{Job, Runner, parse_log};

fn deck(measure: &str, extra: &str) -> String {
    let corner = corner("typ_1p20V_25C").unwrap();
    let kit = Kit::from_env().unwrap();
    format!(
        "runner test\n{}vin a 0 pwl(0 0 1n 0 1.1n {{vdd}})\nr1 a 0 1k\n\
.control\nset num_threads=1\ntran 10p 2n\n{measure}\n{extra}\n.endc\n.end\n",
        corner.deck_header(&kit)
    )
}

fn runner(folder: &std::path::Path) -> Runner {
    Runner::new(&Kit::from_env().unwrap(), folder, 2)
}

#[test]
fn good_deck_gives_its_value() {
    let folder = tempfile::tempdir().unwrap();
    let job = Job::new("good", deck("meas tran tcross when v(a)=0.6 rise=1", ""), &["tcross"]);
    let value = runner(folder.path()).run(&job).unwrap().get("tcross").unwrap();
    assert!((value - 1.05e-9).abs() < 1e-12, "{value}");
}

#[test]
fn failed_measurement_fails() {
    let folder = tempfile::tempdir().unwrap();
    let job = Job::new("meas", deck("meas tran tcross when v(a)=0.6 rise=2", ""), &["tcross"]);
    let error = format!("{:#}", runner(folder.path()).run(&job).unwrap_err());
    assert!(error.contains("ngspice log line") && error.contains("rise=2 failed!"), "{error}");
    assert!(folder.path().join("w0/meas.log").is_file());
}

#[test]
fn ngspice_error_fails() {
    let folder = tempfile::tempdir().unwrap();
    let job = Job::new(
        "error",
        deck("meas tran tcross when v(a)=0.6 rise=1", "let broken = nofunction(3)"),
        &["tcross"],
    );
    let error = format!("{:#}", runner(folder.path()).run(&job).unwrap_err());
    assert!(error.contains("nofunction"), "{error}");
}

#[test]
fn missing_result_fails() {
    let folder = tempfile::tempdir().unwrap();
    let job = Job::new("silent", deck("meas tran tcross when v(a)=0.6 rise=1", ""), &["tcross", "tother"]);
    let error = runner(folder.path()).run(&job).unwrap_err();
    assert!(format!("{error:#}").contains("tother"), "{error:#}");
}

#[test]
fn deck_without_one_thread_is_refused() {
    let folder = tempfile::tempdir().unwrap();
    let text = deck("meas tran tcross when v(a)=0.6 rise=1", "").replace("set num_threads=1\n", "");
    let error = format!("{:#}", runner(folder.path()).run(&Job::new("threads", text, &["tcross"])).unwrap_err());
    assert!(error.contains("num_threads"), "{error}");
}

// Four runs that measure their crossing, with one whose meas fails at the
// given place
fn good_jobs_and_a_bad_one(place: usize) -> Vec<Job> {
    let mut jobs: Vec<Job> = (0..4)
        .map(|index| Job::new(format!("ok{index}"), deck("meas tran tcross when v(a)=0.6 rise=1", ""), &["tcross"]))
        .collect();
    jobs.insert(place, Job::new("bad", deck("meas tran tcross when v(a)=0.6 rise=3", ""), &["tcross"]));
    jobs
}

#[test]
fn one_failure_among_many_fails_the_batch() {
    let folder = tempfile::tempdir().unwrap();
    let jobs = good_jobs_and_a_bad_one(2);
    let error = format!("{:#}", runner(folder.path()).run_all(&jobs).unwrap_err());
    assert!(error.contains("run bad failed"), "{error}");
}

#[test]
fn log_parsing() {
    let names = vec!["tpd".to_string()];
    let parsed = parse_log("tpd               =  7.445884e-11 targ=  1.1e-09 trig=  1.025541e-09\n", &names).unwrap();
    assert_eq!(parsed.get("tpd").unwrap(), 7.445884e-11);
    assert!(parse_log("tpd = nan\n", &names).is_err());
    assert!(parse_log("tpd = 1e-9\nError: something\n", &names).is_err());
    assert!(parse_log("tpd = garbled\n", &names).is_err());
    assert!(parse_log("Doing analysis at TEMP = 25\n", &names).is_err());
}

// A result line carries its value and at most the pairs that meas prints;
// anything else after the value is refused
#[test]
fn result_line_with_trailing_text_is_refused() {
    let names = vec!["tpd".to_string()];
    for line in ["tpd = 7.4e-11 targ= 1.1e-09 trig= 1.0e-09", "tpd = 7.4e-11 at= 2e-9", "tpd = 7.4e-11 from= 1e-9 to= 2e-9", "tpd = 7.4e-11"] {
        assert_eq!(parse_log(&format!("{line}\n"), &names).unwrap().get("tpd").unwrap(), 7.4e-11, "{line}");
    }
    for line in [
        "tpd = 7.4e-11 ps",
        "tpd = 7.4e-11 targ=",
        "tpd = 7.4e-11 targ= late trig= 1e-9",
        "tpd = 7.4e-11 2",
        "tpd = 1 0",
        "tpd = 1 to= 2",
        "tpd = 1 at= 1 at= 2",
        "tpd = 1 trig= 1 targ= 2",
        "tpd = 1 at= 1e-9 with= 2e-9",
    ] {
        let error = parse_log(&format!("{line}\n"), &names).err().unwrap_or_else(|| panic!("{line} was read"));
        assert!(error.to_string().contains("trailing text"), "{line}: {error}");
    }
}

// An optional result is read where it is printed and may be missing; a
// required one may not.
#[test]
fn optional_results_are_read_but_not_required() {
    let names = vec!["a".to_string()];
    let optional = vec!["b".to_string()];
    let both = btikit::runner::parse_log_with("a = 1\nb = 2\nc = 3\n", &names, &optional).unwrap();
    assert_eq!(both.all("b"), &[2.0]);
    assert!(both.all("c").is_empty());
    assert!(btikit::runner::parse_log_with("a = 1\n", &names, &optional).unwrap().all("b").is_empty());
    assert!(btikit::runner::parse_log_with("b = 2\n", &names, &optional).is_err());
    assert!(btikit::runner::parse_log_with("a = 1\nb = 2x\n", &names, &optional).is_err());
}

// ---------------------------------------------------------------------------
// Aborts at a stop
// ---------------------------------------------------------------------------

fn abort_log(stops: &[&str], abort_time: &str, aborted_lines: usize) -> String {
    let mut log = String::new();
    for stop in stops {
        log.push_str(&format!("c_stop = {stop}\nNo. of Data Rows : 509\nm_high              =  9.9e-01 at=  1.16e-09\n"));
    }
    log.push_str("c_point = 1\n");
    log.push_str(&format!("doAnalyses: TRAN:  Timestep too small; time = {abort_time}, timestep = 6.25e-24: trouble with node \"vvdd#branch\"\n\n\n"));
    for _ in 0..aborted_lines {
        log.push_str("tran simulation(s) aborted\n");
    }
    log
}

fn names(list: &[&str]) -> Vec<String> {
    list.iter().map(|name| name.to_string()).collect()
}

#[test]
fn abort_at_an_echoed_stop_is_taken() {
    let results = parse_log(&abort_log(&["4.69371E-09", "2.3772E-09"], "2.3772e-09", 1), &names(&["c_point"])).unwrap();
    assert_eq!(results.get("c_point").unwrap(), 1.0);
    assert_eq!(btikit::runner::aborts_at_stops(&abort_log(&["2.3772E-09"], "2.3772e-09", 1)).unwrap(), 1);
}

#[test]
fn abort_just_inside_and_just_past_six_digits_of_a_stop() {
    // The same six digits written otherwise, then one unit of the sixth apart
    // in either direction
    assert!(parse_log(&abort_log(&["2.3772E-09"], "2.377200e-09", 1), &names(&["c_point"])).is_ok());
    for time in ["2.37721e-09", "2.37719e-09"] {
        let error = parse_log(&abort_log(&["2.37720E-09"], time, 1), &names(&["c_point"])).unwrap_err();
        assert!(format!("{error:#}").contains("no stop of the deck"), "{error:#}");
    }
}

// A transient that ended before its judged window did fails the run, even
// where its abort lies at another transient's stop
#[test]
fn transient_short_of_its_window_fails() {
    let log = abort_log(&["4.69371E-09", "2.3772E-09"], "2.3772e-09", 1).replace("c_point = 1\n", "c_short = 2.3772E-09\nc_point = 1\n");
    let error = parse_log(&log, &names(&["c_point"])).unwrap_err();
    assert!(format!("{error:#}").contains("before the end of its judged window"), "{error:#}");
}

#[test]
fn abort_off_every_stop_fails() {
    for stops in [&["4.69371E-09", "2.3773E-09"][..], &["2.3771E-09"][..]] {
        let error = parse_log(&abort_log(stops, "2.3772e-09", 1), &names(&["c_point"])).unwrap_err();
        assert!(format!("{error:#}").contains("no stop of the deck"), "{error:#}");
    }
}

#[test]
fn abort_in_a_deck_without_stops_fails() {
    let error = parse_log(&abort_log(&[], "2.3772e-09", 1), &names(&["c_point"])).unwrap_err();
    assert!(format!("{error:#}").contains("no stop of the deck"), "{error:#}");
}

#[test]
fn aborted_lines_must_match_the_aborts_at_stops() {
    for lines in [0, 2] {
        let error = parse_log(&abort_log(&["2.3772E-09"], "2.3772e-09", lines), &names(&["c_point"])).unwrap_err();
        assert!(format!("{error:#}").contains("aborted transients against"), "{error:#}");
    }
    // An aborted line with no abort before it
    let log = "c_stop = 2.3772E-09\nc_point = 1\ntran simulation(s) aborted\n";
    assert!(parse_log(log, &names(&["c_point"])).is_err());
}

#[test]
fn garbled_stop_or_abort_time_fails() {
    let error = parse_log(&abort_log(&["2.3772E-0x"], "2.3772e-09", 1), &names(&["c_point"])).unwrap_err();
    assert!(format!("{error:#}").contains("c_stop is not a number"), "{error:#}");
    let error = parse_log(&abort_log(&["-2.3772E-09"], "2.3772e-09", 1), &names(&["c_point"])).unwrap_err();
    assert!(format!("{error:#}").contains("not a positive time"), "{error:#}");
    let error = parse_log(&abort_log(&["2.3772E-09"], "soon", 1), &names(&["c_point"])).unwrap_err();
    assert!(format!("{error:#}").contains("without its time"), "{error:#}");
}

// The trial that stopped the derate run, through the runner: with the stops
// echoed it is read, and its samples reach the stop; without them the same
// abort fails the run, so the case does abort
fn abort_deck(echoed: bool) -> String {
    let kit = Kit::from_env().unwrap();
    let text = std::fs::read_to_string("tests/cases/runner/abort_at_stop.sp").unwrap();
    let text = text
        .replace("@header@", corner("tt_1p20V_125C").unwrap().deck_header(&kit).trim_end())
        .replace("@netlist@", &kit.stdcell_spice().display().to_string());
    if echoed { text } else { text.lines().filter(|line| !line.starts_with("echo \"c_stop")).map(|line| format!("{line}\n")).collect() }
}

#[test]
fn real_abort_at_the_stop_is_read_with_its_samples() {
    let folder = tempfile::tempdir().unwrap();
    let job = Job::new("abort", abort_deck(true), &["c_last", "m_high"]);
    let results = runner(folder.path()).run(&job).unwrap();
    let log = std::fs::read_to_string(folder.path().join("w0/abort.log")).unwrap();
    assert_eq!(btikit::runner::aborts_at_stops(&log).unwrap(), 1, "{log}");
    let last = results.all("c_last");
    assert_eq!(last.len(), 2);
    assert!((last[0] - 2.3772e-9).abs() < 1e-15 && (last[1] - 2.3773e-9).abs() < 1e-15, "{last:?}");
    // The pulse clears Q, as in the derate run's log: y = 1 - v(Q)/VDD stays
    // above 0.9 after it
    assert!(results.get("m_high").unwrap() > 0.9);

    let folder = tempfile::tempdir().unwrap();
    let job = Job::new("abort", abort_deck(false), &["c_last"]);
    let error = format!("{:#}", runner(folder.path()).run(&job).unwrap_err());
    assert!(error.contains("no stop of the deck"), "{error}");
}

// run_each runs every job past a failure and returns each outcome in order
#[test]
fn run_each_keeps_going_past_a_failure() {
    let folder = tempfile::tempdir().unwrap();
    let jobs = good_jobs_and_a_bad_one(1);
    let outcomes = runner(folder.path()).run_each(&jobs).unwrap();
    assert_eq!(outcomes.len(), 5);
    for (number, outcome) in outcomes.iter().enumerate() {
        match (number, outcome) {
            (1, Err(error)) => assert!(format!("{error:#}").contains("run bad failed"), "{error:#}"),
            (1, Ok(_)) => panic!("the failing run gave results"),
            (_, Ok(results)) => assert!((results.get("tcross").unwrap() - 1.05e-9).abs() < 1e-12),
            (_, Err(error)) => panic!("run {number} failed: {error:#}"),
        }
    }
}
