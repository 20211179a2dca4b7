# CM3 mirror study

This study measures the one-bank revision of CM3, the NMOS coarse mirror `pta_mirror_n`, on its own with ideal sources around it. It covers the 11 word gains at three corners, the saturation margins for three cascode gate levels, the off-state leakage, the inversion level, the small-signal delay and the mismatch of the two smallest words. It is not a signed-off block, and no bench or row depends on it.

## The design under study

CM3 is a low-voltage cascode mirror built from one unit finger, `nfet_g5v0d10v5` with W = 1 um and L = 2 um. The reference has 987 mirror fingers and 987 cascode fingers, and it is diode-connected from the cascode drain (IN) to the 1974 mirror gates. The six legs have 8, 13, 34, 89, 233 and 610 fingers with equal cascodes. Word `c` of Table III of the filter paper has the nominal gain `r^(c-10)`, as *dewgm architecture*, section Code space, sets out.

Each leg ends in two switches at its cascode drain. The series switch, two W = 1 um, L = 0.5 um fingers gated by the bit D6 to D11, takes the leg current to OUT. Its two fingers share their middle diffusion, which is OUT, and their outer diffusions belong to the cascode drain. The steering switch, two fingers of the same size gated by the complement D6B to D11B, takes the leg current to AVDD instead. The subckt ports are `IN OUT VCN D6 D7 D8 D9 D10 D11 D6B D7B D8B D9B D10B D11B AVDD VSS`, and DkB must sit at AVDD when Dk is at 0 V and the reverse.

An off leg keeps its mirror gates on IN and keeps conducting. Its steering switch, with gate and drain at AVDD, then holds the cascode drain a little more than one threshold below AVDD. The off series switch sees its gate AVDD/2 below OUT and only a few hundred millivolts across it. An earlier revision of the cell had no steering switch. There the off leg pulled its cascode drain toward 0 V, each series switch sat near `V_GS = 0` with AVDD/2 across it, and the twelve off fingers leaked 1.50 nA into OUT at ss 125 C. That put word 0 at +7.47 % at I2 = 2 uA, and that result is why the steering switch was added.

## The bench

`bench.inc` instantiates the cell and drives it with ideal elements only.

| Node | Source |
|---|---|
| IN | ideal current source I2, 2, 5 or 10 uA |
| OUT | ideal voltage source at AVDD/2 |
| AVDD | ideal voltage source at the corner's supply |
| VCN | V(IN) plus a shift of 0.25, 0.35 or 0.45 V, from an ideal VCVS |
| D6 to D11 | ideal sources at AVDD (on) or 0 V (off) |
| D6B to D11B | ideal VCVS at V(AVDD) minus V(Dk) |

The decks set only D6 to D11, and the complements follow them. With every bit off, every DkB sits at AVDD. The VCN source senses IN through 1 Gohm and 1 F, so VCN follows V(IN) at DC and stays quiet in AC, as a bias line would. The bench solves with KLU at `reltol=1e-5`, `abstol=1e-15` and `gmin=1e-15`, so that pA leakage is not buried under the default `gmin`.

`corners.lib` holds the corners as library sections. `tt` is 3.3 V at 27 C, `ss` is 3.0 V at 125 C, `ff` is 3.6 V at -40 C and `tt_mm` is `tt` with the kit's mismatch models switched on. The decks build their circuit inside `.control` with `circbyline`, so one deck serves every corner and netlist. `circbyline` lowercases its lines, which is why the kit path, with its capital letter, lives in `corners.lib`. `-D corner=ss` picks the corner, and `-D ext` swaps the schematic `cells/pta_mirror_n.spice` for the extracted `build/extracted/pta_mirror_n.spice`. Every run uses one thread and the kit's `hsa` compatibility mode, both set in the deck.

On the extracted netlist the probed fingers are `X50` (a reference mirror finger) and `X2` (a reference cascode finger). Magic writes drain and source in either order, so a probed finger must have its drain on the upper node (`x_ref` for the mirror, IN for the cascode), or its `V_DS` reads negative. These instance numbers come from the current extraction and must be looked up again after the layout changes.

## Running it

