use anyhow::{Context, Result};
use fs4::{FileExt, TryLockError};
use std::fs::{File, OpenOptions};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::sync::{Arc, Mutex, OnceLock};

// PROJECT PATHS

/// Folder of the run configuration; cells.toml, build/, checks/ and signoff/ are found beside it.
pub fn project_root(config: &Path) -> &Path {
    config.parent().unwrap_or(Path::new(""))
}

/// The given path as it stands, else the default under the project root.
pub fn beside(root: &Path, given: Option<PathBuf>, default: &str) -> PathBuf {
    given.unwrap_or_else(|| root.join(default))
}

// RUN LOCK

/// Exclusive advisory lock on build/.lock, held until dropped or the process ends.
#[derive(Debug)]
pub struct RunLock {
    _file: File,
}

impl RunLock {
    /// Takes the lock, waiting behind another run with a line that says so.
    pub fn take(build: &Path) -> Result<RunLock> {
        Self::take_or(build, || {
            crate::progress::line(format!(
                "{} is in use by another run; waiting",
                build.join("").display()
            ))
        })
    }

    /// Takes the lock, calling `waiting` once before blocking when another holder has it.
    pub fn take_or(build: &Path, waiting: impl FnOnce()) -> Result<RunLock> {
        std::fs::create_dir_all(build).with_context(|| format!("cannot make {}", build.display()))?;
        let path = build.join(".lock");
        let file = OpenOptions::new()
            .create(true)
            .truncate(false)
            .write(true)
            .open(&path)
            .with_context(|| format!("cannot open {}", path.display()))?;

        // fs4's trait methods share their names with File's own lock methods, so they are called
        // through the trait.
        match FileExt::try_lock(&file) {
            Ok(()) => {}
            Err(TryLockError::WouldBlock) => {
                waiting();
                FileExt::lock(&file).with_context(|| format!("cannot lock {}", path.display()))?;
            }
            Err(TryLockError::Error(error)) => {
                return Err(error).with_context(|| format!("cannot lock {}", path.display()));
            }
        }
        Ok(RunLock { _file: file })
    }
}

// ATOMIC WRITES

/// One lock a path for the life of the process. Two threads that would make the same file in the
/// same run folder (one table, one reference state, one pin) take it, so that the second waits
/// and then reads what the first wrote.
pub fn path_lock(path: &Path) -> Arc<Mutex<()>> {
    static LOCKS: OnceLock<Mutex<BTreeMap<PathBuf, Arc<Mutex<()>>>>> = OnceLock::new();
    let mut locks = LOCKS
        .get_or_init(Default::default)
        .lock()
        .unwrap_or_else(|poisoned| poisoned.into_inner());
    locks.entry(path.to_path_buf()).or_default().clone()
}

/// Writes beside the target and renames into place, so a reader never sees half a file.
pub fn write_atomically(path: &Path, bytes: impl AsRef<[u8]>) -> Result<()> {
    let parent = path
        .parent()
        .filter(|p| !p.as_os_str().is_empty())
        .unwrap_or(Path::new("."));
    std::fs::create_dir_all(parent).with_context(|| format!("cannot make {}", parent.display()))?;
    let name = path
        .file_name()
        .with_context(|| format!("{} names no file", path.display()))?;
    let mut partial_name = name.to_os_string();
    partial_name.push(format!(".partial-{}", std::process::id()));
    let partial = parent.join(partial_name);

    let written = std::fs::write(&partial, bytes)
        .with_context(|| format!("cannot write {}", partial.display()))
        .and_then(|()| {
            std::fs::rename(&partial, path).with_context(|| format!("cannot write {}", path.display()))
        });
    if written.is_err() {
        let _ = std::fs::remove_file(&partial);
    }
    written
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::sync::mpsc;
    use std::time::Duration;

    fn scratch(name: &str) -> PathBuf {
        let folder = std::env::temp_dir().join(format!("otis-files-{name}-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&folder);
        folder
    }

    #[test]
    fn roots_and_defaults() {
        assert_eq!(project_root(Path::new("otis.toml")), Path::new(""));
        assert_eq!(
            beside(project_root(Path::new("otis.toml")), None, "build"),
            Path::new("build")
        );

        let root = project_root(Path::new("/work/project/otis.toml"));
        assert_eq!(root, Path::new("/work/project"));
        assert_eq!(
            beside(root, None, "checks/limits.toml"),
            Path::new("/work/project/checks/limits.toml")
        );
        assert_eq!(
            beside(project_root(Path::new("sub/otis.toml")), None, "signoff/pending"),
            Path::new("sub/signoff/pending")
        );

        // A given path is taken as it stands, relative to the working folder
        assert_eq!(
            beside(root, Some("elsewhere/cells.toml".into()), "cells.toml"),
            Path::new("elsewhere/cells.toml")
        );
    }

    #[test]
    fn second_taker_waits_for_the_first() {
        let build = scratch("lock");
        let first = RunLock::take_or(&build, || panic!("the first taker found the lock held")).unwrap();

        let (sender, receiver) = mpsc::channel();
        let folder = build.clone();
        let second = std::thread::spawn(move || {
            let waiting = sender.clone();
            let lock = RunLock::take_or(&folder, move || waiting.send("waiting").unwrap()).unwrap();
            sender.send("taken").unwrap();
            lock
        });

        assert_eq!(receiver.recv_timeout(Duration::from_secs(10)).unwrap(), "waiting");
        assert!(
            receiver.recv_timeout(Duration::from_millis(300)).is_err(),
            "the second taker went on while the first held the lock"
        );
        drop(first);
        assert_eq!(receiver.recv_timeout(Duration::from_secs(10)).unwrap(), "taken");
        drop(second.join().unwrap());

        // Free again
        RunLock::take_or(&build, || panic!("the lock was not released")).unwrap();
        std::fs::remove_dir_all(&build).unwrap();
    }

    #[test]
    fn lock_on_a_file_fails() {
        let folder = scratch("lockfile");
        std::fs::create_dir_all(&folder).unwrap();
        let blocker = folder.join("build");
        std::fs::write(&blocker, "").unwrap();
        assert!(RunLock::take_or(&blocker, || ()).is_err());
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn atomic_write_replaces_the_file() {
        let folder = scratch("write");
        let path = folder.join("lib").join("tt_25").join("a.lib");
        write_atomically(&path, "first").unwrap();
        write_atomically(&path, "second").unwrap();
        assert_eq!(std::fs::read_to_string(&path).unwrap(), "second");
        let names: Vec<_> = std::fs::read_dir(path.parent().unwrap())
            .unwrap()
            .map(|entry| entry.unwrap().file_name())
            .collect();
        assert_eq!(names, vec!["a.lib"]);

        // A target that is a folder fails and leaves no partial file
        let blocked = folder.join("lib").join("tt_25");
        assert!(write_atomically(&blocked, "x").is_err());
        assert_eq!(std::fs::read_dir(folder.join("lib")).unwrap().count(), 1);
        std::fs::remove_dir_all(&folder).unwrap();
    }
}
