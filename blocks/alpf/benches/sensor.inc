* sensor mimic: 2 pF per side, 1 Tohm bias resistors to vin_dc, vsig split into halves

vcm cm 0 dc {vin_dc}
vsig sig 0 dc 0 ac {sig_ac}
esp sensp cm sig 0 0.5
esn sensn cm sig 0 -0.5
cmp sensp inp 2p
cmn sensn inn 2p
rbp inp cm 1T
rbn inn cm 1T
