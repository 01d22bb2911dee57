mod common;

use std::fs;
use std::os::unix::fs::PermissionsExt;
use std::path::{Path, PathBuf};
use std::sync::{Mutex, MutexGuard};

use common::{cases, kit_root, rc_job, sg13g2};
use pincap::cache::{
    model_closure, parse_value, sourcepath_from_spiceinit, Cache, Lookup, Records,
};
use pincap::layout;
use pincap::pool::{Pool, PoolStats};

// one test points PATH at another ngspice, so every test that starts ngspice holds this
fn ngspice_lock() -> MutexGuard<'static, ()> {
    static LOCK: Mutex<()> = Mutex::new(());
    LOCK.lock().unwrap_or_else(|poisoned| poisoned.into_inner())
}

// entry lines with a checksum line that matches them
fn sealed(body: &str) -> String {
    format!(
        "{body}checksum {}\n",
        blake3::hash(body.as_bytes()).to_hex()
    )
}

fn unsealed(entry: &str) -> String {
    let end = entry.trim_end_matches('\n').rfind('\n').unwrap();
    entry[..end + 1].to_string()
}

fn entries(build: &Path) -> Vec<PathBuf> {
    let mut paths: Vec<PathBuf> = fs::read_dir(layout::cache(build))
        .unwrap()
        .map(|entry| entry.unwrap().path())
        .collect();
    paths.sort();
    paths
}

fn copy_tree(from: &Path, to: &Path) {
    fs::create_dir_all(to).unwrap();
    for entry in fs::read_dir(from).unwrap() {
        let entry = entry.unwrap();
        let target = to.join(entry.file_name());
        if entry.file_type().unwrap().is_dir() {
            copy_tree(&entry.path(), &target);
        } else {
            fs::copy(entry.path(), &target).unwrap();
        }
    }
}

// test kit copied to a temporary PDK_ROOT
struct TestKit {
    _root: tempfile::TempDir,
    pdk_root: PathBuf,
    spiceinit: String,
    sourcepath: Vec<PathBuf>,
}

impl TestKit {
    fn new() -> TestKit {
        let root = tempfile::tempdir().unwrap();
        let pdk_root = root.path().to_path_buf();
        copy_tree(&cases().join("cache/nokit"), &pdk_root.join("nokit"));
        let spiceinit = fs::read_to_string(pdk_root.join("nokit/spiceinit")).unwrap();
        let sourcepath = sourcepath_from_spiceinit(&spiceinit, &pdk_root, "nokit");
        TestKit {
            _root: root,
            pdk_root,
            spiceinit,
            sourcepath,
        }
    }

    fn file(&self, relative: &str) -> PathBuf {
        fs::canonicalize(self.pdk_root.join("nokit").join(relative)).unwrap()
    }

    fn cache(&self, dir: PathBuf, version: &str) -> Cache {
        Cache::new(
            dir,
            version.to_string(),
            "0".repeat(64),
            self.spiceinit.clone().into_bytes(),
            self.sourcepath.clone(),
            self.pdk_root.clone(),
            "nokit".to_string(),
        )
    }
}

// a cache with no kit, for entry tests that compute no key
fn bare_cache(dir: &Path) -> Cache {
    Cache::new(dir.to_path_buf(), String::new(), String::new(), Vec::new(), Vec::new(), PathBuf::new(), String::new())
}

const TT_DECK: &str = "diode corner test\n.lib corner.lib tt\nd1 a 0 dleaf\n.end\n";

#[test]
fn sourcepath_of_the_kit() {
    let root = kit_root();
    let text = fs::read_to_string(root.join("ihp-sg13g2/libs.tech/ngspice/.spiceinit")).unwrap();
    let folders = sourcepath_from_spiceinit(&text, &root, "ihp-sg13g2");
    assert_eq!(
        folders,
        vec![
            root.join("ihp-sg13g2/libs.tech/ngspice/models"),
            root.join("ihp-sg13g2/libs.ref/sg13g2_stdcell/spice"),
            root.join("ihp-sg13g2/libs.ref/sg13g2_io/spice"),
        ]
    );
}

