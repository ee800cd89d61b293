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

// A cell group split into its text without timing groups and the timing
// groups themselves
fn split_timing(group: &str) -> Result<(String, Vec<String>), String> {
    let mut rest = String::new();
    let mut timings = Vec::new();
    let mut remaining = group;
    while let Some(start) = remaining.find("timing () {") {
        rest.push_str(&remaining[..start]);
        let mut depth = 0usize;
        let mut end = None;
        for (offset, character) in remaining[start..].char_indices() {
            match character {
                '{' => depth += 1,
                '}' => {
                    depth -= 1;
                    if depth == 0 {
                        end = Some(start + offset + 1);
                        break;
                    }
                }
                _ => {}
            }
        }
        let end = end.ok_or("a timing group is not closed")?;
        timings.push(remaining[start..end].to_string());
        remaining = &remaining[end..];
    }
    rest.push_str(remaining);
    Ok((rest, timings))
}

// Sample entries of the Makefile: a cell whole, or CELL:PIN for its arcs from
// PIN only
fn sample_entries() -> Vec<(String, Option<String>)> {
    let makefile = std::fs::read_to_string("Makefile").expect("Makefile");
    let line = makefile.lines().find(|line| line.starts_with("SAMPLE ")).expect("SAMPLE line");
    line.split(":=")
        .nth(1)
        .expect("SAMPLE value")
        .split_whitespace()
        .map(|entry| match entry.split_once(':') {
            Some((cell, pin)) => (cell.to_string(), Some(pin.to_string())),
            None => (entry.to_string(), None),
        })
        .collect()
}

// Cells of the sample whose group differs from, or is missing in, the full
// corner. A cell sampled whole must equal the full one. A cell sampled for the
// arcs of one pin must hold exactly the full cell's timing groups from that
// pin, in order, and equal it in all else.
fn differing_cells(sample: &str, full: &str, entries: &[(String, Option<String>)]) -> Result<Vec<String>, String> {
    let cells = cells_of(sample);
    if cells.is_empty() {
        return Err("the sample holds no cell".to_string());
    }
    let mut differing = Vec::new();
    for cell in cells {
        let related = entries
            .iter()
            .find(|(name, _)| *name == cell)
            .ok_or_else(|| format!("{cell} is in the sample but not in its list"))?
            .1
            .clone();
        let sampled = cell_group(sample, &cell).ok_or_else(|| format!("{cell} group is not closed in the sample"))?;
        let Some(whole) = cell_group(full, &cell) else {
            differing.push(cell);
            continue;
        };
        let same = match related {
            None => sampled == whole,
            Some(pin) => {
                let (sampled_rest, sampled_timings) = split_timing(&sampled)?;
                let (whole_rest, whole_timings) = split_timing(&whole)?;
                let from_pin: Vec<String> = whole_timings
                    .into_iter()
                    .filter(|timing| timing.contains(&format!("related_pin : \"{pin}\" ;")))
                    .collect();
                let strip = |text: &str| text.lines().filter(|line| !line.trim().is_empty()).collect::<Vec<_>>().join("\n");
                !from_pin.is_empty() && sampled_timings == from_pin && strip(&sampled_rest) == strip(&whole_rest)
            }
        };
        if !same {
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
        assert_eq!(differing_cells(&sample, &full, &sample_entries()).unwrap(), Vec::<String>::new(), "at {corner}");
        let listed: Vec<String> = sample_entries().into_iter().map(|(cell, _)| cell).collect();
        assert_eq!(cells_of(&sample), listed, "at {corner}: the sample's cells are not the Makefile's");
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
    let entries = sample_entries();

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
    assert_eq!(differing_cells(&changed, &full, &entries).unwrap(), vec!["sg13g2_inv_1".to_string()]);

    // The sample's cell missing from the corner, a cell not in the list, and a sample with no cell
    let renamed = full.replace("cell (sg13g2_inv_1)", "cell (sg13g2_inv_9)");
    assert_eq!(differing_cells(&sample, &renamed, &entries).unwrap(), vec!["sg13g2_inv_1".to_string()]);
    assert!(differing_cells(&sample.replace("cell (sg13g2_inv_1)", "cell (sg13g2_inv_9)"), &full, &entries).is_err());
    assert!(differing_cells("library (x) {\n}\n", &full, &entries).is_err());

    // A whole cell with one timing group left out
    let nand = cell_group(&sample, "sg13g2_nand2_1").unwrap();
    let (_, timings) = split_timing(&nand).unwrap();
    let shorter = sample.replace(&timings[1], "");
    assert_eq!(differing_cells(&shorter, &full, &entries).unwrap(), vec!["sg13g2_nand2_1".to_string()]);

    // A flip-flop sampled for its clock arcs, against the whole cell
    let flop = "library (x) {\n  cell (f) {\n    pin (Q) {\n      timing () {\n        related_pin : \"CLK\" ;\n      }\n      timing () {\n        related_pin : \"RESET_B\" ;\n      }\n    }\n  }\n}\n";
    let clock = [("f".to_string(), Some("CLK".to_string()))];
    let clock_only = flop.replace("      timing () {\n        related_pin : \"RESET_B\" ;\n      }\n", "");
    assert_eq!(differing_cells(&clock_only, flop, &clock).unwrap(), Vec::<String>::new());
    let reset_only = flop.replace("      timing () {\n        related_pin : \"CLK\" ;\n      }\n", "");
    assert_eq!(differing_cells(&reset_only, flop, &clock).unwrap(), vec!["f".to_string()]);
    assert_eq!(differing_cells(flop, flop, &clock).unwrap(), vec!["f".to_string()]);
    let changed_arc = clock_only.replace("\"CLK\"", "\"D\"");
    assert_eq!(differing_cells(&changed_arc, flop, &clock).unwrap(), vec!["f".to_string()]);
    assert!(differing_cells("library (x) {\n  cell (f) {\n    timing () {\n", flop, &clock).is_err());
}
