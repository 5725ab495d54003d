#!/usr/bin/env bash
# ==============================================================================
# make.sh    Curves of the large device at fs, for rounds_fs
# ==============================================================================
# Usage: tests/cases/rounds/make.sh
# Runs the kit's session of the large device at fs through record.rs, which
# writes held.tsv, forward.tsv, output.tsv and open_collector.tsv here.
set -euo pipefail
here=$(cd "$(dirname "$0")" && pwd)
top=$(git -C "$here" rev-parse --show-toplevel)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

# record.rs as a program on the crate of this tree
mkdir -p "$work/record/src"
cp "$here/record.rs" "$work/record/src/main.rs"
cat > "$work/record/Cargo.toml" <<TOML
[package]
name = "record"
version = "0.1.0"
edition = "2021"
publish = false

[dependencies]
gauge-sgp = { path = "$top" }

[workspace]
TOML
cp "$top/Cargo.lock" "$work/record/Cargo.lock"
CARGO_TARGET_DIR="$top/target/record" cargo build --release -q --manifest-path "$work/record/Cargo.toml"

commit=$(git -C "$top" rev-parse --short HEAD)
[ -z "$(git -C "$top" status --porcelain --untracked-files=no -- src decks)" ] || commit="$commit-dirty"
"$top/target/record/release/record" "$here" "$work/build" \
  "made by tests/cases/rounds/make.sh (record.rs) from commit $commit, $(ngspice -v 2>&1 | grep -m1 -o 'ngspice-[0-9.]*')"
