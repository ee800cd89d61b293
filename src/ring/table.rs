// ---------------------------------------------------------------------------
// table.rs    degradation table, interpolation and inversion
// ---------------------------------------------------------------------------

use super::{Point, delta_f, ring};
use crate::char::table::bilinear_on;
use crate::kit::KIT_NAME;
use crate::netlist::Device;
use anyhow::{Context, Result, anyhow, bail};
use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::Path;

pub const TABLE_COLUMNS: &str = "ring,dvn_mv,dvp_mv,freq_hz,delta_f";
pub const TABLE_KEYS: [&str; 4] = ["command", "kit", "corner", "measurement"];

pub fn table_path(corner: &str) -> String {
    format!("models/ring_{corner}.csv")
}

// Halvings of the inversion bracket
pub const INVERSION_HALVINGS: usize = 60;

// A written delta_f may differ from the one computed again from the written
// frequencies by their rounding to 10 significant digits, and no more.
pub const DELTA_F_AGREEMENT: f64 = 1e-8;

const NMOS_AXIS: &str = "NMOS shift (mV)";
const PMOS_AXIS: &str = "PMOS shift (mV)";

// ---------------------------------------------------------------------------
// Table of one ring
// ---------------------------------------------------------------------------

// frequency[i][j] and delta_f[i][j] at dvn_mv[i], dvp_mv[j]
#[derive(Clone, Debug, PartialEq)]
pub struct RingTable {
    pub ring: String,
    pub dvn_mv: Vec<f64>,
    pub dvp_mv: Vec<f64>,
    pub frequency: Vec<Vec<f64>>,
    pub delta_f: Vec<Vec<f64>>,
}

fn position(axis: &[f64], value: f64) -> Option<usize> {
    axis.iter().position(|entry| *entry == value)
}

impl RingTable {
    // Delta f of every point against the point of zero shift
    pub fn from_frequencies(ring: &str, dvn_mv: Vec<f64>, dvp_mv: Vec<f64>, frequency: Vec<Vec<f64>>) -> Result<RingTable> {
        for (axis, name) in [(&dvn_mv, NMOS_AXIS), (&dvp_mv, PMOS_AXIS)] {
            if axis.len() < 2 || axis.windows(2).any(|pair| !(pair[1] > pair[0])) {
                bail!("{ring}: {name} axis does not ascend: {axis:?}");
            }
        }
        if frequency.len() != dvn_mv.len() || frequency.iter().any(|row| row.len() != dvp_mv.len()) {
            bail!("{ring}: frequencies do not match the axes");
        }
        if let Some(bad) = frequency.iter().flatten().find(|value| !(value.is_finite() && **value > 0.0)) {
            bail!("{ring}: frequency {bad} is not a positive number");
        }
        let (Some(i), Some(j)) = (position(&dvn_mv, 0.0), position(&dvp_mv, 0.0)) else {
            bail!("{ring}: the grid has no point of zero shift, so f(0) is unknown");
        };
        let fresh = frequency[i][j];
        let delta_f = frequency.iter().map(|row| row.iter().map(|&value| delta_f(fresh, value)).collect()).collect();
        Ok(RingTable { ring: ring.to_string(), dvn_mv, dvp_mv, frequency, delta_f })
    }

    pub fn fresh_frequency(&self) -> Result<f64> {
        self.frequency_at(Point::FRESH).ok_or_else(|| anyhow!("{}: the grid has no point of zero shift", self.ring))
    }

    // Frequency at a grid point, if the point is on the grid
    pub fn frequency_at(&self, point: Point) -> Option<f64> {
        self.frequency.get(position(&self.dvn_mv, point.dvn_mv)?)?.get(position(&self.dvp_mv, point.dvp_mv)?).copied()
    }

    pub fn interpolate(&self, point: Point) -> Result<f64> {
        bilinear_on([(&self.dvn_mv, NMOS_AXIS), (&self.dvp_mv, PMOS_AXIS)], &self.delta_f, point.dvn_mv, point.dvp_mv)
            .with_context(|| format!("{}: delta f at {} mV, {} mV", self.ring, point.dvn_mv, point.dvp_mv))
    }

