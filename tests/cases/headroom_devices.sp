alpf headroom of each device from its own reported VSD and VDSAT
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=3.3
.include ../../../build/netlist/alpf.spice
.include stage.inc
.include sensor.inc

.control
set num_threads=1
set numdgt=10
op
let m3_v = @n.xdut.xm3.nsg13_hv_pmos[vds] - @n.xdut.xm3.nsg13_hv_pmos[vdss]
let m3c_v = @n.xdut.xm3c.nsg13_hv_pmos[vds] - @n.xdut.xm3c.nsg13_hv_pmos[vdss]
let m4_v = @n.xdut.xm4.nsg13_hv_pmos[vds] - @n.xdut.xm4.nsg13_hv_pmos[vdss]
let m4c_v = @n.xdut.xm4c.nsg13_hv_pmos[vds] - @n.xdut.xm4c.nsg13_hv_pmos[vdss]
let m5_v = @n.xdut.xm5.nsg13_hv_pmos[vds] - @n.xdut.xm5.nsg13_hv_pmos[vdss]
let m6_v = @n.xdut.xm6.nsg13_hv_pmos[vds] - @n.xdut.xm6.nsg13_hv_pmos[vdss]
let m7_v = @n.xdut.xm7.nsg13_hv_pmos[vds] - @n.xdut.xm7.nsg13_hv_pmos[vdss]
let m8_v = @n.xdut.xm8.nsg13_hv_pmos[vds] - @n.xdut.xm8.nsg13_hv_pmos[vdss]
print m3_v m3c_v m4_v m4c_v m5_v m6_v m7_v m8_v
let m7_vsd = @n.xdut.xm7.nsg13_hv_pmos[vds]
let m8_vsd = @n.xdut.xm8.nsg13_hv_pmos[vds]
print m7_vsd m8_vsd
.endc
.end
