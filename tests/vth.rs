// ---------------------------------------------------------------------------
// vth.rs    threshold extraction and the shift it sees
// ---------------------------------------------------------------------------

use btikit::kit::{Corner, Kit, corner};
use btikit::netlist::{Device, ShiftMap, ShiftValue, read_kit_subckt, write_shifted};
use btikit::runner::{Job, Runner};
use btikit::vth::{Probe, ReferenceDevice, measure, reference_devices, vth_deck};

const CORNER: &str           = "tt_1p20V_125C";
const SHIFT_V: f64           = 0.020;
const SHIFT_TOLERANCE_V: f64 = 1e-4;

// One worker a test, so the three simulating tests of this file, run in
// parallel, hold at most three ngspice processes.
const WORKERS: usize = 1;

fn setup() -> (Kit, Corner, Vec<ReferenceDevice>) {
    let kit = Kit::from_env().unwrap();
    let devices = reference_devices(&kit).unwrap();
    (kit, corner(CORNER).unwrap(), devices)
}

fn probe(corner: &Corner, device: &ReferenceDevice, shift_v: f64) -> Probe {
    Probe { corner: corner.clone(), device: device.clone(), shift_v }
}

// ---------------------------------------------------------------------------
// Reference devices
// ---------------------------------------------------------------------------

#[test]
fn devices_have_the_inverter_sizes() {
    let (_, _, devices) = setup();
    let sizes: Vec<_> = devices.iter().map(|device| (device.device, device.w_um, device.l_um)).collect();
    assert_eq!(sizes.len(), 2);
    assert_eq!(sizes[0].0, Device::Nmos);
    assert!((sizes[0].1 - 0.74).abs() < 1e-9 && (sizes[0].2 - 0.13).abs() < 1e-9, "{sizes:?}");
    assert_eq!(sizes[1].0, Device::Pmos);
    assert!((sizes[1].1 - 1.12).abs() < 1e-9 && (sizes[1].2 - 0.13).abs() < 1e-9, "{sizes:?}");

    // 100 nA x 0.74 / 0.13 and 100 nA x 1.12 / 0.13
    assert!((devices[0].criterion_a() - 569.2308e-9).abs() < 1e-13);
    assert!((devices[1].criterion_a() - 861.5385e-9).abs() < 1e-13);
}

// ---------------------------------------------------------------------------
// Shift proof
// ---------------------------------------------------------------------------

// +20 mV must raise |Vth| by 20 mV and -20 mV lower it by 20 mV, within 0.1 mV,
// on both device types, with the source written by the cell netlist writer.
#[test]
fn threshold_moves_by_the_applied_shift() {
    let (kit, corner, devices) = setup();
    let mut probes = Vec::new();
    for device in &devices {
        for shift_v in [0.0, SHIFT_V, -SHIFT_V] {
            probes.push(probe(&corner, device, shift_v));
        }
    }

    let nmos_deck = vth_deck(&kit, &probes[1]).unwrap();
    assert!(nmos_deck.contains("VXN0_dvth XN0_g g DC -0.02\n"), "{nmos_deck}");
    let pmos_deck = vth_deck(&kit, &probes[4]).unwrap();
    assert!(pmos_deck.contains("VXP0_dvth XP0_g g DC 0.02\n"), "{pmos_deck}");
    assert!(!vth_deck(&kit, &probes[0]).unwrap().contains("_dvth"));

    let folder = tempfile::tempdir().unwrap();
    let thresholds = measure(&Runner::new(&kit, folder.path(), WORKERS), &kit, &probes).unwrap();

    for (device, group) in devices.iter().zip(thresholds.chunks(3)) {
        let fresh = group[0].vth_cc_v;
        let weaker = group[1].vth_cc_v - fresh;
        let stronger = group[2].vth_cc_v - fresh;
        eprintln!(
            "{}: fresh {fresh:.6} V, +20 mV moves it {:+.6} mV, -20 mV moves it {:+.6} mV",
            device.model,
            weaker * 1e3,
            stronger * 1e3
        );
        assert!(weaker > 0.0 && (weaker - SHIFT_V).abs() <= SHIFT_TOLERANCE_V, "{}: {weaker}", device.model);
        assert!(stronger < 0.0 && (stronger + SHIFT_V).abs() <= SHIFT_TOLERANCE_V, "{}: {stronger}", device.model);
    }
}

