# pta_mirror_n: NMOS coarse mirror CM3 and the turnaround

`pta_mirror_n` holds the NMOS devices of the PTA's mirrors. CM3 takes the current `I2` from the PMOS mirror CM2 in `pta_mirror_p` and sets the coarse gain of the NMOS half of the output. The turnaround is a cascoded 1:1 NMOS mirror that takes the feed current of CM1's main bank at TIN and sinks it out of CM1's sub-bank reference at TOUT. CM3 has two banks. The main bank mirrors `I2` at IN into the legs A4 to A6. The sub-bank mirrors the feed current at INS, which a feed leg of CM2 supplies at `r^-4` of `I2`, into the legs A1 to A3. Every leg is a low-voltage cascode mirror. When its bit is low, a leg is cut from OUT by a series switch and its current is steered to AVDD by a second switch, so that an off leg neither conducts into OUT nor leaks into it.

## Circuit

Every unit is a mirror finger under its own cascode finger, both of the bank's unit finger of `nfet_g5v0d10v5`, and the leg gains are set by unit count alone. The unit counts are the two-bank plan of `dewgm size`, and each bank's unit finger is the one that the mirror budget chose (see the README, section Mirror plan and budget, and the bias sheet `build/pta/bias.md`).

| Bank | Unit W / L | Reference | Legs | Gate, cascode gate |
|---|---|---|---|---|
| main | 2 um / 1 um | 89 units, diode through its cascode at IN | A4 (D9) 8, A5 (D10) 21, A6 (D11) 55 | IN, VCN |
| sub | 4 um / 8 um | 144 units, diode through its cascode at INS | A1 (D6) 8, A2 (D7) 13, A3 (D8) 34 | INS, VCNS |
| turn | 1 um / 20 um | 13 units, diode through its cascode at TIN | 13 at TOUT | TIN, VCNT |

The gain of a main leg is its count over 89. The gain of a sub-bank leg is the feed ratio 13/89 of CM2 times its count over 144, so A1 is `(13/89)(8/144)` = 0.0081148 against `r^-10` = 0.0081306. From the counts alone every one of the 11 words lies within 0.313 % of `r^(c-10)`, and `dewgm check` prints each word.

Each leg has two switches of two fingers of W = 1 um, L = 0.5 um at its cascode drain. The series switch goes to OUT with its gate on the bit, and the steering switch goes to AVDD with its gate on the complement bit. OUT sits on the shared middle diffusion of each series switch, so that the least junction area of the off switches leaks into OUT at 125 C. The steering switch keeps an off leg conducting into AVDD, so the current that CM3 draws does not depend on the word, and the series switch of an off leg sees a negative `V_GS` (see the study *CM3 mirror study*, which measured 1.50 nA of leakage into OUT at ss without it).

## Ports

| Port | Direction | Level | Use |
|---|---|---|---|
| IN | input | about one V_GS above VSS | `I2`, sunk by the main reference |
| INS | input | about one V_GS above VSS | feed current, `13/89` of `I2` from CM2's feed leg, sunk by the sub-bank reference |
| OUT | output | AVDD/2 nominal | sum of the leg currents of the selected word |
| TIN | input | about one V_GS above VSS | CM1's feed current, `13/89` of `I1` from FEED1, sunk by the turnaround reference |
| TOUT | output | any level above 0.7 V | the turnaround's copy of TIN, sunk out of CM1's sub-bank reference IN1S |
| VCN, VCNS, VCNT | input | bias | cascode gate biases of the main bank, the sub-bank and the turnaround |
| D6 to D11 | input | AVDD logic | leg selects, high connects a leg to OUT |
| D6B to D11B | input | AVDD logic | complements of the leg selects, high steers a leg to AVDD |
| AVDD | supply | 3.0 to 3.6 V | source of the steered leg currents |
| VSS | ground | 0 V | sources, body and substrate taps |

In the PTA the two mirror cells are joined FEED1 to TIN, TOUT to IN1S, OUT2 to IN and FEED2 to INS, and share OUT.

