# pta_mirror_n: NMOS coarse mirror bank (CM3)

`pta_mirror_n` is CM3 of the PTA, the NMOS mirror that takes the current `I2` from the PMOS 1:1 mirror CM2 and sets the coarse gain of the NMOS half of the output. It is a low-voltage cascode mirror with a reference and six legs. Each leg is cut from OUT by a series switch when its bit is low, so that an off leg neither conducts nor leaks into OUT.

## Circuit

Every transistor of the reference and the legs, mirror and cascode alike, is the same unit finger of `nfet_g5v0d10v5`, and the leg gains are set by finger count alone. The binned models give fingers of other widths a different current per micron, so a drawn-width ratio with unequal fingers would not be a current ratio.

| Branch | Bit | Mirror fingers | Cascode fingers | Gain | Error of the count |
|---|---|---|---|---|---|
| reference | | 987 | 987 | 1 | |
| A1 | D6 | 8 | 8 | r^-10 = 0.008131 | -0.311 % |
| A2 | D7 | 13 | 13 | r^-9 = 0.013156 | +0.119 % |
| A3 | D8 | 34 | 34 | r^-7 = 0.034442 | +0.017 % |
| A4 | D9 | 89 | 89 | r^-5 = 0.090170 | +0.003 % |
| A5 | D10 | 233 | 233 | r^-3 = 0.236068 | +0.000 % |
| A6 | D11 | 610 | 610 | r^-1 = 0.618034 | +0.000 % |

The counts are the smallest Fibonacci reference (987) whose rounded leg counts keep every one of the 11 coarse words within 0.5 % of `r^(c-10)`, half of the `mirror_gain` limit. `dewgm size` finds them from `r`, the positive root of `1 + r - r^2 = 0`. The largest error of a word from the counts alone is 0.311 % at word 0.

The unit finger is W = 1 um, L = 2 um (`unit_finger` in `designs/pta.tcl`). The reference mirror fingers are diode-connected through their cascode: their gates and the reference cascode drain are IN, so the drain of every mirror finger sits at `VCN - V_GS` of its cascode. Each leg switch is two fingers of W = 2 um, L = 0.5 um between the leg's cascode drain and OUT, with its gate on the leg's bit.

## Ports

| Port | Direction | Level | Use |
|---|---|---|---|
| IN | input | about one V_GS above VSS | reference current `I2`, sunk by the diode-connected reference |
| OUT | output | AVDD/2 nominal | sum of the leg currents of the selected word |
| VCN | input | bias | cascode gate bias |
| D6 to D11 | input | AVDD logic | leg selects, high turns a leg on |
| VSS | ground | 0 V | sources, body and substrate ring |

The selects take AVDD levels. The level shifters of the PTA drive them from the 1.8 V decoder.

## Layout

`layout/pta_mirror_n.tcl` is written by `dewgm size` and draws the cell in Magic. It calls Magic's `sky130::` generator once for every device row and places and wires the rows itself.

| Figure | Value |
|---|---|
| size | 156 um by 281 um |
| area | 44,275 um2 (`signoff run`, figure `pta_mirror_n.area_um2`) |
| wiring capacitance | 6,657 fF in all nets (`signoff run`, figure `pta_mirror_n.wiring_fF`) |
| transistors | 1974 mirror and 1974 cascode fingers, 12 switch fingers |
| rows | 76, of at most 64 fingers |

The rows are stacked from the reference upwards, leg by leg (reference, A6 down to A1). Each leg has its mirror rows, then its cascode rows, then its switch row. Each row is one generated multi-finger device inside its own p-tap guard ring. The rings of neighbouring rows are 0.4 um apart, because overlapping rings of unequal length put their contacts closer than `licon.2` allows. A column of li-to-metal-1 contacts along the left ring sides ties every ring to VSS, and the source bus of every mirror row joins that column.

Inside a row, the sources and drains alternate, and two metal 2 buses over the fingers collect them. A metal 1 bar joins the top poly contacts and leaves the row on metal 2. A channel of metal 3 tracks on the right side carries IN, OUT, VCN, D6 to D11 and VSS, and two shared tracks carry the internal nets of one leg at a time (the mirror drain and the cascode drain). Every port is labelled on its metal 3 track at the top edge. The thick-oxide marker covers the whole array as one shape.

## Sign-off

`signoff run signoff/dewgm.toml` runs KLayout and Magic DRC, LVS against `cells/pta_mirror_n.spice` and extraction on the GDS that `make` draws. The committed netlist and script are compared with the ones `make` regenerates in `build/rebuilt/`. `dewgm check designs/pta.tcl` reads the committed netlist and checks that every mirror finger is the unit finger and that the finger counts give the 11 gains within 1 %.

The simulated current ratios at every corner (row `mirror_gain`), the mismatch budget at (0, 63) and the mirror pole at (10, 63) come with the PMOS mirror bank and the mirror-gain bench. They stand in `signoff/pending` until then.
