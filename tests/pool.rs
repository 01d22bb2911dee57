mod common;

use std::fs;
use std::path::{Path, PathBuf};
use std::sync::OnceLock;

use common::{job, kit_root, rc_job as rc, sim_env};
use pincap::layout;
use pincap::pool::{deck_kind, records_from_log, Job, Pool, PoolStats, SimEnv};

// every test calls kit() before it starts ngspice, so the caller environment is
// changed once and before any child process exists
fn kit() -> SimEnv {
    static ROOT: OnceLock<PathBuf> = OnceLock::new();
    let root = ROOT.get_or_init(|| {
        let root = kit_root();
        std::env::set_var("PDK", "sky130A");
        std::env::set_var("PDK_ROOT", std::env::temp_dir().join("nokit"));
        root
    });
    sim_env(root)
}

// step response of the test decks, with the input crossing half swing at 10.0005 ps
fn rc_expected(tau: f64) -> (f64, f64) {
    (
        tau * 2f64.ln(),
        1.2 * (1.0 - (-(40e-12 - 10.0005e-12) / tau).exp()),
    )
}

fn assert_close(actual: f64, expected: f64, what: &str) {
    assert!(
        ((actual - expected) / expected).abs() < 1e-3,
        "{what}: {actual:e} against {expected:e}"
    );
}

fn run_folders_empty(build: &Path) -> bool {
    fs::read_dir(layout::runs(build)).unwrap().all(|worker| {
        fs::read_dir(worker.unwrap().path())
            .unwrap()
            .next()
            .is_none()
    })
}

#[test]
fn two_workers_return_results_in_job_order() {
    let build = tempfile::tempdir().unwrap();
    let pool = Pool::new(2, build.path(), kit()).unwrap();
    let results = pool
        .run(&[rc("fast", "rc_fast.sp"), rc("slow", "rc_slow.sp")])
        .unwrap();
    assert_eq!(
        pool.stats(),
        PoolStats {
            simulated: 2,
            hits: 0,
            garbled: 0
        }
    );

    let (fast, slow) = (rc_expected(10e-12), rc_expected(20e-12));
    assert_close(results[0]["t_half"], fast.0, "fast t_half");
    assert_close(results[0]["v_late"], fast.1, "fast v_late");
    assert_close(results[1]["t_half"], slow.0, "slow t_half");
    assert_close(results[1]["v_late"], slow.1, "slow v_late");
    assert!(run_folders_empty(build.path()));

    let build = tempfile::tempdir().unwrap();
    let pool = Pool::new(2, build.path(), kit()).unwrap();
    let swapped = pool
        .run(&[rc("slow", "rc_slow.sp"), rc("fast", "rc_fast.sp")])
        .unwrap();
    assert_eq!(pool.stats().simulated, 2);
    assert_eq!(swapped, vec![results[1].clone(), results[0].clone()]);
}

#[test]
fn second_run_is_a_cache_hit() {
    let build = tempfile::tempdir().unwrap();
    let pool = Pool::new(1, build.path(), kit()).unwrap();
    let first = pool.run(&[rc("fast", "rc_fast.sp")]).unwrap();
    let second = pool.run(&[rc("fast", "rc_fast.sp")]).unwrap();
    assert_eq!(
        pool.stats(),
        PoolStats {
            simulated: 1,
            hits: 1,
            garbled: 0
        }
    );
    assert_eq!(first, second);

    // a fresh pool on the same build folder finds the entry too
    let again = Pool::new(1, build.path(), kit()).unwrap();
    assert_eq!(again.run(&[rc("renamed", "rc_fast.sp")]).unwrap(), first);
    assert_eq!(
        again.stats(),
        PoolStats {
            simulated: 0,
            hits: 1,
            garbled: 0
        }
    );
}

