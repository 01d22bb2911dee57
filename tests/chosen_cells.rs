use std::collections::BTreeSet;
use std::fs;
use std::path::{Path, PathBuf};
use std::process::{Child, Command, Output, Stdio};
use std::thread;
use std::time::{Duration, Instant};

use pincap::layout::{self, Outputs};
use pincap::liberty::writer::without_cells;
use pincap::measure::direct::UnseenPoints;

const CELLS: &str = "sg13g2_inv_1,sg13g2_nand2_1";
const CORNER: &str = "typ_1p20V_25C";

fn command(arguments: &[&str], build: &Path) -> Command {
    let mut command = Command::new(env!("CARGO_BIN_EXE_pincap"));
    command.args(arguments).arg("--build").arg(build).stdin(Stdio::null());
    command
}

fn pincap(arguments: &[&str], build: &Path) -> Output {
    command(arguments, build).output().unwrap()
}

fn text(output: &Output) -> (String, String) {
    (String::from_utf8_lossy(&output.stdout).to_string(), String::from_utf8_lossy(&output.stderr).to_string())
}

fn passed(output: &Output) -> String {
    let (stdout, stderr) = text(output);
    assert!(output.status.success(), "{stdout}{stderr}");
    stdout
}

fn failed(output: &Output) -> String {
    let (stdout, stderr) = text(output);
    assert!(!output.status.success(), "exit 0: {stdout}{stderr}");
    assert!(!stderr.contains("panicked"), "{stderr}");
    format!("{stdout}{stderr}")
}

fn outputs(build: &Path) -> Outputs {
    Outputs::new(&build.join("cells/sg13g2_inv_1+sg13g2_nand2_1"), CORNER)
}

/// The files a run says it wrote, each of which must exist.
fn written(stdout: &str) -> Vec<PathBuf> {
    let start = stdout.rfind("\nwrote ").expect("no list of files written");
    let files: Vec<PathBuf> = stdout[start..].lines().skip(2).map(|line| PathBuf::from(line.trim())).collect();
    for file in &files {
        assert!(file.is_file(), "{} is listed but absent", file.display());
    }
    files
}

fn cache_entries(build: &Path) -> BTreeSet<PathBuf> {
    fs::read_dir(layout::cache(build)).unwrap().map(|entry| entry.unwrap().path()).filter(|path| path.extension().is_some_and(|extension| extension == "rec")).collect()
}

fn copy(from: &Path, to: &Path) {
    let status = Command::new("cp").arg("-a").arg(from).arg(to).status().unwrap();
    assert!(status.success());
}

/// Sends a signal to the pincap process alone once `ready` holds, and returns its output.
fn interrupt(mut child: Child, signal: libc::c_int, ready: impl Fn() -> bool) -> (Output, Duration) {
    let deadline = Instant::now() + Duration::from_secs(120);
    while !ready() {
        assert!(Instant::now() < deadline, "the run never got going");
        assert!(child.try_wait().unwrap().is_none(), "the run ended before the signal");
        thread::sleep(Duration::from_millis(20));
    }
    let sent = Instant::now();
    assert_eq!(unsafe { libc::kill(child.id() as libc::pid_t, signal) }, 0);
    let output = loop {
        if child.try_wait().unwrap().is_some() {
            break child.wait_with_output().unwrap();
        }
        if sent.elapsed() > Duration::from_secs(30) {
            let _ = child.kill();
            panic!("pincap did not end within 30 s of signal {signal}");
        }
        thread::sleep(Duration::from_millis(20));
    };
    (output, sent.elapsed())
}

/// Processes whose command line is exactly these words.
fn processes_running(words: &[&str]) -> usize {
    let wanted: Vec<u8> = words.iter().flat_map(|word| word.bytes().chain([0])).collect();
    fs::read_dir("/proc")
        .unwrap()
        .filter_map(|entry| fs::read(entry.unwrap().path().join("cmdline")).ok())
        .filter(|line| *line == wanted)
        .count()
}

fn has_deck(build: &Path) -> bool {
    (0..2).any(|worker| fs::read_dir(layout::worker(build, worker)).is_ok_and(|mut entries| entries.any(|entry| entry.unwrap().path().extension().is_some_and(|extension| extension == "sp"))))
}