The decks drive the one-bank cell, whose ports were `IN OUT VCN D6 ... D11 D6B ... D11B AVDD VSS`. The cell is now drawn in two banks with other ports (see the cell guide *pta_mirror_n*), so you rerun the study on the one-bank revision, commit 00bab97, with `git worktree add /tmp/cm3_one_bank 00bab97`.

You run everything from this folder with ngspice 45. The extracted netlist comes from `signoff extract`, which you run once from the project root.

```
cd ../.. && signoff extract signoff/dewgm.toml pta_mirror_n && cd studies/cm3_mirror
mkdir -p /tmp/cm3

ngspice -b -D corner=tt gain.cir > /tmp/cm3/gain_tt.log
ngspice -b -D corner=ss gain.cir > /tmp/cm3/gain_ss.log
ngspice -b -D corner=ff gain.cir > /tmp/cm3/gain_ff.log
ngspice -b -D corner=tt -D ext gain.cir > /tmp/cm3/gain_tt_ext.log
ngspice -b -D corner=ss -D ext gain.cir > /tmp/cm3/gain_ss_ext.log
ngspice -b -D corner=ff -D ext gain.cir > /tmp/cm3/gain_ff_ext.log

CW=$(awk '$1 ~ /^C/ && ($2 == "IN" || $3 == "IN") {s += $4} END {print s}' ../../build/extracted/pta_mirror_n.spice)
ngspice -b -D corner=tt ac.cir > /tmp/cm3/ac_tt.log
ngspice -b -D corner=ss ac.cir > /tmp/cm3/ac_ss.log
ngspice -b -D corner=tt -D ext -D cw_in=$CW ac.cir > /tmp/cm3/ac_tt_ext.log
ngspice -b -D corner=ss -D ext -D cw_in=$CW ac.cir > /tmp/cm3/ac_ss_ext.log

ngspice -b gmid.cir > /tmp/cm3/gmid.log
ngspice -b switch_leak.cir > /tmp/cm3/switch_leak.log

for a in 1 6 11 16 21 26 31 36; do
  ngspice -b -D first=$a -D last=$((a + 4)) mismatch.cir > /tmp/cm3/mm_$a.log
done
awk -f stats.awk /tmp/cm3/mm_*.log | sort
```

The awk line sums the 29 extracted capacitors that touch IN, 2.93 pF, for the hand estimate of the extracted pole. Every figure is printed as `name = number`, and `grep ' = '` on a log lists them.

Each run stays below 10 minutes on one thread. On the previous revision of the cell, with four runs in parallel, a `gain.cir` run took 3.6 to 6.3 minutes and an `ac.cir` run about 30 s. `gmid.cir`, `switch_leak.cir` and `mismatch.cir` were last run on an earlier revision, before the steering switches. There `gmid.cir` and `switch_leak.cir` took about 1.2 minutes, parsing the cell took about 25 s and each mismatch run about 6 minutes with four in parallel. Each mismatch sample needs its own parse, so each run takes five seeds. The seeds are 1 to 40, set with `setseed` before each parse.

## Results

### Word gains

The error is `I(OUT)/I(IN)` against `r^(c-10)`, in percent, with VCN at V(IN) + 0.35 V. The table was printed by the three schematic `gain.cir` runs (`{corner}_{I2}_w{c}_err_pct`), and is rounded to two decimals.

