// ---------------------------------------------------------------------------
// fit.rs    log inversion, ageing-law fits and synthetic logs
// ---------------------------------------------------------------------------

use btikit::fit::check::{
    HELD_OUT_S, LAW_PLAYBACK_LIMIT, LawPlaybackRow, NBTI_AGREEMENT, NBTI_SHIFT_MV, NbtiRun, allowance, count_delta_f,
    held_out_fit, judge_law_playback, law_playback, nbti_run,
};
use btikit::fit::invert::{check_conditions, invert_log, log_device, reference_at};
use btikit::fit::law::{LIFETIME_S, Law, LawForm, QUARTER, REFERENCE_TIME_S, SIXTH};
use btikit::fit::log::{FrequencyLog, LogStress, Record, SourceLines};
use btikit::fit::recovery::{Recovery, SHIFT_TOLERANCE, judge_recovery, other_exponent};
use btikit::fit::report::analyse;
use btikit::fit::solve::{
    FitSet, Fitted, LawKind, Outcome, Ranking, aicc, fit_laws, rank, student_t,
};
use btikit::fit::synth::{
    CASE_FOLDER, CASES, Case, DRIFT_PAIR, NEAREST, PHASES, WINDOW_S, case, counted_at_phase, schedule, table_log,
};
use btikit::kit::{Kit, corner};
use btikit::netlist::{Device, Stress, stressed_device};
use btikit::ring::table::{TableFile, table_path};
use btikit::ring::{Point, RING_CORNER, fit_line, ring};
use btikit::vth::{MODEL_DIR, ReferenceFile, model_path};
use std::path::Path;

fn committed_table() -> TableFile {
    TableFile::read(Path::new(&table_path(RING_CORNER))).unwrap()
}

fn references() -> ReferenceFile {
    ReferenceFile::read(&model_path(Path::new(MODEL_DIR), &corner(RING_CORNER).unwrap())).unwrap()
}

fn committed_log(name: &str) -> FrequencyLog {
    FrequencyLog::read(&case(name).unwrap().path(Path::new(CASE_FOLDER))).unwrap()
}

fn close(value: f64, expected: f64, relative: f64) -> bool {
    (value - expected).abs() <= relative * expected.abs()
}

// ---------------------------------------------------------------------------
// Laws and end of life
// ---------------------------------------------------------------------------

// (3.156e8 / 2e5)^(1/6) = 1578^(1/6) = 3.4120692208726340, worked out to 40
// digits outside the project.
#[test]
fn end_of_life_shift_by_hand() {
    let law = Law::reaching(LawForm::Power(SIXTH), 1.946).unwrap();
    let end_of_life = law.shift_mv(LIFETIME_S);
    assert!(close(end_of_life, 1.946 * 3.412_069_220_872_634, 1e-9), "end of life {end_of_life} mV");
    assert!(close(law.shift_mv(REFERENCE_TIME_S), 1.946, 1e-12));

    // 3.156e8^(1/6) = 26.092928993204774
    let unit = Law::power(1.0, SIXTH);
    assert!(close(unit.shift_mv(LIFETIME_S), 26.092_928_993_204_774, 1e-9), "{}", unit.shift_mv(LIFETIME_S));
}

#[test]
fn offset_is_left_out_of_the_shift() {
    let law = Law::Power { offset_mv: 0.5, amplitude_mv: 2.0, exponent: 0.5 };
    assert_eq!(law.shift_mv(100.0), 20.0);
    assert_eq!(law.curve_mv(100.0), 20.5);
    let log = Law::TrapDetrap { intercept_mv: 1.0, slope_mv: 2.0 };
    assert!(close(log.shift_mv(std::f64::consts::E), 3.0, 1e-15));
}

#[test]
fn law_of_no_positive_shift_is_refused() {
    assert!(Law::reaching(LawForm::Power(SIXTH), 0.0).is_err());
    assert!(Law::reaching(LawForm::TrapDetrap, -1.0).is_err());
    assert!(Law::reaching(LawForm::Power(SIXTH), f64::NAN).is_err());
}

// ---------------------------------------------------------------------------
// Statistics by hand
// ---------------------------------------------------------------------------

