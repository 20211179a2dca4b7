# CI budget

CI must end within 60 minutes on a 2-core machine. The table gives the wall time of each stage of `.ci/run` as it printed it (`ci: STAGE took N s`), on a fresh clone with the shared folder beside it and an empty HOME. The 2-core run was confined to two cores with `taskset -c 0,1 bash .ci/run`, and the 8-core run is the same command without `taskset`. Both ran on the two mirror cells `pta_mirror_n` and `pta_mirror_p`, the 2-core run at commit b1bd1d5 and the 8-core run at the commit after it, which changed only documents.

| Stage | What runs | 2 cores | 8 cores |
|---|---|---|---|
| install | `apt-get update`, then tcl, tcllib, make, patch, rsync, numpy and pytest, all present already | 4 s | 4 s |
| build | `make`: `dewgm size` into `build/rebuilt/` (unit sweep and mirror budget), Magic draws both cells | 31 s | 27 s |
| test | `make test`: 149 Tcl tests, 96 pytest cases, `dewgm check` | 122 s | 91 s |
| signoff | `make signoff`: DRC, LVS and extraction of both cells, the benches `mirrorgain`, `mirrorpole` (three corners each) and `mirrorsigma` (40 samples), lock, rebuilt views, faults `negative_root` and `d9_half` | 829 s | 272 s |
| compare | `make compare`: the predictions of the bias sheet against the sign-off figures | 1 s | 1 s |
| all | | 987 s | 395 s |

## Where the time goes

`dewgm size` takes about 25 s. The unit sweep runs three ngspice processes of 112 fingers each, one a corner, in about 6 s, most of it spent reading the kit library. The mirror budget then searches the units of six mirrors from three fixed starts, about 2,000 evaluations of the budget, in about 20 s. `make test` runs `dewgm size` three more times in the design-file tests and the whole search once more in `tests/tcl/budget.test`, so the budget search takes about 80 s of the test stage.

Inside the 2-core sign-off, KLayout and Magic DRC took 56 s, LVS 27 s, extraction 26 s, the spec benches 491 s and the faults 338 s, as `signoff run` printed them (the checks overlap, so they add up to more than the stage). The benches simulate both extracted cells together, 2,370 transistors: `mirrorgain` runs 11 operating points a corner, and the 40 mismatch samples of `mirrorsigma` and the AC runs of `mirrorpole` take the rest. The fault `negative_root` has no build step and takes about 1 s. The fault `d9_half` redraws both cells, extracts them and runs `mirrorgain` at three corners, which is most of the fault time.

The architecture, section Build and CI, plans 6 minutes for DRC and LVS of the whole PTA and 2 minutes for extraction on 2 cores, 12 minutes for the benches and 18 minutes for the faults. The two mirror cells use about 2 minutes of the layout share, 8 minutes of the bench share and 6 minutes of the fault share. The benches of the whole cell (gmsweep, linearity, psrr, offset, settle) will simulate the PTA rather than the mirror cells, and they will need the remaining 4 minutes of the bench share and more, so the mirror benches are candidates to move to `make char` if the whole cell's benches do not fit.

The study *Mirror pair study* and the study *CM3 mirror study* are not part of CI. The mirror pair study runs 11 ngspice runs on the extracted cells in about 3.5 minutes with two at a time.
