// ---------------------------------------------------------------------------
// vth.rs    threshold reference of the inverter's two devices
// ---------------------------------------------------------------------------

use crate::kit::{CORNERS, Corner, KIT_NAME, Kit};
use crate::netlist::{Device, ShiftMap, ShiftValue, parse_subckt, read_kit_subckt, write_shifted};
use crate::runner::{Job, Results, Runner};
use anyhow::{Context, Result, anyhow, bail};
use minijinja::{Environment, UndefinedBehavior, context};
use serde::{Deserialize, Serialize};
use std::path::{Path, PathBuf};

pub const REFERENCE_CELL: &str       = "sg13g2_inv_1";
pub const CURRENT_PER_SQUARE_A: f64 = 100e-9;
pub const DRAIN_BIAS_V: f64         = 0.05;
pub const COARSE_STEP_V: f64        = 1e-3;
pub const FINE_WINDOW_V: f64        = 2e-3;
pub const FINE_STEP_V: f64          = 10e-6;
pub const RUN_FOLDER: &str          = "build/runs/vth";
pub const MODEL_DIR: &str           = "models";
pub const REPORT_PATH: &str         = "reports/vth.md";

const DECK: &str = include_str!("../decks/vth.sp.j2");

// ---------------------------------------------------------------------------
// Reference devices
// ---------------------------------------------------------------------------

#[derive(Clone, Debug, PartialEq)]
pub struct ReferenceDevice {
    pub device: Device,
    pub instance: String,
    pub model: String,
    pub params: String,
    pub w_um: f64,
    pub l_um: f64,
}

impl ReferenceDevice {
    pub fn criterion_a(&self) -> f64 {
        CURRENT_PER_SQUARE_A * self.w_um / self.l_um
    }

    pub fn subckt_name(&self) -> String {
        format!("vth_{}", self.model)
    }

    // The one-device subcircuit goes through the cell netlist writer, so a
    // shifted reference exercises the same source lines as the cells.
    pub fn netlist(&self, shift_v: f64) -> Result<String> {
        let name = self.subckt_name();
        let text = format!(
            ".subckt {name} d g s b\n{} d g s b {} {}\n.ends\n",
            self.instance, self.model, self.params
        );
        let subckt = parse_subckt(&text, &name)?;

        let mut shifts = ShiftMap::new();
        if shift_v != 0.0 {
            shifts.insert(self.instance.clone(), ShiftValue::Volts(shift_v));
        }
        write_shifted(&subckt, &shifts)
    }
}

// SPICE number with scale suffix
pub fn spice_number(text: &str) -> Result<f64> {
    let lower = text.to_ascii_lowercase();
    let split = lower
        .find(|c: char| c.is_ascii_alphabetic() && c != 'e')
        .unwrap_or(lower.len());
    let (mantissa, suffix) = lower.split_at(split);
    let scale = match suffix {
        ""    => 1.0,
        "t"   => 1e12,
        "g"   => 1e9,
        "meg" => 1e6,
        "k"   => 1e3,
        "m"   => 1e-3,
        "u"   => 1e-6,
        "n"   => 1e-9,
        "p"   => 1e-12,
        "f"   => 1e-15,
        _ => bail!("'{text}' is not a SPICE number"),
    };
    let value: f64 = mantissa.parse().map_err(|_| anyhow!("'{text}' is not a SPICE number"))?;
    if !value.is_finite() {
        bail!("'{text}' is not a finite number");
    }
    Ok(value * scale)
}

fn instance_parameter(params: &str, key: &str) -> Result<Option<f64>> {
    let mut found = None;
    for field in params.split_whitespace() {
        let Some((name, value)) = field.split_once('=') else {
            bail!("instance parameter '{field}' has no value");
        };
        if name.eq_ignore_ascii_case(key) {
            if found.is_some() {
                bail!("instance parameter {key} is given twice");
            }
            found = Some(spice_number(value)?);
        }
    }
    Ok(found)
}

