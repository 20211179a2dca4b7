# dewgm

dewgm sizes, draws and proves a digitally programmable transconductor (the PTA) and its analog bus switch on the SKY130 3.3 V devices (`nfet_g5v0d10v5`, `pfet_g5v0d10v5`). The transconductor follows the programmable transconductance amplifier of *A Versatile Digitally Controlled Continuous-Time Filter Structure with Wide-Range and Fine Resolution Capability*, section III-B. It has 704 codes: a 4-bit coarse word sets output mirrors with golden-ratio gains, and a 6-bit fine word sets the input stage through a logarithmic DAC.

The tool is a Tcl program. From a design file it writes the SPICE netlist of each cell, a Magic Tcl script that draws it, and a bias sheet. Each drawn cell is signed off on its extracted layout.

## Getting started

You need the machine's kit tools (Magic, Netgen, KLayout, ngspice, Icarus Verilog, Yosys and the sky130A kit under `$PDK_ROOT`) and the `signoff` command. Two commands do the rest on a fresh machine:

```
make        # installs what is missing, writes the device tables, sizes designs/pta.tcl, draws every layout, rebuilds the decoder model
make test   # Tcl tests, pytest and dewgm check
```

`make signoff` then runs `signoff run signoff/dewgm.toml` and prints the open rows of `signoff/pending`, and `make compare` checks the tool's predictions against that run. `.ci/run` runs all four. `make check-guard` runs the guard ring check of the input pair on `build/gds/pta_input.gds` (KLayout Python, `$PYTHON_EXE`), which sign-off also runs in its fault `no_guard_ring`. `make char` runs the full form of the mismatch bench, every word of CM1 and CM3 over 40 samples, and the level shifter's power-up deck, which takes about 15 minutes on 3 cores and is not part of CI.

## Sign-off

`signoff` is a tool that this project needs and does not contain. It judges the layouts (DRC in KLayout and Magic, LVS in Netgen, extraction), the rows of the specification on the extracted netlists at the three corners, the committed views against freshly generated ones, and the planted faults. Only its last line `SIGNOFF PASS` means that the design is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which holds every row, cell, bench and fault of the specification that is not built or not met yet.

The specification is `signoff/dewgm.limits.toml`. It is locked and copied from the project's shared folder with `rsync -rl --exclude pending ../shared/lock/ .`, and `signoff run` compares the copy with the lock.

## Cells

| Cell | Block | State |
|---|---|---|
| `pta_mirror_n` | CM3, the NMOS coarse mirror in a main bank and a sub-bank, each leg switched between OUT and AVDD, and the NMOS turnaround that feeds CM1's sub-bank | drawn, clean in DRC, LVS and extraction, benched at three corners (see doc/pta_mirror_n.md) |
| `pta_mirror_p` | CM1, the PMOS coarse mirror in a main bank and a sub-bank, each leg switched between OUT and VSS, and CM2, the PMOS 1:1 mirror into CM3 with its feed leg, in one n-well | drawn, clean in DRC, LVS and extraction, benched at three corners (see doc/pta_mirror_p.md) |
| `pta_dac` | the fine DAC: replica references `Vref-` and `Vref+` from IREF, the 63-segment `res_xhigh_po` string and the 6-level NMOS switch tree to VTAIL | drawn, clean in DRC, LVS and extraction, benched at three corners (see doc/pta_dac.md) |
| `pta_input` | the linearised input stage: an NMOS pair in an isolated p-well whose tail grows with the square of the input, its followers and squaring devices inside a VSS guard ring, and the mirrors that set the tail from V_TAIL | drawn, clean in DRC, LVS and extraction, benched with the DAC at three corners, offset sigma over 40 samples, guard ring checked by `make check-guard` (see doc/pta_input.md) |
| `pta_levelshift` | one 1.8 V to 3.3 V level shifter with OUT and OUTB at AVDD, the input inverter in its own DVDD well | drawn, clean in DRC, LVS and extraction, benched through the decoder model at three corners, crossings and power-up run outside CI (see doc/pta_levelshift.md and doc/crossings.md) |

The mirror benches join the two mirror cells as the PTA will. The coarse decoder is not a cell: it is written in Verilog, tested in Icarus and modelled with XSPICE gates for the benches (see doc/coarse_decoder.md). The remaining blocks of the PTA, the bus switch and the biquad are listed in `signoff/pending`.

## Commands

