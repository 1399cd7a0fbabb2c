* stand-in for alpf: 0.25 pF from inp to vss, and 0.4 pF behind 50 Mohm from inn to vss, whose
* capacitance falls from 0.3997 pF at 1 kHz to 0.155 pF at 10 kHz
.subckt alpf inp inn outp outn ibias vdd vss
cp inp vss 0.25p
rn inn mid 50meg
cn mid vss 0.4p
rop outp vss 1meg
ron outn vss 1meg
rbias vdd ibias 1meg
.ends alpf
