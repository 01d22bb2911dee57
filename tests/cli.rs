use std::fs;
use std::process::{Command, Output, Stdio};

use pincap::layout;

fn pincap(arguments: &[&str], build: &std::path::Path) -> Output {
    Command::new(env!("CARGO_BIN_EXE_pincap"))
        .args(arguments)
        .arg("--build")
        .arg(build)
        .stdin(Stdio::null())
        .output()
        .unwrap()
}

fn refused(output: &Output) -> String {
    let stderr = String::from_utf8_lossy(&output.stderr).to_string();
    assert!(!output.status.success(), "exit 0 with {stderr}");
    assert!(!stderr.contains("panicked"), "{stderr}");
    stderr
}

#[test]
fn empty_duplicate_and_unknown_cells_are_quoted() {
    let build = tempfile::tempdir().unwrap();
    let message = refused(&pincap(&["characterise", "--cells", "sg13g2_inv_1,,sg13g2_nand2_1"], build.path()));
    assert!(message.contains("\"sg13g2_inv_1,,sg13g2_nand2_1\" holds an empty entry"), "{message}");
    let message = refused(&pincap(&["characterise", "--cells", "sg13g2_inv_1,sg13g2_inv_1"], build.path()));
    assert!(message.contains("names \"sg13g2_inv_1\" twice"), "{message}");
    let message = refused(&pincap(&["characterise", "--cells", "sg13g2_nothere_1"], build.path()));
    assert!(message.contains("\"sg13g2_nothere_1\""), "{message}");
}

#[test]
fn more_workers_than_cores_or_none_are_refused() {
    let build = tempfile::tempdir().unwrap();
    let cores = std::thread::available_parallelism().unwrap().get();
    let above = (cores + 1).to_string();
    let message = refused(&pincap(&["characterise", "--jobs", &above, "--cells", "sg13g2_nothere_1"], build.path()));
    assert!(message.contains(&format!("--jobs {above} exceeds the {cores} cores")), "{message}");
    let message = refused(&pincap(&["verify", "--jobs", "1000"], build.path()));
    assert!(message.contains("--jobs 1000"), "{message}");
    let message = refused(&pincap(&["characterise", "--jobs", "0"], build.path()));
    assert!(message.contains("--jobs 0"), "{message}");

    // as many workers as cores get past the check, to the unknown cell
    let message = refused(&pincap(&["characterise", "--jobs", &cores.to_string(), "--cells", "sg13g2_nothere_1"], build.path()));
    assert!(message.contains("\"sg13g2_nothere_1\""), "{message}");
}

#[test]
fn a_build_folder_in_use_is_refused_and_a_stale_lock_taken_over() {
    let build = tempfile::tempdir().unwrap();
    let lock = layout::lock(build.path());

    // this test process is alive, so its id holds the folder
    fs::write(&lock, format!("{}\n", std::process::id())).unwrap();
    let message = refused(&pincap(&["characterise", "--cells", "sg13g2_nothere_1"], build.path()));
    assert!(message.contains(&build.path().display().to_string()) && message.contains(&format!("process {}", std::process::id())), "{message}");
    assert!(lock.exists());

    // above Linux's largest process id, so no process holds it
    fs::write(&lock, "4194305\n").unwrap();
    let message = refused(&pincap(&["characterise", "--cells", "sg13g2_nothere_1"], build.path()));
    assert!(message.contains("took over the lock") && message.contains("\"sg13g2_nothere_1\""), "{message}");
    assert!(!lock.exists(), "the lock must go when the run ends");
}

#[test]
fn a_closed_standard_output_is_an_error_not_a_panic() {
    let output = Command::new(env!("CARGO_BIN_EXE_pincap"))
        .args(["wire", "--layer", "Metal2", "--width", "0.2", "--length", "50"])
        .stdout(fs::OpenOptions::new().write(true).open("/dev/full").unwrap())
        .output()
        .unwrap();
    let message = refused(&output);
    assert!(message.contains("cannot write to standard output"), "{message}");
}
