# pta_mirror_p: PMOS coarse mirror CM1 and 1:1 mirror CM2

`pta_mirror_p` holds the two PMOS mirrors of the PTA in one n-well. CM1 takes the current `I1` that the input pair sinks out of IN1 and sets the coarse gain of the PMOS half of the output. CM2 takes `I2` at IN2 and hands it 1:1 to CM3 in `pta_mirror_n`, with a feed leg for CM3's sub-bank. CM1 has two banks like CM3. The main bank mirrors `I1` into the legs A4 to A6 and into a feed leg at FEED1, which drives the NMOS turnaround of `pta_mirror_n`. The turnaround sinks the same current out of IN1S, and the sub-bank mirrors it into the legs A1 to A3. Every leg is a cascode mirror. When its bit is low, a leg is cut from OUT by a series switch and its current is steered to VSS by a second switch.

## Circuit

Every unit is a mirror finger under its own cascode finger, both of the bank's unit finger of `pfet_g5v0d10v5`, and every gain is set by unit count alone. The counts are the two-bank plan of `dewgm size`, and each bank's unit is the one that the mirror budget chose (see the README, section Mirror plan and budget, and the bias sheet `build/pta/bias.md`).

| Bank | Unit W / L | Reference | Legs | Gate, cascode gate |
|---|---|---|---|---|
| main (CM1) | 1 um / 8 um | 89 units, diode through its cascode at IN1 | A4 (D9) 8, A5 (D10) 21, A6 (D11) 55, feed 13 at FEED1 | IN1, VCP |
| sub (CM1) | 4 um / 16 um | 144 units, diode through its cascode at IN1S | A1 (D6) 8, A2 (D7) 13, A3 (D8) 34 | IN1S, VCPS |
| cm2 | 1 um / 8 um | 89 units, diode through its cascode at IN2 | 89 at OUT2, feed 13 at FEED2 | IN2, VCP2 |

The gain of a CM1 main leg is its count over 89. A sub-bank leg has the feed ratio 13/89 times the turnaround's 13/13 times its count over 144, so the 11 words of CM1 lie within 0.313 % of `r^(c-10)` from the counts, as those of CM3 do. CM2 gives OUT2 at 89/89 of `I2` and FEED2 at 13/89. `dewgm check` reads both cells and prints every word of CM1 and CM3 from the drawn counts, with the turnaround and CM2 in their paths.

Each leg has two pfet switches of two fingers of W = 2 um, L = 0.5 um at its cascode drain, twice the width of CM3's nfet switches for the lower hole mobility. The series switch goes to OUT with its gate on the complement bit, so it conducts when the bit is high. The steering switch goes to VSS with its gate on the bit. OUT sits on the shared middle diffusion of each series switch. An off leg keeps its current, steered to VSS, so the current that CM1 draws does not depend on the word.

## Ports

| Port | Direction | Level | Use |
|---|---|---|---|
| IN1 | input | about one V_SG below AVDD | `I1`, sunk by the input pair out of the main reference |
| IN1S | input | about one V_SG below AVDD | sub-bank reference, sunk by the turnaround output TOUT of `pta_mirror_n` |
| IN2 | input | about one V_SG below AVDD | `I2`, sunk by the input pair out of CM2's reference |
| OUT | output | AVDD/2 nominal | sum of the CM1 leg currents of the selected word |
| FEED1 | output | any level below AVDD - 0.7 V | 13/89 of `I1`, into the turnaround input TIN of `pta_mirror_n` |
| OUT2 | output | any level below AVDD - 0.7 V | `I2`, into the CM3 main reference IN of `pta_mirror_n` |
| FEED2 | output | any level below AVDD - 0.7 V | 13/89 of `I2`, into the CM3 sub-bank reference INS of `pta_mirror_n` |
| VCP, VCPS, VCP2 | input | bias | cascode gate biases of the CM1 main bank, the CM1 sub-bank and CM2 |
| D6 to D11 | input | AVDD logic | leg selects, high connects a leg to OUT |
| D6B to D11B | input | AVDD logic | complements of the leg selects, low connects a leg to OUT |
| AVDD | supply | 3.0 to 3.6 V | sources, n-well and n-taps |
| VSS | ground | 0 V | drain of the steered leg currents, p-tap guard ring |

