#!/usr/bin/env bash
# ==============================================================================
# floor.sh    Floor of every missed card and both tt cards
# ==============================================================================
# Reads the last fit's build/misses.tsv. One floor a process, JOBS at once; each
# runs on one thread. Prints one FLOOR line a pair and writes them to
# build/floor/summary.txt, after removing the floors of an earlier run. Exit 2
# when a floor could not run.
set -uo pipefail
cd "$(dirname "$0")/.."
BIN=target/release/gauge-sgp
JOBS=${JOBS:-2}
OUT=${OUT:-build}
misses=$OUT/misses.tsv
[ -f "$misses" ] || { echo "floor: no $misses; run make cards first" >&2; exit 2; }

# pairs: every missed (device, section) of the last fit, and tt of both devices
pairs=$( { awk -F'\t' '!/^#/ && NF >= 2 { print $1, $2 }' "$misses"
           for d in sky130_fd_pr__pnp_05v5_W0p68L0p68 sky130_fd_pr__pnp_05v5_W3p40L3p40; do echo "$d tt"; done; } | sort -u)
[ -n "$pairs" ] || { echo "floor: no pair to run" >&2; exit 2; }

# A floor of a pair that is no longer missed never stands beside this run's.
rm -rf "$OUT/floor" && mkdir -p "$OUT/floor"
logs=$OUT/floor/logs
rm -rf "$logs" && mkdir -p "$logs"
echo "$pairs" | xargs -P "$JOBS" -L 1 sh -c '
  d=$1; s=$2; log=$0/${d#sky130_fd_pr__}-$s
  '"$BIN"' floor --device "$d" --section "$s" --out '"$OUT"' > "$log.out" 2> "$log.err"
  echo $? > "$log.status"' "$logs"

# one line a pair, in the pairs' order
status=0
: > "$OUT/floor/summary.txt"
while read -r d s; do
  log=$logs/${d#sky130_fd_pr__}-$s
  code=$(cat "$log.status" 2>/dev/null || echo 2)
  case $code in
    0|1) grep '^FLOOR ' "$log.out" >> "$OUT/floor/summary.txt" || { echo "floor: $d $s printed no FLOOR line" >&2; status=2; } ;;
    *) echo "floor: $d $s could not run: $(tail -1 "$log.err")" | tee -a "$OUT/floor/summary.txt" >&2; status=2 ;;
  esac
done <<< "$pairs"
cat "$OUT/floor/summary.txt"
exit $status
