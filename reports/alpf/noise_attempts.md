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

The sizing: followers 432/0.88 um at 4.0 uA, pair 744/2.89 um at 5.25 uA each, tail 10.5 uA, mirrors 2.47/9.17 um per unit with a 0.24 V drop in every source, cascodes 10.2/1.14 um, Rs 19.6 kohm, RL 91 kohm after the trim, CL 1.7 pF, `vin_dc` 0.461 V, 19.5 uA. At ss_hot_rc_low the model's figures in the sizing file (its table `predicted`) split the 38.8 uV2 as followers 46%, Rs 20%, pair 12%, RL 11%, sensor resistors 6% and follower current sources 4%.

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

The sizing: followers 426.6/0.91 um at 4.0 uA, pair 888/2.87 um at 5.25 uA each, tail 10.5 uA, mirrors 1.76/9.86 um per unit with a 0.24 V drop in every source, cascodes 4.35/0.48 um, Rs 19.8 kohm, RL 89 kohm, CL 2.7 pF, `vin_dc` 0.231 V, 19.5 uA. At ss_hot_rc_low the model's figures in the sizing file (its table `predicted`) split the 38.8 uV2 as followers 46%, Rs 20%, pair 11%, RL 11%, sensor resistors 6% and follower current sources 5%.

What limits it: the same as in attempt 1. Both optimisers land on the same noise with different pairs and cascodes, which points to the THD constraint and the supply current, not to the search. The unused THD margin is worth about 0.03 uVrms: 0.76 dB of THD is 3% of degeneration, so 4% of Rs and 0.3 uV2 of its noise.

## Attempt 3: the pole held to its band, a second seed

Run: `binsize size alpf --seed 2 --out build/size/attempt3_sizing.toml --calibration build/size/attempt3_calibration.toml --runs build/size/attempt3` on the code of commit 6d1d887, population 15 per variable, 120 generations, with the series estimate and its first-cut calibration (+0.51 dB).

What changed: the differential pole is held to 60 kHz to 200 kHz at every corner, as the architecture places it, and the optimiser starts from another seed. The re-sampled tables hold only the densities that the accurate lookup covers, because two runs had ended on a pair below the peak of gm/ID that the accurate check could not read.

The first round predicted 6.527 uVrms at ss_hot_rc_low, and its pair measured +0.34 dB, so the sizing stood. The trim of RL then stopped on the ac bench with ngspice's "singular matrix: check node xdut.sn", so the run wrote nothing. That failure is not explained yet. The same code with seed 1 (`binsize size alpf` at commit 6d1d887, 31037 evaluations in 914 s) wrote a sizing that predicts 6.435 uVrms. On its schematic (`signoff run signoff/alpf.toml` at commit d67d7ec) it gives 6.452 uVrms at ss_hot_rc_low and 6.294 at ff_hot, THD of -62.76 dB, a pole of 101 kHz to 145 kHz and 18.5 uA. It leaves 1 uA and 1.8 dB of THD unused, and its tail mirror device drops 0.353 V against the goal of 0.4 V, so it was not committed.

What limits it: with CL large enough for the pole, the area guard leaves less room for the pair and the followers, and the optimiser did not find the current and THD margin that remained.

## Conclusion

The best figure of the attempts is attempt 2, 6.242 uVrms at ss_hot_rc_low on the schematic, which is the committed sizing. Its noise power at that corner, 38.8 uV2, must fall by 7% to meet the row. The followers (18 uV2, half of it flicker) sit at the optimum of their capacitive factor against the 2 pF sensor, the sensor's own resistors are 2.5 uV2, and the rest is thermal and flicker noise that only more current or less degeneration lowers. The degeneration is set by the THD guard of -61 dB and the current by the guard of 19.8 uA. Without either guard (THD at the row's -60 dB and 20 uA), an estimate from the contributors above, not a run, gives about 6.15 uVrms: 1 dB of THD is 4% of degeneration and so about 5% of Rs, and 2.6% more current lowers the thermal terms by as much. That agrees with the hand study (6.14 uVrms at -61.0 dB, 5.97 uVrms at -60.3 dB and 19.97 uA). The row is therefore out of reach for this topology within the sizer's guard bands, and it stays open with the best figure.
