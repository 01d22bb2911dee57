use std::collections::{BTreeMap, BTreeSet};
use std::fs;
use std::io::IsTerminal;
use std::os::unix::fs::PermissionsExt;
use std::os::unix::process::CommandExt;
use std::path::{Path, PathBuf};
use std::process::{Child, Command, ExitStatus, Stdio};
use std::sync::atomic::{AtomicBool, AtomicUsize, Ordering};
use std::sync::{Mutex, MutexGuard};
use std::thread;
use std::time::{Duration, Instant};

use anyhow::{anyhow, bail, Context, Result};

pub use crate::cache::Records;
use crate::cache::{sourcepath_from_spiceinit, Cache, Lookup};
use crate::layout;

const INTERRUPTED: &str = "interrupted, the running ngspice decks were killed";
const POLL: Duration = Duration::from_millis(5);

static STOP: AtomicBool = AtomicBool::new(false);

#[derive(Debug, Clone)]
pub struct SimEnv {
    pub pdk_root: PathBuf,
    pub pdk: String,
    pub spiceinit: PathBuf,
}

#[derive(Debug, Clone)]
pub struct Job {
    pub name: String,
    pub deck: String,
    pub records: Vec<String>,
    /// Points the deck measures, for the cost lines.
    pub points: usize,
    /// Records whose `meas` may fail, where the caller runs the point again with a longer
    /// window; their failure is an outcome, not an error, and they are left out of the records.
    pub may_fail: Vec<String>,
}

/// What the decks of one kind cost in a run.
#[derive(Debug, Clone, Copy, Default, PartialEq)]
pub struct KindCost {
    pub simulated: usize,
    pub cached: usize,
    pub points_simulated: usize,
    pub points_cached: usize,
    /// ngspice wall seconds summed over the simulated decks.
    pub seconds: f64,
}

/// Progress of the current stage, printed on standard error: one updating line on a terminal,
/// otherwise a line when the stage ends and at most one a minute while it runs.
struct Progress {
    stage: Option<String>,
    terminal: bool,
    planned: usize,
    done: usize,
    cached: usize,
    points: usize,
    seconds: f64,
    started: Instant,
    printed: Instant,
}

const TERMINAL_EVERY: Duration = Duration::from_millis(250);
const LOG_EVERY: Duration = Duration::from_secs(60);

impl Progress {
    fn line(&self) -> String {
        let stage = self.stage.as_deref().unwrap_or("simulation");
        format!(
            "{stage}: {} of {} decks ({} from the cache), {} points simulated, ngspice {:.0} s, {:.0} s so far",
            self.done,
            self.planned,
            self.cached,
            self.points,
            self.seconds,
            self.started.elapsed().as_secs_f64()
        )
    }

    fn show(&mut self) {
        let every = if self.terminal { TERMINAL_EVERY } else { LOG_EVERY };
        if self.printed.elapsed() < every {
            return;
        }
        self.printed = Instant::now();
        if self.terminal {
            eprint!("\r\x1b[2Kpincap: {}", self.line());
        } else {
            eprintln!("pincap: {}", self.line());
        }
    }

    fn end(&mut self) {
        if self.stage.is_none() && self.planned == 0 {
            return;
        }
        if self.terminal {
            eprintln!("\r\x1b[2Kpincap: {}", self.line());
        } else {
            eprintln!("pincap: {}", self.line());
        }
        self.stage = None;
        self.planned = 0;
    }
}

#[derive(Debug, Clone, Copy, Default, PartialEq, Eq)]
pub struct PoolStats {
    pub simulated: usize,
    pub hits: usize,
    pub garbled: usize,
}

