# written by binsize size alpf --seed 2 at commit 6d1d887 for the trim of RL (attempt 3 of
# reports/alpf/noise_attempts.md); the ac bench at tt met a singular matrix at xdut.sn
# its pair of 41 fingers is drawn as 42 of the same total width, the even count that the layout needs
stage = "alpf"
about = "a sizing on which a bench met a singular matrix"

[bias]
ibias_ua = 1.0
follower_ua = 3.5
tail_ua = 10.5
vin_dc_v = 0.552

# MR
[mos.reference]
w_um = 5.85
l_um = 3.87
fingers = 1
units = 2

# MRC
[mos.reference_cascode]
w_um = 9.18
l_um = 0.59
fingers = 1
units = 2

# M1, M2
[mos.follower]
w_um = 339.32
l_um = 0.97
fingers = 34
units = 1

# M3, M4
[mos.follower_source]
w_um = 5.85
l_um = 3.87
fingers = 1
units = 7

# M3C, M4C
[mos.follower_cascode]
w_um = 9.18
l_um = 0.59
fingers = 1
units = 7

# M5, M6
[mos.pair]
w_um = 401.8
l_um = 3.3
fingers = 42
units = 1

# M7
[mos.tail_source]
w_um = 5.85
l_um = 3.87
fingers = 1
units = 21

# M8
[mos.tail_cascode]
w_um = 9.18
l_um = 0.59
fingers = 1
units = 21

# R1, R2 (Rs)
[rppd.degeneration]
w_um = 1.0
l_um = 76.24

# R3, R4 (RL)
[rppd.load]
w_um = 1.0
l_um = 364.8

# R5
[rppd.bias]
w_um = 0.5
l_um = 577.0

# RSR, RS3, RS4, RS7
[rppd.mirror_source]
w_um = 0.5
l_um = 316.45

# C1 (CL)
[cmim.pole]
w_um = 57.2
l_um = 57.2

# the model's figures of this sizing, for reading; nothing is read back from them
[predicted]
