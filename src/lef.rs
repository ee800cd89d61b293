// ---------------------------------------------------------------------------
// lef.rs    cell area from the kit LEF
// ---------------------------------------------------------------------------

use anyhow::{Context, Result, bail};
use std::path::Path;

// Area in square micrometres, the product of the macro's SIZE
pub fn cell_area(lef: &Path, cell: &str) -> Result<f64> {
    let text = std::fs::read_to_string(lef)
        .with_context(|| format!("cannot read LEF {}", lef.display()))?;

    let mut inside = false;
    for line in text.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        match words.as_slice() {
            ["MACRO", name, ..] if *name == cell => {
                inside = true;
            }
            ["END", name, ..] if inside && *name == cell => {
                bail!("MACRO {cell} in {} has no SIZE", lef.display());
            }
            ["SIZE", width, "BY", height, ..] if inside => {
                let width = size_number(width, cell, lef)?;
                let height = size_number(height.trim_end_matches(';'), cell, lef)?;
                return Ok(width * height);
            }
            ["SIZE", ..] if inside => {
                bail!("SIZE of MACRO {cell} in {} is garbled: '{}'", lef.display(), line.trim());
            }
            _ => {}
        }
    }

    if inside {
        bail!("MACRO {cell} in {} ends without END or SIZE", lef.display());
    }
    bail!("no MACRO {cell} in {}", lef.display());
}

fn size_number(text: &str, cell: &str, lef: &Path) -> Result<f64> {
    match text.parse::<f64>() {
        Ok(value) if value.is_finite() && value > 0.0 => Ok(value),
        _ => bail!("SIZE of MACRO {cell} in {} has a bad number '{text}'", lef.display()),
    }
}
