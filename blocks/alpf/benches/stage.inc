* supply, bias, stage and load shared by the alpf benches

* vin_dc and the bias current of the sizing
.include sizing.inc
.param sig_ac=1 vdd_ac=0

* supply and bias
vdd vdd 0 dc {vdd} ac {vdd_ac}
ibias ibias 0 dc {ibias_dc}

* one sizing converged at tt to v(ibias) near 1e15 V with no warning, so the solver starts near
* the reference's own level and op prints the node; two others met a singular matrix at the
* first step from 0 V on the outputs, which start near their level of about 0.4 V
.nodeset v(ibias)={vdd-1.8} v(outp)=0.4 v(outn)=0.4
.option reltol=1e-5 vntol=1e-8

* the extracted netlist orders its rc nodes differently from one extraction to the next, and two
* orders sent Newton from the start to a singular matrix or, with KLU, to v(ibias) near -43 V at
* ss_cold, where gmin stepping found the stage's own point, so every operating point starts there
.option noopiter

* stage and load
xdut inp inn outp outn ibias vdd 0 alpf
clp outp 0 1p
cln outn 0 1p
