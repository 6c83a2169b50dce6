use crate::files::write_atomically;
use anyhow::{Context, Result};
use serde::{de::DeserializeOwned, Serialize};
use sha2::{Digest, Sha256};
use std::path::{Path, PathBuf};

// lower-case hex
pub fn sha256(bytes: &[u8]) -> String {
    Sha256::digest(bytes)
        .iter()
        .map(|byte| format!("{byte:02x}"))
        .collect()
}

pub fn sha256_file(path: &Path) -> Result<String> {
    let bytes = std::fs::read(path).with_context(|| format!("cannot read {}", path.display()))?;
    Ok(sha256(&bytes))
}

// SEALED CACHE FILES

const SEAL_START: &str = "sha256 = \"";
const SEAL_END: &str = "\"\n";

/// What a cache file holds for the entry asked for.
#[derive(Debug, PartialEq)]
pub enum Cached<T> {
    Hit(T),
    Miss,             // no file, or one made from other inputs
    Rejected(String), // why the file cannot be used
}

/// The body behind a first line `sha256 = "HEX"` that covers every byte after that line.
/// The line is valid TOML, so a sealed TOML file still reads as TOML.
pub fn seal(body: &str) -> String {
    format!("{SEAL_START}{}{SEAL_END}{body}", sha256(body.as_bytes()))
}

/// The body of a sealed text, or the reason it cannot be trusted.
pub fn unseal(text: &str) -> Result<&str, String> {
    let recorded = text
        .strip_prefix(SEAL_START)
        .and_then(|rest| rest.get(..64).zip(rest.get(64..)))
        .filter(|(hex, rest)| {
            hex.bytes().all(|b| b.is_ascii_digit() || (b'a'..=b'f').contains(&b)) && rest.starts_with(SEAL_END)
        });
    let Some((hex, rest)) = recorded else {
        return Err(match text.lines().next() {
            None => "is empty".to_string(),
            Some(first) => format!(
                "has no checksum line, line 1 is '{}'",
                first.chars().take(60).collect::<String>()
            ),
        });
    };
    let body = &rest[SEAL_END.len()..];
    if sha256(body.as_bytes()) != hex {
        return Err("checksum does not match".to_string());
    }
    Ok(body)
}

/// Reads a sealed cache file and hands its body to `parse`, which returns the entry, None when
/// the entry was made from other inputs, or the reason the entry is unusable.
pub fn read_sealed<T>(
    path: &Path,
    parse: impl FnOnce(&str) -> Result<Option<T>, String>,
) -> Result<Cached<T>> {
    let bytes = match std::fs::read(path) {
        Ok(bytes) => bytes,
        Err(error) if error.kind() == std::io::ErrorKind::NotFound => return Ok(Cached::Miss),
        Err(error) => return Err(error).with_context(|| format!("cannot read {}", path.display())),
    };
    let Ok(text) = String::from_utf8(bytes) else {
        return Ok(Cached::Rejected("is not UTF-8 text".to_string()));
    };
    let body = match unseal(&text) {
        Ok(body) => body,
        Err(reason) => return Ok(Cached::Rejected(reason)),
    };
    Ok(match parse(body) {
        Ok(Some(entry)) => Cached::Hit(entry),
        Ok(None) => Cached::Miss,
        Err(reason) => Cached::Rejected(reason),
    })
}

/// As `read_sealed` for a TOML body, which `check` takes once parsed.
pub fn read_sealed_toml<F: DeserializeOwned, T>(
    path: &Path,
    check: impl FnOnce(F) -> Result<Option<T>, String>,
) -> Result<Cached<T>> {
    read_sealed(path, |body| {
        let file = toml::from_str(body).map_err(|error| format!("does not parse: {}", first_line(error)))?;
        check(file)
    })
}

/// Writes the value as TOML behind a checksum line.
pub fn write_sealed_toml(path: &Path, value: &impl Serialize) -> Result<()> {
    let text = toml::to_string(value).with_context(|| format!("cannot write {}", path.display()))?;
    write_atomically(path, seal(&text))
}

