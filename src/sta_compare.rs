//! ngspice against OpenSTA

use crate::kit::Kit;
use crate::measure::Edge;
use anyhow::{Context, Result, ensure};
use rayon::prelude::*;
use std::ffi::OsString;
use std::path::Path;
use std::process::Command;
use crate::progress::Progress;

/// The specification's bound on whole timed paths; every driver delay is held to it.
pub const BOUND: f64 = 0.10;

/// An edge as the decks and reports write it.
pub fn word(e: Edge) -> &'static str {
    match e {
        Edge::Rise => "rise",
        Edge::Fall => "fall",
    }
}

// ngspice

/// Runs `deck` as the file `deck_file` with `ngspice -b` in `dir` (created, with the kit's
/// .spiceinit); the text it printed, kept in ngspice.log.
pub fn run_ngspice(kit: &Kit, dir: &Path, deck_file: &str, deck: &str) -> Result<String> {
    std::fs::create_dir_all(dir).with_context(|| format!("cannot create {}", dir.display()))?;
    std::fs::copy(kit.spiceinit(), dir.join(".spiceinit")).with_context(|| format!("cannot copy {} into {}", kit.spiceinit().display(), dir.display()))?;
    std::fs::write(dir.join(deck_file), deck).with_context(|| format!("cannot write {}/{deck_file}", dir.display()))?;
    let out = Command::new("ngspice")
        .args(["-b", deck_file])
        .env("PDK_ROOT", kit.pdk_root())
        .env("PDK", crate::kit::KIT)
        .current_dir(dir)
        .output()
        .context("cannot run ngspice (is it on PATH?)")?;
    let text = format!("{}{}", String::from_utf8_lossy(&out.stdout), String::from_utf8_lossy(&out.stderr));
    std::fs::write(dir.join("ngspice.log"), &text).with_context(|| format!("cannot write {}/ngspice.log", dir.display()))?;
    ensure!(out.status.success(), "ngspice exited with {} in {} (log: ngspice.log)", out.status, dir.display());
    Ok(text)
}

/// Runs `run` on every item, `jobs` at a time on threads of their own; the results in the
/// order of `items`.
pub fn run_each<T: Sync, R: Send>(items: &[T], jobs: usize, what: &str, run: impl Fn(&T) -> R + Sync) -> Result<Vec<R>> {
    let threads = rayon::ThreadPoolBuilder::new().num_threads(jobs.max(1)).build().with_context(|| format!("cannot start the threads of {what}"))?;
    let progress = Progress::start(what, items.len() as u64, "runs");
    let results = threads.install(|| {
        items
            .par_iter()
            .map(|item| {
                let r = run(item);
                progress.inc(1);
                r
            })
            .collect()
    });
    progress.finish();
    Ok(results)
}

/// The text after `vicorner NAME =` on the one line that starts so; None if no line does. A
/// name printed twice is an error naming `source`.
pub fn printed<'a>(text: &'a str, name: &str, source: &str) -> Result<Option<&'a str>> {
    let key = format!("vicorner {name}");
    let mut found = None;
    for l in text.lines().map(str::trim) {
        let Some(rest) = l.strip_prefix(&key) else { continue };
        let Some(value) = rest.trim_start().strip_prefix('=') else { continue };
        ensure!(found.is_none(), "{source}: '{key}' printed twice");
        found = Some(value.trim());
    }
    Ok(found)
}

/// The number of the one line `vicorner NAME = VALUE`; none, two, or a value that is not a
/// finite number is an error naming `source`.
pub fn printed_number(text: &str, name: &str, source: &str) -> Result<f64> {
    let raw = printed(text, name, source)?.with_context(|| format!("{source}: no line 'vicorner {name} = <value>'"))?;
    first_number(raw).with_context(|| format!("{source}: 'vicorner {name}' value '{raw}' is not a number"))
}

/// The first word of `text` as a finite number.
pub fn first_number(text: &str) -> Option<f64> {
    text.split_whitespace().next()?.parse::<f64>().ok().filter(|x| x.is_finite())
}

// OpenSTA

/// Runs the OpenSTA script `script` of `root` on `lib`, with `env` besides LIB; the text it
/// printed, kept in `log`.
pub fn run_sta(root: &Path, script: &str, lib: &Path, env: &[(&str, OsString)], log: &Path) -> Result<String> {
    let dir = log.parent().context("sta log folder")?;
    std::fs::create_dir_all(dir).with_context(|| format!("cannot create {}", dir.display()))?;
    let out = Command::new("sta")
        .args(["-no_init", "-no_splash", "-exit"])
        .arg(root.join(script))
        .env("LIB", lib)
        .envs(env.iter().map(|(k, v)| (k, v)))
        .current_dir(root)
        .output()
        .context("cannot run sta (is OpenSTA on PATH?)")?;
    let text = format!("{}{}", String::from_utf8_lossy(&out.stdout), String::from_utf8_lossy(&out.stderr));
    std::fs::write(log, &text).with_context(|| format!("cannot write {}", log.display()))?;
    ensure!(out.status.success(), "sta on {} exited with {} (log {})", lib.display(), out.status, log.display());
    Ok(text)
}

// the comparison

