// Job pool

use crate::{cache_key, io_error, read_measurements, read_partial, Cache, Measurements, Models, Result, SpiceError};
use indicatif::{ProgressBar, ProgressStyle};
use std::io::IsTerminal;
use std::path::{Path, PathBuf};
use std::process::{Command, ExitStatus, Stdio};
use std::sync::atomic::{AtomicBool, AtomicUsize, Ordering};
use std::sync::{Arc, Mutex};
use std::time::Duration;

/// How often a worker looks at its ngspice and at the stop flag.
const POLL: Duration = Duration::from_millis(10);

/// One rendered deck and the names it must print.
#[derive(Debug, Clone)]
pub struct Job {
    pub name: String,
    pub deck: String,
    pub expect: Vec<String>,
    /// A deck of independent transients may lose some of them to ngspice's
    /// "timestep too small"; its names then come back as missing, and the
    /// run is not cached.
    pub partial: bool,
}

impl Job {
    pub fn new(name: &str, deck: String, expect: Vec<String>) -> Job {
        Job { name: name.to_string(), deck, expect, partial: false }
    }
}

#[derive(Debug, Clone)]
pub struct PoolConfig {
    pub workers: usize,
    pub runs: PathBuf,
    pub cache: PathBuf,
    pub ngspice: PathBuf,
}

/// Runs decks on a rayon pool of a fixed number of workers, each in its own
/// folder with one ngspice thread, and keeps good results in the cache.
pub struct Pool {
    config: PoolConfig,
    models: Models,
    version: String,
    cache: Cache,
    workers: usize,
    threads: rayon::ThreadPool,
    stop: Arc<AtomicBool>,
    tally: Tally,
}

/// Decks over the pool's life, for the line of an interrupted run.
#[derive(Default)]
struct Tally {
    queued: AtomicUsize,
    finished: AtomicUsize,
    killed: AtomicUsize,
}

/// How one job ended.
enum Outcome {
    Done(Result<Measurements>),
    Killed,
    NotStarted,
}

impl Pool {
    pub fn new(config: PoolConfig, models: Models) -> Result<Pool> {
        let version = crate::ngspice_version(&config.ngspice)?;
        let cache = Cache::new(&config.cache)?;
        let workers = config.workers.max(1);
        let threads = rayon::ThreadPoolBuilder::new()
            .num_threads(workers)
            .thread_name(|index| format!("ngspice-worker-{index}"))
            .build()
            .map_err(|error| SpiceError::Pool(error.to_string()))?;
        Ok(Pool { config, models, version, cache, workers, threads, stop: Arc::default(), tally: Tally::default() })
    }

    pub fn models(&self) -> &Models {
        &self.models
    }

    pub fn version(&self) -> &str {
        &self.version
    }

    pub fn workers(&self) -> usize {
        self.workers
    }

    pub fn key(&self, job: &Job) -> String {
        cache_key(&job.deck, &self.models, &self.version)
    }

    /// The flag that stops the pool once set, as a signal handler sets it.
    /// Running ngspice processes are killed, and no further deck is started.
    pub fn stop_flag(&self) -> Arc<AtomicBool> {
        Arc::clone(&self.stop)
    }

    fn stopped(&self) -> bool {
        self.stop.load(Ordering::SeqCst)
    }

    /// Run every job and return the results in the jobs' order; a hit
    /// returns the stored text. Workers take the jobs in the order given,
    /// so a caller that puts the largest decks first keeps every worker busy.
    /// Once the pool is stopped, no result comes back, only the count of
    /// decks that finished.
    pub fn run(&self, label: &str, jobs: &[Job]) -> Result<Vec<Result<Measurements>>> {
        self.tally.queued.fetch_add(jobs.len(), Ordering::SeqCst);
        let progress = Progress::new(label, jobs.len());
        let next = AtomicUsize::new(0);
        let results: Mutex<Vec<Option<Result<Measurements>>>> = Mutex::new(jobs.iter().map(|_| None).collect());

        // pull from the ordered queue on every thread, since rayon's own
        // splitting of a range would not take the largest decks first
        self.threads.broadcast(|context| {
            let worker = context.index();
            while !self.stopped() {
                let index = next.fetch_add(1, Ordering::SeqCst);
                let Some(job) = jobs.get(index) else { break };
                match self.run_one(job, worker) {
                    Outcome::Done(result) => {
                        self.tally.finished.fetch_add(1, Ordering::SeqCst);
                        progress.tick(&job.name);
                        results.lock().expect("no worker panicked")[index] = Some(result);
                    }
                    Outcome::Killed => {
                        self.tally.killed.fetch_add(1, Ordering::SeqCst);
                    }
                    Outcome::NotStarted => break,
                }
            }
        });

        if self.stopped() {
            progress.abandon();
            return Err(SpiceError::Interrupted {
                finished: self.tally.finished.load(Ordering::SeqCst),
                queued: self.tally.queued.load(Ordering::SeqCst),
                killed: self.tally.killed.load(Ordering::SeqCst),
            });
        }
        progress.finish();
        Ok(results.into_inner().expect("no worker panicked").into_iter().map(|result| result.expect("every job ran")).collect())
    }

