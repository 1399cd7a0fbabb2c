binsize manual
==============

binsize sizes low-noise amplifiers built from the 3.3 V thick-oxide devices of IHP SG13G2 (sg13_hv_nmos and sg13_hv_pmos). This manual covers the characterisation of the devices, the lookup in its tables, the sizing file and the schematic and layout drawn from it, the stage model and its check against ngspice, and the distortion post-processor and the headroom command of the benches. The tables themselves are described in ``data/gmid/README.md``.

Characterisation
----------------

``binsize characterise`` runs batch ngspice on both devices and writes one table per device and corner into ``data/gmid``.

.. list-table::
   :header-rows: 1

   * - Option
     - Default
     - Meaning
   * - ``--device``
     - both
     - sg13_hv_nmos or sg13_hv_pmos, repeatable
   * - ``--corner``
     - all five
     - tt (27 C), ss_cold (-40 C), ss_hot (85 C), ff_cold (-40 C), ff_hot (85 C), repeatable
   * - ``--length``
     - the L axis
     - one length in um, repeatable
   * - ``-j``
     - the core count
     - ngspice runs at a time
   * - ``--runs``
     - ``build/characterise``
     - folder of the run folders
   * - ``--out``
     - ``data/gmid``
     - folder of the tables

Each device, length and corner is one run with two decks in their own folders, each with the kit's ``.spiceinit``, one thread and ngspice's iteration limits. The sweep deck holds three copies of the device at the same bias, each with its own sources, and drives the gate, the drain or the bulk of one copy with an AC source. A ``.control`` loop steps VSB, VDS and VGS, runs one AC point at 1 MHz and a ``.noise`` run from 1 Hz to 1 MHz, and stores the operating point of the first copy, the gate currents of all three (Cgg, Cgd, Cgb) and the drain current noise of the first copy at every decade. That noise is read as the voltage of a current-controlled voltage source on the drain current, because a voltage source on the output node gives zero noise. The floating-gate deck feeds the gate through 2 pF and a noiseless 1 Tohm, holds the source on a 1e15 H inductor (a short at DC and an open in the band), ties the bulk to the source through the VSB source, and stores the input-referred noise from 100 Hz to 10 kHz.

Tables are written only after every run has finished, each to a temporary file, and the files are renamed only once all are written, so a failed run leaves no new table. ``--length`` makes tables of those lengths only, so it needs an ``--out`` other than ``data/gmid``. An ngspice error, a value that is not a number or a missing vector stops the command with the run's name and the first line that went wrong. ``make tables`` runs the whole characterisation. Its time on this machine is in ``reports/characterisation.md``.

Lookup
------

``binsize.lookup.load(device, corner)`` returns the table of one device at one corner. Quantities are per um of width.

.. list-table::
   :header-rows: 1

   * - Call
     - Returns
   * - ``by_gm_id(gm_id, l, vds, vsb=0, id=None)``
     - every quantity at the given gm/ID, with ``vgs``; with ``id`` (A) every per-um quantity is scaled by W = ID/(ID/W), and ``w`` (um) is added
   * - ``at(l, vsb, vds, vgs, name=None)``
     - every quantity at a given VGS, or the one named; VSB must be a table node
   * - ``gm_id_range(l, vsb, vds)``
     - the lowest and highest gm/ID that ``by_gm_id`` accepts there
   * - ``floating_noise(l, vsb, vds, vgs)``
     - the stored floating-gate noise (V2) at the table's width

Besides the stored quantities, the lookup returns ``gm_id`` and the table's ``flicker_exponent``. ``thermal`` (the thermal drain current density) and ``flicker`` (the flicker density at 1 Hz) are stored quantities, fitted at characterisation to the ``.noise`` values of every decade from 1 Hz to 1 MHz as thermal + flicker/f^exponent + rise f^2. The exponent of a table is the median over its points of the exact solution from the values at 1 Hz, 1 kHz and 1 MHz (1.152 for the hv PMOS, whose model has EF = 1.152, and 1.0 for the hv NMOS). The 1 MHz value alone is not the thermal density. It carries the flicker tail where the flicker corner is high, and the noise that rises above fT in a long device in weak inversion. At tt a tenth of the conducting points have a 1 MHz value at least 1.71 (PMOS) or 3.08 (NMOS) times PSP's own thermal density, while the fitted density is within 5% of it at nine points in ten and within 18% at every point (``test_one_megahertz_value_is_not_the_thermal_density``).

