#!/usr/bin/env bash
# Unit sweep fixtures
set -euo pipefail
here=$(cd "$(dirname "$0")" && pwd)
lib=$(cd "$here/../../../lib" && pwd)
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

# Write one deck of the package and run it
run() {
    local candidates=$1 requests=$2 out=$3
    tclsh <<TCL
lappend auto_path $lib
package require dewgm::units
set ::dewgm::units::candidates {$candidates}
set channel [open $work/sweep.cir w]
puts -nonewline \$channel [::dewgm::units::deck tt {$requests}]
close \$channel
TCL
    (cd "$work" && ngspice -b sweep.cir -o sweep.out >/dev/null 2>&1) || true
    cp "$work/sweep.out" "$here/$out"
    echo "fixtures: wrote $out"
}

# Outputs of ngspice
run "{0.5 1} {4 20}" "{main_n nfet 1e-7} {sub_p pfet 5.5e-9}" good.out
run "{0.5 1} {1 25}" "{main_n nfet 1e-7}" model_error.out
: > "$here/empty.out"

# Damaged copies of good.out, one edit each
cd "$here"
first=$(grep -n '^unit ' good.out | head -1 | cut -d: -f1)
line() { echo $((first + $1)); }
head -n "$(line 2)" good.out > truncated.out
sed "$(line 0)s/^\(unit \S* \S* \S* \S* \S*\)[0-9]E/\1?E/" good.out > garbled.out
sed "$(line 1)s/^\(unit \S* \S* \S* \)\S*/\1nan/" good.out > nan.out
sed "$(line 2)s/^\(unit \S* \S* \S* \S* \)/\1-/" good.out > negative.out
sed "$(line 3)s/^unit sub_p/unit aux_p/" good.out > unrequested.out
sed "$(line 1)r /dev/stdin" good.out <<< "$(sed -n "$(line 0)p" good.out)" > repeated.out
echo "fixtures: damaged copies from line $first on"