#[test]
fn straight_line_by_hand() {
    // (0, 1), (1, 3), (2, 5) and (3, 8): Sxx = 5, Sxy = 11.5, so the slope is
    // 2.3 and the intercept 4.25 - 2.3 * 1.5 = 0.8
    let line = fit_line(&[0.0, 1.0, 2.0, 3.0], &[1.0, 3.0, 5.0, 8.0]).unwrap();
    assert!(close(line.slope, 2.3, 1e-12) && close(line.intercept, 0.8, 1e-12), "{line:?}");
    assert!(fit_line(&[1.0, 1.0, 1.0], &[1.0, 2.0, 3.0]).is_err());
    assert!(fit_line(&[1.0, 2.0], &[1.0, 2.0]).is_err());
    assert!(fit_line(&[1.0, 2.0, 3.0], &[1.0, 2.0]).is_err());
}

#[test]
fn aicc_by_hand() {
    // 10 ln(2/10) + 2*3 + 2*3*4/(10-3-1)
    let value = aicc(2.0, 10, 2).unwrap();
    assert!(close(value, 10.0 * 0.2f64.ln() + 6.0 + 4.0, 1e-12), "{value}");
    assert!(aicc(0.0, 10, 2).is_err());
    assert!(aicc(f64::NAN, 10, 2).is_err());
    assert!(aicc(1.0, 5, 3).is_err());
    assert!(aicc(1.0, 6, 3).is_ok());
}

// Printed tables of Student's t, 97.5 % point
#[test]
fn student_t_matches_printed_tables() {
    for (freedom, printed) in [(1, 12.706), (10, 2.228), (44, 2.015)] {
        let value = student_t(0.95, freedom).unwrap();
        assert!((value - printed).abs() < 6e-4, "{freedom}: {value}");
    }
    assert!(student_t(0.95, 0).is_err());
    assert!(student_t(1.0, 10).is_err());
}

fn fitted(kind: LawKind, aicc: f64) -> Outcome {
    Outcome::Fitted(Fitted { kind, law: Law::power(1.0, SIXTH), rss: 1.0, aicc, exponent_interval: None })
}

#[test]
fn ranking_picks_the_lowest_aicc_in_either_order() {
    let a = fitted(LawKind::PowerSixth, -10.0);
    let b = fitted(LawKind::TrapDetrap, -13.0);
    let not = Outcome::NotFitting { kind: LawKind::PowerFree, reason: "test".into() };
    for outcomes in [vec![a.clone(), b.clone(), not.clone()], vec![not.clone(), b.clone(), a.clone()]] {
        let ranking = rank(&outcomes).unwrap();
        assert_eq!(ranking.best, LawKind::TrapDetrap);
        assert!(close(ranking.margin.unwrap(), 3.0, 1e-12));
        assert!(ranking.distinguished());
    }
    assert!(rank(&[not]).is_none());
}

#[test]
fn margin_just_below_two_does_not_distinguish() {
    let ranking = rank(&[fitted(LawKind::PowerSixth, -10.0), fitted(LawKind::PowerQuarter, -11.99)]).unwrap();
    assert_eq!(ranking.best, LawKind::PowerQuarter);
    assert!(!ranking.distinguished());
    let ranking = rank(&[fitted(LawKind::PowerSixth, -10.0), fitted(LawKind::PowerQuarter, -12.01)]).unwrap();
    assert!(ranking.distinguished());
    assert!(Ranking { best: LawKind::PowerFree, margin: None }.distinguished());
}

// ---------------------------------------------------------------------------
// Fits of known curves
// ---------------------------------------------------------------------------

fn schedule_after_zero() -> Vec<f64> {
    schedule()[1..].to_vec()
}

// A small deterministic ripple so that no fit is exact
fn ripple(index: usize) -> f64 {
    [1.0, -2.0, 1.0, 0.5, -0.5][index % 5] * 1e-3
}

#[test]
fn free_power_law_recovers_either_stated_exponent() {
    let times = schedule_after_zero();
    for exponent in [SIXTH, QUARTER] {
        let shifts: Vec<f64> =
            times.iter().enumerate().map(|(i, &t)| 0.02 + 0.2 * t.powf(exponent) + ripple(i)).collect();
        let fits = fit_laws(&times, &shifts).unwrap();
        let free = fits.fitted(LawKind::PowerFree).unwrap();
        let n = free.law.exponent().unwrap();
        let (low, high) = fits.exponent_interval().unwrap();
        assert!((n - exponent).abs() < 2e-3 && low < exponent && exponent < high, "{exponent}: {n} in {low}..{high}");
        let other = other_exponent(exponent).unwrap();
        assert!(other < low || other > high);
    }
}

