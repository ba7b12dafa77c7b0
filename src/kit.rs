use anyhow::{Context, Result, bail};
use std::path::{Path, PathBuf};

const LIBRARY: &str = "sky130_fd_sc_hd";

/// The process kit and its standard-cell library, found under `$PDK_ROOT`.
#[derive(Debug, Clone)]
pub struct Kit {
    pub name: String,
    pub root: PathBuf,
}

impl Kit {
    pub fn open(pdk_root: &Path, name: &str) -> Result<Kit> {
        if name != "sky130A" {
            bail!("kit '{name}' is not supported (only sky130A with {LIBRARY})");
        }
        let root = pdk_root.join(name);
        let kit = Kit { name: name.to_string(), root };
        for path in [kit.model_library(), kit.gds(), kit.cdl(), kit.lef(), kit.magicrc(), kit.magic_tech(), kit.spice(), kit.netgen_setup()] {
            if !path.is_file() {
                bail!("kit '{name}' has no {}", path.display());
            }
        }
        Ok(kit)
    }

    /// Kit from `$PDK_ROOT`.
    pub fn from_env(name: &str) -> Result<Kit> {
        let pdk_root = std::env::var_os("PDK_ROOT").map(PathBuf::from).context("PDK_ROOT is not set")?;
        Kit::open(&pdk_root, name).with_context(|| format!("opening kit {name} under {}", pdk_root.display()))
    }

    /// The folder that holds the kit, which the kit's tool set-up files find through `$PDK_ROOT`.
    pub fn pdk_root(&self) -> &Path {
        self.root.parent().unwrap_or(Path::new("."))
    }

    pub fn cell_name(&self, short: &str) -> String {
        if short.starts_with(LIBRARY) { short.to_string() } else { format!("{LIBRARY}__{short}") }
    }

    pub fn model_library(&self) -> PathBuf {
        self.root.join("libs.tech/combined/sky130.lib.spice")
    }

    fn library_dir(&self) -> PathBuf {
        self.root.join("libs.ref").join(LIBRARY)
    }

    pub fn gds(&self) -> PathBuf {
        self.library_dir().join(format!("gds/{LIBRARY}.gds"))
    }

    pub fn cdl(&self) -> PathBuf {
        self.library_dir().join(format!("cdl/{LIBRARY}.cdl"))
    }

    pub fn lef(&self) -> PathBuf {
        self.library_dir().join(format!("lef/{LIBRARY}.lef"))
    }

    pub fn liberty(&self, corner: &str) -> PathBuf {
        self.library_dir().join(format!("lib/{LIBRARY}__{corner}.lib"))
    }

    pub fn magicrc(&self) -> PathBuf {
        self.root.join(format!("libs.tech/magic/{}.magicrc", self.name))
    }

    pub fn magic_tech(&self) -> PathBuf {
        self.root.join(format!("libs.tech/magic/{}.tech", self.name))
    }

    /// How the kit's magicrc names its technology file.
    pub fn magic_tech_reference(&self) -> String {
        format!("$PDK_ROOT/{0}/libs.tech/magic/{0}.tech", self.name)
    }

    /// The kit's SPICE netlists of the cells, without parasitics.
    pub fn spice(&self) -> PathBuf {
        self.library_dir().join(format!("spice/{LIBRARY}.spice"))
    }

    pub fn netgen_setup(&self) -> PathBuf {
        self.root.join(format!("libs.tech/netgen/{}_setup.tcl", self.name))
    }

    /// Net that Magic names as the substrate of every cell in the library.
    pub fn substrate_net(&self) -> &'static str {
        "VNB"
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn unknown_kit_name_fails() {
        let pdk_root = std::env::var_os("PDK_ROOT").map(PathBuf::from).expect("PDK_ROOT names the kits' folder");
        let error = Kit::open(&pdk_root, "nokit").unwrap_err();
        assert!(error.to_string().contains("nokit"));
    }

    #[test]
    fn missing_kit_root_fails() {
        let missing = std::env::temp_dir().join("sard-no-pdk-root");
        assert!(Kit::open(&missing, "sky130A").is_err());
    }

    #[test]
    fn cell_names_take_the_library_prefix() {
        let kit = Kit { name: "sky130A".into(), root: PathBuf::from("/x") };
        assert_eq!(kit.cell_name("clkinv_8"), "sky130_fd_sc_hd__clkinv_8");
        assert_eq!(kit.cell_name("sky130_fd_sc_hd__clkinv_8"), "sky130_fd_sc_hd__clkinv_8");
    }
}
