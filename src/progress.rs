//! Progress of long stages

use indicatif::{ProgressBar, ProgressDrawTarget, ProgressStyle};
use std::io::{IsTerminal, Write};
use std::sync::Mutex;
use std::time::{Duration, Instant};

/// Plain lines are printed at every 1/STEPS of the total (every 5 %).
pub const STEPS: u64 = 20;

const BAR_TEMPLATE: &str = "{prefix}: {bar:30} {pos}/{len} {per_sec} eta {eta} {msg}";

/// Where progress goes: a bar drawn in place on stderr, or plain lines into a writer.
pub enum Output {
    Bar,
    Lines(Box<dyn Write + Send>),
}

impl Output {
    /// A bar when stderr is a terminal, plain lines on stderr when it is not (CI, a pipe).
    pub fn for_stderr(terminal: bool) -> Output {
        if terminal { Output::Bar } else { Output::Lines(Box::new(std::io::stderr())) }
    }
}

/// Plain lines go out with their write errors dropped, because a closed stderr must not stop
/// a stage whose results are kept in the cache.
struct Lines {
    out: Box<dyn Write + Send>,
    done: u64,
    steps: Vec<u64>,
    next: usize,
    message: String,
}

enum Shown {
    Bar(ProgressBar),
    Lines(Mutex<Lines>),
}

/// The progress of one stage: done out of total, the rate and the time left. It is `Sync`,
/// so the threads of a stage share one by reference.
pub struct Progress {
    what: String,
    unit: String,
    total: u64,
    started: Instant,
    shown: Shown,
    closed: bool,
}

impl Progress {
    /// Starts the progress of `what`, `total` of `unit` (for example 980 points), on stderr.
    pub fn start(what: &str, total: u64, unit: &str) -> Progress {
        Progress::with_output(what, total, unit, Output::for_stderr(std::io::stderr().is_terminal()))
    }

    /// As `start`, into `output`.
    pub fn with_output(what: &str, total: u64, unit: &str, output: Output) -> Progress {
        let shown = match output {
            Output::Bar => {
                let style = ProgressStyle::with_template(BAR_TEMPLATE).expect("the bar template is valid");
                let bar = ProgressBar::with_draw_target(Some(total), ProgressDrawTarget::stderr()).with_style(style).with_prefix(what.to_string());
                bar.enable_steady_tick(Duration::from_secs(1));
                Shown::Bar(bar)
            }
            Output::Lines(out) => Shown::Lines(Mutex::new(Lines { out, done: 0, steps: steps_to_print(total), next: 0, message: String::new() })),
        };
        Progress { what: what.to_string(), unit: unit.to_string(), total, started: Instant::now(), shown, closed: false }
    }

    /// Counts `n` more done; prints a plain line when the count passes a 5 % step.
    pub fn inc(&self, n: u64) {
        match &self.shown {
            Shown::Bar(bar) => bar.inc(n),
            Shown::Lines(lines) => {
                let mut l = lines.lock().unwrap_or_else(|e| e.into_inner());
                l.done += n;
                let passed = l.steps[l.next..].iter().take_while(|&&s| s <= l.done).count();
                if passed == 0 {
                    return;
                }
                l.next += passed;
                let mut line = plain_line(&self.what, &self.unit, l.done, self.total, self.started.elapsed());
                if !l.message.is_empty() {
                    line = format!("{line} ({})", l.message);
                }
                let _ = writeln!(l.out, "{line}");
            }
        }
    }

    /// What the stage did last (a job's label), shown after the count.
    pub fn set_message(&self, message: &str) {
        match &self.shown {
            Shown::Bar(bar) => bar.set_message(message.to_string()),
            Shown::Lines(lines) => lines.lock().unwrap_or_else(|e| e.into_inner()).message = message.to_string(),
        }
    }

    /// Prints a line of its own above the bar, or between the plain lines.
    pub fn println(&self, line: &str) {
        match &self.shown {
            Shown::Bar(bar) => bar.suspend(|| eprintln!("{line}")),
            Shown::Lines(lines) => {
                let _ = writeln!(lines.lock().unwrap_or_else(|e| e.into_inner()).out, "{line}");
            }
        }
    }

    /// Ends the stage with one line: done out of total, the time it took and the rate.
    pub fn finish(mut self) {
        self.close();
    }