    fn axis(&self, device: Device) -> &[f64] {
        match device {
            Device::Nmos => &self.dvn_mv,
            Device::Pmos => &self.dvp_mv,
        }
    }

    // Shift in millivolts on one device type, with the other at zero, that
    // gives the measured delta f.
    pub fn invert(&self, device: Device, measured: f64) -> Result<f64> {
        let axis = self.axis(device);
        let name = match device {
            Device::Nmos => NMOS_AXIS,
            Device::Pmos => PMOS_AXIS,
        };
        if !measured.is_finite() {
            bail!("{}: delta f {measured} is not a number", self.ring);
        }
        let along: Vec<f64> = axis.iter().map(|&shift| self.interpolate(Point::on_axis(device, shift))).collect::<Result<_>>()?;
        let rising = along.windows(2).all(|pair| pair[1] > pair[0]);
        let falling = along.windows(2).all(|pair| pair[1] < pair[0]);
        if !rising && !falling {
            bail!("{}: delta f along the {name} axis is not monotonic: {along:?}", self.ring);
        }
        let (low, high) = (along[0].min(along[along.len() - 1]), along[0].max(along[along.len() - 1]));
        if !(measured >= low && measured <= high) {
            bail!("{}: delta f {measured:e} lies outside the {name} axis, {low:e} to {high:e}", self.ring);
        }

        let (mut lower, mut upper) = (axis[0], axis[axis.len() - 1]);
        for _ in 0..INVERSION_HALVINGS {
            let middle = 0.5 * (lower + upper);
            let value = self.interpolate(Point::on_axis(device, middle))?;
            if (value < measured) == rising {
                lower = middle;
            } else {
                upper = middle;
            }
        }
        Ok(0.5 * (lower + upper))
    }
}

// ---------------------------------------------------------------------------
// Table file
// ---------------------------------------------------------------------------

#[derive(Clone, Debug, PartialEq)]
pub struct TableFile {
    pub kit: String,
    pub corner: String,
    pub command: String,
    pub measurement: String,
    pub rings: Vec<RingTable>,
}

impl TableFile {
    pub fn ring(&self, name: &str) -> Result<&RingTable> {
        self.rings.iter().find(|table| table.ring == name).ok_or_else(|| anyhow!("the ring table has no ring '{name}'"))
    }

    pub fn to_text(&self) -> String {
        let mut text = String::new();
        writeln!(text, "# Generated by btikit ring; do not edit").unwrap();
        writeln!(text, "# command = {}", self.command).unwrap();
        writeln!(text, "# kit = {}", self.kit).unwrap();
        writeln!(text, "# corner = {}", self.corner).unwrap();
        writeln!(text, "# measurement = {}", self.measurement).unwrap();
        writeln!(text, "{TABLE_COLUMNS}").unwrap();
        for table in &self.rings {
            for (i, dvn) in table.dvn_mv.iter().enumerate() {
                for (j, dvp) in table.dvp_mv.iter().enumerate() {
                    writeln!(text, "{},{dvn},{dvp},{:.9e},{:.9e}", table.ring, table.frequency[i][j], table.delta_f[i][j]).unwrap();
                }
            }
        }
        text
    }

    pub fn write(&self, path: &Path) -> Result<()> {
        if let Some(folder) = path.parent() {
            std::fs::create_dir_all(folder)?;
        }
        std::fs::write(path, self.to_text()).with_context(|| format!("writing {}", path.display()))
    }

    pub fn read(path: &Path) -> Result<TableFile> {
        let text = std::fs::read_to_string(path).with_context(|| format!("reading {}", path.display()))?;
        TableFile::parse(&text).with_context(|| format!("in {}", path.display()))
    }

