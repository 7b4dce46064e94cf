#!/usr/bin/env bash
# make test: run every signoff configuration of the project, print the pending list, and fail
# unless each run's verdict is SIGNOFF PASS or SIGNOFF OPEN (open items all on signoff/pending).
set -uo pipefail
jobs=${1:-$(nproc)}
command -v signoff >/dev/null 2>&1 || { echo "make test: the signoff command is not installed" >&2; exit 2; }
status=0
for cfg in signoff/*.toml; do
  case "$cfg" in *.limits.toml) continue ;; esac
  echo "=== signoff run $cfg (-j $jobs)"
  log=$(mktemp)
  signoff run "$cfg" -j "$jobs" 2>&1 | tee "$log"
  verdict=$(grep -E '^SIGNOFF (PASS|OPEN|FAIL|ERROR|PARTIAL)' "$log" | tail -n 1)
  rm -f "$log"
  case "$verdict" in
    "SIGNOFF PASS"*|"SIGNOFF OPEN"*) echo "=== $cfg: $verdict" ;;
    *) echo "=== $cfg: ${verdict:-no verdict}: not signed off" >&2; status=1 ;;
  esac
done
echo "=== signoff/pending: what is not met or not built yet"
cat signoff/pending
exit $status
