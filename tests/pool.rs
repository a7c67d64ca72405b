//! Pool against a fake worker

use std::os::unix::fs::PermissionsExt;
use std::path::Path;
use std::sync::{Mutex, MutexGuard};
use vicorner::liberty::Thresholds;
use vicorner::measure::Edge;
use vicorner::pool::Pool;
use vicorner::worker::{ArcBench, Job, SimPoint};

/// A worker in sh: the hello line, then fixed values for each job under the job's key. On a
/// label holding "die" it exits without an answer; on one holding "last" it says so, closes its
/// stdin, answers and exits, as the real worker does once ngspice asked to exit.
const FAKE_WORKER: &str = r#"#!/bin/sh
# fake vicorner worker
echo '{"ngspice_version":"fake-1"}'
while IFS= read -r line; do
  key=$(printf '%s\n' "$line" | sed -n 's/^{"key":"\([^"]*\)".*/\1/p')
  label=$(printf '%s\n' "$line" | sed -n 's/.*"label":"\([^"]*\)".*/\1/p')
  answer="{\"key\":\"$key\",\"values\":{\"cell_rise\":0.1,\"rise_transition\":0.2,\"cell_fall\":0.3,\"fall_transition\":0.4,\"rise_capacitance\":0.005,\"fall_capacitance\":0.006,\"rise_capacitance_to_threshold\":0.004,\"fall_capacitance_to_threshold\":0.0045,\"rise_energy\":2.5,\"fall_energy\":1.5},\"error\":null,\"kept\":null}"
  case "$label" in
    *die*)
      echo "fake worker: dies holding $label" >&2
      exit 3
      ;;
    *last*)
      echo "fake worker: ends after $label" >&2
      exec 0<&-
      echo "$answer"
      exit 1
      ;;
  esac
  echo "$answer"
done
"#;

fn job(label: &str, deck: &str) -> Job {
    Job {
        key: format!("{:0>64}", label.len().to_string() + &label.replace(' ', "")),
        label: label.to_string(),
        deck: deck.to_string(),
        bench: ArcBench { input_node: "a".into(), output_node: "x".into(), side: vec![], out_edge_on_rise: Edge::Rise },
        point: SimPoint { temp_c: 25.0, vdd: 1.2, slew_ns: 0.0186, load_pf: 0.001 },
        rule: vicorner::worker::WINDOW_RULE,
        thresholds: Thresholds {
            input_threshold_pct_rise: 50.0,
            input_threshold_pct_fall: 50.0,
            output_threshold_pct_rise: 50.0,
            output_threshold_pct_fall: 50.0,
            slew_lower_threshold_pct_rise: 20.0,
            slew_upper_threshold_pct_rise: 80.0,
            slew_lower_threshold_pct_fall: 20.0,
            slew_upper_threshold_pct_fall: 80.0,
            slew_derate_from_library: 1.0,
        },
    }
}

/// Held by each test for its whole length. A script written while another test's thread forks
/// can be held open for writing in that child, and its own start then fails with "Text file
/// busy"; one test at a time avoids it.
static ONE_AT_A_TIME: Mutex<()> = Mutex::new(());

fn one_at_a_time() -> MutexGuard<'static, ()> {
    ONE_AT_A_TIME.lock().unwrap_or_else(|e| e.into_inner())
}

fn fake_worker(dir: &Path) -> std::path::PathBuf {
    let exe = dir.join("fake-worker.sh");
    std::fs::write(&exe, FAKE_WORKER).unwrap();
    std::fs::set_permissions(&exe, std::fs::Permissions::from_mode(0o755)).unwrap();
    exe
}

/// One worker, five jobs of one deck: the job it dies on fails with its last words, the jobs
/// before and after get values, and the death is reported.
#[test]
fn a_worker_that_dies_fails_only_the_job_it_held() {
    let _serial = one_at_a_time();
    let d = tempfile::tempdir().unwrap();
    let exe = fake_worker(d.path());
    let labels = ["job one", "job two", "job three dies", "job four", "job five"];
    let jobs: Vec<Job> = labels.iter().map(|l| job(l, "* deck one")).collect();

    eprintln!("start one fake worker");
    let pool = Pool::start_with(&exe, 1, &d.path().join("runs")).unwrap();
    assert_eq!(pool.ngspice_version, "fake-1");

    eprintln!("run {} jobs", jobs.len());
    let r = pool.run(&jobs, "fake");
    for (j, r) in jobs.iter().zip(&r) {
        eprintln!("{}: values {}, error {:?}", j.label, r.values.is_some(), r.error);
        assert_eq!(r.key, j.key);
    }
    for i in [0, 1, 3, 4] {
        assert!(r[i].values.is_some(), "{} got no value: {:?}", labels[i], r[i].error);
        assert_eq!(r[i].values.unwrap().cell_fall, 0.3);
    }
    assert!(r[2].values.is_none(), "the job the worker died holding got a value");
    let e = r[2].error.as_deref().unwrap();
    assert!(e.contains("job three dies") && e.contains("died holding the job"), "{e}");
    assert!(e.contains("fake worker: dies holding job three dies"), "no last words in: {e}");

    eprintln!("check the report of the death");
    let reports = pool.reports();
    eprintln!("reports: {reports:#?}");
    assert_eq!(reports.len(), 1);
    assert!(reports[0].contains("w0 died holding the job on job three dies"), "{}", reports[0]);
    assert!(reports[0].contains("last words: fake worker: dies holding job three dies"), "{}", reports[0]);
}