pub struct Pool {
    workers: usize,
    build: PathBuf,
    failed: PathBuf,
    env: SimEnv,
    ngspice: PathBuf,
    spiceinit: Vec<u8>,
    cache: Cache,
    simulated: AtomicUsize,
    hits: AtomicUsize,
    garbled: AtomicUsize,
    costs: Mutex<BTreeMap<String, KindCost>>,
    progress: Mutex<Progress>,
    running: Mutex<BTreeSet<u32>>,
    busy: Mutex<()>,
}

struct Failure {
    reasons: Vec<String>,
}

impl Pool {
    pub fn new(workers: usize, build: &Path, env: SimEnv) -> Result<Pool> {
        if workers == 0 {
            bail!("the pool needs at least one worker");
        }
        let spiceinit = fs::read(&env.spiceinit).with_context(|| {
            format!("cannot read the kit .spiceinit {}", env.spiceinit.display())
        })?;
        let sourcepath = sourcepath_from_spiceinit(
            &String::from_utf8_lossy(&spiceinit),
            &env.pdk_root,
            &env.pdk,
        );

        // folders
        let failed = layout::failed(build);
        for worker in 0..workers {
            let folder = layout::worker(build, worker);
            fs::create_dir_all(&folder)
                .with_context(|| format!("cannot create {}", folder.display()))?;
        }
        fs::create_dir_all(&failed)
            .with_context(|| format!("cannot create {}", failed.display()))?;

        // the resolved binary is hashed into every key and is the one every deck runs on
        let ngspice = find_ngspice()?;
        let digest = fs::read(&ngspice)
            .map(|bytes| blake3::hash(&bytes).to_hex().to_string())
            .with_context(|| format!("cannot read {}", ngspice.display()))?;
        let version = ngspice_version(&ngspice, &env, build)?;
        let cache = Cache::new(
            layout::cache(build),
            version,
            digest,
            spiceinit.clone(),
            sourcepath,
            env.pdk_root.clone(),
            env.pdk.clone(),
        );

        Ok(Pool {
            workers,
            build: build.to_path_buf(),
            failed,
            env,
            ngspice,
            spiceinit,
            cache,
            simulated: AtomicUsize::new(0),
            hits: AtomicUsize::new(0),
            garbled: AtomicUsize::new(0),
            costs: Mutex::new(BTreeMap::new()),
            progress: Mutex::new(Progress {
                stage: None,
                terminal: std::io::stderr().is_terminal(),
                planned: 0,
                done: 0,
                cached: 0,
                points: 0,
                seconds: 0.0,
                started: Instant::now(),
                printed: Instant::now(),
            }),
            running: Mutex::new(BTreeSet::new()),
            busy: Mutex::new(()),
        })
    }

    pub fn stats(&self) -> PoolStats {
        PoolStats {
            simulated: self.simulated.load(Ordering::SeqCst),
            hits: self.hits.load(Ordering::SeqCst),
            garbled: self.garbled.load(Ordering::SeqCst),
        }
    }

    /// The ngspice executable that every deck runs on, with symbolic links resolved.
    pub fn ngspice(&self) -> &Path {
        &self.ngspice
    }

    /// Process groups of the ngspice runs in progress, each led by its ngspice.
    pub fn running_groups(&self) -> Vec<u32> {
        self.running().iter().copied().collect()
    }

    /// Decks, points and ngspice time of each deck kind so far.
    pub fn costs(&self) -> BTreeMap<String, KindCost> {
        self.costs.lock().unwrap_or_else(|poisoned| poisoned.into_inner()).clone()
    }

    pub fn workers(&self) -> usize {
        self.workers
    }

    /// Starts a stage of the progress lines, and ends the one before.
    pub fn stage(&self, name: &str) {
        let mut progress = self.progress();
        progress.end();
        *progress = Progress { stage: Some(name.to_string()), planned: 0, done: 0, cached: 0, points: 0, seconds: 0.0, started: Instant::now(), printed: Instant::now(), ..*progress };
    }

    /// Ends the last stage of the progress lines.
    pub fn end_stage(&self) {
        self.progress().end();
    }