#[test]
fn sourcepath_appends_and_replaces() {
    let root = Path::new("/kits");
    let text = "setcs sourcepath = ( /a $PDK_ROOT/$PDK )\n\
                * setcs sourcepath = ( /commented )\n\
                set sourcepath = ( /c $sourcepath )\n";
    let folders = sourcepath_from_spiceinit(text, root, "nokit");
    assert_eq!(
        folders,
        vec![
            PathBuf::from("/c"),
            PathBuf::from("/a"),
            PathBuf::from("/kits/nokit")
        ]
    );

    let replaced = format!("{text}setcs sourcepath = ( /d )\n");
    assert_eq!(
        sourcepath_from_spiceinit(&replaced, root, "nokit"),
        vec![PathBuf::from("/d")]
    );
    assert!(sourcepath_from_spiceinit("", root, "nokit").is_empty());
}

#[test]
fn closure_through_the_kit() {
    let root = kit_root();
    let spiceinit =
        fs::read_to_string(root.join("ihp-sg13g2/libs.tech/ngspice/.spiceinit")).unwrap();
    let sourcepath = sourcepath_from_spiceinit(&spiceinit, &root, "ihp-sg13g2");
    let deck = "nldm sg13g2_inv_1 A fall\n.lib cornerMOSlv.lib mos_tt\n.end\n";
    let closure = model_closure(deck, &spiceinit, &sourcepath, &root, "ihp-sg13g2").unwrap();

    let names: Vec<String> = closure
        .iter()
        .map(|path| path.file_name().unwrap().to_string_lossy().into_owned())
        .collect();
    for expected in [
        "cornerMOSlv.lib",
        "sg13g2_moslv_mod.lib",
        "sg13g2_moslv_parm.lib",
        "psp103.osdi",
    ] {
        assert!(
            names.iter().any(|name| name == expected),
            "{expected} missing from {names:?}"
        );
    }
    assert!(
        names.iter().all(|name| !name.starts_with("sg13g2_moshv")),
        "{names:?}"
    );
}

#[test]
fn closure_follows_every_section_and_level() {
    let kit = TestKit::new();
    let closure = model_closure(
        TT_DECK,
        &kit.spiceinit,
        &kit.sourcepath,
        &kit.pdk_root,
        "nokit",
    )
    .unwrap();
    let mut expected = vec![
        kit.file("models/corner.lib"),
        kit.file("models/sub/mid.lib"),
        kit.file("models/sub/leaf.mod"),
        kit.file("models/sub/ss.mod"),
        kit.file("osdi/dev.osdi"),
    ];
    expected.sort();
    assert_eq!(closure, expected);

    // title line and comments name no file
    let deck = ".include gone_title.lib\n* .include gone_comment.lib\nr1 a 0 1k $ load\n.end\n";
    let closure = model_closure(
        deck,
        &kit.spiceinit,
        &kit.sourcepath,
        &kit.pdk_root,
        "nokit",
    )
    .unwrap();
    assert_eq!(closure, vec![kit.file("osdi/dev.osdi")]);
}

#[test]
fn closure_reads_indented_directives_in_any_case() {
    let kit = TestKit::new();
    let deck = "indented directives\n\t.Include 'sub/leaf.mod'\n  Pre_Osdi sub/ss.mod\n\
                x.include gone.lib\n+ .include gone.lib\n.end\n";
    let closure = model_closure(
        deck,
        &kit.spiceinit,
        &kit.sourcepath,
        &kit.pdk_root,
        "nokit",
    )
    .unwrap();
    let mut expected = vec![
        kit.file("models/sub/leaf.mod"),
        kit.file("models/sub/ss.mod"),
        kit.file("osdi/dev.osdi"),
    ];
    expected.sort();
    assert_eq!(closure, expected);
}

#[test]
fn one_byte_in_the_innermost_file_changes_the_key() {
    let kit = TestKit::new();
    let store = tempfile::tempdir().unwrap();
    let cache = kit.cache(
        store.path().to_path_buf(),
        "** ngspice-45 : Circuit level simulation program",
    );
    let original = cache.key(TT_DECK).unwrap();
    assert_eq!(original.len(), 64);
    assert_eq!(cache.key(TT_DECK).unwrap(), original);

    let leaf = kit.pdk_root.join("nokit/models/sub/leaf.mod");
    let mut bytes = fs::read(&leaf).unwrap();
    let last = bytes.len() - 2;
    bytes[last] ^= 1;
    fs::write(&leaf, &bytes).unwrap();
    assert_ne!(cache.key(TT_DECK).unwrap(), original);

    bytes[last] ^= 1;
    fs::write(&leaf, &bytes).unwrap();
    assert_eq!(cache.key(TT_DECK).unwrap(), original);
}