| Word | Pattern D11..D6 | Target | tt 2 uA | tt 5 uA | tt 10 uA | ss 2 uA | ss 5 uA | ss 10 uA | ff 2 uA | ff 5 uA | ff 10 uA |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 000001 | 0.008131 | -0.25 | -0.26 | -0.27 | -0.22 | -0.24 | -0.25 | -0.26 | -0.27 | -0.27 |
| 1 | 000010 | 0.013156 | 0.17 | 0.17 | 0.16 | 0.21 | 0.19 | 0.18 | 0.17 | 0.16 | 0.16 |
| 2 | 000011 | 0.021286 | 0.01 | 0.00 | -0.00 | 0.05 | 0.03 | 0.02 | 0.00 | -0.00 | -0.01 |
| 3 | 000100 | 0.034442 | 0.07 | 0.07 | 0.06 | 0.11 | 0.09 | 0.08 | 0.06 | 0.06 | 0.06 |
| 4 | 000111 | 0.055728 | 0.05 | 0.04 | 0.04 | 0.08 | 0.06 | 0.05 | 0.04 | 0.04 | 0.03 |
| 5 | 001000 | 0.090170 | 0.06 | 0.05 | 0.05 | 0.09 | 0.07 | 0.06 | 0.05 | 0.04 | 0.04 |
| 6 | 001111 | 0.145898 | 0.05 | 0.05 | 0.04 | 0.09 | 0.07 | 0.06 | 0.05 | 0.04 | 0.04 |
| 7 | 010000 | 0.236068 | 0.06 | 0.05 | 0.04 | 0.09 | 0.07 | 0.06 | 0.05 | 0.04 | 0.04 |
| 8 | 011111 | 0.381966 | 0.06 | 0.05 | 0.04 | 0.09 | 0.07 | 0.06 | 0.05 | 0.04 | 0.04 |
| 9 | 100000 | 0.618034 | 0.06 | 0.05 | 0.04 | 0.09 | 0.07 | 0.06 | 0.05 | 0.04 | 0.04 |
| 10 | 111111 | 1.000000 | 0.06 | 0.05 | 0.04 | 0.09 | 0.07 | 0.06 | 0.05 | 0.04 | 0.04 |

The largest error is 0.27 % at tt, 0.25 % at ss and 0.27 % at ff, each at word 0 and 10 uA, within the 1 % that the `mirror_gain` row will ask. Most of the word 0 and word 1 error is the Fibonacci rounding itself, -0.32 % for 8/987 and +0.12 % for 13/987, and the rest is a common offset of 0.04 % to 0.09 %. The ss errors no longer fall as 1/I2, so no leakage shows in the schematic gains.

The extracted netlist gives the same ratios as the schematic at tt and ff to within 0.001 %. At ss it adds a current to OUT that does not depend on I2, which the Leakage section traces to the diffusion junctions. These figures were printed by the tt schematic run and the three `-D ext` runs of `gain.cir`.

| Word | tt 5 uA schematic ratio | tt 5 uA extracted ratio | tt extracted error, 2 / 5 / 10 uA (%) | ss extracted error, 2 / 5 / 10 uA (%) | ff extracted error, 2 / 5 / 10 uA (%) |
|---|---|---|---|---|---|
| 0 | 0.00810936 | 0.00810933 | -0.26 / -0.26 / -0.27 | 0.11 / -0.11 / -0.18 | -0.26 / -0.27 / -0.27 |
| 1 | 0.0131777 | 0.0131777 | 0.17 / 0.17 / 0.16 | 0.43 / 0.28 / 0.22 | 0.17 / 0.16 / 0.16 |
| 2 | 0.021287 | 0.021287 | 0.01 / 0.00 / -0.00 | 0.24 / 0.10 / 0.05 | 0.00 / -0.00 / -0.01 |
| 3 | 0.0344646 | 0.0344646 | 0.07 / 0.07 / 0.06 | 0.18 / 0.12 / 0.09 | 0.06 / 0.06 / 0.06 |
| 4 | 0.0557516 | 0.0557516 | 0.05 / 0.04 / 0.04 | 0.18 / 0.10 / 0.07 | 0.04 / 0.04 / 0.03 |
| 5 | 0.0902162 | 0.0902162 | 0.06 / 0.05 / 0.05 | 0.12 / 0.08 / 0.07 | 0.05 / 0.04 / 0.04 |
| 6 | 0.145968 | 0.145968 | 0.05 / 0.05 / 0.04 | 0.13 / 0.09 / 0.07 | 0.05 / 0.04 / 0.04 |
| 7 | 0.236184 | 0.236184 | 0.06 / 0.05 / 0.04 | 0.10 / 0.07 / 0.06 | 0.05 / 0.04 / 0.04 |
| 8 | 0.382151 | 0.382151 | 0.06 / 0.05 / 0.04 | 0.11 / 0.08 / 0.06 | 0.05 / 0.04 / 0.04 |
| 9 | 0.618334 | 0.618334 | 0.06 / 0.05 / 0.04 | 0.10 / 0.07 / 0.06 | 0.05 / 0.04 / 0.04 |
| 10 | 1.00049 | 1.00048 | 0.06 / 0.05 / 0.04 | 0.10 / 0.07 / 0.06 | 0.05 / 0.04 / 0.04 |

