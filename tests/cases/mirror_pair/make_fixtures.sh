#!/usr/bin/env bash
# Mirror pair fixtures
set -euo pipefail
cd "$(dirname "$0")"

# Move one margin just past the bound
sed '5s/^tt,6,75.00,/tt,6,75.02,/' good.csv > high.csv
sed '12s/^ss,10,56.47,/ss,10,56.45,/' good.csv > low.csv

# Damage one line
sed '7s/^tt,10,72.25,/tt,10,7x.25,/' good.csv > garbled.csv
sed '5s/,xn\.xsub_r11_c17_m$//' good.csv > short.csv
sed '1d' good.csv > no_source.csv
sed '6d' good.csv > no_word.csv
sed '/^ss,/d' good.csv > no_corner.csv
sed '7p' good.csv > repeated.csv

# Put one finger just inside triode
sed '9s/,0\.137676,/,0.0999,/' good.csv > triode.csv

# Damage the operating point listing
sed 's/0\.195198/0.19x198/' show.txt > show_garbled.txt
sed '/vdsat  *0\.0425930/d' show.txt > show_short.txt

# Swap the two blocks of the listing
awk 'BEGIN { RS = ""; ORS = "\n\n" } { block[NR] = $0 } END { print block[2]; print block[1] }' show.txt > show_reversed.txt

echo "mirror_pair fixtures: wrote high, low, garbled, short, no_source, no_word, no_corner, repeated, triode, show_garbled, show_short and show_reversed"
