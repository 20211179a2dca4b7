# Fixtures of the mirror pair check

`tests/python/test_mirror_pair.py` compares the phase margins of `studies/mirror_pair/results.csv` with those of the bias sheet, and checks the saturation margin of every run and the runner's reading of the operating point listings. These fixtures let it do that on small files of known content, so that its verdicts can be tested without ngspice or the tool.

## The sheet

`bias.json` holds only the `budget.margins` rows of a bias sheet at f = 63, tt and ss, for words 0 to 10, rounded to two decimals. `old_bias.json` is the same sheet without the tt rows, as a sheet of a tool that had no typical margin writes it.

## The results

`good.csv` was written by hand in the form of `results.csv`. Its rows come from a schematic run of the study, with three margins moved so that they sit just inside the 10 degree bound.

| Line | Case | Simulated | Tool | Difference |
|---|---|---|---|---|
| 5 | tt word 6 | 75.00 | 65.01 | +9.99 |
| 7 | tt word 10 | 72.25 | 62.27 | +9.98 |
| 12 | ss word 10 | 56.47 | 66.46 | -9.99 |

`make_fixtures.sh` in this folder writes every damaged copy of `good.csv` and `show.txt` with `sed` and `awk`.

| File | Edit | Fails at |
|---|---|---|
| `high.csv` | line 5, tt word 6 made 75.02 | +10.01 degrees at tt word 6 |
| `low.csv` | line 12, ss word 10 made 56.45 | -10.01 degrees at ss word 10 |
| `garbled.csv` | line 7, margin `72.25` made `7x.25` | line 7 |
| `short.csv` | line 5, last field cut | line 5 |
| `no_source.csv` | line 1, the `# written by` line, deleted | line 1 |
| `no_word.csv` | line 6, tt word 8, deleted | tt word 8 |
| `no_corner.csv` | every ss line deleted | ss word 0 |
| `repeated.csv` | line 7, tt word 10, copied in after itself | line 8 |
| `triode.csv` | line 9, least margin of ss word 5 made 0.0999 V | 0.0999 V at ss word 5, below 0.1 V |

`absent.csv` is named by the test and never written, so the check meets a missing file.

## The operating point listings

`show.txt` is written by hand in the form that `show m : vds vgs vdsat l` of ngspice 45 prints, with lines of real runs. Its first block holds a leg switch (L = 0.5 um), a dummy (`V_DS` and `V_GS` at 0) and a CM1 mirror finger with 0.1837 V of margin. Its second block holds a CM3 sub-bank finger with 0.1526 V and a CM1 cascode finger with 0.5683 V. The runner must skip the switch and the dummy and find the sub-bank finger among three.

| File | Edit | Fails at |
|---|---|---|
| `show_reversed.txt` | the two blocks swapped | passes, with the same least finger |
| `show_garbled.txt` | `vds` of the sub-bank finger made `0.19x198` | `m.xn.xsub_r11_c17_m.m` |
| `show_short.txt` | the `vdsat` line of the second block deleted | `m.xn.xsub_r11_c17_m.m` |

`show_absent.txt` is never written, and `good.csv`, read as a listing, holds no finger.
