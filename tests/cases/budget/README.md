# Fixtures of the mirror budget

`tt.out`, `ss.out` and `ff.out` are the ngspice outputs of the unit sweep of the reference design. `dewgm size designs/pta.tcl` wrote them into its run folder `build/units/CORNER/sweep.out`, and they were copied here unchanged:

```
./dewgm size designs/pta.tcl
for corner in tt ss ff; do cp build/units/$corner/sweep.out tests/cases/budget/$corner.out; done
```

They hold the 28 candidate units for the eight requests of the reference design (main and sub-bank unit currents of both devices at f = 63, and the same at f = 0 with the suffix `_f0`, 1/K of them). `tests/tcl/budget.test` reads them, so the budget tests do not run ngspice. Make them again after a change of the candidates, the corners or the reference design.
