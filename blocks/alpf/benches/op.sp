alpf operating point
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=3.3
.include ../alpf.spice
.include stage.inc

.control
set num_threads=1
op
let idd_ua = -i(vdd)*1e6
print idd_ua

* tail cascode and source drops, from node voltages so that extracted netlists serve too
let vsd_tail_source_v = v(vdd) - v(xdut.n7)
let vsd_tail_cascode_v = v(xdut.n7) - v(xdut.tail)
print vsd_tail_source_v vsd_tail_cascode_v
.endc
.end
