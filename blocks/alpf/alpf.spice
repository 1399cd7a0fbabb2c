* alpf active low-pass input stage, first cut from a hand calculation
* sizes and their hand calculation are in the alpf datasheet
.subckt alpf inp inn outp outn ibias vdd vss

* bias reference with a low-voltage cascode
* mr's gate sits on its cascode's drain, and r5 drops the cascode gates
* 0.3 V below it, so the mirror devices keep about 0.45 V across them
xmr nr pg vdd vdd sg13_hv_pmos w=4u l=10u ng=1 m=1
xmrc pg ibias nr vdd sg13_hv_pmos w=5u l=1u ng=1 m=1
xr5 pg ibias vss rppd w=0.5u l=577u

* follower current sources
xm3 n3 pg vdd vdd sg13_hv_pmos w=4u l=10u ng=1 m=4
xm3c fp ibias n3 vdd sg13_hv_pmos w=5u l=1u ng=1 m=4
xm4 n4 pg vdd vdd sg13_hv_pmos w=4u l=10u ng=1 m=4
xm4c fn ibias n4 vdd sg13_hv_pmos w=5u l=1u ng=1 m=4

* source followers, each in its own well
xm1 vss inp fp fp sg13_hv_pmos w=400u l=1.5u ng=20 m=1
xm2 vss inn fn fn sg13_hv_pmos w=400u l=1.5u ng=20 m=1

* tail source
xm7 n7 pg vdd vdd sg13_hv_pmos w=4u l=10u ng=1 m=8
xm8 tail ibias n7 vdd sg13_hv_pmos w=5u l=1u ng=1 m=8

* degenerated pair, each device in its own well
xr1 tail sp vss rppd w=1u l=76.9u
xr2 tail sn vss rppd w=1u l=76.9u
xm5 outn fp sp sp sg13_hv_pmos w=200u l=2u ng=10 m=1
xm6 outp fn sn sn sg13_hv_pmos w=200u l=2u ng=10 m=1

* loads and the differential pole
xr3 outp vss vss rppd w=1u l=400u
xr4 outn vss vss rppd w=1u l=400u
xc1 outp outn cap_cmim w=70u l=70u
.ends alpf
