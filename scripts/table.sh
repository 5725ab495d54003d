#!/usr/bin/env bash
# ==============================================================================
# table.sh    README table of cards from a finished build
# ==============================================================================
set -euo pipefail
BUILD=${1:-build}
DEVICES=(sky130_fd_pr__pnp_05v5_W0p68L0p68 sky130_fd_pr__pnp_05v5_W3p40L3p40)
read -ra SECTIONS <<< "${SECTIONS:-tt sf ff ss fs ll hh hl lh}"    # the fit's default sections, in the kit's order
TEMPERATURES=(-40 -20 0 25 50 75 100 125 150)                       # the flow's list, C

fail() { echo "table.sh: $*" >&2; exit 1; }
[ -d "$BUILD" ] || fail "$BUILD is not a folder"

# ------------------------------------------------------------------------------
# Readers
# ------------------------------------------------------------------------------

# The report's one run id line, 64 hex digits.
run_id() {
  local ids
  ids=$(grep -E '^- run id: ' "$1" | sed 's/^- run id: //') || true
  [ "$(printf '%s' "$ids" | grep -c '')" -eq 1 ] || fail "$1: not one run id line"
  printf '%s\n' "$ids" | grep -Eq '^[0-9a-f]{64}$' || fail "$1: run id '$ids' is not 64 hex digits"
  printf '%s\n' "$ids"
}

# The heading and the card line must agree with the file's place in the build.
heading() {
  local file=$1 device=$2 section=$3 card=$4
  [ "$(head -n 1 "$file")" = "# $device at section $section" ] || fail "$file: heading is not '# $device at section $section'"
  grep -q "^Card: $card" "$file" || fail "$file: no line 'Card: $card'"
}

# Worst figure of a written card's report, over the playback table and the temperature table of
# VEB at IE = 10 uA together, as value over bound, the first of equals in file order. Prints name,
# value, bound and where, tab-separated, as the report writes them.
worst_written() {
  awk -F'|' -v file="$1" -v temperatures="${TEMPERATURES[*]}" '
    function bad(why) { print "table.sh: " file ": " why > "/dev/stderr"; failed = 1; exit 1 }
    function trim(s) { gsub(/^[ \t]+|[ \t]+$/, "", s); return s }
    function number(s) { return s ~ /^[+-]?([0-9]+[.]?[0-9]*|[.][0-9]+)([eE][+-]?[0-9]+)?$/ }
    function consider(ratio, name, value, bound, at) {
      if (!judged || ratio > worst) { worst = ratio; line = name "\t" value "\t" bound "\t" at }
      judged = 1
    }
    BEGIN { count = split(temperatures, wanted, " "); playback = 0; rows = 0 }

    # sections
    /^## / {
      inside = ""
      if ($0 ~ /^## Playback against the kit/) inside = "playback"
      else if ($0 == "## Temperature") inside = "temperature"
      next
    }
    inside == "" { next }
    state[inside] == 1 && !/^\|/ { state[inside] = 2; next }
    state[inside] == 2 || !/^\|/ { next }
    { gsub(/\\\|/, "\001") }
    state[inside] == 1 && /^\|---/ { next }

    # playback table
    inside == "playback" {
      if (!state[inside]) {
        if ($0 != "| figure | worst error | bound | worst at | points | holds |") bad("playback table head is " $0)
        state[inside] = 1; next
      }
      if (NF != 8) bad("playback row of " NF - 2 " cells: " $0)
      name = trim($2); value = trim($3); bound = trim($4); at = trim($5); holds = trim($7)
      split(value, v, " "); split(bound, b, " ")
      if (name == "" || at == "") bad("playback row without a figure or a place: " $0)
      if (!number(v[1]) || !number(b[1]) || value != v[1] " " v[2] || bound != b[1] " " b[2]) bad("playback row without a number and a unit: " $0)
      if (v[2] != b[2]) bad("playback row in " v[2] " against a bound in " b[2] ": " $0)
      if (b[1] + 0 <= 0) bad("playback bound is not positive: " $0)
      if (holds != "yes") bad("written card with a figure that does not hold: " $0)
      consider((v[1] + 0) / (b[1] + 0), name, value, bound, at)
      playback++
      next
    }

    # temperature table, one row a temperature of the flow list in its order
    inside == "temperature" {
      if (!state[inside]) {
        if ($0 != "| temperature | error | bound | at | holds |") bad("temperature table head is " $0)
        state[inside] = 1; next
      }
      if (NF != 7) bad("temperature row of " NF - 2 " cells: " $0)
      temperature = trim($2); value = trim($3); bound = trim($4); at = trim($5); holds = trim($6)
      split(temperature, t, " "); split(value, v, " "); split(bound, b, " ")
      if (!number(t[1]) || temperature != t[1] " C") bad("temperature row without a temperature in C: " $0)
      if (rows == count) bad("temperature table of more rows than the " count " temperatures " temperatures " C: " $0)
      if (t[1] + 0 != wanted[rows + 1] + 0) bad("temperature row at " temperature " where the flow list has " wanted[rows + 1] " C: " $0)
      if (at == "") bad("temperature row without a place: " $0)
      if (!number(v[1]) || !number(b[1]) || value != v[1] " " v[2] || bound != b[1] " " b[2]) bad("temperature row without a number and a unit: " $0)
      if (v[2] != "mV" || b[2] != "mV") bad("temperature row in " v[2] " against a bound in " b[2] ", not mV: " $0)
      if (b[1] + 0 <= 0) bad("temperature bound is not positive: " $0)
      if (holds != "yes") bad("written card with a temperature that does not hold: " $0)
      consider((v[1] + 0) / (b[1] + 0), "vbe_err_mv", value, bound, at)
      rows++
      next
    }

    END {
      if (failed) exit 1
      if (!state["playback"]) bad("no playback table")
      if (playback == 0) bad("playback table without a row")
      if (!state["temperature"]) bad("no temperature table")
      if (rows != count) bad("temperature table of " rows " rows, not the " count " temperatures " temperatures " C")
      gsub(/\001/, "\\|", line)
      print line
    }
  ' "$1"
}

