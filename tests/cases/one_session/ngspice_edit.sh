#!/usr/bin/env bash
# ==============================================================================
# ngspice_edit.sh    ngspice whose rawfile loses, reorders or damages a plot
# ==============================================================================
# A test input. It runs the ngspice on PATH, then edits session.raw in the run
# folder as RAW_EDIT says: drop_early removes the Early bench's plots, and
# early_last moves them after the output bench's. drop_gummel_150 removes the
# Gummel plots at 150 C, wrong_temp writes 149 for every v(ntemp) value of
# the first Gummel plot at 150 C, and garble writes text for v(e_vbt) in the
# first VBE(T) plot. cv_nan writes nan for i(ve_cbe) in the first C(V) AC
# plot. gummel_garble writes text for i(ve_gum) in the first Gummel plot.
# card_vbe_up:T raises v(e_vbt) by 2 mV in the card
# session's VBE(T) plot at T C, and leaves the kit's session as it ran.
set -u
ngspice "$@"
status=$?
[ -f session.raw ] || exit $status

# the card's session instantiates the card's subcircuit, DEVICE_sgp
card=0
grep -q '_sgp$' deck.sp && card=1

awk -v mode="${RAW_EDIT:?}" -v card="$card" '
  # plots, their columns and the first point of each column
  /^Title:/ { n++; part = "head" }
  { row[n, ++rows[n]] = $0 }
  part == "vars" && /^\t/ { split($0, f, "\t"); if (!((n, f[3]) in column)) column[n, f[3]] = f[2] + 0 }
  part == "values" && NF > 0 { j = seen[n]++ % count[n]; slot[n, rows[n]] = j; if (seen[n] <= count[n]) first[n, j] = $NF + 0 }
  /^No\. Variables:/ { count[n] = $3 }
  /^Variables:/ { part = "vars" }
  /^Values:/ { part = "values" }

  END {
    done = 0
    for (i = 1; i <= n; i++) {
      early = ((i, "i(ve_ear)") in column)
      gummel = ((i, "i(ve_gum)") in column)
      vbe = ((i, "i(ve_vbt)") in column)
      cv = ((i, "i(ve_cbe)") in column) && ((i, "frequency") in column)
      hot = gummel && first[i, column[i, "v(ntemp)"]] == 150
      if (early && (mode == "drop_early" || mode == "early_last")) continue
      if (hot && mode == "drop_gummel_150") continue

      # one column of one plot rewritten
      edit = -1
      if (mode == "wrong_temp" && hot && !done) { edit = column[i, "v(ntemp)"]; to = "1.490000000000000e+02"; done = 1 }
      if (mode == "garble" && vbe && !done) { edit = column[i, "v(e_vbt)"]; to = "garbled"; done = 1 }
      if (mode == "gummel_garble" && gummel && !done) { edit = column[i, "i(ve_gum)"]; to = "garbled"; done = 1 }
      if (mode == "cv_nan" && cv && !done) { edit = column[i, "i(ve_cbe)"]; to = "nan,nan"; done = 1 }
      if (mode ~ /^card_vbe_up:/ && vbe && card && first[i, column[i, "v(ntemp)"]] == substr(mode, 13) + 0) { edit = column[i, "v(e_vbt)"]; to = "" }
      for (r = 1; r <= rows[i]; r++) {
        line = row[i, r]
        if (edit >= 0 && ((i, r) in slot) && slot[i, r] == edit) {
          if (to == "") { k = split(line, cell, "\t"); to_here = sprintf("%.15e", cell[k] + 0.002) } else to_here = to
          sub(/[^ \t]+$/, to_here, line)
        }
        printf "%s\n", line
      }
    }
    if (mode == "early_last") for (i = 1; i <= n; i++) if ((i, "i(ve_ear)") in column) for (r = 1; r <= rows[i]; r++) printf "%s\n", row[i, r]
  }
' session.raw > session.edit && mv session.edit session.raw
exit $status
