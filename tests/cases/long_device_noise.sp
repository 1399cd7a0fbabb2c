hv PMOS 10/20 um in weak inversion, drain current noise at every decade
.lib cornerMOShv.lib mos_tt
.temp 27
xm d g 0 0 sg13_hv_pmos w=10u l=20u ng=2
vd dd 0 -1.65
vm dd d 0
vg g 0 dc -0.5333 ac 1
hout out 0 vm 1
.control
op
let ft = @n.xm.nsg13_hv_pmos[fug]
let sid = @n.xm.nsg13_hv_pmos[sid]
let sfl = @n.xm.nsg13_hv_pmos[sfl]
print ft sid sfl
noise v(out) vg dec 1 1 1e6
let s0 = noise1.onoise_spectrum[0]^2
let s1 = noise1.onoise_spectrum[1]^2
let s2 = noise1.onoise_spectrum[2]^2
let s3 = noise1.onoise_spectrum[3]^2
let s4 = noise1.onoise_spectrum[4]^2
let s5 = noise1.onoise_spectrum[5]^2
let s6 = noise1.onoise_spectrum[6]^2
print s0 s1 s2 s3 s4 s5 s6
.endc
.end
