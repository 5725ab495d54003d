#!/usr/bin/env bash
# ==============================================================================
# bench.sh    Kit load and fit times for the README
# ==============================================================================
set -euo pipefail
cd "$(dirname "$0")/.."
BIN=target/release/gauge-sgp
JOBS=${JOBS:-2}    # the CI machine's cores
KIT=${KIT:-$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice}
work=build/bench
rm -rf "$work" && mkdir -p "$work"
printf 'set num_threads=1\nset ngbehavior=hsa\n' > "$work/.spiceinit"

now() { date +%s.%N; }
secs() { awk -v a="$1" -v b="$2" 'BEGIN { printf "%.3f", b - a }'; }

# ------------------------------------------------------------------------------
# Kit load in one session
# ------------------------------------------------------------------------------

# one device at its operating point
body='xq 0 b e sky130_fd_pr__pnp_05v5_W0p68L0p68
ve e 0 dc 0.7
vb b 0 dc 0
.control
op
.endc
.end'

# tt by .include lines, as gauge-sgp writes them, and by .lib
dir=$(dirname "$KIT")
{ echo "* load by include lines"; sed -n '/^\.lib tt$/,/^\.endl/p' "$KIT" | grep -E '^\.(param|include)' | sed "s#^\.include #.include $dir/#"; echo "$body"; } > "$work/include.sp"
{ echo "* load by .lib"; echo ".lib $KIT tt"; echo "$body"; } > "$work/lib.sp"

# The log must show the compatibility mode set in .spiceinit, to avoid timing a session that ran
# without gauge-sgp's settings.
for deck in include lib; do
  t0=$(now); (cd "$work" && SPICE_USERINIT_DIR=$PWD ngspice -b $deck.sp > $deck.log 2>&1); t1=$(now)
  grep -q 'Compatibility modes selected: hs a' "$work/$deck.log" || { echo "bench: $deck.sp did not read its .spiceinit" >&2; exit 1; }
  eval "t_$deck=$(secs $t0 $t1)"
done
echo "session load, tt section by .include lines: ${t_include} s"
echo "session load, .lib sky130.lib.spice tt:     ${t_lib} s"
awk -v a="$t_lib" -v b="$t_include" 'BEGIN { printf "ratio .lib / .include: %.1f\n", a / b }'

# ------------------------------------------------------------------------------
# Fit, cold and hot cache
# ------------------------------------------------------------------------------

# Exit 1 of the fit (a card missed) is still timed. Only exit 2, a fit that could not run, stops
# the benchmark.
rm -rf build/cache
t0=$(now); $BIN fit --jobs "$JOBS" 2> "$work/fit-cold.err" || [ $? -le 1 ]; t1=$(now)
echo "gauge-sgp fit, both devices at tt, cold cache: $(secs $t0 $t1) s with --jobs $JOBS ($(nproc) cores)"
t0=$(now); $BIN fit --jobs "$JOBS" 2> "$work/fit-hot.err" || [ $? -le 1 ]; t1=$(now)
echo "gauge-sgp fit, both devices at tt, hot cache:  $(secs $t0 $t1) s with --jobs $JOBS ($(nproc) cores)"
grep -m1 '^run ' "$work/fit-cold.err"
