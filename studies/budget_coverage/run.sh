#!/usr/bin/env bash
# Budget coverage study: the drawn units and the three recorded attempts
set -euo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
cd "$root"
work=build/studies/budget_coverage
tables=${DEWGM_TABLES:-build/tables}
jobs=${JOBS:-2}

# Patched copy of the packages for the structures
rm -rf "$work"
mkdir -p "$work/patched"
cp -r lib "$work/patched/"
patch -s -d "$work/patched" -p1 < studies/budget_coverage/structures.patch

attempts=(drawn units)
for power in -5 -4 -3; do
    for counts in shared own; do
        attempts+=("$power/$counts/none" "$power/$counts/a4")
    done
done

# One run folder each, at most $jobs at once
run() {
    local attempt=$1
    local name=${attempt//\//_}
    local library=lib
    [[ $attempt == */* ]] && library=$work/patched/lib
    tclsh studies/budget_coverage/attempts.tcl "$library" "$attempt" "$tables" "$work/$name" \
        > "$work/$name.out" 2>&1 || { echo "study: $attempt failed, see $work/$name.out"; return 1; }
    echo "study: $attempt done"
}
export -f run
export work tables
printf '%s\n' "${attempts[@]}" | xargs -P "$jobs" -I{} bash -c 'run "$@"' _ {}

# Table in the order of the attempts
{
    echo "<!-- Written by studies/budget_coverage/run.sh from tables in $tables. Do not edit. -->"
    echo
    echo "| Attempt | Counts | Largest offset | Least phase margin | Whole code space | Units |"
    echo "|---|---|---|---|---|---|"
    for attempt in "${attempts[@]}"; do
        grep '^result | ' "$work/${attempt//\//_}.out" | sed 's/^result //'
    done
} > studies/budget_coverage/results.md
echo "study: wrote studies/budget_coverage/results.md"