/// Renames a cache file that cannot be used to NAME.rejected, where it stays for a look and is
/// never read again, and says so in one line.
pub fn set_aside(path: &Path, reason: &str) -> Result<PathBuf> {
    let mut name = path
        .file_name()
        .with_context(|| format!("{} names no file", path.display()))?
        .to_os_string();
    name.push(".rejected");
    let rejected = path.with_file_name(name);
    std::fs::rename(path, &rejected)
        .with_context(|| format!("cannot set {} aside as {}", path.display(), rejected.display()))?;
    crate::progress::line(set_aside_line(path, &rejected, reason));
    Ok(rejected)
}

fn set_aside_line(path: &Path, rejected: &Path, reason: &str) -> String {
    format!(
        "{} set aside as {}: {reason}",
        path.display(),
        Path::new(rejected.file_name().expect("a file name")).display()
    )
}

/// The entry `read` finds at `path`, else a new one from `make`, stored by `write`.
/// A rejected file is set aside before the entry is made again.
pub fn through_cache<T>(
    path: &Path,
    read: impl FnOnce(&Path) -> Result<Cached<T>>,
    make: impl FnOnce() -> Result<T>,
    write: impl FnOnce(&Path, &T) -> Result<()>,
) -> Result<T> {
    match read(path)? {
        Cached::Hit(entry) => return Ok(entry),
        Cached::Miss => {}
        Cached::Rejected(reason) => {
            set_aside(path, &reason)?;
        }
    }
    let entry = make()?;
    write(path, &entry)?;
    Ok(entry)
}

/// The entry in STEM.toml of the cache folder, else one that `run` makes in the folder
/// runs/STEM below it, which is emptied first.
pub fn through_run_cache<T>(
    folder: &Path,
    stem: &str,
    read: impl FnOnce(&Path) -> Result<Cached<T>>,
    run: impl FnOnce(&Path) -> Result<T>,
    write: impl FnOnce(&Path, &T) -> Result<()>,
) -> Result<T> {
    let run_folder = folder.join("runs").join(stem);
    let lock = crate::files::path_lock(&run_folder);
    let _running = lock.lock().unwrap_or_else(|poisoned| poisoned.into_inner());
    let make = || {
        if run_folder.exists() {
            std::fs::remove_dir_all(&run_folder)
                .with_context(|| format!("cannot clear run folder {}", run_folder.display()))?;
        }
        run(&run_folder)
    };
    through_cache(&folder.join(format!("{stem}.toml")), read, make, write)
}

/// First line of a parser's message, so a rejection stays one line.
fn first_line(error: impl std::fmt::Display) -> String {
    error.to_string().lines().next().unwrap_or("").trim().to_string()
}

// TEST SUPPORT FOR CACHES

#[cfg(test)]
pub mod testing {
    use super::*;
    use std::cell::Cell;
    use std::fmt::Debug;

    /// An empty folder of its own under the temporary folder.
    pub fn scratch(module: &str, name: &str) -> PathBuf {
        let folder = std::env::temp_dir().join(format!("otis-{module}-{}-{name}", std::process::id()));
        let _ = std::fs::remove_dir_all(&folder);
        std::fs::create_dir_all(&folder).unwrap();
        folder
    }

    /// Each change of the key must make the stored entry a miss.
    pub fn assert_every_change_misses<K: Clone + PartialEq + Debug, T: PartialEq + Debug>(
        key: &K,
        changes: &[fn(&mut K)],
        read: impl Fn(&K) -> Result<Cached<T>>,
    ) {
        for change in changes {
            let mut other = key.clone();
            change(&mut other);
            assert_ne!(&other, key);
            assert_eq!(read(&other).unwrap(), Cached::Miss, "{other:?}");
        }
    }