    fn progress(&self) -> MutexGuard<'_, Progress> {
        self.progress.lock().unwrap_or_else(|poisoned| poisoned.into_inner())
    }

    fn count(&self, job: &Job, seconds: Option<f64>) {
        {
            let mut costs = self.costs.lock().unwrap_or_else(|poisoned| poisoned.into_inner());
            let cost = costs.entry(deck_kind(&job.name)).or_default();
            match seconds {
                Some(seconds) => {
                    cost.simulated += 1;
                    cost.points_simulated += job.points;
                    cost.seconds += seconds;
                }
                None => {
                    cost.cached += 1;
                    cost.points_cached += job.points;
                }
            }
        }
        let mut progress = self.progress();
        progress.done += 1;
        match seconds {
            Some(seconds) => {
                progress.points += job.points;
                progress.seconds += seconds;
            }
            None => progress.cached += 1,
        }
        progress.show();
    }

    pub fn run(&self, jobs: &[Job]) -> Result<Vec<Records>> {
        check_jobs(jobs)?;

        // one run at a time, because the worker folders are shared
        let _guard = self
            .busy
            .lock()
            .unwrap_or_else(|poisoned| poisoned.into_inner());
        if stop_requested() {
            bail!(INTERRUPTED);
        }

        self.progress().planned += jobs.len();
        let next = AtomicUsize::new(0);
        let mut outcomes: Vec<Option<std::result::Result<Records, Failure>>> =
            (0..jobs.len()).map(|_| None).collect();
        let threads = self.workers.min(jobs.len());
        let finished: Vec<Vec<(usize, std::result::Result<Records, Failure>)>> =
            thread::scope(|scope| {
                let handles: Vec<_> = (0..threads)
                    .map(|worker| {
                        let next = &next;
                        scope.spawn(move || {
                            let folder = layout::worker(&self.build, worker);
                            let mut done = Vec::new();
                            while !stop_requested() {
                                let index = next.fetch_add(1, Ordering::SeqCst);
                                let Some(job) = jobs.get(index) else {
                                    break;
                                };
                                done.push((index, self.process(job, &folder)));
                            }
                            done
                        })
                    })
                    .collect();
                handles
                    .into_iter()
                    .map(|handle| {
                        handle
                            .join()
                            .unwrap_or_else(|panic| std::panic::resume_unwind(panic))
                    })
                    .collect()
            });
        if stop_requested() {
            bail!(INTERRUPTED);
        }
        for (index, outcome) in finished.into_iter().flatten() {
            outcomes[index] = Some(outcome);
        }

        let mut results = Vec::with_capacity(jobs.len());
        let mut failures = Vec::new();
        for (job, outcome) in jobs.iter().zip(outcomes) {
            match outcome {
                Some(Ok(records)) => results.push(records),
                Some(Err(failure)) => failures.push((job.name.as_str(), failure)),
                None => failures.push((
                    job.name.as_str(),
                    Failure {
                        reasons: vec!["never run".to_string()],
                    },
                )),
            }
        }
        if failures.is_empty() {
            return Ok(results);
        }

        let mut message = format!(
            "{} of {} jobs failed, logs in {}:",
            failures.len(),
            jobs.len(),
            self.failed.display()
        );
        for (name, failure) in &failures {
            let first = failure
                .reasons
                .first()
                .map(String::as_str)
                .unwrap_or("no reason recorded");
            message.push_str(&format!("\n  {name}: {first}"));
            if failure.reasons.len() > 1 {
                message.push_str(&format!(" (and {} more)", failure.reasons.len() - 1));
            }
        }
        Err(anyhow!(message))
    }

    /// Runs one deck in a folder of its own and leaves what it writes there, for a deck whose
    /// output is a file (`wrdata`) that a worker folder would lose. Nothing is cached, and a run
    /// that fails, prints an error or ends abnormally is an error.
    pub fn run_in(&self, name: &str, deck: &str, folder: &Path) -> Result<String> {
        check_stop()?;
        fs::create_dir_all(folder).with_context(|| format!("cannot create {}", folder.display()))?;
        let (mut command, log_path) = self.ngspice_command(name, deck, folder)?;
        let (status, log) = run_tool(&mut command, "ngspice", &log_path)?;
        let mut reasons = records_from_log(&log, &[]).err().unwrap_or_default();
        if !status.success() {
            reasons.push(format!("ngspice ended with {status}"));
        }
        if !reasons.is_empty() {
            bail!("{name} failed, log in {}: {}", log_path.display(), reasons.join("; "));
        }
        Ok(log)
    }

    /// Writes a deck and the kit's .spiceinit into `folder` and gives the ngspice command that
    /// runs it there, with the log file it should write.
    fn ngspice_command(&self, name: &str, deck: &str, folder: &Path) -> Result<(Command, PathBuf)> {
        let deck_file = format!("{name}.sp");
        fs::write(folder.join(&deck_file), deck).with_context(|| format!("cannot write {deck_file} in {}", folder.display()))?;
        fs::write(folder.join(".spiceinit"), &self.spiceinit)
            .with_context(|| format!("cannot write .spiceinit in {}", folder.display()))?;
        let mut command = Command::new(&self.ngspice);
        command
            .arg("-b")
            .arg(&deck_file)
            .current_dir(folder)
            .env("PDK", &self.env.pdk)
            .env("PDK_ROOT", &self.env.pdk_root)
            .env("OMP_NUM_THREADS", "1");
        Ok((command, folder.join(format!("{name}.log"))))
    }

    fn process(&self, job: &Job, folder: &Path) -> std::result::Result<Records, Failure> {
        let key = match self.cache.key(&job.deck) {
            Ok(key) => key,
            Err(error) => {
                let reason = format!("no cache key: {error:#}");
                return Err(self.keep_failure(job, format!("{reason}\n").as_bytes(), vec![reason]));
            }
        };

        match self.cache.get(&key) {
            Lookup::Hit(stored) => match planned_subset(&stored, &job.records, &job.may_fail) {
                Ok(records) => {
                    self.hits.fetch_add(1, Ordering::SeqCst);
                    self.count(job, None);
                    return Ok(records);
                }
                Err(why) => self.report_garbled(job, &key, &why),
            },
            Lookup::Garbled(why) => self.report_garbled(job, &key, &why),
            Lookup::Miss => {}
        }

        let (status, log) = match self.simulate(job, folder) {
            Ok(outcome) => outcome,
            Err(error) => {
                let _ = clear_folder(folder);
                let reason = format!("{error:#}");

                // a killed run says nothing about its deck, so nothing is kept in failed/
                if stop_requested() {
                    return Err(Failure {
                        reasons: vec![reason],
                    });
                }
                return Err(self.keep_failure(job, format!("{reason}\n").as_bytes(), vec![reason]));
            }
        };
        let cleared = clear_folder(folder);

        let text = String::from_utf8_lossy(&log);
        let mut reasons = match records_from_log_allowing(&text, &job.records, &job.may_fail) {
            Ok(records) if status.success() && cleared.is_ok() => {
                return match self.cache.put(&key, &records) {
                    Ok(()) => {
                        let _ = fs::remove_file(self.failed.join(format!("{}.sp", job.name)));
                        let _ = fs::remove_file(self.failed.join(format!("{}.log", job.name)));
                        Ok(records)
                    }
                    Err(error) => Err(self.keep_failure(job, &log, vec![format!("{error:#}")])),
                };
            }
            Ok(_) => Vec::new(),
            Err(reasons) => reasons,
        };
        if !status.success() {
            reasons.push(match status.code() {
                Some(code) => format!("ngspice exited with status {code}"),
                None => format!("ngspice ended abnormally ({status})"),
            });
        }
        if let Err(error) = cleared {
            reasons.push(format!("{error:#}"));
        }
        Err(self.keep_failure(job, &log, reasons))
    }

    fn simulate(&self, job: &Job, folder: &Path) -> Result<(ExitStatus, Vec<u8>)> {
        clear_folder(folder)?;
        let (mut command, log_path) = self.ngspice_command(&job.name, &job.deck, folder)?;

        // stdout and stderr share one file so the log keeps ngspice's own order
        let log = fs::File::create(&log_path)
            .with_context(|| format!("cannot create {}", log_path.display()))?;
        let log_copy = log.try_clone().context("cannot share the log file")?;

        self.simulated.fetch_add(1, Ordering::SeqCst);
        let started = Instant::now();
        let mut child = command
            .stdin(Stdio::null())
            .stdout(log)
            .stderr(log_copy)
            .process_group(0)
            .spawn()
            .with_context(|| format!("cannot start {}", self.ngspice.display()))?;
        let status = self.wait(&mut child)?;
        self.count(job, Some(started.elapsed().as_secs_f64()));

        let text =
            fs::read(&log_path).with_context(|| format!("cannot read {}", log_path.display()))?;
        Ok((status, text))
    }

    fn wait(&self, child: &mut Child) -> Result<ExitStatus> {
        let group = child.id();
        self.running().insert(group);
        let outcome = wait_or_kill(child, "ngspice").map_err(|error| if stop_requested() { anyhow!(INTERRUPTED) } else { error });
        self.running().remove(&group);
        outcome
    }

    fn running(&self) -> MutexGuard<'_, BTreeSet<u32>> {
        self.running
            .lock()
            .unwrap_or_else(|poisoned| poisoned.into_inner())
    }

    fn report_garbled(&self, job: &Job, key: &str, why: &str) {
        self.garbled.fetch_add(1, Ordering::SeqCst);
        eprintln!(
            "pincap: {}: cache entry {key} is garbled ({why}), simulating again",
            job.name
        );
    }

    fn keep_failure(&self, job: &Job, log: &[u8], mut reasons: Vec<String>) -> Failure {
        if reasons.is_empty() {
            reasons.push("no reason recorded".to_string());
        }
        let deck = self.failed.join(format!("{}.sp", job.name));
        let log_path = self.failed.join(format!("{}.log", job.name));
        if let Err(error) = fs::write(&deck, &job.deck) {
            reasons.push(format!("cannot keep {}: {error}", deck.display()));
        }
        if let Err(error) = fs::write(&log_path, log) {
            reasons.push(format!("cannot keep {}: {error}", log_path.display()));
        }
        Failure { reasons }
    }
}

