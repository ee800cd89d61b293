// ---------------------------------------------------------------------------
// age.rs    end-of-life shift file of the aged corner
// ---------------------------------------------------------------------------

use super::command::references;
use super::law::{LIFETIME_S, Law};
use super::log::{FrequencyLog, LogStress};
use super::report::analyse;
use super::solve::{AICC_MARGIN, FitSet, Fitted, LawKind, Ranking};
use crate::kit::{Corner, corner};
use crate::netlist::{ShiftFile, StressShift};
use crate::ring::table::TableFile;
use anyhow::{Context, Result, anyhow, bail};
use std::fmt::Write as _;
use std::path::{Component, Path, PathBuf};

pub const AGED_CORNER: &str = "tt_1p20V_125C_bti10y";

// One stressed log a device type, at the aged corner's supply
pub const AGE_LOGS: [&str; 2] = ["tests/cases/logs/nor_nbti_m1x_1p2v.csv", "tests/cases/logs/nand_pbti_m1x_1p2v.csv"];

pub fn shift_path() -> Result<PathBuf> {
    let aged = corner(AGED_CORNER)?;
    let path = aged.shift_file.ok_or_else(|| anyhow!("corner {AGED_CORNER} names no shift file"))?;
    Ok(PathBuf::from(path))
}

// ---------------------------------------------------------------------------
// Checks
// ---------------------------------------------------------------------------

// The ring table must have been simulated at the aged corner's conditions.
pub fn check_table_corner(table: &Corner, aged: &Corner) -> Result<()> {
    if table.process != aged.process || table.vdd != aged.vdd || table.temp_c != aged.temp_c {
        bail!(
            "ring table of {} ({}, {} V, {} C) does not match the aged corner {} ({}, {} V, {} C)",
            table.name, table.process, table.vdd, table.temp_c, aged.name, aged.process, aged.vdd, aged.temp_c
        );
    }
    Ok(())
}

// Path as written into the shift file, relative to the repository root
pub fn repository_path(path: &Path) -> Result<String> {
    let mut parts = Vec::new();
    for component in path.components() {
        match component {
            Component::Normal(part) => parts.push(part.to_string_lossy().into_owned()),
            Component::CurDir => {}
            _ => bail!("{}: a log must be given relative to the repository root and inside it", path.display()),
        }
    }
    if parts.is_empty() {
        bail!("'{}' names no log", path.display());
    }
    Ok(parts.join("/"))
}

// Shift at the lifetime of the best-ranked law, or, where the ranking does
// not tell the best law apart, the greatest of the laws within the AICc
// margin of the best, which is the safe side. A shift must be positive,
// because a zero would leave the aged corner fresh.
pub fn end_of_life<'a>(fits: &'a FitSet, origin: &str) -> Result<(&'a Fitted, f64)> {
    let Some(ranking) = &fits.ranking else {
        bail!("{origin}: no law fits, so there is no end-of-life shift");
    };
    let best = fits.fitted(ranking.best).ok_or_else(|| anyhow!("{origin}: the best law {} is not fitted", ranking.best.name()))?;
    let mut candidates = vec![best];
    if !ranking.distinguished() {
        candidates.extend(fits.outcomes.iter().filter_map(|outcome| outcome.fitted()).filter(|fitted| fitted.kind != best.kind && fitted.aicc - best.aicc < AICC_MARGIN));
    }
    let mut chosen: Option<(&Fitted, f64)> = None;
    for fitted in candidates {
        let shift = fitted.law.shift_mv(LIFETIME_S);
        if !(shift.is_finite() && shift > 0.0) {
            bail!("{origin}: the {} law gives {shift} mV at {LIFETIME_S} s, which is not a positive shift", fitted.kind.name());
        }
        if chosen.is_none_or(|(_, kept)| shift > kept) {
            chosen = Some((fitted, shift));
        }
    }
    Ok(chosen.expect("the best law is a candidate"))
}

// ---------------------------------------------------------------------------
// Law in words
// ---------------------------------------------------------------------------