// ---------------------------------------------------------------------------
// Extraction check
// ---------------------------------------------------------------------------

// A second bench, written here with its own polarity, sets the gate to the
// reported threshold and reads the drain current at that single point.
fn point_deck(kit: &Kit, corner: &Corner, device: &ReferenceDevice, vgs: f64) -> String {
    let (drain, gate, current) = match device.device {
        Device::Nmos => (0.05, vgs, "-i(vd)"),
        Device::Pmos => (-0.05, -vgs, "i(vd)"),
    };
    format!(
        "threshold point check\n{}{}xdut d g 0 0 {}\nvd d 0 {drain}\nvg g 0 {gate}\n\
.control\nset num_threads=1\nset numdgt=15\nop\nlet point_id = {current}\nprint point_id\n.endc\n.end\n",
        corner.deck_header(kit),
        device.netlist(0.0).unwrap(),
        device.subckt_name()
    )
}

// The current at the reported threshold must equal 100 nA x W/L within 1 %.
// The gm extrapolation, a second method, must lie above the constant-current
// value by less than 120 mV (the NMOS difference is near 95 mV).
#[test]
fn threshold_meets_its_own_criterion() {
    let (kit, corner, devices) = setup();
    let probes: Vec<_> = devices.iter().map(|device| probe(&corner, device, 0.0)).collect();
    let folder = tempfile::tempdir().unwrap();
    let runner = Runner::new(&kit, folder.path(), WORKERS);
    let thresholds = measure(&runner, &kit, &probes).unwrap();

    let jobs: Vec<_> = devices
        .iter()
        .zip(&thresholds)
        .map(|(device, threshold)| {
            let deck = point_deck(&kit, &corner, device, threshold.vth_cc_v);
            Job::new(format!("point_{}", device.model), deck, &["point_id"])
        })
        .collect();
    let points = runner.run_all(&jobs).unwrap();

    for ((device, threshold), point) in devices.iter().zip(&thresholds).zip(&points) {
        let current = point.get("point_id").unwrap();
        let ratio = current / device.criterion_a();
        let difference = threshold.vth_gm_v - threshold.vth_cc_v;
        eprintln!(
            "{}: Vth {:.6} V, |Id| there {current:.6e} A, {:.6} of the criterion; gm method {:.6} V",
            device.model, threshold.vth_cc_v, ratio, threshold.vth_gm_v
        );
        assert!((ratio - 1.0).abs() < 0.01, "{}: ratio {ratio}", device.model);
        assert!(difference > 0.0 && difference < 0.120, "{}: gm - cc = {difference}", device.model);
    }
}

// ---------------------------------------------------------------------------
// Inverter delays
// ---------------------------------------------------------------------------

const RAMP_20_80_S: f64 = 100e-12;
const LOAD_F: f64       = 10e-15;

fn inverter_deck(kit: &Kit, corner: &Corner, shifts: &ShiftMap) -> String {
    let subckt = read_kit_subckt(&kit.stdcell_spice(), "sg13g2_inv_1").unwrap();
    let vdd = corner.vdd;
    let ramp = RAMP_20_80_S / 0.6;
    let (rise_at, fall_at) = (200e-12, 1200e-12);
    format!(
        "inverter delay\n{}{}xinv out in vdd 0 sg13g2_inv_1\nvsup vdd 0 {vdd}\n\
vin in 0 pwl(0 0 {rise_at} 0 {} {vdd} {fall_at} {vdd} {} 0)\ncload out 0 {LOAD_F}\n\
.control\nset num_threads=1\ntran 0.2p 2.4n 0 0.2p\n\
meas tran tpd_fall trig v(in) val={half} rise=1 targ v(out) val={half} fall=1\n\
meas tran tpd_rise trig v(in) val={half} fall=1 targ v(out) val={half} rise=1\n.endc\n.end\n",
        corner.deck_header(kit),
        write_shifted(&subckt, shifts).unwrap(),
        rise_at + ramp,
        fall_at + ramp,
        half = vdd / 2.0
    )
}

