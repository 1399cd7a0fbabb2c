alpf supply rejection at 1 kHz
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=3.3
.include ../../../build/netlist/alpf.spice
.include stage.inc
.include sensor.inc

.control
set num_threads=1

* supply to each output, inputs at rest
alter vsig acmag = 0
alter vdd acmag = 1
ac lin 1 1k 1k
let supply_gain = abs(v(outp)) + abs(v(outn))

* differential gain of the same deck, input pins to outputs
alter vdd acmag = 0
alter vsig acmag = 1
ac lin 1 1k 1k
let adm = abs(v(outp) - v(outn)) / abs(v(inp) - v(inn))
let psrr_db = 20 * log10(adm / ac1.supply_gain)
print psrr_db
.endc
.end