| Command | Does |
|---|---|
| `./dewgm tables [--out DIR] [--jobs N]` | sweeps both devices at the three corners and the crossings ss -40 C and ff 125 C, fits the string resistor at each, estimates the mismatch constants from 500 `tt_mm` samples, and writes the tables to DIR (default `build/tables/`), one ngspice run a corner with at most N (default the core count, at most 2) at once |
| `./dewgm size designs/pta.tcl` | reads the device tables from `$DEWGM_TABLES` (default `build/tables/`), plans the finger counts, sweeps the candidate unit fingers in ngspice, chooses a unit for every mirror bank against the mirror budget, sizes the fine DAC and the input stage, checks the headroom of every mirror and of the input stage at every corner and crossing, and writes `cells/`, `layout/` and the bias sheet `build/pta/bias.json` and `bias.md`; `--views DIR` writes the netlists and scripts under DIR instead |
| `./dewgm check designs/pta.tcl` | checks the invariants of the committed netlists of the mirror and DAC cells and prints each with its value |
| `./dewgm decoder [--json FILE] [--out FILE]` | writes the XSPICE gate model of the coarse decoder from its Yosys netlist (default `build/decoder/coarse_decoder.json` to `models/coarse_decoder.spice`), see doc/coarse_decoder.md |

A design file is a Tcl dict with the keys below. A missing or unknown key, a value out of range or a corner that the kit does not have stops the tool with a message that names the key, and nothing is written. Outputs are written under temporary names and renamed, so a failed run leaves the previous outputs whole. The sweep's run folder `build/units/` is written by every run that reaches the sweep, refused or not.

| Key | Meaning | Reference design |
|---|---|---|
| `gm_min`, `gm_max` | transconductance span in S | 0.35e-6, 80e-6 |
| `fine_step` | ratio B of one fine step, above 1 | 1.01 |
| `coarse_settings` | coarse words used, 2 to 11 | 11 |
| `avdd`, `dvdd` | supplies in V, 3.0 to 3.6 and 1.62 to 1.98 | 3.3, 1.8 |
| `corners` | process corners of the kit | tt ss ff |
| `input_current` | `I1`, the input stage's current into CM1 at fine code 63, in A | 8.8e-6 |
| `input_offset_sigma` | offset sigma kept for the input stage, in V | 1.0e-3 |
| `load_cap` | integrator load of the budget's phase margin, in F | 10e-12 |
| `iref` | reference current into IREF, in A, 0.5 to 20 uA | 2e-6 |
| `pair`, `tail` | reference pair and tail device of equations (9) and (17), `{w W l L fingers N}`, W and L on the table grid; the tail is also the input stage's V-to-I device | `{w 4 l 2 fingers 3}`, `{w 4 l 4 fingers 2}` |
| `input` | input stage: `pair`, `follower` and `squarer` as `{w W l L fingers N}` (pair 4, 6 or 8 fingers a side, the others 2 or 4), `pmirror {w W l L diode N leg N}`, `nmirror {w W l L diode N sink N}`; the pair is where the search starts, the tail count and the squarer length are sized | pair 6 of 4/8 um, followers 4 of 4/2 um, squarers 4 of 2/4 um, pfet mirror 4 and 4 of 4/4 um, nfet mirror 8 and 3 of 4/2 um |
| `string_share` | string current as a share of `I0`, below 0.02 | 0.012 |
| `cascode_shift` | cascode gate above (NMOS) or below (PMOS) the mirror gate of each bank, in V | CM3 main 0.3, sub 0.24, turnaround 0.6, CM1 main 0.65, sub 0.55, CM2 0.65 |

### Mirror plan and budget

The plan splits each coarse mirror into a main bank (reference, A4 to A6 and a feed leg) and a sub-bank (reference, A1 to A3) fed with `r^k` of the main current. For each feed power `k` of -5, -4 and -3, `dewgm size` finds the plan with the fewest units whose 11 word gains lie within 0.5 % of Table III from the counts alone, and it takes the one with the fewest units of all. For the reference design that is `k` = -4: a main reference of 89 units (A4 8, A5 21, A6 55, feed 13) and a sub-bank reference of 144 (A1 8, A2 13, A3 34), 385 units in all, against 414 for a feed of `r^-5` and 482 for `r^-3`.