The largest extracted error is 0.27 % at tt and ff and 0.43 % at ss (word 1 at 2 uA). The ss figure leaves 0.57 % of room below the 1 % of the `mirror_gain` row.

### Cascode gate level

`gain.cir` repeats the word sweep with VCN at V(IN) + 0.25, 0.35 and 0.45 V and prints `V_DS - V_DSAT` of reference mirror finger `Xref_m0_0` and reference cascode finger `Xref_c0_0` at word 10. The table gives the smallest margin over 2, 5 and 10 uA, from the three schematic runs (`{corner}_{I2}_s{shift}_mirror_margin`, `_cascode_margin` and `{corner}_s{shift}_err_max_pct`).

| Shift | Margin | tt | ss | ff |
|---|---|---|---|---|
| 0.25 V | mirror | 0.136 V | 0.121 V | 0.147 V |
| 0.25 V | cascode | 0.380 V | 0.207 V | 0.487 V |
| 0.25 V | largest gain error | 0.23 % | 0.27 % | 0.25 % |
| 0.35 V | mirror | 0.207 V | 0.190 V | 0.218 V |
| 0.35 V | cascode | 0.309 V | 0.137 V | 0.415 V |
| 0.35 V | largest gain error | 0.27 % | 0.25 % | 0.27 % |
| 0.45 V | mirror | 0.279 V | 0.258 V | 0.291 V |
| 0.45 V | cascode | 0.237 V | 0.068 V | 0.342 V |
| 0.45 V | largest gain error | 0.28 % | 0.26 % | 0.28 % |

All three shifts keep both fingers in saturation at every corner and current. The cascode margin is smallest at ss and 2 uA, where V(IN) falls to 0.43 V, and the mirror margin hardly moves with current. Only 0.25 V and 0.35 V keep both margins above the 0.1 V that *dewgm architecture*, section Headroom at the worst corner, demands. The chosen shift is 0.35 V, which gives the largest worst-case margin, 0.137 V at ss. The gain error barely depends on the shift. The three extracted runs (`X50` and `X2`) print the same margins as the schematic to within 1 mV. Their largest error at ss is 0.48 %, 0.43 % and 0.42 % at the three shifts, and at tt and ff it matches the schematic to within 0.001 %.

### Leakage

With every bit at 0 V and every complement at AVDD, `gain.cir` prints the current into OUT at AVDD/2 (`{corner}_{I2}_i_off`), the current drawn from AVDD (`_i_avdd_off`) and the cascode drain of the largest leg (`_v_y_d11_off`). The leakage into OUT does not depend on I2, and the table gives the currents at 5 uA from the six `gain.cir` runs. The D11 cascode drain reads the same on both netlists.

| Corner | Into OUT, schematic | Into OUT, extracted | From AVDD, schematic | D11 cascode drain, 2 / 5 / 10 uA |
|---|---|---|---|---|
| tt | 0.140 pA | 0.020 pA | 5.003 uA | 2.13 / 2.08 / 2.04 V |
| ss | 0.138 pA | 28.2 pA | 5.004 uA | 1.89 / 1.83 / 1.77 V |
| ff | 0.142 pA | 0.021 pA | 5.003 uA | 2.41 / 2.37 / 2.34 V |

The whole mirror current now goes to AVDD. The off series switch of D11 sits at `V_GS = -AVDD/2` with 0.27 to 0.61 V across it, and the smaller legs, with less current in their steering switches, hold their cascode drains higher. In the schematic the leakage into OUT fell from 1.50 nA to 0.14 pA at ss, and it hardly changes with temperature, so it no longer comes from the switch channel.

The schematic gives its fingers no diffusion areas (the kit defaults them to zero), so it carries no junction leakage. The extracted netlist gives each series switch finger 0.145 um² of diffusion on OUT, its half of the shared middle diffusion, reverse biased at AVDD/2. At ss 125 C those twelve junctions leak 28.2 pA, about 2.4 pA each, and at tt and ff they leak almost nothing. The previous revision, with W = 2 um switches and OUT on their outer diffusions, had 0.58 um² per finger on OUT, leaked 145 pA into OUT at ss on the extracted netlist and had its largest error there at 0.87 %.