The selects and their complements take AVDD levels, and a select must never be high together with its complement for longer than a switching edge. The level shifters of the PTA drive both from the 1.8 V decoder.

## Biasing

Hold VCN at V(IN) + 0.30 V, VCNS at V(INS) + 0.24 V and VCNT at V(TIN) + 0.60 V. These are the shifts `cascode_shift` of the design file, and the three mirror benches use them. With them every mirror and cascode finger keeps `V_DS - V_DSAT` of at least 0.1 V at every corner and crossing, at codes (10, 0) and (10, 63), where `I1` is 8.8 uA over `K` = 3.81 and 8.8 uA. The headroom table of the bias sheet (`dewgm size designs/pta.tcl`, `build/pta/bias.md`) gives these smallest margins over both codes:

| Finger | tt | ss 125 C | ff -40 C | ss -40 C | ff 125 C |
|---|---|---|---|---|---|
| main mirror | 0.174 V | 0.156 V | 0.185 V | 0.184 V | 0.157 V |
| main reference cascode | 0.403 V | 0.257 V | 0.489 V | 0.567 V | 0.178 V |
| sub-bank mirror | 0.128 V | 0.112 V | 0.138 V | 0.138 V | 0.112 V |
| sub-bank reference cascode | 0.387 V | 0.209 V | 0.508 V | 0.551 V | 0.165 V |
| turnaround mirror | 0.258 V | 0.205 V | 0.295 V | 0.287 V | 0.219 V |
| turnaround reference cascode | 0.344 V | 0.231 V | 0.414 V | 0.461 V | 0.181 V |

The shifts were 0.40 V and 0.28 V for the main bank and the sub-bank while only tt, ss and ff were checked. At ff 125 C and code (10, 0) they left the main reference cascode 0.106 V, because a hot fast finger at a low current has the smallest `V_GS`. The lower shifts share the room between the mirror and cascode fingers of both banks, and the least margin of the table is now 0.112 V. The study *Mirror pair study* closes the loop around both extracted cells with these shifts and finds its least margin on a sub-bank mirror finger: 0.125 V at tt, 0.110 V at ss and 0.135 V at ff, against 0.128 V, 0.112 V and 0.138 V in the table. The leg cascodes at OUT and the turnaround cascodes at TOUT keep at least 1.09 V.

## Layout

`layout/pta_mirror_n.tcl` is written by `dewgm size` and draws the cell in Magic. It calls Magic's `sky130::` generator once for every single-finger device and places and wires the devices itself.

Each bank, the turnaround included, is one array of unit stacks, a mirror finger with its cascode finger above it, joined directly between the two. A dummy stack closes each row end, and a few spare slots inside the array hold dummies too. Every dummy has its gate, source and drain on VSS. The stacks of a bank take a common-centroid order. Every slot is paired with its image through the array centre, and both slots of a pair take the same leg, so a leg of even count has its centroid on the centre. An odd leg takes the centre slot or shares the pair nearest to it. The pairs are dealt out along a serpentine walk, each to the leg furthest behind its share, so that every leg spreads over the whole array.

Placement of the main bank:

```
. R 6 R 6 R 5 R 6 R R 6 5 R 6 R 4 R 6 R R 6 5 R 6 R .
. R 6 R 5 6 R 4 R 6 R R 6 . R 5 R 6 R 6 R R 6 5 R 6 .
. R 5 6 R R 6 R 6 R 5 R 6 6 R R 6 R 5 6 R 4 R 6 R R .
. R 6 R 5 6 R R 6 R 4 R 6 R 6 R 4 R 6 R R 6 5 R 6 R .
. R R 6 R 4 R 6 5 R 6 R R 5 6 R 5 R 6 R 6 R R 6 5 R .
. 6 R 5 6 R R 6 R 6 R 5 R . 6 R R 6 R 4 R 6 5 R 6 R .
. R 6 R 5 6 R R 6 R 4 R 6 R 5 6 R R 6 R 5 R 6 R 6 R .
```

| Leg | Units | Centroid from the centre, columns | rows |
|---|---|---|---|
| ref | 89 | +0.000 | +0.000 |
| D11 | 55 | +0.000 | +0.018 |
| D10 | 21 | +0.000 | -0.048 |
| D9 | 8 | +0.000 | +0.000 |

