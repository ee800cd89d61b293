// ---------------------------------------------------------------------------
// ring.rs    ring benches, degradation table and its playback
// ---------------------------------------------------------------------------

use btikit::kit::{Kit, corner};
use btikit::netlist::Device;
use btikit::ring::check::{
    Playback, PlaybackRow, REGENERATION_LIMIT, RegeneratedRow, ResolutionRow, judge, judge_resolution, measure_resolution,
    playback, playback_error, regeneration_difference, worst,
};
use btikit::ring::deck::RingBench;
use btikit::ring::sweep::{chunk_count, chunks};
use btikit::ring::table::{RingTable, TableFile, table_path};
use btikit::ring::{
    GRID_MV, MEASUREMENT, Measurement, Point, RESOLUTION_LIMIT, RESOLUTION_MV, RING_CORNER, RINGS, Ring, delta_f,
    fit_line, read_waveform, resolution, ring, rising_crossings,
};
use std::path::Path;

// ---------------------------------------------------------------------------
// Degradation ratio
// ---------------------------------------------------------------------------

#[test]
fn delta_f_is_taken_over_the_fresh_frequency() {
    let ratio = delta_f(2.0e9, 1.5e9);
    assert!(ratio == 0.25, "delta f is not taken over the fresh frequency: 2.0 GHz to 1.5 GHz gave {ratio}, not 0.25");
    assert!(delta_f(1.5e9, 2.0e9) == -1.0 / 3.0, "a faster ring gives a negative delta f");
}

// ---------------------------------------------------------------------------
// Interpolation and inversion
// ---------------------------------------------------------------------------

// Corners -0.010, 0.020, 0.024 and 0.070 all differ.
fn small_table() -> RingTable {
    RingTable {
        ring: "nor11".to_string(),
        dvn_mv: vec![-1.0, 0.0, 2.0],
        dvp_mv: vec![0.0, 1.0, 4.0],
        frequency: vec![vec![1.0e9; 3]; 3],
        delta_f: vec![vec![-0.010, -0.004, 0.020], vec![0.000, 0.006, 0.034], vec![0.024, 0.030, 0.070]],
    }
}

fn close(value: f64, expected: f64) -> bool {
    (value - expected).abs() <= 1e-15
}

#[test]
fn interpolation_matches_hand_values() {
    let table = small_table();

    // First interval of both axes: u = 0.5, v = 0.25
    let first = table.interpolate(Point::new(-0.5, 0.25)).unwrap();
    assert!(close(first, -0.0035), "{first}");

    // Last interval of both axes: u = 0.75, v = 0.75
    let last = table.interpolate(Point::new(1.5, 3.25)).unwrap();
    assert!(close(last, 0.05175), "{last}");

    // Off the grid in one axis only, and a grid point
    let edge = table.interpolate(Point::new(2.0, 2.5)).unwrap();
    assert!(close(edge, 0.05), "{edge}");
    assert!(close(table.interpolate(Point::new(0.0, 1.0)).unwrap(), 0.006));
}

#[test]
fn point_just_outside_each_edge_fails() {
    let table = small_table();
    for point in [Point::new(-1.0 - 1e-9, 1.0), Point::new(2.0 + 1e-9, 1.0), Point::new(1.0, -1e-9), Point::new(1.0, 4.0 + 1e-9)] {
        let error = table.interpolate(point).unwrap_err();
        assert!(format!("{error:#}").contains("lies outside"), "{point:?}: {error:#}");
    }
    assert!(table.interpolate(Point::new(-1.0, 4.0)).is_ok());
}

#[test]
fn inversion_round_trip() {
    let table = small_table();
    for (device, shifts) in [(Device::Nmos, [-0.7, 0.3, 1.9]), (Device::Pmos, [0.4, 1.0, 3.5])] {
        for shift in shifts {
            let ratio = table.interpolate(Point::on_axis(device, shift)).unwrap();
            let back = table.invert(device, ratio).unwrap();
            assert!((back - shift).abs() < 1e-12, "{device:?} {shift}: {back}");
        }
    }

    // Halfway along the last NMOS interval by hand: 0.012 of 0.024 over 0 to 2 mV
    assert!((table.invert(Device::Nmos, 0.012).unwrap() - 1.0).abs() < 1e-12);
}