// The half-width is worked out again from a central-difference Jacobian and a
// 3 x 3 inverse by cofactors.
#[test]
fn interval_matches_a_second_calculation() {
    let times = schedule_after_zero();
    let shifts: Vec<f64> = times.iter().enumerate().map(|(i, &t)| 0.01 + 0.1 * t.powf(0.2) + ripple(i)).collect();
    let fits = fit_laws(&times, &shifts).unwrap();
    let free = fits.fitted(LawKind::PowerFree).unwrap();
    let Law::Power { offset_mv, amplitude_mv, exponent } = free.law else { panic!() };
    let parameters = [offset_mv, amplitude_mv, exponent];
    let model = |p: &[f64; 3], t: f64| p[0] + p[1] * t.powf(p[2]);

    let mut normal = [[0.0; 3]; 3];
    for &t in &times {
        let mut row = [0.0; 3];
        for (k, entry) in row.iter_mut().enumerate() {
            let step = 1e-6 * parameters[k].abs().max(1e-3);
            let (mut up, mut down) = (parameters, parameters);
            up[k] += step;
            down[k] -= step;
            *entry = (model(&up, t) - model(&down, t)) / (2.0 * step);
        }
        for i in 0..3 {
            for j in 0..3 {
                normal[i][j] += row[i] * row[j];
            }
        }
    }
    let m = normal;
    let determinant = m[0][0] * (m[1][1] * m[2][2] - m[1][2] * m[2][1]) - m[0][1] * (m[1][0] * m[2][2] - m[1][2] * m[2][0])
        + m[0][2] * (m[1][0] * m[2][1] - m[1][1] * m[2][0]);
    let inverse_22 = (m[0][0] * m[1][1] - m[0][1] * m[1][0]) / determinant;
    let rss: f64 = times.iter().zip(&shifts).map(|(&t, &y)| (model(&parameters, t) - y).powi(2)).sum();
    let half_width = 2.0154 * (rss / (times.len() - 3) as f64 * inverse_22).sqrt();

    let (low, high) = fits.exponent_interval().unwrap();
    assert_eq!(times.len() - 3, 44);
    assert!(close(0.5 * (high - low), half_width, 1e-3), "{} against {half_width}", 0.5 * (high - low));
}

#[test]
fn falling_trace_does_not_fit_and_is_no_error() {
    let times = schedule_after_zero();
    let shifts: Vec<f64> = times.iter().enumerate().map(|(i, &t)| -0.01 * t.powf(SIXTH) + ripple(i)).collect();
    let fits = fit_laws(&times, &shifts).unwrap();
    for outcome in &fits.outcomes {
        let Outcome::NotFitting { reason, .. } = outcome else { panic!("{outcome:?} fits a falling trace") };
        assert!(reason.contains("not positive"), "{reason}");
    }
    assert!(fits.ranking.is_none());
}

#[test]
fn bad_fit_input_fails() {
    let times = schedule_after_zero();
    let shifts = vec![0.1; times.len()];
    assert!(fit_laws(&times[..5], &shifts[..5]).is_err());
    assert!(fit_laws(&times, &shifts[1..]).is_err());
    let mut bad = shifts.clone();
    bad[3] = f64::NAN;
    assert!(fit_laws(&times, &bad).is_err());
    let mut zero_time = times.clone();
    zero_time[0] = 0.0;
    assert!(fit_laws(&zero_time, &shifts).is_err());
}

// ---------------------------------------------------------------------------
// Recovery verdict
// ---------------------------------------------------------------------------