    pub fn parse(text: &str) -> Result<TableFile> {
        let mut keys: BTreeMap<String, String> = BTreeMap::new();
        let mut header_seen = false;
        let mut rows: BTreeMap<String, BTreeMap<(u64, u64), (f64, f64, f64, f64, usize)>> = BTreeMap::new();
        let mut order: Vec<String> = Vec::new();
        for (index, line) in text.lines().enumerate() {
            let number = index + 1;
            let line = line.trim();
            if line.is_empty() {
                continue;
            }
            if let Some(comment) = line.strip_prefix('#') {
                if header_seen {
                    bail!("line {number}: comment after the column line");
                }
                if number == 1 && comment.trim_start().starts_with("Generated by") {
                    continue;
                }
                let Some((key, value)) = comment.split_once('=') else {
                    bail!("line {number}: expected '# key = value', found '{line}'");
                };
                let key = key.trim();
                if !TABLE_KEYS.contains(&key) {
                    bail!("line {number}: unknown key '{key}' (known: {})", TABLE_KEYS.join(", "));
                }
                if keys.insert(key.to_string(), value.trim().to_string()).is_some() {
                    bail!("line {number}: key '{key}' is given twice");
                }
                continue;
            }
            if !header_seen {
                if line != TABLE_COLUMNS {
                    bail!("line {number}: expected the column line '{TABLE_COLUMNS}', found '{line}'");
                }
                header_seen = true;
                continue;
            }
            let fields: Vec<&str> = line.split(',').map(str::trim).collect();
            if fields.len() != 5 {
                bail!("line {number}: {} fields, 5 expected", fields.len());
            }
            ring(fields[0]).with_context(|| format!("line {number}"))?;
            let values: Vec<f64> = fields[1..]
                .iter()
                .map(|field| field.parse::<f64>().ok().filter(|value| value.is_finite()))
                .collect::<Option<_>>()
                .ok_or_else(|| anyhow!("line {number}: a value is not a number: '{line}'"))?;
            let entry = rows.entry(fields[0].to_string()).or_insert_with(|| {
                order.push(fields[0].to_string());
                BTreeMap::new()
            });
            let key = (values[0].to_bits(), values[1].to_bits());
            if entry.insert(key, (values[0], values[1], values[2], values[3], number)).is_some() {
                bail!("line {number}: {} at {} mV, {} mV is given twice", fields[0], values[0], values[1]);
            }
        }
        if !header_seen {
            bail!("no column line '{TABLE_COLUMNS}'");
        }
        let kit = keys.remove("kit").ok_or_else(|| anyhow!("no '# kit = ' line"))?;
        if kit != KIT_NAME {
            bail!("table is for kit '{kit}', not {KIT_NAME}");
        }
        let corner = keys.remove("corner").ok_or_else(|| anyhow!("no '# corner = ' line"))?;
        let command = keys.remove("command").unwrap_or_default();
        let measurement = keys.remove("measurement").unwrap_or_default();
        if order.is_empty() {
            bail!("the table has no rows");
        }

        let mut rings = Vec::new();
        for name in order {
            let entries = &rows[&name];
            let mut dvn: Vec<f64> = entries.values().map(|entry| entry.0).collect();
            let mut dvp: Vec<f64> = entries.values().map(|entry| entry.1).collect();
            for axis in [&mut dvn, &mut dvp] {
                axis.sort_by(f64::total_cmp);
                axis.dedup();
            }
            if entries.len() != dvn.len() * dvp.len() {
                bail!("{name}: {} points do not fill a grid of {} by {}", entries.len(), dvn.len(), dvp.len());
            }
            let lookup = |x: f64, y: f64| entries.get(&(x.to_bits(), y.to_bits())).copied();
            let mut frequency = Vec::new();
            for &x in &dvn {
                let row: Option<Vec<f64>> = dvp.iter().map(|&y| lookup(x, y).map(|entry| entry.2)).collect();
                frequency.push(row.ok_or_else(|| anyhow!("{name}: a point of the grid is missing"))?);
            }
            let table = RingTable::from_frequencies(&name, dvn.clone(), dvp.clone(), frequency)?;
            for (i, &x) in dvn.iter().enumerate() {
                for (j, &y) in dvp.iter().enumerate() {
                    let (_, _, _, written, number) = lookup(x, y).unwrap();
                    if (written - table.delta_f[i][j]).abs() > DELTA_F_AGREEMENT {
                        bail!(
                            "line {number}: delta_f {written:e} disagrees with {:e} from the frequencies",
                            table.delta_f[i][j]
                        );
                    }
                }
            }
            rings.push(table);
        }
        Ok(TableFile { kit, corner, command, measurement, rings })
    }
}
