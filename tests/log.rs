// ---------------------------------------------------------------------------
// log.rs    ring log reader against good and garbled logs
// ---------------------------------------------------------------------------

use btikit::fit::log::{FrequencyLog, LogStress, Record};
use btikit::ring::ring;
use std::path::{Path, PathBuf};

fn log_case(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/logs").join(name)
}

fn garbled(name: &str) -> PathBuf {
    log_case("garbled").join(name)
}

// ---------------------------------------------------------------------------
// Garbled logs
// ---------------------------------------------------------------------------

// File, line of the fault, and a fragment of the message. A missing key is
// only known at the end, so those cases expect the last line of the file.
const GARBLED: [(&str, usize, &str); 32] = [
    ("unknown_key.csv",           5, "unknown key 'humidity'"),
    ("missing_ring.csv",          7, "no '# ring = ' line"),
    ("missing_stress.csv",        7, "no '# stress = ' line"),
    ("missing_stress_v.csv",      7, "no '# stress_v = ' line"),
    ("missing_temp_c.csv",        7, "no '# temp_c = ' line"),
    ("key_twice.csv",             3, "key 'stress' is given twice"),
    ("key_no_value.csv",          4, "key 'temp_c' has no value"),
    ("unknown_ring.csv",          1, "unknown ring 'nor21'"),
    ("unknown_stress.csv",        2, "unknown stress 'hci'"),
    ("stress_v_not_a_number.csv", 3, "stress_v '1.2 V' is not a number"),
    ("temp_c_not_a_number.csv",   4, "temp_c 'hot' is not a number"),
    ("no_zero_record.csv",        6, "not at t = 0"),
    ("time_repeated.csv",         8, "time 10 s does not increase"),
    ("time_decreasing.csv",       8, "time 10 s does not increase"),
    ("freq_empty.csv",            7, "frequency '' is not a positive number"),
    ("freq_zero.csv",             7, "frequency '0' is not a positive number"),
    ("freq_negative.csv",         7, "frequency '-8.6490e8' is not a positive number"),
    ("freq_nan.csv",              7, "frequency 'nan' is not a positive number"),
    ("freq_inf.csv",              7, "frequency 'inf' is not a positive number"),
    ("freq_text.csv",             7, "frequency 'fast' is not a positive number"),
    ("one_field.csv",             7, "1 fields where two are expected"),
    ("extra_column.csv",          7, "3 fields where two are expected"),
    // Records without a column line: the first record stands where the column line belongs
    ("no_column_line.csv",        5, "expected the column line"),
    ("header_only.csv",           4, "no column line"),
    ("wrong_column_line.csv",     5, "expected the column line"),
    ("comment_after_columns.csv", 7, "comment after the column line"),
    ("empty_line.csv",            7, "empty line"),
    ("only_zero_record.csv",      6, "at least one later record"),
    ("byte_order_mark.csv",       1, "byte-order mark"),
    ("time_not_a_number.csv",     7, "time 'ten' is not a number"),
    ("stress_v_zero.csv",         3, "stress_v must be positive"),
    ("empty_file.csv",            1, "no column line"),
];

#[test]
fn garbled_logs_are_refused_at_their_line() {
    let mut faults = Vec::new();
    for (name, line, fragment) in GARBLED {
        let path = garbled(name);
        let place = format!("{}:{line}: ", path.display());
        match FrequencyLog::read(&path) {
            Ok(log) => faults.push(format!("{name}: accepted with {} records", log.records.len())),
            Err(error) => {
                let message = format!("{error:#}");
                if !message.contains(&place) || !message.contains(fragment) {
                    faults.push(format!("{name}: expected '{place}' and '{fragment}', got '{message}'"));
                }
            }
        }
    }
    assert!(faults.is_empty(), "{} of {} garbled logs:\n{}", faults.len(), GARBLED.len(), faults.join("\n"));
}

#[test]
fn every_garbled_file_has_a_case() {
    let mut files: Vec<String> = std::fs::read_dir(log_case("garbled"))
        .unwrap()
        .map(|entry| entry.unwrap().file_name().to_string_lossy().into_owned())
        .collect();
    files.sort();
    let mut named: Vec<String> = GARBLED.iter().map(|(name, _, _)| name.to_string()).collect();
    named.sort();
    assert_eq!(files, named);
}

#[test]
fn garbled_logs_are_short() {
    for (name, _, _) in GARBLED {
        let lines = std::fs::read_to_string(garbled(name)).unwrap().lines().count();
        assert!(lines < 15, "{name}: {lines} lines");
    }
}

// ---------------------------------------------------------------------------
// Good logs
// ---------------------------------------------------------------------------

#[test]
fn committed_log_parses() {
    let log = FrequencyLog::read(&log_case("nor_nbti_m1x_1p2v.csv")).unwrap();
    assert_eq!(log.records.len(), 48);
    assert_eq!(log.ring, ring("nor11").unwrap());
    assert_eq!(log.stress, LogStress::Nbti);
    assert_eq!(log.stress_v, 1.2);
    assert_eq!(log.temp_c, 125.0);
    assert_eq!(log.records[0].time_s, 0.0);
    assert_eq!(log.records[47].time_s, 200_000.0);
}

#[test]
fn committed_log_survives_to_text() {
    let log = FrequencyLog::read(&log_case("nor_nbti_m1x_1p2v.csv")).unwrap();
    let again = FrequencyLog::parse(&log.to_text(), &log.origin).unwrap();
    assert_eq!(again, log);
}

// A counted frequency (count over the 60 us window) has sixteen significant
// digits, and every one must come back from the written text.
#[test]
fn to_text_keeps_every_digit() {
    let mut log = FrequencyLog::read(&log_case("nor_nbti_m1x_1p2v.csv")).unwrap();
    log.records[1].freq_hz = 51_908.0 / 60e-6;
    let again = FrequencyLog::parse(&log.to_text(), &log.origin).unwrap();
    assert_eq!(again.records[1], log.records[1]);
}

#[test]
fn degradation_by_hand() {
    let text = "# ring = nor11\n# stress = nbti\n# stress_v = 1.2\n# temp_c = 125\ntime_s,freq_hz\n0,2.0e9\n10,1.5e9\n";
    let log = FrequencyLog::parse(text, "two_records").unwrap();
    assert_eq!(log.records, vec![Record { time_s: 0.0, freq_hz: 2.0e9 }, Record { time_s: 10.0, freq_hz: 1.5e9 }]);
    assert_eq!(log.degradation(), vec![(10.0, 0.25)]);
}

// Refusing inv11 is left to the inversion
#[test]
fn inv11_log_parses() {
    let text = "# ring = inv11\n# stress = nbti\n# stress_v = 1.2\n# temp_c = 125\ntime_s,freq_hz\n0,1.2e9\n10,1.19e9\n";
    let log = FrequencyLog::parse(text, "inv11").unwrap();
    assert_eq!(log.ring.name, "inv11");
    assert_eq!(log.records.len(), 2);
}
