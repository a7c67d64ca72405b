//! Worker pool

use crate::progress::Progress;
use crate::worker::{Hello, Job, JobResult};
use anyhow::{Context, Result, bail};
use std::collections::VecDeque;
use std::io::{BufRead, BufReader, Write};
use std::path::{Path, PathBuf};
use std::process::{Child, ChildStdin, ChildStdout, Command, Stdio};
use std::sync::Mutex;

/// Most jobs in a chunk.
pub const CHUNK: usize = 25;

struct Proc {
    child: Child,
    stdin: ChildStdin,
    stdout: BufReader<ChildStdout>,
    version: String,
}

fn spawn(exe: &Path, dir: &Path) -> Result<Proc> {
    std::fs::create_dir_all(dir).with_context(|| format!("cannot create {}", dir.display()))?;
    let err = std::fs::OpenOptions::new()
        .create(true)
        .append(true)
        .open(dir.join("worker.err"))
        .with_context(|| format!("cannot open {}/worker.err", dir.display()))?;
    let mut child = Command::new(exe)
        .arg("worker")
        .arg("--dir")
        .arg(dir)
        .stdin(Stdio::piped())
        .stdout(Stdio::piped())
        .stderr(Stdio::from(err))
        .spawn()
        .with_context(|| format!("cannot start worker {}", exe.display()))?;
    let stdin = child.stdin.take().context("worker stdin")?;
    let mut stdout = BufReader::new(child.stdout.take().context("worker stdout")?);
    let mut line = String::new();
    stdout.read_line(&mut line)?;
    let hello: Hello = serde_json::from_str(line.trim()).with_context(|| {
        let tail = std::fs::read_to_string(dir.join("worker.err")).unwrap_or_default();
        format!("worker in {} did not start: {}", dir.display(), tail.lines().last().unwrap_or("no message"))
    })?;
    Ok(Proc { child, stdin, stdout, version: hello.ngspice_version })
}

/// A set of running workers, each with its own run folder and libngspice.
pub struct Pool {
    exe: PathBuf,
    runs: PathBuf,
    procs: Vec<Mutex<Option<Proc>>>,
    /// ngspice version all workers reported.
    pub ngspice_version: String,
    /// What the pool reported about its workers, in order.
    reports: Mutex<Vec<String>>,
}

impl Pool {
    /// Starts `n` workers under `runs` (w0, w1, ...). All must report the same ngspice.
    pub fn start(n: usize, runs: &Path) -> Result<Pool> {
        let exe = std::env::current_exe().context("cannot find vicorner's own executable")?;
        Pool::start_with(&exe, n, runs)
    }

    /// Starts `n` workers of the executable `exe`, each as `exe worker --dir <runs>/wN`.
    pub fn start_with(exe: &Path, n: usize, runs: &Path) -> Result<Pool> {
        if n == 0 {
            bail!("--jobs must be at least 1");
        }
        let exe = exe.to_path_buf();
        let mut procs = Vec::new();
        let mut version = None;
        for k in 0..n {
            let p = spawn(&exe, &runs.join(format!("w{k}")))?;
            match &version {
                None => version = Some(p.version.clone()),
                Some(v) if *v != p.version => bail!("workers report different ngspice versions: {v} and {}", p.version),
                _ => {}
            }
            procs.push(Mutex::new(Some(p)));
        }
        Ok(Pool { exe, runs: runs.to_path_buf(), procs, ngspice_version: version.unwrap_or_default(), reports: Mutex::new(Vec::new()) })
    }

    /// The lines the pool printed about dead and replaced workers so far.
    pub fn reports(&self) -> Vec<String> {
        self.reports.lock().unwrap().clone()
    }

    fn report(&self, progress: &Progress, line: String) {
        progress.println(&line);
        self.reports.lock().unwrap().push(line);
    }

    /// Ends the worker in `slot` and gives its last words.
    fn bury(&self, k: usize, slot: &mut Option<Proc>) -> String {
        if let Some(mut p) = slot.take() {
            let _ = p.child.kill();
            let _ = p.child.wait();
        }
        let tail = std::fs::read_to_string(self.runs.join(format!("w{k}")).join("worker.err")).unwrap_or_default();
        tail.lines().last().unwrap_or("none").to_string()
    }

    /// Runs `jobs`; the results come back in the jobs' order, one each. Consecutive jobs that
    /// share a deck go to one worker as a chunk, so it loads the bench once. Progress goes to
    /// stderr (progress::Progress), counted in points.
    pub fn run(&self, jobs: &[Job], what: &str) -> Vec<JobResult> {
        self.run_each(jobs, what, &|_, _| {})
    }