/// The kind of a deck from its job name: the words before the cell name (c_held of
/// c_held_sg13g2_nor3_2_C_rise_00), or the first word.
pub fn deck_kind(name: &str) -> String {
    match name.find("_sg13g2") {
        Some(position) => name[..position].to_string(),
        None => name.split('_').next().unwrap_or(name).to_string(),
    }
}

/// SIGINT and SIGTERM set the stop flag, on which every pool kills its ngspice runs and fails.
pub fn install_stop_handlers() -> Result<()> {
    for signal in [libc::SIGINT, libc::SIGTERM] {
        let handler: extern "C" fn(libc::c_int) = on_stop_signal;
        let installed = unsafe {
            let mut action: libc::sigaction = std::mem::zeroed();
            action.sa_sigaction = handler as libc::sighandler_t;
            action.sa_flags = libc::SA_RESTART;
            libc::sigemptyset(&mut action.sa_mask);
            libc::sigaction(signal, &action, std::ptr::null_mut())
        };
        if installed != 0 {
            return Err(std::io::Error::last_os_error())
                .with_context(|| format!("cannot install the handler of signal {signal}"));
        }
    }
    Ok(())
}

// the handler only stores to an atomic, because it must stay async-signal-safe
extern "C" fn on_stop_signal(_signal: libc::c_int) {
    STOP.store(true, Ordering::SeqCst);
}

