# Fixtures of `dewgm::units`

Outputs of ngspice 45 for `tests/tcl/units.test`. Every fixture belongs to the tt corner, the two candidates `{0.5 1} {4 20}` and the two requests `{main_n nfet 1e-7} {sub_p pfet 5.5e-9}`. The tests set `::dewgm::units::candidates` to those two pairs while they parse.

## Written by ngspice

`make_fixtures.sh` in this folder writes every fixture. `good.out` is the output of a real run of the package's own deck, for the tt corner, the candidates `{0.5 1} {4 20}` and the requests `{main_n nfet 1e-7} {sub_p pfet 5.5e-9}`. Its unit lines are lines 12 to 15.

`model_error.out` is a real run of the same kind with the candidates `{0.5 1} {1 25}` and the one request `{main_n nfet 1e-7}`. The kit has no model for W = 1 um, L = 25 um, so ngspice exits with status 1 and writes `Error on line 837 or its substitute:` (line 7) and `could not find a valid modelname` (line 9), and no unit line.

`empty.out` is an empty file, as a run that died before writing leaves.

## Damaged copies

Each of these is a copy of `good.out` with one edit, made by `make_fixtures.sh` with `head` and `sed`:

| File | Edit | Fails at |
|---|---|---|
| `truncated.out` | `head -14`: the last unit line (`sub_p 4 20`) and the closing note are cut | line 14, no line for `sub_p` W = 4 um, L = 20 um |
| `garbled.out` | line 12, cgg `9.54881E-16` made `9.5488?E-16` | line 12 |
| `nan.out` | line 13, gm_id `14.415` made `nan` | line 13 |
| `negative.out` | line 14, cgg `5.44307E-16` made `-5.44307E-16` | line 14 |
| `unrequested.out` | line 15, name `sub_p` made `aux_p` | line 15 |
| `repeated.out` | line 12 (`main_n 0.5 1`) copied in after line 13 | line 14, repeats line 12 |
