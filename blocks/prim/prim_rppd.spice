* prim_rppd: four rppd stripes of 1 x 15 um in series

.subckt prim_rppd a b vss
XR1 a n1 vss rppd w=1u l=15u b=0
XR2 n1 n2 vss rppd w=1u l=15u b=0
XR3 n2 n3 vss rppd w=1u l=15u b=0
XR4 n3 b vss rppd w=1u l=15u b=0
.ends prim_rppd