Along VGS the interpolation is PCHIP on the stored points, in a logarithmic domain for every quantity that spans decades. Across L (in ln L), VSB and VDS it is PCHIP on the two nodes at each side of the point. ``by_gm_id`` solves VGS at every node that it reads, at the lowest VGS above the peak of gm/ID where gm/ID falls to the value, and interpolates the nodes' quantities at that constant gm/ID. The nodes are solved together. The crossing is found on 5 mV steps of gm/ID from the peak up, and VGS is then taken to within 10 nV by Newton's method on the PCHIP curves, held between the two steps. ``lookup.Points`` solves several points and several gm/ID values in one pass, and interpolates across the nodes with PCHIP's derivatives written out for the stencil (``tables.Across``), which agrees with scipy's ``PchipInterpolator`` to rounding. At a constant VGS the body effect moves the inversion level between the VSB nodes, which are 0.4 V apart, and the current off the nodes then misses by 5% to 14% in weak and moderate inversion (``test_fixed_vgs_across_vsb_misses``), so ``at`` takes VSB on a node only. The measured accuracy against ngspice is in ``reports/characterisation.md``.

A request outside the table raises ``RangeError`` with the axis and its range, and so does a point where ID/W is below 1e-11 A/um. A missing, garbled or damaged archive, or one of another device or corner than asked for, raises ``TableError``.

Commands
--------

``binsize COMMAND --help`` describes each command. A wrong command or argument prints the usage and exits with status 2, and so does a job count (``-j``) below 1. Every other failure ends the command with one line on standard error that names the path, the run or the key at fault, and status 1. Output options (``--report`` of ``verify`` and ``crossings``, ``--out`` and ``--calibration`` of ``size``) are checked before anything runs, and a file in a folder that does not exist is refused at once. A sizing or calibration file that is missing, is a folder or cannot be read is refused with its path, and a missing ngspice fails every run with the message that ngspice is not on PATH.

.. list-table::
   :header-rows: 1

   * - Command
     - Does
   * - ``binsize characterise``
     - gm/ID tables of both devices from batch ngspice
   * - ``binsize schematic alpf [SIZING]``
     - the xschem schematic of the stage from a sizing file, and its netlist
   * - ``binsize layout alpf [SIZING]``
     - the layout of the stage from a sizing file
   * - ``binsize verify alpf [SIZING...]``
     - the stage model against ngspice on sizing files
   * - ``binsize size alpf``
     - the sizing of the stage by scipy on its model
   * - ``binsize crossings alpf [SIZING]``
     - the op, headroom, ac and noise benches at every crossing of the specification's ranges
   * - ``binsize benchmark alpf [SIZING]``
     - the time of the stage model at every corner, by the sampled grid and by the accurate lookup, against ngspice

.. list-table::
   :header-rows: 1

   * - Command
     - Status 0
     - Status 1
   * - ``characterise``
     - every run finished and every table is written
     - a run failed or a table could not be written; no table is replaced
   * - ``schematic``
     - the schematic, the include and the netlist are written
     - the sizing is refused or xschem failed; nothing is written
   * - ``layout``
     - the GDS is written
     - the sizing is refused, a size cannot be drawn or a net cannot be routed; nothing is written
   * - ``verify``
     - every gating figure is within 10% of ngspice
     - a figure differs by more than 10%, or a sizing, a bench or the model could not run
   * - ``size``
     - the sizing and the calibration are written
     - no sizing met every constraint, or a run failed; nothing is written
   * - ``crossings``
     - every point gave its figures, whatever rows they miss
     - a point gave no figures (a failed run or a false operating point); the report is still written, and the points are named
   * - ``benchmark``
     - every timing was taken and the report is written
     - a bench failed or the sizing could not be evaluated; no report is written

The accurate lookup is fast enough for every check of a sizing. ``make benchmark`` (``binsize benchmark alpf``) pins itself and the ngspice runs it starts to one core, times the stage model at the corners of the locked limits by the sampled grid and by the accurate lookup (the median of five calls after one that fills the caches), and runs the op, ac and noise benches at the same corners on the schematic of the same sizing. The limits held six corners when ``reports/performance.md`` was made. It writes ``reports/performance.md`` with the times, the ratios, the command and the commit. The machines are shared, so the ratios of one run are the figures to compare, and no test asserts a time. A failed bench stops the command before any ratio is written.

Sizing file
-----------

