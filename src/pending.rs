// ---------------------------------------------------------------------------
// pending.rs    pending list reader and accuracy-row guard
// ---------------------------------------------------------------------------

use anyhow::{Result, bail};

pub const PENDING_FILE: &str = "signoff/pending";

// Sign-off checks and project figures that are accuracy gates. A missed gate
// fails CI; it may never be parked on the pending list. A key segment that
// contains any of the words below names such a gate.
const SIGNOFF_ACCURACY_CHECKS: [&str; 2] = ["arcs", "reference"];
const ACCURACY_WORDS: [&str; 8] = [
    "median",
    "error",
    "playback",
    "class_bound",
    "timed_path",
    "unseen",
    "accuracy",
    "agreement",
];

#[derive(Clone, Debug, PartialEq)]
pub struct Row {
    pub line: usize,
    pub key: String,
    pub reason: String,
}

pub fn parse(text: &str) -> Result<Vec<Row>> {
    let mut rows = Vec::new();
    for (index, line) in text.lines().enumerate() {
        let trimmed = line.trim();
        if trimmed.is_empty() || trimmed.starts_with('#') {
            continue;
        }
        let (key, reason) = match trimmed.split_once(char::is_whitespace) {
            Some((key, reason)) => (key, reason.trim()),
            None => (trimmed, ""),
        };
        let parts: Vec<&str> = key.splitn(3, ':').collect();
        if parts.len() < 2 || parts.iter().any(|part| part.is_empty()) {
            bail!("pending line {}: key '{key}' is not NAME:CHECK or NAME:CHECK:ITEM", index + 1);
        }
        if reason.is_empty() {
            bail!("pending line {}: row '{key}' has no reason", index + 1);
        }
        rows.push(Row { line: index + 1, key: key.to_string(), reason: reason.to_string() });
    }
    Ok(rows)
}

pub fn names_accuracy_check(key: &str) -> bool {
    let parts: Vec<&str> = key.splitn(3, ':').collect();
    if parts.len() >= 2 && SIGNOFF_ACCURACY_CHECKS.contains(&parts[1]) {
        return true;
    }
    key.split([':', '/']).skip(1).any(|segment| {
        let segment = segment.to_ascii_lowercase();
        ACCURACY_WORDS.iter().any(|word| segment.contains(word))
    })
}

// Fails on a garbled list, and on any row that parks an accuracy gate.
pub fn check(text: &str) -> Result<usize> {
    let rows = parse(text)?;
    let parked: Vec<String> = rows
        .iter()
        .filter(|row| names_accuracy_check(&row.key))
        .map(|row| format!("line {}: {}", row.line, row.key))
        .collect();
    if !parked.is_empty() {
        bail!("the pending list holds accuracy checks, which must fail instead: {}", parked.join(", "));
    }
    Ok(rows.len())
}
