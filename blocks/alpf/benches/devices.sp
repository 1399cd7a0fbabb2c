alpf device operating points and branch currents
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

* gm/ID of a follower and a pair device
let follower_gm_id = @n.xdut.xm1.nsg13_hv_pmos[gm] / abs(@n.xdut.xm1.nsg13_hv_pmos[ids])
let pair_gm_us = @n.xdut.xm5.nsg13_hv_pmos[gm] * 1e6
let pair_gm_id = @n.xdut.xm5.nsg13_hv_pmos[gm] / abs(@n.xdut.xm5.nsg13_hv_pmos[ids])
let follower_gain = @n.xdut.xm1.nsg13_hv_pmos[gm] / (@n.xdut.xm1.nsg13_hv_pmos[gm] + @n.xdut.xm1.nsg13_hv_pmos[gds] + @n.xdut.xm3c.nsg13_hv_pmos[gds])
print follower_gm_id pair_gm_us pair_gm_id follower_gain

* reference branch and output level
let vsg_reference_v = v(vdd) - v(xdut.pg)
let vsg_cascode_v = v(xdut.nr) - v(ibias)
let bias_drop_v = v(xdut.pg) - v(ibias)
let output_v = v(outp)
let mirror_vdsat_v = @n.xdut.xm7.nsg13_hv_pmos[vdss]
print vsg_reference_v vsg_cascode_v bias_drop_v output_v mirror_vdsat_v

* gm of the signal path and the branch currents
let m1_gm = @n.xdut.xm1.nsg13_hv_pmos[gm]
let m2_gm = @n.xdut.xm2.nsg13_hv_pmos[gm]
let m3_gm = @n.xdut.xm3.nsg13_hv_pmos[gm]
let m4_gm = @n.xdut.xm4.nsg13_hv_pmos[gm]
let m5_gm = @n.xdut.xm5.nsg13_hv_pmos[gm]
let m6_gm = @n.xdut.xm6.nsg13_hv_pmos[gm]
let mr_id = abs(@n.xdut.xmr.nsg13_hv_pmos[ids])
let m3_id = abs(@n.xdut.xm3.nsg13_hv_pmos[ids])
let m4_id = abs(@n.xdut.xm4.nsg13_hv_pmos[ids])
let m7_id = abs(@n.xdut.xm7.nsg13_hv_pmos[ids])
let idd = -i(vdd)
print m1_gm m2_gm m3_gm m4_gm m5_gm m6_gm mr_id m3_id m4_id m7_id idd
.endc
.end