Each bank then gets its own unit finger. The fine DAC is sized first, because every mirror current at f = 0 is 1/K of that at f = 63, with the DAC's tail ratio K (3.810). The tool sweeps 28 candidates (W of 0.5 to 4 um, L of 1 to 20 um) of both devices at each bank's unit current at both fine ends at tt, ss and ff in ngspice, and searches the units of CM1 (main and sub-bank), CM2, the CM1 turnaround and CM3 (main and sub-bank) for the most margin on the tightest of the limits below.

The budget takes the offset of every coarse word at f = 63 and the phase margin of every word at both fine ends at tt, ss and ff, and the bias sheet prints one row a word for each. Over that whole code space it does not close for the drawn structure (see Open items). The search and the refusal of `dewgm size` therefore hold the figures that the drawn cells were sized against, the offsets at words 0 and 10 and the phase margin at f = 63, ss. A sizing that misses one of those is refused, with a message that names the limit, the word, the fine end and the corner. Every miss over the whole code space is printed by `dewgm size` and listed in the bias sheet. The bias sheet prints every figure with its source.

| Budget figure | Limit | Reference design |
|---|---|---|
| mean plus 3 sigma of the offset at (c, 63) from CM1, CM2, CM3, the feeds and the turnaround, with `input_offset_sigma` for the input stage | at most 8 mV | 7.52 mV at (0, 63) and 6.29 mV at (10, 63), where the cells were sized; 13.89 mV at (5, 63), the worst word |
| phase margin of the unity-feedback integrator with `load_cap`, every coarse word at both fine ends, tt, ss and ff | at least 60 degrees | 64.4 degrees at f = 63, ss (word 4), where the cells were sized; 35.2 degrees at (4, 0), ff, the worst |
| overlap `B^63 G(k)/G(k+1) - 1` less 3 sigma of leg mismatch, every boundary | at least 5 % | 9.59 % (boundary 4/5) |
| gain of every word from the counts | within 0.5 % | 0.313 % (word 5) |
| excess phase `2 w0 tau` at the words of the biquad's integrators | printed | 0.069 to 0.610 |

The budget predicts every figure from the sweep with the mismatch constants of the device tables (A_VT 8.09 mV um nfet and 11.80 mV um pfet, A_beta 0.13 % um and 0.43 % um), the gate-line and cascode-node capacitances of each bank, and gate-line wiring of 0.62 fF a unit and um of `L + 1.9 um`, fitted to the six extracted gate lines of both mirror cells. The phase margin takes the integrator's `g_m` and load at each corner: at ss 125 C `g_m` is 0.78 of tt and the MIM capacitance 1.1155 times typical, and at ff -40 C the crossover is 1/0.72 of tt with the MIM capacitance 0.889 times typical (*dewgm architecture*, section Code space, and the kit's MIM capacitance per area). The reference design's figures are those of `dewgm size designs/pta.tcl`, which printed them into `build/pta/bias.md`. `make compare` checks the predictions against the last sign-off run of both drawn cells: the sigmas of CM1 and CM3 at word 0 and at the mid word that `mirrorsigma` measures, and the sigma of CM2's ratio, against 40 mismatch samples (within 25 %), the -45 degree point of each of the six banks at both fine ends against the AC bench at every corner (within 25 %), the word ratios of CM1 and CM3 against the tt `mirrorgain` run (within 0.3 points), and the wiring of each gate line against the extracted netlists (within 25 %). The study *Mirror pair study* (`studies/mirror_pair`) closes the integrator around both extracted cells, and a test holds its phase margins within 10 degrees of the budget's.

`dewgm check` prints these invariants and exits 1 when one fails:

| Invariant | Reference design |
|---|---|
| `r` is the positive root of `1 + r - r^2 = 0` | 1.6180340 |
| the drawn unit counts of CM1 with its turnaround, and of CM3 with CM2's output and feed legs, give the 11 gains of Table III within 0.5 % | largest error 0.313 % (word 5) in both |
| every unit of a bank, mirror and cascode, is that bank's unit finger | CM3 main W = 2 um, L = 1 um; CM3 sub-bank 4 um, 8 um; turnaround 1 um, 20 um; CM1 main and CM2 1 um, 8 um; CM1 sub-bank 4 um, 16 um |
| `B^63 > r`, with the overlap that it implies | 1.8717 against 1.6180, 15.68 % |
| the code space `r^10 B^63` covers `gm_max/gm_min` | 230.2 against 228.6 |
| `g_md` at fine code 0 noted in `pta_dac` is `gm_min r^10`, and its `B` is the design's | 43.05 uS, 1.01 |
| `Vref-` follows equation (17) and `Vref+` equation (18) of the filter paper | 1.02371 V and 1.26158 V |
| the drawn segment lengths give the taps of equation (16) within 1 % of a step | 0.069 % (tap 53) |
| every fine code closes six switches from VTAIL to its own tap | 64 of 64 |

