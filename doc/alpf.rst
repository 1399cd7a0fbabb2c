alpf: active low-pass input stage
=================================

The alpf stage amplifies the differential signal of a MEMS microphone by about 10 dB and sets the first pole of the readout, ahead of the V-I stage of a VCO-based delta-sigma modulator ("A Compact MEMS Microphone Digital Readout System Using LDO and PPA-Less VCO-Based Delta-Sigma Modulation Technique", section 3.1). This page describes the first cut, whose sizes come from a hand calculation at the planned operating point. The sizer replaces these sizes later. The hand gain and pole are compared with the ac bench at tt in the tests (within 0.2 dB and 5%).

Circuit
-------

Each input drives the gate of a PMOS source follower (M1, M2) whose bulk is tied to its own source in a separate n-well. The followers shift the signal up by one VSG and drive a PMOS differential pair (M5, M6), each device again in its own well tied to its source. The pair sources meet at the tail node through the degeneration resistors R1 and R2. The tail is fed by one cascoded current source (M7, M8). The pair drains are the outputs, loaded by R3 and R4 to VSS, and one MIM capacitor C1 between the outputs sets the differential pole.

Every current is mirrored from ``ibias`` by a low-voltage cascode reference. MR is the reference device and MRC its cascode. The gate of MR sits on the drain of MRC, and R5 below that drain sets the cascode gates 0.3 V lower, so the mirror devices keep about 0.45 V across them and the cascode gates stay referred to VDD. The follower sources (M3, M4) are long-channel mirror devices with cascodes (M3C, M4C), because their noise current is turned into input noise by the followers' 1/gm.

Only kit devices are used: sg13_hv_pmos for every transistor, rppd for every resistor and cap_cmim for C1.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - inp, inn
     - input
     - differential input from the sensor, DC level ``vin_dc`` (0.3 V) set outside the stage
   * - outp, outn
     - output
     - differential output to the modulator's V-I stage
   * - ibias
     - input
     - 1 uA bias reference, drawn out of the pin toward VSS
   * - vdd
     - supply
     - 3.0 V to 3.6 V
   * - vss
     - ground
     - substrate and ground

Devices
-------

.. list-table::
   :header-rows: 1

   * - Device
     - Function
     - Size
     - Current (uA)
   * - M1, M2
     - source followers
     - 400/1.5 um, 20 fingers
     - 4
   * - M5, M6
     - differential pair
     - 200/2 um, 10 fingers
     - 4
   * - R1, R2
     - degeneration Rs, 20 kohm
     - rppd 1/76.9 um
     -
   * - R3, R4
     - loads RL, 104 kohm
     - rppd 1/400 um
     -
   * - C1
     - CL between the outputs, 7.35 pF
     - cap_cmim 70 x 70 um
     -
   * - MR, M3, M4, M7
     - mirror devices (1, 4, 4 and 8 units)
     - unit 4/10 um
     - 1, 4, 4, 8
   * - MRC, M3C, M4C, M8
     - cascodes (1, 4, 4 and 8 units)
     - unit 5/1 um
     - 1, 4, 4, 8
   * - R5
     - cascode bias, 300 kohm
     - rppd 0.5/577 um
     - 1

Operating point and hand calculation
------------------------------------

The supply current is 1 uA in the reference, 2 x 4 uA in the followers and 8 uA in the tail, 17 uA in all against the row of 20 uA.

The operating-point figures below come from ``blocks/alpf/benches/devices.sp``, run at tt on the first-cut schematic. A 400/1.5 um follower at 4 uA has gm/ID of 22.8 /V, and a 200/2 um pair device at 4 uA has gm/ID of 19.8 /V (gm5 = 79 uS). The follower gain A_sf is 0.999 with the bulk on the source. With gm5 = 80 uS and Rs = 20 kohm the degeneration is D = 1 + gm5 Rs = 2.6, and the differential gain is

   A = A_sf gm5 RL / D

so a gain of 10 dB (3.16) needs RL = 3.16 x 2.6 / (0.999 x 80 uS) = 103 kohm, drawn as 104 kohm. The resistors are drawn from the sheet resistance of rppd, 260 ohm/sq, so R = 260 ohm x l/w. The outputs sit at 4 uA x 104 kohm = 0.42 V above VSS, and the same run gives 0.41 V.

C1 sees the two loads in series, so the differential pole is 1/(2 pi RL (2 CL + Cload)) with the bench's 1 pF load on each output. For a pole near 100 kHz, CL is 7.35 pF, which is 70 x 70 um of MIM at 1.5 fF/um2, and the pole lands at 97.5 kHz by this expression.

In the reference branch the drop across the mirror devices is VSG(MR) - VSG(MRC) + ibias R5. The same run gives 1.086 V on MR (4/10 um at 1 uA), 0.925 V on MRC with its body at VDD and 0.293 V on R5, so the mirror devices keep 0.454 V. The run gives VDSAT of the tail mirror device as 0.297 V. At ss_cold with vin_dc = 0.3 V and 3.0 V the tail cascode keeps 0.667 V (table below).

Measured figures
----------------

The table gives the first cut on its schematic at the six corners of the specification, from ``signoff run signoff/alpf.toml`` at commit 28bd9f5 (the op and ac benches, read from the run logs). The supply current is measured at 3.3 V at every corner, and the tail drops at the corner's own supply.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain at 1 kHz (dB)
     - Least gain, 100 Hz to 10 kHz (dB)
     - Greatest gain (dB)
     - -3 dB point (kHz)
     - Supply current (uA)
     - Tail source drop (V)
     - Tail cascode drop (V)
   * - tt
     - 10.01
     - 9.96
     - 10.01
     - 97.8
     - 17.00
     - 0.455
     - 1.239
   * - ss_cold
     - 10.88
     - 10.82
     - 10.88
     - 82.2
     - 17.00
     - 0.444
     - 0.667
   * - ff_hot
     - 9.11
     - 9.08
     - 9.11
     - 118.4
     - 17.00
     - 0.461
     - 1.811
   * - ff_hot_low
     - 9.11
     - 9.08
     - 9.11
     - 118.4
     - 17.00
     - 0.461
     - 1.212
   * - ss_hot_rc_low
     - 9.00
     - 8.97
     - 9.00
     - 118.4
     - 17.00
     - 0.460
     - 1.015
   * - ff_cold_rc_high
     - 10.97
     - 10.91
     - 10.97
     - 82.2
     - 17.00
     - 0.448
     - 1.470

The corners pair cold with wcs resistors and hot with bcs resistors, and the gain falls with both the sheet resistance and the pair's gm/ID, so it is 10.9 dB at the cold corners and 9.0 dB at the hot ones. The midpoint of the spread is 9.97 dB.

The other benches of the same stage were run with ``signoff run signoff/alpf.toml`` at commit 4454b3c (``reports/alpf/first_cut.md``). The integrated input noise is 6.27 uVrms at tt and 7.24 uVrms at ss_hot_rc_low against the row of 6 uVrms, and the THD is -60.36 dB at tt and -58.99 dB at ff_hot_low against -60 dB, so the first cut misses both rows at the hot corners. The input capacitance is at most 0.071 pF, the PSRR at least 78.6 dB, and the offset of 40 mismatch samples at tt is 1.45 mV as three standard deviations about the mean.
