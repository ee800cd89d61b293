// ---------------------------------------------------------------------------
// kit.rs    IHP SG13G2 paths, corners and deck headers
// ---------------------------------------------------------------------------

use anyhow::{Context, Result, bail};
use std::path::{Path, PathBuf};

pub const KIT_NAME: &str = "ihp-sg13g2";

// ---------------------------------------------------------------------------
// Kit paths
// ---------------------------------------------------------------------------

#[derive(Clone, Debug)]
pub struct Kit {
    pub pdk_root: PathBuf,
}

impl Kit {
    pub fn from_env() -> Result<Kit> {
        let pdk_root = std::env::var_os("PDK_ROOT")
            .map(PathBuf::from)
            .unwrap_or_else(|| PathBuf::from("/opt/pdk"));
        Kit::at(&pdk_root, KIT_NAME)
    }

    // The kit name is an argument so that a test can ask for a kit that is not installed.
    pub fn at(pdk_root: &Path, kit_name: &str) -> Result<Kit> {
        if kit_name != KIT_NAME {
            bail!("kit '{kit_name}' is not supported; btikit runs on {KIT_NAME} only");
        }
        let kit = Kit { pdk_root: pdk_root.to_path_buf() };
        for path in [kit.spiceinit(), kit.corner_lib(), kit.stdcell_spice(), kit.stdcell_lef()] {
            if !path.is_file() {
                bail!("{KIT_NAME} file missing: {}", path.display());
            }
        }
        Ok(kit)
    }

    pub fn root(&self) -> PathBuf {
        self.pdk_root.join(KIT_NAME)
    }

    pub fn spiceinit(&self) -> PathBuf {
        self.root().join("libs.tech/ngspice/.spiceinit")
    }

    pub fn corner_lib(&self) -> PathBuf {
        self.root().join("libs.tech/ngspice/models/cornerMOSlv.lib")
    }

    pub fn stdcell_spice(&self) -> PathBuf {
        self.root().join("libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    }

    pub fn stdcell_lef(&self) -> PathBuf {
        self.root().join("libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef")
    }

    pub fn typical_liberty(&self) -> PathBuf {
        self.root().join("libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib")
    }
}

// ---------------------------------------------------------------------------
// Corners
// ---------------------------------------------------------------------------

#[derive(Clone, Debug, PartialEq)]
pub struct Corner {
    pub name: &'static str,
    pub process: &'static str,
    pub vdd: f64,
    pub temp_c: f64,
    pub shift_file: Option<&'static str>,
}

pub const CORNERS: [Corner; 3] = [
    Corner { name: "typ_1p20V_25C",        process: "tt", vdd: 1.2, temp_c: 25.0,  shift_file: None },
    Corner { name: "tt_1p20V_125C",        process: "tt", vdd: 1.2, temp_c: 125.0, shift_file: None },
    Corner { name: "tt_1p20V_125C_bti10y", process: "tt", vdd: 1.2, temp_c: 125.0,
             shift_file: Some("models/shift_tt_1p20V_125C_bti10y.toml") },
];

pub fn corner(name: &str) -> Result<Corner> {
    CORNERS
        .iter()
        .find(|corner| corner.name == name)
        .cloned()
        .with_context(|| {
            let known: Vec<_> = CORNERS.iter().map(|corner| corner.name).collect();
            format!("unknown corner '{name}' (known: {})", known.join(", "))
        })
}

impl Corner {
    // The fresh corner of an aged one: same process, supply and temperature,
    // no shift file
    pub fn fresh(&self) -> Result<Corner> {
        CORNERS
            .iter()
            .find(|other| other.shift_file.is_none() && other.process == self.process && other.vdd == self.vdd && other.temp_c == self.temp_c)
            .cloned()
            .with_context(|| format!("corner {} has no fresh corner", self.name))
    }

    pub fn model_section(&self) -> String {
        format!("mos_{}", self.process)
    }

    pub fn netlist_dir(&self) -> PathBuf {
        PathBuf::from("build").join(self.name)
    }

    // Model and temperature lines shared by every deck of this corner
    pub fn deck_header(&self, kit: &Kit) -> String {
        format!(
            ".lib '{}' {}\n.temp {}\n.param vdd={}\n",
            kit.corner_lib().display(),
            self.model_section(),
            self.temp_c,
            self.vdd
        )
    }
}
