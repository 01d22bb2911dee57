use std::collections::{BTreeMap, BTreeSet};
use std::fs;
use std::io::{ErrorKind, Write};
use std::path::{Path, PathBuf};
use std::sync::atomic::{AtomicU64, Ordering};
use std::sync::{Arc, Mutex};
use std::time::SystemTime;

use anyhow::{bail, Context, Result};

pub type Records = BTreeMap<String, f64>;

const ENTRY_FORMAT: &str = "pincap-records 2";
const KEY_FORMAT: &str = "pincap-cache-key 2";

#[derive(Debug, Clone, PartialEq)]
pub enum Lookup {
    Hit(Records),
    Miss,
    Garbled(String),
}

#[derive(Debug, Clone)]
pub struct Cache {
    dir: PathBuf,
    ngspice_version: String,
    ngspice_digest: String,
    spiceinit: Vec<u8>,
    sourcepath: Vec<PathBuf>,
    pdk_root: PathBuf,
    pdk: String,
    digests: Arc<Mutex<BTreeMap<PathBuf, (FileStamp, [u8; 32])>>>,
}

type FileStamp = (u64, Option<SystemTime>);

impl Cache {
    pub fn new(
        dir: PathBuf,
        ngspice_version: String,
        ngspice_digest: String,
        spiceinit: Vec<u8>,
        sourcepath: Vec<PathBuf>,
        pdk_root: PathBuf,
        pdk: String,
    ) -> Cache {
        Cache {
            dir,
            ngspice_version,
            ngspice_digest,
            spiceinit,
            sourcepath,
            pdk_root,
            pdk,
            digests: Arc::new(Mutex::new(BTreeMap::new())),
        }
    }

    pub fn dir(&self) -> &Path {
        &self.dir
    }

    pub fn key(&self, deck: &str) -> Result<String> {
        let spiceinit = String::from_utf8_lossy(&self.spiceinit);
        let closure = model_closure(
            deck,
            &spiceinit,
            &self.sourcepath,
            &self.pdk_root,
            &self.pdk,
        )?;

        let mut hasher = blake3::Hasher::new();
        let mut part = |bytes: &[u8]| {
            hasher.update(&(bytes.len() as u64).to_le_bytes());
            hasher.update(bytes);
        };
        part(KEY_FORMAT.as_bytes());
        part(deck.as_bytes());
        part(&self.spiceinit);
        part(self.ngspice_version.as_bytes());
        part(self.ngspice_digest.as_bytes());
        for path in &closure {
            part(path.as_os_str().as_encoded_bytes());
            part(&self.file_digest(path)?);
        }
        Ok(hasher.finalize().to_hex().to_string())
    }

    /// The BLAKE3 digest of a model file, hashed again only when its size or modification time
    /// has changed since the last key, because hashing the kit's models for every deck took
    /// most of a warm run.
    fn file_digest(&self, path: &Path) -> Result<[u8; 32]> {
        let metadata = fs::metadata(path).with_context(|| format!("cannot read model file {}", path.display()))?;
        let stamp = (metadata.len(), metadata.modified().ok());
        let mut digests = self.digests.lock().unwrap_or_else(|poisoned| poisoned.into_inner());
        if let Some((known, digest)) = digests.get(path) {
            if *known == stamp && stamp.1.is_some() {
                return Ok(*digest);
            }
        }
        let bytes = fs::read(path).with_context(|| format!("cannot read model file {}", path.display()))?;
        let digest = *blake3::hash(&bytes).as_bytes();
        digests.insert(path.to_path_buf(), (stamp, digest));
        Ok(digest)
    }