    /// Prints the final line once and gives it.
    fn close(&mut self) -> Option<String> {
        if self.closed {
            return None;
        }
        self.closed = true;
        let elapsed = self.started.elapsed();
        match &self.shown {
            Shown::Bar(bar) => {
                // read the count first, as clearing the bar sets it to the total
                let line = final_line(&self.what, &self.unit, bar.position(), self.total, elapsed);
                bar.finish_and_clear();
                eprintln!("{line}");
                Some(line)
            }
            Shown::Lines(lines) => {
                let mut l = lines.lock().unwrap_or_else(|e| e.into_inner());
                let line = final_line(&self.what, &self.unit, l.done, self.total, elapsed);
                let _ = writeln!(l.out, "{line}");
                let _ = l.out.flush();
                Some(line)
            }
        }
    }
}

impl Drop for Progress {
    fn drop(&mut self) {
        self.close();
    }
}

/// The counts done at which a plain line is printed: the first count at or past each 5 % step
/// short of the total, each once. The last line is the one `finish` prints.
pub fn steps_to_print(total: u64) -> Vec<u64> {
    let mut steps: Vec<u64> = (1..STEPS).map(|k| (k * total).div_ceil(STEPS)).filter(|&d| d > 0 && d < total).collect();
    steps.dedup();
    steps
}

/// Units done a second, once some are done and some time has passed.
pub fn rate(done: u64, elapsed: Duration) -> Option<f64> {
    let seconds = elapsed.as_secs_f64();
    let r = done as f64 / seconds;
    (done > 0 && seconds > 0.0 && r.is_finite()).then_some(r)
}

/// The line printed at a step: `simulate tt: 49/980 points (5 %), 4.90 points/s, 3 min 10 s left`.
pub fn plain_line(what: &str, unit: &str, done: u64, total: u64, elapsed: Duration) -> String {
    let percent = (done.min(total) * 100).checked_div(total).unwrap_or(100);
    let head = format!("{what}: {done}/{total} {unit} ({percent} %)");
    match rate(done, elapsed) {
        Some(r) => {
            let left = total.saturating_sub(done) as f64 / r;
            format!("{head}, {} {unit}/s, {} left", rate_text(r), clock(left))
        }
        None => format!("{head}, rate and time left not known yet"),
    }
}

/// The line `finish` prints: `simulate tt: 980/980 points in 3 min 54 s, 4.19 points/s`.
pub fn final_line(what: &str, unit: &str, done: u64, total: u64, elapsed: Duration) -> String {
    let head = format!("{what}: {done}/{total} {unit} in {}", clock(elapsed.as_secs_f64()));
    match rate(done, elapsed) {
        Some(r) => format!("{head}, {} {unit}/s", rate_text(r)),
        None => head,
    }
}

/// Whether a line of stderr is one that `plain_line` or `final_line` printed.
pub fn is_progress_line(line: &str) -> bool {
    line.split(": ").skip(1).any(|rest| {
        let words: Vec<&str> = rest.split(' ').collect();
        let counted = words[0].split_once('/').is_some_and(|(d, t)| d.parse::<u64>().is_ok() && t.parse::<u64>().is_ok());
        let shape = match words.get(2) {
            Some(&"in") => true,
            Some(w) => w.starts_with('(') && words.get(3) == Some(&"%),"),
            None => false,
        };
        counted && shape
    })
}

fn rate_text(r: f64) -> String {
    if r < 10.0 {
        format!("{r:.2}")
    } else if r < 100.0 {
        format!("{r:.1}")
    } else {
        format!("{r:.0}")
    }
}

