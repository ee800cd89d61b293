// ---------------------------------------------------------------------------
// check.rs    direct ring runs against logs, laws and the table
// ---------------------------------------------------------------------------

use super::invert::invert_log;
use super::law::Law;
use super::log::FrequencyLog;
use super::solve::{FitSet, fit_laws};
use super::synth::{Case, WINDOW_S};
use crate::kit::{Kit, corner};
use crate::netlist::{Stress, stressed_device};
use crate::ring::check::REGENERATION_LIMIT;
use crate::ring::sweep::{Request, simulate};
use crate::ring::table::TableFile;
use crate::ring::{MEASUREMENT, Point, RING_CORNER, delta_f, ring};
use anyhow::{Result, bail};
use std::path::Path;

// ---------------------------------------------------------------------------
// NBTI on the NOR ring
// ---------------------------------------------------------------------------

pub const NBTI_SHIFT_MV: f64 = 2.0;

// Both frequencies are regenerated within REGENERATION_LIMIT each.
pub const NBTI_AGREEMENT: f64 = 2.0 * REGENERATION_LIMIT;

#[derive(Clone, Debug, PartialEq)]
pub struct NbtiRun {
    pub point: Point,
    pub simulated: f64,
    pub table: f64,
}

impl NbtiRun {
    pub fn judge(&self) -> Result<()> {
        let difference = self.simulated - self.table;
        if !(difference.abs() <= NBTI_AGREEMENT) {
            bail!(
                "nbti shift of {NBTI_SHIFT_MV} mV on nor11 (dvn {} mV, dvp {} mV) gives delta f {:.6e} against {:.6e} at (0, {NBTI_SHIFT_MV} mV) in the table ({:+.1} %), so the nbti shift is not on the PMOS",
                self.point.dvn_mv,
                self.point.dvp_mv,
                self.simulated,
                self.table,
                100.0 * difference / self.table
            );
        }
        Ok(())
    }
}

// The shift goes through the one stress-to-device function.
pub fn nbti_run(kit: &Kit, table: &TableFile, workers: usize, folder: &Path) -> Result<NbtiRun> {
    let nor = ring("nor11")?;
    let point = Point::on_axis(stressed_device(Stress::Nbti), NBTI_SHIFT_MV);
    let request = Request { ring: nor, points: vec![Point::FRESH, point] };
    let simulated = simulate(kit, &corner(RING_CORNER)?, &MEASUREMENT, &[request], workers, folder)?;
    let frequencies = &simulated[0].frequencies;
    let table_delta_f = table.ring(nor.name)?.interpolate(Point::new(0.0, NBTI_SHIFT_MV))?;
    Ok(NbtiRun { point, simulated: delta_f(frequencies[0], frequencies[1]), table: table_delta_f })
}

// ---------------------------------------------------------------------------
// Fitted law played back
// ---------------------------------------------------------------------------

// Records left out of the fit, one in each decade of the schedule
pub const HELD_OUT_S: [f64; 4] = [30.0, 700.0, 5_000.0, 90_000.0];

// Share of the log's delta f, or one count, whichever is larger
pub const LAW_PLAYBACK_LIMIT: f64 = 0.05;

// Delta f of one count of the window at the fresh frequency
pub fn count_delta_f(fresh_hz: f64) -> f64 {
    1.0 / (fresh_hz * WINDOW_S)
}

pub fn allowance(log_delta_f: f64, fresh_hz: f64) -> f64 {
    (LAW_PLAYBACK_LIMIT * log_delta_f.abs()).max(count_delta_f(fresh_hz))
}

// Fits without the held-out records, and the best law's shift at each of them
pub fn held_out_fit(table: &TableFile, log: &FrequencyLog) -> Result<(FitSet, Law)> {
    let inversion = invert_log(table.ring(log.ring.name)?, log, None)?;
    for time in HELD_OUT_S {
        if !inversion.times.contains(&time) {
            bail!("{}: no record at {time} s to hold out", log.origin);
        }
    }
    let (times, shifts): (Vec<f64>, Vec<f64>) = inversion
        .times
        .iter()
        .zip(&inversion.shift_mv)
        .filter(|(time, _)| !HELD_OUT_S.contains(time))
        .map(|(time, shift)| (*time, *shift))
        .unzip();
    let fits = fit_laws(&times, &shifts)?;
    let Some(ranking) = &fits.ranking else {
        bail!("{}: no law fits", log.origin);
    };
    let law = fits.fitted(ranking.best).expect("the best law is fitted").law;
    Ok((fits, law))
}

#[derive(Clone, Debug, PartialEq)]
pub struct LawPlaybackRow {
    pub case: String,
    pub time_s: f64,
    pub shift_mv: f64,
    pub log_delta_f: f64,
    pub simulated: f64,
    pub allowance: f64,
}

impl LawPlaybackRow {
    pub fn passes(&self) -> bool {
        (self.simulated - self.log_delta_f).abs() <= self.allowance
    }
}

pub fn judge_law_playback(rows: &[LawPlaybackRow]) -> Result<()> {
    if rows.is_empty() {
        bail!("no held-out record was played back");
    }
    let failures: Vec<String> = rows
        .iter()
        .filter(|row| !row.passes())
        .map(|row| {
            format!(
                "{} at {} s: law shift {:.5} mV gives delta f {:.4e} against {:.4e} in the log, allowed {:.2e}",
                row.case, row.time_s, row.shift_mv, row.simulated, row.log_delta_f, row.allowance
            )
        })
        .collect();
    if !failures.is_empty() {
        bail!("{}", failures.join("; "));
    }
    Ok(())
}

// A direct ring run at the fitted curve's shift at every held-out record
pub fn law_playback(kit: &Kit, table: &TableFile, cases: &[(Case, FrequencyLog)], workers: usize, folder: &Path) -> Result<Vec<LawPlaybackRow>> {
    let mut requests = Vec::new();
    let mut laws = Vec::new();
    for (case, log) in cases {
        let (_, law) = held_out_fit(table, log)?;
        let device = case.device()?;
        let mut points = vec![Point::FRESH];
        points.extend(HELD_OUT_S.iter().map(|&time| Point::on_axis(device, law.curve_mv(time))));
        requests.push(Request { ring: log.ring, points });
        laws.push(law);
    }
    let simulated = simulate(kit, &corner(RING_CORNER)?, &MEASUREMENT, &requests, workers, folder)?;

    let mut rows = Vec::new();
    for (((case, log), law), result) in cases.iter().zip(&laws).zip(&simulated) {
        let degradation = log.degradation();
        for (index, &time) in HELD_OUT_S.iter().enumerate() {
            let log_delta_f = degradation.iter().find(|(t, _)| *t == time).map(|(_, value)| *value).unwrap();
            rows.push(LawPlaybackRow {
                case: case.name.to_string(),
                time_s: time,
                shift_mv: law.curve_mv(time),
                log_delta_f,
                simulated: delta_f(result.frequencies[0], result.frequencies[index + 1]),
                allowance: allowance(log_delta_f, log.fresh_frequency()),
            });
        }
    }
    Ok(rows)
}