#[test]
fn key_covers_deck_spiceinit_version_and_binary() {
    let kit = TestKit::new();
    let store = tempfile::tempdir().unwrap();
    let cache = kit.cache(
        store.path().to_path_buf(),
        "** ngspice-45 : Circuit level simulation program",
    );
    let original = cache.key(TT_DECK).unwrap();

    let other_version = kit.cache(
        store.path().to_path_buf(),
        "** ngspice-44 : Circuit level simulation program",
    );
    assert_ne!(other_version.key(TT_DECK).unwrap(), original);
    let other_binary = Cache::new(
        store.path().to_path_buf(),
        "** ngspice-45 : Circuit level simulation program".to_string(),
        "1".repeat(64),
        kit.spiceinit.clone().into_bytes(),
        kit.sourcepath.clone(),
        kit.pdk_root.clone(),
        "nokit".to_string(),
    );
    assert_ne!(other_binary.key(TT_DECK).unwrap(), original);
    assert_ne!(
        cache.key(&TT_DECK.replace("d1 a 0", "d1 b 0")).unwrap(),
        original
    );

    // moving text from the deck into the .spiceinit still changes the key
    let moved = Cache::new(
        store.path().to_path_buf(),
        "** ngspice-45 : Circuit level simulation program".to_string(),
        "0".repeat(64),
        format!("\n{}", kit.spiceinit).into_bytes(),
        kit.sourcepath.clone(),
        kit.pdk_root.clone(),
        "nokit".to_string(),
    );
    assert_ne!(moved.key(TT_DECK.trim_end_matches('\n')).unwrap(), original);
}

#[test]
fn missing_file_is_an_error_that_names_it() {
    let kit = TestKit::new();
    let store = tempfile::tempdir().unwrap();
    let cache = kit.cache(store.path().to_path_buf(), "ngspice-45");

    let error = cache
        .key("missing include\n.include gone.lib\n.end\n")
        .unwrap_err();
    assert!(format!("{error:#}").contains("gone.lib"), "{error:#}");

    fs::remove_file(kit.pdk_root.join("nokit/models/sub/leaf.mod")).unwrap();
    let error = cache.key(TT_DECK).unwrap_err();
    assert!(format!("{error:#}").contains("leaf.mod"), "{error:#}");

    fs::remove_file(kit.pdk_root.join("nokit/osdi/dev.osdi")).unwrap();
    let error = cache.key("no models\n.end\n").unwrap_err();
    assert!(format!("{error:#}").contains("dev.osdi"), "{error:#}");
}

#[test]
fn put_then_get_round_trips_exactly() {
    let kit = TestKit::new();
    let store = tempfile::tempdir().unwrap();
    let cache = kit.cache(store.path().join("cache"), "ngspice-45");
    let key = cache.key(TT_DECK).unwrap();
    assert_eq!(cache.get(&key), Lookup::Miss);

    let values = [
        0.1 + 0.2,
        1.805357e-11,
        -5e-324,
        f64::MAX,
        f64::MIN_POSITIVE,
        -0.0,
        1.0 / 3.0,
    ];
    let records: Records = values
        .iter()
        .enumerate()
        .map(|(index, value)| (format!("x_{index}"), *value))
        .collect();
    cache.put(&key, &records).unwrap();

    let Lookup::Hit(stored) = cache.get(&key) else {
        panic!("no hit after put");
    };
    assert_eq!(stored.len(), records.len());
    for (name, value) in &records {
        assert_eq!(stored[name].to_bits(), value.to_bits(), "{name}");
    }

    let leftovers: Vec<_> = fs::read_dir(cache.dir())
        .unwrap()
        .map(|entry| entry.unwrap().file_name())
        .collect();
    assert_eq!(
        leftovers,
        vec![std::ffi::OsString::from(format!("{key}.rec"))]
    );
}

#[test]
fn put_refuses_what_it_cannot_store() {
    let store = tempfile::tempdir().unwrap();
    let cache = bare_cache(store.path());
    let key = "ab".repeat(32);
    for (name, value) in [
        ("d_0", f64::NAN),
        ("d_0", f64::INFINITY),
        ("d 0", 1.0),
        ("d=0", 1.0),
        ("", 1.0),
    ] {
        let records = Records::from([(name.to_string(), value)]);
        assert!(cache.put(&key, &records).is_err(), "{name:?} {value}");
    }
    assert!(cache.put("../escape", &Records::new()).is_err());
    assert_eq!(cache.get(&key), Lookup::Miss);
}

