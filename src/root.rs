// ---------------------------------------------------------------------------
// root.rs    repository root of the models, decks and cells
// ---------------------------------------------------------------------------

use anyhow::{Context, Result, bail};
use std::path::{Component, Path, PathBuf};

// Folders that every btikit repository holds
pub const ROOT_FOLDERS: [&str; 3] = ["models", "decks", "cells"];

// Repository that the binary was built in
pub const BUILD_ROOT: &str = env!("CARGO_MANIFEST_DIR");

// ---------------------------------------------------------------------------
// Finding the root
// ---------------------------------------------------------------------------

// The root is the folder given, else the btikit repository that holds the
// working folder, else the one that the binary was built in.
pub fn find_root(given: Option<&Path>, working: &Path, built: &Path) -> Result<PathBuf> {
    if let Some(given) = given {
        let root = absolute(given, working);
        if !root.is_dir() {
            bail!("--root {} is not a folder", root.display());
        }
        return Ok(root.canonicalize().unwrap_or(root));
    }

    if let Some(root) = working.ancestors().find(|folder| is_repository(folder)) {
        return Ok(root.to_path_buf());
    }
    if is_repository(built) {
        return Ok(built.canonicalize().unwrap_or_else(|_| built.to_path_buf()));
    }
    bail!(
        "{} is outside any btikit repository, and the one btikit was built in ({}) no longer holds {}; give --root",
        working.display(),
        built.display(),
        ROOT_FOLDERS.join("/, ") + "/"
    )
}

// A folder whose Cargo.toml names the btikit package, beside the models,
// decks and cells folders
pub fn is_repository(folder: &Path) -> bool {
    let manifest = std::fs::read_to_string(folder.join("Cargo.toml")).unwrap_or_default();
    let named = manifest.lines().any(|line| line.replace(' ', "") == "name=\"btikit\"");
    named && ROOT_FOLDERS.iter().all(|name| folder.join(name).is_dir())
}

// ---------------------------------------------------------------------------
// Paths given on the command line
// ---------------------------------------------------------------------------

// The part of the path that exists is resolved as the kernel resolves it,
// links and all, and the rest is folded on top of it
pub fn absolute(path: &Path, working: &Path) -> PathBuf {
    let joined = if path.is_absolute() { path.to_path_buf() } else { working.join(path) };
    let components: Vec<Component> = joined.components().collect();
    let mut existing = 0;
    let mut prefix = PathBuf::new();
    for component in &components {
        prefix.push(component.as_os_str());
        if !prefix.exists() {
            break;
        }
        existing += 1;
    }
    let base: PathBuf = components[..existing].iter().collect();
    let resolved = base.canonicalize().unwrap_or_else(|_| lexical(&base));
    let rest: PathBuf = components[existing..].iter().collect();
    lexical(&resolved.join(rest))
}

// A path given on the command line, relative to the root when it lies inside
// it, so that the reports name it as they do when run from the root
pub fn given(path: &Path, working: &Path, root: &Path) -> PathBuf {
    let path = absolute(path, working);
    match path.strip_prefix(root) {
        Ok(inside) if inside.as_os_str().is_empty() => PathBuf::from("."),
        Ok(inside) => inside.to_path_buf(),
        Err(_) => path,
    }
}

// Drops "." and folds ".." without reading the file system, for the part of
// a path that does not exist yet
fn lexical(path: &Path) -> PathBuf {
    let mut folded = PathBuf::new();
    for component in path.components() {
        match component {
            Component::CurDir => {}
            Component::ParentDir => {
                folded.pop();
            }
            other => folded.push(other.as_os_str()),
        }
    }
    folded
}

// The working folder, made canonical so that a root found above it compares
// equal to the paths given below it
pub fn working_folder() -> Result<PathBuf> {
    let folder = std::env::current_dir().context("cannot read the working folder")?;
    Ok(folder.canonicalize().unwrap_or(folder))
}
