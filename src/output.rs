use std::fs;
use std::io::{ErrorKind, Write};
use std::path::{Path, PathBuf};

use anyhow::{anyhow, bail, Context, Result};

use crate::layout;

/// Writes a whole file or nothing: the text goes to a temporary file in the same folder, which
/// is synced and renamed over the target, so a full disk or an interrupted run leaves the old
/// file as it was.
pub fn write_file(path: &Path, contents: impl AsRef<[u8]>) -> Result<()> {
    let folder = match path.parent() {
        Some(folder) if !folder.as_os_str().is_empty() => folder,
        _ => Path::new("."),
    };
    let name = path.file_name().ok_or_else(|| anyhow!("cannot write {}: it names no file", path.display()))?;
    fs::create_dir_all(folder).with_context(|| format!("cannot write {}: cannot create its folder", path.display()))?;
    let temporary = folder.join(format!(".{}.{}.tmp", name.to_string_lossy(), std::process::id()));

    let written = fs::OpenOptions::new()
        .write(true)
        .create(true)
        .truncate(true)
        .open(&temporary)
        .and_then(|mut file| {
            file.write_all(contents.as_ref())?;
            file.sync_all()
        });
    if let Err(error) = written {
        let _ = fs::remove_file(&temporary);
        return Err(error).with_context(|| format!("cannot write {}", path.display()));
    }
    if let Err(error) = fs::rename(&temporary, path) {
        let _ = fs::remove_file(&temporary);
        return Err(error).with_context(|| format!("cannot write {}", path.display()));
    }
    Ok(())
}

/// One run per build folder: a lock file holding the process id, removed when the run ends.
#[derive(Debug)]
pub struct BuildLock {
    path: PathBuf,
}

impl BuildLock {
    /// Takes the lock of a build folder. A lock left by a process that no longer runs is taken
    /// over, and the returned note says so.
    pub fn acquire(build: &Path) -> Result<(BuildLock, Option<String>)> {
        fs::create_dir_all(build).with_context(|| format!("cannot create the build folder {}", build.display()))?;
        let path = layout::lock(build);
        let mut note = None;
        for _ in 0..2 {
            match fs::OpenOptions::new().write(true).create_new(true).open(&path) {
                Ok(mut file) => {
                    file.write_all(format!("{}\n", std::process::id()).as_bytes())
                        .with_context(|| format!("cannot write the lock {}", path.display()))?;
                    return Ok((BuildLock { path }, note));
                }
                Err(error) if error.kind() == ErrorKind::AlreadyExists => {
                    let text = fs::read_to_string(&path).with_context(|| format!("cannot read the lock {}", path.display()))?;
                    let owner: u32 = text
                        .trim()
                        .parse()
                        .map_err(|_| anyhow!("the lock {} holds {:?}, not a process id; remove it if no run uses {}", path.display(), text.trim(), build.display()))?;
                    if process_runs(owner) {
                        bail!("the build folder {} is in use by pincap process {owner} (lock {})", build.display(), path.display());
                    }
                    fs::remove_file(&path).with_context(|| format!("cannot remove the stale lock {}", path.display()))?;
                    note = Some(format!("took over the lock {} left by process {owner}, which no longer runs", path.display()));
                }
                Err(error) => return Err(error).with_context(|| format!("cannot create the lock {}", path.display())),
            }
        }
        bail!("cannot take the lock {}: another run took it first", path.display())
    }
}

impl Drop for BuildLock {
    fn drop(&mut self) {
        let _ = fs::remove_file(&self.path);
    }
}

/// Whether a process with this id exists (Linux /proc).
fn process_runs(id: u32) -> bool {
    id != 0 && Path::new("/proc").join(id.to_string()).exists()
}

/// ngspice runs one thread a worker, so more workers than cores only queue for the cores.
pub fn check_workers(workers: usize, cores: usize) -> Result<()> {
    if workers == 0 {
        bail!("--jobs 0: at least one worker is needed");
    }
    if workers > cores {
        bail!("--jobs {workers} exceeds the {cores} cores this process may use: each worker runs one single-threaded ngspice, so more workers than cores only slow every run");
    }
    Ok(())
}

