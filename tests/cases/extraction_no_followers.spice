* alpf, a hand-written extraction whose inputs reach no gate
.subckt alpf inp inn outp outn ibias vdd vss
X0 sp__w_3t1 fp__w_1t5 outn__label3xt2 sp__w_3t1 sg13_hv_pmos w=9.71u l=3.59u pre_layout=0
X1 inp__label0xt0 pg__a_1t1 vdd vdd sg13_hv_pmos w=2.19u l=8.93u pre_layout=0
Cw0 inp__label0xt0 vss 1.5e-14
.ends alpf
