#!/usr/bin/env bash
# ==============================================================================
# caught.sh    Whether one fit of the copy catches a fault
# ==============================================================================
set -Eeuo pipefail

# Exit 1 says the fault was caught, so a command that fails where no exit is written must
# end in 2 and never fall through to the status of set -e.
trap 'echo "caught.sh: line $LINENO failed (status $?)" >&2; exit 2' ERR

usage() {
  echo "usage: tests/faults/caught.sh DEVICE FIGURE (sky130_fd_pr__pnp_05v5_W3p40L3p40 ic_err_pct)" >&2
  exit 2
}

cant() {
  echo "caught.sh: $*" >&2
  exit 2
}

# ------------------------------------------------------------------------------
# Arguments
# ------------------------------------------------------------------------------

[ $# -eq 2 ] || usage
device=$1
figure=$2
[[ $device =~ ^sky130_fd_pr__[A-Za-z0-9_]+$ ]] || { echo "caught.sh: '$device' is not a full device name of the kit" >&2; usage; }
[[ $figure =~ ^[A-Za-z0-9_]+$ ]] || { echo "caught.sh: '$figure' is not a figure name" >&2; usage; }

cd "$(dirname "$0")/../.."
BIN=target/release/gauge-sgp
out=build/caught
log=$out/fit.log
tsv=$out/misses.tsv
head=$'# device\tsection\ttemp\tfigure\tvalue\tbound\tat'

# ------------------------------------------------------------------------------
# First section where the clean run's figure held
# ------------------------------------------------------------------------------

# The clean run's records are read, not its corners, because a card withheld for another
# figure (the small device's at 150 C) still proves a fault on this one.
[ -x "$BIN" ] || cant "no $BIN, so first-held could not run and no section can be chosen"
status=0
held=$("$BIN" first-held --device "$device" --figure "$figure" --out build 2>&1) || status=$?
if [ "$status" -ne 0 ]; then
  echo "caught.sh: gauge-sgp first-held gave no section of $device where $figure held in the clean run (exit $status):" >&2
  { grep -v 'MISS' <<< "$held" || true; } | sed 's/^/  /' >&2
  exit 2
fi
[[ $held =~ ^[a-z0-9_]+$ ]] || cant "gauge-sgp first-held printed no single section name for $figure of $device (read '$(tr '\n' ' ' <<< "$held" | sed 's/MISS/miss/g')')"
section=$held

# ------------------------------------------------------------------------------
# Fit of that section alone
# ------------------------------------------------------------------------------

# A fresh folder keeps the copy's own cards, misses and cache out of reach.
rm -rf "$out"
mkdir -p "$out"
status=0
"$BIN" fit --device "$device" --section "$section" --out "$out" --jobs 1 > "$log" 2>&1 || status=$?

# The tail goes to stderr without its MISS lines, because a fit that could not run is no catch
# and must not print the line a fault entry looks for.
tail_of_log() {
  echo "last lines of $log (miss lines left out):" >&2
  { tail -n 20 "$log" | grep -v '^MISS' || true; } | sed 's/^/  /' >&2
}
if [ "$status" -gt 1 ]; then
  echo "caught.sh: gauge-sgp fit of $device at $section could not run (exit $status)" >&2
  tail_of_log
  exit 2
fi
if [ ! -f "$tsv" ]; then
  echo "caught.sh: gauge-sgp fit exited $status and wrote no $tsv" >&2
  tail_of_log
  exit 2
fi

# ------------------------------------------------------------------------------
# Misses of the figure, by the list and by the log
# ------------------------------------------------------------------------------

# the MISS line of every row of the figure, as the fit prints it; GARBLED on an unread row
expected=$(awk -F '\t' -v head="$head" -v d="$device" -v s="$section" -v f="$figure" '
  NR == 1 { if ($0 != head) { print "GARBLED line 1: not the column heads"; exit } next }
  /^#/ || /^[[:space:]]*$/ { next }
  NF != 7 || $1 == "" || $2 == "" || $4 == "" || $5 == "" || $6 == "" || ($3 != "" && $3 !~ /^-?[0-9]+(\.[0-9]+)?$/) {
    print "GARBLED line " NR ": " $0; exit
  }
  $1 == d && $2 == s && $4 == f {
    corner = ($3 == "") ? $2 : $2 "/" $3
    print "MISS " $1 " " corner " " $4 " " $5 " (bound " $6 ") at " $7
  }
  END { if (NR == 0) print "GARBLED: empty file" }
' "$tsv")
if grep -q '^GARBLED' <<< "$expected"; then
  cant "$tsv: $(grep -m1 '^GARBLED' <<< "$expected" | sed 's/^GARBLED //')"
fi

# every MISS line of the figure in the log
printed=$(awk -v d="$device" -v s="$section" -v f="$figure" '
  $1 == "MISS" && $2 == d && ($3 == s || index($3, s "/") == 1) && $4 == f
' "$log")

# Both sides are shown field by field, so that this exit 2 never prints a MISS line.
fields() { awk '$0 != "" { printf "  corner=%s value=%s\n", $3, $5 }'; }
if [ "$(sort -u <<< "$expected")" != "$(sort -u <<< "$printed")" ]; then
  echo "caught.sh: $tsv and the miss lines of $log disagree on $figure of $device at $section" >&2
  echo "rows of $tsv:" >&2
  fields <<< "$expected" >&2
  echo "miss lines of $log:" >&2
  fields <<< "$printed" >&2
  exit 2
fi

if [ -n "$printed" ]; then
  echo "$printed"
  exit 1
fi
echo "held: $figure of $device at $section, no miss in gauge-sgp fit (exit $status)"
exit 0
