use std::path::{Path, PathBuf};
use std::process::{Child, Command, Output, Stdio};

const OTIS: &str = env!("CARGO_BIN_EXE_otis");
const RUN: &str =
    "flavours = [\"R\"]\ncells = [\"DFFHQNx2\"]\n\n[[corner]]\nprocess = \"TT\"\ntemperatures = [25.0]\n";

/// A project folder with a one-library run and copies of the repository's inputs.
fn project(name: &str) -> PathBuf {
    let root = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join(name);
    let _ = std::fs::remove_dir_all(&root);
    std::fs::create_dir_all(root.join("checks")).unwrap();
    std::fs::create_dir_all(root.join("signoff")).unwrap();
    std::fs::create_dir_all(root.join("sta")).unwrap();
    std::fs::write(root.join("otis.toml"), RUN).unwrap();
    let repository = Path::new(env!("CARGO_MANIFEST_DIR"));
    for file in ["cells.toml", "checks/limits.toml", "signoff/pending", "sta/otis_power.v", "sta/map.tcl", "sta/report_power.tcl"] {
        std::fs::copy(repository.join(file), root.join(file)).unwrap();
    }
    root
}

/// `otis run` with every path given, so a second taker of build/ is the only difference.
fn start_run(root: &Path, build: &str) -> Child {
    Command::new(OTIS)
        .arg("run")
        .arg("--config")
        .arg(root.join("otis.toml"))
        .arg("--cells")
        .arg(root.join("cells.toml"))
        .arg("--build")
        .arg(root.join(build))
        .env("RAYON_NUM_THREADS", "1")
        .current_dir(root)
        .stdout(Stdio::piped())
        .stderr(Stdio::piped())
        .spawn()
        .unwrap()
}

fn finished(child: Child, what: &str) -> Output {
    let output = child.wait_with_output().unwrap();
    assert!(
        output.status.success(),
        "{what} failed:\n{}",
        String::from_utf8_lossy(&output.stderr)
    );
    output
}

/// Every file under a folder, by relative path, with its bytes.
fn files(folder: &Path) -> Vec<(PathBuf, Vec<u8>)> {
    let mut found = Vec::new();
    let mut pending = vec![folder.to_path_buf()];
    while let Some(next) = pending.pop() {
        for entry in std::fs::read_dir(&next).unwrap() {
            let path = entry.unwrap().path();
            if path.is_dir() {
                pending.push(path);
            } else {
                found.push((
                    path.strip_prefix(folder).unwrap().to_path_buf(),
                    std::fs::read(&path).unwrap(),
                ));
            }
        }
    }
    found.sort();
    found
}

// Two runs at once on a fresh build/ once both failed reading each other's half-written sweep.
#[test]
fn two_runs_share_one_build_folder() {
    let root = project("two-runs");
    let first = start_run(&root, "build");
    let second = start_run(&root, "build");
    let single = start_run(&root, "single");

    let outputs = [finished(first, "first run"), finished(second, "second run")];
    finished(single, "single run");

    let waited = outputs
        .iter()
        .filter(|o| String::from_utf8_lossy(&o.stderr).contains("is in use by another run; waiting"))
        .count();
    assert_eq!(waited, 1, "exactly one run waits for the other");

    for folder in ["lib", "results"] {
        let shared = files(&root.join("build").join(folder));
        let alone = files(&root.join("single").join(folder));
        let names: Vec<_> = shared.iter().map(|(name, _)| name.clone()).collect();
        assert_eq!(
            names,
            alone.iter().map(|(name, _)| name.clone()).collect::<Vec<_>>()
        );
        assert!(!names.is_empty());
        for ((name, bytes), (_, single)) in shared.iter().zip(&alone) {
            assert!(bytes == single, "{} differs from a single run's", name.display());
        }
    }
}

// Run and check from another working folder find cells.toml, build/, the limits and the pending
// list beside the given otis.toml.
#[test]
fn run_and_check_from_another_folder() {
    let root = project("elsewhere");
    let away = root.join("away");
    std::fs::create_dir_all(&away).unwrap();
    let config = root.join("otis.toml");

    for command in ["run", "check"] {
        let output = Command::new(OTIS)
            .args([command, "--jobs", "1", "--config"])
            .arg(&config)
            .current_dir(&away)
            .output()
            .unwrap();
        let stderr = String::from_utf8_lossy(&output.stderr);
        assert!(output.status.success(), "otis {command} failed:\n{stderr}");

        // One prefix on every progress line
        for line in stderr.lines() {
            assert!(line.starts_with("otis: "), "otis {command} printed \"{line}\"");
        }
        if command == "check" {
            let stdout = String::from_utf8_lossy(&output.stdout);
            assert!(
                stdout.contains("written-liberty otis_seq_R_tt_0p70v_25c PASS"),
                "{stdout}"
            );
            assert!(
                stdout.contains("report-power otis_seq_R_tt_0p70v_25c PASS: 4 states compared"),
                "{stdout}"
            );
            for point in ["tt 40", "tt 70", "ff 0", "ss 100"] {
                assert!(stdout.contains(&format!("held-out {point} degC PASS")), "{stdout}");
            }
            assert!(stdout.contains("otis check: PASS"), "{stdout}");
        }
    }
    assert!(root.join("build/lib/tt_25/otis_seq_R_tt_0p70v_25c.lib").is_file());
    assert!(root.join("build/check/written_liberty.txt").is_file());
    assert!(root.join("build/check/held_out.txt").is_file());
    assert!(root.join("build/check/report_power.txt").is_file());
    assert_eq!(
        std::fs::read_dir(&away).unwrap().count(),
        0,
        "nothing is written in the working folder"
    );

    // A missing limits file named on the command line stops the check
    let output = Command::new(OTIS)
        .args(["check", "--jobs", "1", "--limits", "absent.toml", "--config"])
        .arg(&config)
        .current_dir(&away)
        .output()
        .unwrap();
    assert!(!output.status.success());
    assert!(String::from_utf8_lossy(&output.stderr).contains("absent.toml"));

    // So does a pending list named on the command line that defers an accuracy check
    let pending = root.join("deferred");
    std::fs::write(&pending, "otis:held_out   later\n").unwrap();
    let output = Command::new(OTIS)
        .args(["check", "--jobs", "1", "--pending"])
        .arg(&pending)
        .arg("--config")
        .arg(&config)
        .current_dir(&away)
        .output()
        .unwrap();
    assert!(!output.status.success());
    let stdout = String::from_utf8_lossy(&output.stdout);
    assert!(
        stdout.contains("pending list FAIL: line 1: row otis:held_out names the project's accuracy check held_out"),
        "{stdout}"
    );
}
