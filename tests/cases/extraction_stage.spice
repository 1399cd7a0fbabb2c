* alpf, a hand-written extraction of three follower fingers, a pair finger and a mirror finger
.subckt alpf inp inn outp outn ibias vdd vss
X0 vss__label6xt1 inp__label0xt0 fp__w_1t2 fp__w_1t0 sg13_hv_pmos ad=1.8p pd=10u as=1.8p ps=10u w=9.84u l=0.94u pre_layout=0
X1 fp__w_1t3 inp fp__w_1t0 fp__w_1t0 sg13_hv_pmos w=9.84u l=0.94u pre_layout=0
X2 vss inn__label1xt0 fn fn__w_2t0 sg13_hv_pmos w=9.84u l=0.94u pre_layout=0
X3 sp__w_3t1 fp__w_1t5 outn__label3xt2 sp__w_3t1 sg13_hv_pmos w=9.71u l=3.59u pre_layout=0
X4 inp__label0xt0 pg__a_1t1 vdd vdd sg13_hv_pmos w=2.19u l=8.93u pre_layout=0
X5 net_n1_53_17_03 net_3_89_1_23 vss rppd l=15.37u w=1u postsim=1
Rw0 inp inp__label0xt0 5.2
Cw0 inp__label0xt0 vss 1.5e-14
Cw1 fp__w_1t2 inp 2e-15
Cw2 inp__a inp__b 9e-15
Cw3 vss inp__c 5e-15
Cw4 fn inn 3e-15
C5 inn__x vss 1f
Cw6 pg__a_1t1 net_n1_53_17_03 0.5f
Cw7 pg__a_1t2 net_3_89_1_23 0.25f
Cw8 pg tail 4f
.ends alpf
