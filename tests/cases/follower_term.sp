hv PMOS follower from the 2 pF sensor, bulk on source, drain on VSS
.lib cornerMOShv.lib {library}
.temp {temperature}
xm 0 g s s sg13_hv_pmos w={width}u l={length}u ng={fingers}
ibias vdd s {current}
vdd vdd 0 3.3

* sensor and its bias
vsig sig 0 dc 0 ac 1
csensor sig g 2p
rbias g bias 1e12 noisy=0
vbias bias 0 0.3

.control
op
let vsg = v(s) - v(g)
let vsd = v(s)
print vsg vsd
noise v(s) vsig dec 50 100 10k
let vn2 = noise2.inoise_total^2
print vn2
.endc
.end