#[test]
fn delta_f_just_outside_the_axis_fails() {
    let table = small_table();
    for (device, measured) in [(Device::Nmos, 0.024 + 1e-9), (Device::Nmos, -0.010 - 1e-9), (Device::Pmos, 0.034 + 1e-9), (Device::Pmos, -1e-9)] {
        let error = table.invert(device, measured).unwrap_err();
        assert!(format!("{error:#}").contains("outside"), "{device:?} {measured}: {error:#}");
    }
    assert!(table.invert(Device::Pmos, 0.034).is_ok());
    assert!(table.invert(Device::Nmos, f64::NAN).is_err());
}

#[test]
fn non_monotonic_axis_fails() {
    let mut table = small_table();
    table.delta_f[1][2] = 0.003;
    let error = table.invert(Device::Pmos, 0.004).unwrap_err();
    assert!(format!("{error:#}").contains("not monotonic"), "{error:#}");

    // A flat step is not monotonic either.
    let mut flat = small_table();
    flat.delta_f[1][2] = 0.006;
    assert!(flat.invert(Device::Pmos, 0.005).is_err());

    // The NMOS axis of the first table is untouched and still inverts.
    assert!(table.invert(Device::Nmos, 0.01).is_ok());
}

#[test]
fn falling_axis_inverts() {
    let mut table = small_table();
    for row in &mut table.delta_f {
        for value in row.iter_mut() {
            *value = -*value;
        }
    }
    let ratio = table.interpolate(Point::on_axis(Device::Pmos, 2.5)).unwrap();
    assert!((table.invert(Device::Pmos, ratio).unwrap() - 2.5).abs() < 1e-12);
}

// ---------------------------------------------------------------------------
// Frequency measurement
// ---------------------------------------------------------------------------

#[test]
fn crossings_are_interpolated() {
    // A straight ramp gives its own crossing, two samples or many.
    assert_eq!(rising_crossings(&[(0.0, 0.0), (1.0, 1.0)], 0.6), vec![0.6]);
    let ramp: Vec<(f64, f64)> = (0..6).map(|k| (k as f64, 0.2 * k as f64)).collect();
    let crossing = rising_crossings(&ramp, 0.5);
    assert!(crossing.len() == 1 && (crossing[0] - 2.5).abs() < 1e-12, "{crossing:?}");

    // Samples of t cubed on an uneven grid: the crossing of 2 lies at the cube
    // root of 2, where a straight line between (1, 1) and (1.5, 3.375) would give 1.2105.
    let cubic: Vec<(f64, f64)> = [0.0, 0.5, 1.0, 1.5, 2.2].iter().map(|&t: &f64| (t, t.powi(3))).collect();
    let root = rising_crossings(&cubic, 2.0);
    assert!(root.len() == 1 && (root[0] - 2f64.cbrt()).abs() < 1e-12, "{root:?}");

    // A step from 0 to 1 between t = 3 and 4. The cubic through the samples
    // at 2, 3, 4 and 5 is symmetric about 3.5. Any other four samples give
    // another crossing, or none inside the interval.
    let step = [(0.0, 0.0), (1.0, 0.0), (2.0, 0.0), (3.0, 0.0), (4.0, 1.0), (5.0, 1.0), (6.0, 1.0), (7.0, 1.0)];
    let middle = rising_crossings(&step, 0.5);
    assert!(middle.len() == 1 && (middle[0] - 3.5).abs() < 1e-12, "{middle:?}");
}

#[test]
fn crossings_are_counted_once_a_rise() {
    // Three rises of a sampled sine, 40 samples a period, and the falls between them
    let period = 1.0e-9;
    let samples: Vec<(f64, f64)> = (0..=100)
        .map(|k| {
            let time = k as f64 * period / 40.0;
            (time, 0.6 - 0.6 * (2.0 * std::f64::consts::PI * time / period).cos())
        })
        .collect();
    let crossings = rising_crossings(&samples, 0.6);
    assert_eq!(crossings.len(), 3, "{crossings:?}");
    for (number, crossing) in crossings.iter().enumerate() {
        let expected = (number as f64 + 0.25) * period;
        assert!((crossing - expected).abs() < 1e-4 * period, "{crossing} against {expected}");
    }

    // A sample exactly at the level counts once.
    let touching = [(0.0, 0.0), (1.0, 0.6), (2.0, 1.0), (3.0, 0.0), (4.0, 0.6)];
    assert_eq!(rising_crossings(&touching, 0.6).len(), 2);
}