/// One delay by name and edge, in ngspice and in OpenSTA (ns).
pub trait Compared {
    fn name(&self) -> &str;
    fn edge(&self) -> Edge;
    fn spice_ns(&self) -> f64;
    fn sta_ns(&self) -> f64;

    /// (OpenSTA - ngspice) / ngspice.
    fn error(&self) -> f64 {
        (self.sta_ns() - self.spice_ns()) / self.spice_ns()
    }

    /// Within `bound` either way; a delay that ngspice does not give as positive is no match.
    fn within(&self, bound: f64) -> bool {
        self.spice_ns() > 0.0 && self.error().abs() <= bound
    }
}

/// The row of largest error magnitude; the first of equals.
pub fn worst<R: Compared>(rows: &[R]) -> Option<&R> {
    rows.iter().fold(None, |w: Option<&R>, r| match w {
        Some(w) if w.error().abs() >= r.error().abs() => Some(w),
        _ => Some(r),
    })
}

/// One line a row under a heading that calls the names `name`: name, edge, both delays in
/// ns, the error in percent and MISS past BOUND.
pub fn table<R: Compared>(name: &str, rows: &[R]) -> String {
    let width = rows.iter().map(|r| r.name().len()).chain([name.len()]).max().unwrap_or(0);
    let mut out = format!("{name:<width$} {:<4} {:>10} {:>10} {:>8}\n", "edge", "ngspice_ns", "sta_ns", "error_%");
    for r in rows {
        out.push_str(&format!(
            "{:<width$} {:<4} {:>10.6} {:>10.6} {:>+8.2}{}\n",
            r.name(),
            word(r.edge()),
            r.spice_ns(),
            r.sta_ns(),
            100.0 * r.error(),
            if r.within(BOUND) { "" } else { "  MISS" }
        ));
    }
    out
}

#[cfg(test)]
mod tests {
    use super::*;

    struct Row {
        name: String,
        spice_ns: f64,
        sta_ns: f64,
    }

    impl Compared for Row {
        fn name(&self) -> &str {
            &self.name
        }
        fn edge(&self) -> Edge {
            Edge::Rise
        }
        fn spice_ns(&self) -> f64 {
            self.spice_ns
        }
        fn sta_ns(&self) -> f64 {
            self.sta_ns
        }
    }

    fn row(sta: f64) -> Row {
        Row { name: format!("{sta}"), spice_ns: 1.0, sta_ns: sta }
    }

    #[test]
    fn bound_just_inside_and_just_past_both_ways() {
        println!("bound: 9.99 % either way holds, 10.01 % either way misses, a delay ngspice gives as negative never holds");
        assert!(row(1.0999).within(BOUND) && row(0.9001).within(BOUND));
        assert!(!row(1.1001).within(BOUND) && !row(0.8999).within(BOUND));
        let negative = Row { name: "n".into(), spice_ns: -0.01, sta_ns: -0.01 };
        assert!(!negative.within(BOUND));
        assert!(table("case", &[row(1.1001)]).contains("MISS") && !table("case", &[row(1.0999)]).contains("MISS"));
    }

    #[test]
    fn worst_takes_the_larger_magnitude_in_either_order() {
        println!("worst: the larger error magnitude whichever comes first");
        assert_eq!(worst(&[row(1.05), row(0.92)]).unwrap().name, "0.92");
        assert_eq!(worst(&[row(0.92), row(1.05)]).unwrap().name, "0.92");
        assert!(worst::<Row>(&[]).is_none());
    }

    #[test]
    fn printed_values_and_their_gaps() {
        println!("printed: one line a name, a second or a garbled value fails naming the source");
        let text = "vicorner fall = 2.75722e-10\nvicorner rise stage 1 cross = \nvicorner rise = 1.75929E-10 s\n";
        assert_eq!(printed_number(text, "fall", "log").unwrap(), 2.75722e-10);
        assert_eq!(printed_number(text, "rise", "log").unwrap(), 1.75929e-10);
        assert_eq!(printed(text, "rise stage 1 cross", "log").unwrap(), Some(""));
        assert_eq!(printed(text, "rise stage 2 cross", "log").unwrap(), None);
        let e = printed_number(text, "rise stage 1 cross", "log").unwrap_err().to_string();
        assert_eq!(e, "log: 'vicorner rise stage 1 cross' value '' is not a number");
        let e = printed_number("vicorner fall = $&delay_on_rise\n", "fall", "log").unwrap_err().to_string();
        assert!(e.contains("'vicorner fall' value '$&delay_on_rise'"), "{e}");
        let e = printed_number("", "fall", "log").unwrap_err().to_string();
        assert_eq!(e, "log: no line 'vicorner fall = <value>'");
        let e = printed_number("vicorner fall = 1\nvicorner fall = 2\n", "fall", "log").unwrap_err().to_string();
        assert_eq!(e, "log: 'vicorner fall' printed twice");
    }

    #[test]
    fn every_item_runs_once_and_keeps_its_place() {
        println!("run_each: results in the order of the items, at one and at three threads");
        let items: Vec<usize> = (0..50).collect();
        for jobs in [1, 3] {
            let got = run_each(&items, jobs, "squares", |k| k * k).unwrap();
            assert_eq!(got, items.iter().map(|k| k * k).collect::<Vec<_>>());
        }
    }
}