#[test]
fn strict_numbers() {
    for text in [
        "-2.354e-15",
        "2.354e-1",
        "3e0",
        "-0e0",
        "5e-324",
        "1.7976931348623157e308",
    ] {
        let value = parse_value(text).unwrap_or_else(|| panic!("{text} refused"));
        assert_eq!(format!("{value:e}"), text);
    }
    for text in [
        "",
        "-2.354e",
        "-2.354e-",
        "-2.354e-15x",
        "-2.354e-15 ",
        " 3e0",
        "+3e0",
        "3E0",
        "3.0e0",
        "3",
        "30e-1",
        "0.3",
        "-2.3540e-15",
        "2e-015",
        "1e309",
        "NaN",
        "inf",
    ] {
        assert_eq!(parse_value(text), None, "{text:?}");
    }
}

#[test]
fn garbled_entries_read_as_garbled() {
    let store = tempfile::tempdir().unwrap();
    let cache = bare_cache(store.path());
    let key = "cd".repeat(32);
    let path = store.path().join(format!("{key}.rec"));
    cache
        .put(&key, &Records::from([("d_0".to_string(), 1.5e-11)]))
        .unwrap();
    let entry = fs::read_to_string(&path).unwrap();
    let header = entry.lines().next().unwrap().to_string();
    assert_eq!(
        entry,
        sealed(&format!("{header}\nkey {key}\nd_0 = 1.5e-11\n"))
    );

    let garbled = [
        String::new(),
        sealed("d_0 = 1.5e-11\n"),
        sealed("pincap-records 1\nd_0 = 1.5e-11\n"),
        sealed(&format!("{header}x\nkey {key}\nd_0 = 1.5e-11\n")),
        sealed(&format!("{header}\nd_0 = 1.5e-11\n")),
        sealed(&format!("{header}\nkey {key}x\nd_0 = 1.5e-11\n")),
        sealed(&format!("{header}\nkey {key}\nd_0 = 1.5e-1x\n")),
        sealed(&format!("{header}\nkey {key}\nd_0 = 1.5e\n")),
        sealed(&format!("{header}\nkey {key}\nd_0 = 1.50e-11\n")),
        sealed(&format!("{header}\nkey {key}\nd_0 1.5e-11\n")),
        sealed(&format!("{header}\nkey {key}\nd_0 = NaN\n")),
        sealed(&format!("{header}\nkey {key}\nd_0 = inf\n")),
        sealed(&format!("{header}\nkey {key}\n\nd_0 = 1.5e-11\n")),
        sealed(&format!(
            "{header}\nkey {key}\nd_0 = 1.5e-11\nd_0 = 1.5e-11\n"
        )),
        format!("{header}\nkey {key}\nd_0 = 1.5e-11\nchecksum \n"),
        entry.replace("checksum ", "checksum  "),
        format!("{entry}\n"),
    ];
    for text in &garbled {
        fs::write(&path, text).unwrap();
        assert!(
            matches!(cache.get(&key), Lookup::Garbled(_)),
            "{text:?} read as {:?}",
            cache.get(&key)
        );
    }

    fs::write(&path, sealed(&format!("{header}\nkey {key}\n"))).unwrap();
    assert_eq!(cache.get(&key), Lookup::Hit(Records::new()));

    fs::write(&path, [0xff, 0xfe, 0x00]).unwrap();
    assert!(matches!(cache.get(&key), Lookup::Garbled(_)));
    assert!(matches!(cache.get("not-a-key"), Lookup::Garbled(_)));
}

#[test]
fn cut_edited_and_copied_entries_read_as_garbled() {
    let store = tempfile::tempdir().unwrap();
    let cache = bare_cache(store.path());
    let key = "ef".repeat(32);
    let path = store.path().join(format!("{key}.rec"));
    let records = Records::from([
        ("c_ramp_0".to_string(), 2.354e-15),
        ("delay_0".to_string(), 9.356972e-10),
    ]);
    cache.put(&key, &records).unwrap();
    let entry = fs::read_to_string(&path).unwrap();
    assert_eq!(cache.get(&key), Lookup::Hit(records.clone()));

    // every cut, down to the empty file
    for length in 0..entry.len() {
        fs::write(&path, &entry[..length]).unwrap();
        assert!(
            matches!(cache.get(&key), Lookup::Garbled(_)),
            "cut to {length} bytes read as {:?}",
            cache.get(&key)
        );
    }

    // checksum line
    fs::write(&path, unsealed(&entry)).unwrap();
    assert_eq!(
        cache.get(&key),
        Lookup::Garbled("no checksum line".to_string())
    );

    // a well-formed value with one digit changed
    let edited = entry.replace("2.354e-15", "2.364e-15");
    assert_ne!(edited, entry);
    fs::write(&path, &edited).unwrap();
    assert_eq!(
        cache.get(&key),
        Lookup::Garbled("checksum does not match".to_string())
    );

    // entry of another job
    let other = "01".repeat(32);
    fs::write(&path, &entry).unwrap();
    fs::copy(&path, store.path().join(format!("{other}.rec"))).unwrap();
    assert_eq!(
        cache.get(&other),
        Lookup::Garbled(format!("made for key {key}"))
    );
    assert_eq!(cache.get(&key), Lookup::Hit(records));
}

