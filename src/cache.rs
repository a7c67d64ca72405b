//! Result cache (DR-L5): `build/cache/<sha256>.json`, one file a simulated point.
//!
//! The key covers everything the number depends on: the rendered deck, the point's sweep
//! commands, simulator options, the digest of every file the simulation reads (kit::
//! simulation_inputs), the ngspice version, the thresholds and the measurement version.
//! Writes go to a temporary file that is then renamed. An entry that cannot be read, whose key
//! differs from its name or whose checksum does not match its values is a miss, and is
//! reported.

use crate::liberty::Thresholds;
use crate::worker::ArcValues;
use anyhow::{Context, Result};
use serde::{Deserialize, Serialize};
use sha2::{Digest, Sha256};
use std::path::{Path, PathBuf};

/// Everything a point's key is made of.
#[derive(Serialize)]
pub struct KeyParts<'a> {
    pub deck: &'a str,
    pub commands: &'a [String],
    /// The measurement rule, its crossing order included.
    pub rule: &'a crate::worker::WindowRule,
    pub options: &'a str,
    pub files_digest: &'a str,
    pub ngspice_version: &'a str,
    pub thresholds: &'a Thresholds,
    pub measure_version: u32,
    /// Version of the window rule and bench driving (worker::Window).
    pub bench_version: u32,
}

pub fn key(parts: &KeyParts) -> String {
    let text = serde_json::to_string(parts).expect("key parts serialise");
    hex::encode(Sha256::digest(text.as_bytes()))
}

#[derive(Serialize, Deserialize)]
struct Entry {
    key: String,
    values: ArcValues,
    /// Time points of the transients that gave the values, retries included.
    time_points: u64,
    checksum: String,
}

fn checksum(v: &ArcValues, time_points: u64) -> String {
    let text = serde_json::to_string(&(v, time_points)).expect("values serialise");
    hex::encode(Sha256::digest(text.as_bytes()))
}

/// What a look-up found.
#[derive(Debug, PartialEq)]
pub enum Lookup {
    /// The values and the time points of the transients that gave them.
    Hit(ArcValues, u64),
    Miss,
    /// An entry was there but unusable: the reason, for the report.
    Garbled(String),
}

pub struct Cache {
    dir: PathBuf,
}

impl Cache {
    pub fn open(dir: &Path) -> Result<Cache> {
        std::fs::create_dir_all(dir).with_context(|| format!("cannot create cache folder {}", dir.display()))?;
        Ok(Cache { dir: dir.to_path_buf() })
    }

    /// The folder the cache keeps its entries in.
    pub fn dir(&self) -> &Path {
        &self.dir
    }

    fn path(&self, key: &str) -> PathBuf {
        self.dir.join(format!("{key}.json"))
    }

    pub fn get(&self, key: &str) -> Lookup {
        let p = self.path(key);
        let text = match std::fs::read_to_string(&p) {
            Ok(t) => t,
            Err(e) if e.kind() == std::io::ErrorKind::NotFound => return Lookup::Miss,
            Err(e) => return Lookup::Garbled(format!("{}: {e}", p.display())),
        };
        let e: Entry = match serde_json::from_str(&text) {
            Ok(e) => e,
            Err(err) => return Lookup::Garbled(format!("{}: {err}", p.display())),
        };
        if e.key != key {
            return Lookup::Garbled(format!("{}: holds key {}", p.display(), e.key));
        }
        if checksum(&e.values, e.time_points) != e.checksum {
            return Lookup::Garbled(format!("{}: checksum does not match its values", p.display()));
        }
        Lookup::Hit(e.values, e.time_points)
    }

    pub fn put(&self, key: &str, values: &ArcValues, time_points: u64) -> Result<()> {
        let e = Entry { key: key.to_string(), values: *values, time_points, checksum: checksum(values, time_points) };
        let p = self.path(key);
        let tmp = self.dir.join(format!(".{key}.{}.tmp", std::process::id()));
        std::fs::write(&tmp, serde_json::to_string(&e)?).with_context(|| format!("cannot write {}", tmp.display()))?;
        std::fs::rename(&tmp, &p).with_context(|| format!("cannot rename {} to {}", tmp.display(), p.display()))?;
        Ok(())
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn v() -> ArcValues {
        ArcValues {
            cell_rise: 0.1,
            rise_transition: 0.2,
            cell_fall: -0.01,
            fall_transition: 0.3,
            rise_capacitance: 0.002,
            fall_capacitance: 0.0021,
            rise_capacitance_to_threshold: 0.0015,
            fall_capacitance_to_threshold: 0.0016,
            rise_energy: 2.0,
            fall_energy: 1.0,
        }
    }

    #[test]
    fn put_get_and_garbled_entries() {
        let d = tempfile::tempdir().unwrap();
        let c = Cache::open(d.path()).unwrap();
        let k = "ab".repeat(32);
        assert_eq!(c.get(&k), Lookup::Miss);
        c.put(&k, &v(), 137).unwrap();
        assert_eq!(c.get(&k), Lookup::Hit(v(), 137));
        // truncated file: a garbled miss
        let p = d.path().join(format!("{k}.json"));
        let text = std::fs::read_to_string(&p).unwrap();
        std::fs::write(&p, &text[..text.len() / 2]).unwrap();
        assert!(matches!(c.get(&k), Lookup::Garbled(_)));
        // a value changed without its checksum: garbled
        std::fs::write(&p, text.replace("0.3", "0.4")).unwrap();
        assert!(matches!(c.get(&k), Lookup::Garbled(_)));
        // time points changed without the checksum: garbled
        std::fs::write(&p, text.replace("137", "138")).unwrap();
        assert!(matches!(c.get(&k), Lookup::Garbled(_)));
        // an entry with no time points: garbled
        std::fs::write(&p, text.replace("\"time_points\":137,", "")).unwrap();
        assert!(matches!(c.get(&k), Lookup::Garbled(_)));
        // an entry filed under another key: garbled
        let k2 = "cd".repeat(32);
        std::fs::write(d.path().join(format!("{k2}.json")), &text).unwrap();
        assert!(matches!(c.get(&k2), Lookup::Garbled(_)));
    }

    #[test]
    fn every_part_changes_the_key() {
        let th = crate::measure::tests_thresholds();
        let cmds = vec!["tran 1e-12 1e-9".to_string()];
        let base = KeyParts {
            deck: "d",
            commands: &cmds,
            rule: &crate::worker::WINDOW_RULE,
            options: "o",
            files_digest: "f",
            ngspice_version: "ngspice-45",
            thresholds: &th,
            measure_version: 1,
            bench_version: 1,
        };
        let k0 = key(&base);
        let cmds2 = vec!["tran 1e-12 2e-9".to_string()];
        let rule2 = crate::worker::WindowRule { crossing_order: 3, ..crate::worker::WINDOW_RULE };
        let mut th2 = th.clone();
        th2.slew_lower_threshold_pct_rise = 10.0;
        let variants = [
            KeyParts { deck: "d2", ..base },
            KeyParts { commands: &cmds2, ..base },
            KeyParts { rule: &rule2, ..base },
            KeyParts { options: "o2", ..base },
            KeyParts { files_digest: "f2", ..base },
            KeyParts { ngspice_version: "ngspice-44", ..base },
            KeyParts { thresholds: &th2, ..base },
            KeyParts { measure_version: 2, ..base },
            KeyParts { bench_version: 2, ..base },
        ];
        for v in &variants {
            assert_ne!(key(v), k0);
        }
    }
}
