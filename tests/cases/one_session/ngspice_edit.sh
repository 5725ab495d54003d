#!/usr/bin/env bash
# ==============================================================================
# ngspice_edit.sh    ngspice whose rawfile loses or reorders a bench
# ==============================================================================
# A test input. It runs the ngspice on PATH, then edits session.raw in the run
# folder as RAW_EDIT says: drop_early removes the Early bench's plots, and
# early_last moves them after the output bench's.
set -u
ngspice "$@"
status=$?
[ -f session.raw ] || exit $status

awk -v mode="${RAW_EDIT:?}" '
  /^Title:/ { n++ }
  { text[n] = text[n] $0 "\n" }
  /^\t[0-9]+\ti\(ve_ear\)\t/ { early[n] = 1 }
  END {
    for (i = 1; i <= n; i++) if (!early[i]) printf "%s", text[i]
    if (mode == "early_last") for (i = 1; i <= n; i++) if (early[i]) printf "%s", text[i]
  }
' session.raw > session.edit && mv session.edit session.raw
exit $status