    pub fn get(&self, key: &str) -> Lookup {
        if !valid_key(key) {
            return Lookup::Garbled(format!("malformed key {key:?}"));
        }
        let path = self.entry_path(key);
        let bytes = match fs::read(&path) {
            Ok(bytes) => bytes,
            Err(error) if error.kind() == ErrorKind::NotFound => return Lookup::Miss,
            Err(error) => {
                return Lookup::Garbled(format!("cannot read {}: {error}", path.display()))
            }
        };
        let Ok(text) = String::from_utf8(bytes) else {
            return Lookup::Garbled("not UTF-8 text".to_string());
        };
        match parse_entry(&text, key) {
            Ok(records) => Lookup::Hit(records),
            Err(why) => Lookup::Garbled(why),
        }
    }

    pub fn put(&self, key: &str, records: &Records) -> Result<()> {
        if !valid_key(key) {
            bail!("malformed cache key {key:?}");
        }

        let mut text = format!("{ENTRY_FORMAT}\nkey {key}\n");
        for (name, value) in records {
            if name.is_empty() || name.contains('=') || name.chars().any(char::is_whitespace) {
                bail!("record name {name:?} cannot be stored");
            }
            if !value.is_finite() {
                bail!("record {name} = {value} is not finite");
            }
            text.push_str(&format!("{name} = {value:e}\n"));
        }
        let checksum = blake3::hash(text.as_bytes()).to_hex();
        text.push_str(&format!("checksum {checksum}\n"));

        fs::create_dir_all(&self.dir)
            .with_context(|| format!("cannot create {}", self.dir.display()))?;

        // unique per process and call, so two writers of one key never share a temporary file
        static SERIAL: AtomicU64 = AtomicU64::new(0);
        let serial = SERIAL.fetch_add(1, Ordering::Relaxed);
        let temporary = self
            .dir
            .join(format!(".{key}.{}.{serial}.tmp", std::process::id()));
        let written = fs::OpenOptions::new()
            .write(true)
            .create_new(true)
            .open(&temporary)
            .and_then(|mut file| file.write_all(text.as_bytes()));
        if let Err(error) = written {
            let _ = fs::remove_file(&temporary);
            return Err(error).with_context(|| format!("cannot write {}", temporary.display()));
        }

        let target = self.entry_path(key);
        if let Err(error) = fs::rename(&temporary, &target) {
            let _ = fs::remove_file(&temporary);
            return Err(error).with_context(|| format!("cannot rename to {}", target.display()));
        }
        Ok(())
    }

    fn entry_path(&self, key: &str) -> PathBuf {
        self.dir.join(format!("{key}.rec"))
    }
}

fn valid_key(key: &str) -> bool {
    !key.is_empty() && key.bytes().all(|byte| byte.is_ascii_hexdigit())
}

fn parse_entry(text: &str, key: &str) -> std::result::Result<Records, String> {
    if text.is_empty() {
        return Err("empty file".to_string());
    }
    let first = text.lines().next().unwrap_or_default();
    if first != ENTRY_FORMAT {
        return Err(format!("first line {first:?} is not {ENTRY_FORMAT:?}"));
    }

    // checksum line
    let Some(sealed) = text.strip_suffix('\n') else {
        return Err("the last line is cut".to_string());
    };
    let (body, last) = match sealed.rfind('\n') {
        Some(position) => sealed.split_at(position + 1),
        None => ("", sealed),
    };
    let Some(checksum) = last.strip_prefix("checksum ") else {
        return Err("no checksum line".to_string());
    };
    if checksum != blake3::hash(body.as_bytes()).to_hex().as_str() {
        return Err("checksum does not match".to_string());
    }

    let mut lines = body.lines().skip(1);
    match lines.next().and_then(|line| line.strip_prefix("key ")) {
        Some(stored) if stored == key => {}
        Some(stored) => return Err(format!("made for key {stored}")),
        None => return Err("no key line".to_string()),
    }

    let mut records = Records::new();
    for (index, line) in lines.enumerate() {
        let number = index + 3;
        let Some((name, value)) = line.split_once(" = ") else {
            return Err(format!("line {number} is not `name = value`: {line:?}"));
        };
        if name.is_empty() || name.contains('=') || name.chars().any(char::is_whitespace) {
            return Err(format!("line {number} has a bad name {name:?}"));
        }
        let Some(value) = parse_value(value) else {
            return Err(format!("line {number} has a bad number {value:?}"));
        };
        if records.insert(name.to_string(), value).is_some() {
            return Err(format!("line {number} repeats {name}"));
        }
    }
    Ok(records)
}

