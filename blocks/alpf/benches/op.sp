alpf operating point
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=3.3
.include ../../../build/netlist/alpf.spice
.include stage.inc
.include sensor.inc

.control
set num_threads=1
op
let idd_ua = -i(vdd)*1e6
let ibias_v = v(ibias)
print idd_ua ibias_v

* drops and headroom (VSD less VDSAT) of the pair and of the tail and follower current sources,
* from each device's own VDS, because a source resistor in the gate line sits between vdd and
* the mirror devices
let vsd_tail_source_v = @n.xdut.xm7.nsg13_hv_pmos[vds]
let vsd_tail_cascode_v = @n.xdut.xm8.nsg13_hv_pmos[vds]
print vsd_tail_source_v vsd_tail_cascode_v
let pair = vector(2)
let pair[0] = @n.xdut.xm5.nsg13_hv_pmos[vds] - @n.xdut.xm5.nsg13_hv_pmos[vdss]
let pair[1] = @n.xdut.xm6.nsg13_hv_pmos[vds] - @n.xdut.xm6.nsg13_hv_pmos[vdss]
let tail = vector(2)
let tail[0] = vsd_tail_source_v - @n.xdut.xm7.nsg13_hv_pmos[vdss]
let tail[1] = vsd_tail_cascode_v - @n.xdut.xm8.nsg13_hv_pmos[vdss]
let sources = vector(4)
let sources[0] = @n.xdut.xm3.nsg13_hv_pmos[vds] - @n.xdut.xm3.nsg13_hv_pmos[vdss]
let sources[1] = @n.xdut.xm3c.nsg13_hv_pmos[vds] - @n.xdut.xm3c.nsg13_hv_pmos[vdss]
let sources[2] = @n.xdut.xm4.nsg13_hv_pmos[vds] - @n.xdut.xm4.nsg13_hv_pmos[vdss]
let sources[3] = @n.xdut.xm4c.nsg13_hv_pmos[vds] - @n.xdut.xm4c.nsg13_hv_pmos[vdss]
let pair_headroom_v = vecmin(pair)
let tail_headroom_v = vecmin(tail)
let follower_source_headroom_v = vecmin(sources)
print pair_headroom_v tail_headroom_v follower_source_headroom_v
.endc
.end
