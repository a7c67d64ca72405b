//! Shards and determinism of the run

#[allow(dead_code)]
mod common;

use common::{Done, files, finish, make_root, start, vicorner};
use std::path::Path;
use std::time::Instant;

/// The verdict of a `vicorner run`: no failed simulation, and either a pass or the held-out
/// gate's miss. The four bilinear box anchors of these roots miss the gate at
/// heldout_tt_1p35V_60C, which is not what this test judges; the verdict must still be the same
/// in every root.
fn verdict(d: &Done) -> String {
    assert!(!d.stderr.contains("failed run:"), "a simulation failed:\n{}", d.summary());
    if d.ok {
        return "pass".into();
    }
    let last = d.last_line();
    assert!(last.starts_with("vicorner: held-out gate:"), "run ended on something else than the held-out gate:\n{}", d.summary());
    last.to_string()
}

/// The number that follows `before` in the first line of `text` where a number follows it.
fn count_after(text: &str, before: &str) -> usize {
    text.lines()
        .filter_map(|l| l.find(before).map(|k| &l[k + before.len()..]))
        .find_map(|rest| rest.split_whitespace().next().and_then(|w| w.parse().ok()))
        .unwrap_or_else(|| panic!("no count after `{before}` in:\n{text}"))
}

fn same_files(what: &str, a: &Path, b: &Path) {
    let (fa, fb) = (files(a), files(b));
    let names = |v: &[std::path::PathBuf]| v.iter().map(|p| p.file_name().unwrap().to_owned()).collect::<Vec<_>>();
    assert!(!fa.is_empty(), "no {what} in {}", a.display());
    assert_eq!(names(&fa), names(&fb), "{what}: {} and {} hold different files", a.display(), b.display());
    for (x, y) in fa.iter().zip(&fb) {
        let (tx, ty) = (std::fs::read(x).unwrap(), std::fs::read(y).unwrap());
        assert!(tx == ty, "{} and {} differ", x.display(), y.display());
    }
    eprintln!("{what}: {} files equal byte for byte in {} and {}", fa.len(), a.display(), b.display());
}

/// Parts 1/2 and 2/2 simulated by two processes at the same time into one cache, then `run`
/// there with every point from the cache; `run --jobs 1` and `run --jobs 4` each from a cold
/// cache of their own. The three hold the same cache entries (values bit for bit) and write the
/// same libraries and reports, byte for byte.
#[test]
fn two_shards_then_run_equal_cold_runs_on_one_and_four_workers() {
    let t = tempfile::tempdir().unwrap();
    let (shards, single, wide) = (t.path().join("shards"), t.path().join("single"), t.path().join("wide"));
    for r in [&shards, &single, &wide] {
        make_root(r, &["sg13g2_buf_8"]);
    }

    eprintln!("step 1: two parts at the same time into one cache");
    let part1 = ["simulate", "--shard", "1/2", "--jobs", "1"];
    let part2 = ["simulate", "--shard", "2/2", "--jobs", "1"];
    let t0 = Instant::now();
    let (c1, c2) = (start(&shards, &part1), start(&shards, &part2));
    let (d1, d2) = (finish(c1, &part1, t0), finish(c2, &part2, t0));
    eprintln!("part 1/2:\n{}\npart 2/2:\n{}", d1.summary(), d2.summary());
    assert!(d1.ok && d2.ok, "a part failed");
    let (n1, n2) = (count_after(&d1.stderr, "part 1/2 holds "), count_after(&d2.stderr, "part 2/2 holds "));
    let (all1, all2) = (count_after(&d1.stderr, "plan: "), count_after(&d2.stderr, "plan: "));
    eprintln!("parts of {n1} and {n2} points, of {all1} and {all2} planned");
    assert_eq!((all1, all2), (245, 245), "the plan is not the 5 grids of 49 points of buf_8");
    assert!(n1 > 0 && n2 > 0);
    assert_eq!(n1 + n2, all1, "the parts do not make the whole list");
    assert!(d1.stderr.contains(&format!("0 from the cache, {n1} run, 0 failed")), "part 1/2 did not run its points");
    assert!(d2.stderr.contains(&format!("0 from the cache, {n2} run, 0 failed")), "part 2/2 did not run its points");
    let entries = files(&shards.join("build/cache")).iter().filter(|p| p.extension().is_some_and(|e| e == "json")).count();
    eprintln!("cache holds {entries} entries");
    assert_eq!(entries, n1 + n2);

    eprintln!("step 2: run on the filled cache");
    let r_shards = vicorner(&shards, &["run", "--jobs", "1"]);
    eprintln!("{}", r_shards.summary());
    assert!(r_shards.stderr.contains(&format!("simulate: 0 run, {} from the cache", n1 + n2)), "run simulated again:\n{}", r_shards.summary());

    eprintln!("step 3: one worker from a cold cache");
    let r_single = vicorner(&single, &["run", "--jobs", "1"]);
    assert!(r_single.stderr.contains(&format!("simulate: {} run, 0 from the cache", n1 + n2)), "{}", r_single.summary());

    eprintln!("step 4: four workers from a cold cache");
    let r_wide = vicorner(&wide, &["run", "--jobs", "4"]);
    assert!(r_wide.stderr.contains(&format!("simulate: {} run, 0 from the cache", n1 + n2)), "{}", r_wide.summary());

    eprintln!("step 5: compare");
    let v = verdict(&r_shards);
    eprintln!("verdict: {v}");
    assert_eq!(verdict(&r_single), v);
    assert_eq!(verdict(&r_wide), v);
    for lib in files(&shards.join("build/lib")) {
        let text = std::fs::read_to_string(&lib).unwrap();
        assert!(text.contains("cell (sg13g2_buf_8)"), "{} lacks sg13g2_buf_8", lib.display());
    }
    for (what, sub) in [("cache entries", "build/cache"), ("libraries", "build/lib"), ("reports", "reports")] {
        same_files(what, &shards.join(sub), &single.join(sub));
        same_files(what, &shards.join(sub), &wide.join(sub));
    }
}

/// A garbled or out-of-range `--shard` is a one-line error, before anything is simulated.
#[test]
fn a_garbled_shard_is_a_one_line_error() {
    let t = tempfile::tempdir().unwrap();
    make_root(t.path(), &["sg13g2_buf_8"]);
    for bad in ["0/2", "3/2", "1/0", "0/0", "x/2", "1-2", ""] {
        let d = vicorner(t.path(), &["simulate", "--shard", bad, "--jobs", "1"]);
        assert!(!d.ok, "--shard {bad:?} was accepted");
        assert_eq!(d.stderr.lines().count(), 1, "--shard {bad:?}: {}", d.stderr);
        assert!(d.last_line().starts_with(&format!("vicorner: --shard {bad}")), "{}", d.last_line());
    }
    assert!(!t.path().join("build").exists(), "a refused --shard made build/");
}