/// Waits for a child that leads a process group of its own, and kills the whole group when a
/// stop is requested or the wait fails.
pub fn wait_or_kill(child: &mut Child, what: &str) -> Result<ExitStatus> {
    let group = child.id();
    let outcome = loop {
        if stop_requested() {
            break Err(anyhow!("interrupted, the running {what} was ended"));
        }
        match child.try_wait() {
            Ok(Some(status)) => break Ok(status),
            Ok(None) => thread::sleep(POLL),
            Err(error) => break Err(anyhow!(error).context(format!("cannot wait for {what}"))),
        }
    };

    // kill the group while its leader is unreaped, since a reaped leader's id can be reused
    if outcome.is_err() {
        unsafe {
            libc::kill(-(group as libc::pid_t), libc::SIGKILL);
        }
        let _ = child.wait();
    }
    outcome
}

/// Runs a tool in a process group of its own with its standard output and error in one log
/// file, so that a terminal's Ctrl-C reaches pincap alone and pincap ends the tool itself.
pub fn run_tool(command: &mut Command, what: &str, log: &Path) -> Result<(ExitStatus, String)> {
    check_stop()?;
    let file = fs::File::create(log).with_context(|| format!("cannot create {}", log.display()))?;
    let copy = file.try_clone().context("cannot share the log file")?;
    let mut child = command
        .stdin(Stdio::null())
        .stdout(file)
        .stderr(copy)
        .process_group(0)
        .spawn()
        .with_context(|| format!("cannot run {what}"))?;
    let status = wait_or_kill(&mut child, what)?;
    let text = fs::read(log).with_context(|| format!("cannot read {}", log.display()))?;
    Ok((status, String::from_utf8_lossy(&text).to_string()))
}

