# alpf first cut on its schematic

The first-cut stage (sizes from a hand calculation, `blocks/alpf/alpf.spice`) was run through every bench at the six corners of the specification with `make && signoff run signoff/alpf.toml` at commit 4454b3c (signoff 1.6c, ngspice-45). The stage is not laid out, so every figure below is of the schematic. The run ended in SIGNOFF FAIL, because the open list of that commit did not yet hold the schematic items of the noise and distortion rows. The next commit lists them with the figures below.

## Rows of the specification

Figures are read from the run logs and from `spec/values.csv` of that run. The supply current is measured at 3.3 V at every corner, and every other figure at the corner's own supply.

| Row | Limit | tt | ss_cold | ff_hot | ff_hot_low | ss_hot_rc_low | ff_cold_rc_high | Worst |
|---|---|---|---|---|---|---|---|---|
| least gain, 100 Hz to 10 kHz (dB) | at least 8.5 | 9.96 | 10.82 | 9.08 | 9.08 | 8.97 | 10.91 | 8.97 (ss_hot_rc_low) |
| greatest gain, 100 Hz to 10 kHz (dB) | at most 11.5 | 10.01 | 10.88 | 9.11 | 9.11 | 9.00 | 10.97 | 10.97 (ff_cold_rc_high) |
| integrated input noise (uVrms) | at most 6 | 6.27 | 5.37 | 7.07 | 7.07 | 7.24 | 5.23 | 7.24 (ss_hot_rc_low), missed at four corners |
| input capacitance (pF) | at most 0.5 | 0.068 | 0.066 | 0.071 | 0.071 | 0.066 | 0.071 | 0.0712 (ff_cold_rc_high) |
| THD (dB) | at most -60 | -60.36 | -62.12 | -58.99 | -58.99 | -59.16 | -62.04 | -58.99 (ff_hot_low), missed at three corners |
| supply current at 3.3 V (uA) | at most 20 | 17.00 | 17.00 | 17.00 | 17.00 | 17.00 | 17.00 | 17.00 |
| PSRR (dB) | at least 50 | 78.75 | 78.91 | 78.63 | 78.61 | 78.61 | 78.92 | 78.61 (ss_hot_rc_low) |
| spot noise at 1 kHz (nV/rtHz), stretch | at most 10 | 74.3 | 64.2 | 83.0 | 83.0 | 85.8 | 61.9 | 85.8 (ss_hot_rc_low) |

The worst THD of ff_hot and ff_hot_low differ by 0.2 mdB, and ff_hot_low is the worse. The distortion is all third harmonic. The second lies below -190 dB, because the schematic has no mismatch. The layout area is not measured, because the stage is not laid out.

The offset row (at most 5 mV as three standard deviations about the mean, stretch) was run with 40 mismatch samples at tt with fixed seeds 1 to 40. The samples give a mean of 0.014 mV, a standard deviation of 0.479 mV and a range of -0.816 to 1.015 mV, so the figure is 1.451 mV.

Once the stage was netlisted by xschem from its sizing file (commit 1fc6460), the same benches gave every figure of the op, ac, noise, cin, thd and psrr benches at the six corners identical to the last printed digit. The offset samples differ, because ngspice draws the mismatch of each device in the order of the netlist's instances, which xschem writes in another order. The same seeds then give 1.506 mV (`signoff run signoff/alpf.toml --only spec` on the xschem netlist, before commit 1fc6460).

## Operating point

The op bench prints the least VSD less VDSAT of the two pair devices, of the tail source and its cascode, and of the follower current sources and their cascodes. Every device is in saturation at every corner, so no operating point was mended. The tail source and the follower current sources keep the least margin, 0.124 V at ss_hot_rc_low, because the low-voltage cascode leaves the mirror devices about 0.45 V.

| Figure (V) | tt | ss_cold | ff_hot | ff_hot_low | ss_hot_rc_low | ff_cold_rc_high |
|---|---|---|---|---|---|---|
| pair headroom | 1.006 | 1.267 | 0.751 | 0.751 | 0.949 | 1.060 |
| tail headroom | 0.158 | 0.184 | 0.133 | 0.133 | 0.124 | 0.194 |
| follower source headroom | 0.159 | 0.185 | 0.134 | 0.133 | 0.125 | 0.195 |
| tail source drop | 0.455 | 0.444 | 0.461 | 0.461 | 0.460 | 0.448 |
| tail cascode drop | 1.239 | 0.667 | 1.811 | 1.212 | 1.015 | 1.470 |
| ibias pin | 1.921 | 1.518 | 2.329 | 1.729 | 1.610 | 2.236 |

## Benches

The noise total is ngspice's integral of the input-referred density, which `test_noise_total_against_trapezoidal_integration` holds within 2% of a trapezoidal integral of the density that the bench writes (first cut at tt). The thd bench's post-processor gives -60.36 dB at tt, and ngspice's `fourier` on the last period of the same waveform gives 0.0959% (-60.36 dB). On resistors in place of the stage, the bench's floor lies below -90 dB (`test_thd_floor_on_linear_stand_in`). The cin, psrr and offset benches are checked on stand-ins with known capacitance, supply gain and offset (`tests/test_bench_figures.py`).

The benches run at reltol of 1e-5, because the default let the noise figure move by 0.2% with the solver's start (design review, case 22). The supply rejection is lower than the design review's finding 5 expected, though the row holds (case 23).
