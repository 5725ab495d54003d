// =============================================================================
// cache.rs    Deck-keyed cache of ngspice sessions
// =============================================================================

use crate::error::CantRun;
use sha2::{Digest, Sha256};
use std::collections::HashSet;
use std::path::{Path, PathBuf};
use std::sync::atomic::{AtomicU64, Ordering};

// -----------------------------------------------------------------------------
// Cache key
// -----------------------------------------------------------------------------

/// The key hashes the bytes of the files that the deck includes as well as the deck, so an edit
/// to a model file misses the cache. ngspice runs the deck from its own run folder, so a relative
/// path in the deck is refused. In an included file it is taken from that file's folder.
pub fn key(deck: &str, seed: u64, version: &str, spiceinit: &str) -> Result<String, CantRun> {
    let mut hasher = Sha256::new();
    part(&mut hasher, b"deck", deck.as_bytes());

    // included files
    let mut includes = Includes { hasher: &mut hasher, followed: HashSet::new(), hashed: HashSet::new() };
    includes.follow(deck, None, None)?;

    // run conditions
    part(&mut hasher, b"seed", &seed.to_le_bytes());
    part(&mut hasher, b"version", version.as_bytes());
    part(&mut hasher, b"spiceinit", spiceinit.as_bytes());

    Ok(hasher.finalize().iter().map(|b| format!("{b:02x}")).collect())
}

/// Each part is hashed with its tag and length in front, to avoid two different splits of the
/// same bytes giving one key.
fn part(hasher: &mut Sha256, tag: &[u8], bytes: &[u8]) {
    hasher.update((tag.len() as u64).to_le_bytes());
    hasher.update(tag);
    hasher.update((bytes.len() as u64).to_le_bytes());
    hasher.update(bytes);
}

// -----------------------------------------------------------------------------
// Included files
// -----------------------------------------------------------------------------

// file, and section of `.lib FILE SECTION`
fn include_line(line: &str) -> Option<(String, Option<String>)> {
    let line = line.trim_start();
    let (word, rest) = line.split_at(line.find(char::is_whitespace)?);
    let word = word.to_ascii_lowercase();
    if !matches!(word.as_str(), ".include" | ".inc" | ".lib") {
        return None;
    }

    // quoted or bare file name
    let rest = rest.trim();
    let (file, rest) = match rest.chars().next()? {
        q @ ('"' | '\'') => {
            let end = rest[1..].find(q)? + 1;
            (rest[1..end].to_string(), &rest[end + 1..])
        }
        _ => {
            let end = rest.find(char::is_whitespace).unwrap_or(rest.len());
            (rest[..end].to_string(), &rest[end..])
        }
    };

    // `.lib NAME` opens a section definition and includes nothing.
    let section = rest.split_whitespace().next().map(|s| s.to_ascii_lowercase());
    if word == ".lib" && section.is_none() {
        return None;
    }
    Some((file, section))
}

// lines of `section`, or all lines
fn section_lines<'a>(text: &'a str, section: Option<&str>) -> Vec<&'a str> {
    let Some(name) = section else {
        return text.lines().collect();
    };

    let mut inside = false;
    let mut out = Vec::new();
    for line in text.lines() {
        let mut words = line.split_whitespace();
        let first = words.next().unwrap_or("").to_ascii_lowercase();
        let second = words.next();
        let third = words.next();
        if first == ".lib" && third.is_none() && second.is_some_and(|s| s.eq_ignore_ascii_case(name)) {
            inside = true;
        } else if first == ".endl" {
            inside = false;
        } else if inside {
            out.push(line);
        }
    }
    out
}

/// Files are hashed as they are reached, depth first in text order. Each (file, section) pair is
/// followed once and each file's bytes are hashed once, which also ends an include cycle.
struct Includes<'h> {
    hasher: &'h mut Sha256,
    followed: HashSet<(PathBuf, Option<String>)>,
    hashed: HashSet<PathBuf>,
}

impl Includes<'_> {
    fn follow(&mut self, text: &str, dir: Option<&Path>, section: Option<&str>) -> Result<(), CantRun> {
        for line in section_lines(text, section) {
            let Some((file, called)) = include_line(line) else {
                continue;
            };

            // an absolute file replaces dir
            let path = match dir {
                Some(dir) => dir.join(&file),
                None if Path::new(&file).is_absolute() => PathBuf::from(&file),
                None => return Err(CantRun(format!("cache key: the deck includes {file} by a relative path, which ngspice would read from its run folder"))),
            };
            let path = std::fs::canonicalize(&path)
                .map_err(|e| CantRun(format!("cache key: included file {} is missing: {e}", path.display())))?;
            if !self.followed.insert((path.clone(), called.clone())) {
                continue;
            }

            let bytes = std::fs::read(&path)
                .map_err(|e| CantRun(format!("cache key: can't read included file {}: {e}", path.display())))?;
            if self.hashed.insert(path.clone()) {
                part(self.hasher, b"file", &bytes);
            }

            let included = String::from_utf8_lossy(&bytes);
            self.follow(&included, Some(path.parent().unwrap_or(Path::new("/"))), called.as_deref())?;
        }
        Ok(())
    }
}

// -----------------------------------------------------------------------------
// Entries
// -----------------------------------------------------------------------------

/// rawfile and log of KEY
pub fn lookup(cache_dir: &Path, key: &str) -> Option<(PathBuf, PathBuf)> {
    let raw = cache_dir.join(format!("{key}.raw"));
    let log = cache_dir.join(format!("{key}.log"));
    raw.is_file().then_some((raw, log))
}

