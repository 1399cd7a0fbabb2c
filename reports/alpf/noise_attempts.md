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

What changed: the THD constraint uses the third order of the pair from its own I(VSG) (design review, case 26), whose calibration stays within -0.3 to +0.51 dB over pairs from 50/2 um to 800/4 um and the first cut's 200/2 um.

The optimiser took 31076 model evaluations in 828 s on one core in one round. The sized pair measured a calibration of -0.25 dB at ss_hot_rc_low, below the +0.51 dB that the optimisation assumed, so the sizing stood. Its model THD with its own calibration is -62.19 dB at worst, 1.19 dB inside the guard, and the thd bench gives -62.12 dB (ff_hot_low).

| Corner | Model (uVrms) | ngspice (uVrms) | THD, thd bench (dB) |
|---|---|---|---|
| tt | 5.473 | 5.471 | -63.98 |
| ss_cold | 4.737 | 4.742 | -66.31 |
| ff_hot | 6.110 | 6.103 | -62.12 |
| ff_hot_low | 6.110 | 6.103 | -62.12 |
| ss_hot_rc_low | 6.226 | 6.242 | -62.19 |
| ff_cold_rc_high | 4.625 | 4.632 | -66.31 |

The sizing: followers 426.6/0.91 um at 4.0 uA, pair 888/2.87 um at 5.25 uA each, tail 10.5 uA, mirrors 1.76/9.86 um per unit with a 0.24 V drop in every source, cascodes 4.35/0.48 um, Rs 19.8 kohm, RL 89 kohm, CL 2.7 pF, `vin_dc` 0.231 V, 19.5 uA. At ss_hot_rc_low the model's figures in the sizing file (its table `predicted`) split the 38.8 uV2 as followers 46%, Rs 20%, pair 11%, RL 11%, sensor resistors 6% and follower current sources 5%.

What limits it: not the THD constraint. With the +0.51 dB that the optimisation assumed, the model's worst THD of the rounded sizing still sits 0.43 dB inside the guard. The area guard binds: the drawn area is 9914 um2 of 10000 um2, 36 um2 beyond the optimiser's hold-back, and the pair alone takes 5098 um2. The supply current is at its largest step, 19.5 uA, because the branches move in steps of 0.5 uA and the next step breaks 19.8 uA. These margins come from `binsize.size.margins` on the committed sizing with the accurate lookup at commit 3aaf6f9. The unused THD margin of 1.19 dB is worth about 0.04 uVrms: the degeneration D = 2.74 at ss_hot_rc_low may fall by 5%, which is 7% of Rs and about 0.55 uV2 of its noise.

## Attempt 3: the pole held to its band, a second seed

Run: `binsize size alpf --seed 2 --out build/size/attempt3_sizing.toml --calibration build/size/attempt3_calibration.toml --runs build/size/attempt3` on the code of commit 6d1d887, population 15 per variable, 120 generations, with the series estimate and its first-cut calibration (+0.51 dB).

What changed: the differential pole is held to 60 kHz to 200 kHz at every corner, as the architecture places it, and the optimiser starts from another seed. The re-sampled tables hold only the densities that the accurate lookup covers, because two runs had ended on a pair below the peak of gm/ID that the accurate check could not read.

The first round predicted 6.527 uVrms at ss_hot_rc_low, and its pair measured +0.34 dB, so the sizing stood. The trim of RL then stopped on the ac bench with ngspice's "singular matrix: check node xdut.sn", so the run wrote nothing. The cause was found later: the first Newton step of the operating point from 0 V on the outputs meets a singular matrix on that sizing, and the ngspice runner fails on the message even where gmin stepping recovers. The benches now start the outputs near their level (commit 724ef9c), and `tests/cases/sizing_singular_ac.toml` keeps the sizing with a test. The same code with seed 1 (`binsize size alpf` at commit 6d1d887, 31037 evaluations in 914 s) wrote a sizing that predicts 6.435 uVrms. On its schematic (`signoff run signoff/alpf.toml` at commit d67d7ec) it gives 6.452 uVrms at ss_hot_rc_low and 6.294 at ff_hot, THD of -62.76 dB, a pole of 101 kHz to 145 kHz and 18.5 uA. It leaves 1 uA and 1.8 dB of THD unused, and its tail mirror device drops 0.353 V against the goal of 0.4 V, so it was not committed.