/// A worker that ends after its answer (ngspice asked to exit) costs no innocent job: the next
/// job finds it dead, goes to a new worker and gets its value.
#[test]
fn a_worker_that_ends_after_answering_fails_no_other_job() {
    let _serial = one_at_a_time();
    let d = tempfile::tempdir().unwrap();
    let exe = fake_worker(d.path());
    let labels = ["job one", "job two last", "job three", "job four last", "job five"];
    let jobs: Vec<Job> = labels.iter().map(|l| job(l, "* deck one")).collect();

    eprintln!("start one fake worker");
    let pool = Pool::start_with(&exe, 1, &d.path().join("runs")).unwrap();

    eprintln!("run {} jobs", jobs.len());
    let r = pool.run(&jobs, "fake");
    for (j, r) in jobs.iter().zip(&r) {
        eprintln!("{}: values {}, error {:?}", j.label, r.values.is_some(), r.error);
        assert!(r.values.is_some(), "{} got no value: {:?}", j.label, r.error);
    }

    eprintln!("check the reports of the replaced workers");
    let reports = pool.reports();
    eprintln!("reports: {reports:#?}");
    assert_eq!(reports.len(), 2);
    assert!(reports[0].contains("found dead before it took job three"), "{}", reports[0]);
    assert!(reports[0].contains("last words: fake worker: ends after job two last"), "{}", reports[0]);
    assert!(reports[1].contains("found dead before it took job five"), "{}", reports[1]);
}

/// Three workers on jobs of three decks, one death in each deck: exactly the three jobs held
/// fail, whichever worker ran them.
#[test]
fn deaths_across_workers_fail_exactly_the_jobs_held() {
    let _serial = one_at_a_time();
    let d = tempfile::tempdir().unwrap();
    let exe = fake_worker(d.path());
    let mut jobs = Vec::new();
    for deck in ["one", "two", "three"] {
        for i in 0..30 {
            let label = if i == 7 { format!("deck {deck} job {i} die") } else { format!("deck {deck} job {i}") };
            jobs.push(job(&label, &format!("* deck {deck}")));
        }
    }

    eprintln!("run {} jobs on three fake workers", jobs.len());
    let pool = Pool::start_with(&exe, 3, &d.path().join("runs")).unwrap();
    let r = pool.run(&jobs, "fake");
    let failed: Vec<&str> = jobs.iter().zip(&r).filter(|(_, r)| r.values.is_none()).map(|(j, _)| j.label.as_str()).collect();
    eprintln!("failed: {failed:?}");
    assert_eq!(failed, ["deck one job 7 die", "deck two job 7 die", "deck three job 7 die"]);
    assert_eq!(pool.reports().len(), 3);
}

/// Each result reaches the caller as it comes, once, with its job's index, failed ones too.
#[test]
fn each_result_is_handed_over_once_as_it_comes() {
    let _serial = one_at_a_time();
    let d = tempfile::tempdir().unwrap();
    let exe = fake_worker(d.path());
    let jobs: Vec<Job> = (0..12).map(|i| job(&if i == 5 { format!("job {i} die") } else { format!("job {i}") }, "* deck one")).collect();
    eprintln!("run {} jobs on two fake workers, each result handed over", jobs.len());
    let pool = Pool::start_with(&exe, 2, &d.path().join("runs")).unwrap();
    let seen = std::sync::Mutex::new(Vec::new());
    let r = pool.run_each(&jobs, "fake", &|i, res| seen.lock().unwrap().push((i, res.key.clone(), res.values.is_some())));
    let mut seen = seen.into_inner().unwrap();
    seen.sort();
    assert_eq!(seen.len(), jobs.len());
    for (k, (i, label, ok)) in seen.iter().enumerate() {
        assert_eq!((*i, label.as_str(), *ok), (k, jobs[k].key.as_str(), r[k].values.is_some()));
    }
    assert!(!seen[5].2 && seen[4].2);
}

/// A worker that dies before its hello line stops the pool from starting.
#[test]
fn a_worker_that_never_starts_is_an_error() {
    let _serial = one_at_a_time();
    let d = tempfile::tempdir().unwrap();
    let exe = d.path().join("mute-worker.sh");
    std::fs::write(&exe, "#!/bin/sh\n# mute worker\necho 'mute worker: no kit' >&2\nexit 2\n").unwrap();
    std::fs::set_permissions(&exe, std::fs::Permissions::from_mode(0o755)).unwrap();
    eprintln!("start a worker that prints no hello");
    let e = Pool::start_with(&exe, 1, &d.path().join("runs")).err().expect("the pool started without a worker");
    let msg = format!("{e:#}");
    eprintln!("{msg}");
    assert!(msg.contains("did not start") && msg.contains("mute worker: no kit"), "{msg}");
}