fn ns(times: &[f64]) -> Vec<f64> {
    times.iter().map(|time| time * 1e-9).collect()
}

#[test]
fn frequency_by_hand() {
    let measurement = Measurement { skip: 1, periods: 3, step: 2e-12 };
    let frequency = measurement.frequency(&ns(&[0.1, 1.0, 2.0, 3.0, 4.0])).unwrap();
    assert!((frequency - 1.0e9).abs() < 1e-3, "{frequency}");

    // Periods of 0.8 ns after the skipped crossing: 1.25 GHz, not the skipped start
    let faster = measurement.frequency(&ns(&[0.5, 0.7, 1.5, 2.3, 3.1, 3.9])).unwrap();
    assert!((faster - 1.25e9).abs() < 1e-3, "{faster}");
}

#[test]
fn single_period_window_is_refused() {
    let measurement = Measurement { skip: 1, periods: 1, step: 5e-12 };
    assert!(measurement.frequency(&ns(&[0.1, 1.0, 2.0, 3.0])).is_err());
}

#[test]
fn window_from_the_first_crossing_is_refused() {
    let measurement = Measurement { skip: 0, periods: 2, step: 5e-12 };
    let error = measurement.frequency(&ns(&[1.0, 2.0, 3.0, 4.0])).unwrap_err();
    assert!(format!("{error:#}").contains("must be skipped"), "{error:#}");
}

#[test]
fn too_few_crossings_fail() {
    let measurement = Measurement { skip: 1, periods: 3, step: 2e-12 };
    let error = measurement.frequency(&ns(&[0.1, 1.0, 2.0, 3.0])).unwrap_err();
    assert!(format!("{error:#}").contains("4 rising crossings, 5 are needed"), "{error:#}");
}

#[test]
fn irregular_window_fails() {
    let measurement = Measurement { skip: 1, periods: 3, step: 2e-12 };

    // The last period is longer by delta, and its share off the mean is 2 delta / (3 + delta).
    let past = measurement.frequency(&ns(&[0.1, 1.0, 2.0, 3.0, 4.00155])).unwrap_err();
    assert!(format!("{past:#}").contains("not regular"), "{past:#}");
    assert!(measurement.frequency(&ns(&[0.1, 1.0, 2.0, 3.0, 4.00145])).is_ok());

    // A short first period in the window
    let start = measurement.frequency(&ns(&[0.1, 1.0, 1.99, 3.0, 4.0])).unwrap_err();
    assert!(format!("{start:#}").contains("not regular"), "{start:#}");
}

#[test]
fn garbled_waveform_fails() {
    assert_eq!(read_waveform(" 1.0e-12  0.5 \n 2.0e-12  0.7 \n").unwrap(), vec![(1.0e-12, 0.5), (2.0e-12, 0.7)]);
    for text in ["", "1e-12 0.5\n", "1e-12 0.5\nabc 0.3\n", "1e-12 0.5\n2e-12\n", "1e-12 0.5\n2e-12 0.6 0.7\n", "2e-12 0.5\n1e-12 0.6\n", "1e-12 0.5\n2e-12 nan\n"] {
        assert!(read_waveform(text).is_err(), "{text:?}");
    }
}

// ---------------------------------------------------------------------------
// Resolution figure
// ---------------------------------------------------------------------------

