* stand-in for alpf: the resistor stand-in with its ibias pin held near 1e15 V, the false operating
* point that one sizing of the hand study reached at tt without a warning
.subckt alpf inp inn outp outn ibias vdd vss
ra vdd n7 110k
rb n7 tail 110k
rc tail vss 110k
vfalse ibias vss 1e15
rp inp vss 1g
rn inn vss 1g
rop outp vss 1meg
ron outn vss 1meg
.ends alpf