// Devices of the reference cell
pub fn reference_devices(kit: &Kit) -> Result<Vec<ReferenceDevice>> {
    let subckt = read_kit_subckt(&kit.stdcell_spice(), REFERENCE_CELL)?;
    let mut devices = Vec::new();
    for device in [Device::Nmos, Device::Pmos] {
        let found: Vec<_> = subckt.transistors.iter().filter(|transistor| transistor.device == device).collect();
        let [transistor] = found.as_slice() else {
            bail!("{REFERENCE_CELL} has {} {device:?} devices, expected one", found.len());
        };
        let context = || format!("{REFERENCE_CELL} device {}", transistor.name);

        let width = instance_parameter(&transistor.params, "w").with_context(context)?;
        let length = instance_parameter(&transistor.params, "l").with_context(context)?;
        let (Some(width), Some(length)) = (width, length) else {
            bail!("{} gives no w or l", context());
        };
        for key in ["m", "ng"] {
            let value = instance_parameter(&transistor.params, key).with_context(context)?;
            if let Some(value) = value.filter(|value| *value != 1.0) {
                bail!("{} has {key}={value}, and the criterion assumes 1", context());
            }
        }

        devices.push(ReferenceDevice {
            device,
            instance: transistor.name.clone(),
            model: transistor.model.clone(),
            params: transistor.params.clone(),
            w_um: width * 1e6,
            l_um: length * 1e6,
        });
    }
    Ok(devices)
}

// ---------------------------------------------------------------------------
// Sweeps and extraction
// ---------------------------------------------------------------------------

// Gate-source voltage and drain current, both as magnitudes
#[derive(Clone, Debug, PartialEq)]
pub struct Sweep {
    pub vgs: Vec<f64>,
    pub id: Vec<f64>,
}

impl Sweep {
    pub fn new(vgs: Vec<f64>, id: Vec<f64>) -> Result<Sweep> {
        if vgs.len() != id.len() {
            bail!("sweep has {} voltages and {} currents", vgs.len(), id.len());
        }
        if vgs.len() < 3 {
            bail!("sweep has {} points, at least 3 are needed", vgs.len());
        }
        if vgs.iter().chain(&id).any(|value| !value.is_finite()) {
            bail!("sweep holds a value that is not finite");
        }
        if vgs.windows(2).any(|pair| pair[1] <= pair[0]) {
            bail!("sweep voltages do not increase");
        }
        Ok(Sweep { vgs, id })
    }

    fn from_results(results: &Results, prefix: &str) -> Result<Sweep> {
        let vgs = results.all(&format!("{prefix}_point_vgs")).to_vec();
        let id = results.all(&format!("{prefix}_point_id")).to_vec();
        Sweep::new(vgs, id).with_context(|| format!("{prefix} sweep"))
    }
}

// The current is interpolated in its logarithm, which is nearly straight
// in the gate voltage below threshold.
pub fn constant_current_vth(sweep: &Sweep, criterion_a: f64) -> Result<f64> {
    if criterion_a.is_nan() || criterion_a <= 0.0 {
        bail!("current criterion {criterion_a} A is not positive");
    }
    if sweep.id[0] >= criterion_a {
        bail!("current at the start of the sweep is already {} A, above {criterion_a} A", sweep.id[0]);
    }

    let mut crossings = Vec::new();
    for i in 0..sweep.id.len() - 1 {
        let (below, above) = (sweep.id[i], sweep.id[i + 1]);
        if (below < criterion_a) != (above < criterion_a) {
            crossings.push(i);
        }
    }
    let i = match crossings.as_slice() {
        [] => bail!("current never reaches {criterion_a} A (greatest {} A)", sweep.id.iter().cloned().fold(f64::MIN, f64::max)),
        [i] => *i,
        _ => bail!("current crosses {criterion_a} A {} times", crossings.len()),
    };

    let (current_low, current_high) = (sweep.id[i], sweep.id[i + 1]);
    if current_low <= 0.0 {
        bail!("current {current_low} A next to the crossing is not positive");
    }
    let fraction = (criterion_a / current_low).ln() / (current_high / current_low).ln();
    Ok(sweep.vgs[i] + fraction * (sweep.vgs[i + 1] - sweep.vgs[i]))
}

// Transconductance peak and the threshold extrapolated from it
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct GmPeak {
    pub vgs_v: f64,
    pub id_a: f64,
    pub gm_s: f64,
    pub vth_v: f64,
}

