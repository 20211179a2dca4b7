# Biquad Q with mirror delay

This study shows how the current mirrors of the PTA lower the damping of the 100 kHz, Q = 10 biquad. It uses ideal elements only. It is not a signed-off block, and no bench or row depends on it.

## The circuit

The deck `mirror_delay.cir` is a two-integrator-loop biquad with two 10 pF capacitors and four behavioural transconductors, 6.28 uS for the input and the two integrators and 0.628 uS for the damping. Each transconductor sends half its current through one mirror pole at `p` (as through CM1) and half through two poles at `p` (as through CM2 and then CM3). A mirror is a 1 kohm diode load with a capacitor that sets the pole, followed by a 1 mS output transconductance. The reference case sends the whole current straight to the output.

The deck measures Q in two ways. The ring-down starts from 1 mV on the bandpass node and compares peaks 2 and 12, which gives the pole and therefore the sign of Q. A growing ring gives a negative Q, which means the loop oscillates. The AC run takes |Q| from the peak and the -3 dB bandwidth of the bandpass output on a 1 Hz grid, and is skipped when |Q| is above 50.

The hand formula is `1/Q_eff = 1/Q - 2 w0 tau`, with `tau = 1.5/(2 pi p)` for each integrator. The deck prints the deficit `1/10 - 1/Q` from the ring-down beside the hand value `2 w0 tau` and their ratio. A factor of 2 in the formula would show as a ratio near 0.5 or 2.

## Running it

You run it from this folder with ngspice 45. It takes about 3 s on one thread.

```
ngspice -b mirror_delay.cir | grep -E '^(q_|p_)'
```

## Results

That command printed the figures below. The reference case gives `q_ref = 10` by both methods.

| p (MHz) | Q, ring-down | abs(Q), AC | Deficit 1/10 - 1/Q | Hand 2 w0 tau | Ratio |
|---|---|---|---|---|---|
| 1.46 | -9.79901 | 9.79945 | 0.202051 | 0.205479 | 0.9833 |
| 3 | 5436.27 | not run | 0.0998161 | 0.1 | 0.9982 |
| 5 | 24.9888 | 24.9887 | 0.059982 | 0.06 | 0.9997 |
| 10 | 14.2813 | 14.2813 | 0.0299785 | 0.03 | 0.9993 |
| 20 | 11.7617 | 11.7617 | 0.0149785 | 0.015 | 0.9986 |
| 50 | 10.6369 | 10.637 | 0.00598792 | 0.006 | 0.9980 |
| 100 | 10.3086 | 10.3086 | 0.00299339 | 0.003 | 0.9978 |
| 200 | 10.1519 | 10.152 | 0.00149661 | 0.0015 | 0.9977 |
| 500 | 10.0602 | 10.0603 | 0.000598682 | 0.0006 | 0.9978 |
| 1000 | 10.03 | 10.03 | 0.000299429 | 0.0003 | 0.9981 |

At the pole that the plan allows, twice the 0.73 MHz integrator crossover, the run prints `q_eff = -9.79901` against `q_eff_hand = -9.48052`. The ring grows 24.8 times over the 10 cycles between peaks 2 and 12, so the biquad oscillates.

| Bound on Q | Smallest p, simulated | Smallest p, hand formula |
|---|---|---|
| within 10 % of 10 | 32.9 MHz (`p_q10pct_mhz`) | 33 MHz (`p_q10pct_hand_mhz`) |
| within 0.5 % of 10 | 602 MHz (`p_q05pct_mhz`) | 603 MHz (`p_q05pct_hand_mhz`) |

The simulated bounds are interpolated linearly in 1/p between the two listed poles that straddle them.

The hand formula gives the simulated deficit within 1.7 % at 1.46 MHz and within 0.3 % from 3 MHz up, so it is good enough to set a tool limit. The delay adds to Q, and below about 3 MHz it turns the damping negative.

## Limits of the study

The mirrors here are single ideal poles with no zeros, no gain error and no output conductance. The study leaves out the tuning of the biquad, which moves the fine codes and can take up part of a steady Q shift, so the bounds above hold for the untuned filter.