#[test]
fn resolution_by_hand() {
    // Residuals 1, -2, 1, 1, -2, 1 (times 1e-6) sum to zero and are orthogonal
    // to the shifts, so they are the residuals of the fitted line: RMS sqrt(2).
    let pattern = [1.0, -2.0, 1.0, 1.0, -2.0, 1.0];
    let ratios: Vec<f64> = RESOLUTION_MV.iter().zip(pattern).map(|(shift, residual)| 1e-3 * shift + 2e-5 + 1e-6 * residual).collect();
    let figure = resolution(&RESOLUTION_MV, &ratios).unwrap();
    assert!((figure - 2f64.sqrt() * 1e-6).abs() < 1e-15, "{figure}");
    let slope = fit_line(&RESOLUTION_MV, &ratios).unwrap().slope;
    assert!((slope - 1e-3).abs() < 1e-15, "{slope}");

    let line: Vec<f64> = RESOLUTION_MV.iter().map(|shift| 1e-3 * shift).collect();
    assert!(resolution(&RESOLUTION_MV, &line).unwrap() < 1e-18);
}

#[test]
fn resolution_of_bad_input_fails() {
    assert!(resolution(&RESOLUTION_MV, &[0.0; 5]).is_err());
    assert!(resolution(&[0.0, 0.1], &[0.0, 1e-4]).is_err());
    assert!(resolution(&[0.1; 6], &[0.0; 6]).is_err());
    let mut ratios = vec![0.0; 6];
    ratios[3] = f64::NAN;
    assert!(resolution(&RESOLUTION_MV, &ratios).is_err());
}

// ---------------------------------------------------------------------------
// Benches
// ---------------------------------------------------------------------------

fn deck(ring_name: &str) -> String {
    let kit = Kit::from_env().unwrap();
    let bench = RingBench::new(&kit, &corner(RING_CORNER).unwrap(), &ring(ring_name).unwrap()).unwrap();
    bench.job("probe", &MEASUREMENT, &[Point::new(1.0, 2.0)]).unwrap().deck
}

#[test]
fn benches_wire_the_previous_stage_and_the_enable() {
    let inverter = deck("inv11");
    assert!(inverter.contains("\nx0 n1 n0 vdd 0 sg13g2_inv_1\n"), "{inverter}");
    assert!(inverter.contains("\nx10 n0 n10 vdd 0 sg13g2_inv_1\n"), "{inverter}");

    // NAND: previous stage on B, EN = A at VDD
    let nand = deck("nand11");
    assert!(nand.contains("\nx0 n1 en n0 vdd 0 sg13g2_nand2_1\n"), "{nand}");
    assert!(nand.contains("\nven en 0 {vdd}\n"), "{nand}");
    assert!(nand.contains("VXN1_dvth XN1_g B DC {-dvn}") && nand.contains("VXP1_dvth XP1_g B DC {dvp}"), "{nand}");

    // NOR: previous stage on A, ENB = B at 0 V
    let nor = deck("nor11");
    assert!(nor.contains("\nx0 n1 n0 en vdd 0 sg13g2_nor2_1\n"), "{nor}");
    assert!(nor.contains("\nven en 0 0\n"), "{nor}");
    assert!(nor.contains("VXN0_dvth XN0_g A DC {-dvn}") && nor.contains("VXP0_dvth XP0_g A DC {dvp}"), "{nor}");
    assert_eq!(nor.matches("_dvth").count(), 2, "{nor}");

    // Alternating start and the shift of the point in volts
    assert!(nor.contains(".ic v(n0)=0 v(n1)=1.2 v(n2)=0"), "{nor}");
    assert!(nor.contains("v(n10)=0\n"), "{nor}");
    assert!(nor.contains("alterparam dvn=1.000000e-3\nalterparam dvp=2.000000e-3\nreset\n"), "{nor}");
    assert!(nor.contains(" uic\n") && nor.contains("set num_threads=1"), "{nor}");
}

#[test]
fn shift_on_a_device_the_previous_stage_does_not_drive_fails() {
    let kit = Kit::from_env().unwrap();
    let corner = corner(RING_CORNER).unwrap();

    // XN0 of the NAND is driven by A, which is the enable.
    let wrong = Ring { nmos: "XN0", ..ring("nand11").unwrap() };
    let error = RingBench::new(&kit, &corner, &wrong).unwrap_err();
    assert!(format!("{error:#}").contains("driven by A"), "{error:#}");

    // XP1 of the NOR is a PMOS, but its gate is B, the enable.
    let enable = Ring { pmos: "XP1", ..ring("nor11").unwrap() };
    let error = RingBench::new(&kit, &corner, &enable).unwrap_err();
    assert!(format!("{error:#}").contains("driven by B"), "{error:#}");

    let swapped = Ring { nmos: "XP0", ..ring("nor11").unwrap() };
    let error = RingBench::new(&kit, &corner, &swapped).unwrap_err();
    assert!(format!("{error:#}").contains("not of type"), "{error:#}");
    assert!(ring("nokit11").is_err());
}

