* stand-in for alpf: three 110k in series across the supply through the tail nodes, and 1 uA
* of bias through 1 Mohm, so 11 uA and 1.1 V per resistor at 3.3 V
.subckt alpf inp inn outp outn ibias vdd vss
ra vdd n7 110k
rb n7 tail 110k
rc tail vss 110k
rbias vdd ibias 1meg
rp inp vss 1g
rn inn vss 1g
rop outp vss 1meg
ron outn vss 1meg
.ends alpf
