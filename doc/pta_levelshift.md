# pta_levelshift: 1.8 V to 3.3 V level shifter

`pta_levelshift` takes one bit of the 1.8 V logic at IN and gives it at AVDD levels on OUT, with its complement on OUTB. The PTA has twelve of them, one for each of F[5:0] and D[11:6], and their OUT and OUTB drive the switch gates of the DAC and of the mirror legs. Every device is a thick-oxide `nfet_g5v0d10v5` or `pfet_g5v0d10v5`, so the cell can sit under AVDD while its input stage runs from DVDD.

## Circuit

An input inverter on DVDD makes INB from IN. The two NMOS pull-downs take X low when IN is high and Y low when INB is high. They work against a cross-coupled PMOS latch on AVDD, whose gates are held by the opposite node, and each latch node has a weak NMOS keeper gated by the opposite node, so that the latch with its keepers forms two cross-coupled inverters. An output inverter on each latch node gives OUT from X and OUTB from Y, so OUT follows IN and the loads never reach the latch.

| Device | Drain | Gate | Source | Body | Kind | W / L |
|---|---|---|---|---|---|---|
| input_p | INB | IN | DVDD | DVDD | pfet | 2 / 0.5 um |
| input_n | INB | IN | VSS | VSS | nfet | 1 / 0.5 um |
| pull_x | X | IN | VSS | VSS | nfet | 4 / 0.5 um |
| pull_y | Y | INB | VSS | VSS | nfet | 4 / 0.5 um |
| latch_x | X | Y | AVDD | AVDD | pfet | 1 / 1 um |
| latch_y | Y | X | AVDD | AVDD | pfet | 0.5 / 1 um |
| keeper_x | X | Y | VSS | VSS | nfet | 0.5 / 4 um |
| keeper_y | Y | X | VSS | VSS | nfet | 1 / 1 um |
| out_p | OUT | X | AVDD | AVDD | pfet | 2 / 0.5 um |
| out_n | OUT | X | VSS | VSS | nfet | 1 / 0.5 um |
| outb_p | OUTB | Y | AVDD | AVDD | pfet | 2 / 0.5 um |
| outb_n | OUTB | Y | VSS | VSS | nfet | 1 / 0.5 um |

The pull-downs are wide so that they overcome the latch with DVDD at 1.62 V against AVDD at 3.6 V, the worst crossing of the supplies. The extracted cell still switches at ss and -40 C with DVDD down to 1.3 V against that AVDD (see Measured), which leaves 0.32 V below the lowest DVDD. The latch is unequal on purpose. latch_x is twice as wide as latch_y and keeper_y is eight times as strong as keeper_x, so X rises and Y falls when AVDD comes up with DVDD off, and OUT starts low and OUTB high. Keep these ratios when you change a size.

The table is one dict in `lib/dewgm/cell/levelshift.tcl`, and `dewgm size` writes both `cells/pta_levelshift.spice` and `layout/pta_levelshift.tcl` from it. The netlist has one instance for every drawn device. The generator refuses a table with an unknown kind, a size off the 10 nm grid or under the kit's least W (0.42 um) or L (0.5 um), a body or source off its rail, and two devices of one kind in one column.

## Ports

| Port | Direction | Level | Use |
|---|---|---|---|
| IN | input | DVDD logic | bit from the 1.8 V decoder or register |
| OUT | output | AVDD logic | IN at AVDD levels |
| OUTB | output | AVDD logic | complement of OUT |
| AVDD | supply | 3.0 to 3.6 V | latch, output inverters and their n-well |
| DVDD | supply | 1.62 to 1.98 V | input inverter and its own n-well |
| VSS | ground | 0 V | sources, bodies and the substrate tap |

If AVDD comes up while DVDD is off, OUT starts low and OUTB high (see Power-up). If DVDD is removed later, the latch keeps its last state.

## Layout

`layout/pta_levelshift.tcl` is written by `dewgm size` and draws the cell in Magic with the `sky130::` generator for each device. The cell is one row of nfets on a p-tap strip along the bottom edge and a row of pfets above it, each column an nfet with the pfet it pairs with. Gate contacts face the space between the rows, so that an inverter's two gates and two drains join in straight columns of metal 1. Metal 2 tracks join the columns of X, Y, IN and INB. Y and INB run across the nfet bodies, and the gate columns that need them come down over the nfet channels.

```
metal 2       DVDD rail and AVDD rail, edge to edge
n-taps                       DVDD tap                 AVDD tap .........................
pfets                        input_p             latch_x  latch_y  out_p   outb_p
n-wells                      DVDD well   2.76 um  AVDD well ................... right edge
metal 2       X and IN tracks
nfets         pull_x  pull_y  input_n   keeper_x          keeper_y  out_n   outb_n
metal 2       INB and Y tracks, across the nfet bodies
metal 1       VSS strip (p-tap), edge to edge
column        0       1       2         3                 4         5       6
```