    fn run_one(&self, job: &Job, worker: usize) -> Outcome {
        let key = self.key(job);
        let deck_name = format!("{}.sp", job.name);

        // use a stored result
        if let Some(text) = self.cache.get(&key) {
            let stored = self.cache.path(&key);
            return Outcome::Done(read_measurements(&text, &job.expect, &PathBuf::from(&deck_name), &stored));
        }
        if self.stopped() {
            return Outcome::NotStarted;
        }

        // run in this worker's folder
        let folder = self.config.runs.join(format!("w{worker}"));
        let deck = folder.join(&deck_name);
        let log = folder.join(format!("{}.log", job.name));
        if let Err(error) = std::fs::create_dir_all(&folder) {
            return Outcome::Done(Err(io_error(&folder, error)));
        }
        if let Err(error) = std::fs::write(&deck, &job.deck) {
            return Outcome::Done(Err(io_error(&deck, error)));
        }

        let (text, status) = match run_ngspice(&self.config.ngspice, &folder, &deck, &log, &self.stop) {
            Ok(Some(run)) => run,
            Ok(None) => {
                eprintln!("killed {}, deck and log kept", deck.display());
                return Outcome::Killed;
            }
            Err(error) => return Outcome::Done(Err(self.keep_failed(error, &deck, &log, &job.name))),
        };
        let outcome = check_run(&text, status, &deck, &log, job.partial).and_then(|aborted| {
            let measurements = if job.partial {
                read_partial(&text, &job.expect, &deck, &log)?
            } else {
                read_measurements(&text, &job.expect, &deck, &log)?
            };
            Ok((measurements, aborted))
        });
        Outcome::Done(match outcome {
            Ok((measurements, false)) if measurements.missing.is_empty() => match self.cache.put(&key, &measurements) {
                Ok(()) => {
                    let _ = std::fs::remove_file(&deck);
                    let _ = std::fs::remove_file(&log);
                    Ok(measurements)
                }
                Err(error) => Err(error),
            },
            Ok((measurements, _)) => {
                self.keep_deck(&deck, &log, &job.name);
                Ok(measurements)
            }
            Err(error) => Err(self.keep_failed(error, &deck, &log, &job.name)),
        })
    }

    /// Keep a partial run's deck and log beside the failed ones.
    fn keep_deck(&self, deck: &Path, log: &Path, name: &str) {
        let failed = self.config.runs.join("failed");
        if std::fs::create_dir_all(&failed).is_ok() {
            let _ = std::fs::rename(deck, failed.join(format!("{name}.sp")));
            let _ = std::fs::rename(log, failed.join(format!("{name}.log")));
        }
    }

    /// Move a failed deck and its log out of the worker's folder, so that the
    /// error names files that the next run does not overwrite.
    fn keep_failed(&self, error: SpiceError, deck: &Path, log: &Path, name: &str) -> SpiceError {
        let failed = self.config.runs.join("failed");
        if std::fs::create_dir_all(&failed).is_err() {
            return error;
        }
        let kept_deck = failed.join(format!("{name}.sp"));
        let kept_log = failed.join(format!("{name}.log"));
        let moved = std::fs::rename(deck, &kept_deck).is_ok() && std::fs::rename(log, &kept_log).is_ok();
        if !moved {
            return error;
        }
        let rename = |path: &Path| -> PathBuf {
            if path == deck { kept_deck.clone() } else if path == log { kept_log.clone() } else { path.to_path_buf() }
        };
        match error {
            SpiceError::Run { deck, log, message } => SpiceError::Run { deck: rename(&deck), log: rename(&log), message },
            SpiceError::Measurement { deck, log, name, message } => {
                SpiceError::Measurement { deck: rename(&deck), log: rename(&log), name, message }
            }
            other => other,
        }
    }
}

/// Run one deck and return its output and exit status, or nothing when the
/// stop flag was set before it ended. The child is polled rather than waited
/// on, so that a stop kills it (SIGKILL) within a poll.
fn run_ngspice(ngspice: &Path, folder: &Path, deck: &Path, log: &Path, stop: &AtomicBool) -> Result<Option<(String, ExitStatus)>> {
    let log_file = std::fs::File::create(log).map_err(|error| io_error(log, error))?;
    let log_err = log_file.try_clone().map_err(|error| io_error(log, error))?;
    let fail = |message: String| SpiceError::Run { deck: deck.to_path_buf(), log: log.to_path_buf(), message };
    let mut child = Command::new(ngspice)
        .arg("-b")
        .arg(deck.file_name().expect("deck has a name"))
        .current_dir(folder)
        .env("OMP_NUM_THREADS", "1")
        .stdin(Stdio::null())
        .stdout(log_file)
        .stderr(log_err)
        .spawn()
        .map_err(|error| fail(format!("cannot start {}: {error}", ngspice.display())))?;

    // wait for the run or the stop flag
    let status = loop {
        match child.try_wait() {
            // A run that ends once the pool is stopped counts as killed, since
            // Ctrl-C reaches ngspice too and can end it before the flag is seen.
            Ok(Some(_)) if stop.load(Ordering::SeqCst) => return Ok(None),
            Ok(Some(status)) => break status,
            Ok(None) if stop.load(Ordering::SeqCst) => {
                let _ = child.kill();
                let _ = child.wait();
                return Ok(None);
            }
            Ok(None) => std::thread::sleep(POLL),
            Err(error) => {
                let _ = child.kill();
                let _ = child.wait();
                return Err(fail(format!("cannot wait for ngspice: {error}")));
            }
        }
    };
    let text = std::fs::read_to_string(log).map_err(|error| io_error(log, error))?;
    Ok(Some((text, status)))
}

