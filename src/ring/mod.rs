// ---------------------------------------------------------------------------
// mod.rs    ring oscillators and their frequency measurement
// ---------------------------------------------------------------------------

pub mod check;
pub mod command;
pub mod deck;
pub mod sweep;
pub mod table;

use crate::netlist::{Device, Stress};
use anyhow::{Context, Result, bail};

// ---------------------------------------------------------------------------
// Degradation ratio
// ---------------------------------------------------------------------------

// Over the fresh frequency
pub fn delta_f(fresh: f64, aged: f64) -> f64 {
    (fresh - aged) / fresh
}

// ---------------------------------------------------------------------------
// Rings
// ---------------------------------------------------------------------------

pub const STAGES: usize = 11;

// Corner of the table: the study's operating point
pub const RING_CORNER: &str = "tt_1p20V_125C";

#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Level {
    Low,
    High,
}

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Enable {
    pub pin: &'static str,
    pub level: Level,
}

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Ring {
    pub name: &'static str,
    pub cell: &'static str,
    pub input: &'static str,
    pub enable: Option<Enable>,
    pub nmos: &'static str,
    pub pmos: &'static str,
    // The study's stress of the ring; inv11 ages both device types at once.
    pub stress: Option<Stress>,
    pub slowest_period: f64,
}

// The slowest period is that of the ring at the largest shift of the grid
// (50 mV on both devices) in the committed table, rounded up to 10 ps. It
// sets the stop time, which leaves two such periods after the last crossing
// that is used.
pub const RINGS: [Ring; 3] = [
    Ring { name: "inv11",  cell: "sg13g2_inv_1",   input: "A", enable: None,
           nmos: "XN0", pmos: "XP0", stress: None,               slowest_period: 0.67e-9 },
    Ring { name: "nand11", cell: "sg13g2_nand2_1", input: "B", enable: Some(Enable { pin: "A", level: Level::High }),
           nmos: "XN1", pmos: "XP1", stress: Some(Stress::Pbti), slowest_period: 1.14e-9 },
    Ring { name: "nor11",  cell: "sg13g2_nor2_1",  input: "A", enable: Some(Enable { pin: "B", level: Level::Low }),
           nmos: "XN0", pmos: "XP0", stress: Some(Stress::Nbti), slowest_period: 1.27e-9 },
];

pub fn ring(name: &str) -> Result<Ring> {
    RINGS.iter().find(|ring| ring.name == name).copied().with_context(|| {
        let known: Vec<_> = RINGS.iter().map(|ring| ring.name).collect();
        format!("unknown ring '{name}' (known: {})", known.join(", "))
    })
}

impl Ring {
    pub fn instance(&self, device: Device) -> &'static str {
        match device {
            Device::Nmos => self.nmos,
            Device::Pmos => self.pmos,
        }
    }
}

// Deck parameter that carries a device type's shift
pub fn axis_parameter(device: Device) -> &'static str {
    match device {
        Device::Nmos => "dvn",
        Device::Pmos => "dvp",
    }
}

// ---------------------------------------------------------------------------
// Shift grid
// ---------------------------------------------------------------------------

// Both axes, in millivolts. Negative shifts serve logs corrected for drift.
pub const GRID_MV: [f64; 12] = [-5.0, -2.0, -1.0, 0.0, 0.5, 1.0, 2.0, 5.0, 10.0, 20.0, 35.0, 50.0];

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Point {
    pub dvn_mv: f64,
    pub dvp_mv: f64,
}

impl Point {
    pub const FRESH: Point = Point { dvn_mv: 0.0, dvp_mv: 0.0 };

    pub fn new(dvn_mv: f64, dvp_mv: f64) -> Point {
        Point { dvn_mv, dvp_mv }
    }

    // A shift on one device type, the other at zero
    pub fn on_axis(device: Device, shift_mv: f64) -> Point {
        match device {
            Device::Nmos => Point::new(shift_mv, 0.0),
            Device::Pmos => Point::new(0.0, shift_mv),
        }
    }