In the PTA the two mirror cells are joined FEED1 to TIN, TOUT to IN1S, OUT2 to IN and FEED2 to INS, and share OUT.

## Biasing

Hold VCP at V(IN1) - 0.65 V, VCPS at V(IN1S) - 0.55 V and VCP2 at V(IN2) - 0.65 V, and the turnaround's VCNT at V(TIN) + 0.60 V. These are the shifts `cascode_shift` of the design file. With them every mirror and cascode finger of both cells keeps at least 0.1 V of `V_DS - V_DSAT` at every corner and crossing, at codes (10, 0) and (10, 63). The headroom table of the bias sheet (`dewgm size designs/pta.tcl`, `build/pta/bias.md`) gives these smallest margins over both codes:

| Bank | tt | ss 125 C | ff -40 C | ss -40 C | ff 125 C | Tightest finger |
|---|---|---|---|---|---|---|
| CM1 main | 0.300 V | 0.251 V | 0.337 V | 0.328 V | 0.205 V | mirror, but the reference cascode at ff 125 C |
| CM1 sub | 0.358 V | 0.287 V | 0.368 V | 0.368 V | 0.206 V | reference cascode at ss and ff 125 C, else mirror |
| CM2 | 0.300 V | 0.251 V | 0.337 V | 0.328 V | 0.205 V | as CM1 main |

Operating-point runs of the schematic cells at 8.8 uA, made before the tables existed, gave 0.300 V, 0.251 V and 0.338 V for the CM1 main and CM2 mirror fingers and 0.262 V, 0.211 V and 0.298 V for the turnaround's at tt, ss and ff, within 7 mV of the table. The leg and feed cascodes keep at least 0.73 V. The study *Mirror pair study* measures every mirror and cascode finger of the extracted pair in its closed-loop operating points at tt, ss and ff.

## Layout

`layout/pta_mirror_p.tcl` is written by `dewgm size` and draws the cell in Magic with the kit's `sky130::` generator for each single pfet finger. Each bank is one array of unit stacks in a common-centroid order with a dummy stack at each row end, as in `pta_mirror_n`, and every dummy has its gate, source and drain on AVDD. Under every row lies a contacted n-tap row on AVDD, and each bank and the switch column sit in an n-tap ring. One n-well covers all four blocks, and a closed p-tap ring on VSS surrounds the well at 760 nm from every n-tap and p-diffusion in it. The CM2 bank, the CM1 main bank and the switch column stand in one column, and the CM1 sub-bank beside it. Metal 3 tracks join the rows, and every port is a metal 3 pin at the top edge.

Placement of the main bank:

```
. R 6 R F R 6 5 R 6 R .
. 4 R 6 R 5 6 R R 6 R .
. 6 R R 6 5 R 6 R F . .
. R 5 R 6 R 4 6 R F R .
. R 5 R 6 R 6 R 5 R 6 .
. 6 R F 6 R R 6 4 R 5 .
. 5 R 6 R . R 6 R 6 R .
. 6 R F R 6 R R 6 5 R .
. 6 R F R 6 F R 4 R 6 .
. R 6 R 5 R 5 5 R 6 R .
. 6 R 4 R 6 6 R F R 6 .
. R 5 6 R R 6 R F R 6 .
. R 6 R 6 R . R 6 R 5 .
. 5 R 4 6 R R 6 F R 6 .
. 6 R 5 R 6 R 6 R 5 R .
. R F R 6 4 R 6 R 5 R .
. . F R 6 R 5 6 R R 6 .
. R 6 R R 6 5 R 6 R 4 .
. R 6 R 5 6 R F R 6 R .
```

| Leg | Units | Centroid from the centre, columns | rows |
|---|---|---|---|
| ref | 89 | -0.006 | +0.000 |
| D11 | 55 | -0.009 | -0.018 |
| D10 | 21 | +0.024 | +0.000 |
| feed | 13 | +0.038 | +0.077 |
| D9 | 8 | +0.000 | +0.000 |

