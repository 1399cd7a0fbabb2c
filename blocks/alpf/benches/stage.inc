* sensor mimic, supply, bias and load shared by the alpf benches

.param vin_dc=0.3 ibias_dc=1u sig_ac=1 vdd_ac=0

* supply and bias
vdd vdd 0 dc {vdd} ac {vdd_ac}
ibias ibias 0 dc {ibias_dc}

* sensor: 2 pF per side, 1 Tohm bias resistors to vin_dc, vsig split into halves
vcm cm 0 dc {vin_dc}
vsig sig 0 dc 0 ac {sig_ac}
esp sensp cm sig 0 0.5
esn sensn cm sig 0 -0.5
cmp sensp inp 2p
cmn sensn inn 2p
rbp inp cm 1T
rbn inn cm 1T

* stage and load
xdut inp inn outp outn ibias vdd 0 alpf
clp outp 0 1p
cln outn 0 1p
