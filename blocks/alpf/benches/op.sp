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
.endc
.end