    pub fn shift_mv(&self, device: Device) -> f64 {
        match device {
            Device::Nmos => self.dvn_mv,
            Device::Pmos => self.dvp_mv,
        }
    }
}

// NMOS shift outer, PMOS shift inner
pub fn grid_points() -> Vec<Point> {
    GRID_MV.iter().flat_map(|&dvn| GRID_MV.iter().map(move |&dvp| Point::new(dvn, dvp))).collect()
}

// ---------------------------------------------------------------------------
// Frequency measurement
// ---------------------------------------------------------------------------

// Rising crossings of n0 at VDD/2 are counted from zero. The first `skip` are
// passed over, and f = periods / (t[skip + periods] - t[skip]).
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Measurement {
    pub skip: usize,
    pub periods: usize,
    pub step: f64,
}

// Cheapest candidate that meets the resolution limit on every ring and axis
pub const MEASUREMENT: Measurement = Measurement { skip: 1, periods: 2, step: 5e-12 };

// Each period of the window must lie within this share of their mean, and
// the first crossing is always skipped. The first period after the start was
// 0.3 % to 1.1 % short of the settled ones on inv11 and nor11, but within
// 0.1 % on nand11, so the skip and not the regularity rule keeps the start out.
pub const REGULARITY: f64 = 1e-3;

impl Measurement {
    // Two periods beyond the last crossing that is used
    pub fn stop(&self, ring: &Ring) -> f64 {
        (self.skip + self.periods + 2) as f64 * ring.slowest_period
    }

    // As the table's measurement line gives it
    pub fn describe(&self) -> String {
        format!(
            "rising crossings of n0 at VDD/2, {} skipped, {} periods, maximum step {} ps, stop at {} slowest periods",
            self.skip,
            self.periods,
            self.step * 1e12,
            self.skip + self.periods + 2
        )
    }

    pub fn validate(&self) -> Result<()> {
        if self.periods < 2 {
            bail!("a measurement needs at least two periods, so that their regularity can be checked");
        }
        if self.skip < 1 {
            bail!("the first crossing comes from the start and must be skipped");
        }
        if !(self.step > 0.0 && self.step.is_finite()) {
            bail!("maximum step {} is not a positive time", self.step);
        }
        Ok(())
    }

    pub fn frequency(&self, crossings: &[f64]) -> Result<f64> {
        self.validate()?;
        let needed = self.skip + self.periods + 1;
        if crossings.len() < needed {
            bail!("the ring made {} rising crossings, {needed} are needed", crossings.len());
        }
        let window = &crossings[self.skip..needed];
        let span = window[self.periods] - window[0];
        if !(span > 0.0) || !span.is_finite() {
            bail!("crossing times do not increase");
        }
        let mean = span / self.periods as f64;
        for (number, pair) in window.windows(2).enumerate() {
            let period = pair[1] - pair[0];
            if (period - mean).abs() > REGULARITY * mean {
                bail!(
                    "period {} of the window is {period:.6e} s against a mean of {mean:.6e} s; the oscillation is not regular",
                    self.skip + number
                );
            }
        }
        Ok(self.periods as f64 / span)
    }
}

// Halvings of the crossing search inside one sample interval
pub const CROSSING_HALVINGS: usize = 60;

// Times at which the samples rise through the level. A cubic is laid through
// the four samples nearest each bracketing pair and solved by bisection. A
// straight line between two samples left about 1e-6 of scatter in delta f at
// a 2 ps step (inv11), the cubic about 2e-8.
pub fn rising_crossings(samples: &[(f64, f64)], level: f64) -> Vec<f64> {
    let mut crossings = Vec::new();
    for index in 0..samples.len().saturating_sub(1) {
        let ((t0, v0), (t1, v1)) = (samples[index], samples[index + 1]);
        if !(v0 < level && v1 >= level) {
            continue;
        }
        if samples.len() < 4 {
            crossings.push(t0 + (level - v0) * (t1 - t0) / (v1 - v0));
            continue;
        }
        let first = index.saturating_sub(1).min(samples.len() - 4);
        let nodes = &samples[first..first + 4];
        let (mut lower, mut upper) = (t0, t1);
        for _ in 0..CROSSING_HALVINGS {
            let middle = 0.5 * (lower + upper);
            if lagrange(nodes, middle) < level {
                lower = middle;
            } else {
                upper = middle;
            }
        }
        crossings.push(0.5 * (lower + upper));
    }
    crossings
}

