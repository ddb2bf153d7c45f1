// Job pool

use crate::{cache_key, io_error, read_measurements, read_partial, Cache, Measurements, Models, Result, SpiceError};
use indicatif::{ProgressBar, ProgressStyle};
use std::io::IsTerminal;
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};
use std::sync::atomic::{AtomicUsize, Ordering};
use std::sync::Mutex;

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

/// Runs decks on a fixed number of workers, each in its own folder with one
/// ngspice thread, and keeps good results in the cache.
pub struct Pool {
    config: PoolConfig,
    models: Models,
    version: String,
    cache: Cache,
    workers: usize,
}

impl Pool {
    pub fn new(config: PoolConfig, models: Models) -> Result<Pool> {
        let version = crate::ngspice_version(&config.ngspice)?;
        let cache = Cache::new(&config.cache)?;
        let workers = config.workers.max(1);
        Ok(Pool { config, models, version, cache, workers })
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

    /// Run every job and return the results in the jobs' order; a hit
    /// returns the stored text. Workers take the jobs in the order given,
    /// so a caller that puts the largest decks first keeps every worker busy.
    pub fn run(&self, label: &str, jobs: &[Job]) -> Vec<Result<Measurements>> {
        let progress = Progress::new(label, jobs.len());
        let next = AtomicUsize::new(0);
        let results: Mutex<Vec<Option<Result<Measurements>>>> = Mutex::new(jobs.iter().map(|_| None).collect());
        std::thread::scope(|scope| {
            for worker in 0..self.workers.min(jobs.len()) {
                let (next, results, progress) = (&next, &results, &progress);
                scope.spawn(move || loop {
                    let index = next.fetch_add(1, Ordering::SeqCst);
                    let Some(job) = jobs.get(index) else { break };
                    let result = self.run_one(job, worker);
                    progress.tick(&job.name);
                    results.lock().expect("no worker panicked")[index] = Some(result);
                });
            }
        });
        progress.finish();
        results.into_inner().expect("no worker panicked").into_iter().map(|result| result.expect("every job ran")).collect()
    }

    fn run_one(&self, job: &Job, worker: usize) -> Result<Measurements> {
        let key = self.key(job);
        let deck_name = format!("{}.sp", job.name);

        // use a stored result
        if let Some(text) = self.cache.get(&key) {
            let stored = self.cache.path(&key);
            return read_measurements(&text, &job.expect, &PathBuf::from(&deck_name), &stored);
        }

        // run in this worker's folder
        let folder = self.config.runs.join(format!("w{worker}"));
        std::fs::create_dir_all(&folder).map_err(|error| io_error(&folder, error))?;
        let deck = folder.join(&deck_name);
        let log = folder.join(format!("{}.log", job.name));
        std::fs::write(&deck, &job.deck).map_err(|error| io_error(&deck, error))?;

        let outcome = run_ngspice(&self.config.ngspice, &folder, &deck, &log, job.partial).and_then(|(text, aborted)| {
            let measurements = if job.partial {
                read_partial(&text, &job.expect, &deck, &log)?
            } else {
                read_measurements(&text, &job.expect, &deck, &log)?
            };
            Ok((measurements, aborted))
        });
        match outcome {
            Ok((measurements, false)) if measurements.missing.is_empty() => {
                self.cache.put(&key, &measurements)?;
                let _ = std::fs::remove_file(&deck);
                let _ = std::fs::remove_file(&log);
                Ok(measurements)
            }
            Ok((measurements, _)) => {
                self.keep_deck(&deck, &log, &job.name);
                Ok(measurements)
            }
            Err(error) => Err(self.keep_failed(error, &deck, &log, &job.name)),
        }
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

/// Run one deck. The text comes back with whether a transient was stopped
/// early by "timestep too small", which only a partial job may survive.
fn run_ngspice(ngspice: &Path, folder: &Path, deck: &Path, log: &Path, partial: bool) -> Result<(String, bool)> {
    let log_file = std::fs::File::create(log).map_err(|error| io_error(log, error))?;
    let log_err = log_file.try_clone().map_err(|error| io_error(log, error))?;
    let status = Command::new(ngspice)
        .arg("-b")
        .arg(deck.file_name().expect("deck has a name"))
        .current_dir(folder)
        .env("OMP_NUM_THREADS", "1")
        .stdin(Stdio::null())
        .stdout(log_file)
        .stderr(log_err)
        .status()
        .map_err(|error| SpiceError::Run {
            deck: deck.to_path_buf(),
            log: log.to_path_buf(),
            message: format!("cannot start {}: {error}", ngspice.display()),
        })?;
    let text = std::fs::read_to_string(log).map_err(|error| io_error(log, error))?;
    let fail = |message: String| SpiceError::Run { deck: deck.to_path_buf(), log: log.to_path_buf(), message };

    let aborted = text.lines().any(is_step_abort);
    if let Some(line) = fatal_line(&text, aborted) {
        return Err(fail(format!("ngspice: {}", line.trim())));
    }
    if aborted && !partial {
        let line = text.lines().find(|line| is_step_abort(line)).unwrap_or_default();
        return Err(fail(format!("ngspice: {}", line.trim())));
    }
    if !status.success() && !aborted {
        return Err(fail(format!("ngspice exited with {status}")));
    }
    Ok((text, aborted))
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