What limits it: with CL large enough for the pole, the area guard leaves less room for the pair and the followers, and the optimiser did not find the current and THD margin that remained.

## Attempt 4: the present sizer, eight seeds

Runs: `binsize size alpf --seed N --out ... --calibration ... --runs ...` with the committed calibration (-0.26 dB) as the start, population 15 per variable, 120 generations, seeds 2, 3, 4 and 6 on the code of commit b952ded and seeds 1, 5, 7 and 8 on that of commit 724ef9c, which differ only in the benches' nodeset. The sizing of seed 1, which `make size` writes, is kept as `tests/cases/sizing_attempt4.toml` and was run through signoff. The others were not, because each predicts more noise than it.

What changed from attempt 3: headroom is held at every corner, not three, the tail mirror device is held to its own goal of 0.4 V, and the sampled tables are held inside the accurate lookup's range (commits 3aaf6f9 and b952ded). The pole stays in its band.

| Seed | Predicted noise at ss_hot_rc_low (uVrms) | Rounds | Smallest margins of the written sizing, each in its own unit |
|---|---|---|---|
| 1 | 6.347 | 2 | tail source drop, gain centre, headroom, pole |
| 2 | 6.427 | 1 | tail source drop, gain centre, headroom, pole |
| 3 | 6.401 | 1 | tail source drop, pole, headroom |
| 4 | 6.689 | 1 | pole, tail source drop |
| 5 | 6.384 | 2 | tail source drop, pole, headroom |
| 6 | 6.452 | 1 | headroom, tail source drop, area |
| 7 | 6.470 | 1 | tail source drop, pole, headroom |
| 8 | 6.724 | 1 | tail source drop, headroom, THD, pole |

Before these two commits, seed 1 failed in two ways: the accurate check of its rounded optimum refused the reference cascode 2% below the accurate lookup's weak-inversion end, and, with that mended, its thd bench met the singular matrix of attempt 3 (`tests/cases/sizing_singular_thd.toml`). A scratch run of the sizer of commit 3aaf6f9 with its area guard raised to 20000 um2, by a script outside the repository, predicted 6.421 uVrms with 12928 um2 drawn, so more area alone does not buy the noise back under these constraints.

Seed 1 took 62164 model evaluations in 2216 s on one core over two rounds. Its pair measured +0.35 dB in the first round and +0.14 dB in the second, so the second sizing stood. On its schematic (`signoff run signoff/alpf.toml --only spec,goals` on a clone of commit 7ed0bd7 with this sizing) it gives:

| Corner | Model (uVrms) | ngspice (uVrms) | THD, thd bench (dB) |
|---|---|---|---|
| tt | 5.575 | 5.575 | -65.03 |
| ss_cold | 4.830 | 4.837 | -67.15 |
| ff_hot | 6.223 | 6.212 | -63.30 |
| ff_hot_low | 6.223 | 6.212 | -63.30 |
| ss_hot_rc_low | 6.347 | 6.365 | -63.45 |
| ff_cold_rc_high | 4.709 | 4.716 | -67.10 |

It meets every goal, its tail mirror device drops 0.400 V at ss_cold, its pole lies at 107 kHz to 153 kHz, and it draws 19.5 uA. The sizing: followers 427/0.91 um at 4.0 uA, pair 363/3.46 um at 5.25 uA each, tail 10.5 uA, CL 6.0 pF (63 x 63 um), `vin_dc` 0.21 V, 9749 um2 drawn.

