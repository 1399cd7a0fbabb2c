Design review
=============

The faults below were found in the design of the alpf stage before work on the circuit started, with hand calculations and short ngspice runs of the hv PMOS. Each fix is part of the design. The last column names the test or run that covers the case, or the area of work that will build it where it does not exist yet.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Pair well on the tail node. gmb/gm of 0.45 to 0.50 enters the degeneration, so a stage sized to 10 dB lands near 7.8 dB and the noise of Rs rises by 2.2.
     - binding rows (gain, noise)
     - Each pair device sits in its own n-well tied to its source. The model uses gmb wherever a bulk is not on its source.
     - ac bench at every corner. ``binsize verify alpf`` holds gm of M5 and M6 within 0.4% and the gain within 0.2% of ngspice on eight sizings (``reports/alpf/prediction.md``). No run of a lone pair device against the model was written.
   * - 2
     - Follower driven from the 2 pF sensor. Its own noise is raised by (Cm + Cgd + Cgs + Cgb)/(Cm + Cgd), because the floating gate follows the source.
     - binding row (noise)
     - The model carries the capacitive factor, characterisation adds floating-gate runs, and the budget starts from a short, wide follower.
     - ``test_follower_floating_gate_noise_against_capacitive_factor``: a 400/1.5 um follower at 4 uA from the sensor in ngspice against the ideal-gate noise from the tables times the factor, with capacitances from the tables. The tables hold floating-gate runs at 10 um. The noise bench at every corner (5.23 to 7.24 uVrms on the first cut). ``test_follower_term_against_a_follower_run`` holds the model's follower term at two sizes (case 17).
   * - 3
     - Noise power rises by about 25% from 27 C to 85 C, more than the margin of the noise budget.
     - binding row (noise)
     - The sizer minimises the largest noise over 27 C and 85 C, with attempts recorded from the first sizing.
     - Noise bench at every corner (exists). On the first cut it gives 6.27 uVrms at tt, 7.07 at ff_hot and 7.24 at ss_hot_rc_low, 15% more than at tt. The sized stage gives 5.47 uVrms at tt and 6.24 at ss_hot_rc_low, and its four attempts are recorded in ``reports/alpf/noise_attempts.md``.
   * - 4
     - Per-device noise terms of a follower exceed its total in the stage, which looked like an OSDI noise fault. The excess is the capacitive factor of case 2, and PSP's drain and gate noise are correlated.
     - prediction check
     - Only noise totals are used. ``.noise`` is compared with the op-point sid and sfl with the gate on an ideal source.
     - ``test_noise_against_operating_point``: thermal and flicker densities fitted to the ``.noise`` values against PSP's sid and sfl at one bias point, within 5%.
   * - 5
     - Cascode gates biased from a branch to VSS put the whole supply ripple across the tail device and limit PSRR to about 45 dB.
     - binding row (PSRR)
     - The cascode gates are made in the reference branch and referred to VDD.
     - psrr bench at every corner (exists, 78.6 dB at worst on the first cut). See case 23 for the figure itself.
   * - 6
     - A ring check that any ring satisfies still passes with the outer p-type ring removed, so the ring fault is never caught.
     - sign-off (faults)
     - The check requires a closed p-type ring outside the wells and a closed n-type ring in each pair well, and one type never counts for the other.
     - Open: ring check, its tests and the ring fault (layout).
   * - 7
     - The outputs sit at A D/(A_sf gm/ID), well above the planned 0.5 V, and the pair leaves saturation at ff_hot, where the gain falls to 7.26 dB.
     - binding row (gain)
     - The sizer holds every device at VDSAT plus 100 mV plus the output swing at the slow and fast corners and at both ends of the bias range. Tables are made at five process and temperature pairs.
     - headroom bench at every corner (exists). It prints the tail drops and the least VSD less VDSAT of the pair, the tail devices and the follower current sources, which own rows with goals hold to at least 0.1 V. On the sized stage the crossings study (``reports/alpf/crossings.md``) finds at least 0.229 V at the 90 crossings, and at least 0.188 V at 0.8 and 1.2 uA.
   * - 8
     - With ibias at 1.2 uA every branch scales, so the supply-current row fails at that crossing by construction.
     - crossings, release
     - The supply-current row is judged at the nominal 1 uA and 3.3 V. Runs at 0.8 and 1.2 uA report the current without holding it to the row.
     - idd row at 3.3 V at every corner. The crossings study reports 15.6 uA and 23.4 uA at 0.8 and 1.2 uA without holding them to the row, and at most 19.51 uA at 3.3 V over the 90 crossings at 1 uA.
   * - 9
     - THD in the weak-inversion limit is 17 dB pessimistic and would push Rs to 38 kohm.
     - binding row (noise), through the sizer
     - x is taken from the pair's gm/ID in the tables, and the estimate is calibrated once against the thd bench at ss_cold.
     - thd bench at every corner (exists, -62.1 dB at ss_cold and -59.0 dB at ff_hot_low on the first cut, so case 14 stands). ``test_calibration_moves_the_thd_bound``. The sizer calibrates on its own pair at the worst corner (case 14).
   * - 10
     - Gain spread of about plus or minus 1.05 dB over the corners, so a typical gain inside plus or minus 0.5 dB of 10 dB can leave the window.
     - binding row (gain)
     - The typical gain is centred on the midpoint of the corner spread, and the sizer trims RL by simulation.
     - ac bench at every corner. ``test_trim_stops_after_three_iterations``, ``test_trim_of_a_linear_gain_converges``. The sized stage's midpoint is 9.93 dB on the ac bench after the trim.
   * - 11
     - The follower-area fault can only be caught where the noise row passes.
     - sign-off (faults)
     - The design is not changed to make the fault catchable. Superseded by case 32: an own row holds the noise limit at tt alone, which the sized stage meets.
     - The row ``noise_typical`` of ``signoff/alpf.toml`` (case 32). The fault itself is not planted yet and stays on the open list.

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - Two stacked diodes in the reference branch set the cascode gates so low that the tail cascode has almost no drop. On the first-cut stage with that bias (``tests/cases/two_diode_bias.patch`` applied, ``signoff run signoff/alpf.toml --only spec,goals`` at commit 118881a), the tail cascode keeps 12 mV at tt, 4.1 mV at ss_cold and under 0.1 V at five of the six corners. The tail mirror device then takes the whole drop (1.1 V to 2.0 V), and the supply current stays at 17.0 uA at every corner of the same run, so the tail current holds. The psrr bench on the same patched copy (commit 4454b3c) gives 62.2 dB at ss_cold and 66.2 dB at tt, against 78.6 dB and 78.8 dB with the low-voltage cascode. Since the stage is written from its sizing file, the patch changes the writer and the sizing, and gives the same 4.1 mV and 62.2 dB.
     - binding rows (PSRR, headroom)
     - A low-voltage cascode in the reference branch. The reference device's gate sits on its cascode's drain, and an rppd of 300 kohm sets the cascode gates 0.3 V lower, so the mirror devices keep about 0.45 V.
     - The headroom bench prints the drops across the tail source and its cascode at every corner, and own rows with goals in the sign-off configuration hold them to at least 0.4 V and 0.25 V. With the stacked diodes restored by the patch, the same run fails the cascode goal at 4.1 mV (ss_cold). ``test_two_diode_bias_patch_starves_the_tail_cascode`` applies the patch to a copy and holds the tail cascode under 50 mV at tt.
   * - 13
     - Noise current at the follower source referred without the capacitive factor. A current injected there moves the source like the follower's own noise, so from the sensor it counts the same factor, 2.57 in power for the first cut. Without it the first cut's current sources are booked 2.6 times too low, and by the model's own figures the total is then only 3.8% low in rms (6.05 against 6.29 uVrms), so a 10% check passes.
     - binding row (noise), prediction check
     - The model refers the noise of M3, M4 and their cascodes (and of any source resistor under them) with the follower's factor. A sizing with noisy current sources (2/2.5 um mirrors, 53% of the noise power at tt) is one of the off-optimum sizings.
     - ``test_current_source_term_against_ngspice``: the first cut with real and with ideal current sources gives a term of 4.79 uV2 at tt (12.2% of the power) against 4.82 from the model, and the noisy sizing 38.5 against 38.3 uV2. ``binsize verify alpf`` on ``sizing_noisy_sources.toml``: 8.547 uVrms from both.
   * - 14
     - THD constrained at ss_cold alone. The hot corners with bcs resistors bind, and the calibration of the estimate moves with the pair's size.
     - binding row (THD)
     - The sizer constrains the worst table corner, each with its own rppd value, and calibrates on the sized pair.
     - thd bench at every corner (exists). The first cut gives -62.1 dB at ss_cold and -59.0 dB at ff_hot and ff_hot_low (``reports/alpf/first_cut.md``), so the case stands. ``test_thd_binds_where_it_is_worst``. The sizer measured -0.25 dB on the sized pair at ss_hot_rc_low (``blocks/alpf/thd_calibration.toml``), and the sized stage gives -62.12 dB at worst (ff_hot_low) on the thd bench.
   * - 15
     - Gain at an ``ibias`` of 0.8 uA falls to 8.19 dB at ss_hot_rc_low, and six corners with a 20% bias range span more than the 3 dB window.
     - crossings study
     - The rows are stated at the nominal 1 uA. The 0.8 and 1.2 uA runs judge headroom only and report gain, noise and current.
     - ``binsize crossings alpf`` at tt, at ss with bcs passives, 85 C and 3.0 V, and at ff with wcs passives, -40 C and 3.3 V (``reports/alpf/crossings.md``). On the sized stage the gain falls to 8.44 dB at ss, 85 C and 0.8 uA, so the case stands, rises to 11.03 dB at ff, -40 C and 1.2 uA, and the headroom stays at least 0.188 V.
   * - 16
     - A source resistor in the follower mirrors but not in the reference changes their current with the corner, because the low-voltage cascode pins the cascode source.
     - binding row (supply current)
     - The sizing format places ``rppd.mirror_source`` in every device of the gate line, the reference included, as many units as its device, so every drop is equal.
     - ``test_mirror_source_resistor_in_every_gate_line_device``, ``test_mirror_source_drops_are_equal`` (equal drops within 1% and 17.0 uA). ``binsize verify alpf`` on ``sizing_mirror_sources.toml`` holds every branch current and the supply current at tt, ss_hot_rc_low and ff_cold_rc_high within 0.1% of the sizing, and gives 5.994 uVrms against 5.978 from ngspice, down from 6.274 for the first cut.
   * - 17
     - A floating-gate check at the table's width cannot expose a wrong capacitive factor (1.02 at 10 um against 1.71 at 400 um).
     - prediction check (noise)
     - The model computes the factor from the capacitances at the follower's own W and L.
     - ``test_follower_term_against_a_follower_run``: one follower from the sensor at 4 uA gives 6.87 uV2 at 400/1.5 um and 13.4 uV2 at 100/5 um, against 7.00 and 14.2 from the model (+1.8% and +5.7%).