Placement of the sub bank:

```
. R 3 R R 1 R R R 3 R R 2 R R 3 R R .
. R R . R 3 R R R 2 R R 3 R R R 3 R .
. 3 R R R 3 R R 2 R R R 3 R R 1 R R .
. R R R 2 R R 3 R R R 1 R 3 R R R R .
. R R R 3 R R R 2 R R 3 R R . R R 3 .
. 3 R R 1 R R R 3 . R R 2 R R 3 R R .
. R R 3 R R 2 R R 2 3 R R R 1 R R 3 .
. 3 R R . R R 3 R R 2 R R R 3 R R R .
. R R R R 3 R 1 R R R 3 R R 2 R R R .
. R R 1 R R 3 R R R 2 R R 3 R R R 3 .
. R 3 R R R 3 R R 2 R R R 3 R . R R .
. R R 3 R R 2 R R 3 R R R 1 R R 3 R .
```

| Leg | Units | Centroid from the centre, columns | rows |
|---|---|---|---|
| ref | 144 | +0.000 | +0.000 |
| D8 | 34 | +0.000 | +0.000 |
| D7 | 13 | +0.000 | -0.038 |
| D6 | 8 | +0.000 | +0.000 |

Placement of the turn bank:

```
. O R .
. R O .
. O R .
. R O .
. O R .
. R O .
. R O .
. O R .
. R O .
. O R .
. R O .
. O R .
. R O .
```

| Leg | Units | Centroid from the centre, columns | rows |
|---|---|---|---|
| ref | 13 | -0.038 | +0.000 |
| out | 13 | +0.038 | +0.000 |

The maps are those of the bias sheet, which `dewgm size` writes, with row 0 at the bottom. R is a reference unit, 1 to 6 are the units of A1 to A6, and a dot is a dummy.

Under every row lies a contacted tap row on VSS. Metal 2 over each row carries the gate strap, the cascode gate strap and one bus for each drain net of that bank, and metal 3 tracks beside each bank join the rows. The switches form one column in a ring of their own. Every port is labelled on a metal 3 pin at the top edge. The thick-oxide marker covers each whole block as one shape. The turnaround, the main bank and the switch column stand in one column, and the sub-bank beside it.

| Figure | Value |
|---|---|
| size | 265.8 um by 156.7 um |
| area | 41,653 um2 (figure `pta_mirror_n.area_um2`) |
| gate area | 17,440 um2 with the dummies, 42 % of the cell (14,480 um2 without them) |
| wiring capacitance | 3,829 fF in all nets (figure `pta_mirror_n.wiring_fF`) |
| wiring on IN, INS and TIN | 302 fF, 1,306 fF and 376 fF |
| transistors | 962, of which 142 are dummies |

The figures come from the `signoff run` of this revision, except the size, which is the bounding box of its GDS, the gate area, which is the sum of `W L` in `cells/pta_mirror_n.spice`, and the wiring of the three gate lines, which is the sum of the capacitors on each net of the extracted netlist. The two-bank cell without the turnaround had 35,132 um2 and 3,338 fF of wiring, and the one-bank cell before it 48,826 um2 and 7,028 fF.

## Measured behaviour