# Worst miss of a miss file. A miss without a number or against a range (a parameter, an
# undecided step) outranks every figure miss, because the card's figures can't be judged past it;
# the first of those is taken. Figure misses rank by value over bound, the first of equals. The
# miss's temperature is added to its place unless the place already names it.
worst_miss() {
  awk -F'\t' -v file="$1" -v device="$2" -v section="$3" '
    function bad(why) { print "table.sh: " file ": " why > "/dev/stderr"; failed = 1; exit 1 }
    function number(s) { return s ~ /^[+-]?([0-9]+[.]?[0-9]*|[.][0-9]+)([eE][+-]?[0-9]+)?$/ }
    function names(text, t) { gsub(/[.]/, "[.]", t); gsub(/[+]/, "[+]", t); return text ~ ("(^|[^-+0-9.])" t " C([^A-Za-z0-9]|$)") }
    NR == 1 { if ($0 != "# device\tsection\ttemp\tfigure\tvalue\tbound\tat") bad("first line is not the miss head"); next }
    /^[ \t]*$/ { next }
    {
      if (NF != 7) bad("miss row of " NF " fields: " $0)
      if ($1 != device || $2 != section) bad("miss of " $1 " at " $2 " in the file of " device " at " section)
      if ($3 != "" && !number($3)) bad("miss temperature is not a number: " $0)
      if ($4 == "" || $6 == "" || $7 == "") bad("miss row without a figure, bound or place: " $0)
      if ($5 != "NaN" && !number($5)) bad("miss value is not a number: " $0)
      at = ($3 == "" || names($7, $3)) ? $7 : $7 ", " $3 " C"
      gsub(/\|/, "\\|", at)
      n = split($6, b, " ")
      gross = $5 == "NaN" || !(n == 2 && b[1] == "max" && number(b[2]) && b[2] + 0 > 0)
      ratio = gross ? 0 : ($5 + 0) / (b[2] + 0)
      if (rows == 0 || (gross && !worst_gross) || (!gross && !worst_gross && ratio > worst)) {
        worst = ratio; worst_gross = gross; line = $4 "\t" $5 "\t" $6 "\t" at
      }
      rows++
    }
    END {
      if (failed) exit 1
      if (NR == 0) bad("empty")
      if (rows == 0) bad("a rejected card with no miss")
      print line
    }
  ' "$1"
}