/// Fails once SIGINT or SIGTERM has come, so that nothing is written after it.
pub fn check_stop() -> Result<()> {
    if stop_requested() {
        bail!("interrupted by a signal, so nothing more was written");
    }
    Ok(())
}

pub fn request_stop() {
    STOP.store(true, Ordering::SeqCst);
}

pub fn clear_stop() {
    STOP.store(false, Ordering::SeqCst);
}

pub fn stop_requested() -> bool {
    STOP.load(Ordering::SeqCst)
}

fn find_ngspice() -> Result<PathBuf> {
    let path = std::env::var_os("PATH").unwrap_or_default();
    for folder in std::env::split_paths(&path) {
        let candidate = folder.join("ngspice");
        let executable = fs::metadata(&candidate)
            .is_ok_and(|metadata| metadata.is_file() && metadata.permissions().mode() & 0o111 != 0);
        if executable {
            return fs::canonicalize(&candidate)
                .with_context(|| format!("cannot resolve {}", candidate.display()));
        }
    }
    bail!(
        "cannot find an executable ngspice in PATH ({})",
        path.to_string_lossy()
    )
}

fn ngspice_version(ngspice: &Path, env: &SimEnv, folder: &Path) -> Result<String> {
    let output = Command::new(ngspice)
        .arg("-v")
        .current_dir(folder)
        .env("PDK", &env.pdk)
        .env("PDK_ROOT", &env.pdk_root)
        .env("OMP_NUM_THREADS", "1")
        .stdin(Stdio::null())
        .output()
        .with_context(|| format!("cannot run `{} -v`", ngspice.display()))?;
    if !output.status.success() {
        bail!("`ngspice -v` failed ({})", output.status);
    }
    let text = String::from_utf8_lossy(&output.stdout);
    text.lines()
        .map(str::trim)
        .find(|line| line.contains("ngspice-"))
        .map(str::to_string)
        .ok_or_else(|| anyhow!("`ngspice -v` printed no version line"))
}

