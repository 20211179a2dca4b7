# pta_dac: fine DAC and its tracking references

`pta_dac` sets the fine code of the PTA. It makes the two references `Vref-` and `Vref+` from the reference current IREF, divides the range between them by a 63-segment string of `res_xhigh_po` into the 64 taps of equation (16) of the filter paper, and connects one tap to VTAIL through a 6-level NMOS switch tree on the fine word F[5:0]. VTAIL drives the bias devices of the input stage, whose tail current then follows `g_md` from code 0 to code 63 by `B^63`.

## Circuit

Each reference is a diode-connected replica of the tail, two fingers of `nfet_g5v0d10v5` of W = 4 um, L = 4 um, as the tail of the design file. The replica at VREFM carries `I0`, so that a tail at VTAIL = Vref- carries `I0` too at every corner, and the replica at VREFP carries `K I0`. `dewgm size` sets `Vref-` by equation (17) from `gm_min r^10`, the smallest `g_md`, with `V_T`, `k_a` and `k_b` from least-squares fits of the pair and tail devices in the device tables, and `Vref+` by equation (18). It then reads `I0` and `K` from the tables, so that the code-63 to code-0 ratio of `g_md` in equation (9) is `B^63` at tt.

The string carries a current of 1.2 % of `I0` from VREFP to VREFM. The two replica legs are corrected for it: the VREFM leg supplies `I0` less the string current and the VREFP leg `K I0` plus it. Both legs are fingers of one PMOS mirror whose reference is fed from IREF by a 1:2 NMOS mirror. The tool searches the finger counts so that both leg currents lie within 0.5 % of their targets.

| Group | Device | W / L | Fingers | Drain, gate, source |
|---|---|---|---|---|
| bias diode | nfet | 2 / 4 um | 1 | IREF, IREF, VSS |
| bias leg | nfet | 2 / 4 um | 2 | PREF, IREF, VSS |
| PMOS reference | pfet | 2 / 4 um | 11 | PREF, PREF, AVDD |
| VREFM leg | pfet | 2 / 4 um | 15 | VREFM, PREF, AVDD |
| VREFP leg | pfet | 2 / 4 um | 58 | VREFP, PREF, AVDD |
| VREFM replica | nfet | 4 / 4 um | 2 | VREFM, VREFM, VSS |
| VREFP replica | nfet | 4 / 4 um | 2 | VREFP, VREFP, VSS |
| string segment i | `res_xhigh_po_0p35` | 0.35 um / 5.600 to 10.350 um | 63 | T(i), T(i+1), body VSS |
| switch | nfet | 0.5 / 0.5 um | 126 | 6 levels |

Segment `i` has the resistance `R_0 B^i`. Its length is `(R_0 B^i - R_head) / R_um` on the 5 nm grid, with the head and sheet terms fitted per corner by `dewgm tables` (-216 ohm and 7376 ohm/um at tt). `dewgm check` reads the drawn lengths back from `cells/pta_dac.spice` and checks the taps against equation (16).

The switch tree has one level for each bit. Level `k` joins pairs of nodes of level `k - 1` through a switch on `F(k-1)` and one on its complement, starting from the taps, and level 6 ends at VTAIL, so code `f` closes six switches from VTAIL to tap `f`. The switches are narrow because the drain and source junctions of all 126 leak out of the string at 125 C (see Figures).

## Ports

| Port | Direction | Level | Use |
|---|---|---|---|
| IREF | input | about one V_GS above VSS | 2 uA reference current, sunk by the bias diode |
| VREFM | output | about 1.03 V at tt | `Vref-`, tap 0 |
| VREFP | output | about 1.27 V at tt | `Vref+`, tap 63 |
| VTAIL | output | VREFM to VREFP | the selected tap; drives gates only |
| F0 to F5 | input | AVDD logic | fine word, F0 the least significant bit |
| F0B to F5B | input | AVDD logic | complements of the fine word |
| AVDD | supply | 3.0 to 3.6 V | PMOS mirror |
| VSS | ground | 0 V | sources, bodies, string body and substrate taps |

Drive F[5:0] and their complements from the level shifters of the PTA. A bit must never be high together with its complement for longer than a switching edge. VTAIL has a DC resistance of up to about 1 Mohm (half the string plus six switches), so load it with gates only.

