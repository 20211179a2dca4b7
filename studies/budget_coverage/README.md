# Budget coverage

This study searches the mirror budget over the whole code space (every coarse word, both fine ends, tt, ss and ff) for structures that the drawn cells do not have, and records how close each comes. It uses the tool's own packages, with the structures added by `structures.patch` to a copy of `lib/dewgm`, so the tool itself still models the drawn cells.

## Running it

You need the device tables of `dewgm tables` (`build/tables`, or `DEWGM_TABLES`). Then run, from the project root:

```
JOBS=4 studies/budget_coverage/run.sh
```

Each attempt runs in its own folder under `build/studies/budget_coverage/`, sweeps its unit fingers in ngspice and searches them with `::dewgm::budget::choose` over the whole scope. The run took 7 minutes 49 seconds with four jobs on 8 cores, and `results.md` is the table that it wrote.

## Attempts

| Name | Structure |
|---|---|
| `drawn` | the drawn cells' plan and units, not searched |
| `units` | the drawn plan, with the unit sweep widened to W = 0.42 um (the kit's narrowest thick-oxide finger) |
| `K/shared/none` | feed power `r^K`, CM2 on CM1's main counts |
| `K/own/none` | feed power `r^K`, CM2 on its own fewest counts that keep every CM3 word within 0.5 % |
| `K/shared/a4`, `K/own/a4` | as above, with CM3's A4 leg in a bank of its own, fed `r^-3` of I2 by a CM2 leg and mirrored by `r^-2` |

With counts of its own, CM2 gives CM3 word gains that differ from CM1's, so the mean offset from the counts is V_I times their difference. The patch adds that mean, takes the larger of the two gain errors and takes the overlap from the mean of the two gains.

## Results

No attempt meets both the 8 mV offset and the 60 degree phase margin. The nearest are `-3/shared/a4` (8.13 mV at (0, 63), 57.7 degrees at (10, 0), ff) and `-3/own/a4` (8.29 mV, 58.8 degrees at (4, 0), ff). The design review record, section Review of the budget coverage, reads them and names the options not tried.