A sizing file holds every size and current of the alpf stage and is the one source of them. ``blocks/alpf/sizing.toml`` is the committed sizing, written by ``binsize size alpf`` (attempt 5 of ``reports/alpf/noise_attempts.md``), and ``tests/cases/first_cut.toml`` holds the first cut from the hand calculation. Sizes are in um, currents in uA and voltages in V, each key named with its unit. Every key listed below is required, except ``about``, the optional resistor ``rppd.mirror_source`` and the table ``predicted``, which the sizer writes for reading and which nothing reads back. An unknown key, a missing key, a value that is not a positive number, a size below the kit's minimum or a mirror that does not carry its stated current stops every command that reads the file, with a message that names the key.

.. list-table::
   :header-rows: 1

   * - Key
     - Unit
     - Meaning
   * - ``stage``
     -
     - ``"alpf"``
   * - ``about``
     -
     - free text, for example where the sizes came from
   * - ``bias.ibias_ua``
     - uA
     - current into the reference branch, the nominal 1 uA of the ``ibias`` pin
   * - ``bias.follower_ua``
     - uA
     - current of each source follower
   * - ``bias.tail_ua``
     - uA
     - current of the pair's tail
   * - ``bias.vin_dc_v``
     - V
     - DC level of the input pins, set by the sensor's bias resistors outside the stage
   * - ``mos.CLASS.w_um``
     - um
     - total width of one unit, all fingers together
   * - ``mos.CLASS.l_um``
     - um
     - channel length
   * - ``mos.CLASS.fingers``
     -
     - fingers of one unit (``ng``), at least 0.3 um wide each
   * - ``mos.CLASS.units``
     -
     - parallel units (``m``)
   * - ``rppd.CLASS.w_um``, ``rppd.CLASS.l_um``
     - um
     - width and length of one rppd body, at least 0.5 um each
   * - ``cmim.pole.w_um``, ``cmim.pole.l_um``
     - um
     - sides of CL, at least 1.14 um and at most 5625 um2 in area

Every device is sg13_hv_pmos. The device classes and the instances that they size are these.

.. list-table::
   :header-rows: 1

   * - Class
     - Instances
     - Role
   * - ``mos.reference``
     - MR
     - reference device of the gate line ``pg``, carries ``ibias_ua``
   * - ``mos.reference_cascode``
     - MRC
     - reference cascode, its gate on ``ibias``
   * - ``mos.follower``
     - M1, M2
     - source followers, each with its bulk on its source
   * - ``mos.follower_source``, ``mos.follower_cascode``
     - M3, M4 and M3C, M4C
     - current sources of the followers and their cascodes
   * - ``mos.pair``
     - M5, M6
     - differential pair, each with its bulk on its source
   * - ``mos.tail_source``, ``mos.tail_cascode``
     - M7 and M8
     - tail current source and its cascode
   * - ``rppd.degeneration``
     - R1, R2
     - Rs, from the tail to each pair source
   * - ``rppd.load``
     - R3, R4
     - RL, from each output to VSS
   * - ``rppd.bias``
     - R5
     - drops the cascode gates below the reference gate
   * - ``rppd.mirror_source``
     - RSR, RS3, RS4, RS7 (optional)
     - one rppd in series with the source of every device of the gate line, the reference included, given for the reference
   * - ``cmim.pole``
     - C1
     - CL, between the outputs

The mirror devices (``follower_source``, ``tail_source``) must have the reference's length and finger width, and so must the cascodes (``follower_cascode``, ``tail_cascode``) against the reference cascode, and their width times units against the reference branch must equal the ratio of their current to ``ibias_ua`` within 0.1%. Lengths and finger widths are compared to a relative 1e-6, because a width over a finger count is not exact in floating point. The pair's finger count must be even, because the layout draws each pair device as two common-centroid halves. ``rppd.mirror_source`` is the resistor in the reference's source. Each mirror gets one of the same width, with its length scaled so that its resistance at the typical corner is the reference's times the reference's units over the mirror's own, so that every device of the gate line drops the same voltage. A scaled length below the kit's 0.5 um stops the command. A resistor in some of the mirror sources alone would change their currents with the corner, because the low-voltage cascode pins the cascode sources.

Schematic
---------

