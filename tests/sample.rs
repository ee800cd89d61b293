// ---------------------------------------------------------------------------
// sample.rs    CI sample equals its cells in the full corners
// ---------------------------------------------------------------------------

mod common;

use common::{group_at, list_after};

const FRESH: [&str; 2] = ["typ_1p20V_25C", "tt_1p20V_125C"];

// Sampled constraint values agree with the full corner within the search's
// resolution, with room for the six decimals of the written nanoseconds
const CONSTRAINT_AGREEMENT_NS: f64 = 0.25e-3 + 1e-6;
const SAMPLE_STRIDE: usize = 4;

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
// groups themselves, each with the pin that holds it
fn split_timing(group: &str) -> Result<(String, Vec<(String, String)>), String> {
    let mut rest = String::new();
    let mut timings = Vec::new();
    let mut position = 0;
    while let Some(found) = group[position..].find("timing () {") {
        let start = position + found;
        rest.push_str(&group[position..start]);
        let pin = group[..start]
            .rfind("pin (")
            .map(|at| group[at + 5..].split(')').next().unwrap_or("").to_string())
            .ok_or("a timing group lies outside a pin")?;
        let mut depth = 0usize;
        let mut end = None;
        for (offset, character) in group[start..].char_indices() {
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
        timings.push((pin, group[start..end].to_string()));
        position = end;
    }
    rest.push_str(&group[position..]);
    Ok((rest, timings))
}

// What a sample entry keeps of its cell: the delay arcs from a pin, or one
// constrained edge (TIMING_TYPE.PIN.EDGE) of a constraint
#[derive(Clone, Debug, PartialEq)]
enum Selector {
    Arcs(String),
    Constraint { timing_type: String, pin: String, edge: String },
}

// Sample entries of the Makefile at one corner: a cell whole, or
// CELL:SELECTOR[:SELECTOR...]
fn sample_entries(corner: &str) -> Vec<(String, Option<Vec<Selector>>)> {
    let makefile = std::fs::read_to_string("Makefile").expect("Makefile");
    let name = format!("SAMPLE_{corner} ");
    let line = makefile.lines().find(|line| line.starts_with(&name)).unwrap_or_else(|| panic!("no {name}line"));
    line.split(":=")
        .nth(1)
        .expect("SAMPLE value")
        .split_whitespace()
        .map(|entry| match entry.split_once(':') {
            Some((cell, selection)) => (cell.to_string(), Some(selection.split(':').map(selector).collect())),
            None => (entry.to_string(), None),
        })
        .collect()
}

fn selector(text: &str) -> Selector {
    match text.split('.').collect::<Vec<&str>>().as_slice() {
        [pin] => Selector::Arcs(pin.to_string()),
        [timing_type, pin, edge] => Selector::Constraint { timing_type: timing_type.to_string(), pin: pin.to_string(), edge: edge.to_string() },
        _ => panic!("sample selector '{text}'"),
    }
}

// Table block of a timing group, from its opening line to its brace
fn without_table(timing: &str, table: &str) -> String {
    let Some(start) = timing.find(&format!("{table} (")) else { return timing.to_string() };
    let line_start = timing[..start].rfind('\n').map_or(start, |at| at + 1);
    let mut depth = 0usize;
    for (offset, character) in timing[start..].char_indices() {
        match character {
            '{' => depth += 1,
            '}' => {
                depth -= 1;
                if depth == 0 {
                    let end = start + offset + 1;
                    let end = if timing[end..].starts_with('\n') { end + 1 } else { end };
                    return format!("{}{}", &timing[..line_start], &timing[end..]);
                }
            }
            _ => {}
        }
    }
    timing.to_string()
}

// The full cell's timing groups that the selectors keep, as the sample must
// hold them
fn selected(timings: Vec<(String, String)>, selectors: &[Selector]) -> Result<Vec<(String, String)>, String> {
    let mut out = Vec::new();
    let mut used = vec![false; selectors.len()];
    for (pin, timing) in timings {
        let constraint = timing.contains("_constraint (");
        for (number, selector) in selectors.iter().enumerate() {
            match selector {
                Selector::Arcs(related) if !constraint && timing.contains(&format!("related_pin : \"{related}\" ;")) => {
                    out.push((pin.clone(), timing.clone()));
                    used[number] = true;
                }
                Selector::Constraint { timing_type, pin: constrained, edge }
                    if constraint && *constrained == pin && timing.contains(&format!("timing_type : {timing_type} ;")) =>
                {
                    let other = if edge == "rise" { "fall_constraint" } else { "rise_constraint" };
                    out.push((pin.clone(), without_table(&timing, other)));
                    used[number] = true;
                }
                _ => {}
            }
        }
    }

    // A selector that keeps nothing of the full cell leaves the sample
    // short of what the list names
    if let Some(number) = used.iter().position(|kept| !kept) {
        return Err(format!("selector {:?} keeps no timing group of the full cell", selectors[number]));
    }
    Ok(out)
}

// The sample index of an axis: the first, every fourth and the last value
fn sampled_axis(axis: &[f64]) -> Vec<f64> {
    let mut kept: Vec<f64> = axis.iter().step_by(SAMPLE_STRIDE).copied().collect();
    if (axis.len() - 1) % SAMPLE_STRIDE != 0 {
        kept.push(axis[axis.len() - 1]);
    }
    kept
}

// The constraint table that a timing group holds: its name, and its text
fn constraint_table(timing: &str) -> Option<(&'static str, String)> {
    ["rise_constraint", "fall_constraint"]
        .into_iter()
        .find_map(|name| timing.find(&format!("{name} (")).map(|start| (name, group_at(timing, start).to_string())))
}

// A sampled constraint group against the full one, less its other edge: the
// same text but for the table, whose index is the sample index of the full
// table's and whose every value lies within the agreement of the full value
fn constraint_agrees(sampled: &str, full: &str) -> Result<bool, String> {
    let (name, sampled_block) = constraint_table(sampled).ok_or("a sampled constraint group holds no table")?;
    let Some(start) = full.find(&format!("{name} (")) else { return Ok(false) };
    let full_block = group_at(full, start).to_string();
    if without_table(sampled, name) != without_table(full, name) {
        return Ok(false);
    }
    if sampled_block == full_block {
        return Ok(true);
    }
    let read = |block: &str| (list_after(block, "index_1"), list_after(block, "index_2"), list_after(block, "values"));
    let (sampled_1, sampled_2, sampled_values) = read(&sampled_block);
    let (full_1, full_2, full_values) = read(&full_block);
    if sampled_1 != sampled_axis(&full_1) || sampled_2 != sampled_axis(&full_2) || sampled_values.len() != sampled_1.len() * sampled_2.len() {
        return Ok(false);
    }
    for (i, first) in sampled_1.iter().enumerate() {
        for (j, second) in sampled_2.iter().enumerate() {
            let full_i = full_1.iter().position(|value| value == first).unwrap();
            let full_j = full_2.iter().position(|value| value == second).unwrap();
            let (value, reference) = (sampled_values[i * sampled_2.len() + j], full_values[full_i * full_2.len() + full_j]);
            if (value - reference).abs() > CONSTRAINT_AGREEMENT_NS {
                return Ok(false);
            }
        }
    }
    Ok(true)
}

// Cells of the sample whose group differs from, or is missing in, the full
// corner. A cell sampled whole must equal the full one. A sampled cell must
// hold exactly the full cell's timing groups that its selectors keep, in
// order, and equal it in all else.
fn differing_cells(sample: &str, full: &str, entries: &[(String, Option<Vec<Selector>>)]) -> Result<Vec<String>, String> {
    let cells = cells_of(sample);
    if cells.is_empty() {
        return Err("the sample holds no cell".to_string());
    }
    let mut differing = Vec::new();
    for cell in cells {
        let selectors = entries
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
        let same = match selectors {
            None => sampled == whole,
            Some(selectors) => {
                let (sampled_rest, sampled_timings) = split_timing(&sampled)?;
                let (whole_rest, whole_timings) = split_timing(&whole)?;
                let kept = selected(whole_timings, &selectors)?;
                let strip = |text: &str| text.lines().filter(|line| !line.trim().is_empty()).collect::<Vec<_>>().join("\n");
                let mut agree = !kept.is_empty() && sampled_timings.len() == kept.len() && strip(&sampled_rest) == strip(&whole_rest);
                for ((sampled_pin, sampled), (kept_pin, kept)) in sampled_timings.iter().zip(&kept) {
                    let constraint = kept.contains("_constraint (");
                    agree &= sampled_pin == kept_pin && if constraint { constraint_agrees(sampled, kept)? } else { sampled == kept };
                }
                agree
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
        assert_eq!(differing_cells(&sample, &full, &sample_entries(corner)).unwrap(), Vec::<String>::new(), "at {corner}");
        let listed: Vec<String> = sample_entries(corner).into_iter().map(|(cell, _)| cell).collect();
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
    let entries = sample_entries("typ_1p20V_25C");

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
    let shorter = sample.replace(&timings[1].1, "");
    assert_eq!(differing_cells(&shorter, &full, &entries).unwrap(), vec!["sg13g2_nand2_1".to_string()]);

    // A flip-flop sampled for its clock arcs, against the whole cell
    let flop = "library (x) {\n  cell (f) {\n    pin (Q) {\n      timing () {\n        related_pin : \"CLK\" ;\n      }\n      timing () {\n        related_pin : \"RESET_B\" ;\n      }\n    }\n  }\n}\n";
    let clock = [("f".to_string(), Some(vec![Selector::Arcs("CLK".to_string())]))];
    let clock_only = flop.replace("      timing () {\n        related_pin : \"RESET_B\" ;\n      }\n", "");
    assert_eq!(differing_cells(&clock_only, flop, &clock).unwrap(), Vec::<String>::new());
    let reset_only = flop.replace("      timing () {\n        related_pin : \"CLK\" ;\n      }\n", "");
    assert_eq!(differing_cells(&reset_only, flop, &clock).unwrap(), vec!["f".to_string()]);
    assert_eq!(differing_cells(flop, flop, &clock).unwrap(), vec!["f".to_string()]);
    let changed_arc = clock_only.replace("\"CLK\"", "\"D\"");
    assert_eq!(differing_cells(&changed_arc, flop, &clock).unwrap(), vec!["f".to_string()]);
    assert!(differing_cells("library (x) {\n  cell (f) {\n    pin (Q) {\n      timing () {\n", flop, &clock).is_err());
}

// A flip-flop sampled for one edge of its setup: the full group less its
// other table; a sample that keeps both tables or names the wrong edge differs
#[test]
fn sampled_constraint_edge_is_found() {
    let setup = "      timing () {\n        related_pin : \"CLK\" ;\n        timing_type : setup_rising ;\n        rise_constraint (t) {\n          values (\"1\") ;\n        }\n        fall_constraint (t) {\n          values (\"2\") ;\n        }\n      }\n";
    let arc = "      timing () {\n        related_pin : \"CLK\" ;\n        timing_sense : non_unate ;\n      }\n";
    let full = format!("library (x) {{\n  cell (f) {{\n    pin (D) {{\n{setup}    }}\n    pin (Q) {{\n{arc}    }}\n  }}\n}}\n");
    let entries = [(
        "f".to_string(),
        Some(vec![Selector::Arcs("CLK".to_string()), selector("setup_rising.D.rise")]),
    )];
    let rise_only = full.replace("        fall_constraint (t) {\n          values (\"2\") ;\n        }\n", "");
    assert_eq!(differing_cells(&rise_only, &full, &entries).unwrap(), Vec::<String>::new());
    assert_eq!(differing_cells(&full, &full, &entries).unwrap(), vec!["f".to_string()]);
    let fall_only = full.replace("        rise_constraint (t) {\n          values (\"1\") ;\n        }\n", "");
    assert_eq!(differing_cells(&fall_only, &full, &entries).unwrap(), vec!["f".to_string()]);

    // A corner without the setup group: the selector keeps nothing, which
    // is refused rather than read as an equal cell
    let no_setup = full.replace(setup, "");
    let error = differing_cells(&no_setup, &no_setup, &entries).unwrap_err();
    assert!(error.contains("keeps no timing group"), "{error}");
}

// A sampled table on the sample index agrees with the full table within the
// search's resolution; a value just past that, an index that is not the
// sample index, and a changed attribute each differ.
#[test]
fn sampled_constraint_table_is_judged_by_value() {
    let axis_1: Vec<String> = (0..9).map(|k| format!("0.{k}1")).collect();
    let axis_2: Vec<String> = (0..5).map(|k| format!("0.{k}2")).collect();
    let value = |i: usize, j: usize| 0.1 + 0.01 * i as f64 + 0.001 * j as f64;
    let table = |index_1: &[String], index_2: &[String], values: Vec<f64>| {
        let rows: Vec<String> = values.chunks(index_2.len()).map(|row| row.iter().map(|v| format!("{v:.6}")).collect::<Vec<_>>().join(", ")).collect();
        format!(
            "        rise_constraint (t) {{\n          index_1 (\"{}\") ;\n          index_2 (\"{}\") ;\n          values (\"{}\") ;\n        }}\n",
            index_1.join(", "),
            index_2.join(", "),
            rows.join("\", \\\n\"")
        )
    };
    let group = |table: &str| format!("library (x) {{\n  cell (f) {{\n    pin (D) {{\n      timing () {{\n        related_pin : \"CLK\" ;\n        timing_type : setup_rising ;\n{table}      }}\n    }}\n  }}\n}}\n");
    let full_values: Vec<f64> = (0..9).flat_map(|i| (0..5).map(move |j| value(i, j))).collect();
    let full = group(&table(&axis_1, &axis_2, full_values));
    let entries = [("f".to_string(), Some(vec![selector("setup_rising.D.rise")]))];

    let (rows, columns) = ([0, 4, 8], [0, 4]);
    let pick = |axis: &[String], kept: &[usize]| kept.iter().map(|&k| axis[k].clone()).collect::<Vec<_>>();
    let sampled = |shift: f64, at: (usize, usize)| {
        let values = rows.iter().flat_map(|&i| columns.iter().map(move |&j| value(i, j) + if (i, j) == at { shift } else { 0.0 })).collect();
        group(&table(&pick(&axis_1, &rows), &pick(&axis_2, &columns), values))
    };
    for shift in [0.24e-3, -0.24e-3] {
        assert_eq!(differing_cells(&sampled(shift, (8, 4)), &full, &entries).unwrap(), Vec::<String>::new(), "shift {shift}");
    }
    for shift in [0.26e-3, -0.26e-3] {
        assert_eq!(differing_cells(&sampled(shift, (4, 0)), &full, &entries).unwrap(), vec!["f".to_string()], "shift {shift}");
    }
    let off_index = sampled(0.0, (0, 0)).replace("index_2 (\"0.02, 0.42\")", "index_2 (\"0.02, 0.32\")");
    assert_eq!(differing_cells(&off_index, &full, &entries).unwrap(), vec!["f".to_string()]);
    let other_type = sampled(0.0, (0, 0)).replace("setup_rising", "hold_rising");
    assert_eq!(differing_cells(&other_type, &full, &entries).unwrap(), vec!["f".to_string()]);
}

// Which members of --cells keep their constraints: selectors always, whole
// cells only when --constraints names them or names none; a named cell that is
// not a whole cell of the run, that describes no constraint or that is named
// twice is refused.
#[test]
fn constraints_option_keeps_the_named_cells() {
    use btikit::char::constraint_keeper;
    let cells: Vec<String> = ["sg13g2_inv_1", "sg13g2_dfrbp_1", "sg13g2_dfrbp_2", "sg13g2_sdfbbp_1:CLK:setup_rising.D.rise"]
        .iter()
        .map(|cell| cell.to_string())
        .collect();
    let keeps = constraint_keeper(&cells, None).unwrap();
    assert!(!keeps("sg13g2_dfrbp_1"));
    assert!(keeps("sg13g2_sdfbbp_1:CLK:setup_rising.D.rise"));
    let none: Vec<String> = Vec::new();
    let keeps = constraint_keeper(&cells, Some(&none)).unwrap();
    assert!(keeps("sg13g2_dfrbp_1") && keeps("sg13g2_dfrbp_2"));
    let one = vec!["sg13g2_dfrbp_2".to_string()];
    let keeps = constraint_keeper(&cells, Some(&one)).unwrap();
    assert!(keeps("sg13g2_dfrbp_2"));
    assert!(!keeps("sg13g2_dfrbp_1"));
    assert!(keeps("sg13g2_sdfbbp_1:CLK:setup_rising.D.rise"));
    for (named, word) in [
        (vec!["sg13g2_inv_1".to_string()], "describes no constraint"),
        (vec!["sg13g2_dlhq_1".to_string()], "not a whole cell"),
        (vec!["sg13g2_sdfbbp_1".to_string()], "not a whole cell"),
        (vec!["sg13g2_dfrbp_1".to_string(), "sg13g2_dfrbp_1".to_string()], "twice"),
        (vec!["nocell".to_string()], "not a whole cell"),
    ] {
        let error = constraint_keeper(&cells, Some(&named)).err().expect("refused");
        assert!(error.to_string().contains(word), "{named:?}: {error}");
    }
}

// Which constraint kinds --leave-out drops: a CELL:TIMING_TYPE of a whole
// cell of the run whose constraints it writes; an entry of another shape,
// named twice, of a cell that is not whole in the run or whose constraints it
// does not write, or of a kind that the cell does not describe is refused.
#[test]
fn leave_out_option_drops_the_named_kind() {
    use btikit::char::constraint_leaver;
    let cells: Vec<String> = ["sg13g2_inv_1", "sg13g2_dfrbp_1", "sg13g2_dfrbp_2", "sg13g2_sdfbbp_1:CLK:setup_rising.D.rise"].iter().map(|cell| cell.to_string()).collect();
    let named = vec!["sg13g2_dfrbp_1:hold_rising".to_string()];
    let all: Vec<String> = Vec::new();
    let leaves = constraint_leaver(&cells, Some(&all), &named).unwrap();
    assert!(leaves("sg13g2_dfrbp_1", "hold_rising"));
    assert!(!leaves("sg13g2_dfrbp_1", "setup_rising"));
    assert!(!leaves("sg13g2_sdfbbp_1", "hold_rising"));
    for (entry, word) in [
        (vec!["sg13g2_dfrbp_1".to_string()], "CELL:TIMING_TYPE"),
        (vec!["sg13g2_dfrbp_1:hold_rising".to_string(), "sg13g2_dfrbp_1:hold_rising".to_string()], "twice"),
        (vec!["sg13g2_sdfbbp_1:hold_rising".to_string()], "not a whole cell"),
        (vec!["nocell:hold_rising".to_string()], "not a whole cell"),
        (vec!["sg13g2_dfrbp_1:hold_falling".to_string()], "does not describe"),
    ] {
        let error = constraint_leaver(&cells, Some(&all), &entry).err().expect("refused");
        assert!(error.to_string().contains(word), "{entry:?}: {error}");
    }

    // A cell whose constraints the run does not write
    let other = vec!["sg13g2_dfrbp_2".to_string()];
    let error = constraint_leaver(&cells, Some(&other), &named).err().expect("refused");
    assert!(error.to_string().contains("does not write"), "{error}");
    let error = constraint_leaver(&cells, None, &named).err().expect("refused");
    assert!(error.to_string().contains("does not write"), "{error}");
}
