alpf differential gain and bandwidth
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=3.3
.include ../../../build/netlist/alpf.spice
.include stage.inc
.include sensor.inc

.control
set num_threads=1
ac dec 20 10 10meg
let gain_db = db((v(outp) - v(outn))/(v(inp) - v(inn)))
meas ac gain_1k_db find gain_db at=1k
meas ac gain_min_db min gain_db from=100 to=10k
meas ac gain_max_db max gain_db from=100 to=10k
let corner_db = gain_1k_db - 3
meas ac bw_hz when gain_db=corner_db fall=1 from=1k
.endc
.end
