# the first cut with CL of 30 x 30 um, so that the benches' 1 pF loads are a quarter of the output capacitance
stage = "alpf"
about = "first cut with a small CL"

[bias]
ibias_ua = 1.0
follower_ua = 4.0
tail_ua = 8.0
vin_dc_v = 0.3

# MR
[mos.reference]
w_um = 4.0
l_um = 10.0
fingers = 1
units = 1

# MRC
[mos.reference_cascode]
w_um = 5.0
l_um = 1.0
fingers = 1
units = 1

# M1, M2
[mos.follower]
w_um = 400.0
l_um = 1.5
fingers = 20
units = 1

# M3, M4
[mos.follower_source]
w_um = 4.0
l_um = 10.0
fingers = 1
units = 4

# M3C, M4C
[mos.follower_cascode]
w_um = 5.0
l_um = 1.0
fingers = 1
units = 4

# M5, M6
[mos.pair]
w_um = 200.0
l_um = 2.0
fingers = 10
units = 1

# M7
[mos.tail_source]
w_um = 4.0
l_um = 10.0
fingers = 1
units = 8

# M8
[mos.tail_cascode]
w_um = 5.0
l_um = 1.0
fingers = 1
units = 8

# R1, R2 (Rs)
[rppd.degeneration]
w_um = 1.0
l_um = 76.9

# R3, R4 (RL)
[rppd.load]
w_um = 1.0
l_um = 400.0

# R5, drops the cascode gates below the reference gate
[rppd.bias]
w_um = 0.5
l_um = 577.0

# C1 (CL), between the outputs
[cmim.pole]
w_um = 30.0
l_um = 30.0