What limits it: the seeds end 6% apart, each held by a different pair of the pole, the tail mirror device's drop, the gain centre and the headroom at ss_hot_rc_low, so the search does not reach one optimum under these constraints. The best of them, seed 1, is 1.9% above attempt 2 in predicted noise and 2.0% on the schematic. Its CL of 6 pF for the pole takes 3969 um2 of the area guard, against 1772 um2 in attempt 2, and the pair shrinks from 888/2.87 um to 363/3.46 um, so its flicker noise rises.

## Attempt 5: the search of Sobol starts and an epigraph, four seeds

Runs: `binsize size alpf --seed N --starts 2 --iterations 60 -j J --start tests/cases/sizing_attempt2_even.toml --out ... --calibration ... --runs ...` for seeds 1 to 4, with the calibration of attempt 2 (-0.255 dB) as the start, 2048 Sobol points at each of the eleven splits of the current, on the working tree that became commit 0e3ad95, whose search and model code are those of the commit. Seed 1 ran on 6 jobs, seeds 2 to 4 on 2 jobs each at the same time. The start, attempt 2 with its pair rounded to 88 fingers, misses the new pole bound, so it was not given to the search. `make size` on a copy of that working tree, on 8 jobs, wrote seed 1's sizing again, every size equal, in 79274 model evaluations and 2175 s, and its sizing is the committed one.

What changed from attempt 4: the search of design review case 28 in place of differential evolution, the pole band at 60 kHz with the benches' 1 pF loads and 350 kHz without a load (cases 29 and 35), and the pair rounded to an even finger count (case 31).

| Seed | Predicted noise at ss_hot_rc_low (uVrms) | Rounds | Split (follower, tail units) | Pair | Smallest margins at the search's end | Model evaluations | Wall time |
|---|---|---|---|---|---|---|---|
| 1 | 6.101 | 1 | 7, 23 | 582.6/3.59 um, 60 fingers | unloaded pole, gain centre, area | 79274 | 2107 s on 6 jobs |
| 2 | 6.147 | 2 | 7, 23 | 1194/1.61 um, 120 fingers | tail source drop, THD, unloaded pole | 188186 | 8986 s on 2 jobs |
| 3 | 6.109 | 1 | 7, 23 | 1271/1.32 um, 128 fingers | unloaded pole, gain centre, tail source drop | 92289 | 5109 s on 2 jobs |
| 4 | 6.120 | 1 | 8, 21 | 748.6/2.82 um, 76 fingers | unloaded pole, gain centre, area | 89315 | 5138 s on 2 jobs |

Seed 2's first round predicted 6.100 uVrms, but its pair measured a calibration of +0.11 dB at ff_hot against the -0.255 dB assumed, so it missed the THD guard with its own factor, and its second round, with +0.11 dB, ended at 6.147 uVrms and measured +0.01 dB. The other seeds' pairs measured +0.25, -0.21 and -0.23 dB, so their first rounds stood.

The four written sizings end within 0.75% of each other in predicted noise (6.101 to 6.147 uVrms), and the first rounds within 0.33%, at different pairs and two splits of the current, so the model's optimum is flat across them. Seed 1's sizing meets every row but the noise row on its schematic in a whole `signoff run signoff/alpf.toml` on the working tree that became commit 0e3ad95 with this sizing:

| Corner | Model (uVrms) | ngspice (uVrms) | THD, thd bench (dB) |
|---|---|---|---|
| tt | 5.340 | 5.340 | -62.52 |
| ss_cold | 4.607 | 4.614 | -64.53 |
| ff_hot | 5.985 | 5.975 | -60.92 |
| ff_hot_low | 5.985 | 5.975 | -60.92 |
| ss_hot_rc_low | 6.101 | 6.122 | -61.06 |
| ff_cold_rc_high | 4.492 | 4.496 | -64.48 |