`signoff run signoff/dewgm.toml` simulates three benches on the extracted netlists of both mirror cells, joined as in the PTA (see the guide of `pta_mirror_p`). `mirrorgain` sinks `I2` out of CM2's input IN2, so that CM3 is fed through the drawn CM2 and its feed leg, holds OUT at AVDD/2 and prints the error of each word's current ratio to word 10 against `r^(c-10)`. It does so at both fine ends, with `I2` at 8.8 uA (f = 63) and at 8.8 uA over the DAC's tail ratio `K` = 3.810, 2.31 uA (f = 0). `mirrorsigma` runs the kit's mismatch models over 40 fixed seeds and steps the selects within each sample. Its word-0 figure holds the mismatch of CM3's sub-bank and of CM2's feed leg and reference, and its mid-word figure that of A4 (D9, word 5), CM3's main reference and CM2. Word 5 is the word above 4 with the largest predicted sigma in the bias sheet, and `tests/python/test_benches.py` fails when a new sizing moves that word. `mirrorpole` runs AC at both fine ends and prints the frequency at which a bank's output current lags 45 degrees, driven at its own input: IN at word 9 for the main bank and INS at word 3 for the sub-bank.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| largest word-ratio error of CM1 and CM3 over both fine ends (row `mirror_gain`) | 0.310 % | 0.317 % | 0.321 % | 1 % |
| the same at f = 63 (stretch row `mirror_gain_f63`) | 0.299 % | 0.303 % | 0.304 % | |
| the same at f = 0 (stretch row `mirror_gain_f0`) | 0.310 % | 0.317 % | 0.321 % | |
| largest word-ratio error of CM3 alone at f = 63 (word 0 at tt and ff, word 5 at ss) | 0.274 % | 0.259 % | 0.273 % | |
| largest word-ratio error of CM3 alone at f = 0 (word 0 at tt and ff, word 1 at ss) | 0.299 % | 0.255 % | 0.296 % | |
| sigma of the word-0 gain through CM2, 40 samples (row `mirror_sigma`) | 1.306 % | | | 1.59 % |
| sigma of the word-5 gain through CM2, 40 samples (row `mirror_sigma_mid`) | 4.024 % | | | 1.59 % |
| main-bank -45 degree point at f = 63 | 12.4 MHz | 9.18 MHz | 16.0 MHz | none |
| main-bank -45 degree point at f = 0 (stretch row `mirror_main_pole_f0`) | 3.45 MHz | 2.66 MHz | 4.36 MHz | none |
| sub-bank -45 degree point at f = 63 | 0.142 MHz | 0.120 MHz | 0.172 MHz | none |
| sub-bank -45 degree point at f = 0 (stretch row `mirror_sub_pole_f0`) | 0.0412 MHz | 0.0379 MHz | 0.0474 MHz | none |
| turnaround -45 degree point at f = 63 | 0.770 MHz | 0.583 MHz | 0.973 MHz | none |
| turnaround -45 degree point at f = 0 (stretch row `mirror_turn_pole_f0`) | 0.341 MHz | 0.261 MHz | 0.430 MHz | none |

The limit of `mirror_sigma` and `mirror_sigma_mid` is CM3's half of the mirror part of the 8 mV offset budget at (c, 63), `sqrt((8/3)^2 - 1^2)` mV over `V_I` = 0.11 V and `sqrt(2)`. With CM2 in its path the word-0 sigma rose from the 1.008 % of CM3 alone to 1.306 %. Word 5 misses the limit by a factor of 2.5, because A4 has only 8 units of the main bank's short unit (W = 2 um, L = 1 um at a `g_m/I_D` of 18 /V), and the row is a stretch row, printed with its limit, until the cell is redrawn from a budget that holds every word, because the pending list can hold only the locked rows. The figures are those of `signoff run signoff/dewgm.toml` at commit bf85243, with the CM3 cascode shifts of 0.30 V and 0.24 V (see Biasing).

From f = 63 to f = 0 the word ratios of CM3 move by less than 0.03 points, except word 0 at ss 125 C, which moves by 0.14 points. The -45 degree points fall by 3.5 to 3.7 on the main bank, 3.2 to 3.6 on the sub-bank and 2.2 to 2.3 on the turnaround, against 1.87 for the integrator's crossover. The turnaround's unit runs at a `g_m/I_D` of 8.3 /V, nearer strong inversion, where `g_m` follows the square root of the current, so it loses the least.

### Mismatch at every word

`make char` runs the full form of `mirrorsigma`, every word over the same 40 seeds, on the extracted cells. The table below is from `make char` at commit bf85243 (`signoff sim signoff/char.toml mirrorsigma_words --samples 40`), and the prediction is the bias sheet's `cm3_sigma_pct`. Words 0 and 5 equal the sign-off figures, because the seeds and the selects are the same.

