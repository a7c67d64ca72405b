//! The process kit, read only: where its files lie, each cell's subcircuit ports, and the
//! files a simulation reads (for the cache key, DR-L5).
//!
//! The kit is found through the environment: `PDK_ROOT` (the folder holding `ihp-sg13g2`).
//! vicorner copies nothing of it into the repository; a worker copies `.spiceinit` into its
//! own run folder under build/runs/.

use anyhow::{Context, Result, bail};
use sha2::{Digest, Sha256};
use std::path::{Path, PathBuf};

/// The one kit vicorner knows.
pub const KIT: &str = "ihp-sg13g2";

#[derive(Debug, Clone)]
pub struct Kit {
    /// $PDK_ROOT/ihp-sg13g2
    pub root: PathBuf,
}

impl Kit {
    /// Finds the kit through `PDK_ROOT`; a missing variable or folder is an error naming it.
    pub fn locate() -> Result<Kit> {
        let pdk_root = std::env::var("PDK_ROOT").context("PDK_ROOT is not set: it must name the folder that holds ihp-sg13g2")?;
        Kit::at(Path::new(&pdk_root))
    }

    /// The kit under a given PDK root.
    pub fn at(pdk_root: &Path) -> Result<Kit> {
        let root = pdk_root.join(KIT);
        if !root.is_dir() {
            bail!("kit folder {} does not exist", root.display());
        }
        Ok(Kit { root })
    }

    pub fn pdk_root(&self) -> PathBuf {
        self.root.parent().map(Path::to_path_buf).unwrap_or_default()
    }
    pub fn ngspice_dir(&self) -> PathBuf {
        self.root.join("libs.tech/ngspice")
    }
    pub fn spiceinit(&self) -> PathBuf {
        self.ngspice_dir().join(".spiceinit")
    }
    pub fn models_dir(&self) -> PathBuf {
        self.ngspice_dir().join("models")
    }
    pub fn corner_lib(&self) -> PathBuf {
        self.models_dir().join("cornerMOSlv.lib")
    }
    pub fn netlist(&self) -> PathBuf {
        self.root.join("libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    }
    /// A shipped Liberty file, e.g. `liberty("typ_1p20V_25C")`.
    pub fn liberty(&self, corner: &str) -> PathBuf {
        self.root.join(format!("libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{corner}.lib"))
    }

    /// Every file a simulation reads: `.spiceinit`, each OSDI file it loads, cornerMOSlv.lib and
    /// each file it includes at any depth, and the cell netlist. Sorted, each once.
    pub fn simulation_inputs(&self) -> Result<Vec<PathBuf>> {
        let mut files = vec![self.spiceinit(), self.netlist()];
        let init = read(&self.spiceinit())?;
        for line in init.lines() {
            let l = line.trim();
            if let Some(rest) = l.strip_prefix("osdi") {
                let p = rest.trim().trim_matches(|c| c == '\'' || c == '"');
                let p = p.replace("$PDK_ROOT", &self.pdk_root().to_string_lossy()).replace("$PDK", KIT);
                files.push(PathBuf::from(p));
            }
        }
        let mut stack = vec![self.corner_lib()];
        while let Some(f) = stack.pop() {
            if files.contains(&f) {
                continue;
            }
            let text = read(&f)?;
            files.push(f.clone());
            let dir = f.parent().map(Path::to_path_buf).unwrap_or_default();
            for inc in included_files(&text) {
                stack.push(dir.join(inc));
            }
        }
        files.sort();
        files.dedup();
        for f in &files {
            if !f.is_file() {
                bail!("simulation input {} is missing", f.display());
            }
        }
        Ok(files)
    }
}

fn read(p: &Path) -> Result<String> {
    let bytes = std::fs::read(p).with_context(|| format!("cannot read {}", p.display()))?;
    Ok(String::from_utf8_lossy(&bytes).into_owned())
}

/// Files named by `.include`, `.inc` and `.lib FILE SECTION` lines (a `.lib NAME` line with one
/// word opens a section and names no file).
pub fn included_files(text: &str) -> Vec<String> {
    let mut out = Vec::new();
    for line in text.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        if words.is_empty() {
            continue;
        }
        let w0 = words[0].to_ascii_lowercase();
        let file = match w0.as_str() {
            ".include" | ".inc" if words.len() >= 2 => Some(words[1]),
            ".lib" if words.len() >= 3 => Some(words[1]),
            _ => None,
        };
        if let Some(f) = file {
            out.push(f.trim_matches(|c| c == '\'' || c == '"').to_string());
        }
    }
    out
}

/// The ports of `.subckt CELL ...` in a netlist, in order.
pub fn subckt_ports(netlist: &str, cell: &str) -> Result<Vec<String>> {
    for line in netlist.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        if words.len() >= 2 && words[0].eq_ignore_ascii_case(".subckt") && words[1] == cell {
            return Ok(words[2..].iter().map(|s| s.to_string()).collect());
        }
    }
    bail!("cell {cell} has no .subckt in the kit's netlist")
}

/// sha256 over each file's name and content, in the given order.
pub fn files_digest(files: &[PathBuf]) -> Result<String> {
    let mut h = Sha256::new();
    for f in files {
        let bytes = std::fs::read(f).with_context(|| format!("cannot read {}", f.display()))?;
        h.update(f.to_string_lossy().as_bytes());
        h.update([0u8]);
        h.update(Sha256::digest(&bytes));
    }
    Ok(hex::encode(h.finalize()))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn kit() -> Kit {
        Kit::locate().expect("the kit must be installed for this test (PDK_ROOT)")
    }

    #[test]
    fn ports_of_two_cells() {
        let text = std::fs::read_to_string(kit().netlist()).unwrap();
        assert_eq!(subckt_ports(&text, "sg13g2_nand3b_1").unwrap(), ["Y", "A_N", "B", "C", "VDD", "VSS"]);
        assert_eq!(subckt_ports(&text, "sg13g2_buf_8").unwrap(), ["X", "A", "VDD", "VSS"]);
        assert!(subckt_ports(&text, "nokit_inv_1").is_err());
    }

    #[test]
    fn simulation_inputs_reach_every_depth() {
        let files = kit().simulation_inputs().unwrap();
        let names: Vec<String> = files.iter().map(|f| f.file_name().unwrap().to_string_lossy().into_owned()).collect();
        for n in ["psp103.osdi", "cornerMOSlv.lib", "sg13g2_moslv_mod.lib", "sg13g2_moslv_parm.lib", "sg13g2_stdcell.spice", ".spiceinit"] {
            assert!(names.iter().any(|x| x == n), "{n} missing from {names:?}");
        }
    }

    #[test]
    fn a_changed_included_file_changes_the_digest() {
        let d = tempfile::tempdir().unwrap();
        let top = d.path().join("top.lib");
        let inc = d.path().join("inc.lib");
        std::fs::write(&top, ".LIB mos_tt\n  .include inc.lib\n.ENDL mos_tt\n").unwrap();
        std::fs::write(&inc, ".param a = 1\n").unwrap();
        assert_eq!(included_files(&std::fs::read_to_string(&top).unwrap()), ["inc.lib"]);
        let files = vec![top.clone(), inc.clone()];
        let a = files_digest(&files).unwrap();
        std::fs::write(&inc, ".param a = 2\n").unwrap();
        let b = files_digest(&files).unwrap();
        assert_ne!(a, b);
        std::fs::remove_file(&inc).unwrap();
        assert!(files_digest(&files).is_err());
    }

    #[test]
    fn missing_kit_fails() {
        assert!(Kit::at(Path::new("/nonexistent-nokit")).is_err());
    }
}
