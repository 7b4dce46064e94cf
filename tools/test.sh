#!/usr/bin/env bash
# make test: build the drawn core, run every signoff configuration of the project, print the
# pending list, and fail unless each run's verdict is SIGNOFF PASS or SIGNOFF OPEN (open items
# all on signoff/pending).
# The configurations of the drawn blocks (kind analog: DRC, LVS, extraction, one row each) are
# small: they run first, then the converter's configuration.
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
# The drawn blocks first, one after the other, while the machine is otherwise idle: their Magic
# DRC crashed once (exit -11 while loading its DRC style) when it ran beside the converter's
# eight jobs and other load (docs/notes.md); each takes one to four minutes.
for cfg in "${drawn[@]}"; do
  echo "=== signoff run $cfg (-j $jobs)"
  signoff run "$cfg" -j "$jobs" 2>&1 | tee "$logs/$(basename "$cfg").log"
  judge "$cfg" "$logs/$(basename "$cfg").log"
done

echo "=== signoff run signoff/managedgainsar.toml (-j $jobs)"
signoff run signoff/managedgainsar.toml -j "$jobs" 2>&1 | tee "$logs/main.log"
judge signoff/managedgainsar.toml "$logs/main.log"

rm -rf "$logs"

echo "=== signoff/pending: what is not met or not built yet"
cat signoff/pending
exit $status
