// ---------------------------------------------------------------------------
// synth.rs    synthetic ring logs from a given ageing law
// ---------------------------------------------------------------------------

use super::invert::log_device;
use super::law::{Law, LawForm, QUARTER, SIXTH};
use super::log::{FrequencyLog, LogStress, Record, SourceLines};
use crate::kit::{Kit, corner};
use crate::netlist::Device;
use crate::ring::sweep::{Request, simulate};
use crate::ring::table::RingTable;
use crate::ring::{MEASUREMENT, Point, RING_CORNER, Ring, ring};
use crate::vth::ReferenceFile;
use anyhow::{Result, bail};
use std::path::Path;

// The study's counting window
pub const WINDOW_S: f64 = 60e-6;

pub const CASE_FOLDER: &str = "tests/cases/logs";
pub const RUN_FOLDER: &str = "build/runs/synth";

// ---------------------------------------------------------------------------
// Schedule and counting
// ---------------------------------------------------------------------------

// t = 0, then every 10 s to 100 s, every 100 s to 1,000 s, every 1,000 s to
// 10,000 s and every 10,000 s to 200,000 s: 48 records
pub fn schedule() -> Vec<f64> {
    let mut times = vec![0.0];
    for (step, last) in [(10.0, 100.0), (100.0, 1_000.0), (1_000.0, 10_000.0), (10_000.0, 200_000.0)] {
        let mut count = 1;
        while step * count as f64 <= last {
            let time = step * count as f64;
            if time > times[times.len() - 1] {
                times.push(time);
            }
            count += 1;
        }
    }
    times
}

// A counter that starts at a fraction of a period shows floor(f T + phase)
// edges; a phase of one half rounds to the nearest count.
pub fn counted_at_phase(freq_hz: f64, phase: f64) -> f64 {
    (freq_hz * WINDOW_S + phase).floor() / WINDOW_S
}

// Phase of the committed logs: the nearest count
pub const NEAREST: f64 = 0.5;

// Counter phases of the table-generated logs in the tests
pub const PHASES: [f64; 4] = [0.0, 0.25, 0.5, 0.75];

// ---------------------------------------------------------------------------
// Cases
// ---------------------------------------------------------------------------

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Case {
    pub name: &'static str,
    pub ring: &'static str,
    pub stress: LogStress,
    pub stress_v: f64,
    pub form: LawForm,
    // Shift over the device's Vth0 at 200,000 s, from the study's Table 1
    pub ratio: f64,
    pub study_row: &'static str,
}

pub const CASES: [Case; 6] = [
    Case { name: "nor_nbti_l1x_1p3v",  ring: "nor11",  stress: LogStress::Nbti,  stress_v: 1.3, form: LawForm::Power(SIXTH),
           ratio: 0.0053, study_row: "L1X, 1.3 V, NBTI" },
    Case { name: "nor_nbti_m1x_1p2v",  ring: "nor11",  stress: LogStress::Nbti,  stress_v: 1.2, form: LawForm::Power(SIXTH),
           ratio: 0.0013, study_row: "M1X, 1.2 V, NBTI" },
    Case { name: "nand_pbti_l1x_1p3v", ring: "nand11", stress: LogStress::Pbti,  stress_v: 1.3, form: LawForm::Power(QUARTER),
           ratio: 0.0050, study_row: "L1X, 1.3 V, PBTI" },
    Case { name: "nand_pbti_m1x_1p2v", ring: "nand11", stress: LogStress::Pbti,  stress_v: 1.2, form: LawForm::Power(SIXTH),
           ratio: 0.0021, study_row: "M1X, 1.2 V, PBTI" },
    Case { name: "nor_nbti_td",        ring: "nor11",  stress: LogStress::Nbti,  stress_v: 1.2, form: LawForm::TrapDetrap,
           ratio: 0.0027, study_row: "L1X, 1.2 V, NBTI" },
    Case { name: "nor_nostr_m1x_1p2v", ring: "nor11",  stress: LogStress::Nostr, stress_v: 1.2, form: LawForm::Power(SIXTH),
           ratio: 0.0015, study_row: "M1X, 1.2 V, NOSTR" },
];