Cases found in characterisation
-------------------------------

The sweeps of the characterisation and a second simulation of points between the grid nodes found the cases below in the design of the tables and their lookup.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 18
     - The thermal density taken as the ``.noise`` value at 1 MHz. Where the flicker corner approaches 1 MHz, that value carries the flicker tail, and in a long device in weak inversion, whose fT can be as low as 18 kHz, the noise rises above fT (63% over the thermal density at 1 MHz for a 20 um hv PMOS, ``test_long_device_noise_rises_above_ft``). At tt the 1 MHz value is at least 1.71 (PMOS) or 3.08 (NMOS) times PSP's thermal density at a tenth of the conducting points.
     - binding row (noise), prediction check
     - The thermal density and the flicker density at 1 Hz are fitted to the ``.noise`` values of every decade from 1 Hz to 1 MHz with a rise term in f^2, and stored.
     - ``test_one_megahertz_value_is_not_the_thermal_density``, ``test_long_device_noise_rises_above_ft``, ``test_noise_against_operating_point``
   * - 19
     - A flicker exponent of 1. The kit's hv PMOS has an exponent of 1.152 (EFO in the model parameters), so flicker noise extrapolated from 1 Hz with an exponent of 1 is 2.9 times too high at 1 kHz and 4.1 times at 10 kHz.
     - binding row (noise)
     - The exponent of each table is the median of the exact solutions from the values at 1 Hz, 1 kHz and 1 MHz, because PSP103 has one exponent per model.
     - ``test_noise_split_of_a_known_spectrum``, ``test_noise_fit_of_a_known_spectrum``, ``test_noise_against_operating_point`` (1.152 for the hv PMOS table)
   * - 20
     - Interpolation at a constant VGS across the VSB nodes, which are 0.4 V apart. The body effect moves the inversion level between the nodes, and the current off them misses by 5% to 14% with PCHIP.
     - prediction check, sizer
     - The lookup by gm/ID solves VGS at every node it reads and interpolates at that constant gm/ID. The lookup at a given VGS takes VSB on a node only.
     - ``test_lookup_between_grid_points_against_ngspice``, ``test_fixed_vgs_across_vsb_misses``
   * - 21
     - gds between the VDS nodes 2.5 V and 3.3 V, where it rises steeply, is 12% to 16% off ngspice, and ID/W of a 15 um hv PMOS at gm/ID of 24, near the weak-inversion plateau, is 3.5% off.
     - sizer (headroom and output resistance at the top of the VDS range)
     - None yet. Both are listed misses in ``signoff/pending``. A VDS node near 2.9 V would mend the first at an eighth more table size.
     - ``test_lookup_between_grid_points_against_ngspice`` (cases ``lookup_pmos_vds_2v9``, ``lookup_nmos_vds_2v9``, ``lookup_pmos_plateau``)

