#!/usr/bin/env bash
# ==============================================================================
# bench.sh    Kit load, session and fit times for the README
# ==============================================================================
set -euo pipefail
cd "$(dirname "$0")/.."
BIN=target/release/gauge-sgp
JOBS=${JOBS:-2}    # the CI machine's cores
KIT=${KIT:-$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice}
DEVICES=(sky130_fd_pr__pnp_05v5_W0p68L0p68 sky130_fd_pr__pnp_05v5_W3p40L3p40)
SECTIONS=(tt sf ff ss fs ll hh hl lh)    # the fit's default sections, in the kit's order
work=build/bench
out=$work/out
rm -rf "$work" && mkdir -p "$work"
printf 'set num_threads=1\nset ngbehavior=hsa\n' > "$work/.spiceinit"

now() { date +%s.%N; }
load() { cut -d' ' -f1 /proc/loadavg; }
secs() { awk -v a="$1" -v b="$2" 'BEGIN { printf "%.3f", b - a }'; }

# The benchmark runs in its own output folder, so its cold runs never empty the project's cache.
fit() { $BIN fit --out "$out" "$@" || [ $? -le 1 ]; }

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
echo "kit load, tt section by .include lines: ${t_include} s (load $(load))"
echo "kit load, .lib sky130.lib.spice tt:     ${t_lib} s (load $(load))"
awk -v a="$t_lib" -v b="$t_include" 'BEGIN { printf "ratio .lib / .include: %.1f\n", a / b }'

# ------------------------------------------------------------------------------
# One (device, section) on one core, cold and hot cache
# ------------------------------------------------------------------------------

echo
echo "budgets (architecture section 10): a pair cold <= 2 s on one core, the fit's own arithmetic <= 1.0 s a pair,"
echo "one call of step 6 <= 20 ms, the whole fit cold <= 60 s and hot <= 5 s on 2 cores; $(nproc) cores here"
printf '\n%-20s %-7s %-8s %-10s %-9s %-5s %-15s %-38s %-62s %s\n' device section sessions "cold (s)" "hot (s)" load "arithmetic (s)" "step 6 call, 25 C" "steps 8 to 10" "step 6 at each temperature (step 14)"
t_pairs=0
for d in "${DEVICES[@]}"; do
  for s in "${SECTIONS[@]}"; do
    rm -rf "$out/cache"
    log=$work/fit-${d#sky130_fd_pr__}-$s
    t0=$(now); fit --device "$d" --section "$s" --jobs 1 > "$log-cold.out" 2> "$log-cold.err"; t1=$(now)
    t2=$(now); fit --device "$d" --section "$s" --jobs 1 > "$log-hot.out" 2> "$log-hot.err"; t3=$(now)
    sessions=$(grep -c '^session ' "$log-cold.err" || true)
    step6=$(grep -m1 '^step 6 ' "$log-cold.err" | sed 's/^step 6 [^:]*: //' || true)
    steps=$(grep -m1 '^steps 8 to 10 ' "$log-cold.err" | sed 's/^steps 8 to 10 [^:]*: //' || true)
    step14=$(grep -m1 '^steps 12 to 14 ' "$log-cold.err" | sed 's/^.*; step 6 at/step 6 at/' || true)
    arith=$(grep -m1 '^extraction ' "$log-hot.err" | sed -E 's/^extraction [^:]*: ([0-9.]+) ms.*/\1/' || true)
    [ -n "$step6" ] && [ -n "$steps" ] && [ -n "$step14" ] && [ -n "$arith" ] || { echo "bench: no step 6, steps 8 to 10, steps 12 to 14 or extraction line for $d $s" >&2; exit 1; }
    printf '%-20s %-7s %-8s %-10s %-9s %-5s %-15s %-38s %-62s %s\n' "${d#sky130_fd_pr__}" "$s" "$sessions" "$(secs $t0 $t1)" "$(secs $t2 $t3)" "$(load)" "$(awk -v m="$arith" 'BEGIN { printf "%.3f", m / 1000 }')" "$step6" "$steps" "$step14"
    t_pairs=$(awk -v a="$t_pairs" -v b="$(secs $t0 $t1)" 'BEGIN { printf "%.3f", a + b }')
  done
done
echo "sum of the cold times above: ${t_pairs} s"

# ------------------------------------------------------------------------------
# Whole fit, cold and hot cache
# ------------------------------------------------------------------------------

rm -rf "$out/cache"
t0=$(now); fit --jobs "$JOBS" > "$work/fit-cold.out" 2> "$work/fit-cold.err"; t1=$(now); load_cold=$(load)
t2=$(now); fit --jobs "$JOBS" > "$work/fit-hot.out" 2> "$work/fit-hot.err"; t3=$(now)

# The default must have run every (device, section) above once, and no other.
for log in fit-cold fit-hot; do
  n=$(grep -c '^done ' "$work/$log.err" || true)
  [ "$n" -eq $(( ${#DEVICES[@]} * ${#SECTIONS[@]} )) ] || { echo "bench: $log ran $n sessions, not ${#DEVICES[@]} x ${#SECTIONS[@]}" >&2; exit 1; }
  for d in "${DEVICES[@]}"; do
    for s in "${SECTIONS[@]}"; do
      grep -q "^done ${d#sky130_fd_pr__} $s: " "$work/$log.err" || { echo "bench: $log did not run ${d#sky130_fd_pr__} at $s" >&2; exit 1; }
    done
  done
done
echo
echo "gauge-sgp fit, ${#DEVICES[@]} devices x ${#SECTIONS[@]} sections, cold cache: $(secs $t0 $t1) s with --jobs $JOBS ($(nproc) cores, load $load_cold)"
echo "gauge-sgp fit, ${#DEVICES[@]} devices x ${#SECTIONS[@]} sections, hot cache:  $(secs $t2 $t3) s with --jobs $JOBS ($(nproc) cores, load $(load))"
echo "cards written: $(grep -c '^done .*: card written$' "$work/fit-cold.err" || true) of $(( ${#DEVICES[@]} * ${#SECTIONS[@]} )), misses printed: $(grep -c '^MISS ' "$work/fit-cold.out" || true)"
grep -m1 '^run ' "$work/fit-cold.err"

# ------------------------------------------------------------------------------
# Floor of one pair (architecture section 5b), on one thread
# ------------------------------------------------------------------------------

# The whole fit above left the flow's cards in $out; the floor reads the small
# device's tt card, cold cache for its own sessions.
echo
echo "budget (architecture section 10): gauge-sgp floor, one (device, section), <= 120 s on one core"
rm -rf "$out/cache"
d=${DEVICES[0]}; s=tt
code=0; t0=$(now); $BIN floor --device "$d" --section "$s" --out "$out" > "$work/floor.out" 2> "$work/floor.err" || code=$?; t1=$(now)
[ $code -le 1 ] || { echo "bench: the floor of $d $s could not run: $(tail -1 "$work/floor.err")" >&2; exit 1; }
line=$(grep -m1 "^floor ${d#sky130_fd_pr__} $s: " "$work/floor.err" | sed 's/^floor [^:]*: //')
[ -n "$line" ] || { echo "bench: no floor line for $d $s" >&2; exit 1; }
echo "gauge-sgp floor ${d#sky130_fd_pr__} $s: $(secs $t0 $t1) s whole command (load $(load)); search: $line"
grep -m1 '^FLOOR ' "$work/floor.out" | sed 's/^FLOOR [^:]*: //; s/^/  /'