/// A finite number exactly as `put` writes it (`{:e}`, as in -2.354e-15 or 3e0), or None.
pub fn parse_value(text: &str) -> Option<f64> {
    let value: f64 = text.parse().ok()?;
    (value.is_finite() && format!("{value:e}") == text).then_some(value)
}

pub fn sourcepath_from_spiceinit(text: &str, pdk_root: &Path, pdk: &str) -> Vec<PathBuf> {
    let mut folders: Vec<PathBuf> = Vec::new();
    for line in text.lines() {
        let line = line.trim();
        let Some(rest) = line
            .strip_prefix("setcs")
            .or_else(|| line.strip_prefix("set"))
        else {
            continue;
        };
        let Some((name, list)) = rest.split_once('=') else {
            continue;
        };
        if name.trim() != "sourcepath" {
            continue;
        }

        // a list without $sourcepath replaces the earlier one, as in ngspice
        let mut updated = Vec::new();
        for token in list.replace(['(', ')'], " ").split_whitespace() {
            let token = unquote(token);
            if token == "$sourcepath" {
                updated.extend(folders.iter().cloned());
            } else {
                updated.push(PathBuf::from(substitute(token, pdk_root, pdk)));
            }
        }
        folders = updated;
    }

    let mut seen = BTreeSet::new();
    folders.retain(|folder| seen.insert(folder.clone()));
    folders
}

pub fn model_closure(
    deck: &str,
    spiceinit: &str,
    sourcepath: &[PathBuf],
    pdk_root: &Path,
    pdk: &str,
) -> Result<Vec<PathBuf>> {
    let mut found = BTreeSet::new();
    let mut pending: Vec<PathBuf> = Vec::new();

    // the first deck line is its title and never a directive
    let deck_body = deck.split_once('\n').map(|(_, body)| body).unwrap_or("");
    let sources = [("the deck", deck_body), ("the .spiceinit", spiceinit)];
    for (origin, text) in sources {
        for reference in references(text) {
            let path = locate(&reference, None, sourcepath, pdk_root, pdk)
                .with_context(|| format!("model file {} named in {origin}", reference.name))?;
            if found.insert(path.clone()) && reference.scan {
                pending.push(path);
            }
        }
    }

    while let Some(file) = pending.pop() {
        let bytes = fs::read(&file)
            .with_context(|| format!("cannot read model file {}", file.display()))?;
        let text = String::from_utf8_lossy(&bytes);
        for reference in references(&text) {
            let path = locate(&reference, file.parent(), sourcepath, pdk_root, pdk).with_context(
                || format!("model file {} named in {}", reference.name, file.display()),
            )?;
            if found.insert(path.clone()) && reference.scan {
                pending.push(path);
            }
        }
    }

    Ok(found.into_iter().collect())
}

struct Reference {
    name: String,
    scan: bool,
}

fn references(text: &str) -> Vec<Reference> {
    let mut list = Vec::new();
    for line in text.lines() {
        // every directive below starts with one of these, and skipping the rest early keeps
        // the key of a cached deck cheap
        if !line.trim_start().starts_with(['.', 'o', 'O', 'p', 'P']) {
            continue;
        }
        let line = strip_inline_comment(line).trim();
        if line.is_empty() {
            continue;
        }
        let tokens = tokenize(line);
        let Some(first) = tokens.first() else {
            continue;
        };
        let directive = first.to_ascii_lowercase();
        let arguments = &tokens[1..];

        // .LIB with one argument opens a section and names no file
        let (name, scan) = match directive.as_str() {
            ".lib" if arguments.len() >= 2 => (&arguments[0], true),
            ".inc" | ".incl" | ".inclu" | ".includ" | ".include" if !arguments.is_empty() => {
                (&arguments[0], true)
            }
            "osdi" | "pre_osdi" if !arguments.is_empty() => (&arguments[0], false),
            _ => continue,
        };
        list.push(Reference {
            name: unquote(name).to_string(),
            scan,
        });
    }
    list
}

