// ---------------------------------------------------------------------------
// runner.rs    ngspice batch runs, one folder a worker
// ---------------------------------------------------------------------------

use crate::kit::{KIT_NAME, Kit};
use anyhow::{Context, Result, anyhow, bail};
use indicatif::{MultiProgress, ProgressBar, ProgressStyle};
use std::sync::OnceLock;
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::Command;
use std::sync::Mutex;
use std::sync::atomic::{AtomicBool, AtomicUsize, Ordering};
use std::time::Instant;

// ---------------------------------------------------------------------------
// Jobs and results
// ---------------------------------------------------------------------------

#[derive(Clone, Debug)]
pub struct Job {
    pub name: String,
    pub deck: String,
    pub results: Vec<String>,
    pub optional: Vec<String>,
    pub files: Vec<String>,
}

impl Job {
    pub fn new(name: impl Into<String>, deck: impl Into<String>, results: &[&str]) -> Job {
        Job {
            name: name.into(),
            deck: deck.into(),
            results: results.iter().map(|name| name.to_string()).collect(),
            optional: Vec::new(),
            files: Vec::new(),
        }
    }

    // Results read when printed, which the log may also lack
    pub fn with_optional(mut self, names: &[&str]) -> Job {
        self.optional = names.iter().map(|name| name.to_string()).collect();
        self
    }

    // Files that the deck writes into its run folder, read back after the run
    pub fn with_files(mut self, files: Vec<String>) -> Job {
        self.files = files;
        self
    }
}

#[derive(Clone, Debug, Default, PartialEq)]
pub struct Results {
    values: BTreeMap<String, Vec<f64>>,
    files: BTreeMap<String, String>,
    seconds: f64,
}

impl Results {
    pub fn get(&self, name: &str) -> Result<f64> {
        self.values
            .get(name)
            .and_then(|values| values.last().copied())
            .ok_or_else(|| anyhow!("no result named '{name}'"))
    }

    pub fn all(&self, name: &str) -> &[f64] {
        self.values.get(name).map(|values| values.as_slice()).unwrap_or(&[])
    }

    // Every value of each name, which must number exactly count
    pub fn columns(&self, names: &[&str], count: usize) -> Result<Vec<&[f64]>> {
        let mut columns = Vec::new();
        for name in names {
            let values = self.all(name);
            if values.len() != count {
                bail!("{} values of {name} where {count} were expected", values.len());
            }
            columns.push(values);
        }
        Ok(columns)
    }

    pub fn file(&self, name: &str) -> Result<&str> {
        self.files.get(name).map(|text| text.as_str()).ok_or_else(|| anyhow!("no file named '{name}'"))
    }

    // Wall time of the ngspice process
    pub fn seconds(&self) -> f64 {
        self.seconds
    }
}

// ---------------------------------------------------------------------------
// Log parsing
// ---------------------------------------------------------------------------

// Reads "name = value" lines and refuses a log that shows any failure.
pub fn parse_log(log: &str, expected: &[String]) -> Result<Results> {
    parse_log_with(log, expected, &[])
}

// Name of the line that a constraint deck prints before each transient, with
// the stop time exactly as the tran command receives it
pub const STOP_ECHO: &str = "c_stop";

// Name of the line that a constraint deck prints with the last sample of a
// transient that ended before the end of its judged window
pub const SHORT_ECHO: &str = "c_short";

// ngspice can abort a transient at its own stop time: in the derate run of
// tt_1p20V_125C_bti10y a trial of sg13g2_sdfbbp_1 RESET_B stopped at 2.3772
// ns with "timestep too small" (a step of 6.25e-24 s), its last sample at the
// stop, while the same deck stopped at 2.37719, 2.37721 or 2.3773 ns, or with
// a 1 ps step, ran through. Such an abort loses no sample, and every judged
// window of a constraint deck ends before its stop. So an abort is taken only
// where its time is, to the six digits that ngspice prints, a stop echoed by
// the deck, and each "tran simulation(s) aborted" line needs one such abort.
// Because stderr follows stdout in the log, an abort cannot be paired with its
// own transient, so the deck also prints SHORT_ECHO for any transient whose
// last sample lies before the end of its judged window, and such a line fails
// the run. Any other abort, or one in a deck that echoes no stops, fails. So
// does an abort in the deck's last transient: ngspice then finds no analysis
// that ran, looks for one in the netlist, prints an error and exits with 1.
// Returns the number of aborts taken.
pub fn aborts_at_stops(log: &str) -> Result<usize> {
    let mut stops = Vec::new();
    for (number, line) in log.lines().enumerate() {
        if let Some((name, value)) = line.split_once('=') {
            if name.trim() == SHORT_ECHO {
                bail!("ngspice log line {}: a transient ended at {} s, before the end of its judged window", number + 1, value.trim());
            }
            if name.trim() == STOP_ECHO {
                let stop: f64 = value.trim().parse().map_err(|_| anyhow!("ngspice log line {}: {STOP_ECHO} is not a number ({})", number + 1, value.trim()))?;
                if !(stop.is_finite() && stop > 0.0) {
                    bail!("ngspice log line {}: {STOP_ECHO} is not a positive time ({stop})", number + 1);
                }
                stops.push(stop);
            }
        }
    }
    let mut taken = 0;
    let mut aborted_lines = 0;
    for (number, line) in log.lines().enumerate() {
        let lower = line.to_ascii_lowercase();
        if lower.contains("timestep too small") {
            let time = lower
                .split_once("time = ")
                .and_then(|(_, rest)| rest.split(',').next())
                .and_then(|text| text.trim().parse::<f64>().ok())
                .ok_or_else(|| anyhow!("ngspice log line {}: an abort without its time: {}", number + 1, line.trim()))?;
            if !stops.iter().any(|&stop| six_digits(stop) == six_digits(time)) {
                bail!("ngspice log line {}: a transient aborted at {time:e} s, which is no stop of the deck: {}", number + 1, line.trim());
            }
            taken += 1;
        } else if lower.contains("tran simulation(s) aborted") {
            aborted_lines += 1;
        }
    }
    if aborted_lines != taken {
        bail!("ngspice log: {aborted_lines} aborted transients against {taken} aborts at a stop");
    }
    Ok(taken)
}