#[test]
fn pool_simulates_a_garbled_entry_again() {
    let _lock = ngspice_lock();
    let build = tempfile::tempdir().unwrap();
    let pool = Pool::new(1, build.path(), sg13g2()).unwrap();
    let job = rc_job("rc_fast", "rc_fast.sp");

    let first = pool.run(std::slice::from_ref(&job)).unwrap();
    let paths = entries(build.path());
    assert_eq!(paths.len(), 1);
    let entry = fs::read_to_string(&paths[0]).unwrap();
    let key = paths[0].file_stem().unwrap().to_string_lossy().into_owned();
    let header = entry.lines().next().unwrap().to_string();
    fs::write(
        &paths[0],
        sealed(&format!(
            "{header}\nkey {key}\nt_half = 6.9e-12\nv_late = garbage\n"
        )),
    )
    .unwrap();

    let second = pool.run(std::slice::from_ref(&job)).unwrap();
    assert_eq!(
        pool.stats(),
        PoolStats {
            simulated: 2,
            hits: 0,
            garbled: 1
        }
    );
    assert_eq!(second, first);

    // an entry that lacks a planned record is simulated again as well
    fs::write(
        &paths[0],
        sealed(&format!(
            "{header}\nkey {key}\nt_half = {:e}\n",
            first[0]["t_half"]
        )),
    )
    .unwrap();
    pool.run(std::slice::from_ref(&job)).unwrap();
    assert_eq!(
        pool.stats(),
        PoolStats {
            simulated: 3,
            hits: 0,
            garbled: 2
        }
    );

    let third = pool.run(std::slice::from_ref(&job)).unwrap();
    assert_eq!(
        pool.stats(),
        PoolStats {
            simulated: 3,
            hits: 1,
            garbled: 2
        }
    );
    assert_eq!(third, first);
}

#[test]
fn pool_simulates_cut_edited_and_copied_entries_again() {
    let _lock = ngspice_lock();
    let build = tempfile::tempdir().unwrap();
    let pool = Pool::new(1, build.path(), sg13g2()).unwrap();
    let fast = rc_job("rc_fast", "rc_fast.sp");
    let slow = rc_job("rc_slow", "rc_slow.sp");
    let clean = pool.run(&[fast.clone(), slow.clone()]).unwrap();
    let paths = entries(build.path());
    assert_eq!(paths.len(), 2);
    let fast_path = paths
        .iter()
        .find(|path| {
            fs::read_to_string(path)
                .unwrap()
                .contains(&format!("t_half = {:e}", clean[0]["t_half"]))
        })
        .unwrap()
        .clone();
    let slow_path = paths
        .iter()
        .find(|path| **path != fast_path)
        .unwrap()
        .clone();
    let entry = fs::read_to_string(&fast_path).unwrap();

    // cut inside the number of a record
    let value = format!("v_late = {:e}", clean[0]["v_late"]);
    let position = entry.find(&value).unwrap() + value.len() - 2;
    fs::write(&fast_path, &entry[..position]).unwrap();
    assert_eq!(pool.run(std::slice::from_ref(&fast)).unwrap()[0], clean[0]);
    assert_eq!(
        pool.stats(),
        PoolStats {
            simulated: 3,
            hits: 0,
            garbled: 1
        }
    );

    // the leading digit of a record changed, still in the writer's format
    let entry = fs::read_to_string(&fast_path).unwrap();
    let start = entry.find(&value).unwrap() + "v_late = ".len();
    let digit = entry.as_bytes()[start];
    let changed = if digit == b'9' { b'1' } else { digit + 1 };
    let mut edited = entry.clone().into_bytes();
    edited[start] = changed;
    let edited = String::from_utf8(edited).unwrap();
    let edited_value = edited[start..].split('\n').next().unwrap();
    assert!(parse_value(edited_value).is_some(), "{edited_value}");
    fs::write(&fast_path, &edited).unwrap();
    assert_eq!(pool.run(std::slice::from_ref(&fast)).unwrap()[0], clean[0]);
    assert_eq!(
        pool.stats(),
        PoolStats {
            simulated: 4,
            hits: 0,
            garbled: 2
        }
    );

    // the entry of one job copied under the key of the other
    fs::copy(&fast_path, &slow_path).unwrap();
    assert_eq!(pool.run(std::slice::from_ref(&slow)).unwrap()[0], clean[1]);
    assert_eq!(
        pool.stats(),
        PoolStats {
            simulated: 5,
            hits: 0,
            garbled: 3
        }
    );

    assert_eq!(pool.run(&[fast, slow]).unwrap(), clean);
    assert_eq!(
        pool.stats(),
        PoolStats {
            simulated: 5,
            hits: 2,
            garbled: 3
        }
    );
}

