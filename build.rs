use std::path::Path;
use std::process::Command;

// what the binary is built from
const SOURCES: [&str; 5] = ["src", "decks", "build.rs", "Cargo.toml", "Cargo.lock"];

fn main() {
    for source in SOURCES {
        println!("cargo:rerun-if-changed={source}");
    }
    let commit = commit().unwrap_or_else(|| "unknown (no git)".to_string());
    println!("cargo:rustc-env=OTIS_COMMIT={commit}");
}

// the checked-out commit, and whether the sources differ from it
fn commit() -> Option<String> {
    let git = |args: &[&str]| -> Option<String> {
        let output = Command::new("git").args(args).output().ok()?;
        output
            .status
            .success()
            .then(|| String::from_utf8_lossy(&output.stdout).trim().to_string())
    };

    // A commit moves HEAD or its branch and touches no source, so both are watched too
    let mut refs = vec!["HEAD".to_string(), "packed-refs".to_string()];
    refs.extend(git(&["symbolic-ref", "-q", "HEAD"]));
    for name in refs {
        if let Some(path) = git(&["rev-parse", "--git-path", &name]) {
            if Path::new(&path).exists() {
                println!("cargo:rerun-if-changed={path}");
            }
        }
    }

    let head = git(&["rev-parse", "--short", "HEAD"])?;
    // without optional locks, status leaves the index alone, so the build does not dirty itself
    let mut status = vec!["--no-optional-locks", "status", "--porcelain", "--"];
    status.extend(SOURCES);
    let changed = !git(&status)?.is_empty();
    Some(if changed {
        format!("{head} with uncommitted changes")
    } else {
        head
    })
}