// Six significant digits, as ngspice prints a time and substitutes $&t_stop
fn six_digits(time: f64) -> String {
    format!("{time:.5e}")
}

// The same, also reading the optional names where they are printed
pub fn parse_log_with(log: &str, expected: &[String], optional: &[String]) -> Result<Results> {
    let mut results = Results::default();
    let taken = aborts_at_stops(log)?;
    for (number, line) in log.lines().enumerate() {
        let lower = line.to_ascii_lowercase();
        let abort_at_stop = taken > 0 && lower.trim() == "tran simulation(s) aborted";
        if (lower.contains("error") || lower.contains("failed") || lower.contains("aborted")) && !abort_at_stop {
            bail!("ngspice log line {}: {}", number + 1, line.trim());
        }
        let Some((name, rest)) = line.split_once('=') else { continue };
        let name = name.trim();
        let is_name = !name.is_empty()
            && name.chars().next().is_some_and(|c| c.is_ascii_alphabetic() || c == '_')
            && name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_');
        if !is_name || !expected.iter().chain(optional).any(|wanted| wanted == name) {
            continue;
        }
        let mut words = rest.split_whitespace();
        let text = words.next().unwrap_or("");
        let value: f64 = text
            .parse()
            .map_err(|_| anyhow!("ngspice log line {}: '{name}' is not a number ({text})", number + 1))?;
        // After the value, only what the decks' meas forms print:
        // targ= t trig= t, at= t, or from= t to= t
        let trailing: Vec<&str> = words.collect();
        let keys: Vec<&str> = trailing.iter().step_by(2).copied().collect();
        let numbers = trailing.iter().skip(1).step_by(2).all(|word| word.parse::<f64>().is_ok());
        let shaped = matches!(keys.as_slice(), [] | ["targ=", "trig="] | ["at="] | ["from=", "to="]);
        if !(shaped && numbers && trailing.len() == 2 * keys.len()) {
            bail!("ngspice log line {}: '{name}' has trailing text: {}", number + 1, line.trim());
        }
        if !value.is_finite() {
            bail!("ngspice log line {}: '{name}' is not finite", number + 1);
        }
        results.values.entry(name.to_string()).or_default().push(value);
    }
    for name in expected {
        if !results.values.contains_key(name) {
            bail!("ngspice printed no result '{name}'");
        }
    }
    Ok(results)
}

// ---------------------------------------------------------------------------
// Runner
// ---------------------------------------------------------------------------

pub struct Runner {
    kit: Kit,
    folder: PathBuf,
    workers: usize,
}

pub fn default_workers() -> usize {
    std::thread::available_parallelism().map(|count| count.get()).unwrap_or(1)
}

impl Runner {
    pub fn new(kit: &Kit, folder: impl AsRef<Path>, workers: usize) -> Runner {
        Runner { kit: kit.clone(), folder: folder.as_ref().to_path_buf(), workers: workers.max(1) }
    }

    pub fn worker_folder(&self, worker: usize) -> PathBuf {
        self.folder.join(format!("w{worker}"))
    }

    fn prepare(&self, worker: usize) -> Result<PathBuf> {
        let folder = self.worker_folder(worker);
        if folder.exists() {
            std::fs::remove_dir_all(&folder).with_context(|| format!("clearing {}", folder.display()))?;
        }
        std::fs::create_dir_all(&folder).with_context(|| format!("creating {}", folder.display()))?;

        // The kit's .spiceinit is copied, not linked, so that each run sees the file of its own start.
        std::fs::copy(self.kit.spiceinit(), folder.join(".spiceinit"))
            .with_context(|| format!("copying .spiceinit into {}", folder.display()))?;
        Ok(folder)
    }