#[test]
fn another_ngspice_binary_is_simulated_again() {
    let _lock = ngspice_lock();
    let build = tempfile::tempdir().unwrap();
    let job = rc_job("rc_fast", "rc_fast.sp");
    let pool = Pool::new(1, build.path(), sg13g2()).unwrap();
    let clean = pool.run(std::slice::from_ref(&job)).unwrap();
    let real = pool.ngspice().to_path_buf();

    // a wrapper that logs its calls and prints the version line of the real binary
    let folder = tempfile::tempdir().unwrap();
    let folder_path = fs::canonicalize(folder.path()).unwrap();
    let wrapper = folder_path.join("ngspice");
    let calls = folder_path.join("calls");
    fs::write(
        &wrapper,
        format!(
            "#!/bin/sh\nprintf '%s\\n' \"$*\" >> '{}'\nexec '{}' \"$@\"\n",
            calls.display(),
            real.display()
        ),
    )
    .unwrap();
    fs::set_permissions(&wrapper, fs::Permissions::from_mode(0o755)).unwrap();
    let link = folder_path.join("link");
    fs::create_dir(&link).unwrap();
    std::os::unix::fs::symlink(&wrapper, link.join("ngspice")).unwrap();

    // PATH is put back before the run, which must still use the wrapper
    let path = std::env::var_os("PATH").unwrap();
    let mut folders = vec![link.clone()];
    folders.extend(std::env::split_paths(&path));
    std::env::set_var("PATH", std::env::join_paths(folders).unwrap());
    let wrapped = Pool::new(1, build.path(), sg13g2());
    std::env::set_var("PATH", &path);
    let wrapped = wrapped.unwrap();
    assert_eq!(wrapped.ngspice(), wrapper);

    assert_eq!(wrapped.run(std::slice::from_ref(&job)).unwrap(), clean);
    assert_eq!(
        wrapped.stats(),
        PoolStats {
            simulated: 1,
            hits: 0,
            garbled: 0
        }
    );
    assert_eq!(fs::read_to_string(&calls).unwrap(), "-v\n-b rc_fast.sp\n");
    assert_eq!(entries(build.path()).len(), 2);

    // the real binary still finds its own entry
    let again = Pool::new(1, build.path(), sg13g2()).unwrap();
    assert_eq!(again.ngspice(), real);
    assert_eq!(again.run(std::slice::from_ref(&job)).unwrap(), clean);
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
fn missing_ngspice_is_an_error_that_names_it() {
    let _lock = ngspice_lock();
    let build = tempfile::tempdir().unwrap();
    let folder = tempfile::tempdir().unwrap();

    // a file without the executable bit is passed over
    let plain = folder.path().join("ngspice");
    fs::write(&plain, "#!/bin/sh\n").unwrap();
    fs::set_permissions(&plain, fs::Permissions::from_mode(0o644)).unwrap();

    let path = std::env::var_os("PATH").unwrap();
    std::env::set_var("PATH", folder.path());
    let outcome = Pool::new(1, build.path(), sg13g2());
    std::env::set_var("PATH", &path);

    let error = format!("{:#}", outcome.err().expect("a pool without ngspice"));
    assert!(error.contains("ngspice"), "{error}");
    assert!(
        error.contains(&folder.path().display().to_string()),
        "{error}"
    );
}
