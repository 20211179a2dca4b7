# pta_mirror_n: NMOS coarse mirror bank (CM3)

`pta_mirror_n` is CM3 of the PTA, the NMOS mirror that takes the current `I2` from the PMOS 1:1 mirror CM2 and sets the coarse gain of the NMOS half of the output. It is a low-voltage cascode mirror with a reference and six legs. When its bit is low, a leg is cut from OUT by a series switch and its current is steered to AVDD by a second switch, so that an off leg neither conducts into OUT nor leaks into it.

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

The unit finger is W = 1 um, L = 2 um (`unit_finger` in `designs/pta.tcl`). The reference mirror fingers are diode-connected through their cascode: their gates and the reference cascode drain are IN, so the drain of every mirror finger sits at `VCN - V_GS` of its cascode.

Each leg has two switches of two fingers of W = 1 um, L = 0.5 um at its cascode drain. The series switch goes to OUT with its gate on the bit, and the steering switch goes to AVDD with its gate on the complement bit. OUT sits on the shared middle diffusion of each series switch, so that the least junction area of the off switches leaks into OUT at 125 C. The steering switch is there because an off leg still conducts: its mirror gates stay on IN, so a leg that is only cut from OUT pulls its series switch source to VSS. That switch then holds AVDD/2 at `V_GS = 0` and leaks about 125 pA per finger at ss and 125 C, 1.5 nA into OUT in all, which put word 0 at +7.5 % at `I2` = 2 uA in the study *CM3 mirror study*. With the off leg steered to AVDD, its cascode drain rises to 1.77 to 1.89 V at ss, the series switch sees a negative `V_GS` and a few hundred millivolts across it, and the same study gives word 0 at -0.22 % on the schematic and +0.11 % on the extracted netlist at ss with 2 uA. The steered current keeps every leg conducting, so the current that CM3 draws does not depend on the word, and the mirror drains keep their voltage when the word changes.

## Ports

| Port | Direction | Level | Use |
|---|---|---|---|
| IN | input | about one V_GS above VSS | reference current `I2`, sunk by the diode-connected reference |
| OUT | output | AVDD/2 nominal | sum of the leg currents of the selected word |
| VCN | input | bias | cascode gate bias |
| D6 to D11 | input | AVDD logic | leg selects, high connects a leg to OUT |
| D6B to D11B | input | AVDD logic | complements of the leg selects, high steers a leg to AVDD |
| AVDD | supply | 3.0 to 3.6 V | source of the steered leg currents |
| VSS | ground | 0 V | sources, body and substrate ring |

The selects and their complements take AVDD levels, and a select must never be high together with its complement for longer than a switching edge. The level shifters of the PTA drive both from the 1.8 V decoder.

## Layout

`layout/pta_mirror_n.tcl` is written by `dewgm size` and draws the cell in Magic. It calls Magic's `sky130::` generator once for every device row and places and wires the rows itself.

| Figure | Value |
|---|---|
| size | 163.5 um by 298.6 um |
| area | 48,826 um2 (`signoff run`, figure `pta_mirror_n.area_um2`) |
| wiring capacitance | 7,028 fF in all nets (`signoff run`, figure `pta_mirror_n.wiring_fF`) |
| transistors | 1974 mirror and 1974 cascode fingers, 12 series and 12 steering switch fingers |
| rows | 82, of at most 64 fingers |

The rows are stacked from the reference upwards, leg by leg (reference, A6 down to A1). Each leg has its mirror rows, then its cascode rows, then its series switch row and its steering switch row. Each row is one generated multi-finger device inside its own p-tap guard ring. The rings of neighbouring rows are 0.4 um apart, because overlapping rings of unequal length put their contacts closer than `licon.2` allows. A column of li-to-metal-1 contacts along the left ring sides ties every ring to VSS, and the source bus of every mirror row joins that column.

Inside a row, the sources and drains alternate, and two metal 2 buses over the fingers collect them. A metal 1 bar joins the top poly contacts and leaves the row on metal 2. A channel of metal 3 tracks on the right side carries every port, and two shared tracks carry the internal nets of one leg at a time (the mirror drain and the cascode drain). Every port is labelled on its metal 3 track at the top edge. The thick-oxide marker covers the whole array as one shape.

## Biasing and measured behaviour

Hold VCN at V(IN) + 0.35 V. The study *CM3 mirror study* ran the cell with ideal sources around it at 2, 5 and 10 uA of reference current, and that shift kept every mirror and cascode finger at least 0.1 V above its saturation voltage at every corner. The figures below come from its `gain.cir` and `ac.cir` runs on the schematic and on the netlist that `signoff extract` writes, except the mismatch, which it ran on an earlier revision of the cell with the same mirror and cascode fingers.

| Figure | tt | ss | ff |
|---|---|---|---|
| smallest `V_DS - V_DSAT`, mirror finger | 0.207 V | 0.190 V | 0.218 V |
| smallest `V_DS - V_DSAT`, cascode finger | 0.309 V | 0.137 V | 0.415 V |
| largest word error against `r^(c-10)`, schematic | 0.27 % | 0.25 % | 0.27 % |
| largest word error against `r^(c-10)`, extracted | 0.27 % | 0.43 % | 0.27 % |
| current into OUT with every leg off, extracted | 0.02 pA | 28 pA | 0.02 pA |
| delay of `I(OUT)/I(IN)` at 100 kHz, word 10, 5 uA, extracted | 155 ns | 198 ns | not run |
| gm/Id of a reference finger | 17 /V | 13 /V | 22 /V |

The fingers run in weak inversion, at 2 to 10 nA each. That sets two limits of the present unit finger, which the mirror budget of the next step must resolve. The 8-finger A1 leg has a current sigma of 2.97 % at tt (40 samples with fixed seeds, against 3.53 % from the kit's 8.2 mV um), which is 9.8 mV of 3-sigma offset at (0, 63) from CM3 alone against a budget of 8 mV for the whole cell. The delay of 155 ns is about 30 times what the biquad can take, see case S1 of the design review.

## Sign-off

`signoff run signoff/dewgm.toml` runs KLayout and Magic DRC, LVS against `cells/pta_mirror_n.spice` and extraction on the GDS that `make` draws. The committed netlist and script are compared with the ones `make` regenerates in `build/rebuilt/`. `dewgm check designs/pta.tcl` reads the committed netlist and checks that every mirror finger is the unit finger and that the finger counts give the 11 gains within 1 %.

The simulated current ratios at every corner (row `mirror_gain`), the mismatch budget at (0, 63) and the mirror pole at (10, 63) come with the PMOS mirror bank and the mirror-gain bench. They stand in `signoff/pending` until then.