Cases found with the benches
----------------------------

The benches of every row, run at the six corners on the first-cut schematic (``reports/alpf/first_cut.md``), found the cases below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 22
     - Operating points at ngspice's default tolerances. A ``.nodeset`` on ``ibias`` alone moved the integrated noise at ss_hot_rc_low from 7.2416 to 7.2261 uVrms (0.2%) and the tail headroom by 0.3 mV, because the solver stops anywhere inside reltol of 1e-3 and the two starts end at different points. On a row that the sizer works to within 1%, that is a fifth of the margin.
     - binding row (noise), prediction check
     - The shared include sets reltol to 1e-5 and vntol to 1e-8. Both starts then give 7.2412 uVrms.
     - ``signoff sim signoff/alpf.toml noise --corner ss_hot_rc_low --schematic`` on the benches of commit 4454b3c, run once with and without the ``.nodeset`` line and once more without the option line. No test holds it.
   * - 23
     - Supply rejection of the low-voltage cascode reference. By the specification's figure, with the magnitudes of both supply gains added, the first cut gives 78.6 to 78.9 dB at the six corners, not the 96 to 98 dB that finding 5 gives for cascode gates referred to VDD. Both outputs move together, so the figure is set by the common-mode change of the tail current through RL, and the tail mirror device keeps only 0.12 to 0.19 V above VDSAT. The two-diode bias of case 12 gives 62.2 to 91.0 dB.
     - margin (PSRR)
     - None needed, because the row of 50 dB is met by 28.6 dB. The sizer is not to count on more than the measured figure.
     - psrr bench at every corner, ``test_psrr_against_hand_calculation`` for the bench's arithmetic.