Placement of the sub bank:

```
. 3 R R R 2 R R 3 R R .
. R R 1 R R 3 R R R R .
. R R 3 R R R 2 R R 3 .
. R 3 R R R 1 R R 3 R .
. 3 R R R R 3 R 2 R R .
. R R R R 3 R 2 R R R .
. R R 3 R R R 1 R R 3 .
. R R 3 R R 2 R R 3 R .
. 3 R R 1 R R 3 R R R .
. R R R 2 . R R 3 R R .
. R R 3 R R 2 2 R R R .
. R R R 3 R R 1 R R 3 .
. R 3 R R 2 R R 3 R R .
. 3 R R 1 R R R 3 R R .
. R R R 2 R 3 R R R R .
. R R 2 R 3 R R R R 3 .
. R 3 R R 1 R R R 3 R .
. 3 R R 2 R R R 3 R R .
. R R R R 3 R R 1 R R .
. R R 3 R R 2 R R R 3 .
```

| Leg | Units | Centroid from the centre, columns | rows |
|---|---|---|---|
| ref | 144 | +0.000 | +0.000 |
| D8 | 34 | +0.000 | +0.000 |
| D7 | 13 | +0.038 | -0.038 |
| D6 | 8 | +0.000 | +0.000 |

Placement of the cm2 bank:

```
. R O R O R F O R O R O R .
. O R O R O R O R O F R O .
. O R O R O R O R O R O R .
. F R O R O R O R O R O R .
. O R O R O R F O R O R O .
. R O R O R O R O F R O R .
. F O R O R O R O R O R O .
. R O R O R O . O R O R O .
. O R O R O F R R O R O R .
. O R O R O R O R O R O F .
. R O R F O R O R O R O R .
. O R O R O F R O R O R O .
. R O R O R O R O R O R F .
. R O R O R O R O R O R O .
. O R F O R O R O R O R O .
. R O R O R O F R O R O R .
```

| Leg | Units | Centroid from the centre, columns | rows |
|---|---|---|---|
| ref | 89 | +0.006 | -0.006 |
| out | 89 | -0.006 | +0.006 |
| feed | 13 | -0.038 | -0.038 |

The maps are those of the bias sheet, which `dewgm size` writes, with row 0 at the bottom. R is a reference unit, 1 to 6 are the units of A1 to A6, F a feed unit, O an output unit of CM2 and a dot a dummy.

| Figure | Value |
|---|---|
| size | 342.8 um by 259.5 um |
| area | 88,976 um2 (figure `pta_mirror_p.area_um2`) |
| gate area | 37,976 um2 with the dummies, 43 % of the cell (31,528 um2 without them) |
| wiring capacitance | 17,600 fF in all nets (figure `pta_mirror_p.wiring_fF`), of which 9,239 fF is the n-well to the substrate between AVDD and VSS |
| wiring on IN1, IN1S and IN2 | 1,067 fF, 2,317 fF and 1,096 fF |
| transistors | 1,408, of which 232 are dummies |

The figures come from the `signoff run` of this revision, except the size, which is the bounding box of its GDS, the gate area, which is the sum of `W L` in `cells/pta_mirror_p.spice`, and the wiring of the three gate lines, which is the sum of the capacitors on each net of the extracted netlist.

## Measured behaviour