/// Check a finished run's output. It comes back with whether a transient was
/// stopped early by "timestep too small", which only a partial job may survive.
fn check_run(text: &str, status: ExitStatus, deck: &Path, log: &Path, partial: bool) -> Result<bool> {
    let fail = |message: String| SpiceError::Run { deck: deck.to_path_buf(), log: log.to_path_buf(), message };
    let aborted = text.lines().any(is_step_abort);
    if let Some(line) = fatal_line(text, aborted) {
        return Err(fail(format!("ngspice: {}", line.trim())));
    }
    if aborted && !partial {
        let line = text.lines().find(|line| is_step_abort(line)).unwrap_or_default();
        return Err(fail(format!("ngspice: {}", line.trim())));
    }
    if !status.success() && !aborted {
        return Err(fail(format!("ngspice exited with {status}")));
    }
    Ok(aborted)
}

fn is_step_abort(line: &str) -> bool {
    line.contains("Timestep too small") || line.trim() == "tran simulation(s) aborted"
}

/// The first line after which no result of the run can be trusted. When the
/// last transient of a deck was stopped early, ngspice ends the batch run
/// with "incomplete or empty netlist" and "no simulations run", which then
/// say nothing more than the stop itself.
fn fatal_line(text: &str, aborted: bool) -> Option<&str> {
    text.lines().find(|line| {
        let after_stop = aborted && (line.contains("incomplete or empty netlist") || line.contains("no simulations run"));
        is_fatal(line) && !after_stop
    })
}

/// Lines after which no result of the run can be trusted. A failed `meas`
/// is left to the measurement reader, which names it.
fn is_fatal(line: &str) -> bool {
    let line = line.trim_start();
    let lower = line.to_ascii_lowercase();
    // failed measurements are left to the reader, which names them
    lower.starts_with("error") && !lower.starts_with("error: measure") && !lower.contains("no such variable")
        || lower.contains("unknown subckt")
        || lower.contains("could not find")
}

struct Progress {
    label: String,
    total: usize,
    done: AtomicUsize,
    bar: Option<ProgressBar>,
}

impl Progress {
    fn new(label: &str, total: usize) -> Progress {
        let bar = std::io::stderr().is_terminal().then(|| {
            let bar = ProgressBar::new(total as u64);
            bar.set_style(
                ProgressStyle::with_template("{prefix} [{bar:30}] {pos}/{len} {elapsed} {msg}")
                    .expect("fixed template")
                    .progress_chars("=> "),
            );
            bar.set_prefix(label.to_string());
            bar
        });
        if bar.is_none() {
            eprintln!("{label}: {total} decks");
        }
        Progress { label: label.to_string(), total, done: AtomicUsize::new(0), bar }
    }

    fn tick(&self, name: &str) {
        let done = self.done.fetch_add(1, Ordering::SeqCst) + 1;
        match &self.bar {
            Some(bar) => {
                bar.set_message(name.to_string());
                bar.inc(1);
            }
            None if done % 10 == 0 || done == self.total => {
                eprintln!("{}: {done}/{} decks", self.label, self.total)
            }
            None => {}
        }
    }

    fn finish(&self) {
        if let Some(bar) = &self.bar {
            bar.finish_and_clear();
            eprintln!("{}: {} decks", self.label, self.total);
        }
    }

    fn abandon(&self) {
        let done = self.done.load(Ordering::SeqCst);
        if let Some(bar) = &self.bar {
            bar.finish_and_clear();
        }
        eprintln!("{}: stopped after {done} of {} decks", self.label, self.total);
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const STOPPED: &str = "doAnalyses: TRAN:  Timestep too small; time = 3.8e-09, timestep = 6.25e-26\n\ntran simulation(s) aborted\n";
    const EMPTY: &str = "Error: incomplete or empty netlist\n       or no \".plot\", \".print\", or \".fourier\" lines in batch mode;\n";

    #[test]
    fn the_end_of_a_stopped_run_is_not_fatal() {
        let text = format!("{STOPPED}e4_delay = 9.38314E-10\n{EMPTY}");
        assert!(fatal_line(&text, text.lines().any(is_step_abort)).is_none());
    }

    #[test]
    fn an_empty_netlist_without_a_stop_is_fatal() {
        let text = format!("e4_delay = 9.38314E-10\n{EMPTY}");
        assert!(fatal_line(&text, text.lines().any(is_step_abort)).is_some());
        let text = format!("{STOPPED}Error: unknown subckt: x1 a y nokit_inv\n");
        assert!(fatal_line(&text, true).is_some());
    }
}
