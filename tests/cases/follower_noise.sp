hv PMOS follower 400/1.5 um at 4 uA, bulk on source
.lib cornerMOShv.lib mos_tt
.temp 27
xm 0 g s s sg13_hv_pmos w=400u l=1.5u ng=40
ibias vdd s 4u
vdd vdd 0 3.3
{gate}
.control
op
let vsg = v(s) - v(g)
let vsd = v(s)
let gm = @n.xm.nsg13_hv_pmos[gm]
print vsg vsd gm
noise v(s) vsig dec 50 100 10k
let vn2 = noise2.inoise_total^2
print vn2
.endc
.end
