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

#[test]
fn sample_cells_equal_the_full_corner() {
    for corner in FRESH {
        let sample = std::fs::read_to_string(format!("liberty/sample/{corner}.lib")).expect("sample library");
        let full = std::fs::read_to_string(format!("liberty/{corner}.lib")).expect("full library");
        let cells = cells_of(&sample);
        assert!(!cells.is_empty(), "{corner}: the sample holds no cell");
        for cell in cells {
            let sampled = cell_group(&sample, &cell).expect("sample cell group");
            let whole = cell_group(&full, &cell).unwrap_or_else(|| panic!("{cell} missing from liberty/{corner}.lib"));
            assert_eq!(sampled, whole, "{cell} at {corner} differs between the sample and the full corner");
        }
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
fn a_changed_table_is_seen() {
    let full = std::fs::read_to_string("liberty/typ_1p20V_25C.lib").unwrap();
    let sampled = cell_group(&full, "sg13g2_inv_1").unwrap();
    let changed = sampled.replacen("values", "values ", 1);
    assert_ne!(changed, sampled);
}