Cases found with the model
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 24
     - An off-optimum sizing that moves nothing. The first cut's follower with its area halved (200/1.5 um) moves no figure of the prediction check by 10%: gm of M1 falls by 8.3%, and the noise by 0.4% (6.274 to 6.246 uVrms in ngspice), because the follower sits near the optimum of its capacitive factor. A model that ignored the follower's size would pass on it.
     - prediction check
     - A sixth of the area (60/1.5 um) is checked as well. It moves the noise by 18.6% (7.443 uVrms). The halved sizing stays in the set as specified.
     - ``binsize verify alpf`` on ``sizing_follower_half_area.toml`` and ``sizing_follower_small.toml`` (``reports/alpf/prediction.md``).
   * - 25
     - Device drops taken from node voltages. With an rppd in the source of every device of the gate line, v(vdd) - v(n7) holds the resistor's drop as well as the tail device's, so the op bench gave the tail device 0.23 V more VSD and headroom than it had on the first sized stage.
     - margin (headroom rows and goals)
     - The headroom bench takes every drop and headroom from each finger's own VDS and VDSAT.
     - ``test_tail_drop_is_the_device_drop``, with and without the gate-line resistors.
   * - 26
     - The architecture's THD estimate, x^2/(12 D^3) with x from the pair's gm/ID, assumes an exponential device. Against the thd bench on the first cut with its pair changed (``binsize.size.measure_thd`` at commit 3db9ab1), it misses by -3.8 dB (50/2 um) to -0.4 dB (800/2 um) at ff_hot_low and by -4.6 to -0.8 dB at ss_cold, so a calibration made on one pair is wrong on the next. The first sizing ran into this: its calibration moved from -1.68 to -0.01 to -0.95 dB in three rounds as the optimiser moved the pair.
     - binding row (THD), sizer
     - The model also gives the third order from the pair device's own I(VSG) (derivatives of gm along ln I from the tables), with the even order of the tail node, which equals the architecture's expression in weak inversion. It misses the same bench runs by -0.3 to +0.5 dB, and the sizer uses it with its calibration.
     - ``test_series_estimate_in_weak_inversion`` against the hand expression, ``test_series_estimate_follows_the_pair`` (50/2 um and 800/4 um pairs against the thd bench, within 1 dB), ``test_series_estimate_against_the_thd_bench``.
   * - 27
     - Noise at the hot corners with bcs passives only. The specification's hot corners pair 85 C with bcs resistors, but Rs and RL are noisier with wcs resistors, so the sized stage integrates 6.39 uVrms at ss with wcs passives, 85 C and 3.0 V against 6.24 at ss_hot_rc_low. The sizer, which minimises the largest noise over the six corners, does not see that crossing.
     - binding row (noise), sizer
     - None yet, because the noise row is open anyway. The 30 crossings at 85 C that miss the row are listed in ``signoff/pending``, and a sizer that works to the row must take the hot wcs crossings into its objective.
     - ``binsize crossings alpf`` at commit 8920fbd (``reports/alpf/crossings.md``).


