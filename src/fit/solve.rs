// ---------------------------------------------------------------------------
// solve.rs    least-squares fits of the four ageing laws
// ---------------------------------------------------------------------------

use super::law::{Law, QUARTER, SIXTH};
use crate::ring::{LineFit, fit_line};
use anyhow::{Result, bail};
use levenberg_marquardt::{LeastSquaresProblem, LevenbergMarquardt};
use nalgebra::{Dyn, Matrix3, OMatrix, OVector, U3, Vector3};
use statrs::distribution::{ContinuousCDF, StudentsT};

// Levenberg-Marquardt stops after PATIENCE * 4 evaluations at most.
pub const PATIENCE: usize = 200;

pub const CONFIDENCE: f64 = 0.95;

// AICc difference below which two laws are not distinguished
pub const AICC_MARGIN: f64 = 2.0;

// A free power law needs three parameters and the variance.
pub const MINIMUM_RECORDS: usize = 6;

// ---------------------------------------------------------------------------
// Law kinds
// ---------------------------------------------------------------------------

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum LawKind {
    PowerFree,
    PowerSixth,
    PowerQuarter,
    TrapDetrap,
}

pub const LAW_KINDS: [LawKind; 4] = [LawKind::PowerFree, LawKind::PowerSixth, LawKind::PowerQuarter, LawKind::TrapDetrap];

impl LawKind {
    pub fn name(&self) -> &'static str {
        match self {
            LawKind::PowerFree => "power, free",
            LawKind::PowerSixth => "power, n = 1/6",
            LawKind::PowerQuarter => "power, n = 1/4",
            LawKind::TrapDetrap => "trap-detrap",
        }
    }

    pub fn form(&self) -> &'static str {
        match self {
            LawKind::PowerFree => "dV0 + A t^n",
            LawKind::PowerSixth => "dV0 + A t^(1/6)",
            LawKind::PowerQuarter => "dV0 + A t^(1/4)",
            LawKind::TrapDetrap => "B + C ln t",
        }
    }

    pub fn parameters(&self) -> usize {
        match self {
            LawKind::PowerFree => 3,
            _ => 2,
        }
    }
}

// ---------------------------------------------------------------------------
// Outcomes
// ---------------------------------------------------------------------------

#[derive(Clone, Debug, PartialEq)]
pub struct Fitted {
    pub kind: LawKind,
    pub law: Law,
    pub rss: f64,
    pub aicc: f64,
    // Free power law only
    pub exponent_interval: Option<(f64, f64)>,
}

#[derive(Clone, Debug, PartialEq)]
pub enum Outcome {
    Fitted(Fitted),
    NotFitting { kind: LawKind, reason: String },
}

impl Outcome {
    pub fn kind(&self) -> LawKind {
        match self {
            Outcome::Fitted(fitted) => fitted.kind,
            Outcome::NotFitting { kind, .. } => *kind,
        }
    }

    pub fn fitted(&self) -> Option<&Fitted> {
        match self {
            Outcome::Fitted(fitted) => Some(fitted),
            Outcome::NotFitting { .. } => None,
        }
    }
}

#[derive(Clone, Debug, PartialEq)]
pub struct Ranking {
    pub best: LawKind,
    // AICc of the next law minus that of the best; None with one law fitted
    pub margin: Option<f64>,
}

impl Ranking {
    pub fn distinguished(&self) -> bool {
        self.margin.is_none_or(|margin| margin >= AICC_MARGIN)
    }
}

#[derive(Clone, Debug, PartialEq)]
pub struct FitSet {
    pub records: usize,
    pub outcomes: Vec<Outcome>,
    // None when no law fits
    pub ranking: Option<Ranking>,
}

impl FitSet {
    pub fn outcome(&self, kind: LawKind) -> &Outcome {
        self.outcomes.iter().find(|outcome| outcome.kind() == kind).expect("every law kind has an outcome")
    }

    pub fn fitted(&self, kind: LawKind) -> Option<&Fitted> {
        self.outcome(kind).fitted()
    }

    pub fn exponent_interval(&self) -> Option<(f64, f64)> {
        self.fitted(LawKind::PowerFree).and_then(|fitted| fitted.exponent_interval)
    }
}

// ---------------------------------------------------------------------------
// Statistics
// ---------------------------------------------------------------------------

// Small-sample Akaike criterion of a least-squares fit; the variance counts
// as one parameter beside the law's own.
pub fn aicc(rss: f64, records: usize, law_parameters: usize) -> Result<f64> {
    let n = records as f64;
    let k = (law_parameters + 1) as f64;
    if !(rss.is_finite() && rss > 0.0) {
        bail!("residual sum of squares {rss} is not a positive number, so AICc is undefined");
    }
    if n - k - 1.0 <= 0.0 {
        bail!("{records} records are too few for AICc with {law_parameters} law parameters");
    }
    Ok(n * (rss / n).ln() + 2.0 * k + 2.0 * k * (k + 1.0) / (n - k - 1.0))
}

