use anyhow::{ensure, Context, Result};
use std::process::Command;

// the checked-out commit, and whether the tree differs from it
pub fn commit() -> Result<String> {
    let git = |args: &[&str]| -> Result<String> {
        let output = Command::new("git").args(args).output().context("cannot run git")?;
        ensure!(output.status.success(), "git {} failed", args.join(" "));
        Ok(String::from_utf8(output.stdout)?.trim().to_string())
    };
    let head = git(&["rev-parse", "--short", "HEAD"])?;
    let changed = !git(&["status", "--porcelain", "--untracked-files=no"])?.is_empty();
    Ok(if changed {
        format!("{head} with uncommitted changes")
    } else {
        head
    })
}
