* hv pmos primitive, four fingers of 20 um
.subckt prim_hvpmos d g s b
XM1 d g s b sg13_hv_pmos w=80u l=1.5u ng=4
.ends