/// entry of KEY, absent files allowed
pub fn remove(cache_dir: &Path, key: &str) {
    for ext in ["raw", "log"] {
        let _ = std::fs::remove_file(cache_dir.join(format!("{key}.{ext}")));
    }
}

/// KEY.raw and KEY.log
pub fn store(cache_dir: &Path, key: &str, raw: &Path, log: &Path) -> Result<(), CantRun> {
    static COUNT: AtomicU64 = AtomicU64::new(0);
    std::fs::create_dir_all(cache_dir)
        .map_err(|e| CantRun(format!("cache: can't create {}: {e}", cache_dir.display())))?;

    // The log is stored before the rawfile because a lookup goes by the rawfile alone. Each file is
    // copied to a temporary name in the cache folder and then renamed, to avoid a reader meeting
    // half a file.
    for (src, ext) in [(log, "log"), (raw, "raw")] {
        let n = COUNT.fetch_add(1, Ordering::Relaxed);
        let tmp = cache_dir.join(format!(".{key}.{ext}.{}.{n}.tmp", std::process::id()));
        let dst = cache_dir.join(format!("{key}.{ext}"));
        std::fs::copy(src, &tmp).and_then(|_| std::fs::rename(&tmp, &dst)).map_err(|e| {
            let _ = std::fs::remove_file(&tmp);
            CantRun(format!("cache: can't store {} as {}: {e}", src.display(), dst.display()))
        })?;
    }
    Ok(())
}

// -----------------------------------------------------------------------------
// Tests
// -----------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    fn tmp(name: &str) -> PathBuf {
        let nanos = std::time::SystemTime::now().duration_since(std::time::UNIX_EPOCH).unwrap().as_nanos();
        let d = std::env::temp_dir().join(format!("gauge-sgp-{name}-{}-{nanos}", std::process::id()));
        std::fs::create_dir_all(&d).unwrap();
        d
    }

    #[test]
    fn key_follows_includes_and_parts() {
        let d = tmp("cache-key");
        std::fs::create_dir_all(d.join("sub")).unwrap();
        std::fs::write(d.join("a.inc"), ".include sub/b.inc\n.lib 'sub/l.lib' s1\n").unwrap();
        std::fs::write(d.join("sub/b.inc"), ".model qp pnp is=1e-17\n").unwrap();
        std::fs::write(d.join("sub/l.lib"), ".lib s1\n.inc \"c.inc\"\n.endl\n.lib s2\n.inc gone.inc\n.endl\n").unwrap();
        std::fs::write(d.join("sub/c.inc"), "* c\n").unwrap();

        // key parts
        let deck = format!("* t\n.INCLUDE \"{}\"\n.end\n", d.join("a.inc").display());
        let k = key(&deck, 1, "v", "init").unwrap();
        assert_eq!(k.len(), 64);
        assert_eq!(k, key(&deck, 1, "v", "init").unwrap());
        assert_ne!(k, key(&deck, 2, "v", "init").unwrap());
        assert_ne!(k, key(&deck, 1, "w", "init").unwrap());
        assert_ne!(k, key(&deck, 1, "v", "init2").unwrap());

        // file two levels down
        std::fs::write(d.join("sub/c.inc"), "* c changed\n").unwrap();
        let k2 = key(&deck, 1, "v", "init").unwrap();
        assert_ne!(k, k2);
        std::fs::write(d.join("sub/b.inc"), ".model qp pnp is=2e-17\n").unwrap();
        assert_ne!(k2, key(&deck, 1, "v", "init").unwrap());

        // Section s2 and its missing file are not followed, but a missing file that is included is
        // named in the error.
        std::fs::remove_file(d.join("sub/c.inc")).unwrap();
        let e = key(&deck, 1, "v", "init").unwrap_err();
        assert!(e.0.contains("c.inc"), "{e}");

        // a relative path in the deck itself
        let e = key("* t\n.include a.inc\n.end\n", 1, "v", "init").unwrap_err();
        assert!(e.0.contains("relative path"), "{e}");
        std::fs::remove_dir_all(&d).unwrap();
    }

    #[test]
    fn key_of_a_kit_section() {
        let root = std::env::var("PDK_ROOT").expect("PDK_ROOT names the kit");
        let lib = format!("{root}/sky130A/libs.tech/combined/sky130.lib.spice");
        let tt = key(&format!("* k\n.lib {lib} tt\n.end\n"), 0, "v", "i").unwrap();
        let ff = key(&format!("* k\n.lib {lib} ff\n.end\n"), 0, "v", "i").unwrap();
        assert_ne!(tt, ff);
    }

    #[test]
    fn store_and_lookup() {
        let d = tmp("cache-store");
        let (raw, log) = (d.join("s.raw"), d.join("s.log"));
        std::fs::write(&raw, "R").unwrap();
        std::fs::write(&log, "L").unwrap();

        let c = d.join("cache");
        assert!(lookup(&c, "k").is_none());

        store(&c, "k", &raw, &log).unwrap();
        let (r, l) = lookup(&c, "k").unwrap();
        assert_eq!(std::fs::read_to_string(r).unwrap(), "R");
        assert_eq!(std::fs::read_to_string(l).unwrap(), "L");
        assert_eq!(std::fs::read_dir(&c).unwrap().count(), 2);

        remove(&c, "k");
        assert!(lookup(&c, "k").is_none());
        std::fs::remove_dir_all(&d).unwrap();
    }
}
