# Fixtures of the device tables

`tests/tcl/tables.test` reads these instead of a full build, which is 40 MB and takes a minute to make. `make_fixtures.sh` cuts every file here from a full `dewgm tables` build (by default `build/tables`; give another folder as its argument) and prints what it wrote.

## The slice

`good/tt.tbl` is a slice of the tt table: both kinds at W 1 and 2 um, L 1 um, V_SB 0 and 0.5 V, V_DS 0.4 and 1.6 V, and V_GS from 0.2 to 2.6 V in 0.2 V steps, 208 points. Its second line says how it was cut. `load` takes it because the grid lacks no point; W and L still have to be names of the full grid. `good/tt.res` and `good/mismatch.tbl` are the build's own files.

| File | Edit of `good/tt.tbl` | Fails at |
|---|---|---|
| `garbled.tbl` | line 20, `gm_id` made `16.83x6` | line 20 |
| `short.tbl` | line 30, last field cut | line 30 |
| `off_grid.tbl` | line 70, W 2 made 3 um | line 70 |
| `foreign.tbl` | line 1 no longer the tool's | line 1 |
| `other_corner.tbl` | line 1 says corner ss | line 1 |
| `incomplete.tbl` | line 50 deleted | the last line, naming the missing point |
| `repeated.tbl` | line 60 copied in after itself | line 61 |
| `no_header.tbl` | column header deleted | line 4 |

## The raw output

`sweep.dat` holds two blocks of the ngspice sweep at tt, nfet and pfet at W 1 um, L 1 um, V_SB 0 and V_DS 0.4 V, all 49 gate voltages. The test narrows the grid to that one finger and bias, and reads it back to the lines of the full table. `sweep_garbled.dat` has a V_DS of line 20 made `4.00000000e-0x`; `sweep_short.dat` ends after 8 rows of the pfet block. `deck.log` is the log of the tt run, with its resistor lines; `deck_error.log` has line 12 replaced by an ngspice error.