## Figures

The operating points below are predictions of `dewgm size designs/pta.tcl` from the device tables, with IREF ideal and each mirror finger at its own drain voltage, as printed into `build/pta/bias.md`.

| Corner | AVDD | Vref- | Vref+ | Tap range | Tail ratio | String current | Switch V_GS - V_T at code 63 |
|---|---|---|---|---|---|---|---|
| tt 27 C | 3.3 V | 1.0280 V | 1.2689 V | 240.9 mV | 3.793 | 1.18 % of I0 | 0.965 V |
| ss 125 C | 3.0 V | 0.9815 V | 1.2894 V | 307.8 mV | 3.784 | 1.31 % | 0.676 V |
| ff -40 C | 3.6 V | 1.0501 V | 1.2465 V | 196.3 mV | 3.798 | 1.12 % | 1.292 V |
| ss -40 C | 3.0 V | 1.0965 V | 1.2938 V | 197.3 mV | 3.811 | 0.85 % | 0.497 V |
| ff 125 C | 3.0 V | 0.9316 V | 1.2338 V | 302.2 mV | 3.764 | 1.72 % | 0.878 V |

The tail ratio stays within 0.8 % of its tt value at every corner and crossing, because the replicas set the tail current at both ends of the string. The tap range moves from 196 mV to 308 mV with the threshold, as it must.

The `dactaps` bench steps all 64 codes on the extracted cell, feeds a two-finger tail from VTAIL with its drain held at VTAIL, and prints the references, tap 32, the largest deviation of the taps from equation (16) in percent of the local step, whether every tap lies above the one before, and the tail current at code 63 over code 0. `signoff run signoff/dewgm.toml` gave:

| Figure | tt | ss | ff |
|---|---|---|---|
| `vref_minus_v` | 1.0266 V | 0.9803 V | 1.0499 V |
| `vref_plus_v` | 1.2676 V | 1.2878 V | 1.2458 V |
| `tap32_v` | 1.1303 V | 1.1120 V | 1.1342 V |
| `tap_error_max_pct` | 0.166 % | 10.5 % | 0.154 % |
| `taps_monotonic` | 1 | 1 | 1 |
| `tail_ratio` | 3.793 | 3.783 | 3.798 |

The taps of the extracted string follow equation (16) within 0.17 % of a step at tt and ff. At ss 125 C the junctions of the switch tree leak about 8 pA each (one W = 1 um switch terminal at 1.2 V in the ss models), about 2 nA from the string at W = 1 um, and in `signoff sim signoff/dewgm.toml dactaps` on that earlier cell the taps bowed below equation (16) by up to 21 % of a step in the middle of the string. The same ss deck run by hand at 27 C gave 0.24 %. Halving the switch width and raising the string current from 1.0 % to 1.2 % of `I0` brought the bow to 10.5 % of a step, which is 0.1 % of `g_m` on a 1 % fine step. A larger string current is limited by the 2 % ceiling at ff 125 C, where the string takes 1.72 % of `I0`.

`make compare` checks `Vref-`, `Vref+` and tap 32 of the tt run against the bias sheet within 15 mV, and the tail ratio at each corner within 5 %.

## Layout

`layout/pta_dac.tcl` is written by `dewgm size` and draws the cell in Magic. The reference design's cell is 6,156 um2 (`signoff run signoff/dewgm.toml`). The string and the switch tree form one block inside a p-tap ring. The 126 switches stand in 32 columns, two string bars to a column, so that neighbouring bars share one high-resistance implant. The even taps are taken at the bar feet and the odd taps at the heads, and metal-3 tracks carry them down into four switch rows. One dummy bar on VSS closes each end of the string. The kit's generator centres a bar's body, so a length that is an odd multiple of 5 nm is drawn 5 nm longer with its top head moved down by 5 nm, and the extracted length equals the asked one.

The NMOS bias pair and the two replicas are each one common-centroid row with a dummy at each end. The PMOS reference and its two legs form one interleaved array with dummies in an n-well with an n-tap ring, inside a p-tap guard ring.

Magic reports "URPM: parent and child disagree" at the two string ends when it writes the GDS. The bar cells' own implant reaches past the merged implant of the parent there, the GDS keeps the wider shapes, and DRC and LVS of the written GDS pass.
