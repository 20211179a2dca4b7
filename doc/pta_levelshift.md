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

The sizes were found in ngspice so that the cell switches with DVDD down to 1.3 V against AVDD at 3.6 V at ss, sf, fs and ff at -40 C and at ss at 125 C. The pull-downs are wide so that they overcome the latch at that crossing. The latch is unequal on purpose. latch_x is twice as wide as latch_y and keeper_y is eight times as strong as keeper_x, so X rises and Y falls when AVDD comes up with DVDD off, and OUT starts low and OUTB high. Keep these ratios when you change a size.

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

DVDD can be off while AVDD is up. OUT is then low and OUTB high, whatever IN does.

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

Filled from the levelshift bench.

## Power-up

Filled from the levelshift bench.