Cases of the review of the sized stage
--------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 28
     - Search ends above a feasible point. With the pole band at 60 to 350 kHz the differential evolution of seed 1 ended at 6.494 uVrms predicted at ss_hot_rc_low, while the committed sizing met every constraint at 6.226 and SLSQP on an epigraph variable reached 6.194 from it. Seeds ended 6% apart, and plain SLSQP runs stopped on line-search or singular-matrix failures after a step left the model's range.
     - tool's main job (sizing)
     - A Sobol sample at every split of the current units at the largest total of the supply guard, then SLSQP on an epigraph variable from the best distinct starts of each split and from the committed sizing where it meets every constraint, a start that misses a margin first moved to the margins by least squares, a step out of the model's range charged by its distance from the start, runs repeated from their best point, starts in parallel.
     - ``test_search_finds_a_known_optimum_from_every_seed`` (a max of three cases under two margins, four seeds within 0.5%), ``test_two_seeds_of_the_sizer_agree_and_keep_their_start``, ``test_start_out_of_the_model_range_is_infeasible_in_the_sizer``; attempt 5 of ``reports/alpf/noise_attempts.md``.
   * - 29
     - Pole band of 60 to 200 kHz against the binding noise row: the larger CL takes area from the pair, about 1% of noise power at the worst corner.
     - binding row (noise)
     - The upper bound moves to 350 kHz, which the reference paper's rule of a hundredth of the locked frequency (section 2.4) turns into a VCO that locks at 35 MHz or above.
     - The rows ``pole_loaded`` and ``pole_unloaded`` of ``signoff/alpf.toml`` (case 35), the sizer's pole margins and ``test_pole_just_past_and_inside_its_bounds``.
   * - 30
     - Bias current of the sizing not reaching the benches. A sizing with ``ibias_ua = 2.0`` was accepted and evaluated at 2 uA by the model, while the benches drove 1 uA.
     - prediction proof
     - The schematic writer puts the sizing's bias current into the benches' include as ``ibias_dc``.
     - ``test_bias_current_of_the_sizing_reaches_the_benches`` (``tests/cases/sizing_bias_2ua.toml``, the branch currents of ngspice and the model within 2%).
   * - 31
     - Odd pair finger count. The sizing of attempt 2 had 89 fingers, which cannot be split into two equal common-centroid halves, and 88 or 90 fingers change W by 1.1%, outside the 1% size tolerance of LVS.
     - layout (LVS)
     - The sizer rounds the pair to an even finger count, and the sizing check refuses an odd one with the rule's reason.
     - ``test_pair_rounded_to_an_even_finger_count``; the sizing check's refusal (``tests/test_schematic.py``); the committed sizing of attempt 5 (60 fingers). The layout generator refuses an odd count too (``test_odd_pair_refused``) and draws both pair devices about the array's centre on the committed sizing and the first cut (``test_pair_common_centroid``); lvs matches the drawn pair with the schematic's.
   * - 32
     - Fault on a row that already fails. signoff judges a row as one item over all corners, and the noise row misses at the hot corners, so quartering the followers cannot turn a passing item into a failing one.
     - sign-off (faults)
     - An own row ``noise_typical`` holds the specification's noise limit at tt alone, and the follower-area fault must fail it.
     - The row ``noise_typical`` (5.34 uVrms at tt on the schematic of attempt 5, from the whole signoff run of ``reports/alpf/noise_attempts.md``, attempt 5; 5.24 uVrms after extraction, ``reports/alpf/extraction.md``). The fault is not planted yet.
   * - 33
     - Accurate lookup slower than the simulator. The stage at six corners took 69 s with the accurate lookup and 63 ms with the sampled grid, against 4.1 s for ngspice's op, ac and noise benches on the same sizing. One corner spent 23.7 s in 551 calls of ``by_gm_id``, which solved VGS by a scalar root search at each of 19,860 nodes.
     - performance
     - ``by_gm_id`` solves VGS at every node it reads at once, and the stage model solves its eight device classes together and reuses each node's solution between passes. The values stay within 1e-4 relative of the old lookup. The sampled grid stays for the sizer, because the accurate lookup remains about seven times slower than it.
     - ``make benchmark`` (``reports/performance.md`` at commit 8e972e0: 0.70 s for the accurate lookup against 3.52 s for ngspice at six corners, 5.0 times less), ``tests/test_reference.py`` against values written by the old lookup.
   * - 34
     - The architecture's text had ``make`` size the stage, so a change of the model or newer tables would start a search of minutes to hours in CI, and CI would sign off a freshly sized stage.
     - CI time
     - ``make`` and CI never run the sizer. ``make size`` does, and it starts from the factor that the committed calibration file records as its run's start, so that it repeats the run that wrote the committed sizing.
     - The Makefile's ``all`` target; ``make size`` rerun on a clone of the committed tree.
   * - 35
     - Upper pole bound held only with the benches' 1 pF load. With no load the pole of attempt 2 rose from 318 kHz to 379 kHz at ss_hot_rc_low (its ac bench at commit 8423815, run again with the loads altered to 0), and nothing in sign-off held it.
     - modulator (VCO ripple)
     - The upper bound holds with no output load and the lower bound with the 1 pF load. The ac bench reports both, the model and the sizer hold both, and two own rows hold the band.
     - ``test_pole_with_and_without_the_load`` (the bench on a stand-in against the hand pole), ``test_model_pole_with_and_without_the_load_against_the_ac_bench`` (within 5%, where a load counted twice or left out moves the pole by a fifth or a third), the rows ``pole_loaded`` and ``pole_unloaded``.
   * - 36
     - Device-area cap as a proxy for the area row. Per-quarter wells, rings, well spacing and dummies make the pair block about 1.85 times its gate area, so 10000 um2 of devices come to about 20000 to 22000 um2 with routing.
     - stretch row (area) against binding row (noise)
     - The sizer is to hold a layout-area estimate at the area row, with the factor measured on the first stage layout. Until then the 10000 um2 of drawn device area stands.
     - The sizer's area margin (``test_constraint_just_past_its_bound``). The factor is measured on the first stage layout, by group, in the area split of ``reports/alpf/extraction.md``; the sizer does not use it yet.