`signoff run signoff/dewgm.toml` simulates three benches on the extracted netlists of both mirror cells, joined as in the PTA. `mirrorgain` sinks equal currents out of IN1 and out of IN2, holds the OUT of each cell at AVDD/2 with its own source, so CM1 and CM3 are read apart, and prints the error of each word's current ratio to word 10 against `r^(c-10)`. It does so at both fine ends, with 8.8 uA (f = 63) and 8.8 uA over the DAC's tail ratio `K` = 3.810, 2.31 uA (f = 0). `mirrorsigma` runs the kit's mismatch models over 40 fixed seeds, steps the selects within each sample and prints the word-0 gain of CM1 through the turnaround, that of CM3 through CM2's feed leg, CM2's ratio OUT2/IN2 and the gain of each mirror at word 5 (D9, A4 alone). Word 5 is the word above 4 with the largest predicted sigma in the bias sheet for CM1 as for CM3. `mirrorpole` runs AC at both fine ends and prints the frequency at which each bank lags 45 degrees, driven at its own input: CM1's main bank at word 9, its sub-bank at word 3, CM2 from IN2 to OUT2 and the turnaround from TIN to TOUT.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| largest word-ratio error of CM1 and CM3 over both fine ends (row `mirror_gain`) | 0.310 % | 0.317 % | 0.321 % | 1 % |
| the same at f = 63 (stretch row `mirror_gain_f63`) | 0.299 % | 0.303 % | 0.304 % | |
| the same at f = 0 (stretch row `mirror_gain_f0`) | 0.310 % | 0.317 % | 0.321 % | |
| sigma of CM1's word-0 gain, 40 samples (row `mirror_sigma_cm1`) | 1.518 % | | | 1.59 % |
| sigma of CM1's word-5 gain, 40 samples (row `mirror_sigma_cm1_mid`) | 1.428 % | | | 1.59 % |
| sigma of CM2's ratio, 40 samples (stretch row `mirror_sigma_cm2`) | 0.490 % | | | none |
| CM1 main-bank -45 degree point at f = 63 | 2.36 MHz | 1.96 MHz | 2.83 MHz | none |
| CM1 main-bank -45 degree point at f = 0 (stretch row `mirror_cm1_main_pole_f0`) | 1.16 MHz | 0.944 MHz | 1.38 MHz | none |
| CM1 sub-bank -45 degree point at f = 63 | 0.137 MHz | 0.105 MHz | 0.170 MHz | none |
| CM1 sub-bank -45 degree point at f = 0 (stretch row `mirror_cm1_sub_pole_f0`) | 0.0419 MHz | 0.0313 MHz | 0.0536 MHz | none |
| CM2 -45 degree point at f = 63 | 2.39 MHz | 2.01 MHz | 2.81 MHz | none |
| CM2 -45 degree point at f = 0 (stretch row `mirror_cm2_pole_f0`) | 1.12 MHz | 0.919 MHz | 1.32 MHz | none |
| turnaround -45 degree point at f = 63 | 0.770 MHz | 0.583 MHz | 0.973 MHz | none |
| turnaround -45 degree point at f = 0 (stretch row `mirror_turn_pole_f0`) | 0.341 MHz | 0.261 MHz | 0.430 MHz | none |

