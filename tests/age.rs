// ---------------------------------------------------------------------------
// age.rs    end-of-life shift file of the aged corner
// ---------------------------------------------------------------------------

use btikit::fit::age::{AGE_LOGS, age_command, aged_shifts, check_table_corner, end_of_life, repository_path, shift_path};
use btikit::fit::law::{LIFETIME_S, Law};
use btikit::fit::solve::{FitSet, Fitted, LawKind, Outcome, Ranking};
use btikit::kit::{Corner, corner};
use btikit::netlist::{ShiftFile, Stress};
use btikit::ring::RING_CORNER;
use btikit::ring::table::table_path;
use std::path::{Path, PathBuf};

fn committed_logs() -> Vec<PathBuf> {
    AGE_LOGS.iter().map(PathBuf::from).collect()
}

fn table() -> PathBuf {
    PathBuf::from(table_path(RING_CORNER))
}

// Error chain of a refused run, which must name the given text
fn refusal(logs: &[PathBuf], named: &str) -> String {
    let error = aged_shifts(logs, &table()).expect_err("a faulty log was aged");
    let message = format!("{error:#}");
    assert!(message.contains(named), "error does not name {named}: {message}");
    message
}

// Scratch folder under target/, so that its logs can be given relative to the
// repository root
fn scratch() -> tempfile::TempDir {
    tempfile::Builder::new().prefix("age").tempdir_in("target").unwrap()
}

// The one law of a fit set, ranked best
fn fits_of(kind: LawKind, law: Law) -> FitSet {
    let fitted = Fitted { kind, law, rss: 1.0, aicc: 0.0, exponent_interval: None };
    FitSet { records: 47, outcomes: vec![Outcome::Fitted(fitted)], ranking: Some(Ranking { best: kind, margin: None }) }
}

// Number after "NAME = " in the words of a law, fractions included
fn parameter(law: &str, name: &str) -> f64 {
    let text = law.split(&format!("{name} = ")).nth(1).unwrap().split([' ', ',']).next().unwrap();
    match text.split_once('/') {
        Some((numerator, denominator)) => numerator.parse::<f64>().unwrap() / denominator.parse::<f64>().unwrap(),
        None => text.parse().unwrap(),
    }
}

// ---------------------------------------------------------------------------
// Committed shift file
// ---------------------------------------------------------------------------

// A t^n worked out from the parameters that the file states, by exp(n ln t)
// rather than the powf of Law::shift_mv.
#[test]
fn end_of_life_shift_by_hand() {
    let file = ShiftFile::read(&shift_path().unwrap()).unwrap();
    assert_eq!(file.lifetime_s, Some(3.156e8));
    for entry in &file.stress {
        let law = entry.law.as_deref().unwrap();
        assert!(law.starts_with("power law A t^n"), "{law}");
        let (amplitude, exponent) = (parameter(law, "A"), parameter(law, "n"));
        let by_hand = amplitude * (exponent * 3.156e8_f64.ln()).exp();
        println!("{:?}: A = {amplitude:e} mV, n = {exponent}, A t^n = {by_hand} mV, file {} mV", entry.kind, entry.shift_mv);
        assert!((by_hand - entry.shift_mv).abs() <= 1e-9 * entry.shift_mv, "{by_hand} against {}", entry.shift_mv);
    }
}

#[test]
fn shift_file_is_up_to_date() {
    let committed = shift_path().unwrap();
    let folder = tempfile::tempdir().unwrap();
    let out = folder.path().join("shift.toml");
    let file = age_command(&committed_logs(), &table(), &out, "btikit age").unwrap();
    let kinds: Vec<Stress> = file.stress.iter().map(|entry| entry.kind).collect();
    assert_eq!(kinds, [Stress::Nbti, Stress::Pbti]);
    assert_eq!(
        std::fs::read_to_string(&out).unwrap(),
        std::fs::read_to_string(&committed).unwrap(),
        "{} is stale; write it again with btikit age",
        committed.display()
    );
    assert_eq!(corner("tt_1p20V_125C_bti10y").unwrap().shift_file, Some("models/shift_tt_1p20V_125C_bti10y.toml"));
}

// ---------------------------------------------------------------------------
// Limits
// ---------------------------------------------------------------------------

#[test]
fn shift_below_zero_is_refused() {
    let at_zero = fits_of(LawKind::TrapDetrap, Law::TrapDetrap { intercept_mv: -LIFETIME_S.ln(), slope_mv: 1.0 });
    assert!(end_of_life(&at_zero, "zero.csv").unwrap_err().to_string().contains("zero.csv"));
    let just_above = fits_of(LawKind::TrapDetrap, Law::TrapDetrap { intercept_mv: -LIFETIME_S.ln() + 1e-9, slope_mv: 1.0 });
    assert!(end_of_life(&just_above, "above.csv").unwrap().1 > 0.0);
    let below = fits_of(LawKind::TrapDetrap, Law::TrapDetrap { intercept_mv: -LIFETIME_S.ln() - 1e-9, slope_mv: 1.0 });
    assert!(end_of_life(&below, "below.csv").unwrap_err().to_string().contains("below.csv"));
    let infinite = fits_of(LawKind::PowerFree, Law::power(f64::INFINITY, 0.2));
    assert!(end_of_life(&infinite, "infinite.csv").unwrap_err().to_string().contains("infinite.csv"));
}