With legs on, the extracted netlist adds more. The table gives the current that it adds into OUT at ss and 2 uA, taken as the difference of the extracted and schematic ratios (`ss_2u_w{c}_ratio`) times I2 from the two ss `gain.cir` runs. The first row is `ss_2u_i_off` of the extracted run. At 5 and 10 uA the figures agree within their printed digits. Word 10 prints its ratio to six digits, so its figure carries up to 20 pA of rounding.

| Words | Legs on | Added into OUT |
|---|---|---|
| every bit off | none | 28.2 pA |
| 0, 1, 3, 5, 7 | one of D6 to D10 | 48 to 57 pA |
| 9 | D11 | 76 pA |
| 2 | D6 and D7 | 82 pA |
| 4 | D6 to D8 | 102 pA |
| 6 | D6 to D9 | 128 pA |
| 8 | D6 to D10 | 144 pA |
| 10 | all six | 180 pA |

Each leg that is on adds about 20 to 50 pA to the 28.2 pA of the off state. Word 0 at 2 uA thus gains 53.1 pA, 0.33 % of its 16.2 nA, which moves its ss error from -0.22 % on the schematic to 0.11 % on the extracted netlist. The off-state part alone is 0.17 %. The runs do not show which junctions of an on leg carry its share.

`switch_leak.cir` holds one W = 2 um switch finger off with its drain at AVDD/2 and prints its drain current at ss (`ss_vs{V}m_leak_l{L}`). The source lift stands for a `V_GS` below 0 V. The table comes from an earlier revision of the cell, with the same mirror and cascode fingers. The deck models one bare finger of the former W = 2 um switch and does not use the cell.

| Source lift | L = 0.5 um (drawn) | L = 1 um | L = 2 um |
|---|---|---|---|
| 0 V | 125 pA | 31.3 pA | 10.5 pA |
| 0.1 V | 18.4 pA | 4.10 pA | 0.46 pA |
| 0.2 V | 2.68 pA | 0.53 pA | 0.02 pA |
| 0.3 V | 0.39 pA | 0.07 pA | 0.01 pA |

Twelve such fingers at 125 pA give the 1.50 nA of the revision without the steering switch. With the steering switch the source side of an off series switch sits 1.5 V or more above its gate, far past the last row.

### Inversion level

The fingers work in weak inversion at every corner and current. `gain.cir` prints gm/Id of reference finger `Xref_m0_0` in the cell (`{corner}_{I2}_gm_over_id`), and on the current cell both netlists print the same values as the earlier revisions did. `gmid.cir` sweeps one unit finger at `V_DS` = 0.25 V and prints gm/Id at I2/987, its value at 0.1 nA, the current at which gm/Id has halved, and from that an inversion coefficient `IC = 2 I/I_half` in the EKV interpolation. The `gmid.cir` columns come from an earlier revision of the cell, before the steering switches, with the same mirror and cascode fingers.

| Corner | gm/Id in the cell, 2 / 5 / 10 uA (1/V) | gm/Id at 0.1 nA per finger (1/V) | Current at half gm/Id, per finger | IC at 2 / 5 / 10 uA |
|---|---|---|---|---|
| tt | 16.8 / 17.2 / 17.5 | 16.6 | 1.01 uA | 0.004 / 0.010 / 0.020 |
| ss | 12.7 / 12.9 / 13.2 | 13.3 | 0.88 uA | 0.005 / 0.011 / 0.023 |
| ff | 21.7 / 22.2 / 22.7 | 21.4 | 0.99 uA | 0.004 / 0.010 / 0.020 |

The single finger and the cell agree to 0.01 /V. The model's gm/Id rises slightly with current in weak inversion, so the value at 0.1 nA sits a little below the operating values. The mirror runs at 2 to 10 nA per finger against about 1 uA at the half point, and its IC of 0.004 to 0.023 lies well below 0.1, the usual edge of weak inversion.

### Small-signal response

`ac.cir` sets word 10 at I2 = 5 uA and runs AC on `I(OUT)/I(IN)` from 1 kHz to 1 GHz. It prints the -3 dB frequency, the phase at 100 kHz and the delay `tau = -phase/w` with its equivalent pole `1/(2 pi tau)`. The hand estimate takes `g_m` and `C_gg + C_gso + C_gdo` of one reference finger from the operating point. It uses `g = 987 g_m` and `C_in = 1974 C_gate + 987 C_gdo,cascode`, plus the 2.93 pF of extracted wiring on IN for the extracted runs. The table was printed by the four `ac.cir` runs.

