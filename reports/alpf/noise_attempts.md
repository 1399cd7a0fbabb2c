# alpf noise row: attempts

The noise row asks for at most 6 uVrms from 100 Hz to 10 kHz, referred to the sensor source, at every corner. The first cut gives 7.24 uVrms at ss_hot_rc_low (`reports/alpf/first_cut.md`). The hand study of the architecture reached 6.14 uVrms at ss_hot_rc_low with -61.0 dB of THD and 18.96 uA, and an edge sizing 5.97 uVrms with -60.3 dB and 19.97 uA. Every attempt below is a run of `binsize size alpf` on the stage model, then the written schematic through the benches at the six corners. The sizer's guard bands are those of the manual (19.8 uA, 0.4 pF, 8.7 dB to 11.3 dB with the midpoint within 0.2 dB of 10 dB, calibrated THD at most -61 dB, 0.1 V of headroom beyond the signal's peak, 10000 um2 of drawn area).

## Attempt 1: the architecture's THD estimate

Run: `binsize size alpf --out /tmp/w/sized_attempt1.toml --calibration /tmp/w/cal_attempt1.toml --runs build/size/attempt1` on the code of commit 2194ad6, seed 1, population 15 per variable, 120 generations, with the calibration of the first cut (-1.68 dB). The sizing is kept as `tests/cases/sizing_attempt1.toml`. Its figures on the schematic come from `signoff run signoff/alpf.toml --only spec,goals` on a work tree of commit 2194ad6 with this sizing and the op bench of commit 3db9ab1.

What changed from the first cut: every variable of the sizer is free (currents, inversion level and length of the follower, pair, mirrors and cascodes, Rs, RL, CL, `vin_dc` and a source resistor in the gate line).

The optimiser took 62341 model evaluations in 1773 s on one core over two rounds. The first round, with the first cut's calibration, predicted 6.09 uVrms, but its pair (a wide pair in weak inversion) measured a calibration of -0.01 dB, so it broke the THD constraint. The second round, with -0.01 dB, predicted 6.23 uVrms, and its own pair measured -0.95 dB, so the sizing stood with 1.2 dB of THD margin that the noise could not use.

| Corner | Model (uVrms) | ngspice (uVrms) | THD, thd bench (dB) |
|---|---|---|---|
| tt | 5.480 | 5.477 | -64.01 |
| ss_cold | 4.739 | 4.750 | -66.30 |
| ff_hot | 6.109 | 6.105 | -62.17 |
| ff_hot_low | 6.109 | 6.105 | -62.17 |
| ss_hot_rc_low | 6.226 | 6.247 | -62.25 |
| ff_cold_rc_high | 4.630 | 4.637 | -66.30 |

The sizing: followers 432/0.88 um at 4.0 uA, pair 744/2.89 um at 5.25 uA each, tail 10.5 uA, mirrors 2.47/9.17 um per unit with a 0.24 V drop in every source, cascodes 10.2/1.14 um, Rs 19.6 kohm, RL 91 kohm after the trim, CL 1.7 pF, `vin_dc` 0.461 V, 19.5 uA. At ss_hot_rc_low the model splits the 38.8 uV2 as followers 46%, Rs 20%, pair 12%, RL 11%, sensor resistors 6% and follower current sources 4%.

What limits it: the THD constraint sets the degeneration, and Rs is then a fifth of the noise, while the calibration that the constraint rests on moved with every pair that the optimiser chose (design review, case 26).

## Attempt 2: the series THD estimate

Run: `binsize size alpf` on the code of commit 3db9ab1, seed 1, population 15 per variable, 120 generations, starting from the first cut's calibration of the series estimate (+0.51 dB at ff_hot_low). The sizing is kept as `tests/cases/sizing_attempt2.toml`. Its figures on the schematic come from `signoff run signoff/alpf.toml` on the working tree of commit 3db9ab1 with this sizing written to `blocks/alpf`.

What changed: the THD constraint uses the third order of the pair from its own I(VSG) (design review, case 26), whose calibration stays within -0.3 to +0.5 dB over pairs from 50/2 um to 800/4 um.

The optimiser took 31076 model evaluations in 828 s on one core in one round. The sized pair measured a calibration of -0.25 dB at ss_hot_rc_low, below the +0.51 dB that the optimisation assumed, so the sizing stood with 0.76 dB of THD margin beyond the guard, which the noise did not use.

| Corner | Model (uVrms) | ngspice (uVrms) | THD, thd bench (dB) |
|---|---|---|---|
| tt | 5.473 | 5.471 | -63.98 |
| ss_cold | 4.737 | 4.742 | -66.31 |
| ff_hot | 6.110 | 6.103 | -62.12 |
| ff_hot_low | 6.110 | 6.103 | -62.12 |
| ss_hot_rc_low | 6.226 | 6.242 | -62.19 |
| ff_cold_rc_high | 4.625 | 4.632 | -66.31 |

The sizing: followers 426.6/0.91 um at 4.0 uA, pair 888/2.87 um at 5.25 uA each, tail 10.5 uA, mirrors 1.76/9.86 um per unit with a 0.24 V drop in every source, cascodes 4.35/0.48 um, Rs 19.8 kohm, RL 89 kohm, CL 2.7 pF, `vin_dc` 0.231 V, 19.5 uA. At ss_hot_rc_low the model splits the 38.8 uV2 as followers 46%, Rs 20%, pair 11%, RL 11%, sensor resistors 6% and follower current sources 5%.

What limits it: the same as in attempt 1. Both optimisers land on the same noise with different pairs and cascodes, which points to the THD constraint and the supply current, not to the search. The unused THD margin is worth about 0.03 uVrms: 0.76 dB of THD is 3% of degeneration, so 4% of Rs and 0.3 uV2 of its noise.