pub fn case(name: &str) -> Result<Case> {
    match CASES.iter().find(|case| case.name == name) {
        Some(case) => Ok(*case),
        None => {
            let known: Vec<_> = CASES.iter().map(|case| case.name).collect();
            bail!("unknown case '{name}' (known: {})", known.join(", "))
        }
    }
}

// The NBTI and no-stress pair of the study's M1X rows at 1.2 V
pub const DRIFT_PAIR: (&str, &str) = ("nor_nbti_m1x_1p2v", "nor_nostr_m1x_1p2v");

impl Case {
    pub fn ring(&self) -> Result<Ring> {
        ring(self.ring)
    }

    pub fn device(&self) -> Result<Device> {
        log_device(&self.ring()?, self.stress)
    }

    pub fn path(&self, folder: &Path) -> std::path::PathBuf {
        folder.join(format!("{}.csv", self.name))
    }

    // Given law, scaled to the study's ratio on the device's own Vth0
    pub fn law(&self, references: &ReferenceFile) -> Result<Law> {
        let shift_mv = 1e3 * references.shift_v(self.device()?, self.ratio);
        Law::reaching(self.form, shift_mv)
    }

    // Shift on the case's device at every record; t = 0 is the fresh ring.
    pub fn points(&self, law: &Law, times: &[f64]) -> Result<Vec<Point>> {
        let device = self.device()?;
        Ok(times.iter().map(|&t| if t == 0.0 { Point::FRESH } else { Point::on_axis(device, law.shift_mv(t)) }).collect())
    }

    fn log(&self, frequencies: &[f64], times: &[f64], phase: f64, command: &str) -> Result<FrequencyLog> {
        if !(0.0..1.0).contains(&phase) {
            bail!("counter phase {phase} lies outside 0 to 1");
        }
        let records =
            times.iter().zip(frequencies).map(|(&time_s, &freq)| Record { time_s, freq_hz: counted_at_phase(freq, phase) }).collect();
        Ok(FrequencyLog {
            origin: self.name.to_string(),
            command: Some(command.to_string()),
            ring: self.ring()?,
            stress: self.stress,
            stress_v: self.stress_v,
            temp_c: corner(RING_CORNER)?.temp_c,
            records,
            lines: SourceLines::default(),
        })
    }
}

// ---------------------------------------------------------------------------
// Generators
// ---------------------------------------------------------------------------

// Delta f from the ring table, fast enough for tests
pub fn table_log(table: &RingTable, case: &Case, law: &Law, phase: f64, command: &str) -> Result<FrequencyLog> {
    if table.ring != case.ring {
        bail!("{}: case of ring {} given the table of ring {}", case.name, case.ring, table.ring);
    }
    let times = schedule();
    let fresh = table.fresh_frequency()?;
    let frequencies: Vec<f64> = case
        .points(law, &times)?
        .into_iter()
        .map(|point| Ok(fresh * (1.0 - table.interpolate(point)?)))
        .collect::<Result<_>>()?;
    case.log(&frequencies, &times, phase, command)
}

// Each case's records in ngspice, split into chunks across the workers
pub fn direct_logs(
    kit: &Kit,
    cases: &[(Case, Law)],
    workers: usize,
    folder: &Path,
    command: &str,
) -> Result<Vec<FrequencyLog>> {
    let times = schedule();
    let requests: Vec<Request> = cases
        .iter()
        .map(|(case, law)| Ok(Request { ring: case.ring()?, points: case.points(law, &times)? }))
        .collect::<Result<_>>()?;
    let simulated = simulate(kit, &corner(RING_CORNER)?, &MEASUREMENT, &requests, workers, folder)?;
    cases.iter().zip(&simulated).map(|((case, _), result)| case.log(&result.frequencies, &times, NEAREST, command)).collect()
}
