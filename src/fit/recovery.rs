// ---------------------------------------------------------------------------
// recovery.rs    given law against the fitted laws
// ---------------------------------------------------------------------------

use super::law::{Law, QUARTER, REFERENCE_TIME_S, SIXTH};
use super::solve::{FitSet, LawKind};

// Fitted shift at 200,000 s against the given one
pub const SHIFT_TOLERANCE: f64 = 0.03;

#[derive(Clone, Debug, PartialEq)]
pub struct Recovery {
    pub given_mv: f64,
    // Shift of the law that the verdict reads: the free power law for a
    // given power law, the trap-detrap law for a given log law
    pub fitted_mv: Option<f64>,
    pub shift_error: Option<f64>,
    pub misses: Vec<String>,
}

impl Recovery {
    pub fn recovered(&self) -> bool {
        self.misses.is_empty()
    }
}

// The stated exponent that a given one must be told apart from
pub fn other_exponent(exponent: f64) -> Option<f64> {
    if exponent == SIXTH {
        Some(QUARTER)
    } else if exponent == QUARTER {
        Some(SIXTH)
    } else {
        None
    }
}

pub fn judge_recovery(given: &Law, fits: &FitSet) -> Recovery {
    let given_mv = given.shift_mv(REFERENCE_TIME_S);
    let mut misses = Vec::new();
    let read = match given {
        Law::Power { .. } => LawKind::PowerFree,
        Law::TrapDetrap { .. } => LawKind::TrapDetrap,
    };
    let fitted_mv = fits.fitted(read).map(|fitted| fitted.law.shift_mv(REFERENCE_TIME_S));
    let shift_error = fitted_mv.map(|fitted| (fitted - given_mv) / given_mv);

    match *given {
        Law::Power { exponent, .. } => {
            match fits.exponent_interval() {
                None => misses.push(format!("the free power law does not fit: {:?}", fits.outcome(LawKind::PowerFree))),
                Some((low, high)) => {
                    if !(exponent >= low && exponent <= high) {
                        misses.push(format!("given n = {exponent:.6} lies outside {low:.6} to {high:.6}"));
                    }
                    match other_exponent(exponent) {
                        Some(other) if other >= low && other <= high => {
                            misses.push(format!("the other stated n = {other:.6} lies inside {low:.6} to {high:.6}"))
                        }
                        Some(_) => {}
                        None => misses.push(format!("n = {exponent} is not one of the stated exponents")),
                    }
                }
            }
            match shift_error {
                Some(error) if error.abs() <= SHIFT_TOLERANCE => {}
                Some(error) => misses.push(format!(
                    "shift at {REFERENCE_TIME_S} s is {:.6} mV against {given_mv:.6} mV given ({:+.2} %)",
                    fitted_mv.unwrap(),
                    100.0 * error
                )),
                None => {}
            }
        }
        Law::TrapDetrap { .. } => match &fits.ranking {
            Some(ranking) if ranking.best == LawKind::TrapDetrap => {}
            Some(ranking) => misses.push(format!("{} ranks first, not trap-detrap", ranking.best.name())),
            None => misses.push("no law fits".into()),
        },
    }
    Recovery { given_mv, fitted_mv, shift_error, misses }
}