// Two-sided quantile of Student's t
pub fn student_t(confidence: f64, freedom: usize) -> Result<f64> {
    if freedom == 0 || !(confidence > 0.0 && confidence < 1.0) {
        bail!("no Student's t for confidence {confidence} and {freedom} degrees of freedom");
    }
    let distribution = StudentsT::new(0.0, 1.0, freedom as f64).map_err(|error| anyhow::anyhow!("{error}"))?;
    Ok(distribution.inverse_cdf(0.5 + 0.5 * confidence))
}

// Lowest AICc first; a tie keeps the order of LAW_KINDS.
pub fn rank(outcomes: &[Outcome]) -> Option<Ranking> {
    let mut fitted: Vec<&Fitted> = outcomes.iter().filter_map(Outcome::fitted).collect();
    fitted.sort_by(|a, b| {
        a.aicc.total_cmp(&b.aicc).then_with(|| {
            let order = |kind: LawKind| LAW_KINDS.iter().position(|known| *known == kind);
            order(a.kind).cmp(&order(b.kind))
        })
    });
    let best = fitted.first()?;
    Some(Ranking { best: best.kind, margin: fitted.get(1).map(|next| next.aicc - best.aicc) })
}

// ---------------------------------------------------------------------------
// Linear laws
// ---------------------------------------------------------------------------

// The fits evaluate each law here, apart from Law::shift_mv, so that a fault
// in the evaluation that writes synthetic logs cannot hide in the fit too.
fn model_mv(law: &Law, time_s: f64) -> f64 {
    match *law {
        Law::Power { offset_mv, amplitude_mv, exponent } => offset_mv + amplitude_mv * time_s.powf(exponent),
        Law::TrapDetrap { intercept_mv, slope_mv } => intercept_mv + slope_mv * time_s.ln(),
    }
}

fn rss_of(law: &Law, times: &[f64], shifts: &[f64]) -> f64 {
    times.iter().zip(shifts).map(|(&t, &y)| (model_mv(law, t) - y).powi(2)).sum()
}

// The law with its parameters, fitted or not; the verdict is made later.
fn linear_law(kind: LawKind, times: &[f64], shifts: &[f64]) -> Result<Law> {
    let basis = |t: f64| match kind {
        LawKind::PowerSixth => t.powf(SIXTH),
        LawKind::PowerQuarter => t.powf(QUARTER),
        LawKind::TrapDetrap => t.ln(),
        LawKind::PowerFree => unreachable!("the free power law is not linear"),
    };
    let x: Vec<f64> = times.iter().map(|&t| basis(t)).collect();
    let LineFit { intercept, slope, .. } = fit_line(&x, shifts)?;
    Ok(match kind {
        LawKind::PowerSixth => Law::Power { offset_mv: intercept, amplitude_mv: slope, exponent: SIXTH },
        LawKind::PowerQuarter => Law::Power { offset_mv: intercept, amplitude_mv: slope, exponent: QUARTER },
        _ => Law::TrapDetrap { intercept_mv: intercept, slope_mv: slope },
    })
}

fn scale_of(law: &Law) -> f64 {
    match *law {
        Law::Power { amplitude_mv, .. } => amplitude_mv,
        Law::TrapDetrap { slope_mv, .. } => slope_mv,
    }
}

fn judged(kind: LawKind, law: Law, times: &[f64], shifts: &[f64], exponent_interval: Option<(f64, f64)>) -> Outcome {
    let scale = scale_of(&law);
    if !(scale > 0.0) {
        let name = if kind == LawKind::TrapDetrap { "C" } else { "A" };
        return Outcome::NotFitting { kind, reason: format!("{name} = {scale:.6e} mV is not positive") };
    }
    let rss = rss_of(&law, times, shifts);
    match aicc(rss, times.len(), kind.parameters()) {
        Ok(aicc) => Outcome::Fitted(Fitted { kind, law, rss, aicc, exponent_interval }),
        Err(error) => Outcome::NotFitting { kind, reason: error.to_string() },
    }
}

// ---------------------------------------------------------------------------
// Free power law
// ---------------------------------------------------------------------------

struct PowerProblem<'a> {
    times: &'a [f64],
    shifts: &'a [f64],
    // offset, amplitude, exponent
    parameters: Vector3<f64>,
}

impl PowerProblem<'_> {
    fn law(&self) -> Law {
        Law::Power { offset_mv: self.parameters[0], amplitude_mv: self.parameters[1], exponent: self.parameters[2] }
    }

    fn jacobian_matrix(&self) -> OMatrix<f64, Dyn, U3> {
        let (amplitude, exponent) = (self.parameters[1], self.parameters[2]);
        OMatrix::<f64, Dyn, U3>::from_fn(self.times.len(), |row, column| {
            let t = self.times[row];
            let power = t.powf(exponent);
            match column {
                0 => 1.0,
                1 => power,
                _ => amplitude * power * t.ln(),
            }
        })
    }
}