    fn run_in(&self, folder: &Path, job: &Job) -> Result<Results> {
        if !job.deck.contains("set num_threads=1") {
            bail!("deck {} does not set num_threads=1", job.name);
        }
        let deck_path = folder.join(format!("{}.sp", job.name));
        let log_path = folder.join(format!("{}.log", job.name));
        std::fs::write(&deck_path, &job.deck)?;
        for file in &job.files {
            let path = folder.join(file);
            if path.exists() {
                std::fs::remove_file(&path).with_context(|| format!("removing {}", path.display()))?;
            }
        }
        let started = Instant::now();
        let output = Command::new("ngspice")
            .arg("-b")
            .arg(deck_path.file_name().unwrap())
            .current_dir(folder)
            .env("PDK", KIT_NAME)
            .env("PDK_ROOT", &self.kit.pdk_root)
            .env("OMP_NUM_THREADS", "1")
            .output()
            .context("cannot start ngspice; is it on PATH?")?;
        let seconds = started.elapsed().as_secs_f64();
        let mut log = String::from_utf8_lossy(&output.stdout).into_owned();
        log.push_str(&String::from_utf8_lossy(&output.stderr));
        std::fs::write(&log_path, &log)?;
        if !output.status.success() {
            bail!("ngspice exited with {}", output.status);
        }
        let mut results = parse_log_with(&log, &job.results, &job.optional)?;
        results.seconds = seconds;
        for file in &job.files {
            let path = folder.join(file);
            let text = std::fs::read_to_string(&path)
                .with_context(|| format!("ngspice wrote no file {}", path.display()))?;
            results.files.insert(file.clone(), text);
        }
        Ok(results)
    }

    pub fn run(&self, job: &Job) -> Result<Results> {
        Ok(self.run_all(std::slice::from_ref(job))?.remove(0))
    }

    // Runs every job; the first failure stops the others and keeps its folder.
    pub fn run_all(&self, jobs: &[Job]) -> Result<Vec<Results>> {
        self.run_jobs(jobs, true)?.into_iter().collect()
    }

    // Runs every job to its end, whatever the others give, and returns each
    // job's results or its failure; a worker folder that cannot be prepared
    // fails the whole call. A failed run keeps its deck and log in the
    // worker's folder until the runner's next call clears it.
    pub fn run_each(&self, jobs: &[Job]) -> Result<Vec<Result<Results>>> {
        self.run_jobs(jobs, false)
    }

    fn run_jobs(&self, jobs: &[Job], stop_at_failure: bool) -> Result<Vec<Result<Results>>> {
        let workers = self.workers.min(jobs.len()).max(1);
        let next = AtomicUsize::new(0);
        let stop = AtomicBool::new(false);
        let done: Mutex<Vec<Option<Result<Results>>>> = Mutex::new((0..jobs.len()).map(|_| None).collect());
        let failure: Mutex<Option<anyhow::Error>> = Mutex::new(None);
        let progress = bars().add(ProgressBar::new(jobs.len() as u64));
        progress.set_style(
            ProgressStyle::with_template("{msg} [{bar:40}] {pos}/{len} {elapsed}").unwrap(),
        );
        progress.set_message(self.folder.display().to_string());

        std::thread::scope(|scope| {
            for worker in 0..workers {
                let (next, stop, done, failure, progress) = (&next, &stop, &done, &failure, &progress);
                scope.spawn(move || {
                    let folder = match self.prepare(worker) {
                        Ok(folder) => folder,
                        Err(error) => {
                            stop.store(true, Ordering::SeqCst);
                            failure.lock().unwrap().get_or_insert(error);
                            return;
                        }
                    };
                    while !stop.load(Ordering::SeqCst) {
                        let index = next.fetch_add(1, Ordering::SeqCst);
                        if index >= jobs.len() {
                            break;
                        }
                        match self.run_in(&folder, &jobs[index]) {
                            Ok(results) => done.lock().unwrap()[index] = Some(Ok(results)),
                            Err(error) => {
                                let error = error.context(format!(
                                    "run {} failed; its deck and log are kept in {}",
                                    jobs[index].name,
                                    folder.display()
                                ));
                                if stop_at_failure {
                                    stop.store(true, Ordering::SeqCst);
                                    failure.lock().unwrap().get_or_insert(error);
                                    break;
                                }
                                done.lock().unwrap()[index] = Some(Err(error));
                            }
                        }
                        progress.inc(1);
                    }
                });
            }
        });
        progress.finish_and_clear();

        // A folder that could not be prepared, or the first failure of run_all
        if let Some(error) = failure.into_inner().unwrap() {
            return Err(error);
        }
        Ok(done
            .into_inner()
            .unwrap()
            .into_iter()
            .map(|outcome| outcome.unwrap_or_else(|| Err(anyhow!("a run was never started"))))
            .collect())
    }
}

// Progress bars of the process, drawn together on a terminal and hidden elsewhere
pub fn bars() -> &'static MultiProgress {
    static BARS: OnceLock<MultiProgress> = OnceLock::new();
    BARS.get_or_init(MultiProgress::new)
}