| Word | Legs | Sigma of CM3's gain, 40 samples | Predicted |
|---|---|---|---|
| 0 | A1 | 1.306 % | 1.396 % |
| 1 | A2 | 1.384 % | 1.283 % |
| 2 | A1, A2 | 1.210 % | 1.208 % |
| 3 | A3 | 1.112 % | 1.159 % |
| 4 | A1 to A3 | 1.102 % | 1.128 % |
| 5 | A4 | 4.024 % | 3.893 % |
| 6 | A1 to A4 | 2.555 % | 2.455 % |
| 7 | A5 | 2.891 % | 2.590 % |
| 8 | A1 to A5 | 1.900 % | 1.977 % |
| 9 | A6 | 2.270 % | 1.870 % |
| 10 | A1 to A6 | 1.820 % | 1.589 % |

Every word from 5 up misses 1.59 %, because each passes the main bank, whose unit was chosen against words 0 and 10 only (finding O1 of the design review). The measured sigma lies within 25 % of the prediction at every word, and is furthest from it at word 9, 21 % above.

`make compare` checks each kind of figure against the tool's own prediction, with the bounds of the mirror budget. On this revision the predicted word-0 sigma was 1.396 %, 6.9 % above the measured (a sigma from 40 samples is itself uncertain by about 11 %), and the predicted word-5 sigma 3.893 %, 3.3 % below. The predicted -45 degree points at f = 63 were 19 % to 21 % above the measured on the main bank and 5 % to 7 % below on the sub-bank, the predicted word ratios from the counts were within 0.120 points of the tt run, and the predicted wiring of IN, INS and TIN was within 7 % of the extracted. With the bias sheet of commit 7f839cf, which gives the poles at both fine ends, the f = 0 points measured 9.5 % to 10.9 % below the prediction on the main bank, 10.7 % to 14.5 % above on the sub-bank and 7.1 % to 14.0 % above on the turnaround (`make compare` after `signoff run signoff/dewgm.toml` at commit a72ce01, 55 of 55 comparisons passed).

The sub-bank is slow. Its -45 degree point lies near 0.12 MHz at ss and near 0.038 MHz at f = 0, and it carries every word up to 4 and part of words 6, 8 and 10. The budget counts it as a doublet in the phase margin of every word, but it sets the excess phase `2 w0 tau` of the biquad's integrators at word 6 (0.55 at tt and 0.61 at ss in the budget, 0.56 and 0.71 in the study *Mirror pair study*), which the biquad must compensate (case S1 of the design review).

## Budget over the whole code space

The mirror budget of `dewgm size` now takes every word at both fine ends and at tt, ss and ff, with every bank current at f = 0 set to 1/K of that at f = 63. For this cell it predicts the offset of each word from the sigmas above, 13.89 mV at (5, 63), 9.50 mV at (7, 63) and 9.23 mV at (6, 63) against the 8 mV budget, because the main unit was chosen against words 0 and 10 alone. The sub-bank sets the phase margin at f = 0. At (4, 0), where every leg passes it, the budget predicts 40.9 degrees of phase margin at tt, 48.5 at ss and 35.2 at ff, because the sub-bank's -45 degree point falls by 3.2 to 3.6 from f = 63 to f = 0 while the integrator's crossover falls by 1.87 only, and at ff the crossover rises by 1.39 against tt while the bank rises by 1.15. The cell is not redrawn, because no structure of three recorded attempts closed the budget (design review record, section Review of the budget coverage).

## Sign-off

`signoff run signoff/dewgm.toml` runs KLayout and Magic DRC, LVS against `cells/pta_mirror_n.spice` and extraction on the GDS that `make` draws, and the three benches on the extracted netlists of both mirror cells at tt, ss and ff. The committed netlist and script are compared with the ones that `make` regenerates in `build/rebuilt/`. `dewgm check designs/pta.tcl` reads the committed netlists of both cells and checks that every unit of a bank is that bank's unit finger and that the counts give the 11 gains of CM1 and of CM3 within 0.5 %. The fault `d9_half` turns half of the D9 units of CM3 and of CM1 into dummies, redraws both cells and must fail the row `mirror_gain`.
