// ---------------------------------------------------------------------------
// header.rs    thresholds and units from a Liberty header
// ---------------------------------------------------------------------------

use crate::model::{Header, Unit};
use anyhow::{Context, Result, bail};
use liberty_io::{Group, Value};
use std::path::Path;

// ---------------------------------------------------------------------------
// Header reader
// ---------------------------------------------------------------------------

// Only the text ahead of the first cell group is parsed, with a closing brace
// appended for the library group, so nothing of any cell is read.
pub fn read_header(path: &Path) -> Result<Header> {
    let text = std::fs::read_to_string(path)
        .with_context(|| format!("cannot read Liberty header of {}", path.display()))?;

    let header_text = match first_cell_offset(&text) {
        Some(offset) => format!("{}\n}}\n", &text[..offset]),
        None => text.clone(),
    };

    let library = liberty_io::read_liberty_chars(header_text.chars())
        .map_err(|error| anyhow::anyhow!("{error}"))
        .with_context(|| format!("cannot parse the Liberty header of {}", path.display()))?;
    if library.name != "library" {
        bail!("{} holds no library group", path.display());
    }
    library_header(&library, path)
}

// The header of a library group that is already parsed
pub fn library_header(library: &Group, path: &Path) -> Result<Header> {
    let reader = HeaderReader { library, path };
    let header = Header {
        input_threshold_pct_rise:      reader.percent("input_threshold_pct_rise")?,
        input_threshold_pct_fall:      reader.percent("input_threshold_pct_fall")?,
        output_threshold_pct_rise:     reader.percent("output_threshold_pct_rise")?,
        output_threshold_pct_fall:     reader.percent("output_threshold_pct_fall")?,
        slew_lower_threshold_pct_rise: reader.percent("slew_lower_threshold_pct_rise")?,
        slew_lower_threshold_pct_fall: reader.percent("slew_lower_threshold_pct_fall")?,
        slew_upper_threshold_pct_rise: reader.percent("slew_upper_threshold_pct_rise")?,
        slew_upper_threshold_pct_fall: reader.percent("slew_upper_threshold_pct_fall")?,
        slew_derate_from_library:      reader.derate("slew_derate_from_library")?,
        time_unit:                     reader.unit("time_unit", "s")?,
        capacitive_load_unit:          reader.capacitive_load_unit()?,
        voltage_unit:                  reader.unit("voltage_unit", "V")?,
        current_unit:                  reader.unit("current_unit", "A")?,
        leakage_power_unit:            reader.unit("leakage_power_unit", "W")?,
        pulling_resistance_unit:       reader.unit("pulling_resistance_unit", "ohm")?,
    };

    // Slew thresholds in order
    for (edge, lower, upper) in [
        ("rise", header.slew_lower_threshold_pct_rise, header.slew_upper_threshold_pct_rise),
        ("fall", header.slew_lower_threshold_pct_fall, header.slew_upper_threshold_pct_fall),
    ] {
        if lower >= upper {
            bail!(
                "slew_lower_threshold_pct_{edge} ({lower}) is not below \
                 slew_upper_threshold_pct_{edge} ({upper}) in {}",
                path.display()
            );
        }
    }

    Ok(header)
}

// Byte offset of the first line that opens a cell group
fn first_cell_offset(text: &str) -> Option<usize> {
    let mut offset = 0;
    for line in text.split_inclusive('\n') {
        let trimmed = line.trim_start();
        if let Some(rest) = trimmed.strip_prefix("cell")
            && rest.trim_start().starts_with('(')
        {
            return Some(offset);
        }
        offset += line.len();
    }
    None
}

// ---------------------------------------------------------------------------
// Attribute access
// ---------------------------------------------------------------------------

struct HeaderReader<'a> {
    library: &'a Group,
    path: &'a Path,
}