### Fine DAC and headroom

`dewgm size` sizes the fine DAC at tt from the device tables and then solves its operating point at every corner and crossing. It refuses a sizing whose drawn taps leave equation (16) by more than 1 % of a step, whose string takes 2 % of `I0` or more at any corner, whose switches have less than 0.5 V of `V_GS - V_T` at code 63 at ss 125 C (0.1 V elsewhere), or where a saturated device of the DAC or of a mirror bank has less than 0.1 V of `V_DS - V_DSAT` at codes (10, 0) or (10, 63). The bias sheet prints the margin of every mirror and cascode finger at all five corners, and the cell guide doc/pta_dac.md gives the DAC's figures.

## Open items

The mirror budget over the whole code space does not close for the drawn structure. For the drawn cells the budget predicts 13.89 mV of offset at (5, 63) and 35.2 degrees of phase margin at (4, 0), ff. Three recorded attempts (the widened unit sweep, the feed power with CM2's own counts, and a separate A4 bank for CM3 fed from CM2) came no closer than 8.13 mV at (0, 63) with 57.7 degrees at (10, 0), ff. The study *Budget coverage* (`studies/budget_coverage/run.sh`, about 8 minutes on 4 cores) reruns them, and the design review record, section Review of the budget coverage, gives the figures and the options not tried. Until a structure closes, the cells stay as drawn and the locked row `offset_mid` stays pending.

## Tools

| Tool | Version | Use |
|---|---|---|
| tclsh with tcllib | 8.6.16, tcllib 2.0 | the tool and its tests |
| Magic | 8.3.629 | layout from the generated scripts, extraction |
| Netgen | 1.5.321 | LVS inside `signoff` |
| KLayout | 0.30.8 | DRC inside `signoff` |
| ngspice | 45 | benches and studies |
| Icarus Verilog | 13.0 | the coarse decoder's testbench |
| Yosys | 0.69 | the coarse decoder's gate netlist |
| Python with numpy and pytest | 3.11, numpy 2.4, pytest 9 | re-checks of the bias sheet and the tool's inputs |
| signoff | 1.6c | sign-off |
| sky130A | under `$PDK_ROOT` (default /opt/pdk) | devices, models and rules |

## Folders

| Folder | Holds |
|---|---|
| `lib/dewgm/` | the sizing packages `linalg`, `design`, `coarse`, `units`, `tables`, `budget`, `fine`, `input`, `headroom`, `size` and `sheet`, the shared helpers `util`, the netlist and drawing primitives that every cell shares in `netlist` and `magic`, the decoder model writer `decoder`, and one generator per cell under `cell/` (`cell::mirror` for both mirror cells, `cell::dac` for `pta_dac`, `cell::input` for `pta_input`, `cell::levelshift` for `pta_levelshift`) |
| `designs/` | design files |
| `cells/`, `layout/` | generated netlists and Magic scripts, committed, rebuilt by `make` into `build/rebuilt/` and compared by sign-off |
| `rtl/` | the coarse decoder in Verilog, its Icarus testbench and its Yosys script |
| `models/` | the generated XSPICE model of the coarse decoder, committed, rebuilt by `make` into `build/rebuilt/` and compared by sign-off |
| `benches/` | ngspice benches that sign-off runs on the extracted cells, the decoder model check `decoderop.sp` that pytest runs, and under `benches/char/` the full forms and the power-up deck that `make char` runs |
| `signoff/` | the sign-off configuration, the locked specification and the pending list |
| `tests/` | Tcl tests, pytest, fixtures under `tests/cases/`, planted faults under `tests/faults/` (`d9_half.patch` is written from the committed views by `d9_half.py`, which you rerun after every change of the views) |
| `checks/` | the guard ring check `guard_ring.py`, run by `make check-guard` |
| `tools/` | the install script, the second-method comparison `second_method.py` and the decoder model check `decoder_check.py` |
| `doc/` | cell guides, the design review record and the CI budget |
| `studies/` | simulations with ideal elements around a block, outside sign-off |