| Figure | tt schematic | ss schematic | tt extracted | ss extracted |
|---|---|---|---|---|
| Gain at 1 kHz | 1.00051 | 1.00071 | 1.00051 | 1.00071 |
| -3 dB frequency | 2.87 MHz | 2.17 MHz | 1.92 MHz | 1.44 MHz |
| Phase at 100 kHz | -4.22 deg | -5.27 deg | -5.58 deg | -7.13 deg |
| tau at 100 kHz | 117 ns | 146 ns | 155 ns | 198 ns |
| 1/(2 pi tau) | 1.36 MHz | 1.09 MHz | 1.03 MHz | 0.80 MHz |
| Hand C_in | 9.30 pF | 8.59 pF | 12.24 pF | 11.52 pF |
| Hand g/(2 pi C_in) | 1.47 MHz | 1.19 MHz | 1.12 MHz | 0.89 MHz |
| Hand tau = C_in/g | 108 ns | 133 ns | 143 ns | 179 ns |
| Simulated tau over hand tau | 1.08 | 1.10 | 1.09 | 1.11 |
| Hand cascode source pole | 5.52 MHz | 4.79 MHz | 5.14 MHz | 4.35 MHz |

The switches do not touch IN, and the wiring on IN is 2.93 pF against 2.94 pF on the previous layout, so the delay is within about 1 ns of the previous revision. The hand delay matches the simulated delay within 11 % in all four cases, so the estimate would catch a factor of 2. The -3 dB frequency is 1.6 to 2.0 times the hand pole and 1.8 to 2.1 times the delay-equivalent pole. The cascode source pole near 5 MHz turns part of the diode conductance into a negative capacitance at IN (the apparent input capacitance at 10 kHz is 5.0 pF against 9.3 pF of gate, printed as `c_in_ac`). The magnitude therefore stays flat to about 1 MHz while the phase keeps falling. Case S1 of *Design review*, section Second review of cases, works with the delay, so quote the mirror by its delay or delay-equivalent pole, not by its -3 dB frequency. The extracted wiring on IN adds about a third to the gate capacitance and to the delay.

The magnitude and phase below were printed by the same runs (`{corner}_{f}k_db` and `_deg`).

| Frequency | tt schematic | ss schematic | tt extracted | ss extracted |
|---|---|---|---|---|
| 10 kHz | 0.00 dB, -0.42 deg | 0.01 dB, -0.53 deg | 0.00 dB, -0.56 deg | 0.01 dB, -0.71 deg |
| 100 kHz | 0.00 dB, -4.22 deg | 0.00 dB, -5.27 deg | -0.00 dB, -5.58 deg | -0.01 dB, -7.13 deg |
| 300 kHz | -0.01 dB, -12.7 deg | -0.04 dB, -15.8 deg | -0.04 dB, -16.8 deg | -0.11 dB, -21.4 deg |
| 1 MHz | -0.17 dB, -42.8 deg | -0.52 dB, -52.9 deg | -0.65 dB, -56.4 deg | -1.40 dB, -70.5 deg |
| 3 MHz | -3.34 dB, -126 deg | -5.57 dB, -143 deg | -7.07 dB, -148 deg | -10.0 dB, -165 deg |
| 10 MHz | -15.7 dB, -245 deg | -17.6 dB, -257 deg | -21.1 dB, -252 deg | -23.9 dB, -267 deg |

### Mismatch

The mismatch figures come from an earlier revision of the cell, before the steering switches, with the same mirror and cascode fingers. `mismatch.cir` includes the current bench, so a fresh run measures the current cell. The kit draws one sample per finger in netlist order, and the switch fingers added since then shift those draws, so the same seeds no longer give the same samples.