fn check_jobs(jobs: &[Job]) -> Result<()> {
    let mut names = BTreeSet::new();
    for job in jobs {
        let name = &job.name;
        let safe = !name.is_empty()
            && !name.starts_with('.')
            && name
                .chars()
                .all(|c| c.is_ascii_alphanumeric() || matches!(c, '_' | '-' | '.' | '+'));
        if !safe {
            bail!("job name {name:?} cannot be used as a file name");
        }
        if !names.insert(name.as_str()) {
            bail!("job name {name} appears twice");
        }
        if job.records.is_empty() {
            bail!("job {name} plans no records");
        }
        let mut planned = BTreeSet::new();
        for record in &job.records {
            if record.is_empty() || record.contains('=') || record.chars().any(char::is_whitespace)
            {
                bail!("job {name} plans a bad record name {record:?}");
            }
            // ngspice prints vector names in lower case
            if !planned.insert(record.to_ascii_lowercase()) {
                bail!("job {name} plans {record} twice");
            }
        }
        if let Some(record) = job.may_fail.iter().find(|record| !job.records.contains(record)) {
            bail!("job {name} lets {record} fail, which it does not plan");
        }
    }
    Ok(())
}

fn planned_subset(stored: &Records, planned: &[String], may_fail: &[String]) -> std::result::Result<Records, String> {
    let mut records = Records::new();
    for name in planned {
        match stored.get(name) {
            Some(value) => {
                records.insert(name.clone(), *value);
            }
            None if may_fail.contains(name) => {}
            None => return Err(format!("entry lacks {name}")),
        }
    }
    Ok(records)
}

pub fn records_from_log(
    log: &str,
    planned: &[String],
) -> std::result::Result<Records, Vec<String>> {
    records_from_log_allowing(log, planned, &[])
}

/// As `records_from_log`, but a failed `meas` of a record in `may_fail` only leaves that
/// record out.
pub fn records_from_log_allowing(
    log: &str,
    planned: &[String],
    may_fail: &[String],
) -> std::result::Result<Records, Vec<String>> {
    let lookup = |token: &str| planned.iter().find(|name| name.eq_ignore_ascii_case(token));
    let mut reasons = Vec::new();
    let mut printed: Vec<Option<(f64, f64)>> = vec![None; planned.len()];
    let mut failed = BTreeSet::new();

    // ngspice rewrites its progress line with carriage returns
    for line in log.split(['\n', '\r']) {
        let line = line.trim();
        if line.is_empty() {
            continue;
        }

        if line.ends_with("failed!") {
            let tokens: Vec<&str> = line.split_whitespace().collect();
            let is_measure = tokens
                .first()
                .is_some_and(|word| word.eq_ignore_ascii_case("meas"));
            let named: Vec<&String> = if is_measure {
                tokens
                    .get(2)
                    .and_then(|token| lookup(token))
                    .into_iter()
                    .collect()
            } else {
                reasons.push(format!("ngspice: {line}"));
                tokens.iter().filter_map(|token| lookup(token)).collect()
            };
            for name in named {
                if failed.insert(name.as_str()) && !may_fail.contains(name) {
                    reasons.push(format!("{name} failed: {line}"));
                }
            }
            continue;
        }

        if let Some(rest) = strip_prefix_ignore_case(line, "error: measure") {
            if let Some(name) = rest.split_whitespace().next().and_then(lookup) {
                if failed.insert(name.as_str()) && !may_fail.contains(name) {
                    reasons.push(format!("{name} failed: {line}"));
                }
            }
            continue;
        }

        if is_error_line(line) {
            reasons.push(format!("ngspice: {line}"));
            continue;
        }

        let Some((left, right)) = line.split_once('=') else {
            continue;
        };
        let Some(index) = planned
            .iter()
            .position(|name| name.eq_ignore_ascii_case(left.trim()))
        else {
            continue;
        };
        let name = &planned[index];
        let token = right.split_whitespace().next().unwrap_or("");
        let value = match token.parse::<f64>() {
            Ok(value) if value.is_finite() => value,
            Ok(_) => {
                reasons.push(format!("{name} is not finite: {line}"));
                continue;
            }
            Err(_) => {
                reasons.push(format!("{name} is not a number: {line}"));
                continue;
            }
        };
        let current = (value, last_digit_unit(token));
        printed[index] = match printed[index] {
            None => Some(current),
            Some(earlier) => match merge_printings(earlier, current) {
                Some(kept) => Some(kept),
                None => {
                    let first = earlier.0;
                    reasons.push(format!(
                        "{name} printed twice with different values ({first:e} and {value:e})"
                    ));
                    Some(earlier)
                }
            },
        };
    }

    let mut records = Records::new();
    for (name, value) in planned.iter().zip(&printed) {
        match value {
            Some((value, _)) => {
                records.insert(name.clone(), *value);
            }
            None if failed.contains(name.as_str()) => {}
            None => reasons.push(format!("{name} is missing")),
        }
    }
    if reasons.is_empty() {
        Ok(records)
    } else {
        Err(reasons)
    }
}