// Parameters carry twelve digits so that the shift can be worked out again
// from the file alone.
pub fn law_text(fitted: &Fitted, fits: &FitSet) -> String {
    let law = match fitted.law {
        Law::Power { offset_mv, amplitude_mv, exponent } => {
            let n = match fitted.kind {
                LawKind::PowerSixth => "1/6 fixed".to_string(),
                LawKind::PowerQuarter => "1/4 fixed".to_string(),
                _ => format!("{exponent:.12} fitted"),
            };
            format!("power law A t^n with t in s, A = {amplitude_mv:.12e} mV, n = {n}, fitted offset dV0 = {offset_mv:.3e} mV left out")
        }
        Law::TrapDetrap { intercept_mv, slope_mv } => {
            format!("trap-detrap law B + C ln t with t in s, B = {intercept_mv:.12e} mV, C = {slope_mv:.12e} mV")
        }
    };
    let ranking = match &fits.ranking {
        Some(ranking @ Ranking { margin: Some(margin), .. }) if ranking.distinguished() => {
            format!("best of the four laws by AICc, {margin:.2} below the next")
        }
        Some(Ranking { best, margin: Some(margin) }) if *best == fitted.kind => {
            format!("lowest AICc of the four laws, the next only {margin:.2} above it, and the greatest ten-year shift of the laws within {AICC_MARGIN} of the lowest")
        }
        Some(Ranking { best, .. }) => {
            let above = fits.fitted(*best).map_or(f64::NAN, |lowest| fitted.aicc - lowest.aicc);
            format!("{above:.2} above the lowest AICc, and the greatest ten-year shift of the laws within {AICC_MARGIN} of the lowest")
        }
        _ => "the only law fitting".to_string(),
    };
    format!("{law}; {ranking}")
}

// ---------------------------------------------------------------------------
// Shift file
// ---------------------------------------------------------------------------

// Raw trace of each log, with no drift removed
pub fn aged_shifts(logs: &[PathBuf], table: &Path) -> Result<ShiftFile> {
    let aged = corner(AGED_CORNER)?;
    let table_file = TableFile::read(table)?;
    check_table_corner(&corner(&table_file.corner)?, &aged).with_context(|| table.display().to_string())?;
    let references = references(&table_file.corner)?;

    let mut stress: Vec<StressShift> = Vec::new();
    for path in logs {
        let origin = repository_path(path)?;
        let log = FrequencyLog::read(path)?;
        let Some(kind) = log.stress.stress() else {
            bail!("{origin}: a {} log ages no device", log.stress.name());
        };
        if let Some(earlier) = stress.iter().find(|entry| entry.kind == kind) {
            bail!("{origin}: a second {} log beside {}", log.stress.name(), earlier.log.as_deref().unwrap_or_default());
        }
        if log.stress_v != aged.vdd {
            bail!("{origin}: stressed at {} V, but the aged corner {AGED_CORNER} is at {} V", log.stress_v, aged.vdd);
        }
        let analysis = analyse(&table_file, &references, &log, None, &table.display().to_string())?;
        let fits = &analysis.main_trace().fits;
        let (fitted, shift_mv) = end_of_life(fits, &origin)?;
        stress.push(StressShift { kind, shift_mv, law: Some(law_text(fitted, fits)), log: Some(origin) });
    }

    // An absent stress would leave its device fresh in the aged corner.
    for wanted in [LogStress::Nbti, LogStress::Pbti] {
        if !stress.iter().any(|entry| Some(entry.kind) == wanted.stress()) {
            bail!("no {} log given, so the aged corner would lack that shift", wanted.name());
        }
    }
    stress.sort_by_key(|entry| entry.kind);
    Ok(ShiftFile { corner: AGED_CORNER.to_string(), lifetime_s: Some(LIFETIME_S), stress })
}

pub fn shift_text(file: &ShiftFile, table: &Path, command: &str) -> Result<String> {
    let mut text = String::new();
    writeln!(text, "# Generated by btikit age; do not edit by hand")?;
    writeln!(text, "# command = {command}")?;
    writeln!(text, "# ring table = {}", table.display())?;
    writeln!(text, "# Each shift is that of the best-ranked law fitted to its log, at lifetime_s.")?;
    writeln!(text, "# The no-stress drift is not removed, so it counts as ageing on the safe side.")?;
    writeln!(text)?;
    text += &toml::to_string(file)?;
    Ok(text)
}

// Writes the file and reads it back.
pub fn age_command(logs: &[PathBuf], table: &Path, out: &Path, command: &str) -> Result<ShiftFile> {
    let file = aged_shifts(logs, table)?;
    let text = shift_text(&file, table, command)?;
    if let Some(folder) = out.parent().filter(|folder| !folder.as_os_str().is_empty()) {
        std::fs::create_dir_all(folder)?;
    }
    std::fs::write(out, text).with_context(|| format!("writing {}", out.display()))?;
    if ShiftFile::read(out)? != file {
        bail!("{} does not read back as written", out.display());
    }
    Ok(file)
}