fn power_set(exponent: f64, interval: (f64, f64), amplitude: f64) -> FitSet {
    let law = Law::Power { offset_mv: 0.0, amplitude_mv: amplitude, exponent };
    let free = Outcome::Fitted(Fitted { kind: LawKind::PowerFree, law, rss: 1.0, aicc: -5.0, exponent_interval: Some(interval) });
    let outcomes = vec![
        free,
        Outcome::NotFitting { kind: LawKind::PowerSixth, reason: "test".into() },
        Outcome::NotFitting { kind: LawKind::PowerQuarter, reason: "test".into() },
        Outcome::NotFitting { kind: LawKind::TrapDetrap, reason: "test".into() },
    ];
    let ranking = rank(&outcomes);
    FitSet { records: 47, outcomes, ranking }
}

#[test]
fn recovery_limits_just_inside_and_just_past() {
    let given = Law::power(1.0, SIXTH);
    let passing = judge_recovery(&given, &power_set(SIXTH, (0.15, 0.2), 1.0));
    assert!(passing.recovered(), "{:?}", passing.misses);

    // Given exponent just outside, the other just inside
    assert!(!judge_recovery(&given, &power_set(SIXTH, (SIXTH + 1e-9, 0.2), 1.0)).recovered());
    assert!(!judge_recovery(&given, &power_set(SIXTH, (0.15, QUARTER + 1e-9), 1.0)).recovered());
    assert!(judge_recovery(&given, &power_set(SIXTH, (0.15, QUARTER - 1e-9), 1.0)).recovered());

    // Shift at 200,000 s 2.9 % and 3.1 % high and low
    for (scale, recovered) in [(1.029, true), (1.031, false), (0.971, true), (0.969, false)] {
        let result: Recovery = judge_recovery(&given, &power_set(SIXTH, (0.15, 0.2), scale));
        assert_eq!(result.recovered(), recovered, "{scale}: {:?}", result.misses);
    }
    assert_eq!(SHIFT_TOLERANCE, 0.03);
}

#[test]
fn log_law_must_rank_first() {
    let given = Law::TrapDetrap { intercept_mv: 0.0, slope_mv: 0.1 };
    let first = vec![fitted(LawKind::PowerSixth, -10.0), fitted(LawKind::TrapDetrap, -12.5)];
    let second = vec![fitted(LawKind::PowerSixth, -13.0), fitted(LawKind::TrapDetrap, -12.5)];
    for (outcomes, recovered) in [(first, true), (second, false)] {
        let mut all = outcomes.clone();
        all.push(Outcome::NotFitting { kind: LawKind::PowerFree, reason: "test".into() });
        all.push(Outcome::NotFitting { kind: LawKind::PowerQuarter, reason: "test".into() });
        let fits = FitSet { records: 47, ranking: rank(&all), outcomes: all };
        assert_eq!(judge_recovery(&given, &fits).recovered(), recovered);
    }
}

// ---------------------------------------------------------------------------
// Inversion
// ---------------------------------------------------------------------------

#[test]
fn each_stress_is_inverted_on_its_own_device() {
    assert_eq!(stressed_device(Stress::Nbti), Device::Pmos);
    assert_eq!(stressed_device(Stress::Pbti), Device::Nmos);
    assert_eq!(log_device(&ring("nor11").unwrap(), LogStress::Nbti).unwrap(), Device::Pmos);
    assert_eq!(log_device(&ring("nand11").unwrap(), LogStress::Pbti).unwrap(), Device::Nmos);
    assert_eq!(log_device(&ring("nor11").unwrap(), LogStress::Nostr).unwrap(), Device::Pmos);
    assert_eq!(log_device(&ring("nand11").unwrap(), LogStress::Nostr).unwrap(), Device::Nmos);
    let error = log_device(&ring("inv11").unwrap(), LogStress::Nbti).unwrap_err();
    assert!(format!("{error:#}").contains("alternate stages"), "{error:#}");
}

#[test]
fn reference_is_interpolated_in_log_time() {
    // Halfway between 10 s and 1000 s in log time is 100 s.
    let reference = [(10.0, 1e-4), (1000.0, 3e-4)];
    let values = reference_at(&reference, &[10.0, 100.0, 1000.0]).unwrap();
    assert!(close(values[1], 2e-4, 1e-12) && values[0] == 1e-4 && values[2] == 3e-4, "{values:?}");
    assert!(reference_at(&reference, &[9.999]).is_err());
    assert!(reference_at(&reference, &[1000.001]).is_err());
    assert!(reference_at(&reference[..1], &[10.0]).is_err());
}