impl HeaderReader<'_> {
    fn values(&self, name: &str) -> Result<&Vec<Value>> {
        let values = self
            .library
            .get_attribute(name)
            .with_context(|| format!("attribute {name} missing in {}", self.path.display()))?;
        if self.library.attributes.get(name).map_or(0, |all| all.len()) > 1 {
            bail!("attribute {name} is given more than once in {}", self.path.display());
        }
        Ok(values)
    }

    fn number(&self, name: &str) -> Result<f64> {
        let values = self.values(name)?;
        let number = match values.as_slice() {
            [value] => value.as_float(),
            _ => None,
        };
        match number {
            Some(number) if number.is_finite() => Ok(number),
            _ => bail!(
                "attribute {name} in {} is not a number ({})",
                self.path.display(),
                shown(values)
            ),
        }
    }

    fn percent(&self, name: &str) -> Result<f64> {
        let value = self.number(name)?;
        if !(value > 0.0 && value < 100.0) {
            bail!("attribute {name} in {} is {value}, not between 0 and 100 %", self.path.display());
        }
        Ok(value)
    }

    fn derate(&self, name: &str) -> Result<f64> {
        let value = self.number(name)?;
        if value <= 0.0 {
            bail!("attribute {name} in {} is {value}, not positive", self.path.display());
        }
        Ok(value)
    }

    fn unit(&self, name: &str, base: &str) -> Result<Unit> {
        let values = self.values(name)?;
        let text = match values.as_slice() {
            [value] => value.as_str(),
            _ => None,
        };
        let text = text.with_context(|| {
            format!("attribute {name} in {} is not a unit ({})", self.path.display(), shown(values))
        })?;
        let si = parse_unit(text, base)
            .with_context(|| format!("attribute {name} in {}", self.path.display()))?;
        Ok(Unit { text: text.to_string(), si })
    }

    // capacitive_load_unit (1,pf) is kept as the text "1pf"
    fn capacitive_load_unit(&self) -> Result<Unit> {
        let name = "capacitive_load_unit";
        let values = self.values(name)?;
        let parts = match values.as_slice() {
            [scale, symbol] => scale.as_float().zip(symbol.as_str()),
            _ => None,
        };
        let (scale, symbol) = parts.with_context(|| {
            format!("attribute {name} in {} is not (scale, unit) ({})", self.path.display(), shown(values))
        })?;
        let text = format!("{scale}{symbol}");
        let si = parse_unit(&text, "f")
            .with_context(|| format!("attribute {name} in {}", self.path.display()))?;
        Ok(Unit { text, si })
    }
}

fn shown(values: &[Value]) -> String {
    values.iter().map(|value| value.to_string()).collect::<Vec<_>>().join(", ")
}

// ---------------------------------------------------------------------------
// Unit text
// ---------------------------------------------------------------------------

// "1ns" with base "s" gives 1e-9. The base is matched without regard to case
// because Liberty writes capacitance as "pf" and "ff".
pub fn parse_unit(text: &str, base: &str) -> Result<f64> {
    let split = text
        .find(|c: char| c.is_ascii_alphabetic())
        .with_context(|| format!("unit '{text}' has no symbol"))?;
    let (scale_text, symbol) = text.split_at(split);

    let scale: f64 = scale_text
        .trim()
        .parse()
        .ok()
        .filter(|scale: &f64| scale.is_finite() && *scale > 0.0)
        .with_context(|| format!("unit '{text}' has no positive scale"))?;

    let prefix_text = if symbol.len() >= base.len()
        && symbol[symbol.len() - base.len()..].eq_ignore_ascii_case(base)
    {
        &symbol[..symbol.len() - base.len()]
    } else {
        bail!("unit '{text}' is not a multiple of {base}");
    };

    let prefix = match prefix_text {
        ""  => 1.0,
        "f" => 1e-15,
        "p" => 1e-12,
        "n" => 1e-9,
        "u" => 1e-6,
        "m" => 1e-3,
        "k" => 1e3,
        "M" => 1e6,
        _ => bail!("unit '{text}' has an unknown prefix '{prefix_text}'"),
    };

    Ok(scale * prefix)
}
