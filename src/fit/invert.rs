// ---------------------------------------------------------------------------
// invert.rs    ring logs to threshold shift over time
// ---------------------------------------------------------------------------

use super::log::{FrequencyLog, LogStress};
use crate::kit::Corner;
use crate::netlist::{Device, stressed_device};
use crate::ring::Ring;
use crate::ring::table::RingTable;
use anyhow::{Context, Result, bail};

// ---------------------------------------------------------------------------
// Device of a log
// ---------------------------------------------------------------------------

// A no-stress log is read as an equivalent shift on the device that the
// ring's own stress ages, which is how its drift is subtracted.
pub fn log_device(ring: &Ring, stress: LogStress) -> Result<Device> {
    let Some(own) = ring.stress else {
        bail!("ring {} stresses NMOS and PMOS in alternate stages at once, so its log cannot be inverted to one device type", ring.name);
    };
    Ok(stressed_device(stress.stress().unwrap_or(own)))
}

pub fn inversion_device(log: &FrequencyLog) -> Result<Device> {
    log_device(&log.ring, log.stress).with_context(|| log.place(log.lines.ring))
}

// The table holds one temperature, so a log of another is refused.
pub fn check_conditions(log: &FrequencyLog, corner: &Corner) -> Result<()> {
    if log.temp_c != corner.temp_c {
        bail!(
            "{}: measured at {} C, but the ring table is for {} at {} C",
            log.place(log.lines.temp_c),
            log.temp_c,
            corner.name,
            corner.temp_c
        );
    }
    Ok(())
}

// ---------------------------------------------------------------------------
// Drift reference
// ---------------------------------------------------------------------------

// Delta f of a reference at each time, linear in log time between its
// records after t = 0.
pub fn reference_at(reference: &[(f64, f64)], times: &[f64]) -> Result<Vec<f64>> {
    if reference.len() < 2 {
        bail!("the reference has {} records after t = 0; two or more are needed", reference.len());
    }
    let (first, last) = (reference[0].0, reference[reference.len() - 1].0);
    times
        .iter()
        .map(|&time| {
            if !(time >= first && time <= last) {
                bail!("record at {time} s lies outside the reference's span, {first} s to {last} s");
            }
            let upper = reference.iter().position(|&(t, _)| t >= time).unwrap().max(1);
            let ((t0, y0), (t1, y1)) = (reference[upper - 1], reference[upper]);
            let fraction = (time.ln() - t0.ln()) / (t1.ln() - t0.ln());
            Ok(y0 + fraction * (y1 - y0))
        })
        .collect()
}

// ---------------------------------------------------------------------------
// Inversion
// ---------------------------------------------------------------------------

#[derive(Clone, Debug, PartialEq)]
pub struct Drift {
    pub delta_f: Vec<f64>,
    pub shift_mv: Vec<f64>,
    pub corrected_delta_f: Vec<f64>,
    pub corrected_mv: Vec<f64>,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Inversion {
    pub device: Device,
    pub times: Vec<f64>,
    pub delta_f: Vec<f64>,
    pub shift_mv: Vec<f64>,
    pub drift: Option<Drift>,
}

// The error names the stressed log's record, whose time the value belongs to.
fn invert_all(table: &RingTable, device: Device, values: &[f64], log: &FrequencyLog) -> Result<Vec<f64>> {
    values
        .iter()
        .enumerate()
        .map(|(index, &value)| {
            table.invert(device, value).with_context(|| format!("{}: record at {} s", log.record_place(index), log.records[index + 1].time_s))
        })
        .collect()
}

pub fn invert_log(table: &RingTable, log: &FrequencyLog, reference: Option<&FrequencyLog>) -> Result<Inversion> {
    let device = inversion_device(log)?;
    if table.ring != log.ring.name {
        bail!("{}: log of ring {} given the table of ring {}", log.place(log.lines.ring), log.ring.name, table.ring);
    }
    let (times, delta_f): (Vec<f64>, Vec<f64>) = log.degradation().into_iter().unzip();
    let shift_mv = invert_all(table, device, &delta_f, log)?;

    let drift = match reference {
        None => None,
        Some(reference) => {
            if reference.stress != LogStress::Nostr {
                bail!("{}: a reference must be a nostr log, not {}", reference.place(reference.lines.stress), reference.stress.name());
            }
            if log.stress == LogStress::Nostr {
                bail!("{}: a nostr log has no drift to remove", log.place(log.lines.stress));
            }
            if reference.ring.name != log.ring.name || reference.temp_c != log.temp_c {
                bail!(
                    "{}: reference of ring {} at {} C does not match {} at {} C",
                    reference.place(reference.lines.ring),
                    reference.ring.name,
                    reference.temp_c,
                    log.ring.name,
                    log.temp_c
                );
            }
            let degradation = reference.degradation();
            let drift_delta_f: Vec<f64> = times
                .iter()
                .enumerate()
                .map(|(index, &time)| {
                    reference_at(&degradation, &[time])
                        .map(|values| values[0])
                        .with_context(|| format!("{} against the reference {}", log.record_place(index), reference.origin))
                })
                .collect::<Result<_>>()?;
            let corrected_delta_f: Vec<f64> = delta_f.iter().zip(&drift_delta_f).map(|(a, b)| a - b).collect();
            Some(Drift {
                shift_mv: invert_all(table, device, &drift_delta_f, log)
                    .with_context(|| format!("drift of {} at the times of {}", reference.origin, log.origin))?,
                corrected_mv: invert_all(table, device, &corrected_delta_f, log).context("shift corrected for drift")?,
                delta_f: drift_delta_f,
                corrected_delta_f,
            })
        }
    };
    Ok(Inversion { device, times, delta_f, shift_mv, drift })
}