#[test]
fn kit_models_load_whatever_the_caller_pdk() {
    let env = kit();
    assert_eq!(std::env::var("PDK").unwrap(), "sky130A");
    let build = tempfile::tempdir().unwrap();
    let pool = Pool::new(1, build.path(), env).unwrap();
    let results = pool
        .run(&[job("nmos_on", "nmos_on.sp", &["i_on"])])
        .unwrap();
    let current = results[0]["i_on"];
    assert!(current > 1e-4 && current < 1e-3, "i_on = {current:e}");
}

// a record the caller may run again is left out when its meas fails, and only then: another
// failed meas, an unplanned may-fail record or a syntax error still fail the job
#[test]
fn a_measurement_allowed_to_fail_is_left_out_and_cached_so() {
    let build = tempfile::tempdir().unwrap();
    let pool = Pool::new(1, build.path(), kit()).unwrap();
    let allowed = Job { may_fail: vec!["t_second".to_string()], ..job("second_edge", "meas_fails.sp", &["t_half", "t_second"]) };
    let records = pool.run(std::slice::from_ref(&allowed)).unwrap();
    assert!(records[0].contains_key("t_half") && !records[0].contains_key("t_second"), "{:?}", records[0]);
    // the entry is read back from the cache without the failed record
    let again = pool.run(std::slice::from_ref(&allowed)).unwrap();
    assert_eq!(again, records);
    assert_eq!(pool.stats().simulated, 1);

    let other = Job { may_fail: vec!["t_half".to_string()], ..job("second_edge_other", "meas_fails.sp", &["t_half", "t_second"]) };
    let message = format!("{:#}", pool.run(&[other]).unwrap_err());
    assert!(message.contains("t_second failed"), "{message}");
    let unplanned = Job { may_fail: vec!["t_third".to_string()], ..job("second_edge_unplanned", "meas_fails.sp", &["t_half", "t_second"]) };
    assert!(format!("{:#}", pool.run(&[unplanned]).unwrap_err()).contains("does not plan"));
    let broken = Job { may_fail: vec!["t_half".to_string(), "v_late".to_string()], ..rc("bad_resistor", "syntax_error.sp") };
    assert!(pool.run(&[broken]).is_err());
}

#[test]
fn failed_measurement_fails_the_job_and_keeps_its_log() {
    let build = tempfile::tempdir().unwrap();
    let pool = Pool::new(2, build.path(), kit()).unwrap();
    let jobs = [
        job("second_edge", "meas_fails.sp", &["t_half", "t_second"]),
        rc("fast", "rc_fast.sp"),
        rc("bad_resistor", "syntax_error.sp"),
    ];
    let message = format!("{:#}", pool.run(&jobs).unwrap_err());
    assert!(message.contains("2 of 3 jobs failed"), "{message}");
    assert!(
        message.contains("second_edge: t_second failed"),
        "{message}"
    );
    assert!(
        message.contains("bad_resistor: ngspice: Warning: 'r2 out' is not a valid"),
        "{message}"
    );
    assert!(
        message.contains(&layout::failed(build.path()).display().to_string()),
        "{message}"
    );
    assert_eq!(pool.stats().simulated, 3);

    let failed = layout::failed(build.path());
    let log = fs::read_to_string(failed.join("second_edge.log")).unwrap();
    assert!(log.contains("t_second") && log.contains("failed!"), "{log}");
    assert_eq!(
        fs::read_to_string(failed.join("second_edge.sp")).unwrap(),
        jobs[0].deck
    );
    assert!(failed.join("bad_resistor.log").is_file());
    assert!(!failed.join("fast.log").exists());
    assert!(run_folders_empty(build.path()));

    // the good job still went into the cache
    pool.run(&[rc("fast", "rc_fast.sp")]).unwrap();
    assert_eq!(
        pool.stats(),
        PoolStats {
            simulated: 3,
            hits: 1,
            garbled: 0
        }
    );
}