#[test]
fn log_without_a_fitting_law_is_refused() {
    let reason = "test".to_string();
    let outcomes = vec![Outcome::NotFitting { kind: LawKind::PowerSixth, reason }];
    let fits = FitSet { records: 47, outcomes, ranking: None };
    assert!(end_of_life(&fits, "none.csv").unwrap_err().to_string().contains("none.csv"));
}

#[test]
fn stress_voltage_off_the_corner_is_refused() {
    let folder = scratch();
    let root = std::env::current_dir().unwrap();
    let log = folder.path().strip_prefix(&root).unwrap().join("nor_nbti.csv");
    let text = std::fs::read_to_string(AGE_LOGS[0]).unwrap();
    assert!(text.contains("# stress_v = 1.2\n"));
    std::fs::write(&log, text.replace("# stress_v = 1.2\n", "# stress_v = 1.2000000001\n")).unwrap();
    let message = refusal(&[log.clone(), PathBuf::from(AGE_LOGS[1])], &log.display().to_string());
    assert!(message.contains("1.2000000001 V"), "{message}");
    refusal(&[PathBuf::from("tests/cases/logs/nor_nbti_l1x_1p3v.csv")], "nor_nbti_l1x_1p3v.csv");
}

#[test]
fn nostr_log_and_one_stress_twice_or_never_are_refused() {
    refusal(&[PathBuf::from("tests/cases/logs/nor_nostr_m1x_1p2v.csv")], "nor_nostr_m1x_1p2v.csv");
    let twice = [PathBuf::from(AGE_LOGS[1]), PathBuf::from(AGE_LOGS[1])];
    refusal(&twice, "a second pbti log");
    refusal(&[PathBuf::from(AGE_LOGS[0])], "no pbti log");
    refusal(&[], "no nbti log");
}

#[test]
fn log_outside_the_repository_is_refused() {
    let absolute = std::fs::canonicalize(AGE_LOGS[0]).unwrap();
    assert!(repository_path(&absolute).is_err());
    assert!(repository_path(Path::new("../main/tests/cases/logs/nor_nbti_m1x_1p2v.csv")).is_err());
    assert_eq!(repository_path(Path::new("./tests/cases/logs/x.csv")).unwrap(), "tests/cases/logs/x.csv");
}

#[test]
fn ring_table_off_the_corner_is_refused() {
    let aged = corner("tt_1p20V_125C_bti10y").unwrap();
    check_table_corner(&corner(RING_CORNER).unwrap(), &aged).unwrap();
    let warmer = Corner { temp_c: 125.000001, ..corner(RING_CORNER).unwrap() };
    assert!(check_table_corner(&warmer, &aged).is_err());
    assert!(check_table_corner(&corner("typ_1p20V_25C").unwrap(), &aged).is_err());
}

// ---------------------------------------------------------------------------
// Faulty logs
// ---------------------------------------------------------------------------

#[test]
fn missing_log_is_named() {
    refusal(&[PathBuf::from("tests/cases/logs/missing.csv")], "tests/cases/logs/missing.csv");
}

#[test]
fn garbled_logs_are_named() {
    let mut count = 0;
    for entry in std::fs::read_dir("tests/cases/logs/garbled").unwrap() {
        let path = entry.unwrap().path();
        refusal(&[path.clone(), PathBuf::from(AGE_LOGS[1])], &path.display().to_string());
        count += 1;
    }
    assert!(count > 0, "no garbled log found");
}

// Two laws within the AICc margin: the greater ten-year shift is taken in
// either order of the outcomes; a law past the margin is not a candidate.
#[test]
fn undistinguished_ranking_takes_the_greater_shift() {
    let sixth = Fitted { kind: LawKind::PowerSixth, law: Law::power(0.1, 1.0 / 6.0), rss: 1.0, aicc: 0.0, exponent_interval: None };
    let free = |aicc: f64| Fitted { kind: LawKind::PowerFree, law: Law::power(0.06, 0.2), rss: 1.0, aicc, exponent_interval: None };
    let greater = Law::power(0.06, 0.2).shift_mv(LIFETIME_S);
    assert!(greater > Law::power(0.1, 1.0 / 6.0).shift_mv(LIFETIME_S));
    for free_first in [false, true] {
        for (aicc, expected) in [(1.99, greater), (2.01, Law::power(0.1, 1.0 / 6.0).shift_mv(LIFETIME_S))] {
            let mut outcomes = vec![Outcome::Fitted(sixth.clone()), Outcome::Fitted(free(aicc))];
            if free_first {
                outcomes.reverse();
            }
            let fits = FitSet { records: 47, outcomes, ranking: Some(Ranking { best: LawKind::PowerSixth, margin: Some(aicc) }) };
            assert_eq!(end_of_life(&fits, "two.csv").unwrap().1, expected, "AICc margin {aicc}, free law first {free_first}");
        }
    }
}