// Polynomial through the given samples, evaluated at a time
fn lagrange(nodes: &[(f64, f64)], time: f64) -> f64 {
    let mut sum = 0.0;
    for (i, &(ti, vi)) in nodes.iter().enumerate() {
        let mut weight = 1.0;
        for (j, &(tj, _)) in nodes.iter().enumerate() {
            if i != j {
                weight *= (time - tj) / (ti - tj);
            }
        }
        sum += weight * vi;
    }
    sum
}

// Two columns, time and voltage, as ngspice's wrdata writes them
pub fn read_waveform(text: &str) -> Result<Vec<(f64, f64)>> {
    let mut samples: Vec<(f64, f64)> = Vec::new();
    for (number, line) in text.lines().enumerate() {
        let fields: Vec<&str> = line.split_whitespace().collect();
        if fields.is_empty() {
            continue;
        }
        let parsed: Vec<f64> = fields.iter().filter_map(|field| field.parse().ok()).collect();
        if fields.len() != 2 || parsed.len() != 2 || parsed.iter().any(|value| !value.is_finite()) {
            bail!("waveform line {}: expected a time and a voltage, found '{}'", number + 1, line.trim());
        }
        if let Some(&(previous, _)) = samples.last()
            && !(parsed[0] > previous)
        {
            bail!("waveform line {}: time {} does not increase", number + 1, parsed[0]);
        }
        samples.push((parsed[0], parsed[1]));
    }
    if samples.len() < 2 {
        bail!("waveform has {} samples", samples.len());
    }
    Ok(samples)
}

// ---------------------------------------------------------------------------
// Resolution
// ---------------------------------------------------------------------------

// Shifts of the resolution figure along one axis, in millivolts
pub const RESOLUTION_MV: [f64; 6] = [0.0, 0.1, 0.2, 0.3, 0.4, 0.5];
pub const RESOLUTION_LIMIT: f64 = 1e-6;

// Least-squares straight line: intercept, slope, and RMS residual about it
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct LineFit {
    pub intercept: f64,
    pub slope: f64,
    pub residual: f64,
}

pub fn fit_line(shifts: &[f64], delta_fs: &[f64]) -> Result<LineFit> {
    if shifts.len() != delta_fs.len() || shifts.len() < 3 {
        bail!("a line fit needs at least 3 points and a value for each ({} shifts, {} values)", shifts.len(), delta_fs.len());
    }
    if shifts.iter().chain(delta_fs).any(|value| !value.is_finite()) {
        bail!("a point of the line fit is not finite");
    }
    if shifts.iter().all(|shift| *shift == shifts[0]) {
        bail!("the shifts of the line fit are all equal");
    }
    let count = shifts.len() as f64;
    let mean_x = shifts.iter().sum::<f64>() / count;
    let mean_y = delta_fs.iter().sum::<f64>() / count;
    let sxx: f64 = shifts.iter().map(|x| (x - mean_x).powi(2)).sum();
    let sxy: f64 = shifts.iter().zip(delta_fs).map(|(x, y)| (x - mean_x) * (y - mean_y)).sum();
    let slope = sxy / sxx;
    let squares: f64 = shifts
        .iter()
        .zip(delta_fs)
        .map(|(x, y)| (y - mean_y - slope * (x - mean_x)).powi(2))
        .sum();
    Ok(LineFit { intercept: mean_y - slope * mean_x, slope, residual: (squares / count).sqrt() })
}

// The resolution figure: RMS residual of the line through the points
pub fn resolution(shifts: &[f64], delta_fs: &[f64]) -> Result<f64> {
    Ok(fit_line(shifts, delta_fs)?.residual)
}