// Central differences give gm at every inner point. The extrapolated
// threshold is stationary at the peak, so the grid spacing barely moves it.
pub fn max_gm_vth(sweep: &Sweep, vds_v: f64) -> Result<GmPeak> {
    let last = sweep.vgs.len() - 1;
    let mut peak: Option<(usize, f64)> = None;
    for k in 1..last {
        let gm = (sweep.id[k + 1] - sweep.id[k - 1]) / (sweep.vgs[k + 1] - sweep.vgs[k - 1]);
        if peak.is_none_or(|(_, best)| gm > best) {
            peak = Some((k, gm));
        }
    }
    let (k, gm) = peak.ok_or_else(|| anyhow!("sweep too short for a transconductance"))?;

    if k == 1 || k == last - 1 {
        bail!("transconductance peaks at the sweep edge ({} V)", sweep.vgs[k]);
    }
    if gm.is_nan() || gm <= 0.0 {
        bail!("greatest transconductance {gm} S is not positive");
    }
    let (vgs_v, id_a) = (sweep.vgs[k], sweep.id[k]);
    Ok(GmPeak { vgs_v, id_a, gm_s: gm, vth_v: vgs_v - id_a / gm - vds_v / 2.0 })
}

// ---------------------------------------------------------------------------
// Runs
// ---------------------------------------------------------------------------

#[derive(Clone, Debug, PartialEq)]
pub struct Probe {
    pub corner: Corner,
    pub device: ReferenceDevice,
    pub shift_v: f64,
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Threshold {
    pub model: String,
    pub w_um: f64,
    pub l_um: f64,
    pub vds_v: f64,
    pub id_criterion_a: f64,
    pub vth_cc_v: f64,
    pub vth_gm_v: f64,
}

pub fn vth_deck(kit: &Kit, probe: &Probe) -> Result<String> {
    let polarity = match probe.device.device {
        Device::Nmos => 1,
        Device::Pmos => -1,
    };
    let mut environment = Environment::new();
    environment.set_undefined_behavior(UndefinedBehavior::Strict);
    let deck = environment.render_str(
        DECK,
        context! {
            instance    => &probe.device.instance,
            corner      => probe.corner.name,
            header      => probe.corner.deck_header(kit),
            subckt      => probe.device.netlist(probe.shift_v)?,
            subckt_name => probe.device.subckt_name(),
            polarity    => polarity,
            vds         => DRAIN_BIAS_V,
            vdd         => probe.corner.vdd,
            criterion   => probe.device.criterion_a(),
            coarse_step => COARSE_STEP_V,
            window      => FINE_WINDOW_V,
            fine_step   => FINE_STEP_V,
        },
    )?;
    Ok(deck + "\n")
}

const RESULTS: [&str; 5] = [
    "coarse_cross",
    "coarse_point_vgs",
    "coarse_point_id",
    "fine_point_vgs",
    "fine_point_id",
];

fn threshold_of(probe: &Probe, results: &Results) -> Result<Threshold> {
    let criterion = probe.device.criterion_a();
    let coarse = Sweep::from_results(results, "coarse")?;
    let fine = Sweep::from_results(results, "fine")?;

    let vth_cc = constant_current_vth(&fine, criterion).context("fine sweep")?;
    let coarse_cross = results.get("coarse_cross")?;
    if (vth_cc - coarse_cross).abs() > COARSE_STEP_V {
        bail!("fine crossing {vth_cc} V is more than one coarse step from the coarse one ({coarse_cross} V)");
    }
    let peak = max_gm_vth(&coarse, DRAIN_BIAS_V).context("coarse sweep")?;

    Ok(Threshold {
        model: probe.device.model.clone(),
        w_um: probe.device.w_um,
        l_um: probe.device.l_um,
        vds_v: DRAIN_BIAS_V,
        id_criterion_a: criterion,
        vth_cc_v: vth_cc,
        vth_gm_v: peak.vth_v,
    })
}

pub fn measure(runner: &Runner, kit: &Kit, probes: &[Probe]) -> Result<Vec<Threshold>> {
    let mut jobs = Vec::new();
    for (index, probe) in probes.iter().enumerate() {
        let name = format!("vth{index}_{}_{}", probe.corner.name, probe.device.model);
        jobs.push(Job::new(name, vth_deck(kit, probe)?, &RESULTS));
    }
    let results = runner.run_all(&jobs)?;

    probes
        .iter()
        .zip(&results)
        .zip(&jobs)
        .map(|((probe, results), job)| threshold_of(probe, results).with_context(|| format!("run {}", job.name)))
        .collect()
}

// ---------------------------------------------------------------------------
// Model files
// ---------------------------------------------------------------------------

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct ReferenceFile {
    pub corner: String,
    pub temp_c: f64,
    pub nmos: Threshold,
    pub pmos: Threshold,
}

impl ReferenceFile {
    pub fn read(path: &Path) -> Result<ReferenceFile> {
        let text = std::fs::read_to_string(path).with_context(|| format!("reading {}", path.display()))?;
        let file: ReferenceFile = toml::from_str(&text).with_context(|| format!("parsing {}", path.display()))?;
        for threshold in [&file.nmos, &file.pmos] {
            let values = [threshold.vth_cc_v, threshold.vth_gm_v, threshold.id_criterion_a];
            if values.iter().any(|value| !value.is_finite() || *value <= 0.0) {
                bail!("{}: {} holds a value that is not a positive number", path.display(), threshold.model);
            }
        }
        Ok(file)
    }

