// =============================================================================
// build.rs    Source commit for card headers and run id
// =============================================================================

use std::process::Command;

fn git(args: &[&str]) -> Option<String> {
    let out = Command::new("git").args(args).output().ok()?;
    out.status.success().then(|| String::from_utf8_lossy(&out.stdout).trim().to_string())
}

fn main() {
    // commit, dirty or unknown
    let commit = match git(&["rev-parse", "HEAD"]) {
        Some(hash) if !hash.is_empty() => {
            let dirty = git(&["status", "--porcelain", "--untracked-files=no"]).map_or(false, |s| !s.is_empty());
            if dirty { format!("{hash}-dirty") } else { hash }
        }
        _ => "unknown".to_string(),
    };
    println!("cargo:rustc-env=GAUGE_SGP_COMMIT={commit}");

    // rebuild triggers
    for path in [".git/HEAD", ".git/index", ".git/refs/heads", "src", "decks", "cells"] {
        println!("cargo:rerun-if-changed={path}");
    }
}
