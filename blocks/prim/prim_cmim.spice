* prim_cmim: one 50 x 50 um MIM capacitor

.subckt prim_cmim plus minus
XC1 plus minus cap_cmim w=50u l=50u
.ends prim_cmim
