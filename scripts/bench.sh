#!/usr/bin/env bash
# Benchmark of gauge-sgp (make bench): a measurement printed for the README, never a test.
# Prints the load time of the kit in one ngspice session, by the section's plain .include lines
# (as gauge-sgp writes them) against `.lib sky130.lib.spice tt`, and the time of `gauge-sgp fit`
# for both devices at tt with a cold and a hot cache, with --jobs JOBS (default 2, the CI machine's cores).
set -euo pipefail
cd "$(dirname "$0")/.."
BIN=target/release/gauge-sgp
JOBS=${JOBS:-2}
KIT=${KIT:-$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice}
work=build/bench
rm -rf "$work" && mkdir -p "$work"
printf 'set num_threads=1\nset ngbehavior=hsa\n' > "$work/.spiceinit"

now() { date +%s.%N; }
secs() { awk -v a="$1" -v b="$2" 'BEGIN { printf "%.3f", b - a }'; }

# One device at its operating point: the session's load of the kit is what is timed.
body='xq 0 b e sky130_fd_pr__pnp_05v5_W0p68L0p68
ve e 0 dc 0.7
vb b 0 dc 0
.control
op
.endc
.end'
dir=$(dirname "$KIT")
{ echo "* load by include lines"; sed -n '/^\.lib tt$/,/^\.endl/p' "$KIT" | grep -E '^\.(param|include)' | sed "s#^\.include #.include $dir/#"; echo "$body"; } > "$work/include.sp"
{ echo "* load by .lib"; echo ".lib $KIT tt"; echo "$body"; } > "$work/lib.sp"
for deck in include lib; do
  t0=$(now); (cd "$work" && SPICE_USERINIT_DIR=$PWD ngspice -b $deck.sp > $deck.log 2>&1); t1=$(now)
  grep -q 'Compatibility modes selected: hs a' "$work/$deck.log" || { echo "bench: $deck.sp did not read its .spiceinit" >&2; exit 1; }
  eval "t_$deck=$(secs $t0 $t1)"
done
echo "session load, tt section by .include lines: ${t_include} s"
echo "session load, .lib sky130.lib.spice tt:     ${t_lib} s"
awk -v a="$t_lib" -v b="$t_include" 'BEGIN { printf "ratio .lib / .include: %.1f\n", a / b }'

rm -rf build/cache
t0=$(now); $BIN fit --jobs "$JOBS" 2> "$work/fit-cold.err" || [ $? -le 1 ]; t1=$(now)
echo "gauge-sgp fit, both devices at tt, cold cache: $(secs $t0 $t1) s with --jobs $JOBS ($(nproc) cores)"
t0=$(now); $BIN fit --jobs "$JOBS" 2> "$work/fit-hot.err" || [ $? -le 1 ]; t1=$(now)
echo "gauge-sgp fit, both devices at tt, hot cache:  $(secs $t0 $t1) s with --jobs $JOBS ($(nproc) cores)"
grep -m1 '^run ' "$work/fit-cold.err"
