* stand-in for alpf: each pin through 100k to an output with 100k and 1 pF to vss, so the benches'
* 1 pF loads halve the pole
.subckt alpf inp inn outp outn ibias vdd vss
rpa inp outp 100k
rpb outp vss 100k
cpo outp vss 1p
rna inn outn 100k
rnb outn vss 100k
cno outn vss 1p
rbias vdd ibias 1meg
.ends alpf
