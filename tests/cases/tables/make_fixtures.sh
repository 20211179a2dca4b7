#!/usr/bin/env bash
# Device table fixtures
set -euo pipefail
cd "$(dirname "$0")"
full="$(cd "${1:-../../../build/tables}" && pwd)"
echo "tables fixtures: cutting from $full"

# A complete grid of its own: load takes any grid that lacks no point
mkdir -p good
awk 'NR == 1 {
        print
        print "# make_fixtures.sh cut this from the full tt.tbl: W 1 2 um, L 1 um, V_SB 0 0.5 V, V_DS 0.4 1.6 V, V_GS 0.2 to 2.6 V in 0.2 V steps"
        next
     }
     /^#/ || /^kind / { print; next }
     ($2 == 1 || $2 == 2) && $3 == 1 && ($6 == 0 || $6 == 0.5) && ($5 == 0.4 || $5 == 1.6) \
        && ($4 * 10) % 2 == 0 { print }' "$full/tt.tbl" > good/tt.tbl
cp "$full/tt.res" "$full/mismatch.tbl" good/
echo "tables fixtures: good/tt.tbl holds $(grep -vc '^#' good/tt.tbl) lines with its header"

# Damage one line of the grid
sed '20s/ 16\.8306 / 16.83x6 /' good/tt.tbl > garbled.tbl
sed '30s/ [^ ]*$//' good/tt.tbl > short.tbl
sed '70s/^nfet 2 1 /nfet 3 1 /' good/tt.tbl > off_grid.tbl
sed '1s/^# dewgm tables wrote this file:/# written by hand:/' good/tt.tbl > foreign.tbl
sed '1s/ corner tt / corner ss /' good/tt.tbl > other_corner.tbl
sed '50d' good/tt.tbl > incomplete.tbl
sed '60p' good/tt.tbl > repeated.tbl
sed '/^kind /d' good/tt.tbl > no_header.tbl

# Two blocks of the raw sweep, nfet and pfet W = 1 um, L = 1 um at V_SB 0 and V_DS 0.4 V
awk '/v-sweep/ { keep = ($4 ~ /^@m\.x[np]_w1_l1\./); header = $0; first = 1; next }
     keep && first { keep = ($2 == "4.00000000e-01" && $3 == "0.00000000e+00"); if (keep) print header; first = 0 }
     keep { print }' "$full/run/tt/sweep.dat" > sweep.dat
sed '20s/e-0[0-9]/e-0x/' sweep.dat > sweep_garbled.dat
sed '60,$d' sweep.dat > sweep_short.dat
cp "$full/run/tt/deck.log" deck.log
sed '12s/^.*$/Error on line 837 or its substitute:/' deck.log > deck_error.log

echo "tables fixtures: wrote good/tt.tbl, good/tt.res, good/mismatch.tbl, garbled, short, off_grid, foreign,\
 other_corner, incomplete, repeated and no_header .tbl, sweep.dat, sweep_garbled.dat, sweep_short.dat,\
 deck.log and deck_error.log"
