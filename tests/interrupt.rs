mod common;

use std::fs;
use std::path::{Path, PathBuf};
use std::sync::{Mutex, MutexGuard};
use std::thread;
use std::time::{Duration, Instant};

use common::{job, sg13g2};
use pincap::layout;
use pincap::pool::{
    clear_stop, install_stop_handlers, request_stop, stop_requested, Job, Pool, PoolStats,
};

fn sleeper() -> Job {
    job("sleeper", "sleep.sp", &["v_done"])
}

fn rc_fast() -> Job {
    job("rc_fast", "rc_fast.sp", &["t_half", "v_late"])
}

// the stop flag is shared by the whole test binary, so these tests run one at a time
fn stop_lock() -> MutexGuard<'static, ()> {
    static LOCK: Mutex<()> = Mutex::new(());
    let guard = LOCK.lock().unwrap_or_else(|poisoned| poisoned.into_inner());
    clear_stop();
    guard
}

fn group_exists(group: u32) -> bool {
    let found = unsafe { libc::kill(-(group as libc::pid_t), 0) };
    if found == 0 {
        return true;
    }
    let error = std::io::Error::last_os_error();
    assert_eq!(error.raw_os_error(), Some(libc::ESRCH), "{error}");
    false
}

fn commands_of_group(group: u32) -> Vec<String> {
    let mut commands = Vec::new();
    for entry in fs::read_dir("/proc").unwrap() {
        let entry = entry.unwrap();
        if entry.file_name().to_string_lossy().parse::<u32>().is_err() {
            continue;
        }
        let Ok(stat) = fs::read_to_string(entry.path().join("stat")) else {
            continue;
        };

        // the command name may hold blanks, so fields are counted after its closing parenthesis
        let open = stat.find('(').unwrap();
        let close = stat.rfind(')').unwrap();
        let fields: Vec<&str> = stat[close + 1..].split_whitespace().collect();
        if fields[2].parse::<u32>().unwrap() == group {
            commands.push(stat[open + 1..close].to_string());
        }
    }
    commands.sort();
    commands
}

// orphans of a killed group stay zombies until the init process reaps them
fn group_ends_within(group: u32, limit: Duration) -> bool {
    let started = Instant::now();
    while started.elapsed() < limit {
        if !group_exists(group) {
            return true;
        }
        thread::sleep(Duration::from_millis(20));
    }
    false
}

fn cache_entries(build: &Path) -> Vec<PathBuf> {
    match fs::read_dir(layout::cache(build)) {
        Ok(entries) => entries
            .map(|entry| entry.unwrap().path())
            .filter(|path| path.extension().is_some_and(|extension| extension == "rec"))
            .collect(),
        Err(_) => Vec::new(),
    }
}

fn is_empty(folder: &Path) -> bool {
    fs::read_dir(folder).unwrap().next().is_none()
}

#[test]
fn stop_kills_the_whole_group() {
    let _lock = stop_lock();
    let build = tempfile::tempdir().unwrap();
    let pool = Pool::new(1, build.path(), sg13g2()).unwrap();

    let started = Instant::now();
    let (groups, commands, outcome) = thread::scope(|scope| {
        let run = scope.spawn(|| pool.run(&[sleeper()]));
        thread::sleep(Duration::from_secs(1));
        let groups = pool.running_groups();
        let commands: Vec<String> = groups
            .iter()
            .flat_map(|group| commands_of_group(*group))
            .collect();
        request_stop();
        (groups, commands, run.join().unwrap())
    });
    let elapsed = started.elapsed();
    clear_stop();

    let error = format!("{:#}", outcome.expect_err("a stopped run"));
    assert!(error.contains("interrupted"), "{error}");
    assert!(elapsed < Duration::from_secs(5), "{elapsed:?}");
    assert_eq!(groups.len(), 1);
    assert!(
        commands.iter().any(|command| command == "ngspice"),
        "{commands:?}"
    );
    assert!(
        commands.iter().any(|command| command == "sleep"),
        "{commands:?}"
    );

    assert!(pool.running_groups().is_empty());
    assert!(
        group_ends_within(groups[0], Duration::from_secs(5)),
        "{:?}",
        commands_of_group(groups[0])
    );
    assert!(cache_entries(build.path()).is_empty());
    assert!(is_empty(&layout::failed(build.path())));
    assert!(is_empty(&layout::worker(build.path(), 0)));
}

#[test]
fn entries_before_the_stop_stay_and_a_rerun_resumes() {
    let _lock = stop_lock();
    let build = tempfile::tempdir().unwrap();
    let pool = Pool::new(2, build.path(), sg13g2()).unwrap();

    let outcome = thread::scope(|scope| {
        let run = scope.spawn(|| pool.run(&[sleeper(), rc_fast()]));
        let deadline = Instant::now() + Duration::from_secs(10);
        while cache_entries(build.path()).is_empty() && Instant::now() < deadline {
            thread::sleep(Duration::from_millis(20));
        }
        request_stop();
        run.join().unwrap()
    });
    clear_stop();
    assert!(format!("{:#}", outcome.expect_err("a stopped run")).contains("interrupted"));
    assert_eq!(cache_entries(build.path()).len(), 1);
    assert_eq!(
        pool.stats(),
        PoolStats {
            simulated: 2,
            hits: 0,
            garbled: 0
        }
    );

    let resumed = Pool::new(2, build.path(), sg13g2()).unwrap();
    let records = resumed.run(&[rc_fast()]).unwrap();
    assert_eq!(records[0].len(), 2);
    assert_eq!(
        resumed.stats(),
        PoolStats {
            simulated: 0,
            hits: 1,
            garbled: 0
        }
    );
}

#[test]
fn signals_set_the_flag_and_a_stopped_pool_starts_nothing() {
    let _lock = stop_lock();
    install_stop_handlers().unwrap();
    for signal in [libc::SIGINT, libc::SIGTERM] {
        assert!(!stop_requested());
        assert_eq!(unsafe { libc::raise(signal) }, 0);
        assert!(stop_requested(), "signal {signal}");
        clear_stop();
    }

    let build = tempfile::tempdir().unwrap();
    let pool = Pool::new(1, build.path(), sg13g2()).unwrap();
    request_stop();
    let outcome = pool.run(&[rc_fast()]);
    clear_stop();
    assert!(format!("{:#}", outcome.expect_err("a stopped run")).contains("interrupted"));
    assert_eq!(pool.stats(), PoolStats::default());
}