latch_x stands flush with the right end of keeper_x, so that their drains share a column and the AVDD well starts 2.76 um from the DVDD well, where the kit asks for 2.0 um between n-wells on different nets (nwell.8). Both wells get one HVI region together with the nfet row. The pins of all six ports are on metal 3 at the top edge, VSS, AVDD and DVDD over the pull-downs, IN over the input inverter and OUT and OUTB over their drains.

The VSS strip and the two metal 2 rails run from edge to edge, so that cells placed side by side at the cell pitch share them. The first nfet stands 0.45 um from the left edge and the DVDD well 3.46 um, and the AVDD well ends at the right edge, so a neighbour on the right keeps its nfets and its DVDD well far enough from it. A row of three cells at a pitch of 15.2 um is clean in `signoff run --only drc`.

| Figure | Value |
|---|---|
| drawn size | 15.2 um by 7.275 um |
| area | 116.15 um2 (figure `pta_levelshift.area_um2`, the GDS bounding box with the HVI past the edges) |
| wiring | 24.4 fF (figure `pta_levelshift.wiring_fF`) |
| DRC | no violation in the kit's KLayout deck and in Magic's full rules |
| LVS | 12 devices and 6 ports match, ports in the configuration's order |
| extraction | passed, 24.42 fF and no resistors of wiring |

The figures come from `signoff run signoff/dewgm.toml --only drc,lvs,pex` after `make layouts`.

## Measured

The bench `levelshift` (`benches/levelshift.sp`) drives the coarse word from 4 to 5 and back through the XSPICE model of the coarse decoder, so that D9 alone toggles at DVDD levels, and feeds D9 to IN. Each output carries 100 fF, about twice the gates of the heaviest input in the PTA (F0 drives 32 switch gates of 0.25 um2 in `pta_dac`). The bench prints the slowest of the four output edges, from D9 at half DVDD to the output at half AVDD, whether both outputs settle within 10 % of the rails in both states, and the largest settled current from either supply. Sign-off runs it on the extracted cell at the three corners, with stretch rows that have no limit.

| Corner | AVDD | DVDD | Slowest edge | Switches | Static current |
|---|---|---|---|---|---|
| tt 27 C | 3.3 V | 1.8 V | 2.28 ns | 1 | 0.43 nA |
| ss 125 C | 3.0 V | 1.62 V | 3.44 ns | 1 | 0.58 nA |
| ff -40 C | 3.6 V | 1.98 V | 1.60 ns | 1 | 0.04 nA |

The slowest edge is OUTB falling at every corner. IN rising must first pull X down against latch_x before Y can rise and OUTB fall. The static current is the leakage of the off devices, and it is largest at 125 C.

The figures come from `signoff sim signoff/dewgm.toml levelshift` on the extracted netlist. The crossings of the supplies and temperatures are in *dewgm corner crossings* (`doc/crossings.md`).

## Power-up

When AVDD comes up while DVDD is off, the input inverter has no supply and its driver holds IN low, so both pull-downs are off. The latch then takes the state that its unequal sizes give it: X high, Y low, OUT low and OUTB high. In the PTA every mirror leg is then cut from OUT and steered to its rail, and the fine DAC selects code 0, so after power-up the PTA gives no output current until DVDD and the word come up. No current flows apart from leakage, because the cross-coupled inverters settle to the rails. When DVDD comes up with IN low, the cell stays in the same state and the outputs do not move. If DVDD is removed later, every shifter keeps its last state and the PTA stays at its last code.

The deck `benches/char/levelshift_powerup.sp` ramps AVDD from 0 V in 10 us with DVDD at 0 V and IN at 0 V, reads the outputs and the AVDD current at 25 us, and then brings DVDD up between 30 us and 31 us. It does not remove DVDD after the cell has held a 1. `signoff sim signoff/char.toml levelshift_powerup` ran it on the extracted cell at the three corners and over 40 mismatch samples at tt, and with `--corner ss,ff --at temp=-40,125` at the two other temperatures.

| Run | OUT with DVDD off | OUTB with DVDD off | AVDD current with DVDD off | highest OUT while DVDD comes up | lowest OUTB while DVDD comes up |
|---|---|---|---|---|---|
| tt 27 C | 7 nV | 3.3 V | 0.03 nA | 0.26 uV | 3.3 V |
| ss 125 C | 26 nV | 3.0 V | 0.56 nA | 0.37 uV | 3.0 V |
| ff -40 C | 6 nV | 3.6 V | 0.02 nA | 0.20 uV | 3.6 V |
| ss -40 C | 6 nV | 3.0 V | 0.02 nA | 0.21 uV | 3.0 V |
| ff 125 C | 0.12 uV | 3.6 V | 3.2 nA | 0.45 uV | 3.6 V |

All 40 mismatch samples at tt powered up with OUT low and OUTB high (row `powerup_state`, a mean of 1). The simulation resolves the latch from its sizes and mismatch and leaves out noise. The sizes differ by factors of 2 and 8, far more than the mismatch of the devices, so the state does not rest on a small imbalance.