    /// As `run`, and hands each result to `done` (with the job's index) as soon as it comes, so
    /// a caller can keep it before the batch ends.
    pub fn run_each(&self, jobs: &[Job], what: &str, done_one: &(dyn Fn(usize, &JobResult) + Sync)) -> Vec<JobResult> {
        let total = jobs.len();
        if total == 0 {
            return Vec::new();
        }
        let mut chunks: VecDeque<(usize, usize)> = VecDeque::new();
        let mut s = 0;
        while s < total {
            let mut e = s + 1;
            while e < total && e - s < CHUNK && jobs[e].deck == jobs[s].deck {
                e += 1;
            }
            chunks.push_back((s, e));
            s = e;
        }
        let queue = Mutex::new(chunks);
        let results: Mutex<Vec<Option<JobResult>>> = Mutex::new(vec![None; total]);
        let progress = Progress::start(what, total as u64, "points");
        std::thread::scope(|sc| {
            for (k, slot) in self.procs.iter().enumerate() {
                let (queue, results, progress) = (&queue, &results, &progress);
                sc.spawn(move || {
                    loop {
                        let Some((s, e)) = queue.lock().unwrap().pop_front() else { break };
                        for i in s..e {
                            let r = self.run_one(k, slot, &jobs[i], progress);
                            done_one(i, &r);
                            results.lock().unwrap()[i] = Some(r);
                            progress.set_message(&jobs[i].label);
                            progress.inc(1);
                        }
                    }
                });
            }
        });
        progress.finish();
        results.into_inner().unwrap().into_iter().map(|r| r.expect("every job has a result")).collect()
    }

    /// Sends one job to worker `k` and reads its answer. A worker found dead before it took
    /// the job (the write fails) is replaced and the job sent once more. A worker that dies
    /// holding the job fails it, with its last words from worker.err, and is replaced. The
    /// real worker closes its stdin before the last answer it gives, so its end is found by
    /// the next write and costs no job.
    fn run_one(&self, k: usize, slot: &Mutex<Option<Proc>>, job: &Job, progress: &Progress) -> JobResult {
        let mut guard = slot.lock().unwrap();
        let dir = self.runs.join(format!("w{k}"));
        let line = match serde_json::to_string(job) {
            Ok(l) => l,
            Err(e) => return failed(job, format!("job does not serialise: {e}")),
        };

        // send the job, to a new worker once more if this one was dead before it took it
        let mut sent = false;
        for _ in 0..2 {
            if guard.is_none() {
                match spawn(&self.exe, &dir) {
                    Ok(p) => *guard = Some(p),
                    Err(e) => return failed(job, format!("worker w{k} could not be started again: {e:#}")),
                }
            }
            let p = guard.as_mut().unwrap();
            match writeln!(p.stdin, "{line}").and_then(|_| p.stdin.flush()) {
                Ok(()) => {
                    sent = true;
                    break;
                }
                Err(e) => {
                    let words = self.bury(k, &mut guard);
                    let line = format!("worker w{k} was found dead before it took {} ({e}); last words: {words}; replaced, and the job sent again", job.label);
                    self.report(progress, line);
                }
            }
        }
        if !sent {
            return failed(job, format!("worker w{k} was found dead twice before it took the job"));
        }

        // read its answer
        let p = guard.as_mut().unwrap();
        let mut answer = String::new();
        let r = match p.stdout.read_line(&mut answer) {
            Ok(n) if n > 0 => serde_json::from_str::<JobResult>(answer.trim()).map_err(|e| format!("worker w{k} gave a garbled answer ({e})")),
            Ok(_) => Err(format!("worker w{k} died holding the job")),
            Err(e) => Err(format!("worker w{k} died holding the job ({e})")),
        };
        match r {
            Ok(r) if r.key == job.key => r,
            Ok(r) => failed(job, format!("worker w{k} answered for key {} instead", r.key)),
            Err(msg) => {
                let words = self.bury(k, &mut guard);
                self.report(progress, format!("{msg} on {}; last words: {words}; replaced", job.label));
                failed(job, format!("{msg}; last words: {words}"))
            }
        }
    }
}

fn failed(job: &Job, msg: String) -> JobResult {
    JobResult {
        key: job.key.clone(),
        values: None,
        error: Some(format!("{}: {msg}", job.label)),
        kept: None,
        cpu_s: 0.0,
        time_points: 0,
        settle_doublings: [0, 0],
        finer_step: [false, false],
        end_ns: [0.0, 0.0],
        went_on_to_ns: [Vec::new(), Vec::new()],
    }
}

impl Drop for Pool {
    fn drop(&mut self) {
        for slot in &self.procs {
            if let Some(mut p) = slot.lock().unwrap_or_else(|e| e.into_inner()).take() {
                drop(p.stdin);
                let _ = p.child.wait();
            }
        }
    }
}
