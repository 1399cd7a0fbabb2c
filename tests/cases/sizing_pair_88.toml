# blocks/alpf/sizing.toml with the pair at 88 fingers of the same 9.98 um (878.24 um), which split into two equal halves
stage = "alpf"
about = "the committed sizing with the pair at 88 fingers, for the layout"

[bias]
ibias_ua = 1.0
follower_ua = 4.0
tail_ua = 10.5
vin_dc_v = 0.231

# MR
[mos.reference]
w_um = 1.76
l_um = 9.86
fingers = 1
units = 2

# MRC
[mos.reference_cascode]
w_um = 4.35
l_um = 0.48
fingers = 1
units = 2

# M1, M2
[mos.follower]
w_um = 426.56
l_um = 0.91
fingers = 43
units = 1

# M3, M4
[mos.follower_source]
w_um = 1.76
l_um = 9.86
fingers = 1
units = 8

# M3C, M4C
[mos.follower_cascode]
w_um = 4.35
l_um = 0.48
fingers = 1
units = 8

# M5, M6
[mos.pair]
w_um = 878.24
l_um = 2.87
fingers = 88
units = 1

# M7
[mos.tail_source]
w_um = 1.76
l_um = 9.86
fingers = 1
units = 21

# M8
[mos.tail_cascode]
w_um = 4.35
l_um = 0.48
fingers = 1
units = 21

# R1, R2 (Rs)
[rppd.degeneration]
w_um = 1.0
l_um = 76.74

# R3, R4 (RL)
[rppd.load]
w_um = 1.0
l_um = 346.62

# R5
[rppd.bias]
w_um = 0.5
l_um = 577.0

# RSR, RS3, RS4, RS7
[rppd.mirror_source]
w_um = 0.5
l_um = 468.61

# C1 (CL)
[cmim.pole]
w_um = 42.1
l_um = 42.1