/// The cores this process may run on, which honours taskset.
pub fn cores() -> usize {
    std::thread::available_parallelism().map(|count| count.get()).unwrap_or(1)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::layout::LOCK_FILE;

    #[test]
    fn a_written_file_replaces_the_old_one_whole() {
        let folder = tempfile::tempdir().unwrap();
        let path = folder.path().join("lib/a.lib");
        write_file(&path, "first\n").unwrap();
        write_file(&path, "second\n").unwrap();
        assert_eq!(fs::read_to_string(&path).unwrap(), "second\n");
        let names: Vec<String> = fs::read_dir(folder.path().join("lib")).unwrap().map(|entry| entry.unwrap().file_name().to_string_lossy().to_string()).collect();
        assert_eq!(names, vec!["a.lib".to_string()]);
    }

    #[test]
    fn a_write_that_fails_names_the_file_and_keeps_the_old_one() {
        let folder = tempfile::tempdir().unwrap();
        let path = folder.path().join("a.lib");
        write_file(&path, "old\n").unwrap();

        // the target is a folder, so the rename fails after the temporary file was written
        let blocked = folder.path().join("blocked");
        fs::create_dir_all(blocked.join("inner")).unwrap();
        let message = format!("{:#}", write_file(&blocked, "new\n").unwrap_err());
        assert!(message.contains(&blocked.display().to_string()), "{message}");
        assert_eq!(fs::read_to_string(&path).unwrap(), "old\n");
        assert!(fs::read_dir(folder.path()).unwrap().all(|entry| !entry.unwrap().file_name().to_string_lossy().ends_with(".tmp")));
    }

    // the same test runs again in a child whose file size is limited to 16 KiB with SIGXFSZ
    // ignored, so the write fails as on a full disk
    #[test]
    fn a_write_past_the_file_size_limit_fails_naming_the_file_and_keeps_the_old_one() {
        const NAME: &str = "output::tests::a_write_past_the_file_size_limit_fails_naming_the_file_and_keeps_the_old_one";
        if let Some(folder) = std::env::var_os("PINCAP_LIMITED_WRITE") {
            let path = Path::new(&folder).join("a.lib");
            let message = format!("{:#}", write_file(&path, vec![b'x'; 65536]).unwrap_err());
            assert!(message.contains(&path.display().to_string()), "{message}");
            return;
        }

        let folder = tempfile::tempdir().unwrap();
        let path = folder.path().join("a.lib");
        write_file(&path, "old\n").unwrap();
        let child = std::process::Command::new("bash")
            .arg("-c")
            .arg("trap '' XFSZ; ulimit -f 16; exec \"$@\"")
            .arg("bash")
            .arg(std::env::current_exe().unwrap())
            .args(["--exact", NAME, "--test-threads", "1"])
            .env("PINCAP_LIMITED_WRITE", folder.path())
            .output()
            .unwrap();
        let stdout = String::from_utf8_lossy(&child.stdout);
        assert!(child.status.success() && stdout.contains("1 passed"), "{stdout}{}", String::from_utf8_lossy(&child.stderr));
        assert_eq!(fs::read_to_string(&path).unwrap(), "old\n");
        assert!(fs::read_dir(folder.path()).unwrap().all(|entry| !entry.unwrap().file_name().to_string_lossy().ends_with(".tmp")));
    }

    #[test]
    fn workers_up_to_the_cores_pass_and_one_more_or_none_fails() {
        assert!(check_workers(4, 4).is_ok());
        assert!(check_workers(1, 4).is_ok());
        let message = check_workers(5, 4).unwrap_err().to_string();
        assert!(message.contains("--jobs 5") && message.contains("4 cores"), "{message}");
        assert!(check_workers(0, 4).is_err());
    }

    #[test]
    fn a_second_lock_is_refused_with_the_folder_and_process_and_a_stale_one_is_taken_over() {
        let folder = tempfile::tempdir().unwrap();
        let (lock, note) = BuildLock::acquire(folder.path()).unwrap();
        assert!(note.is_none());
        let message = BuildLock::acquire(folder.path()).unwrap_err().to_string();
        assert!(message.contains(&folder.path().display().to_string()) && message.contains(&std::process::id().to_string()), "{message}");
        drop(lock);
        assert!(!folder.path().join(LOCK_FILE).exists());

        // a process id that cannot run on Linux (above pid_max)
        fs::write(folder.path().join(LOCK_FILE), "4194305\n").unwrap();
        let (_lock, note) = BuildLock::acquire(folder.path()).unwrap();
        assert!(note.unwrap().contains("4194305"));
    }

    #[test]
    fn a_garbled_lock_fails() {
        let folder = tempfile::tempdir().unwrap();
        fs::write(folder.path().join(LOCK_FILE), "pincap\n").unwrap();
        assert!(BuildLock::acquire(folder.path()).is_err());
    }
}