# A played-back card's CBE and CBC rows of its playback table, as value and place, tab-separated.
junctions() {
  local file=$1 name row value at
  for name in cbe_err_pct cbc_err_pct; do
    row=$(sed -n '/^## Playback against the kit/,/^## /p' "$file" | grep -E "^\| $name \|") || fail "$file: no $name row in the playback table"
    [ "$(printf '%s\n' "$row" | grep -c '')" -eq 1 ] || fail "$file: more than one $name row"
    value=$(printf '%s\n' "$row" | awk -F'|' '{ gsub(/^ +| +$/, "", $3); print $3 }')
    at=$(printf '%s\n' "$row" | awk -F'|' '{ gsub(/^ +| +$/, "", $5); print $5 }')
    printf '%s\n' "$value" | grep -Eq '^[0-9.]+(e[+-]?[0-9]+)? %$' || fail "$file: $name value '$value' is not a percentage"
    printf '%s\t%s\t' "$value" "$at"
  done
}

# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

run=
rows=
caps=
for d in "${DEVICES[@]}"; do
  for s in "${SECTIONS[@]}"; do
    card=$BUILD/cards/$d/$s.spice
    report=$BUILD/reports/$d/$s.md
    rejected=$BUILD/rejected/$d/$s.md
    misses=$BUILD/misses/$d/$s.tsv
    if [ -f "$card" ] && [ -f "$rejected" ]; then
      fail "$d at $s has a written card and a rejected one"
    elif [ -f "$card" ]; then
      [ -f "$report" ] || fail "$card has no report $report"
      [ ! -e "$misses" ] || fail "$card is written and has misses in $misses"
      heading "$report" "$d" "$s" written
      id=$(run_id "$report")
      worst=$(worst_written "$report")
      caps_row=$(junctions "$report")
      IFS=$'\t' read -r cbe cbe_at cbc cbc_at <<< "$caps_row"
      caps+="| ${d#sky130_fd_pr__} | $s | written | $cbe | $cbe_at | $cbc | $cbc_at |"$'\n'
      state=written
    elif [ -f "$rejected" ]; then
      [ -f "$misses" ] || fail "$rejected has no miss file $misses"
      heading "$rejected" "$d" "$s" "NOT written"
      id=$(run_id "$rejected")
      worst=$(worst_miss "$misses" "$d" "$s")
      if grep -q '^## Playback against the kit' "$rejected"; then
        caps_row=$(junctions "$rejected")
        IFS=$'\t' read -r cbe cbe_at cbc cbc_at <<< "$caps_row"
        caps+="| ${d#sky130_fd_pr__} | $s | missed | $cbe | $cbe_at | $cbc | $cbc_at |"$'\n'
      else
        caps+="| ${d#sky130_fd_pr__} | $s | missed | not played back | | not played back | |"$'\n'
      fi
      state=missed
    else
      fail "$d at $s is neither written ($card) nor rejected ($rejected)"
    fi
    [ -z "$run" ] || [ "$id" = "$run" ] || fail "$d at $s is of run $id, and an earlier pair of run $run"
    run=$id
    IFS=$'\t' read -r figure value bound at <<< "$worst"
    rows+="| ${d#sky130_fd_pr__} | $s | $state | $figure | $value | $bound | $at |"$'\n'
  done
done

echo "Cards of run $run, from $BUILD (generated by scripts/table.sh)."
echo
echo "| device | section | card | worst figure | value | bound | worst at |"
echo "|---|---|---|---|---|---|---|"
printf '%s' "$rows"
echo
echo "Worst C(V) errors of every card played back, written or missed, on the unseen points, of run $run."
echo
echo "| device | section | card | worst CBE | CBE at | worst CBC | CBC at |"
echo "|---|---|---|---|---|---|---|"
printf '%s' "$caps"