fn is_error_line(line: &str) -> bool {
    const MARKERS: [&str; 20] = [
        "timestep too small",
        "singular matrix",
        "no such vector",
        "unknown subckt",
        "unknown model",
        "unknown device",
        "unknown parameter",
        "could not find",
        "can't find",
        "cannot find",
        "couldn't be loaded",
        "undefined parameter",
        "cannot compute",
        "no such command",
        "is not a valid",
        "is not available",
        "simulation interrupted",
        "simulation(s) aborted",
        "no convergence",
        "fatal",
    ];
    let lower = line.to_ascii_lowercase();
    if lower.starts_with("circuit:") || lower.starts_with("reset re-loads circuit") {
        return false;
    }
    lower.starts_with("error") || MARKERS.iter().any(|marker| lower.contains(marker))
}

// meas prints six digits and print seven, so a record printed by both differs in the last
// digit. two printings agree within half a last digit of each, and the finer one is kept.
fn merge_printings(first: (f64, f64), second: (f64, f64)) -> Option<(f64, f64)> {
    let ((first_value, first_unit), (second_value, second_unit)) = (first, second);
    let tolerance = 0.5 * (first_unit + second_unit) * (1.0 + 1e-9);
    if (first_value - second_value).abs() > tolerance {
        return None;
    }
    Some(if second_unit < first_unit {
        second
    } else {
        first
    })
}

fn last_digit_unit(token: &str) -> f64 {
    let (mantissa, exponent) = match token.find(['e', 'E']) {
        Some(position) => (
            &token[..position],
            token[position + 1..].parse::<i32>().unwrap_or(0),
        ),
        None => (token, 0),
    };
    let decimals = mantissa
        .split_once('.')
        .map_or(0, |(_, fraction)| fraction.len() as i32);
    10f64.powi(exponent - decimals)
}

fn strip_prefix_ignore_case<'a>(line: &'a str, prefix: &str) -> Option<&'a str> {
    let head = line.get(..prefix.len())?;
    head.eq_ignore_ascii_case(prefix)
        .then(|| &line[prefix.len()..])
}

fn clear_folder(folder: &Path) -> Result<()> {
    let entries =
        fs::read_dir(folder).with_context(|| format!("cannot list {}", folder.display()))?;
    for entry in entries {
        let entry = entry.with_context(|| format!("cannot list {}", folder.display()))?;
        let path = entry.path();
        let is_folder = entry.file_type().is_ok_and(|kind| kind.is_dir());
        let removed = if is_folder {
            fs::remove_dir_all(&path)
        } else {
            fs::remove_file(&path)
        };
        removed.with_context(|| format!("cannot remove {}", path.display()))?;
    }
    Ok(())
}
