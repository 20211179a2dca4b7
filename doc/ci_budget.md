# CI budget

CI must end within 60 minutes on a 2-core machine. The table gives the wall time of each stage of `.ci/run` as it printed it (`ci: STAGE took N s`), on a fresh clone with the shared folder beside it and an empty HOME. The 2-core run was confined to two cores with `taskset -c 0,1 bash .ci/run`, and the 8-core run is the same command without `taskset`. Both ran on the two-bank CM3.

| Stage | What runs | 2 cores | 8 cores |
|---|---|---|---|
| install | `apt-get update`, then tcl, tcllib, make, patch, rsync, numpy and pytest, all present already | 4 s | 5 s |
| build | `make`: `dewgm size` into `build/rebuilt/` (unit sweep and mirror budget), Magic draws `pta_mirror_n` | 30 s | 29 s |
| test | `make test`: 126 Tcl tests, 57 pytest cases, `dewgm check` | 103 s | 93 s |
| signoff | `make signoff`: DRC, LVS and extraction of `pta_mirror_n`, the benches `mirrorgain`, `mirrorpole` (three corners each) and `mirrorsigma` (40 samples), lock, rebuilt views, fault `negative_root` | 78 s | 33 s |
| compare | `make compare`: the predictions of the bias sheet against the sign-off figures | 0 s | 0 s |
| all | | 215 s | 160 s |

The 8-core run was made one commit before the 2-core run, which changed only two layout tests. It counted 56 pytest cases.

## Where the time goes

`dewgm size` takes about 25 s. The unit sweep runs three ngspice processes of 112 fingers each, one a corner, in about 5 s, most of it spent reading the kit library. The mirror budget then searches the units of six mirrors from three fixed starts, about 2,000 evaluations of the budget, in about 20 s. `make test` runs `dewgm size` three more times in the design-file tests and the whole search once more in `tests/tcl/budget.test`, so the budget search takes about 80 s of the test stage.

Inside the 2-core sign-off, KLayout and Magic DRC took 20 s, LVS 10 s, extraction 9 s and the spec benches 77 s. The 40 mismatch samples of `mirrorsigma` and the AC runs of `mirrorpole` take most of the bench time. The fault `negative_root` has no build step and takes about 1 s.

The architecture, section Build and CI, plans 6 minutes for DRC and LVS of the whole PTA and 2 minutes for extraction on 2 cores, and 12 minutes for the benches. `pta_mirror_n` holds 858 transistors and uses about half a minute of the layout share and a little over a minute of the bench share.

The study *CM3 mirror study* is not part of CI. It ran on the one-bank revision of the cell, where one `gain.cir` run took 3 to 6 minutes on one core.