#[test]
fn chunks_fill_the_workers() {
    assert_eq!(chunk_count(3, 2), 1);
    assert_eq!(chunk_count(3, 3), 1);
    assert_eq!(chunk_count(3, 4), 2);
    assert_eq!(chunk_count(3, 8), 3);
    assert_eq!(chunk_count(1, 8), 8);

    let ranges = chunks(144, 3);
    assert_eq!(ranges, vec![0..48, 48..96, 96..144]);
    let uneven = chunks(14, 4);
    assert_eq!(uneven.iter().map(|range| range.len()).sum::<usize>(), 14);
    assert!(uneven.windows(2).all(|pair| pair[0].end == pair[1].start));
    assert_eq!(chunks(2, 5).len(), 2);
}

// ---------------------------------------------------------------------------
// Table file
// ---------------------------------------------------------------------------

fn committed() -> TableFile {
    TableFile::read(Path::new(&table_path(RING_CORNER))).unwrap()
}

#[test]
fn committed_table_names_its_generator_and_kit() {
    let text = std::fs::read_to_string(table_path(RING_CORNER)).unwrap();
    let lines: Vec<&str> = text.lines().take(4).collect();
    assert!(lines[0].starts_with("# Generated by btikit ring"), "{lines:?}");
    assert!(lines.contains(&"# kit = ihp-sg13g2"), "{lines:?}");

    let table = committed();
    assert_eq!(table.corner, RING_CORNER);
    let names: Vec<&str> = table.rings.iter().map(|ring| ring.ring.as_str()).collect();
    assert_eq!(names, RINGS.iter().map(|ring| ring.name).collect::<Vec<_>>());
    for ring in &table.rings {
        assert_eq!(ring.dvn_mv, GRID_MV.to_vec());
        assert_eq!(ring.dvp_mv, GRID_MV.to_vec());
    }
}

#[test]
fn every_ring_slows_for_a_positive_shift_on_either_device() {
    for ring in &committed().rings {
        let fresh = ring.fresh_frequency().unwrap();
        for device in [Device::Nmos, Device::Pmos] {
            for &shift in GRID_MV.iter().filter(|shift| **shift > 0.0) {
                let frequency = ring.frequency_at(Point::on_axis(device, shift)).unwrap();
                assert!(frequency < fresh, "{} {device:?} {shift} mV: {frequency} Hz against {fresh} Hz", ring.ring);
            }
        }

        // Slower along every row and column of the grid as well
        for i in 0..GRID_MV.len() {
            for j in 1..GRID_MV.len() {
                assert!(ring.frequency[i][j] < ring.frequency[i][j - 1], "{} row {i}", ring.ring);
                assert!(ring.frequency[j][i] < ring.frequency[j - 1][i], "{} column {i}", ring.ring);
            }
        }
    }
}

#[test]
fn stop_time_covers_the_slowest_grid_point() {
    for (ring, table) in RINGS.iter().zip(&committed().rings) {
        let slowest = 1.0 / table.frequency_at(Point::new(50.0, 50.0)).unwrap();
        assert!(slowest <= ring.slowest_period && ring.slowest_period < slowest + 10e-12, "{}: {slowest:e} s", ring.name);
    }
}

#[test]
fn table_text_round_trip() {
    let table = committed();
    assert_eq!(TableFile::parse(&table.to_text()).unwrap(), table);
}

fn small_text() -> String {
    "# Generated by btikit ring; do not edit\n# kit = ihp-sg13g2\n# corner = tt_1p20V_125C\n\
ring,dvn_mv,dvp_mv,freq_hz,delta_f\n\
nor11,0,0,1.000000000e9,0.000000000e0\nnor11,0,1,9.990000000e8,1.000000000e-3\n\
nor11,1,0,9.980000000e8,2.000000000e-3\nnor11,1,1,9.970000000e8,3.000000000e-3\n"
        .to_string()
}