Cases of the review of the extracted stage
------------------------------------------

The cases below were found in the laid-out stage of attempt 5 after its first whole sign-off run, with the project's benches run on its extracted netlist and on edited copies of it ("Design review of the alpf plan", section "Cases found at the review of the extracted stage"). The layout was then drawn again with the same sizing, so the figures below that changed come from the layout alone. Unless a line names another run, the extracted figures are those of ``.ci/run`` on a clean clone of commit 9f68bb3, which ``reports/alpf/extraction.md`` reads.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 42
     - The worst noise corner was not a sign-off corner. After extraction the old layout gave 6.120 uVrms at ss with wcs passives at 85 C and 3.0 V, while the record named 6.004 uVrms at ss_hot_rc_low, a miss of 0.07% where the real one was 2.0%.
     - binding row (noise), hides a miss
     - ss_hot_rc_high (ss, wcs, wcs, 3.0 V, 85 C) is a corner of the locked limits, and every row is judged there after extraction. The model and the sizer read the corners from the limits, so the objective takes it too.
     - Every ``signoff run``: the relaid stage gives 6.063 uVrms there against 5.947 uVrms at ss_hot_rc_low, and ``alpf:spec:noise`` names that corner. The crossings are not yet run on the extracted netlist.
   * - 43
     - The input's capacitance to its own follower source, 66.6 fF on each input, which the cin row does not show because it is bootstrapped, while it raises the follower's capacitive factor. Magic's deck counts each gate's own area (87.4 aF/um2) and edges (44.5 aF/um) as poly over the well, and the well is the follower's source, so about 33 fF of it is the follower's gate area. Most of the rest was Metal1 of the source straps and the buses beside the gates.
     - binding row (noise)
     - The follower's source strips are contacted only next to the gate bar and its drain strips only next to their bus, the source bus sits 1.5 um below the gate bar and the drain bus 1 um above the active area, and only a 2 um pad of the drain bus carries Metal2. Each input went from 66.6 to 47.7 fF to its follower's source and from 17.1 to 3.1 fF to vss.
     - The capacitors of each input by the net at their other end before and after, and the weighted cost of each input, in ``reports/alpf/extraction.md``; ``test_strap_ends`` and ``test_bus_gaps``; the wiring estimate of ``inp`` within 15% of the extraction (``test_estimate_follows_extraction``, 50.78 against 50.72 fF); the noise bench after extraction, 6.120 to 6.063 uVrms at ss_hot_rc_high and 6.004 to 5.947 uVrms at ss_hot_rc_low.
   * - 44
     - The extracted noise rests on the kit's ``pre_layout`` switch, which removes the model's own estimate of overlap and fringe capacitance. With ``pre_layout=1`` restored on the follower fingers alone, the old layout gave 6.249 uVrms at ss_hot_rc_low.
     - evidence (noise)
     - The extraction report gives the same edit of the extracted netlist as a bound beside the signed-off figure.
     - The bound of ``reports/alpf/extraction.md``: 6.307 uVrms at ss_hot_rc_high and 6.191 uVrms at ss_hot_rc_low with the 82 follower instances at ``pre_layout=1``, against the signed-off 6.063 and 5.947 uVrms. The same runner on the unedited netlist gives signoff's figures to five digits, and the report is not written where they differ by more than 0.5%.
   * - 45
     - The mirror gate line ``pg``, a node near 0.5 Mohm, ran beside the cascode drain tracks of ``fp`` and ``tail`` along the whole mirror array (73 fF to each). The supply gain at tt rose from 2.9e-4 on the schematic to 8.2e-4 extracted, 9 dB of PSRR.
     - binding row (PSRR), margin kept
     - ``pg`` keeps to the rows' gate lines, a strap at the array's left edge and the bar of the reference cascode's drains, and R5 sits beside the array with its ``pg`` end on that strap. The cascodes are grouped in one row with their drains joined along each group, so no track of ``fp``, ``fn`` or ``tail`` runs in the array.
     - The psrr bench after extraction, 72.9 to 74.1 dB at the seven corners against 73.8 to 75.0 dB on the schematic (``signoff sim signoff/alpf.toml psrr --schematic`` on a clone of the same commit). ``pg`` keeps 133 fF to vdd and the rest to the mirror sources and drains, which follow the supply, and under 0.1 fF to any signal net (``reports/alpf/extraction.md``, held under 1 fF by ``test_pg_keeps_off_the_signal_nets``, which the 146 fF of commit 079377a fail). The cascode gate line ``ibias`` keeps 5.0 fF to ``tail`` and 1.5 fF to each of ``fp`` and ``fn``, mostly the tail cascodes' own drain straps beside their gates.
   * - 46
     - Mirror array ten times its gates, 8711 um2 for 849 um2 of gates in 3 x 15 cells, the largest group of the 31912 um2 stage, because the cascode rows were spaced at the mirror units' pitch and every track ran the whole row.
     - stretch row (area)
     - Mirror rows of equal columns sharing their channels, the cascodes in one row of their own pitch, tracks only as long as their stubs. With R5 drawn in it, the mirror group is 5761 um2 for 1138 um2 of devices, and the stage 29848 um2.
     - ``test_mirror_box_over_devices`` (under 5.2 times; 5.06 on the committed sizing); the area split of ``reports/alpf/extraction.md``.
   * - 49
     - Moving input wiring from the follower's source onto a quiet node costs more than it saves, because a femtofarad to a quiet node also divides the signal against the 2 pF sensor (about 2.45 nVrms against 1.15 nVrms per femtofarad at ss_hot_rc_high). The follower's drain is vss, so a gate contacted on the drain side is no cure.
     - binding row (noise)
     - The gate stays contacted between the active area and the source bus, and the layout lowers both kinds of capacitance. The wiring estimate carries both, and each input's capacitance is weighted by its cost.
     - ``weighted_input`` in ``binsize.layout.alpf_wiring``, checked by hand and with the two weights in both orders (``test_weighted_input_by_hand``, ``test_weighted_input_keeps_weights_apart``); the estimate's weighted cost against the extraction on the committed sizing and the first cut within 15% (``test_weighted_input_follows_extraction``); the weighted cost of each input before, after and estimated in ``reports/alpf/extraction.md`` (118.5 to 62.3 nVrms on ``inp``).
   * - 50
     - The area estimate left out routing and scaled the mirror group by its gate area. A 0.25 uA unit grew the old array from 8711 to 15233 um2 for 15 um2 more of gates.
     - stretch row (area), choice of the committed sizing
     - ``binsize.layout.alpf_area.estimate`` works out each group's box from the sizing, the mirror group by its count of units at their W and L, and scales the sum of the groups by the ratio of the stage's box to its groups measured on the committed sizing (1.356 on the relaid stage). It also gives the box of the placed groups, which follows the generator where the ratio does not.
     - ``tests/test_layout_area.py``: every group and the stage within 10% of the generator on the committed sizing and on ``tests/cases/sizing_quarter_unit.toml``, whose mirror array grows 1.50 times for 0.5% more gate area (``binsize layout alpf --areas`` on both sizings at commit 9f68bb3); the estimate against the generator in ``reports/alpf/extraction.md``.
