* hv nmos primitive, two fingers of 5 um
.subckt prim_hvnmos d g s b
XM1 d g s b sg13_hv_nmos w=10u l=1u ng=2
.ends