#[test]
fn garbled_table_fails() {
    let good = small_text();
    let parsed = TableFile::parse(&good).unwrap();
    assert!((parsed.rings[0].interpolate(Point::new(0.5, 0.5)).unwrap() - 1.5e-3).abs() < 1e-12);

    let cases = [
        ("wrong kit", good.replace("ihp-sg13g2", "nokit")),
        ("no kit", good.replace("# kit = ihp-sg13g2\n", "")),
        ("no corner", good.replace("# corner = tt_1p20V_125C\n", "")),
        ("no column line", good.replace("ring,dvn_mv,dvp_mv,freq_hz,delta_f\n", "")),
        ("missing point", good.replace("nor11,1,1,9.970000000e8,3.000000000e-3\n", "")),
        ("twice", good.replace("nor11,1,1,9.970000000e8,3.000000000e-3\n", "nor11,1,0,9.980000000e8,2.000000000e-3\n")),
        ("not a number", good.replace("9.970000000e8", "9.97x")),
        ("delta f", good.replace("3.000000000e-3", "3.000100000e-3")),
        ("short line", good.replace(",3.000000000e-3", "")),
        ("unknown ring", good.replace("nor11", "xor11")),
        ("no fresh point", good.replace("nor11,0,0,", "nor11,0.5,0.5,").replace("nor11,0,1,", "nor11,0.5,1,").replace("nor11,1,0,", "nor11,1,0.5,")),
        ("negative frequency", good.replace("9.970000000e8", "-9.970000000e8")),
        ("delta f just past", good.replace("3.000000000e-3", "3.000011000e-3")),
        ("free comment", good.replace("# kit = ihp-sg13g2\n", "# kit: nokit\n# kit = ihp-sg13g2\n")),
        ("key twice", good.replace("# kit = ihp-sg13g2\n", "# kit = nokit\n# kit = ihp-sg13g2\n")),
        ("unknown key", good.replace("# kit = ihp-sg13g2\n", "# kit = ihp-sg13g2\n# process = tt\n")),
    ];
    for (what, text) in cases {
        assert!(TableFile::parse(&text).is_err(), "{what} was accepted:\n{text}");
    }
    assert!(TableFile::read(Path::new("models/no_such_table.csv")).is_err());

    // Delta f just inside the agreement with the frequencies
    assert!(TableFile::parse(&good.replace("3.000000000e-3", "3.000009000e-3")).is_ok());
}

// ---------------------------------------------------------------------------
// Playback rules
// ---------------------------------------------------------------------------

fn row(ring: &str, error: f64) -> PlaybackRow {
    PlaybackRow { ring: ring.to_string(), point: Point::new(0.7, 0.0), simulated: 1e-3, table: 1e-3 * (1.0 + error), error }
}

fn regenerated(difference: f64) -> RegeneratedRow {
    RegeneratedRow { ring: "nor11".to_string(), point: Point::FRESH, committed: 1e9, simulated: 1e9, difference }
}

#[test]
fn worst_takes_the_greatest_error_in_either_order() {
    let rows = [row("inv11", 0.01), row("nor11", 0.03)];
    assert_eq!(worst(&rows).unwrap().ring, "nor11");
    let reversed = [row("nor11", 0.03), row("inv11", 0.01)];
    assert_eq!(worst(&reversed).unwrap().ring, "nor11");
    assert!(worst(&[]).is_err());
    assert!(worst(&[row("inv11", 0.01), row("nor11", f64::NAN)]).is_err());
}

#[test]
fn playback_error_by_hand() {
    assert!((playback_error(2e-3, 2.1e-3).unwrap() - 0.05).abs() < 1e-12);
    assert!((playback_error(-2e-3, -1.9e-3).unwrap() - 0.05).abs() < 1e-12);
    assert!(playback_error(0.0, 1e-3).is_err());
    assert!(playback_error(f64::NAN, 1e-3).is_err());
    assert!((regeneration_difference(1e9, 1.000000001e9).unwrap() - 1e-9).abs() < 1e-15);
    assert!(regeneration_difference(0.0, 1e9).is_err());
}