    /// Looks the entry up through entry.toml in the folder, counting the runs. An edit of the
    /// file (`from` replaced by `to`) and two cuts must be set aside and run again, and another
    /// key must run again with nothing set aside.
    pub fn assert_set_aside_and_rerun<K, T: Clone + PartialEq + Debug>(
        folder: &Path,
        [key, other]: [&K; 2],
        entry: &T,
        (from, to): (&str, &str),
        read: impl Fn(&Path, &K) -> Result<Cached<T>>,
        write: impl Fn(&Path, &K, &T) -> Result<()>,
    ) {
        let path = folder.join("entry.toml");
        let rejected = folder.join("entry.toml.rejected");
        let runs = Cell::new(0);
        let look_up = |key: &K| {
            let run = || {
                runs.set(runs.get() + 1);
                Ok(entry.clone())
            };
            through_cache(&path, |path| read(path, key), run, |path, entry| write(path, key, entry)).unwrap()
        };
        assert_eq!(&look_up(key), entry);
        assert_eq!(&look_up(key), entry);
        assert_eq!(runs.get(), 1);
        let good = std::fs::read_to_string(&path).unwrap();

        assert!(good.contains(from), "{good}");
        std::fs::write(&path, good.replace(from, to)).unwrap();
        assert_eq!(&look_up(key), entry);
        assert_eq!(runs.get(), 2);
        assert!(std::fs::read_to_string(&rejected).unwrap().contains(to));
        assert_eq!(std::fs::read_to_string(&path).unwrap(), good);
        std::fs::remove_file(&rejected).unwrap();

        // Cut in half, and inside the last line
        for cut in [good.len() / 2, good.len() - 10] {
            let before = runs.get();
            std::fs::write(&path, &good[..cut]).unwrap();
            assert_eq!(&look_up(key), entry);
            assert_eq!(runs.get(), before + 1);
            assert!(rejected.exists());
            std::fs::remove_file(&rejected).unwrap();
        }

        // An input changed: run again, nothing set aside
        assert_eq!(&look_up(other), entry);
        assert_eq!(runs.get(), 5);
        assert!(!rejected.exists());
        assert_eq!(&look_up(other), entry);
        assert_eq!(runs.get(), 5);
    }
}

#[cfg(test)]
mod tests {
    use super::testing::scratch;
    use super::*;
    use std::cell::Cell;

