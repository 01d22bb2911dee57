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

/// A folder of links to the named tools only, to stand for PATH.
fn path_with(tools: &[&str]) -> tempfile::TempDir {
    let folder = tempfile::tempdir().unwrap();
    for tool in tools {
        let found = std::env::split_paths(&std::env::var_os("PATH").unwrap()).map(|path| path.join(tool)).find(|path| path.is_file()).unwrap_or_else(|| panic!("{tool} is not on PATH"));
        std::os::unix::fs::symlink(found, folder.path().join(tool)).unwrap();
    }
    folder
}

fn characterise_with_tools(cell: &str, build: &std::path::Path, tools: &[&str]) -> Output {
    let path = path_with(tools);
    Command::new(env!("CARGO_BIN_EXE_pincap"))
        .args(["characterise", "--cells", cell, "--build"])
        .arg(build)
        .env("PATH", path.path())
        .stdin(Stdio::null())
        .output()
        .unwrap()
}

#[test]
fn characterise_without_sta_stops_before_it_simulates() {
    let build = tempfile::tempdir().unwrap();
    let message = refused(&characterise_with_tools("sg13g2_inv_1", build.path(), &["ngspice"]));
    assert!(message.contains("needs OpenSTA, so nothing was simulated: cannot run sta (OpenSTA)"), "{message}");
    assert!(!layout::cache(build.path()).exists() && !layout::runs(build.path()).exists(), "something was simulated");

    // with sta on PATH the run gets past the check, to the unknown cell
    let message = refused(&characterise_with_tools("sg13g2_nothere_1", build.path(), &["ngspice", "sta"]));
    assert!(message.contains("\"sg13g2_nothere_1\"") && !message.contains("sta"), "{message}");
}

#[test]
fn a_chosen_cell_folder_is_held_by_the_lock_of_its_build_folder() {
    let build = tempfile::tempdir().unwrap();
    let lock = layout::lock(build.path());
    fs::write(&lock, format!("{}\n", std::process::id())).unwrap();
    let chosen = build.path().join("cells/sg13g2_inv_1+sg13g2_nand2_1");
    for arguments in [vec!["verify", "--cells", "sg13g2_inv_1,sg13g2_nand2_1"], vec!["findings", "--cells", "sg13g2_inv_1,sg13g2_nand2_1"]] {
        let message = refused(&pincap(&arguments, build.path()));
        assert!(message.contains(&format!("in use by pincap process {}", std::process::id())), "{message}");
    }
    for command in ["verify", "findings", "characterise"] {
        let message = refused(&pincap(&[command], &chosen));
        assert!(message.contains(&format!("in use by pincap process {}", std::process::id())) && message.contains(&lock.display().to_string()), "{command}: {message}");
    }
    assert!(!layout::lock(&chosen).exists());

    // the lock of another build folder holds nothing here: the run goes on to the missing library
    let other = tempfile::tempdir().unwrap();
    let message = refused(&pincap(&["verify"], &other.path().join("cells/sg13g2_inv_1")));
    assert!(message.contains("cannot read the written library"), "{message}");
    assert!(lock.exists());
}

#[test]
fn wire_refuses_a_length_or_width_that_is_not_finite_and_takes_a_long_one() {
    let wire = |width: &str, length: &str| {
        Command::new(env!("CARGO_BIN_EXE_pincap")).args(["wire", "--layer", "Metal2", "--width", width, "--length", length]).stdin(Stdio::null()).output().unwrap()
    };
    for (width, length) in [("0.2", "inf"), ("inf", "50"), ("0.2", "NaN")] {
        let message = refused(&wire(width, length));
        assert!(message.contains("finite"), "{width} {length}: {message}");
    }
    for length in ["1e6", "1e300"] {
        let output = wire("0.2", length);
        let text = String::from_utf8_lossy(&output.stdout).to_string();
        assert!(output.status.success(), "{length}: {}", String::from_utf8_lossy(&output.stderr));
        let longest = text.split(|c: char| !c.is_ascii_digit()).map(str::len).max().unwrap();
        assert!(longest <= 12 && text.contains("total"), "{length}: {text}");
    }
}
