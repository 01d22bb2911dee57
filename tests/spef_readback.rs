use std::fs;
use std::io::Read;
use std::path::Path;
use std::process::{Command, Stdio};
use std::time::{Duration, Instant};

use pincap::kit::{Kit, KIT_NAME};
use pincap::spef::{self, Chain};
use pincap::wire;

const LIBRARY: &str = "liberty/zante_pincap_typ_1p20V_25C.lib";
// the library capacitance unit, which OpenSTA reports in
const PICOFARAD: f64 = 1e-12;

/// Runs OpenSTA on a script in `directory` and returns its exit status and all its output.
fn run_sta(directory: &Path, script: &str) -> (bool, String) {
    let mut child = Command::new("sta")
        .args(["-no_init", "-no_splash", "-exit", script])
        .current_dir(directory)
        .stdout(Stdio::piped())
        .stderr(Stdio::piped())
        .spawn()
        .expect("sta must be on PATH");

    // Read both pipes on their own threads so that a full stderr cannot stall the run.
    let mut stdout = child.stdout.take().unwrap();
    let mut stderr = child.stderr.take().unwrap();
    let out_reader = std::thread::spawn(move || {
        let mut text = String::new();
        stdout.read_to_string(&mut text).map(|_| text)
    });
    let err_reader = std::thread::spawn(move || {
        let mut text = String::new();
        stderr.read_to_string(&mut text).map(|_| text)
    });

    let start = Instant::now();
    let status = loop {
        if let Some(status) = child.try_wait().unwrap() {
            break status;
        }
        if start.elapsed() > Duration::from_secs(120) {
            child.kill().unwrap();
            child.wait().unwrap();
            panic!("sta {script} timed out after 120 s");
        }
        std::thread::sleep(Duration::from_millis(50));
    };
    let text = out_reader.join().unwrap().unwrap() + &err_reader.join().unwrap().unwrap();
    (status.success(), text)
}

/// The wire capacitance line of `report_net`, as its minimum and maximum.
fn wire_capacitance(report: &str, net: &str) -> (String, f64, f64) {
    let mut lines = report.lines().skip_while(|line| line.trim() != format!("Net {net}"));
    assert!(lines.next().is_some(), "report_net printed no section for {net}:\n{report}");
    let line = lines
        .take_while(|line| !line.trim().is_empty())
        .find(|line| line.trim_start().starts_with("Wire capacitance:"))
        .unwrap_or_else(|| panic!("no wire capacitance line for {net}:\n{report}"));
    let value = line.trim().trim_start_matches("Wire capacitance:").trim();
    // a range when the min and max values differ
    let (low, high) = value.split_once('-').unwrap_or((value, value));
    let parse = |text: &str| -> f64 { text.parse().unwrap_or_else(|_| panic!("unparsed line {line:?}")) };
    (line.to_string(), parse(low), parse(high))
}