/// Seconds as `42 s`, `3 min 41 s` or `2 h 5 min`.
pub fn clock(seconds: f64) -> String {
    let s = seconds.max(0.0).round() as u64;
    if s < 60 {
        format!("{s} s")
    } else if s < 3600 {
        format!("{} min {} s", s / 60, s % 60)
    } else {
        format!("{} h {} min", s / 3600, s % 3600 / 60)
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::sync::Arc;

    #[derive(Clone, Default)]
    struct Buffer(Arc<Mutex<Vec<u8>>>);

    impl Write for Buffer {
        fn write(&mut self, bytes: &[u8]) -> std::io::Result<usize> {
            self.0.lock().unwrap().extend_from_slice(bytes);
            Ok(bytes.len())
        }
        fn flush(&mut self) -> std::io::Result<()> {
            Ok(())
        }
    }

    impl Buffer {
        fn lines(&self) -> Vec<String> {
            String::from_utf8(self.0.lock().unwrap().clone()).unwrap().lines().map(str::to_string).collect()
        }
    }

    fn counted(line: &str) -> (u64, u64) {
        let count = line.split(": ").nth(1).unwrap().split(' ').next().unwrap();
        let (d, t) = count.split_once('/').unwrap();
        (d.parse().unwrap(), t.parse().unwrap())
    }

    #[test]
    fn steps_fall_on_every_five_percent() {
        println!("steps: 100 and 980 units, one line a 5 % step, none at the total");
        assert_eq!(steps_to_print(100), (1..20).map(|k| 5 * k).collect::<Vec<_>>());
        let steps = steps_to_print(980);
        assert_eq!(steps.len(), 19);
        assert_eq!(steps[0], 49);
        assert_eq!(steps[18], 931);

        println!("steps: totals 0, 1, 3 and 20");
        assert!(steps_to_print(0).is_empty());
        assert!(steps_to_print(1).is_empty());
        assert_eq!(steps_to_print(3), vec![1, 2]);
        assert_eq!(steps_to_print(20), (1..20).collect::<Vec<_>>());
    }

    #[test]
    fn lines_at_each_step_and_at_the_end() {
        println!("plain lines: 100 units one at a time, a line at each 5 % step and one at the end");
        let buffer = Buffer::default();
        let p = Progress::with_output("simulate tt", 100, "points", Output::Lines(Box::new(buffer.clone())));
        for k in 0..100 {
            p.set_message(&format!("job {k}"));
            p.inc(1);
        }
        p.finish();
        let lines = buffer.lines();
        assert_eq!(lines.len(), 20, "{lines:?}");
        for (k, line) in lines[..19].iter().enumerate() {
            let done = 5 * (k as u64 + 1);
            assert_eq!(counted(line), (done, 100), "{line}");
            assert!(line.starts_with(&format!("simulate tt: {done}/100 points ({done} %), ")), "{line}");
            assert!(line.ends_with(&format!("(job {})", done - 1)), "{line}");
            assert!(is_progress_line(line), "{line}");
        }
        assert!(lines[19].starts_with("simulate tt: 100/100 points in "), "{}", lines[19]);
        assert!(is_progress_line(&lines[19]));

        println!("plain lines: four threads, and the final line printed when dropped");
        let buffer = Buffer::default();
        let p = Progress::with_output("sample ss", 1000, "points", Output::Lines(Box::new(buffer.clone())));
        std::thread::scope(|s| {
            for _ in 0..4 {
                s.spawn(|| (0..25).for_each(|_| p.inc(10)));
            }
        });
        drop(p);
        let lines = buffer.lines();
        assert_eq!(lines.len(), 20, "{lines:?}");
        let done: Vec<u64> = lines.iter().map(|l| counted(l).0).collect();
        assert!(done.windows(2).all(|w| w[0] < w[1]), "{done:?}");
        assert_eq!(*done.last().unwrap(), 1000);

        println!("plain lines: a jump over three steps gives one line");
        let buffer = Buffer::default();
        let p = Progress::with_output("grid", 100, "points", Output::Lines(Box::new(buffer.clone())));
        p.inc(4);
        p.inc(16);
        p.inc(1);
        p.finish();
        let lines = buffer.lines();
        assert_eq!(lines.len(), 2, "{lines:?}");
        assert_eq!(counted(&lines[0]), (20, 100));
        assert!(lines[1].starts_with("grid: 21/100 points in "), "{}", lines[1]);
    }

    #[test]
    fn totals_of_zero_and_one() {
        println!("plain lines: total 0 gives the final line only");
        let buffer = Buffer::default();
        Progress::with_output("study", 0, "points", Output::Lines(Box::new(buffer.clone()))).finish();
        let lines = buffer.lines();
        assert_eq!(lines.len(), 1);
        assert!(lines[0].starts_with("study: 0/0 points in 0 s"), "{}", lines[0]);

        println!("plain lines: total 1 gives the final line only");
        let buffer = Buffer::default();
        let p = Progress::with_output("study", 1, "points", Output::Lines(Box::new(buffer.clone())));
        p.inc(1);
        p.finish();
        let lines = buffer.lines();
        assert_eq!(lines.len(), 1);
        assert!(lines[0].starts_with("study: 1/1 points in "), "{}", lines[0]);
    }

    #[test]
    fn rate_and_time_left() {
        println!("line: 49 of 980 points in 10 s is 4.90 points/s with 3 min 10 s left");
        assert_eq!(plain_line("simulate tt", "points", 49, 980, Duration::from_secs(10)), "simulate tt: 49/980 points (5 %), 4.90 points/s, 3 min 10 s left");
        assert_eq!(plain_line("bench", "points", 500, 1000, Duration::from_secs(4)), "bench: 500/1000 points (50 %), 125 points/s, 4 s left");
        assert_eq!(plain_line("grid", "points", 1, 4000, Duration::from_secs(30)), "grid: 1/4000 points (0 %), 0.03 points/s, 33 h 19 min left");

        println!("line: done equal to the total leaves 0 s");
        assert_eq!(plain_line("sample tt", "points", 20, 20, Duration::from_secs(8)), "sample tt: 20/20 points (100 %), 2.50 points/s, 0 s left");

        println!("line: zero elapsed time or nothing done gives no rate");
        for (done, elapsed) in [(5, Duration::ZERO), (0, Duration::from_secs(3)), (0, Duration::ZERO)] {
            let line = plain_line("study", "points", done, 100, elapsed);
            assert!(line.ends_with("rate and time left not known yet"), "{line}");
            assert!(!line.contains("NaN") && !line.contains("inf"), "{line}");
        }
        let line = plain_line("study", "points", 0, 0, Duration::ZERO);
        assert_eq!(line, "study: 0/0 points (100 %), rate and time left not known yet");

        println!("final line: time taken and rate, none with zero elapsed time");
        assert_eq!(final_line("simulate tt", "points", 980, 980, Duration::from_secs(234)), "simulate tt: 980/980 points in 3 min 54 s, 4.19 points/s");
        assert_eq!(final_line("study", "points", 3, 3, Duration::ZERO), "study: 3/3 points in 0 s");
        assert_eq!(final_line("study", "points", 0, 0, Duration::ZERO), "study: 0/0 points in 0 s");

        println!("rate: a nanosecond gives a finite rate");
        let r = rate(10, Duration::from_nanos(1)).unwrap();
        assert!(r.is_finite());
        assert!(rate(10, Duration::ZERO).is_none());
    }

    #[test]
    fn clock_and_progress_lines() {
        println!("clock: seconds, minutes, hours");
        assert_eq!(clock(0.0), "0 s");
        assert_eq!(clock(59.4), "59 s");
        assert_eq!(clock(59.6), "1 min 0 s");
        assert_eq!(clock(221.0), "3 min 41 s");
        assert_eq!(clock(7500.0), "2 h 5 min");

        println!("progress lines: told from other lines of stderr");
        assert!(is_progress_line("simulate tt: 49/980 points (5 %), 4.90 points/s, 3 min 10 s left (sg13g2_buf_8 A->X)"));
        assert!(is_progress_line("study: 0/100 points (0 %), rate and time left not known yet"));
        assert!(is_progress_line("simulate part 1/2: 490/490 points in 2 min 1 s, 4.05 points/s"));
        assert!(!is_progress_line("simulate tt: 980 points, 735 from the cache, 245 to run"));
        assert!(!is_progress_line("part 1/1 of 980 points: 735 from the cache, 245 run, 245 failed"));
        assert!(!is_progress_line("failed run: sg13g2_buf_8: worker w0 died holding the job"));
    }

    #[test]
    fn terminal_decides_bar_or_lines() {
        println!("output: a terminal gets the bar, a pipe plain lines");
        assert!(matches!(Output::for_stderr(true), Output::Bar));
        assert!(matches!(Output::for_stderr(false), Output::Lines(_)));

        println!("bar: its template is valid and it counts");
        let mut p = Progress::with_output("bar test", 10, "points", Output::Bar);
        p.set_message("first");
        p.inc(3);
        p.println("a line between");
        match &p.shown {
            Shown::Bar(bar) => assert_eq!(bar.position(), 3),
            Shown::Lines(_) => panic!("a bar was asked for"),
        }

        println!("bar: the final line gives the count done, not the total");
        let line = p.close().expect("a final line");
        assert!(line.starts_with("bar test: 3/10 points in "), "{line}");
        assert!(p.close().is_none());
    }
}
