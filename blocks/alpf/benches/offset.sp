alpf input-referred offset of one mismatch sample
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
let vout_dc = v(outp) - v(outn)

* signed differential gain at 1 kHz, input pins to outputs, of the same sample
ac lin 1 1k 1k
let gain = real((v(outp) - v(outn)) / (v(inp) - v(inn)))
let vos_mv = op1.vout_dc / gain * 1e3
print vos_mv
.endc
.end