// With 30 mV on one device, the edge that device drives must slow down, and
// the other edge must change by less than a tenth of that slowdown.
#[test]
fn inverter_edges_follow_the_shifted_device() {
    let (kit, corner, _) = setup();
    let shifted = |instance: &str| {
        let mut map = ShiftMap::new();
        map.insert(instance.to_string(), ShiftValue::Volts(0.030));
        map
    };
    let jobs = [
        Job::new("fresh", inverter_deck(&kit, &corner, &ShiftMap::new()), &["tpd_rise", "tpd_fall"]),
        Job::new("pmos", inverter_deck(&kit, &corner, &shifted("XP0")), &["tpd_rise", "tpd_fall"]),
        Job::new("nmos", inverter_deck(&kit, &corner, &shifted("XN0")), &["tpd_rise", "tpd_fall"]),
    ];
    let folder = tempfile::tempdir().unwrap();
    let results = Runner::new(&kit, folder.path(), WORKERS).run_all(&jobs).unwrap();
    let delays: Vec<(f64, f64)> = results
        .iter()
        .map(|result| (result.get("tpd_rise").unwrap(), result.get("tpd_fall").unwrap()))
        .collect();
    let (fresh, pmos, nmos) = (delays[0], delays[1], delays[2]);
    eprintln!(
        "rise/fall (ps): fresh {:.3}/{:.3}, PMOS +30 mV {:.3}/{:.3}, NMOS +30 mV {:.3}/{:.3}",
        fresh.0 * 1e12, fresh.1 * 1e12, pmos.0 * 1e12, pmos.1 * 1e12, nmos.0 * 1e12, nmos.1 * 1e12
    );

    // PMOS weaker
    let rise_change = pmos.0 - fresh.0;
    let fall_change = pmos.1 - fresh.1;
    assert!(rise_change > 0.0, "PMOS shift did not slow the rising output: {rise_change}");
    assert!(fall_change.abs() < 0.1 * rise_change, "PMOS shift moved the falling output by {fall_change}");

    // NMOS weaker
    let fall_change = nmos.1 - fresh.1;
    let rise_change = nmos.0 - fresh.0;
    assert!(fall_change > 0.0, "NMOS shift did not slow the falling output: {fall_change}");
    assert!(rise_change.abs() < 0.1 * fall_change, "NMOS shift moved the rising output by {rise_change}");
}

// ---------------------------------------------------------------------------
// Ratios
// ---------------------------------------------------------------------------

// The study's smallest figure, 0.13 % of Vth0 at 200,000 s, is an NBTI
// figure, so it is taken against the PMOS reference.
#[test]
fn ratios_use_their_own_device_reference() {
    let references = btikit::vth::ReferenceFile::read(std::path::Path::new("models/vth_tt_1p20V_125C.toml")).unwrap();
    let (nmos, pmos) = (references.nmos.vth_cc_v, references.pmos.vth_cc_v);
    assert!((nmos - pmos).abs() > 0.01, "the two references are too close to tell apart: {nmos} V, {pmos} V");

    let shift = references.shift_v(Device::Pmos, 0.0013);
    assert!((shift - 0.0013 * pmos).abs() < 1e-15, "{shift}");
    assert!((shift * 1e3 - 0.477).abs() < 0.001, "0.13 % of the PMOS reference is {shift} V");
    assert!((references.ratio(Device::Pmos, shift) - 0.0013).abs() < 1e-15);
    assert!((references.ratio(Device::Nmos, 1e-3) - 1e-3 / nmos).abs() < 1e-15);
    assert!((references.ratio(Device::Pmos, 1e-3) - 1e-3 / pmos).abs() < 1e-15);
}
