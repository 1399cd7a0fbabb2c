alpf input capacitance with the pins driven differentially
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=3.3
.include ../../../build/netlist/alpf.spice
.include stage.inc

vinp inp 0 dc {vin_dc} ac 0.5
vinn inn 0 dc {vin_dc} ac 0.5 180

.control
set num_threads=1

* capacitance seen by each source, Im(I/V) over 2 pi f, with I flowing into the pin
ac lin 1 1k 1k
let cinp = imag(-i(vinp) / v(inp)) / (2 * pi * real(frequency))
let cinn = imag(-i(vinn) / v(inn)) / (2 * pi * real(frequency))
ac lin 1 10k 10k
let cinp = imag(-i(vinp) / v(inp)) / (2 * pi * real(frequency))
let cinn = imag(-i(vinn) / v(inn)) / (2 * pi * real(frequency))

let four = vector(4)
let four[0] = ac1.cinp
let four[1] = ac1.cinn
let four[2] = cinp
let four[3] = cinn
let cin_pf = vecmax(four) * 1e12
print cin_pf
.endc
.end
