alpf harmonic distortion at 1 kHz, 100 mVpp differential at the pins
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=3.3
.include ../../../build/netlist/alpf.spice
.include stage.inc

vinp inp 0 dc {vin_dc} sin({vin_dc} 25m 1k)
vinn inn 0 dc {vin_dc} sin({vin_dc} -25m 1k)

* tight tolerances and a 0.5 us step cap keep the numerical floor far below the harmonics; on the
* extracted stage 1e-9 V and 1e-15 A held the run near 5 ns for minutes, so 1e-8 V and 1e-14 A
.option reltol=1e-6 vntol=1e-8 abstol=1e-14

* KLU runs the transient of the extracted stage, thousands of RC nodes, about six times faster than
* Sparse 1.3; ngspice's noise analysis does not run with it, so only this bench takes it
.option klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.5u 3m 0 0.5u
let vout = v(outp) - v(outn)
wrdata thd.dat vout
.endc
.end
