* stand-in for alpf: buffered inputs into 3k/1k dividers with 10 nF, gain 1/4 and a pole at 21.2 kHz
.subckt alpf inp inn outp outn ibias vdd vss
ep ap vss inp vss 1
en an vss inn vss 1
r1 ap outp 3k
r2 outp vss 1k
c1 outp vss 10n
r3 an outn 3k
r4 outn vss 1k
c2 outn vss 10n
rbias vdd ibias 1meg
.ends alpf