impl LeastSquaresProblem<f64, Dyn, U3> for PowerProblem<'_> {
    type ResidualStorage = nalgebra::storage::Owned<f64, Dyn>;
    type JacobianStorage = nalgebra::storage::Owned<f64, Dyn, U3>;
    type ParameterStorage = nalgebra::storage::Owned<f64, U3>;

    fn set_params(&mut self, parameters: &Vector3<f64>) {
        self.parameters = *parameters;
    }

    fn params(&self) -> Vector3<f64> {
        self.parameters
    }

    fn residuals(&self) -> Option<OVector<f64, Dyn>> {
        let law = self.law();
        let values = OVector::<f64, Dyn>::from_iterator(
            self.times.len(),
            self.times.iter().zip(self.shifts).map(|(&t, &y)| model_mv(&law, t) - y),
        );
        values.iter().all(|value| value.is_finite()).then_some(values)
    }

    fn jacobian(&self) -> Option<OMatrix<f64, Dyn, U3>> {
        let jacobian = self.jacobian_matrix();
        jacobian.iter().all(|value| value.is_finite()).then_some(jacobian)
    }
}

fn free_power(times: &[f64], shifts: &[f64], start: Law) -> Outcome {
    let kind = LawKind::PowerFree;
    let Law::Power { offset_mv, amplitude_mv, exponent } = start else {
        unreachable!("the free power law starts from a power law");
    };
    let problem = PowerProblem { times, shifts, parameters: Vector3::new(offset_mv, amplitude_mv, exponent) };
    let (solved, report) = LevenbergMarquardt::new().with_patience(PATIENCE).minimize(problem);
    if !report.termination.was_successful() {
        return Outcome::NotFitting {
            kind,
            reason: format!(
                "Levenberg-Marquardt did not converge ({:?} after {} evaluations)",
                report.termination, report.number_of_evaluations
            ),
        };
    }
    let law = solved.law();
    if !(solved.parameters[2] > 0.0) {
        return Outcome::NotFitting { kind, reason: format!("n = {:.6} is not positive", solved.parameters[2]) };
    }

    // Interval of n from s^2 (J^T J)^-1
    let records = times.len();
    let jacobian = solved.jacobian_matrix();
    let normal: Matrix3<f64> = jacobian.transpose() * &jacobian;
    let Some(covariance) = normal.try_inverse() else {
        return Outcome::NotFitting { kind, reason: "J^T J is singular at the solution".into() };
    };
    let variance = rss_of(&law, times, shifts) / (records - 3) as f64;
    let quantile = match student_t(CONFIDENCE, records - 3) {
        Ok(quantile) => quantile,
        Err(error) => return Outcome::NotFitting { kind, reason: error.to_string() },
    };
    let half_width = quantile * (variance * covariance[(2, 2)]).sqrt();
    let exponent = solved.parameters[2];
    judged(kind, law, times, shifts, Some((exponent - half_width, exponent + half_width)))
}

// ---------------------------------------------------------------------------
// All four laws
// ---------------------------------------------------------------------------

pub fn fit_laws(times: &[f64], shifts_mv: &[f64]) -> Result<FitSet> {
    if times.len() != shifts_mv.len() {
        bail!("{} times against {} shifts", times.len(), shifts_mv.len());
    }
    if times.len() < MINIMUM_RECORDS {
        bail!("{} records after t = 0; the fits need at least {MINIMUM_RECORDS}", times.len());
    }
    if let Some(bad) = times.iter().find(|t| !(t.is_finite() && **t > 0.0)) {
        bail!("time {bad} s is not a positive number");
    }
    if let Some(bad) = shifts_mv.iter().find(|value| !value.is_finite()) {
        bail!("shift {bad} mV is not a number");
    }

    // Fixed exponents and the log law
    let mut outcomes = Vec::new();
    let mut starts = Vec::new();
    for kind in [LawKind::PowerSixth, LawKind::PowerQuarter, LawKind::TrapDetrap] {
        let law = linear_law(kind, times, shifts_mv)?;
        if kind != LawKind::TrapDetrap {
            starts.push((rss_of(&law, times, shifts_mv), law));
        }
        outcomes.push(judged(kind, law, times, shifts_mv, None));
    }

    // Free exponent, from the better fixed fit
    let start = if starts[0].0 <= starts[1].0 { starts[0].1 } else { starts[1].1 };
    outcomes.insert(0, free_power(times, shifts_mv, start));

    let ranking = rank(&outcomes);
    Ok(FitSet { records: times.len(), outcomes, ranking })
}
