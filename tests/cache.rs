use std::fs;
use std::path::{Path, PathBuf};

use pincap::cache::{model_closure, sourcepath_from_spiceinit, Cache, Lookup, Records};
use pincap::pool::{Job, Pool, PoolStats, SimEnv};

fn cases() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases")
}

fn kit_root() -> PathBuf {
    std::env::var_os("PDK_ROOT")
        .map(PathBuf::from)
        .unwrap_or_else(|| PathBuf::from("/opt/pdk"))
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
            self.spiceinit.clone().into_bytes(),
            self.sourcepath.clone(),
            self.pdk_root.clone(),
            "nokit".to_string(),
        )
    }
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
fn key_covers_deck_spiceinit_and_version() {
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
    assert_ne!(
        cache.key(&TT_DECK.replace("d1 a 0", "d1 b 0")).unwrap(),
        original
    );

    // moving text from the deck into the .spiceinit still changes the key
    let moved = Cache::new(
        store.path().to_path_buf(),
        "** ngspice-45 : Circuit level simulation program".to_string(),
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
    let cache = Cache::new(
        store.path().to_path_buf(),
        String::new(),
        Vec::new(),
        Vec::new(),
        PathBuf::new(),
        String::new(),
    );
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
fn garbled_entries_read_as_garbled() {
    let store = tempfile::tempdir().unwrap();
    let cache = Cache::new(
        store.path().to_path_buf(),
        String::new(),
        Vec::new(),
        Vec::new(),
        PathBuf::new(),
        String::new(),
    );
    let key = "cd".repeat(32);
    cache
        .put(&key, &Records::from([("d_0".to_string(), 1.5e-11)]))
        .unwrap();
    let header = fs::read_to_string(store.path().join(format!("{key}.rec"))).unwrap();
    let header = header.lines().next().unwrap().to_string();

    let garbled = [
        String::new(),
        "d_0 = 1.5e-11\n".to_string(),
        format!("{header}x\nd_0 = 1.5e-11\n"),
        format!("{header}\nd_0 = 1.5e-1x\n"),
        format!("{header}\nd_0 1.5e-11\n"),
        format!("{header}\nd_0 = NaN\n"),
        format!("{header}\nd_0 = inf\n"),
        format!("{header}\n\nd_0 = 1.5e-11\n"),
        format!("{header}\nd_0 = 1.5e-11\nd_0 = 1.5e-11\n"),
    ];
    for text in &garbled {
        fs::write(store.path().join(format!("{key}.rec")), text).unwrap();
        assert!(
            matches!(cache.get(&key), Lookup::Garbled(_)),
            "{text:?} read as {:?}",
            cache.get(&key)
        );
    }

    fs::write(
        store.path().join(format!("{key}.rec")),
        format!("{header}\n"),
    )
    .unwrap();
    assert_eq!(cache.get(&key), Lookup::Hit(Records::new()));

    fs::write(store.path().join(format!("{key}.rec")), [0xff, 0xfe, 0x00]).unwrap();
    assert!(matches!(cache.get(&key), Lookup::Garbled(_)));
    assert!(matches!(cache.get("not-a-key"), Lookup::Garbled(_)));
}

#[test]
fn pool_simulates_a_garbled_entry_again() {
    let build = tempfile::tempdir().unwrap();
    let root = kit_root();
    let env = SimEnv {
        pdk_root: root.clone(),
        pdk: "ihp-sg13g2".to_string(),
        spiceinit: root.join("ihp-sg13g2/libs.tech/ngspice/.spiceinit"),
    };
    let pool = Pool::new(1, build.path(), env).unwrap();
    let job = Job {
        name: "rc_fast".to_string(),
        deck: fs::read_to_string(cases().join("pool/rc_fast.sp")).unwrap(),
        records: vec!["t_half".to_string(), "v_late".to_string()],
    };

    let first = pool.run(std::slice::from_ref(&job)).unwrap();
    let entries: Vec<PathBuf> = fs::read_dir(build.path().join("cache"))
        .unwrap()
        .map(|entry| entry.unwrap().path())
        .collect();
    assert_eq!(entries.len(), 1);
    fs::write(
        &entries[0],
        "pincap-records 1\nt_half = 6.9e-12\nv_late = garbage\n",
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
        &entries[0],
        format!("pincap-records 1\nt_half = {:e}\n", first[0]["t_half"]),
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