`mismatch.cir` loads the `tt_mm` section, where the kit adds `8.2 mV um * AGAUSS(0,1,1)/sqrt(L W)` to the threshold of every `nfet_g5v0d10v5` instance (`sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5` in the kit's global model parameters). That is 5.80 mV per unit finger. The kit has no mismatch term on the current factor, since the oxide term is commented out, so `sigma_beta = 0`. The Pelgrom estimate is `sigma(dI/I) = (g_m/I_D) sigma_VT sqrt(1/N_leg + 1/987)` for a word against I(IN), and `sqrt(1/8 + 1/13)` for word 1 against word 0. The table was printed by `awk -f stats.awk` over the eight mismatch runs, 40 samples at tt and I2 = 5 uA. A second pass of all 40 samples printed identical figures.

| Figure | Mean | Mean error | Sigma | 3 sigma | Pelgrom sigma | Simulated over Pelgrom |
|---|---|---|---|---|---|---|
| Word 0 ratio (8 fingers) | 0.00810672 | -0.29 % | 2.97 % | 8.90 % | 3.53 % | 0.84 |
| Word 1 ratio (13 fingers) | 0.0131712 | 0.12 % | 2.64 % | 7.92 % | 2.78 % | 0.95 |
| Word 1 over word 0 | 1.62638 | 0.52 % | 4.37 % | 13.1 % | 4.47 % | 0.98 |
| V_T of one D6 finger | 0.806 V | | 4.97 mV | | 5.80 mV | 0.86 |

The mean gm/Id over the samples is 17.17 /V. With 40 samples the sigma itself carries a standard error of about 11 %, so all four ratios agree with the hand estimate within 1.5 standard errors. Because the fingers sit in weak inversion, gm/Id is at its largest and every millivolt of threshold mismatch costs about 1.7 % of current.

## What was not run

- The crossings of the architecture (ss at -40 C, ff at 125 C and 3.0 V, the passive corners and DVDD 1.62 V with AVDD 3.6 V).
- `mismatch.cir`, `gmid.cir` and `switch_leak.cir` on the current cell. Their tables come from an earlier revision, and `switch_leak.cir` still models the former W = 2 um switch finger.
- Mismatch at ss or ff, on the extracted netlist, at any current other than 5 uA, or for words other than 0 and 1.
- AC at ff on either netlist, at any word other than 10 or at any current other than 5 uA, and any transient, switching or noise run. No run covers the moment a leg hands its current between OUT and AVDD.
- A real VCN bias, CM1, CM2, the decoder and the level shifters. The bits and their complements are ideal sources, so no run has skew or overlap between Dk and DkB.
- Junction leakage in the schematic, which has no diffusion areas. Only the extracted runs show it.
- A split of the leakage that an on leg adds at ss on the extracted netlist by junction.
- The `mirrorgain` bench. Its row compares each word with word 10, while this study compares with I(IN). Word 10 lies between 1.0004 and 1.0010 here, so the two differ by at most 0.10 %.

## What it means for the design

The steering switch removes the channel leakage of the off legs, and putting OUT on the shared middle diffusion of each series switch cut the junction leakage on OUT to about a fifth. On the schematic the gains meet 1 % at every corner with the largest error at 0.27 %, and the ss error at word 0 and 2 uA went from +7.47 % before the steering switch to -0.22 %. On the extracted netlist the largest error is 0.27 % at tt and ff and 0.43 % at ss (word 1 at 2 uA), which is 0.57 % inside the 1 % of the `mirror_gain` row, measured here against I(IN) on CM3 alone. What remains at ss is junction leakage into OUT, 28.2 pA with every leg off and about 20 to 50 pA more for each leg that is on.

The word 0 and word 1 gains spread by 8 % to 9 % at 3 sigma on an earlier revision, and their ratio by 13 %. That is close to the 15.7 % nominal overlap at B = 1.01 (*dewgm architecture*, section Code space) and bears directly on case S2 of *Design review*.

The delay of CM3 alone at I2 = 5 uA is 155 ns at tt and 198 ns at ss on the extracted netlist. If every path of the biquad carried this delay, the hand formula of case S1, `1/Q_eff = 1/Q - 2 w0 tau`, would lower 1/Q by 0.19 to 0.25 against 1/Q = 0.1, and the filter would oscillate. Case S1 asks for a mirror pole above 32.9 MHz, a delay of 4.8 ns per mirror, for Q within 10 % of 10, and CM3 is 32 to 41 times slower than that. In weak inversion the delay scales as 1/I2, because the gate capacitance stays and g_m follows the current.
