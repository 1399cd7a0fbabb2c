* stand-in for alpf: a differential gain of 3 from the pins, and supply gains of +0.01 to outp
* and -0.003 to outn, so 20 log10(3 / 0.013) = 47.26 dB
.subckt alpf inp inn outp outn ibias vdd vss
bp outp vss v = 1.5 * (v(inp) - v(inn)) + 0.01 * v(vdd)
bn outn vss v = -1.5 * (v(inp) - v(inn)) - 0.003 * v(vdd)
rbias vdd ibias 1meg
.ends alpf
