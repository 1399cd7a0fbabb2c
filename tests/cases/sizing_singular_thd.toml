# written by binsize size alpf --seed 1 at commit b952ded for its THD calibration; the thd bench
# at ss_hot_rc_low met a singular matrix at outp
stage = "alpf"
about = "a sizing on which a bench met a singular matrix"

[bias]
ibias_ua = 1.0
follower_ua = 4.0
tail_ua = 9.5
vin_dc_v = 0.476

# MR
[mos.reference]
w_um = 3.84
l_um = 7.92
fingers = 1
units = 2

# MRC
[mos.reference_cascode]
w_um = 12.84
l_um = 1.1
fingers = 2
units = 2

# M1, M2
[mos.follower]
w_um = 416.22
l_um = 0.94
fingers = 42
units = 1

# M3, M4
[mos.follower_source]
w_um = 3.84
l_um = 7.92
fingers = 1
units = 8

# M3C, M4C
[mos.follower_cascode]
w_um = 12.84
l_um = 1.1
fingers = 2
units = 8

# M5, M6
[mos.pair]
w_um = 372.4
l_um = 3.41
fingers = 38
units = 1

# M7
[mos.tail_source]
w_um = 3.84
l_um = 7.92
fingers = 1
units = 19

# M8
[mos.tail_cascode]
w_um = 12.84
l_um = 1.1
fingers = 2
units = 19

# R1, R2 (Rs)
[rppd.degeneration]
w_um = 1.0
l_um = 71.05

# R3, R4 (RL)
[rppd.load]
w_um = 1.0
l_um = 366.96

# R5
[rppd.bias]
w_um = 0.5
l_um = 577.0

# RSR, RS3, RS4, RS7
[rppd.mirror_source]
w_um = 0.5
l_um = 451.05

# C1 (CL)
[cmim.pole]
w_um = 57.1
l_um = 57.1

# the model's figures of this sizing, for reading; nothing is read back from them
[predicted]