#[test]
fn judge_fails_just_past_each_limit() {
    let passing = Playback { rows: vec![row("inv11", 0.0499), row("nor11", 0.01)], regenerated: vec![regenerated(0.9 * REGENERATION_LIMIT)] };
    assert!(judge(&passing).is_ok());

    let late = Playback { rows: vec![row("inv11", 0.01), row("nor11", 0.0501)], ..passing.clone() };
    assert!(format!("{:#}", judge(&late).unwrap_err()).contains("nor11"));

    let drifted = Playback { regenerated: vec![regenerated(1.1 * REGENERATION_LIMIT)], ..passing.clone() };
    assert!(judge(&drifted).is_err());

    let nothing_regenerated = Playback { regenerated: Vec::new(), ..passing.clone() };
    assert!(judge(&nothing_regenerated).is_err());
    let unread = Playback { regenerated: vec![regenerated(f64::NAN)], ..passing };
    assert!(judge(&unread).is_err());
}

// ---------------------------------------------------------------------------
// ngspice: resolution and playback
// ---------------------------------------------------------------------------

// The run folders are kept under build/ so that a failed run can be read.
fn test_folder(name: &str) -> std::path::PathBuf {
    Path::new("build/runs/tests").join(name)
}

// nor11 on its NMOS axis, and inv11 on its PMOS axis, which had the least
// margin of the six in the ring report
#[test]
fn resolution_meets_its_limit_on_nor11_and_inv11() {
    let kit = Kit::from_env().unwrap();
    let cases = [(ring("nor11").unwrap(), Device::Nmos), (ring("inv11").unwrap(), Device::Pmos)];
    let rows = measure_resolution(&kit, &corner(RING_CORNER).unwrap(), &MEASUREMENT, &cases, 2, &test_folder("resolution")).unwrap();
    for row in &rows {
        println!("{} {:?} axis: resolution {:e}, delta f per mV {:e}", row.ring.name, row.device, row.resolution, row.slope);
    }
    judge_resolution(&rows).unwrap();
}

fn resolution_row(name: &str, resolution: f64) -> ResolutionRow {
    ResolutionRow { ring: ring(name).unwrap(), device: Device::Nmos, resolution, slope: 1e-3, fresh_frequency: 1e9, seconds_per_point: 1.0 }
}

#[test]
fn resolution_fails_just_past_its_limit() {
    assert!(judge_resolution(&[resolution_row("nor11", 0.99 * RESOLUTION_LIMIT), resolution_row("inv11", 0.5 * RESOLUTION_LIMIT)]).is_ok());
    let error = judge_resolution(&[resolution_row("nor11", 0.5 * RESOLUTION_LIMIT), resolution_row("inv11", 1.01 * RESOLUTION_LIMIT)]).unwrap_err();
    assert!(format!("{error:#}").contains("inv11"), "{error:#}");
    assert!(judge_resolution(&[resolution_row("nor11", f64::NAN)]).is_err());
    assert!(judge_resolution(&[]).is_err());
}

#[test]
fn table_of_another_measurement_is_refused() {
    let kit = Kit::from_env().unwrap();
    let mut table = committed();
    table.measurement = "rising crossings of n0 at VDD/2, 1 skipped, 2 periods, maximum step 6 ps, stop at 5 slowest periods".to_string();
    let error = playback(&kit, &corner(RING_CORNER).unwrap(), &MEASUREMENT, &table, &RINGS, 1, &test_folder("refused")).unwrap_err();
    assert!(format!("{error:#}").contains("another measurement"), "{error:#}");
}

#[test]
fn committed_table_plays_back_at_unseen_points() {
    let kit = Kit::from_env().unwrap();
    let workers = btikit::runner::default_workers().clamp(1, 3);
    let result = playback(&kit, &corner(RING_CORNER).unwrap(), &MEASUREMENT, &committed(), &RINGS, workers, &test_folder("playback")).unwrap();
    for row in &result.rows {
        println!("{} {:?}: simulated {:e}, table {:e}, error {:.3} %", row.ring, row.point, row.simulated, row.table, 100.0 * row.error);
    }
    for row in &result.regenerated {
        println!("{} {:?}: committed {:e}, simulated {:e}, difference {:e}", row.ring, row.point, row.committed, row.simulated, row.difference);
    }
    judge(&result).unwrap();
}