    fn case(name: &str) -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases").join(name)
    }

    #[test]
    fn file_and_text() {
        let abc = "ba7816bf8f01cfea414140de5dae2223b00361a396177a9cb410ff61f20015ad";
        assert_eq!(sha256_file(&case("kit/abc.txt")).unwrap(), abc);
        assert_eq!(sha256(b"abc"), abc);
        assert!(sha256_file(&case("kit/absent.txt")).is_err());
    }

    // SEAL

    #[test]
    fn seal_round_trip() {
        let sealed = seal("abc");
        assert_eq!(
            sealed,
            "sha256 = \"ba7816bf8f01cfea414140de5dae2223b00361a396177a9cb410ff61f20015ad\"\nabc"
        );
        assert_eq!(unseal(&sealed), Ok("abc"));
        assert_eq!(unseal(&seal("")), Ok(""));
        let table: toml::Table = toml::from_str(&seal("[key]\ncell = \"A\"\n")).unwrap();
        assert_eq!(table["key"]["cell"].as_str(), Some("A"));
    }

    #[test]
    fn broken_seal_fails() {
        let body = "power = 1.0e-10\n";
        let sealed = seal(body);
        let edited = sealed.replace("1.0e-10", "1.035e-10");
        let upper = format!("sha256 = \"{}\"\n{body}", sha256(body.as_bytes()).to_uppercase());
        let no_seal = |first: &str| format!("has no checksum line, line 1 is '{first}'");
        let cases = [
            (edited, "checksum does not match".to_string()),
            (format!("{sealed}\n"), "checksum does not match".to_string()),
            (sealed[..sealed.len() - 3].to_string(), "checksum does not match".to_string()),
            (sealed[..40].to_string(), no_seal(&sealed[..40])),
            (sealed.replacen('\n', " ", 1), no_seal(&sealed[..60])),
            (upper.clone(), no_seal(&upper[..60])),
            (body.to_string(), no_seal("power = 1.0e-10")),
            ("\n".to_string(), no_seal("")),
            (String::new(), "is empty".to_string()),
        ];
        for (text, reason) in cases {
            assert_eq!(unseal(&text), Err(reason), "{text:?}");
        }
    }

    // READ AND SET ASIDE

    fn parse_number(body: &str) -> Result<Option<f64>, String> {
        match body.trim().parse::<f64>() {
            Ok(value) if value < 0.0 => Ok(None),
            Ok(value) => Ok(Some(value)),
            Err(error) => Err(format!("does not parse: {error}")),
        }
    }

    #[test]
    fn sealed_file_reads() {
        let folder = scratch("checksum", "read");
        let path = folder.join("entry");
        assert_eq!(read_sealed(&path, parse_number).unwrap(), Cached::Miss);
        std::fs::write(&path, seal("2.5")).unwrap();
        assert_eq!(read_sealed(&path, parse_number).unwrap(), Cached::Hit(2.5));
        std::fs::write(&path, seal("-1")).unwrap();
        assert_eq!(read_sealed(&path, parse_number).unwrap(), Cached::Miss);
        std::fs::write(&path, seal("x")).unwrap();
        assert!(matches!(read_sealed(&path, parse_number).unwrap(), Cached::Rejected(r) if r.starts_with("does not parse")));
        std::fs::write(&path, seal("2.5").replace("2.5", "2.6")).unwrap();
        assert_eq!(
            read_sealed(&path, parse_number).unwrap(),
            Cached::Rejected("checksum does not match".into())
        );
        std::fs::write(&path, [0xff, 0xfe]).unwrap();
        assert_eq!(
            read_sealed(&path, parse_number).unwrap(),
            Cached::Rejected("is not UTF-8 text".into())
        );
        // A folder in the file's place cannot be read, which is an error and no miss
        assert!(read_sealed(&folder, parse_number).is_err());
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn set_aside_renames() {
        let folder = scratch("checksum", "aside");
        let path = folder.join("entry.toml");
        std::fs::write(&path, "old").unwrap();
        let rejected = set_aside(&path, "checksum does not match").unwrap();
        assert_eq!(rejected, folder.join("entry.toml.rejected"));
        assert_eq!(
            set_aside_line(&path, &rejected, "line 21: expected three currents"),
            format!("{} set aside as entry.toml.rejected: line 21: expected three currents", path.display())
        );
        assert!(!path.exists());
        assert_eq!(std::fs::read_to_string(&rejected).unwrap(), "old");
        // No file to set aside
        assert!(set_aside(&path, "checksum does not match").is_err());
        std::fs::remove_dir_all(&folder).unwrap();
    }

    /// Runs `through_cache` on the file, counting how often the entry is made.
    fn look_up(path: &Path, made: &Cell<u32>) -> f64 {
        through_cache(
            path,
            |path| read_sealed(path, parse_number),
            || {
                made.set(made.get() + 1);
                Ok(7.25)
            },
            |path, value| crate::files::write_atomically(path, seal(&value.to_string())),
        )
        .unwrap()
    }

    #[test]
    fn through_cache_makes_once() {
        let folder = scratch("checksum", "through");
        let path = folder.join("entry");
        let made = Cell::new(0);
        assert_eq!(look_up(&path, &made), 7.25);
        assert_eq!(look_up(&path, &made), 7.25);
        assert_eq!(made.get(), 1);

        // Made from other inputs: made again, nothing set aside
        std::fs::write(&path, seal("-1")).unwrap();
        assert_eq!(look_up(&path, &made), 7.25);
        assert_eq!(made.get(), 2);
        assert!(!folder.join("entry.rejected").exists());

        // Edited: set aside and made again
        std::fs::write(&path, seal("7.25").replace("7.25", "7.5")).unwrap();
        assert_eq!(look_up(&path, &made), 7.25);
        assert_eq!(made.get(), 3);
        assert!(folder.join("entry.rejected").exists());
        assert_eq!(std::fs::read_dir(&folder).unwrap().count(), 2);

        // A failed make leaves no entry
        std::fs::write(&path, "garbled").unwrap();
        let failed = through_cache(
            &path,
            |path| read_sealed(path, parse_number),
            || anyhow::bail!("ngspice failed"),
            |_, _: &f64| panic!("a failed entry was written"),
        );
        assert!(failed.is_err());
        assert!(!path.exists());
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn sealed_toml_round_trip() {
        let folder = scratch("checksum", "toml");
        let path = folder.join("entry.toml");
        let read = |path: &Path| read_sealed_toml(path, |table: toml::Table| Ok(table["power"].as_float()));
        let value = toml::Table::from_iter([("power".to_string(), toml::Value::Float(2.5))]);
        write_sealed_toml(&path, &value).unwrap();
        assert_eq!(std::fs::read_to_string(&path).unwrap(), seal("power = 2.5\n"));
        assert_eq!(read(&path).unwrap(), Cached::Hit(2.5));

        std::fs::write(&path, seal("power = \n[x\n")).unwrap();
        let Cached::Rejected(reason) = read(&path).unwrap() else {
            panic!("a garbled body was read");
        };
        assert!(reason.starts_with("does not parse: ") && !reason.contains('\n'), "{reason}");
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn run_folder_is_emptied_before_a_run() {
        let folder = scratch("checksum", "runs");
        let left = folder.join("runs/entry/ngspice.log");
        std::fs::create_dir_all(left.parent().unwrap()).unwrap();
        std::fs::write(&left, "old").unwrap();
        let write = |path: &Path, value: &f64| write_atomically(path, seal(&value.to_string()));
        let run = |run_folder: &Path| {
            assert_eq!(run_folder, folder.join("runs/entry"));
            assert!(!run_folder.exists());
            Ok(7.25)
        };
        let value = through_run_cache(&folder, "entry", |path| read_sealed(path, parse_number), run, write);
        assert_eq!(value.unwrap(), 7.25);
        assert_eq!(std::fs::read_to_string(folder.join("entry.toml")).unwrap(), seal("7.25"));

        // A hit runs nothing
        let hit = through_run_cache(
            &folder,
            "entry",
            |path| read_sealed(path, parse_number),
            |_| panic!("a hit was run again"),
            |_, _| panic!("a hit was written again"),
        );
        assert_eq!(hit.unwrap(), 7.25);
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn one_entry_made_once_by_two_threads() {
        let folder = scratch("checksum", "two_threads");
        let runs = std::sync::atomic::AtomicUsize::new(0);
        let start = std::sync::Barrier::new(2);
        let values: Vec<f64> = std::thread::scope(|scope| {
            let calls: Vec<_> = (0..2)
                .map(|_| {
                    scope.spawn(|| {
                        start.wait();
                        through_run_cache(
                            &folder,
                            "entry",
                            |path| read_sealed(path, parse_number),
                            |run_folder| {
                                runs.fetch_add(1, std::sync::atomic::Ordering::SeqCst);
                                std::fs::create_dir_all(run_folder)?;
                                std::fs::write(run_folder.join("ngspice.log"), "run")?;
                                Ok(3.5)
                            },
                            |path, value| write_atomically(path, seal(&value.to_string())),
                        )
                        .unwrap()
                    })
                })
                .collect();
            calls.into_iter().map(|call| call.join().unwrap()).collect()
        });
        assert_eq!(values, [3.5, 3.5]);
        assert_eq!(runs.load(std::sync::atomic::Ordering::SeqCst), 1);
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn first_line_only() {
        assert_eq!(first_line("TOML parse error at line 3\n  |\n3 | x\n"), "TOML parse error at line 3");
        assert_eq!(first_line(""), "");
    }
}