``binsize schematic alpf [SIZING]`` checks the sizing and writes ``blocks/alpf/alpf.sch`` with the kit's xschem symbols (sg13_hv_pmos, rppd, cap_cmim) joined by net labels, the benches' include ``blocks/alpf/benches/sizing.inc`` with the sizing's ``vin_dc`` and bias current (``ibias_dc``), and xschem's netlist of the schematic, ``build/netlist/alpf.spice``, which signoff simulates as the stage. xschem runs in batch with the kit's ``xschemrc`` and writes the schematic as a ``.subckt`` with the pins in the order of ``alpf.sym``. ``--sch``, ``--include`` and ``--netlist`` write elsewhere. Nothing is written unless the sizing is sound and xschem netlists the schematic. A missing xschem, a failing xschem or a symbol that it cannot find stops the command with xschem's message.

``make`` writes the schematic and the include into ``build/xschem`` from the committed sizing, and signoff's ``rebuilt`` check holds the committed files equal to them. After a change of the sizing, ``binsize schematic alpf`` writes the committed files again. The symbol ``blocks/alpf/alpf.sym`` is a source file, not generated, and kept.

Layout
------

``binsize layout alpf [SIZING]`` draws the stage from a sizing file with the project's own primitives in ``binsize/layout`` and writes ``build/gds/alpf.gds`` (``--out`` writes elsewhere), with the top cell ``alpf`` (``--cell`` names it otherwise). ``make`` draws it from the committed sizing, so the layout and the netlist always come from the same file. ``--areas`` prints the bounding-box area of the stage and of each block beside the block's drawn device area (gate W L, resistor bodies and CL), and the routing as what the blocks' boxes leave of the stage's box. ``python -m binsize.layout.build FOLDER alpf`` draws it from the committed sizing as well.

``make`` also draws the first cut's sizing (``tests/cases/first_cut.toml``) as the cell ``alpf_first_cut`` with its netlist (``binsize schematic alpf --cell alpf_first_cut``, whose ``.subckt`` takes that name), and the sign-off configuration holds it to DRC and LVS and extracts it. No bench runs on it. It shows that the generator draws a clean stage from a sizing that the sizer did not make, and the extraction report holds the wiring estimate against its capacitors.

The followers and the resistors sit side by side in the bottom row, the pair above them and the mirror block on top. CL ends either the bottom row or the top row, and the mirror array takes one to four rows of mirror units. Of these eight floorplans, those that route and keep every mirror unit within 19 um of its well ring (LU.a allows 20 um) are drawn, and the one with the smallest box is kept. Every device of the netlist is drawn with its W, L, finger count and resistor geometry.

.. list-table::
   :header-rows: 1

   * - Block
     - Contents
   * - ``pair``
     - M5 and M6 as a 2 x 2 common-centroid array (A B over B A), the lower quarters the upper ones turned by 180 degrees, each quarter half of its device's fingers in its own n-well with an n-type ring joined to the device's source in Metal1, one dummy finger at each end of each row with its gate and diffusion on that source, and one p-type ring at vss around the four wells
   * - ``followers``
     - M1 and M2 side by side and mirrored, each in its own n-well with its ring on its source; ``inp`` and ``inn`` leave the wells outward on their own Metal2. Each source strip is contacted only in the row next to the gate bar and each drain strip only in the row next to the drain bus, the source bus sits 1.5 um below the gate bar and the drain bus 1 um above the active area, and only a 2 um pad of the drain bus carries Metal2. This keeps Metal1 away from the gates, because every femtofarad from an input to its follower's source or to a quiet net adds noise (architecture, "Sizing for the extracted stage").
   * - ``mirrors``
     - the units of MR, M3, M4 and M7 spread evenly over rows of equal columns with a dummy at each end of each row, and the units of MRC, M3C, M8 and M4C in one row under them, grouped by device, with a dummy at each end. Every unit keeps one direction of current. The rows alternate between turned over and upright, so that two rows share each channel of Metal2 tracks, which the units reach by Metal1 stubs. The tracks of a net in several channels are joined by a Metal3 strap at the right of the rows. Each cascode group's drains and sources are joined along the group on Metal2, so ``fp``, ``fn`` and ``tail`` leave from the bottom edge without a track in the array. The mirror gate line ``pg`` stays on the rows' gate lines, a Metal2 strap at the left edge and the bar of MRC's drains, and R5 is drawn beside the array with its ``pg`` end on that strap, so no signal net runs along ``pg``. All of it sits in one n-well with its ring at vdd, dummies joined to the ring.
   * - ``resistors``
     - rppd stripes joined in series on Metal2, R1 with R2 and R3 with R4 interdigitated stripe by stripe, each mirror source resistor (RS3 with RS4) in groups of their own, a dummy stripe tied to vss at each side of every group
   * - ``capacitor``
     - C1 beside the resistors, with ``outp`` on its top plate (TopMetal1) and ``outn`` on its bottom plate (Metal5)