The limit of `mirror_sigma_cm1` and `mirror_sigma_cm1_mid` is CM1's half of the mirror part of the 8 mV offset budget at (c, 63), `sqrt((8/3)^2 - 1^2)` mV over `V_I` = 0.11 V and `sqrt(2)`, the same as CM3's. CM1 meets it with 4.5 % of room at word 0 and 10 % at word 5. Its word-0 path holds the sub-bank leg and reference, the turnaround and the feed leg and reference of the main bank, and the budget predicted 1.555 % with the mismatch constants of the device tables (1.579 % with the kit's single constants). Its word-5 path holds A4 and the main reference, for which the budget predicted 1.312 %. CM1 sets `mirror_gain` at every corner with word 1, at +0.299 % (tt), +0.303 % (ss) and +0.304 % (ff) at f = 63 and +0.310 %, +0.317 % and +0.321 % at f = 0. The figures are those of `signoff run signoff/dewgm.toml` at commit bf85243.

From f = 63 to f = 0 the -45 degree points fall by 2.0 to 2.1 on CM1's main bank and CM2, 3.2 to 3.4 on CM1's sub-bank and 2.2 to 2.3 on the turnaround, against 1.87 for the integrator's crossover. The main-bank and CM2 units run at a `g_m/I_D` of 8.5 /V, nearer strong inversion, where `g_m` follows the square root of the current, so they lose the least.

### Mismatch at every word

`make char` runs the full form of `mirrorsigma`, every word over the same 40 seeds, on the extracted cells. The table below is from `make char` at commit bf85243 (`signoff sim signoff/char.toml mirrorsigma_words --samples 40`), and the prediction is the bias sheet's `cm1_sigma_pct`. Words 0 and 5 equal the sign-off figures, because the seeds and the selects are the same.

| Word | Legs | Sigma of CM1's gain, 40 samples | Predicted |
|---|---|---|---|
| 0 | A1 | 1.518 % | 1.555 % |
| 1 | A2 | 1.222 % | 1.439 % |
| 2 | A1, A2 | 1.163 % | 1.363 % |
| 3 | A3 | 1.183 % | 1.314 % |
| 4 | A1 to A3 | 1.106 % | 1.283 % |
| 5 | A4 | 1.428 % | 1.312 % |
| 6 | A1 to A4 | 1.006 % | 0.982 % |
| 7 | A5 | 1.104 % | 0.862 % |
| 8 | A1 to A5 | 0.771 % | 0.701 % |
| 9 | A6 | 0.632 % | 0.610 % |
| 10 | A1 to A6 | 0.537 % | 0.530 % |

Every word of CM1 meets 1.59 %. The measured sigma lies within 25 % of the prediction at every word but word 7 (A5 alone), where it is 28 % above it. A sigma from 40 samples is uncertain by about 11 %, so word 7 lies 2.5 of those from the prediction, and a larger sample is needed before the budget's term for A5 is changed.

`make compare` checks each kind of figure against the tool's prediction. On this revision the predicted sigmas were 2.4 % above the measured for CM1's word 0, 8.1 % below for its word 5 and 8.8 % above for CM2's ratio. The predicted -45 degree points at f = 63 were 10 % to 12 % below the measured on CM1's main bank, 21 % to 22 % below on its sub-bank, 14 % below on CM2 and 3 % to 12 % below on the turnaround, all within the 25 % bound. The predicted wiring of IN1, IN1S and IN2 was within 7 % of the extracted. With the bias sheet of commit 7f839cf, which gives the poles at both fine ends, the f = 0 points measured 14.4 % to 15.0 % above the prediction on CM1's main bank, 17.6 % to 19.7 % above on its sub-bank and 12.2 % to 13.6 % above on CM2 (`make compare` after `signoff run signoff/dewgm.toml` at commit a72ce01, 55 of 55 comparisons passed).

The study *Mirror pair study* closes the unity-feedback integrator around both extracted cells with an ideal input pair. Its phase margins at words 0, 5, 6, 8 and 10 lie within 7.6 degrees of the budget's at tt and ss, and `tests/python/test_mirror_pair.py` holds them within 10 degrees. The cells add 0.3 pF to 2.6 pF at OUT, mostly the drain wiring of the legs that are on, which the budget leaves out. That lowers the crossover and raises the margin, so the budget is on the safe side.

## Budget over the whole code space

The mirror budget of `dewgm size` now takes every word at both fine ends and at tt, ss and ff, with every bank current at f = 0 set to 1/K of that at f = 63. CM1 alone stays within the word sigmas that the 8 mV budget leaves it at every word (1.555 % at word 0 is the largest). Its sub-bank and the turnaround sit in the slow path of words 0 to 4, so at (4, 0) the integrator keeps 40.9 degrees at tt, 48.5 at ss and 35.2 at ff. CM2 is in every CM3 path, and at (10, 0), ff the main path of CM1 and of CM2 into CM3 leaves 54.1 degrees. The cell is not redrawn, because no structure of three recorded attempts closed the budget (design review record, section Review of the budget coverage).

## Sign-off

`signoff run signoff/dewgm.toml` runs KLayout and Magic DRC, LVS against `cells/pta_mirror_p.spice` and extraction on the GDS that `make` draws, and the three benches on the extracted netlists of both mirror cells at tt, ss and ff. The committed netlist and script are compared with the ones that `make` regenerates in `build/rebuilt/`. The fault `d9_half` turns half of the D9 units of CM1 and of CM3 into dummies in the committed netlists and layout scripts, redraws both cells and must fail the row `mirror_gain`.