#[test]
fn fewer_records_than_planned_fails() {
    let build = tempfile::tempdir().unwrap();
    let pool = Pool::new(1, build.path(), kit()).unwrap();
    let error = pool
        .run(&[job("fast", "rc_fast.sp", &["t_half", "v_late", "t_full"])])
        .unwrap_err();
    assert!(
        format!("{error:#}").contains("fast: t_full is missing"),
        "{error:#}"
    );
    assert!(layout::failed(build.path()).join("fast.log").is_file());

    // once the plan matches the deck the failed files go away
    pool.run(&[rc("fast", "rc_fast.sp")]).unwrap();
    assert!(!layout::failed(build.path()).join("fast.log").exists());
}

#[test]
fn syntax_error_fails_though_every_record_prints() {
    let build = tempfile::tempdir().unwrap();
    let pool = Pool::new(1, build.path(), kit()).unwrap();
    let error = pool
        .run(&[rc("bad_resistor", "syntax_error.sp")])
        .unwrap_err();
    assert!(
        format!("{error:#}").contains("is not a valid resistor instance line"),
        "{error:#}"
    );
}

#[test]
fn non_zero_exit_fails_though_every_record_prints() {
    let build = tempfile::tempdir().unwrap();
    let pool = Pool::new(1, build.path(), kit()).unwrap();
    let error = pool.run(&[rc("quits", "exit_status.sp")]).unwrap_err();
    assert!(
        format!("{error:#}").contains("quits: ngspice exited with status 3"),
        "{error:#}"
    );
}

#[test]
fn missing_model_file_fails_before_simulation() {
    let build = tempfile::tempdir().unwrap();
    let pool = Pool::new(1, build.path(), kit()).unwrap();
    let error = pool
        .run(&[job("no_load", "missing_include.sp", &["v_late"])])
        .unwrap_err();
    assert!(
        format!("{error:#}").contains("nothere_load.lib"),
        "{error:#}"
    );
    assert_eq!(pool.stats().simulated, 0);
    assert!(layout::failed(build.path()).join("no_load.sp").is_file());
}

#[test]
fn bad_setup_and_bad_jobs_are_refused() {
    let build = tempfile::tempdir().unwrap();
    assert!(Pool::new(0, build.path(), kit()).is_err());

    let mut env = kit();
    env.spiceinit = build.path().join("absent.spiceinit");
    let error = Pool::new(1, build.path(), env).err().unwrap();
    assert!(
        format!("{error:#}").contains("absent.spiceinit"),
        "{error:#}"
    );

    let pool = Pool::new(1, build.path(), kit()).unwrap();
    let good = rc("fast", "rc_fast.sp");
    let refused = [
        Job {
            name: "../fast".to_string(),
            ..good.clone()
        },
        Job {
            name: String::new(),
            ..good.clone()
        },
        Job {
            records: Vec::new(),
            ..good.clone()
        },
        Job {
            records: vec!["t_half".to_string(), "T_HALF".to_string()],
            ..good.clone()
        },
        Job {
            records: vec!["t half".to_string()],
            ..good.clone()
        },
    ];
    for bad in refused {
        assert!(
            pool.run(std::slice::from_ref(&bad)).is_err(),
            "{:?} {:?}",
            bad.name,
            bad.records
        );
    }
    assert!(pool.run(&[good.clone(), good.clone()]).is_err());
    assert_eq!(pool.stats().simulated, 0);
    assert!(pool.run(&[]).unwrap().is_empty());
}

fn planned(names: &[&str]) -> Vec<String> {
    names.iter().map(|name| name.to_string()).collect()
}

#[test]
fn log_records_as_ngspice_prints_them() {
    let log = "Circuit: nldm sg13g2_inv_1 a fall, error free\n\
               Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n \
               Reference value :  0.00000e+00\r\
               d_0                 =  1.805357e-11 targ=  8.355357e-11 trig=  6.550000e-11\n\
               x_3 = 5.263674e-15\n\
               unplanned = nan\n\
               Error: measure  aux_0  trig(TARG) : out of interval\n \
               meas tran aux_0 trig v(a) val=0.6 rise=2 targ v(y) val=0.6 fall=1 failed!\n";
    let records = records_from_log(log, &planned(&["D_0", "x_3"])).unwrap();
    assert_eq!(records["D_0"], 1.805357e-11);
    assert_eq!(records["x_3"], 5.263674e-15);
    assert_eq!(records.len(), 2);
}

