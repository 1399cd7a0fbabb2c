alpf noise contributions of every device at 1 kHz
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=3.3
.include ../../../build/netlist/alpf.spice
.include stage.inc
.include sensor.inc

* every vector of the spectrum is printed, each device's output density under its own name
.control
set num_threads=1
noise v(outp,outn) vsig lin 1 1k 1k 1
setplot noise1
print all
.endc
.end
