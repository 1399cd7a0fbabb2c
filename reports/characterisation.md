# Characterisation of the hv devices

The tables in `data/gmid` were made by `binsize characterise -j 8` with the code of commit c183889 on this machine (8 cores of an AMD EPYC, 24 GiB, ngspice-45, ihp-sg13g2 with the change-log heading "[Unreleased] - 2024-10-14"). All 220 decks that the later code writes are equal to those of that commit. The figures below come from that run and from `pytest -s tests/test_characterise.py tests/test_lookup.py` on its tables, unless a row names another run.

## Time and size

| Item | Figure |
|---|---|
| Runs | 110 (2 devices, 11 lengths, 5 corners), each a sweep deck of 4,256 points and a floating-gate deck of 1,088 points |
| Full characterisation, 8 jobs | 4 min 23 s wall (`time binsize characterise -j 8`), of which the last run ended at 251 s; 18 min 9 s user and 11 min 0 s system time. Short test runs shared the machine for a few seconds of it |
| CI slice (one length of each device at tt, run one after the other) | 28.6 s (`pytest --durations`, setup of `test_committed_table_follows_from_the_kit`) |
| Committed tables | 10 files, 8,005,699 bytes in all |

Both times are within the goals of 15 minutes on 8 cores and 2 minutes for the slice. The test holds the slice to the committed values within 0.5%. In one more run of the slice after the tests, the largest relative difference over every stored point was 1.8e-5 (PMOS) and 1.2e-7 (NMOS).

Each quantity keeps the VGS points that rebuild the dropped ones within 1% by PCHIP. That leaves 4 to 74 of the 133 swept points, depending on the quantity and the table, which is what brings the tables under 10 MB.

## Noise

At one bias point of the hv PMOS at tt (L = 1.5 um, VSB = 0 V, VDS = 1.2 V, VGS = 0.8 V, a grid point), per um of width:

| Quantity | From `.noise` | PSP103 operating point |
|---|---|---|
| thermal density (A2/Hz) | 4.51e-26 (fit) | 4.49e-26 (sid) |
| flicker density at 1 Hz (A2/Hz) | 4.387e-21 (fit) | 4.387e-21 (sfl) |
| value at 1 MHz (A2/Hz) | 4.567e-26 | |
| flicker exponent | 1.152 (table) | 1.152 (EFO of the model card) |

Over all conducting points of the tt tables that share a VGS point with sid, the 1 MHz value is at least 1.71 times sid (PMOS, 2,322 points) or 3.08 times (NMOS, 1,667 points) at a tenth of them. The fitted thermal density is within 2.1% (PMOS) and 4.6% (NMOS) of sid at nine points in ten, and within 14.5% and 17.7% at every point.

The floating-gate case is a 400/1.5 um hv PMOS follower at 4 uA with its bulk on its source, fed from the 2 pF sensor through a noiseless 1 Tohm at 0.3 V, integrated from 100 Hz to 10 kHz at tt:

| Figure | Value |
|---|---|
| ideal-gate noise, ngspice | 2.721 uV2 |
| ideal-gate noise, from the tables (thermal and flicker densities over gm squared) | 2.717 uV2 |
| capacitive factor (Cm + Cgd + Cgs + Cgb)/(Cm + Cgd), capacitances from the tables | 1.5498 |
| input divider Cm/(Cm + Cgd + (1 - A)(Cgs + Cgb)) | 0.9668 |
| model, ideal-gate noise times (factor/divider)^2 | 6.982 uV2 |
| the same without the divider | 6.526 uV2 |
| floating gate, ngspice | 6.917 uV2 (2.63 uVrms) |

The model is 0.9% above ngspice and within the 10% of the test. Without the divider it is 5.7% low.

## Lookup against a second simulation

Each point below was looked up by gm/ID and simulated again at its own L, VSB and VDS, with VGS found in ngspice by bisection for the same gm/ID. The first four lie between grid nodes on every axis (L midway between 1 and 1.5 um in ln L, VSB 0.6 V, VDS 1.425 V). The last four came from a probe of random points between the nodes, and three of them miss the 2% bar. They are listed in `signoff/pending` and stay in the tests.

| Device | L (um) | VSB (V) | VDS (V) | gm/ID (S/A) | ID/W, table / ngspice | gds, table / ngspice | Within 2% |
|---|---|---|---|---|---|---|---|
| PMOS | 1.225 | 0.6 | 1.425 | 10 | 3.594e-7 / 3.590e-7 | 3.683e-9 / 3.672e-9 | yes |
| PMOS | 1.225 | 0.6 | 1.425 | 20 | 3.998e-8 / 3.971e-8 | 6.472e-10 / 6.412e-10 | yes |
| NMOS | 1.225 | 0.6 | 1.425 | 10 | 1.260e-6 / 1.258e-6 | 9.448e-8 / 9.470e-8 | yes |
| NMOS | 1.225 | 0.6 | 1.425 | 20 | 1.679e-7 / 1.670e-7 | 2.096e-8 / 2.090e-8 | yes |
| PMOS | 6.325 | 0.6 | 2.9 | 5 | 3.121e-7 / 3.117e-7 | 4.352e-10 / 3.748e-10 | no, gds +16.1% |
| NMOS | 6.325 | 0.6 | 2.9 | 5 | 1.150e-6 / 1.151e-6 | 1.244e-8 / 1.412e-8 | no, gds -11.9% |
| PMOS | 15.49 | 0.6 | 1.425 | 24 | 8.957e-10 / 9.281e-10 | 1.034e-12 / 1.081e-12 | no, ID -3.5% |
| NMOS | 15.49 | 0.6 | 1.425 | 24 | 3.940e-9 / 3.958e-9 | 2.763e-11 / 2.802e-11 | yes |

gm follows ID/W at a fixed gm/ID, so its error equals that of the current. The first two misses lie between the VDS nodes 2.5 and 3.3 V, where gds rises steeply. The third lies near the weak-inversion plateau of gm/ID, where a small error in gm/ID moves ID/W by much more.

At a fixed VGS of 0.6, 0.7 and 0.8 V, the current of the hv PMOS (L = 1 um, VDS = 1.2 V) interpolated across the VSB nodes to VSB = 0.2 V is 2.211e-9, 2.279e-8 and 1.532e-7 A/um, against 2.319e-9, 2.650e-8 and 1.613e-7 A/um from ngspice (-4.7%, -14.0%, -5.0%). The lookup at a given VGS therefore takes VSB on a node only.