fn locate(
    reference: &Reference,
    folder: Option<&Path>,
    sourcepath: &[PathBuf],
    pdk_root: &Path,
    pdk: &str,
) -> Result<PathBuf> {
    let name = PathBuf::from(substitute(&reference.name, pdk_root, pdk));
    let candidates: Vec<PathBuf> = if name.is_absolute() {
        vec![name.clone()]
    } else {
        folder
            .into_iter()
            .chain(sourcepath.iter().map(PathBuf::as_path))
            .map(|base| base.join(&name))
            .collect()
    };
    for candidate in candidates {
        if candidate.is_file() {
            return fs::canonicalize(&candidate)
                .with_context(|| format!("cannot resolve {}", candidate.display()));
        }
    }
    bail!("cannot find model file {}", name.display())
}

fn substitute(text: &str, pdk_root: &Path, pdk: &str) -> String {
    let root = pdk_root.to_string_lossy();
    let mut out = String::with_capacity(text.len());
    let mut rest = text;
    while let Some(start) = rest.find('$') {
        out.push_str(&rest[..start]);
        let tail = &rest[start + 1..];
        let (name, after) = if let Some(braced) = tail.strip_prefix('{') {
            match braced.find('}') {
                Some(end) => (&braced[..end], &braced[end + 1..]),
                None => ("", tail),
            }
        } else {
            let end = tail
                .find(|c: char| !(c.is_ascii_alphanumeric() || c == '_'))
                .unwrap_or(tail.len());
            (&tail[..end], &tail[end..])
        };
        match name {
            "PDK_ROOT" => out.push_str(&root),
            "PDK" => out.push_str(pdk),
            _ => {
                out.push('$');
                rest = tail;
                continue;
            }
        }
        rest = after;
    }
    out.push_str(rest);
    out
}

fn strip_inline_comment(line: &str) -> &str {
    let mut end = line.find(';').unwrap_or(line.len());

    // $ and // open a comment only after a blank, since $PDK_ROOT and a//b are parts of paths
    let bytes = line.as_bytes();
    for position in 0..bytes.len() {
        let after_blank = position == 0 || bytes[position - 1].is_ascii_whitespace();
        let dollar = bytes[position] == b'$'
            && bytes
                .get(position + 1)
                .is_none_or(|next| next.is_ascii_whitespace());
        let slashes = bytes[position..].starts_with(b"//");
        if after_blank && (dollar || slashes) {
            end = end.min(position);
            break;
        }
    }
    &line[..end]
}

fn tokenize(line: &str) -> Vec<String> {
    let mut tokens = Vec::new();
    let mut current = String::new();
    let mut quote: Option<char> = None;
    for c in line.chars() {
        match quote {
            Some(open) if c == open => {
                current.push(c);
                quote = None;
            }
            Some(_) => current.push(c),
            None if c == '"' || c == '\'' => {
                current.push(c);
                quote = Some(c);
            }
            None if c.is_whitespace() => {
                if !current.is_empty() {
                    tokens.push(std::mem::take(&mut current));
                }
            }
            None => current.push(c),
        }
    }
    if !current.is_empty() {
        tokens.push(current);
    }
    tokens
}

fn unquote(token: &str) -> &str {
    for quote in ['"', '\''] {
        if let Some(inner) = token
            .strip_prefix(quote)
            .and_then(|rest| rest.strip_suffix(quote))
        {
            return inner;
        }
    }
    token
}