/// An entry with one record scaled and its checksum made again, as a changed direct run.
fn scale_record(entry: &Path, record: &str, factor: f64) {
    let text = fs::read_to_string(entry).unwrap();
    let body: String = text.lines().filter(|line| !line.starts_with("checksum ")).map(|line| format!("{line}\n")).collect();
    let prefix = format!("{record} = ");
    let line = body.lines().find(|line| line.starts_with(&prefix)).unwrap().to_string();
    let value: f64 = line[prefix.len()..].parse().unwrap();
    let body = body.replace(&format!("{line}\n"), &format!("{prefix}{:e}\n", value * factor));
    let checksum = blake3::hash(body.as_bytes()).to_hex();
    fs::write(entry, format!("{body}checksum {checksum}\n")).unwrap();
}

// one chosen-cell build serves every step, since characterising it takes about two minutes of
// two cores
#[test]
fn a_chosen_cell_run_verifies_leaves_out_a_missing_cell_and_stops_on_a_signal() {
    let folder = tempfile::tempdir().unwrap();
    let build = folder.path().join("build");
    let ours = outputs(&build);

    // characterise names every file it wrote
    let stdout = passed(&pincap(&["characterise", "--cells", CELLS], &build));
    let files = written(&stdout);
    for expected in [ours.library(), ours.misses(), ours.reference_csv(), ours.states_csv(), ours.capacitance_csv(), ours.held_csv(), ours.cv_csv(), ours.characterise_report(), ours.findings_report()] {
        assert!(files.contains(&expected), "{} is not listed", expected.display());
    }
    assert!(files.iter().any(|file| file.starts_with(ours.cv_plots())), "no C-V plot listed");
    let before_verify = cache_entries(&build);

    // a signal during the direct runs ends them and writes nothing
    let stopped = folder.path().join("stopped");
    copy(&build, &stopped);
    let child = command(&["verify", "--cells", CELLS], &stopped).stdout(Stdio::piped()).stderr(Stdio::piped()).spawn().unwrap();
    let (output, took) = interrupt(child, libc::SIGINT, || has_deck(&stopped));
    let message = failed(&output);
    assert!(message.contains("interrupted"), "{message}");
    assert!(took < Duration::from_secs(5), "{took:?}");
    assert!(!outputs(&stopped).verify_report().exists() && !outputs(&stopped).verify_comparisons().exists());
    assert!(!layout::lock(&stopped).exists());

    // a cell with no unseen point fails before any direct run
    let points = folder.path().join("no_nand2.toml");
    let mut kept = String::new();
    for block in fs::read_to_string("tests/cases/unseen_points.toml").unwrap().split("\n[[").skip(1) {
        if !block.contains("sg13g2_nand2_1") {
            kept.push_str(&format!("[[{block}\n"));
        }
    }
    fs::write(&points, &kept).unwrap();
    let message = failed(&pincap(&["verify", "--cells", CELLS, "--points", points.to_str().unwrap()], &build));
    assert!(message.contains("sg13g2_nand2_1 has no unseen point"), "{message}");
    assert_eq!(cache_entries(&build), before_verify);

    // the run's own points, with the others counted
    let stdout = passed(&pincap(&["verify", "--cells", CELLS], &build));
    let mut all = UnseenPoints::read(Path::new("tests/cases/unseen_points.toml")).unwrap();
    all.extend(UnseenPoints::read(Path::new("tests/cases/unseen_points_mux4.toml")).unwrap());
    let (own, outside) = all.of_cells(&["sg13g2_inv_1", "sg13g2_nand2_1"]).unwrap();
    assert!(outside > 0 && !own.is_empty());
    assert!(stdout.contains(&format!("unseen points: {} of these cells; {outside} points of the points files name other cells", own.len())), "{stdout}");
    // the points name no state, so each is checked on every table state of its pin
    let checked: usize = stdout.lines().find_map(|line| line.strip_prefix("checked on ")).and_then(|rest| rest.split_whitespace().next()).and_then(|count| count.parse().ok()).expect("no count of checked tables");
    assert!(checked >= own.len(), "{stdout}");
    assert!(stdout.contains("\nverify PASS\n"), "{stdout}");
    assert_eq!(written(&stdout), vec![ours.verify_report(), ours.verify_comparisons()]);

    // findings of the chosen cells, and the same bytes from a second run on the same build
    let stdout = passed(&pincap(&["findings", "--cells", CELLS], &build));
    assert!(stdout.lines().any(|line| line.starts_with("sg13g2_nand2_1")) && stdout.lines().any(|line| line.starts_with("sg13g2_inv_1")), "{stdout}");
    assert_eq!(written(&stdout).len(), 4);
    let first: Vec<Vec<u8>> = written(&stdout).iter().map(|file| fs::read(file).unwrap()).collect();
    let again = passed(&pincap(&["findings", "--cells", CELLS], &build));
    for (file, bytes) in written(&again).iter().zip(&first) {
        assert!(fs::read(file).unwrap() == *bytes, "a second findings run wrote {} differently", file.display());
    }

    // findings refuse comparisons cut short, naming the file, and read them whole
    let comparisons = fs::read_to_string(ours.verify_comparisons()).unwrap();
    fs::write(ours.verify_comparisons(), &comparisons[..comparisons.len() / 2]).unwrap();
    let message = failed(&pincap(&["findings", "--cells", CELLS], &build));
    assert!(message.contains(&ours.verify_comparisons().display().to_string()) && message.contains("row count"), "{message}");
    fs::write(ours.verify_comparisons(), &comparisons).unwrap();
    passed(&pincap(&["findings", "--cells", CELLS], &build));

    // a signal while OpenSTA runs ends it and leaves the report as it was
    let stub = folder.path().join("stub");
    fs::create_dir_all(&stub).unwrap();
    fs::write(stub.join("sta"), "#!/bin/sh\nexec sleep 61.25\n").unwrap();
    Command::new("chmod").arg("+x").arg(stub.join("sta")).status().unwrap();
    let path = format!("{}:{}", stub.display(), std::env::var("PATH").unwrap());
    let report = fs::read(ours.findings_report()).unwrap();
    for signal in [libc::SIGINT, libc::SIGTERM] {
        let child = command(&["findings", "--cells", CELLS], &build).env("PATH", &path).stdout(Stdio::piped()).stderr(Stdio::piped()).spawn().unwrap();
        let (output, took) = interrupt(child, signal, || processes_running(&["sleep", "61.25"]) > 0);
        let message = failed(&output);
        assert!(message.contains("interrupted, the running sta (OpenSTA) was ended"), "{signal}: {message}");
        assert!(took < Duration::from_secs(5), "{took:?}");
        assert_eq!(processes_running(&["sleep", "61.25"]), 0, "sta still runs after signal {signal}");
        assert_eq!(fs::read(ours.findings_report()).unwrap(), report);
    }

    // one direct run of sg13g2_nand2_1 changed in a copy: the steps through its side states
    // are the only direct decks with a second state's records
    let changed = folder.path().join("changed");
    copy(&build, &changed);
    let direct: Vec<PathBuf> = cache_entries(&build).difference(&before_verify).cloned().collect();
    let states = direct.iter().find(|entry| fs::read_to_string(entry).unwrap().contains("\ncharge_1 = ")).expect("no direct deck of two states");
    scale_record(&changed.join("cache").join(states.file_name().unwrap()), "charge_0", 1.3);
    let library = fs::read_to_string(ours.library()).unwrap();
    let theirs = outputs(&changed);

    // without --leave-out the miss fails the run and the library stays
    let message = failed(&pincap(&["verify", "--cells", CELLS], &changed));
    assert!(message.contains("MISS c_ramp_state sg13g2_nand2_1/"), "{message}");
    assert_eq!(fs::read_to_string(theirs.library()).unwrap(), library);

    // with it the cell is left out and listed, and the other cell is kept as it was
    let stdout = passed(&pincap(&["verify", "--cells", CELLS, "--leave-out"], &changed));
    let row = format!("pincap:liberty:sg13g2_nand2_1/{CORNER}/present  left out by pincap verify --leave-out");
    assert!(stdout.contains(&format!("LEFT OUT {row}")) && stdout.contains("the worst c_ramp_state sg13g2_nand2_1/"), "{stdout}");
    assert!(stdout.contains("verify PASS for the cells kept, with sg13g2_nand2_1 left out"), "{stdout}");
    assert_eq!(fs::read_to_string(theirs.library()).unwrap(), without_cells(&library, &["sg13g2_nand2_1"]).unwrap());
    let misses = fs::read_to_string(theirs.misses()).unwrap();
    assert_eq!(misses.lines().filter(|line| line.starts_with(&row)).count(), 1, "{misses}");
    assert_eq!(written(&stdout), vec![theirs.library(), theirs.misses(), theirs.verify_report(), theirs.verify_comparisons()]);

    // findings read the library that is left
    let stdout = passed(&pincap(&["findings", "--cells", CELLS], &changed));
    assert!(!stdout.lines().any(|line| line.starts_with("sg13g2_nand2_1")) && stdout.lines().any(|line| line.starts_with("sg13g2_inv_1")), "{stdout}");
}
