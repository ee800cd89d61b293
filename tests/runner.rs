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

#[test]
fn one_failure_among_many_fails_the_batch() {
    let folder = tempfile::tempdir().unwrap();
    let mut jobs: Vec<Job> = (0..4)
        .map(|index| Job::new(format!("ok{index}"), deck("meas tran tcross when v(a)=0.6 rise=1", ""), &["tcross"]))
        .collect();
    jobs.insert(2, Job::new("bad", deck("meas tran tcross when v(a)=0.6 rise=3", ""), &["tcross"]));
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
