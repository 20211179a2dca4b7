<!-- Written by studies/budget_coverage/run.sh from tables in build/tables. Do not edit. -->

| Attempt | Counts | Largest offset | Least phase margin | Whole code space | Units |
|---|---|---|---|---|---|
| drawn | CM1 main 89/13, sub 144 | 13.89 mV at (5, 63) | 35.2 deg at word 4, f = 0, ff | misses | cm3_sub 4/8, cm1_sub 4/16, cm2 1/8, cm1_main 1/8, cm3_main 2/1, turnaround 1/20 |
| units | CM1 main 89/13, sub 144 | 8.56 mV at (0, 63) | 54.9 deg at word 10, f = 0, ff | misses | cm3_sub 0.5/20, cm1_sub 2/20, cm2 0.42/8, cm1_main 0.42/8, cm3_main 0.42/8, turnaround 0.42/20 |
| -5/shared/none | CM1 main 89/8, sub 144, CM2 89/8 | 9.03 mV at (0, 63) | 49.8 deg at word 10, f = 0, ff | misses | cm3_sub 4/2, cm1_sub 4/8, cm2 0.42/8, cm1_main 0.42/12, cm3_main 1/4, turnaround 0.42/20 |
| -5/shared/a4 | CM1 main 89/8, sub 144, CM2 89/8/21, A4 bank 21/8 | 9.03 mV at (0, 63) | 54.0 deg at word 10, f = 0, ff | misses | cm3_sub 4/2, cm1_sub 4/8, cm2 0.42/8, cm1_main 0.42/12, cm3_main 1/2, cm3_a4 4/20, turnaround 0.42/20 |
| -5/own/none | CM1 main 89/8, sub 144, CM2 89/8 | 9.03 mV at (0, 63) | 49.8 deg at word 10, f = 0, ff | misses | cm3_sub 4/2, cm1_sub 4/8, cm2 0.42/8, cm1_main 0.42/12, cm3_main 1/4, turnaround 0.42/20 |
| -5/own/a4 | CM1 main 89/8, sub 144, CM2 89/8/21, A4 bank 21/8 | 9.03 mV at (0, 63) | 54.0 deg at word 10, f = 0, ff | misses | cm3_sub 4/2, cm1_sub 4/8, cm2 0.42/8, cm1_main 0.42/12, cm3_main 1/2, cm3_a4 4/20, turnaround 0.42/20 |
| -4/shared/none | CM1 main 89/13, sub 144, CM2 89/13 | 8.56 mV at (0, 63) | 54.9 deg at word 10, f = 0, ff | misses | cm3_sub 0.5/20, cm1_sub 2/20, cm2 0.42/8, cm1_main 0.42/8, cm3_main 0.42/8, turnaround 0.42/20 |
| -4/shared/a4 | CM1 main 89/13, sub 144, CM2 89/13/21, A4 bank 21/8 | 8.64 mV at (0, 63) | 57.8 deg at word 4, f = 0, ff | misses | cm3_sub 0.42/20, cm1_sub 2/20, cm2 0.42/8, cm1_main 0.42/8, cm3_main 0.42/4, cm3_a4 0.42/12, turnaround 0.42/20 |
| -4/own/none | CM1 main 89/13, sub 144, CM2 41/6 | 8.73 mV at (0, 63) | 57.1 deg at word 4, f = 0, ff | misses | cm3_sub 0.5/20, cm1_sub 2/20, cm2 0.5/8, cm1_main 0.42/8, cm3_main 0.42/8, turnaround 0.42/20 |
| -4/own/a4 | CM1 main 89/13, sub 144, CM2 41/6/10, A4 bank 19/7 | 8.45 mV at (0, 63) | 56.7 deg at word 10, f = 0, ff | misses | cm3_sub 0.42/20, cm1_sub 4/12, cm2 0.42/12, cm1_main 0.42/8, cm3_main 0.42/4, cm3_a4 0.42/8, turnaround 0.42/20 |
| -3/shared/none | CM1 main 89/21, sub 233, CM2 89/21 | 8.13 mV at (0, 63) | 54.3 deg at word 10, f = 0, ff | misses | cm3_sub 4/4, cm1_sub 1/20, cm2 0.42/8, cm1_main 0.42/8, cm3_main 0.42/8, turnaround 0.42/20 |
| -3/shared/a4 | CM1 main 89/21, sub 233, CM2 89/21/21, A4 bank 21/8 | 8.13 mV at (0, 63) | 57.7 deg at word 10, f = 0, ff | misses | cm3_sub 4/4, cm1_sub 1/20, cm2 0.42/8, cm1_main 0.42/8, cm3_main 0.42/4, cm3_a4 0.42/12, turnaround 0.42/20 |
| -3/own/none | CM1 main 89/21, sub 233, CM2 38/9 | 8.39 mV at (0, 63) | 57.8 deg at word 10, f = 0, ff | misses | cm3_sub 4/4, cm1_sub 2/16, cm2 0.42/8, cm1_main 0.42/8, cm3_main 0.42/8, turnaround 0.42/20 |
| -3/own/a4 | CM1 main 89/21, sub 233, CM2 38/9/9, A4 bank 21/8 | 8.29 mV at (0, 63) | 58.8 deg at word 4, f = 0, ff | misses | cm3_sub 0.5/20, cm1_sub 2/20, cm2 0.42/8, cm1_main 0.42/8, cm3_main 0.42/4, cm3_a4 0.42/12, turnaround 0.42/20 |
