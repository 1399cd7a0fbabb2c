* stand-in for alpf: each pin into a 100k/100k divider to vss, a linear stage for the thd bench
.subckt alpf inp inn outp outn ibias vdd vss
rpa inp outp 100k
rpb outp vss 100k
rna inn outn 100k
rnb outn vss 100k
rbias vdd ibias 1meg
.ends alpf
