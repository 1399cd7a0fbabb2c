# test input of the layout-area estimate, written from blocks/alpf/sizing.toml with a 0.25 uA mirror unit in
# place of 0.5 uA: every mirror and cascode class has twice the units at half the finger width, rounded up onto
# the 10 nm grid (2.19 to 1.10 um, 2.07 to 1.04 um); the currents and every other size are those of the
# committed sizing, and its predicted figures are left out because they were never computed for this one
stage = "alpf"
about = "committed sizing with a 0.25 uA mirror unit: MR, M3, M4, M7 at 1.10/8.93 um and MRC, M3C, M4C, M8 at 1.04/1.07 um in 4, 14, 14, 46 units"

[bias]
ibias_ua = 1.0
follower_ua = 3.5
tail_ua = 11.5
vin_dc_v = 0.205

# MR
[mos.reference]
w_um = 1.1
l_um = 8.93
fingers = 1
units = 4

# MRC
[mos.reference_cascode]
w_um = 1.04
l_um = 1.07
fingers = 1
units = 4

# M1, M2
[mos.follower]
w_um = 403.44
l_um = 0.94
fingers = 41
units = 1

# M3, M4
[mos.follower_source]
w_um = 1.1
l_um = 8.93
fingers = 1
units = 14

# M3C, M4C
[mos.follower_cascode]
w_um = 1.04
l_um = 1.07
fingers = 1
units = 14

# M5, M6
[mos.pair]
w_um = 582.6
l_um = 3.59
fingers = 60
units = 1

# M7
[mos.tail_source]
w_um = 1.1
l_um = 8.93
fingers = 1
units = 46

# M8
[mos.tail_cascode]
w_um = 1.04
l_um = 1.07
fingers = 1
units = 46

# R1, R2 (Rs)
[rppd.degeneration]
w_um = 1.0
l_um = 61.48

# R3, R4 (RL)
[rppd.load]
w_um = 1.0
l_um = 308.92

# R5
[rppd.bias]
w_um = 0.5
l_um = 577.0

# RSR, RS3, RS4, RS7
[rppd.mirror_source]
w_um = 0.5
l_um = 885.88

# C1 (CL)
[cmim.pole]
w_um = 49.0
l_um = 49.0
