#!/usr/bin/env bash
# make test: build the drawn core, run every signoff configuration of the project, print the
# pending list, and fail unless each run's verdict is SIGNOFF PASS or SIGNOFF OPEN (open items
# all on signoff/pending).
# The configurations of the drawn blocks (kind analog: DRC, LVS, extraction, one row each) are
# small: they run beside the converter's configuration, one job each, and their logs are printed
# when they end.
set -uo pipefail
jobs=${1:-$(nproc)}
command -v signoff >/dev/null 2>&1 || { echo "make test: the signoff command is not installed" >&2; exit 2; }
status=0

verdict_of() {
  grep -E '^SIGNOFF (PASS|OPEN|FAIL|ERROR|PARTIAL)' "$1" | tail -n 1
}

judge() {  # judge CONFIG LOG
  local v
  v=$(verdict_of "$2")
  case "$v" in
    "SIGNOFF PASS"*|"SIGNOFF OPEN"*) echo "=== $1: $v" ;;
    *) echo "=== $1: ${v:-no verdict}: not signed off" >&2; status=1 ;;
  esac
}

# the drawn blocks' GDS and the merged extraction (built, never committed): the configurations
# name them
echo "=== make layout"
make -s layout || { echo "make test: the layout was not built" >&2; exit 1; }

logs=$(mktemp -d)
drawn=()
for cfg in signoff/*.toml; do
  case "$cfg" in *.limits.toml|signoff/managedgainsar.toml) continue ;; esac
  drawn+=("$cfg")
done
# the drawn blocks' runs take a few minutes; the converter's takes every core for most of the run
main_jobs=$jobs

pids=()
for cfg in "${drawn[@]}"; do
  signoff run "$cfg" -j 1 > "$logs/$(basename "$cfg").log" 2>&1 &
  pids+=($!)
done

echo "=== signoff run signoff/managedgainsar.toml (-j $main_jobs; ${#drawn[@]} drawn blocks beside it)"
signoff run signoff/managedgainsar.toml -j "$main_jobs" 2>&1 | tee "$logs/main.log"
judge signoff/managedgainsar.toml "$logs/main.log"

for i in "${!drawn[@]}"; do
  wait "${pids[$i]}"
  cfg=${drawn[$i]}
  echo "=== signoff run $cfg (-j 1)"
  cat "$logs/$(basename "$cfg").log"
  judge "$cfg" "$logs/$(basename "$cfg").log"
done
rm -rf "$logs"

echo "=== signoff/pending: what is not met or not built yet"
cat signoff/pending
exit $status
