# gm/ID tables

The archives in this folder are generated files. They were written by

```
binsize characterise -j 8
```

from the models of the IHP SG13G2 kit under `PDK_ROOT` and ngspice, and `make tables` runs the same command. Each archive holds one device at one corner and records the command, the kit version (with a digest of the hv MOS model files) and the ngspice version that made it. CI simulates one length of each device at tt again and compares it with these archives within 0.5% (`tests/test_characterise.py`). The whole set is not rebuilt in CI.

| File | Device | Corner | Temperature (C) |
|---|---|---|---|
| `sg13_hv_<n or p>mos_tt.npz` | sg13_hv_nmos, sg13_hv_pmos | mos_tt | 27 |
| `sg13_hv_<n or p>mos_ss_cold.npz` | | mos_ss | -40 |
| `sg13_hv_<n or p>mos_ss_hot.npz` | | mos_ss | 85 |
| `sg13_hv_<n or p>mos_ff_cold.npz` | | mos_ff | -40 |
| `sg13_hv_<n or p>mos_ff_hot.npz` | | mos_ff | 85 |

## Contents

Every quantity is stored in float32 per um of width, from a device of W = 10 um in two fingers, over the axes `l` (um), `vsb`, `vds` and its own VGS axis `vgs_<quantity>` (V). Voltages are magnitudes for both devices.

| Key | Unit | Source |
|---|---|---|
| `id`, `gm`, `gds`, `gmb` | A/um, S/um | PSP103 operating point |
| `vth`, `vdsat` | V | PSP103 operating point |
| `cgg`, `cgs`, `cgd`, `cgb` | F/um | AC gate currents at 1 MHz with one terminal driven, overlap included; `cgs` = `cgg` - `cgd` - `cgb` |
| `sid_1hz`, `sid_1khz`, `sid_1mhz` | A2/Hz/um | `.noise` of the drain current through a current-controlled voltage source, gate and drain on ideal sources |
| `sid_op`, `sfl_op` | A2/Hz/um | PSP103 operating-point thermal noise and flicker noise at 1 Hz |
| `thermal`, `flicker` | A2/Hz/um | thermal density and flicker density at 1 Hz, fitted to the `.noise` values of every decade from 1 Hz to 1 MHz as thermal + flicker/f^`flicker_exponent` + rise f^2 |
| `vn2_float` | V2 | input-referred noise from 100 Hz to 10 kHz with the gate fed through 2 pF and a noiseless 1 Tohm, source on an ideal current source, bulk on the source, at W = 10 um and not per um, on a VGS axis of 0.1 V |

The sweeps run VGS from 0 to 3.3 V in 25 mV steps. Each quantity keeps only the VGS points that its interpolation needs: the kept points rebuild every dropped point within 1% (`tolerance`) by PCHIP along VGS, in a logarithmic domain for every quantity but `vth`, `vdsat` and the capacitances. Points where ID/W is below `minimum_id` (1e-11 A/um) are not held to the tolerance, and the lookup refuses them. `floors` gives the scale below which a quantity that changes sign (gm and gmb of a device that is off) is interpolated linearly,.

`flicker_exponent` is the median, over the points where ID/W is at least `minimum_id`, of the exponent that the values at 1 Hz, 1 kHz and 1 MHz give exactly. The thermal density is not the 1 MHz value, because that value carries the flicker tail where the flicker corner is high, and the noise that rises above fT in a long device in weak inversion. The lookup in `binsize/lookup.py` reads these archives.
