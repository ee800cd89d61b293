// ---------------------------------------------------------------------------
// law.rs    ageing laws of threshold shift against stress time
// ---------------------------------------------------------------------------

use anyhow::{Result, bail};

// The study's reference time, where its Table 1 gives each shift
pub const REFERENCE_TIME_S: f64 = 200_000.0;

// Ten years of DC stress
pub const LIFETIME_S: f64 = 3.156e8;

// The two exponents that the study states
pub const SIXTH: f64 = 1.0 / 6.0;
pub const QUARTER: f64 = 0.25;

// ---------------------------------------------------------------------------
// Laws
// ---------------------------------------------------------------------------

#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Law {
    // offset + amplitude * t^exponent
    Power { offset_mv: f64, amplitude_mv: f64, exponent: f64 },
    // intercept + slope * ln t
    TrapDetrap { intercept_mv: f64, slope_mv: f64 },
}

impl Law {
    pub fn power(amplitude_mv: f64, exponent: f64) -> Law {
        Law::Power { offset_mv: 0.0, amplitude_mv, exponent }
    }

    // Ageing shift at a stress time. A power law's offset is the counting
    // error of f(0) that every record shares, so it is left out here.
    pub fn shift_mv(&self, time_s: f64) -> f64 {
        match *self {
            Law::Power { amplitude_mv, exponent, .. } => amplitude_mv * time_s.powf(exponent),
            Law::TrapDetrap { intercept_mv, slope_mv } => intercept_mv + slope_mv * time_s.ln(),
        }
    }

    // Fitted curve through the inverted records, offset included
    pub fn curve_mv(&self, time_s: f64) -> f64 {
        match *self {
            Law::Power { offset_mv, .. } => offset_mv + self.shift_mv(time_s),
            Law::TrapDetrap { .. } => self.shift_mv(time_s),
        }
    }

    pub fn exponent(&self) -> Option<f64> {
        match *self {
            Law::Power { exponent, .. } => Some(exponent),
            Law::TrapDetrap { .. } => None,
        }
    }

    // A law that reaches a given shift at the study's reference time
    pub fn reaching(form: LawForm, shift_mv: f64) -> Result<Law> {
        if !(shift_mv.is_finite() && shift_mv > 0.0) {
            bail!("shift {shift_mv} mV at {REFERENCE_TIME_S} s is not a positive number");
        }
        Ok(match form {
            LawForm::Power(exponent) => Law::power(shift_mv / REFERENCE_TIME_S.powf(exponent), exponent),
            LawForm::TrapDetrap => Law::TrapDetrap { intercept_mv: 0.0, slope_mv: shift_mv / REFERENCE_TIME_S.ln() },
        })
    }

    pub fn describe(&self) -> String {
        match *self {
            Law::Power { offset_mv, amplitude_mv, exponent } => {
                format!("{offset_mv:.6} mV + {amplitude_mv:.6} mV * t^{exponent:.6}")
            }
            Law::TrapDetrap { intercept_mv, slope_mv } => format!("{intercept_mv:.6} mV + {slope_mv:.6} mV * ln t"),
        }
    }
}

// Form of a given law, before its scale is set
#[derive(Clone, Copy, Debug, PartialEq)]
pub enum LawForm {
    Power(f64),
    TrapDetrap,
}

impl LawForm {
    pub fn describe(&self) -> String {
        match *self {
            LawForm::Power(exponent) if exponent == SIXTH => "t^(1/6)".into(),
            LawForm::Power(exponent) if exponent == QUARTER => "t^(1/4)".into(),
            LawForm::Power(exponent) => format!("t^{exponent}"),
            LawForm::TrapDetrap => "B + C ln t".into(),
        }
    }
}
