* stand-in for alpf: buffered inputs into a lead network (3k with 100 nF across it, over 1k with
* 10 nF across it), then a second buffer and 1k with 1 nF, so the gain rises from 100 Hz to 10 kHz
.subckt alpf inp inn outp outn ibias vdd vss
ep ap vss inp vss 1
en an vss inn vss 1
r1 ap mp 3k
c1 ap mp 100n
r2 mp vss 1k
c2 mp vss 10n
r3 an mn 3k
c3 an mn 100n
r4 mn vss 1k
c4 mn vss 10n
eop bp vss mp vss 1
eon bn vss mn vss 1
r5 bp outp 1k
c5 outp vss 1n
r6 bn outn 1k
c6 outn vss 1n
rbias vdd ibias 1meg
.ends alpf
