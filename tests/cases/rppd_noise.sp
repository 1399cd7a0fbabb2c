one rppd carrying a DC current, resistance and noise density at 1 Hz, 100 Hz and 10 kHz
.lib cornerRES.lib res_{res}
.temp {temperature}
xr a 0 0 rppd w={width}u l={length}u
ibias 0 a dc {current} ac 1

.control
set num_threads=1
op
let resistance = v(a) / {current}
print resistance
noise v(a) ibias lin 1 1 1
let density_1hz = onoise_spectrum^2
print density_1hz
noise v(a) ibias lin 1 100 100
let density_100hz = onoise_spectrum^2
print density_100hz
noise v(a) ibias lin 1 10k 10k
let density_10khz = onoise_spectrum^2
print density_10khz
.endc
.end