Each resistor is split into stripes no longer than the tallest other block of the bottom row less 3 um for the heads and links, or than 20 um where that is longer. The stripe count is chosen so that the stripes divide the length exactly on the 5 nm grid where one of four counts does. Otherwise the stripes are rounded, and the total differs from the sizing by at most 2.5 nm a stripe. R5 takes an even count of stripes as tall as the mirror array, so that both of its ends sit at its bottom. Every net is routed as one Metal4 trunk with a Metal3 drop to each of its blocks' Metal2 ports, and nothing is routed over CL. The pins are labelled on their trunks, and the inputs on their Metal2. VSS is the only net that taps the substrate. R5's ties reach it through the substrate.

The pair is drawn in two equal halves of a device, so an odd finger count of ``mos.pair`` stops the command with a message that names that rule. A finger width off the 10 nm grid, a size below a kit minimum or a net that cannot be routed stops it too.

Stage model
-----------

``binsize.stages.alpf.evaluate(stage, corner)`` predicts the alpf stage of a checked sizing at one corner of the specification, from the gm/ID tables of the hv PMOS at that corner's process and temperature and from the kit's rppd and cap_cmim parameters at its resistor and capacitor corners. The corners are read from ``signoff/alpf.limits.toml``.

Every branch current is the sizing's, because each mirror and cascode has its reference's length and current density. The operating point is iterated until no VSD or VSB moves by more than 10 uV: each device class is solved for the gm/ID at which its width carries its current, at its own VDS and VSB (to 1e-9 in ln ID, all classes in each lookup, each pass starting from the last pass's gm/ID and VGS at the nodes), and the node voltages follow from the VSGs down the chain (reference, cascode gates, follower sources, pair sources, tail, outputs). The rppd resistance is the r3_cmc body (the drawn width plus 6 nm in the subcircuit and 6 nm in the model, and the sheet resistance and temperature coefficients of the corner) plus 35 ohm um at each end. Its flicker noise is r3_cmc's, kfn (I/W)^afn W/L at the DC current, so Rs and RL carry flicker noise that grows with their current.

The differential pole is 1/(2 pi RL' (2 CL + Cload + Cgd5)), with the benches' 1 pF loads as Cload, and the unloaded pole is the same without them. The gain at 1 kHz is A_sf Gm RL' with the loaded pole, where A_sf = gm1/(gm1 + gds1 + the output conductance of the cascoded source), Gm = gm5/(1 + gm5 Rs) and RL' is RL with the pair's output conductance. The input capacitance is Cgd1 + (1 - A_sf)(Cgs1 + Cgb1). The THD estimate is x^2/(12 D^3) with x = (gm/ID)5 A_sf 25 mV and D = 1 + gm5 Rs, uncalibrated.

Noise is referred to the sensor source ``vsig`` and reported by contributor, integrated from 100 Hz to 10 kHz and as a density at 1 kHz.

.. list-table::
   :header-rows: 1

   * - Contributor
     - Referred as
   * - ``followers``
     - drain current noise of M1 and M2 over the conductance of the follower source (gm1 + gds1 + the source's output conductance), times (Cm + Cgd + Cgs + Cgb)/(A_sf Cm), the capacitive factor at the follower's own W and L
   * - ``follower_sources``
     - drain current noise of M3 and M4, and of their cascodes through the cascode's degeneration, with the same factor, because the current moves the follower source like the follower's own noise
   * - ``pair``
     - drain current noise of M5 and M6 over gm5 squared, through the follower and the input divider
   * - ``degeneration``, ``load``
     - thermal and flicker noise of Rs (referred one to one to the pair's input) and of RL (through the pair's Gm RL')
   * - ``sensor_resistors``
     - current noise of the two 1 Tohm resistors over (2 pi f Cm) squared
   * - ``reference``
     - zero, because the reference and the tail are common to both sides

A request outside the tables raises ``RangeError`` with the axis and the range, for a length off the L axis and for a current density that no VGS of the table reaches. An operating point that leaves a device without VSD, or one that does not settle in 30 passes, raises ``ModelError``.

Prediction check
----------------

``binsize verify alpf [SIZING...]`` writes the netlist of every sizing through the schematic writer, runs the devices, ac, noise and noise_split benches at tt, the devices bench also at ss_hot_rc_low and ff_cold_rc_high, and the noise bench at ss_hot_rc_low, each in its own folder under ``--runs`` (``build/verify``). It compares the model with ngspice in these figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - Corners
     - Fails beyond 10%
   * - gm of M1 to M6
     - tt
     - yes
   * - gain at 1 kHz (V/V)
     - tt
     - yes
   * - integrated noise (uVrms)
     - tt
     - yes
   * - currents of MR, M3, M4, M7 and the supply
     - tt, ss_hot_rc_low, ff_cold_rc_high
     - yes
   * - integrated noise (uVrms)
     - ss_hot_rc_low
     - no, reported and listed

With no sizing named, it checks the committed sizing and the off-optimum sizings in ``tests/cases/`` (follower area halved, a follower of a sixth of its area, tail current raised by half, Rs lowered by 30%, and noisy follower current sources). ``--report`` writes every figure with both values and the contributors at 1 kHz beside ngspice's per-device densities, with the command and the commit. The command exits with status 1 and names every figure that differs by more than 10%.

Sizer
-----

``binsize size alpf`` sizes the stage on the stage model with the tables sampled again on the current density (``lookup.Grid``). Between grid nodes the sampled tables reach further into weak inversion than the accurate lookup, which takes only the gm/ID that every node it reads reaches, so every device's gm/ID is held 1% inside the accurate lookup's range at the point (``Grid.within``), and a sizing found on the sampled tables can be evaluated accurately. The objective is the largest integrated noise over the corners of the specification's locked limits, and every constraint is evaluated at every corner.

The follower and tail currents are whole units of 0.5 uA, and the search takes every split of them whose total is the largest that the supply guard allows (2 x follower units + tail units = 37, that is 19.5 uA with the reference, eleven splits within the bounds below). At each split a scrambled Sobol sample of the continuous variables (``--samples`` points, 2048 by default, ``--seed`` 1) is evaluated, and the best distinct points by the largest noise plus 100 per unit of missed margin (``--starts``, 2 by default) start a local search. So does the sizing of ``--start`` (the committed sizing by default) where it meets every constraint. A start that cannot be read stops the command, and one that is not used is printed with the reason. The local search works in the unit box of the variables. A start that misses a margin is first moved by L-BFGS-B to the least squares of its misses. SLSQP then minimises an epigraph variable t under the constraints t - noise >= 0 at every corner and every margin >= 0, with finite differences of 1e-3 of each variable's range, at most ``--iterations`` iterations (60 by default), and runs again from its best feasible point while that improves by 0.1%, three runs at most. A point that the model cannot evaluate (no operating point, a lookup out of range) misses every constraint by more the further it lies from the run's start, so the solver steps back, and a start that the model cannot evaluate is infeasible and left alone. The best feasible point that any run visited wins. The samples and the starts run on ``-j`` processes, one core each, and give the same result on any count of them. Progress lines name the step, the count of model evaluations, the best feasible noise so far and its three least margins.

.. list-table::
   :header-rows: 1

   * - Variable
     - Range
     - Note
   * - follower and tail current
     - 2 to 7 uA and 4 to 15 uA
     - in units of 0.5 uA, because the reference is two units at 1 uA and the mirrors copy it by whole units
   * - inversion level of the follower, the pair, the mirrors and the cascodes
     - current density 10^-9.5 to 10^-5 A/um
     - the density sets gm/ID at each corner and stays well defined in weak inversion, where gm/ID is flat
   * - length of the follower, the pair, the mirrors and the cascodes
     - 0.4 to 10 um
     - the mirror class holds the reference, M3, M4 and M7, the cascode class MRC, M3C, M4C and M8
   * - Rs, RL, CL
     - 2 to 60 kohm, 30 to 300 kohm, 1 to 8 pF
     - rppd 1 um wide, cap_cmim square
   * - ``vin_dc``
     - 0.2 to 0.8 V
     -
   * - drop across the mirror source resistors
     - 0 to 0.45 V
     - none below 20 mV, rppd 0.5 um wide

The fingers of every device are at most 10 um wide. The constraints are the specification's rows with guard bands.

.. list-table::
   :header-rows: 1

   * - Constraint
     - Bound
   * - supply current at 3.3 V
     - at most 19.8 uA
   * - input capacitance
     - at most 0.4 pF at every corner
   * - gain at 1 kHz
     - 8.7 to 11.3 dB at every corner, with the midpoint of the corners' extremes within 0.2 dB of 10 dB
   * - THD estimate plus the calibration factor
     - at most -61 dB at every corner
   * - headroom, VSD less VDSAT less the signal's peak at the device
     - at least 0.1 V at every corner, with the output peak (gain times 25 mV) at the pair and the input peak (25 mV) at the followers and their current sources' cascodes
   * - VSD of the tail mirror device (M7)
     - at least 0.4 V at every corner, the own goal of the sign-off configuration
   * - drawn area of the gates, resistor bodies and CL
     - at most 10000 um2, half the area row, the rest for wiring, rings and dummies
   * - differential pole
     - at least 60 kHz with the benches' 1 pF loads and at most 350 kHz with no load, at every corner, so that the gain at 10 kHz falls by less than 0.2 dB and the stage filters the modulator's ripple with any load of the V-I stage
   * - pair fingers
     - an even count, so that each pair device splits into two common-centroid halves

The optimiser holds back a small allowance from each margin (0.2 dB of THD, 0.02 dB of gain, 2 mV of headroom and of the tail drop, 1 fF, 50 um2, 5% of the pole), which covers the rounding to the layout grid and the difference of the sampled tables from the accurate lookup. The best point is rounded (finger widths and lengths to 10 nm, the pair to an even finger count, CL to 0.1 um) and every constraint is checked again with the accurate model.

The THD estimate of the model is calibrated against the thd bench, because the factor moves with the pair's size and inversion level. The optimisation starts from the factor that the first round of the run that wrote ``blocks/alpf/thd_calibration.toml`` assumed (its ``start_db``, or else its ``factor_db``), so that ``make size`` repeats the run that wrote the committed sizing, the thd bench then runs at the corner where the estimate is worst on the schematic written from the rounded sizing, and the sizing stands only if it meets every constraint with the factor measured on its own pair. Otherwise the optimisation runs again with that factor, three times at most (``--rounds``). RL is then trimmed on the ac bench at every corner until the midpoint of the least and the greatest gain is within 0.2 dB of 10 dB, three trims at most, and every constraint except the gain centre is checked again with the model. The command writes the sizing file, which names its command, seed, tables and the count of its model evaluations, and the calibration file, and it writes nothing when a constraint is missed, no round meets the THD constraint with its own calibration or the trim fails.

Crossings
---------

``binsize crossings alpf [SIZING]`` writes the schematic of a sizing and runs the op, headroom, ac and noise benches at the 90 crossings of MOS corner (tt, ss, ff, sf, fs), passives (RES and CAP together at bcs or wcs), temperature (-40, 27 and 85 C) and supply (3.0, 3.3 and 3.6 V), one ngspice run per folder under ``--runs`` and ``-j`` runs at once. It then runs the same benches with ``ibias`` at 0.8 uA and 1.2 uA at tt and at the worst crossings of the least gain, the greatest gain and the headroom. Each crossing is judged against the gain rows and the supply current at 3.3 V, as ``signoff/alpf.limits.toml`` states them, the sizer's 0.1 V of headroom (the least VSD less VDSAT of the pair, the tail devices and the follower current sources) and the noise row. A crossing whose run fails, or whose ibias pin settles outside 0 V to its supply, is reported as failed on every row. ``--report`` (``reports/alpf/crossings.md``) gives the worst crossing of each row and every crossing's figures, with the command and the commit. The bias points are judged on headroom only and report gain, noise and current.

A crossing that misses a row is a finding of the study, printed with the rows it misses and listed in ``signoff/pending``, so it does not change the exit status. A point that gave no figures does, because the study is then incomplete. ``make crossings`` on the committed sizing therefore succeeds while the noise row misses at the hot crossings, and fails where any run fails.

Extraction report
-----------------

``python -m binsize.extraction report`` writes ``reports/alpf/extraction.md`` from a whole ``signoff run signoff/alpf.toml`` with the layout (``--extracted`` its ``spec/values.csv``, ``--figures`` its ``report.json``, ``--netlist`` and ``--first-cut-netlist`` its extracted netlists of ``alpf`` and ``alpf_first_cut``) and from ``signoff sim signoff/alpf.toml BENCH --schematic`` runs of the same tree (``--schematic`` their ``values.csv``, repeatable). It gives every binding row at every corner of the locked limits on the schematic and after extraction. For both cells it lists every extracted capacitor of ``inp``, ``inn``, ``fp``, ``fn``, ``outp``, ``outn``, ``pg``, ``tail`` and ``ibias`` by the net at its other end beside the wiring estimate (``binsize.layout.alpf_wiring``), with the nets that Magic names only by position summed as ``unnamed``. ``binsize.extraction.read_capacitors`` reads that table back. The capacitors of the inputs and of ``pg`` are set beside those of the layout of commit 079377a (``--before``, ``reports/alpf/capacitors_079377a.csv``, written from that layout's extracted netlist by ``python -m binsize.extraction capacitors NETLIST --commit 079377a --out FILE``), and each input's capacitance is weighted by its cost in noise. The report runs the noise bench at ss_hot_rc_low and ss_hot_rc_high on the extracted netlist with the followers' instances set back to ``pre_layout=1``, as a bound on the overlap and fringe capacitance that extraction may miss at the followers, and runs the unedited netlist through the same runner, which must agree with signoff's figure within 0.5% (``--runs`` and ``--jobs`` place and share these runs). It runs the cin bench at tt on the schematic with every MOS at ``pre_layout=0`` and sets the change that extraction brings against the wiring capacitance of the input nets. The area of each group of the layout is set against its drawn device area and against the layout-area estimate (``binsize.layout.alpf_area``), for both sizings. A missing or garbled input, or a row that one of the two netlists lacks at a corner, stops it with the file or the row named.

Headroom
--------

``python -m binsize.headroom`` measures the drops and the headroom of the alpf stage's pair and current sources. It is the headroom bench of ``signoff/alpf.toml``, which signoff runs as a command at every corner, because an extracted netlist holds one instance for each finger under a number that no deck can know beforehand. The command reads the netlist's ``.subckt alpf``, reduces each net of every sg13_hv_pmos instance to its base name (the part before ``__``), and assigns the instance to the device of the schematic with the same nets, with drain and source in either order. An instance with every terminal on one net is a dummy and is not measured. With ``rppd.mirror_source`` in the sizing, the devices of the gate line have their sources on their own nets (``m7_s``), otherwise on ``vdd``.

It writes ``headroom.sp`` into the run folder with the benches' ``stage.inc`` and ``sensor.inc`` and the sizing's ``vin_dc`` and bias current, includes the netlist and then the corner's header, so that the corner's parameters win over the includes' defaults, runs ``op`` through ``binsize.ngspice`` and prints VDS and VDSAT of every measured finger into ``headroom.out``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Least over the fingers of
   * - ``vsd_tail_source_v``
     - VSD of M7
   * - ``vsd_tail_cascode_v``
     - VSD of M8
   * - ``pair_headroom_v``
     - VSD less VDSAT of M5 and M6
   * - ``tail_headroom_v``
     - VSD less VDSAT of M7 and M8
   * - ``follower_source_headroom_v``
     - VSD less VDSAT of M3, M3C, M4 and M4C

.. list-table::
   :header-rows: 1

   * - Option
     - Default
     - Meaning
   * - ``--netlist``
     - ``$SIGNOFF_NETLIST``
     - schematic or extracted netlist with the ``.subckt alpf``
   * - ``--header``
     - ``$SIGNOFF_HEADER``
     - models, temperature, ``vdd`` and the corner's parameters
   * - ``--dir``
     - ``$SIGNOFF_DIR``
     - run folder
   * - ``--sizing``
     - ``blocks/alpf/sizing.toml``
     - sizing that the netlist was written from

The command exits with status 1 and one line, and prints no figure, where the netlist has no ``.subckt alpf``, an instance sits on a net that the stage does not have or on nets of no device, a device has no instance, ngspice fails, or a finger's VDS or VDSAT is missing.

Distortion
----------

``python -m binsize.thd FILE`` computes the harmonic distortion of the alpf stage from the thd bench. The bench writes the differential output with ``wrdata`` (``set wr_singlescale`` and ``set wr_vecnames``), so the file holds a header of ``time`` and ``vout`` and one row per time point. signoff runs the command after every run of the bench and reads its figures.

.. list-table::
   :header-rows: 1

   * - Option
     - Default
     - Meaning
   * - ``--frequency``
     - 1e3
     - fundamental (Hz)
   * - ``--start``, ``--stop``
     - the last 2 ms of the file
     - window (s), the stop excluded
   * - ``--points``
     - 4096
     - uniform samples in the window, by linear interpolation

The window is taken with a rectangular window, so it must hold a whole number of periods. The command prints ``thd_db`` over harmonics 2 to 9, ``hd2_db``, ``hd3_db`` and the peak amplitude of the fundamental ``fundamental_v``. It exits with status 1 and prints no figure for a missing or garbled file, a time axis that is not strictly increasing, a window outside the data or of a fraction of periods, harmonic 9 at or above the Nyquist bin, or a fundamental that is not there.