fn log_of(stress: LogStress, temp_c: f64, frequencies: &[(f64, f64)]) -> FrequencyLog {
    FrequencyLog {
        origin: "test.csv".into(),
        command: None,
        ring: ring("nor11").unwrap(),
        stress,
        stress_v: 1.2,
        temp_c,
        records: frequencies.iter().map(|&(time_s, freq_hz)| Record { time_s, freq_hz }).collect(),
        lines: SourceLines::default(),
    }
}

// Refusals after reading name the line of the key or record at fault.
#[test]
fn refusals_after_reading_name_file_and_line() {
    let folder = tempfile::tempdir().unwrap();
    let table = committed_table();
    let write = |name: &str, text: &str| {
        let path = folder.path().join(name);
        std::fs::write(&path, text).unwrap();
        (path.display().to_string(), FrequencyLog::read(&path).unwrap())
    };
    let header = |ring: &str, temp: &str| format!("# ring = {ring}\n# stress = nbti\n# stress_v = 1.2\n# temp_c = {temp}\ntime_s,freq_hz\n");
    let records = "0,8.6515e8\n10,8.6510e8\n20,8.6505e8\n30,8.6500e8\n40,8.6495e8\n50,8.6490e8\n60,8.6485e8\n";

    let (path, log) = write("hot.csv", &format!("{}{records}", header("nor11", "25")));
    let error = analyse(&table, &references(), &log, None, "table").unwrap_err();
    assert!(format!("{error:#}").contains(&format!("{path}:4:")), "{error:#}");

    let (path, log) = write("inverter.csv", &format!("{}{records}", header("inv11", "125")));
    let error = analyse(&table, &references(), &log, None, "table").unwrap_err();
    assert!(format!("{error:#}").contains(&format!("{path}:1:")), "{error:#}");

    // 8.3e8 is a delta f of 4 %, past the 50 mV end of the PMOS axis
    let (path, log) = write("far.csv", &format!("{}{records}70,8.3e8\n", header("nor11", "125")));
    let error = analyse(&table, &references(), &log, None, "table").unwrap_err();
    assert!(format!("{error:#}").contains(&format!("{path}:13:")), "{error:#}");

    let (path, log) = write("short.csv", &format!("{}0,8.6515e8\n10,8.6510e8\n", header("nor11", "125")));
    let error = analyse(&table, &references(), &log, None, "table").unwrap_err();
    assert!(format!("{error:#}").contains(&path), "{error:#}");
}

#[test]
fn held_out_record_that_is_missing_fails() {
    let mut log = committed_log("nor_nbti_l1x_1p3v");
    log.records.retain(|record| record.time_s != 700.0);
    let error = held_out_fit(&committed_table(), &log).unwrap_err();
    assert!(format!("{error:#}").contains("700"), "{error:#}");
}

#[test]
fn log_at_another_temperature_is_refused() {
    let log = log_of(LogStress::Nbti, 25.0, &[(0.0, 1e9), (10.0, 0.999e9)]);
    assert!(check_conditions(&log, &corner(RING_CORNER).unwrap()).is_err());
    let log = log_of(LogStress::Nbti, 125.0, &[(0.0, 1e9), (10.0, 0.999e9)]);
    assert!(check_conditions(&log, &corner(RING_CORNER).unwrap()).is_ok());
}

#[test]
fn inversion_reads_the_table_by_hand() {
    // On the PMOS axis of nor11, delta f halfway between the 0.5 and 1 mV
    // entries is 0.75 mV, because the table is linear between grid points.
    let table = committed_table();
    let nor = table.ring("nor11").unwrap();
    let middle = 0.5 * (nor.interpolate(Point::new(0.0, 0.5)).unwrap() + nor.interpolate(Point::new(0.0, 1.0)).unwrap());
    let fresh = nor.fresh_frequency().unwrap();
    let log = log_of(LogStress::Nbti, 125.0, &[(0.0, fresh), (10.0, fresh * (1.0 - middle))]);
    let inversion = invert_log(nor, &log, None).unwrap();
    assert_eq!(inversion.device, Device::Pmos);
    assert!((inversion.shift_mv[0] - 0.75).abs() < 1e-9, "{}", inversion.shift_mv[0]);

    // A reference of the same delta f leaves zero
    let reference = log_of(LogStress::Nostr, 125.0, &[(0.0, fresh), (1.0, fresh * (1.0 - middle)), (100.0, fresh * (1.0 - middle))]);
    let corrected = invert_log(nor, &log, Some(&reference)).unwrap();
    assert!(corrected.drift.unwrap().corrected_mv[0].abs() < 1e-9);

    // The table of another ring, a stressed reference and a nostr log with a reference fail
    assert!(invert_log(table.ring("nand11").unwrap(), &log, None).is_err());
    assert!(invert_log(nor, &log, Some(&log)).is_err());
    assert!(invert_log(nor, &reference, Some(&reference)).is_err());
}

