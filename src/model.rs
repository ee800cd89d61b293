// ---------------------------------------------------------------------------
// model.rs    characterised cell data and library header
// ---------------------------------------------------------------------------

// Every figure here is in SI units (seconds, farads, volts); the Liberty
// writer converts to the header's units.

// ---------------------------------------------------------------------------
// Library header read from the kit
// ---------------------------------------------------------------------------

#[derive(Clone, Debug, PartialEq)]
pub struct Header {
    pub input_threshold_pct_rise: f64,
    pub input_threshold_pct_fall: f64,
    pub output_threshold_pct_rise: f64,
    pub output_threshold_pct_fall: f64,
    pub slew_lower_threshold_pct_rise: f64,
    pub slew_lower_threshold_pct_fall: f64,
    pub slew_upper_threshold_pct_rise: f64,
    pub slew_upper_threshold_pct_fall: f64,
    pub slew_derate_from_library: f64,
    pub time_unit: Unit,
    pub capacitive_load_unit: Unit,
    pub voltage_unit: Unit,
    pub current_unit: Unit,
    pub leakage_power_unit: Unit,
    pub pulling_resistance_unit: Unit,
}

// A Liberty unit as written in the header ("1ns") and its size in SI units.
#[derive(Clone, Debug, PartialEq)]
pub struct Unit {
    pub text: String,
    pub si: f64,
}

// ---------------------------------------------------------------------------
// Tables and arcs
// ---------------------------------------------------------------------------

// index_1 is the input transition (s), index_2 the output load (F); values[i1][i2].
#[derive(Clone, Debug, PartialEq)]
pub struct Table {
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
    pub values: Vec<Vec<f64>>,
}

#[derive(Clone, Debug, PartialEq)]
pub struct TimingArc {
    pub related_pin: String,
    pub timing_type: String,
    pub timing_sense: String,
    pub when: Option<String>,
    pub cell_rise: Option<Table>,
    pub rise_transition: Option<Table>,
    pub cell_fall: Option<Table>,
    pub fall_transition: Option<Table>,
}

// A constraint group on its constrained pin. Its tables take index_1 as the
// constrained pin's transition and index_2 as the related pin's transition
// (both in s); a min_pulse_width table has index_2 empty and one value in each
// row, values[i1][0]. Values may be negative.
#[derive(Clone, Debug, PartialEq)]
pub struct ConstraintArc {
    pub related_pin: String,
    pub timing_type: String,
    pub rise_constraint: Option<Table>,
    pub fall_constraint: Option<Table>,
}

#[derive(Clone, Debug, PartialEq)]
pub struct PinModel {
    pub name: String,
    pub direction: String,
    pub function: Option<String>,
    pub rise_capacitance: Option<f64>,
    pub fall_capacitance: Option<f64>,
    pub max_capacitance: Option<f64>,
    pub max_transition: Option<f64>,
    pub timing: Vec<TimingArc>,
    pub constraints: Vec<ConstraintArc>,
}

// Liberty's ff or latch group: its kind, the two state variables and the
// attributes in writing order
#[derive(Clone, Debug, PartialEq)]
pub struct StorageModel {
    pub group: String,
    pub variables: [String; 2],
    pub attributes: Vec<(String, String)>,
}

#[derive(Clone, Debug, PartialEq)]
pub struct CellModel {
    pub name: String,
    pub area: f64,
    pub pins: Vec<PinModel>,
    pub storage: Option<StorageModel>,
}
