* stand-in for alpf: a differential gain of 3 from the pins and 6 mV at the output, so 2 mV at
* the input
.param standin_offset=6m
.subckt alpf inp inn outp outn ibias vdd vss
bp outp vss v = 1.5 * (v(inp) - v(inn)) + standin_offset / 2
bn outn vss v = -1.5 * (v(inp) - v(inn)) - standin_offset / 2
rbias vdd ibias 1meg
.ends alpf