// ---------------------------------------------------------------------------
// Synthetic logs
// ---------------------------------------------------------------------------

#[test]
fn schedule_has_the_study_records() {
    let times = schedule();
    assert_eq!(times.len(), 48);
    assert_eq!(&times[..3], &[0.0, 10.0, 20.0]);
    assert!(times.contains(&100.0) && times.contains(&1_000.0) && times.contains(&10_000.0));
    assert!(times.contains(&200.0) && times.contains(&2_000.0) && times.contains(&20_000.0));
    assert_eq!(times[times.len() - 1], 200_000.0);
    assert!(times.windows(2).all(|pair| pair[1] > pair[0]));
    for time in HELD_OUT_S {
        assert!(times.contains(&time));
    }
}

#[test]
fn frequency_is_rounded_to_a_window_count() {
    // 1 GHz for 60 us is 60,000 counts; 1.0000084 GHz is 60,000.504, so 60,001.
    assert_eq!(counted_at_phase(1e9, NEAREST), 1e9);
    assert!(close(counted_at_phase(1.000_008_4e9, NEAREST), 60_001.0 / WINDOW_S, 1e-15));
    assert!(close(counted_at_phase(1.000_008_2e9, NEAREST), 60_000.0 / WINDOW_S, 1e-15));
    assert!(close(count_delta_f(1e9), 1.0 / 60_000.0, 1e-15));

    // 60,000.3 counts: phase 0 and 0.25 show 60,000, phase 0.75 shows 60,001
    let freq = 60_000.3 / WINDOW_S;
    assert_eq!(counted_at_phase(freq, 0.0) * WINDOW_S, 60_000.0);
    assert_eq!((counted_at_phase(freq, 0.25) * WINDOW_S).round(), 60_000.0);
    assert_eq!((counted_at_phase(freq, 0.75) * WINDOW_S).round(), 60_001.0);
}

#[test]
fn cases_reach_the_study_ratios() {
    let references = references();
    for case in CASES {
        let law = case.law(&references).unwrap();
        let device = case.device().unwrap();
        let ratio = law.shift_mv(REFERENCE_TIME_S) * 1e-3 / references.reference_v(device);
        assert!(close(ratio, case.ratio, 1e-12), "{}: {ratio}", case.name);
    }
    // Each ratio over its own device's Vth0: 0.53 % of the PMOS value
    let law = case("nor_nbti_l1x_1p3v").unwrap().law(&references).unwrap();
    assert!(close(law.shift_mv(REFERENCE_TIME_S), 0.0053 * 367.171_398, 1e-6));
}

// ---------------------------------------------------------------------------
// Recovery on committed and table-generated logs
// ---------------------------------------------------------------------------

fn listed_keys() -> Vec<String> {
    let text = std::fs::read_to_string("signoff/pending").unwrap();
    btikit::pending::parse(&text).unwrap().into_iter().map(|row| row.key).collect()
}

// Cases whose recovery is a listed miss on the pending list
fn listed_misses() -> Vec<String> {
    let mut misses: Vec<String> =
        listed_keys().into_iter().filter_map(|key| key.strip_prefix("btikit:fit:recovery/").map(str::to_string)).collect();
    misses.sort();
    misses
}