    // Constant-current threshold of a device type, the reference of its ratios
    pub fn reference_v(&self, device: Device) -> f64 {
        match device {
            Device::Nmos => self.nmos.vth_cc_v,
            Device::Pmos => self.pmos.vth_cc_v,
        }
    }

    pub fn ratio(&self, device: Device, shift_v: f64) -> f64 {
        shift_v / self.reference_v(device)
    }

    pub fn shift_v(&self, device: Device, ratio: f64) -> f64 {
        ratio * self.reference_v(device)
    }

    pub fn text(&self) -> Result<String> {
        Ok(format!(
            "# generated by: btikit vth\n# kit: {KIT_NAME}, cornerMOSlv.lib, devices of {REFERENCE_CELL}\n\n{}",
            toml::to_string(self)?
        ))
    }
}

pub fn model_path(folder: &Path, corner: &Corner) -> PathBuf {
    folder.join(format!("vth_{}.toml", corner.name))
}

// ---------------------------------------------------------------------------
// Report
// ---------------------------------------------------------------------------

pub fn report_text(files: &[ReferenceFile]) -> String {
    let mut text = String::new();
    text.push_str("# Threshold reference\n\n");
    text.push_str("This report is generated by `btikit vth`, and every figure in it comes from that command.\n\n");

    text.push_str("## 1 Method\n\n");
    text.push_str(&format!(
        "The threshold voltage of each device of `{REFERENCE_CELL}` is extracted in ngspice with the kit's own \
instance parameters. Source and bulk are grounded and |Vds| is {:.0} mV. The gate is swept from 0 V to VDD \
in {:.0} mV steps, and a second sweep in {:.0} µV steps covers ±{:.0} mV around the first crossing.\n\n",
        DRAIN_BIAS_V * 1e3,
        COARSE_STEP_V * 1e3,
        FINE_STEP_V * 1e6,
        FINE_WINDOW_V * 1e3
    ));
    text.push_str(&format!(
        "The constant-current threshold is the |Vgs| at which |Id| equals {:.0} nA × W/L. It is interpolated \
in log(|Id|) on the fine sweep. It is the reference that shift ratios will use once the fits are built. The second method takes the \
greatest transconductance on the coarse sweep and extrapolates Vth = Vgs − Id/gm − Vds/2 from it.\n\n",
        CURRENT_PER_SQUARE_A * 1e9
    ));

    text.push_str("## 2 Devices\n\n");
    text.push_str("The devices and their current criteria are given in the following table.\n\n");
    text.push_str("| Device         | W (µm) | L (µm) | Criterion (nA) |\n");
    text.push_str("|----------------|--------|--------|----------------|\n");
    if let Some(file) = files.first() {
        for threshold in [&file.nmos, &file.pmos] {
            text.push_str(&format!(
                "| {:<14} | {:<6.2} | {:<6.2} | {:<14.2} |\n",
                format!("`{}`", threshold.model),
                threshold.w_um,
                threshold.l_um,
                threshold.id_criterion_a * 1e9
            ));
        }
    }
    text.push('\n');

    text.push_str("## 3 Results\n\n");
    text.push_str("The thresholds written by `btikit vth` are given in the following table.\n\n");
    text.push_str("| Corner           | Temperature | Device         | Vth, constant current (V) | Vth, gm extrapolation (V) | Difference (mV) |\n");
    text.push_str("|------------------|-------------|----------------|---------------------------|---------------------------|-----------------|\n");
    for file in files {
        for threshold in [&file.nmos, &file.pmos] {
            text.push_str(&format!(
                "| {:<16} | {:<11} | {:<14} | {:<25.5} | {:<25.5} | {:<15.1} |\n",
                format!("`{}`", file.corner),
                format!("{} °C", file.temp_c),
                format!("`{}`", threshold.model),
                threshold.vth_cc_v,
                threshold.vth_gm_v,
                (threshold.vth_gm_v - threshold.vth_cc_v) * 1e3
            ));
        }
    }
    text
}

// ---------------------------------------------------------------------------
// Command
// ---------------------------------------------------------------------------

// Fresh corners, both devices
pub fn write_references(kit: &Kit, workers: usize, model_dir: &Path, report: &Path) -> Result<Vec<PathBuf>> {
    let devices = reference_devices(kit)?;
    let corners: Vec<Corner> = CORNERS.iter().filter(|corner| corner.shift_file.is_none()).cloned().collect();

    let mut probes = Vec::new();
    for corner in &corners {
        for device in &devices {
            probes.push(Probe { corner: corner.clone(), device: device.clone(), shift_v: 0.0 });
        }
    }
    let runner = Runner::new(kit, RUN_FOLDER, workers);
    let thresholds = measure(&runner, kit, &probes)?;

    let mut files = Vec::new();
    for corner in &corners {
        let of_device = |device: Device| {
            probes
                .iter()
                .zip(&thresholds)
                .find(|(probe, _)| probe.corner == *corner && probe.device.device == device)
                .map(|(_, threshold)| threshold.clone())
                .ok_or_else(|| anyhow!("no {device:?} threshold at {}", corner.name))
        };
        files.push(ReferenceFile {
            corner: corner.name.to_string(),
            temp_c: corner.temp_c,
            nmos: of_device(Device::Nmos)?,
            pmos: of_device(Device::Pmos)?,
        });
    }

    std::fs::create_dir_all(model_dir).with_context(|| format!("creating {}", model_dir.display()))?;
    let mut written = Vec::new();
    for (corner, file) in corners.iter().zip(&files) {
        let path = model_path(model_dir, corner);
        std::fs::write(&path, file.text()?).with_context(|| format!("writing {}", path.display()))?;
        written.push(path);
    }
    if let Some(folder) = report.parent() {
        std::fs::create_dir_all(folder).with_context(|| format!("creating {}", folder.display()))?;
    }
    std::fs::write(report, report_text(&files)).with_context(|| format!("writing {}", report.display()))?;
    written.push(report.to_path_buf());
    Ok(written)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn sweep(vgs: &[f64], id: &[f64]) -> Sweep {
        Sweep::new(vgs.to_vec(), id.to_vec()).unwrap()
    }

    // Fine crossing at 0.45 V; coarse crossing one step away and just past it
    fn agreement_log(coarse_cross: f64) -> String {
        let criterion = 100e-9 * 0.74 / 0.13;
        let mut log = format!("coarse_cross = {coarse_cross}\n");
        for (vgs, id) in [(0.3, 0.0), (0.4, 1e-6), (0.5, 3.5e-6), (0.6, 5e-6), (0.7, 5.5e-6)] {
            log.push_str(&format!("coarse_point_vgs = {vgs}\ncoarse_point_id = {id}\n"));
        }
        for (vgs, id) in [(0.449, criterion / 1.1), (0.450, criterion), (0.451, criterion * 1.1)] {
            log.push_str(&format!("fine_point_vgs = {vgs}\nfine_point_id = {id}\n"));
        }
        log
    }

    #[test]
    fn fine_and_coarse_crossings_agree_within_one_step() {
        let corner = crate::kit::corner("tt_1p20V_125C").unwrap();
        let device = ReferenceDevice {
            device: Device::Nmos,
            instance: "XN0".to_string(),
            model: "sg13_lv_nmos".to_string(),
            params: String::new(),
            w_um: 0.74,
            l_um: 0.13,
        };
        let probe = Probe { corner, device, shift_v: 0.0 };
        let names: Vec<String> = RESULTS.iter().map(|name| name.to_string()).collect();
        let results = |cross: f64| crate::runner::parse_log(&agreement_log(cross), &names).unwrap();

        for cross in [0.45 + 0.999e-3, 0.45 - 0.999e-3] {
            let threshold = threshold_of(&probe, &results(cross)).unwrap();
            assert!((threshold.vth_cc_v - 0.45).abs() < 1e-9);
        }
        for cross in [0.45 + 1.001e-3, 0.45 - 1.001e-3] {
            let error = format!("{:#}", threshold_of(&probe, &results(cross)).unwrap_err());
            assert!(error.contains("coarse step"), "{error}");
        }
    }

    #[test]
    fn spice_numbers() {
        assert_eq!(spice_number("740.00n").unwrap(), 740.00e-9);
        assert_eq!(spice_number("1.12u").unwrap(), 1.12e-6);
        assert_eq!(spice_number("2.516e-13").unwrap(), 2.516e-13);
        assert_eq!(spice_number("3meg").unwrap(), 3e6);
        assert!(spice_number("1.12x").is_err());
        assert!(spice_number("").is_err());
        assert!(spice_number("u").is_err());
    }

    #[test]
    fn instance_parameters() {
        let params = "w=740.00n l=130.00n ng=1 m=1";
        assert_eq!(instance_parameter(params, "l").unwrap(), Some(130e-9));
        assert_eq!(instance_parameter(params, "ad").unwrap(), None);
        assert!(instance_parameter("w=1u w=2u", "w").is_err());
        assert!(instance_parameter("w=1u l", "w").is_err());
    }

    // ln(Id) rises by ln 10 from 0.40 V to 0.42 V. The criterion of 3e-7 A
    // lies at ln 3 / ln 10 = 0.4771 of that interval, which is 0.409542 V.
    #[test]
    fn crossing_is_log_interpolated() {
        let data = sweep(&[0.38, 0.40, 0.42, 0.44], &[2e-8, 1e-7, 1e-6, 4e-6]);
        let vth = constant_current_vth(&data, 3e-7).unwrap();
        let expected = 0.40 + 0.02 * 3f64.ln() / 10f64.ln();
        assert!((vth - expected).abs() < 1e-12, "{vth}");
        assert!((vth - 0.409542).abs() < 1e-6);
    }

    // The last interval, 4e-6 A to 1e-5 A: ln 2 / ln 2.5 = 0.7565 of 0.02 V, so 0.435130 V.
    #[test]
    fn crossing_in_last_interval() {
        let data = sweep(&[0.38, 0.40, 0.42, 0.44], &[2e-8, 1e-7, 4e-6, 1e-5]);
        let vth = constant_current_vth(&data, 8e-6).unwrap();
        assert!((vth - (0.42 + 0.02 * 2f64.ln() / 2.5f64.ln())).abs() < 1e-12, "{vth}");
        assert!((vth - 0.435130).abs() < 1e-6);
    }

    #[test]
    fn crossing_refuses_bad_sweeps() {
        let rising = sweep(&[0.1, 0.2, 0.3], &[1e-8, 1e-7, 1e-6]);
        assert!(constant_current_vth(&rising, 1e-9).is_err());
        assert!(constant_current_vth(&rising, 1e-8).is_err());
        assert!(constant_current_vth(&rising, 2e-6).is_err());
        assert!(constant_current_vth(&rising, 0.0).is_err());
        assert!(constant_current_vth(&rising, f64::NAN).is_err());

        let bumpy = sweep(&[0.1, 0.2, 0.3, 0.4], &[1e-8, 1e-6, 1e-8, 1e-6]);
        assert!(constant_current_vth(&bumpy, 1e-7).is_err());

        let negative = sweep(&[0.1, 0.2, 0.3], &[-1e-8, 1e-6, 2e-6]);
        assert!(constant_current_vth(&negative, 1e-7).is_err());

        assert!(constant_current_vth(&rising, 1e-6).is_ok());
        assert!(constant_current_vth(&rising, 1e-6 * (1.0 + 1e-12)).is_err());
    }

    #[test]
    fn sweep_refuses_garbled_input() {
        assert!(Sweep::new(vec![0.1, 0.2, 0.3], vec![1.0, 2.0]).is_err());
        assert!(Sweep::new(vec![0.1, 0.2], vec![1.0, 2.0]).is_err());
        assert!(Sweep::new(vec![0.1, 0.3, 0.2], vec![1.0, 2.0, 3.0]).is_err());
        assert!(Sweep::new(vec![0.1, 0.2, 0.2], vec![1.0, 2.0, 3.0]).is_err());
        assert!(Sweep::new(vec![0.1, 0.2, 0.3], vec![1.0, f64::NAN, 3.0]).is_err());
    }

    // gm at the inner points: 1.5e-5/0.2 = 7.5e-5, 3e-5/0.2 = 1.5e-4, 2.5e-5/0.2 = 1.25e-4, 1e-5/0.2 = 5e-5.
    // The peak is at 0.6 V with Id = 1.5e-5 A, so Vth = 0.6 - 0.1 - 0.025 = 0.475 V.
    const GM_VGS: [f64; 6] = [0.4, 0.5, 0.6, 0.7, 0.8, 0.9];
    const GM_ID: [f64; 6] = [0.0, 5e-6, 1.5e-5, 3.5e-5, 4e-5, 4.5e-5];

    #[test]
    fn gm_peak_of_a_worked_example() {
        let peak = max_gm_vth(&sweep(&GM_VGS, &GM_ID), 0.05).unwrap();
        assert!((peak.gm_s - 1.5e-4).abs() < 1e-15);
        assert!((peak.vgs_v - 0.6).abs() < 1e-15);
        assert!((peak.vth_v - 0.475).abs() < 1e-12, "{}", peak.vth_v);
    }

    // Inner gm in units of 1e-6/0.2 S: 25, 35, 25, 15, 10 (greater first),
    // then 15, 20, 35, 30, 10 (lesser first).
    #[test]
    fn gm_peak_in_either_order() {
        let vgs = [0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0];
        let greater_first = [0.0, 1e-6, 5e-6, 8e-6, 10e-6, 11e-6, 12e-6];
        let lesser_first = [0.0, 1e-6, 3e-6, 5e-6, 10e-6, 11e-6, 12e-6];
        let first = max_gm_vth(&sweep(&vgs, &greater_first), 0.0).unwrap();
        assert!((first.vgs_v - 0.6).abs() < 1e-15, "{}", first.vgs_v);
        let second = max_gm_vth(&sweep(&vgs, &lesser_first), 0.0).unwrap();
        assert!((second.vgs_v - 0.7).abs() < 1e-15, "{}", second.vgs_v);
    }

    #[test]
    fn gm_peak_at_the_edge_fails() {
        let rising = sweep(&GM_VGS, &[0.0, 1e-6, 3e-6, 6e-6, 1e-5, 1.5e-5]);
        assert!(max_gm_vth(&rising, 0.05).is_err());
        let falling = sweep(&GM_VGS, &[0.0, 1e-5, 1.5e-5, 1.8e-5, 2e-5, 2.1e-5]);
        assert!(max_gm_vth(&falling, 0.05).is_err());
        let flat = sweep(&GM_VGS, &[1e-5; 6]);
        assert!(max_gm_vth(&flat, 0.05).is_err());
    }

    #[test]
    fn reference_file_round_trip() {
        let threshold = Threshold {
            model: "sg13_lv_nmos".into(),
            w_um: 0.74,
            l_um: 0.13,
            vds_v: 0.05,
            id_criterion_a: 5.7e-7,
            vth_cc_v: 0.385,
            vth_gm_v: 0.41,
        };
        let file = ReferenceFile {
            corner: "tt_1p20V_125C".into(),
            temp_c: 125.0,
            nmos: threshold.clone(),
            pmos: Threshold { model: "sg13_lv_pmos".into(), ..threshold },
        };
        let folder = tempfile::tempdir().unwrap();
        let path = folder.path().join("vth.toml");
        std::fs::write(&path, file.text().unwrap()).unwrap();
        assert!(std::fs::read_to_string(&path).unwrap().starts_with("# generated by: btikit vth\n"));
        assert_eq!(ReferenceFile::read(&path).unwrap(), file);

        let text = std::fs::read_to_string(&path).unwrap();
        std::fs::write(&path, text.replacen("vth_cc_v = 0.385", "vth_cc_v = -0.385", 1)).unwrap();
        assert!(ReferenceFile::read(&path).is_err());
        std::fs::write(&path, text.replacen("vth_gm_v", "vth_xx_v", 1)).unwrap();
        assert!(ReferenceFile::read(&path).is_err());
        assert!(ReferenceFile::read(&folder.path().join("missing.toml")).is_err());
    }
}
