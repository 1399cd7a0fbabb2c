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

* the pole again without the 1 pF loads, which a lighter V-I stage would leave
alter clp 0
alter cln 0
ac dec 20 10 10meg
let unloaded_db = db((v(outp) - v(outn))/(v(inp) - v(inn)))
meas ac unloaded_1k_db find unloaded_db at=1k
let unloaded_corner_db = unloaded_1k_db - 3
meas ac bw_unloaded_hz when unloaded_db=unloaded_corner_db fall=1 from=1k
.endc
.end