fn judge_logs(source: &str, logs: &[(Case, FrequencyLog)]) -> Vec<String> {
    let table = committed_table();
    let references = references();
    let mut misses = Vec::new();
    for (case, log) in logs {
        let analysis = analyse(&table, &references, log, None, &table_path(RING_CORNER)).unwrap();
        let fits = &analysis.traces[0].fits;
        let result = judge_recovery(&case.law(&references).unwrap(), fits);
        println!(
            "{source} {}: n {:?}, shift {:?} mV against {:.5} mV, best {:?}, misses {:?}",
            case.name,
            fits.exponent_interval(),
            result.fitted_mv,
            result.given_mv,
            fits.ranking,
            result.misses
        );
        if !result.recovered() {
            misses.push(format!("{source}/{}", case.name));
        }
    }
    misses
}

#[test]
fn committed_cases_are_recovered() {
    let logs: Vec<(Case, FrequencyLog)> = CASES.iter().map(|case| (*case, committed_log(case.name))).collect();
    let mut misses = judge_logs("committed", &logs);
    misses.sort();
    let listed: Vec<String> = listed_misses().into_iter().filter(|key| key.starts_with("committed/")).collect();
    assert_eq!(misses, listed, "recovery misses against the pending list");
}

// Every case at four counter phases, so that the rounding of f(0) and of the
// later records falls differently from the committed logs
#[test]
fn table_generated_cases_are_recovered() {
    let table = committed_table();
    let references = references();
    let mut misses = Vec::new();
    for phase in PHASES {
        let logs: Vec<(Case, FrequencyLog)> = CASES
            .iter()
            .map(|case| {
                let law = case.law(&references).unwrap();
                (*case, table_log(table.ring(case.ring).unwrap(), case, &law, phase, "test").unwrap())
            })
            .collect();
        misses.extend(judge_logs(&format!("table_phase_{phase}"), &logs));
    }
    misses.sort();
    let listed: Vec<String> = listed_misses().into_iter().filter(|key| key.starts_with("table_phase_")).collect();
    assert_eq!(misses, listed, "recovery misses against the pending list");
}

#[test]
fn nbti_case_is_inverted_to_its_given_shift() {
    let references = references();
    let name = "nor_nbti_m1x_1p2v";
    let analysis = analyse(&committed_table(), &references, &committed_log(name), None, "table").unwrap();
    // 0.13 % of the PMOS reference, read apart from the stress-to-device function
    let given = 0.0013 * references.pmos.vth_cc_v * 1e3;
    let last = analysis.inversion.shift_mv[analysis.inversion.shift_mv.len() - 1];
    assert!(close(last, given, SHIFT_TOLERANCE), "last record inverts to {last} mV against {given} mV given");
}

fn drift_pair() -> btikit::fit::report::Analysis {
    let (stressed, reference) = DRIFT_PAIR;
    analyse(&committed_table(), &references(), &committed_log(stressed), Some(&committed_log(reference)), "table").unwrap()
}

// The corrected trace starts at zero at t = 0 and falls below it, onto the
// negative part of the PMOS axis; every law is then reported as not fitting.
#[test]
fn drift_pair_fits_and_falls_below_zero() {
    let analysis = drift_pair();
    assert_eq!(analysis.traces.len(), 3);
    let corrected = &analysis.inversion.drift.as_ref().unwrap().corrected_mv;
    let last = corrected[corrected.len() - 1];
    assert!(last < -0.05 && last > -0.12, "corrected shift at 200,000 s is {last} mV");
    for trace in &analysis.traces {
        println!("{}: {:?}", trace.label, trace.fits.ranking);
    }
    let report = analysis.report("test").unwrap();
    assert!(report.contains("Traces side by side") && report.contains("not fitting"));
    assert!(analysis.plot().is_ok());
}

// The study's corrected trace changed sign after t = 0. The synthetic pair
// has no noise, and the no-stress shift exceeds the NBTI shift at every
// record, so its counts can only tie or fall: a listed miss.
#[test]
fn drift_pair_takes_both_signs_after_t0() {
    let analysis = drift_pair();
    let corrected = &analysis.inversion.drift.as_ref().unwrap().corrected_mv;
    let both = corrected.iter().any(|v| *v > 1e-9) && corrected.iter().any(|v| *v < -1e-9);
    let listed = listed_keys().contains(&"btikit:fit:drift_pair_sign".to_string());
    println!("corrected shift takes both signs: {both}; listed miss: {listed}");
    assert_eq!(!both, listed, "the sign miss of the drift pair against the pending list");
}

