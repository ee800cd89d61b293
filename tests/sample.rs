// ---------------------------------------------------------------------------
// sample.rs    CI sample equals its cells in the full corners
// ---------------------------------------------------------------------------

const FRESH: [&str; 2] = ["typ_1p20V_25C", "tt_1p20V_125C"];

// Text of one cell group, from its opening line to the matching brace
fn cell_group(text: &str, cell: &str) -> Option<String> {
    let start = text.find(&format!("cell ({cell})"))?;
    let mut depth = 0usize;
    for (offset, character) in text[start..].char_indices() {
        match character {
            '{' => depth += 1,
            '}' => {
                depth = depth.checked_sub(1)?;
                if depth == 0 {
                    return Some(text[start..start + offset + 1].to_string());
                }
            }
            _ => {}
        }
    }
    None
}

fn cells_of(text: &str) -> Vec<String> {
    text.lines()
        .filter_map(|line| line.trim().strip_prefix("cell ("))
        .map(|rest| rest.split(')').next().unwrap_or("").to_string())
        .collect()
}

// Cells of the sample whose group differs from, or is missing in, the full corner
fn differing_cells(sample: &str, full: &str) -> Result<Vec<String>, String> {
    let cells = cells_of(sample);
    if cells.is_empty() {
        return Err("the sample holds no cell".to_string());
    }
    let mut differing = Vec::new();
    for cell in cells {
        let sampled = cell_group(sample, &cell).ok_or_else(|| format!("{cell} group is not closed in the sample"))?;
        if cell_group(full, &cell).as_deref() != Some(sampled.as_str()) {
            differing.push(cell);
        }
    }
    Ok(differing)
}

#[test]
fn sample_cells_equal_the_full_corner() {
    for corner in FRESH {
        let sample = std::fs::read_to_string(format!("liberty/sample/{corner}.lib")).expect("sample library");
        let full = std::fs::read_to_string(format!("liberty/{corner}.lib")).expect("full library");
        assert_eq!(differing_cells(&sample, &full).unwrap(), Vec::<String>::new(), "at {corner}");
    }
}

#[test]
fn cell_group_extraction() {
    let text = "library (x) {\n  cell (a) {\n    pin (A) { x : 1 ; }\n  }\n  cell (b) {\n  }\n}\n";
    assert_eq!(cell_group(text, "a").unwrap(), "cell (a) {\n    pin (A) { x : 1 ; }\n  }");
    assert_eq!(cells_of(text), vec!["a".to_string(), "b".to_string()]);
    assert!(cell_group(text, "c").is_none());
    assert!(cell_group("cell (a) {\n", "a").is_none());
}

#[test]
fn changed_or_missing_cell_is_found() {
    let full = std::fs::read_to_string("liberty/typ_1p20V_25C.lib").unwrap();
    let sample = std::fs::read_to_string("liberty/sample/typ_1p20V_25C.lib").unwrap();

    // One table value of the sample changed in its last digit
    let group = cell_group(&sample, "sg13g2_inv_1").unwrap();
    let values = group.find("values").unwrap();
    let digit = values + group[values..].find(|c: char| c.is_ascii_digit()).unwrap();
    let mut changed_group = group.clone();
    let old = changed_group.as_bytes()[digit];
    let new = if old == b'9' { "8" } else { "9" };
    changed_group.replace_range(digit..digit + 1, new);
    let changed = sample.replace(&group, &changed_group);
    assert_ne!(changed, sample);
    assert_eq!(differing_cells(&changed, &full).unwrap(), vec!["sg13g2_inv_1".to_string()]);

    // The sample's cell missing from the corner, and a sample with no cell
    let renamed = full.replace("cell (sg13g2_inv_1)", "cell (sg13g2_inv_9)");
    assert_eq!(differing_cells(&sample, &renamed).unwrap(), vec!["sg13g2_inv_1".to_string()]);
    assert!(differing_cells("library (x) {\n}\n", &full).is_err());
}