#[test]
fn log_failures_are_reported() {
    let plan = planned(&["d_0", "x_0"]);
    let good = "d_0 = 1.5e-11\nx_0 = 2.5e-15\n";
    assert!(records_from_log(good, &plan).is_ok());

    let cases = [
        ("d_0 = 1.5e-11\n", "x_0 is missing"),
        (
            "d_0 = 1.5e-11\n meas tran x_0 find v(zz) at=5p failed!\n",
            "x_0 failed",
        ),
        (
            "d_0 = 1.5e-11\nError: measure  x_0  trig(TARG) : out of interval\n \
             meas tran x_0 trig v(a) val=0.6 rise=1 targ v(y) val=0.6 fall=1 failed!\n",
            "x_0 failed",
        ),
        ("d_0 = 1.5e-11\nx_0 = inf\n", "x_0 is not finite"),
        (
            "d_0 = 1.5e-11\nx_0 = 0.000000e+00,1.000000e+00 junk\n",
            "x_0 is not a number",
        ),
        ("d_0 = 1.5e-11\nx_0 = \n", "x_0 is not a number"),
        (
            &format!("{good}Error: no such vector as v(zz).\n"),
            "no such vector",
        ),
        (
            &format!("{good}Error: argument out of range for divide\n"),
            "out of range for divide",
        ),
        (
            &format!("{good}doAnalyses: TRAN:  Timestep too small; time = 1e-10\n"),
            "Timestep too small",
        ),
        (
            &format!("{good}Warning: singular matrix:  check node b\n"),
            "singular matrix",
        ),
        (
            &format!("{good}Error: unknown subckt: x1 in out foo\n"),
            "unknown subckt",
        ),
        (
            &format!("{good}frobnicate: no such command available in ngspice\n"),
            "no such command",
        ),
        (
            &format!("{good}Transient op failed!\n"),
            "Transient op failed",
        ),
        ("", "d_0 is missing"),
    ];
    for (log, reason) in cases {
        let reasons = records_from_log(log, &plan).unwrap_err();
        assert!(
            reasons.iter().any(|text| text.contains(reason)),
            "{log:?}: {reasons:?}"
        );
    }
}

#[test]
fn repeated_record_must_agree_within_its_printed_digits() {
    let plan = planned(&["x_3"]);
    let meas = "x_3                 =  7.44265e-16 from=  0.00000e+00 to=  3.00000e-10\n";
    let print = "x_3 = 7.442652e-16\n";
    for log in [format!("{meas}{print}"), format!("{print}{meas}")] {
        assert_eq!(
            records_from_log(&log, &plan).unwrap()["x_3"],
            7.442652e-16,
            "{log}"
        );
    }

    // half a digit of each printing apart, then just past it
    let edge = "x_3 = 7.442655e-16\n";
    let past = "x_3 = 7.442656e-16\n";
    for log in [format!("{meas}{edge}"), format!("{edge}{meas}")] {
        assert_eq!(
            records_from_log(&log, &plan).unwrap()["x_3"],
            7.442655e-16,
            "{log}"
        );
    }
    for log in [format!("{meas}{past}"), format!("{past}{meas}")] {
        let reasons = records_from_log(&log, &plan).unwrap_err();
        assert!(
            reasons[0].contains("printed twice with different values"),
            "{reasons:?}"
        );
    }
}

#[test]
fn deck_kinds_are_the_words_before_the_cell() {
    assert_eq!(deck_kind("c_held_sg13g2_nor3_2_C_rise_00"), "c_held");
    assert_eq!(deck_kind("nldm_sg13g2_inv_1_A_rise_x_grid1"), "nldm");
    assert_eq!(deck_kind("reference_chain"), "reference");
    assert_eq!(deck_kind("rc"), "rc");
}