#[test]
fn committed_logs_name_their_generator() {
    for case in CASES {
        let text = std::fs::read_to_string(case.path(Path::new(CASE_FOLDER))).unwrap();
        let mut lines = text.lines();
        assert!(lines.next().unwrap().starts_with("# Generated by btikit synth"));
        assert_eq!(lines.next().unwrap(), "# command = btikit synth --generator direct");
        let log = committed_log(case.name);
        assert_eq!((log.ring.name, log.stress, log.records.len()), (case.ring, case.stress, 48));
        // Every frequency is a whole count of the window
        for record in &log.records {
            let count = record.freq_hz * WINDOW_S;
            assert!((count - count.round()).abs() < 1e-6, "{}: {count}", case.name);
        }
    }
}

// ---------------------------------------------------------------------------
// Law playback limits
// ---------------------------------------------------------------------------

fn playback_row(log_delta_f: f64, simulated: f64) -> LawPlaybackRow {
    LawPlaybackRow {
        case: "test".into(),
        time_s: 30.0,
        shift_mv: 0.1,
        log_delta_f,
        simulated,
        allowance: allowance(log_delta_f, 1e9),
    }
}

#[test]
fn law_playback_limits_just_inside_and_just_past() {
    // 5 % of 1e-3 is 5e-5, larger than one count (1.67e-5 at 1 GHz).
    assert!(judge_law_playback(&[playback_row(1e-3, 1.049e-3)]).is_ok());
    assert!(judge_law_playback(&[playback_row(1e-3, 1.051e-3)]).is_err());
    assert!(judge_law_playback(&[playback_row(1e-3, 0.951e-3), playback_row(1e-4, 1.1e-4)]).is_ok());
    // One count rules below 3.3e-4
    let count = count_delta_f(1e9);
    assert!(judge_law_playback(&[playback_row(1e-4, 1e-4 + 0.99 * count)]).is_ok());
    assert!(judge_law_playback(&[playback_row(1e-4, 1e-4 - 1.01 * count)]).is_err());
    assert!(judge_law_playback(&[playback_row(1e-4, f64::NAN)]).is_err());
    assert!(judge_law_playback(&[]).is_err());
    assert_eq!(LAW_PLAYBACK_LIMIT, 0.05);
}

#[test]
fn nbti_judge_limits() {
    let run = |simulated: f64| NbtiRun { point: Point::new(0.0, 2.0), simulated, table: 1.5e-3 };
    assert!(run(1.5e-3 + 0.9 * NBTI_AGREEMENT).judge().is_ok());
    assert!(run(1.5e-3 - 1.1 * NBTI_AGREEMENT).judge().is_err());
    assert!(run(f64::NAN).judge().is_err());
}

// ---------------------------------------------------------------------------
// ngspice
// ---------------------------------------------------------------------------

fn test_folder(name: &str) -> std::path::PathBuf {
    Path::new("build/runs/tests").join(name)
}

#[test]
fn nbti_shift_of_2_mv_on_nor11_matches_the_table() {
    let kit = Kit::from_env().unwrap();
    let run = nbti_run(&kit, &committed_table(), 1, &test_folder("nbti")).unwrap();
    println!("{run:?} (shift {NBTI_SHIFT_MV} mV)");
    run.judge().unwrap();
}

#[test]
fn fitted_laws_play_back_at_held_out_records() {
    let kit = Kit::from_env().unwrap();
    let table = committed_table();
    let logs: Vec<(Case, FrequencyLog)> = CASES.iter().map(|case| (*case, committed_log(case.name))).collect();
    for (case, log) in &logs {
        let (fits, law) = held_out_fit(&table, log).unwrap();
        assert_eq!(fits.records, 43, "{}", case.name);
        println!("{}: {}", case.name, law.describe());
    }
    let workers = btikit::runner::default_workers().clamp(1, 3);
    let rows = law_playback(&kit, &table, &logs, workers, &test_folder("law_playback")).unwrap();
    for row in &rows {
        println!(
            "{} {} s: {:.5} mV, log {:.4e}, simulated {:.4e}, allowed {:.2e}",
            row.case, row.time_s, row.shift_mv, row.log_delta_f, row.simulated, row.allowance
        );
    }
    judge_law_playback(&rows).unwrap();
}
