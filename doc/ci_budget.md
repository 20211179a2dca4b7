# CI budget

CI must end within 60 minutes on a 2-core machine. The table gives the wall time of each stage of `.ci/run` as it printed it (`ci: STAGE took N s`), on a fresh clone with the shared folder beside it and an empty HOME. The 2-core run was confined to two cores with `taskset -c 0,1 bash .ci/run`, and the 8-core run is the same command without `taskset`.

| Stage | What runs | 2 cores | 8 cores |
|---|---|---|---|
| install | `apt-get update`, then tcl, tcllib, make, patch, rsync, numpy and pytest, all present already | 5 s | 5 s |
| build | `make`: `dewgm size` into `build/rebuilt/`, Magic draws `pta_mirror_n` | 4 s | 5 s |
| test | `make test`: 63 Tcl tests, 36 pytest cases, `dewgm check` | 6 s | 6 s |
| signoff | `make signoff`: DRC, LVS and extraction of `pta_mirror_n`, lock, rebuilt views, fault `negative_root` | 58 s | 38 s |
| all | | 73 s | 54 s |

Inside the 2-core sign-off, KLayout and Magic DRC took 35 s and LVS with extraction 56 s, partly in parallel. The fault `negative_root` has no build step and takes about 1 s.

The architecture, section Build and CI, plans 6 minutes for DRC and LVS of the whole PTA and 2 minutes for extraction on 2 cores. `pta_mirror_n` holds 3,972 transistors, about half of the planned PTA, and uses about 1 minute of that share.

The study *CM3 mirror study* is not part of CI. One `gain.cir` run of it takes 3 to 6 minutes on one core, because ngspice parses the 3,972 fingers of the cell for every run, and a mismatch sample costs a fresh parse of about 38 s. Benches of the whole cell with mismatch samples will need that cost in their budget.