The sizing: followers 403.4/0.94 um at 3.5 uA, pair 582.6/3.59 um in 60 fingers at 5.75 uA each, tail 11.5 uA, mirrors 2.19/8.93 um per unit with a 0.45 V drop in every source, cascodes 2.07/1.07 um, Rs 15.9 kohm, RL 79.4 kohm after the trim, CL 3.6 pF (49 x 49 um), `vin_dc` 0.205 V, 19.5 uA. Its pole lies at 201 kHz to 282 kHz with the loads and 226 kHz to 324 kHz without, and its own pair measured a calibration of +0.25 dB, so the THD guard binds with its own factor: the thd bench gives -60.92 dB at ff_hot. At ss_hot_rc_low the model's figures in the sizing file split the 37.2 uV2 as followers 51%, Rs 17%, pair 13%, RL 10%, sensor resistors 7% and follower current sources 3%.

A scratch run of the same search with the area guard lifted, by a script outside the repository that sets `binsize.size.AREA_MAX_UM2` to 1e12 (512 Sobol points and one start at each split, and the committed sizing as a given start, seed 1, calibration -0.255 dB), ended at 6.010 uVrms predicted at ss_hot_rc_low with 37877 um2 of drawn devices, at the same split of 7 and 23 units, where the gain centre, the THD guard and the tail mirror device's drop bind. Four times the device area thus buys 1.5% of noise in the model, and the row stays out of reach of the model even then.

After extraction (`reports/alpf/extraction.md`) the stage gives 6.004 uVrms at ss_hot_rc_low and meets the row at the other five corners, 0.118 uVrms less than its schematic. The extracted netlist sets the kit's `pre_layout` to 0, which takes the model's own estimate of each device's layout capacitance out, and the drawn wiring then adds less than that estimate: the noise bench at ss_hot_rc_low on the schematic with every MOS at `pre_layout=0` (a scratch run of the bench on the netlist that `binsize schematic alpf` writes, with that parameter added) gives 5.878 uVrms, and the extracted wiring adds 0.126 uVrms to it. The input capacitance at tt moves the same way, 69.1 fF on the schematic, 21.5 fF at `pre_layout=0` and 39.8 fF after extraction.

The layout was then drawn again from the same sizing (design review cases 43, 45 and 46): the followers keep Metal1 and their buses off their gates, which takes each input from 66.6 to 47.7 fF to its follower's source and from 17.1 to 3.1 fF to vss, and pg no longer runs beside fp and tail. After extraction (`.ci/run` on a clean clone of commit 9f68bb3, `reports/alpf/extraction.md`) the stage gives 5.947 uVrms at ss_hot_rc_low and 6.063 uVrms at ss_hot_rc_high, the seventh corner of the locked limits, where the first layout gave 6.120 uVrms (design review case 42). It meets the row at the other six corners. With the followers' instances set back to `pre_layout=1` on that extracted netlist, the noise bench gives 6.307 uVrms at ss_hot_rc_high and 6.191 uVrms at ss_hot_rc_low, an upper bound on what overlap and fringe capacitance missed by the extraction could add.

What limits it: at every seed's end the pole's upper bound, the gain centre and the THD guard bind together with the area guard or the tail mirror device's drop. Less current in the followers than attempt 2 (3.5 against 4 uA) buys more tail current, so the pair and Rs give less noise, while the followers sit at the optimum of their capacitive factor.

## Conclusion

The best figure of the attempts is attempt 5, the committed sizing, in its second layout: 6.239 uVrms at ss_hot_rc_high on its schematic and 6.063 uVrms there after extraction, where the row is met at the other six corners (5.947 uVrms at ss_hot_rc_low). Its noise power at that corner after extraction must fall by 2.1% to meet the row. The followers sit at the optimum of their capacitive factor against the 2 pF sensor and carry half of the noise power, the sensor's own resistors are 2.5 uV2, and the rest is thermal and flicker noise that only more current, more area or less degeneration lowers. In attempt 5 the supply guard's largest step of current, the pole's upper bound without a load, the gain centre and the THD guard bind together, and lifting the area guard buys 1.5% in the model. The row is therefore out of reach for this topology within the sizer's guard bands on the schematic, and it stays open with the best figure after extraction.