#[test]
fn opensta_reads_the_wire_capacitance_of_a_chain() {
    // 200 um of minimum-width Metal2 on every stage output, from the kit's extraction rules
    let root = std::path::PathBuf::from(std::env::var_os("PDK_ROOT").expect("PDK_ROOT must name the folder that holds ihp-sg13g2"));
    let kit = Kit::open(&root, KIT_NAME).unwrap();
    let layers = wire::read_layers(&kit.extraction_rules(), &kit.tech_lef()).unwrap();
    let segment = wire::layer(&layers, "Metal2").unwrap().segment(0.2, 200.0).unwrap();
    let segment_capacitance = segment.capacitance();
    println!("Metal2, 0.2 um by 200 um: {:.4} fF", segment_capacitance * 1e15);

    let chain = Chain { cell: "sg13g2_inv_1".into(), input: "A".into(), output: "Y".into(), stages: 3, ties: Vec::new(), load_copy: false };
    let directory = tempfile::tempdir().unwrap();
    fs::write(directory.path().join("chain.v"), spef::verilog(&chain).unwrap()).unwrap();
    let parasitics = spef::write(&chain, segment_capacitance).unwrap();
    fs::write(directory.path().join("chain.spef"), &parasitics).unwrap();
    println!("chain.spef\n{parasitics}");

    let library = Path::new(env!("CARGO_MANIFEST_DIR")).join(LIBRARY);
    assert!(library.is_file(), "{} is missing", library.display());
    let script = format!(
        "read_liberty {{{}}}\n\
         read_verilog chain.v\n\
         link_design chain\n\
         read_spef chain.spef\n\
         report_net -digits 6 n2\n\
         report_parasitic_annotation\n",
        library.display()
    );
    fs::write(directory.path().join("readback.tcl"), &script).unwrap();
    println!("sta -no_init -no_splash -exit readback.tcl\n{script}");

    let (success, output) = run_sta(directory.path(), "readback.tcl");
    assert!(success, "sta failed:\n{output}");
    for line in output.lines() {
        let lower = line.to_lowercase();
        assert!(!lower.contains("warning") && !lower.contains("error"), "sta printed {line:?}:\n{output}");
    }

    // loads outside the parasitic network would shift the wire capacitance
    assert!(
        output.lines().any(|line| line.trim() == "Found 0 partially unannotated drivers."),
        "some stage nets are only partly annotated:\n{output}"
    );

    let (line, low, high) = wire_capacitance(&output, "n2");
    println!("reported: {}", line.trim());
    let expected = segment_capacitance / PICOFARAD;
    for value in [low, high] {
        assert!(
            ((value - expected) / expected).abs() < 1e-3,
            "n2 wire capacitance {value} pF against {expected} pF in {line:?}"
        );
    }
}

// the opened ring: tied side inputs and a load copy after the last stage, whose output is left
// open; every stage drives an annotated net, and only the break, the ties and that open output
// are left without parasitics
#[test]
fn opensta_reads_the_opened_ring_with_every_stage_net_annotated() {
    let chain = Chain {
        cell: "sg13g2_nor3_2".into(),
        input: "B".into(),
        output: "Y".into(),
        stages: 3,
        ties: vec![("A".into(), false), ("C".into(), false)],
        load_copy: true,
    };
    let directory = tempfile::tempdir().unwrap();
    fs::write(directory.path().join("chain.v"), spef::verilog(&chain).unwrap()).unwrap();
    fs::write(directory.path().join("chain.spef"), spef::write(&chain, 1.9531e-15).unwrap()).unwrap();
    let library = Path::new(env!("CARGO_MANIFEST_DIR")).join(LIBRARY);
    let script = format!(
        "read_liberty {{{}}}\n\
         read_verilog chain.v\n\
         link_design chain\n\
         read_spef chain.spef\n\
         report_net -digits 6 out\n\
         report_parasitic_annotation -report_unannotated\n",
        library.display()
    );
    fs::write(directory.path().join("readback.tcl"), &script).unwrap();
    let (success, output) = run_sta(directory.path(), "readback.tcl");
    println!("{output}");
    assert!(success, "sta failed:\n{output}");
    for line in output.lines() {
        let lower = line.to_lowercase();
        assert!(!lower.contains("warning") && !lower.contains("error"), "sta printed {line:?}:\n{output}");
    }
    assert!(output.lines().any(|line| line.trim() == "Found 0 partially unannotated drivers."), "{output}");
    assert!(output.lines().any(|line| line.trim() == "Found 3 unannotated drivers."), "{output}");
    let unannotated: Vec<&str> = output
        .lines()
        .map(str::trim)
        .skip_while(|line| *line != "Found 3 unannotated drivers.")
        .skip(1)
        .take_while(|line| !line.starts_with("Found"))
        .collect();
    assert_eq!(unannotated, ["in", "tie0", "x3/Y"], "{output}");
    let (line, low, high) = wire_capacitance(&output, "out");
    assert!(((low - 1.9531e-3) / 1.9531e-3).abs() < 1e-3 && low == high, "{line}");
}
