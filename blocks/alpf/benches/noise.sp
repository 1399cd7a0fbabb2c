alpf input-referred noise from the sensor
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=3.3
.include ../../../build/netlist/alpf.spice
.include stage.inc
.include sensor.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* integrated input noise, referred to the differential sensor source
noise v(outp,outn) vsig dec 50 100 10k 1
let vn_uvrms = inoise_total * 1e6
print vn_uvrms
setplot previous
wrdata noise_density.dat inoise_spectrum

* spot value on its own point, so that no grid index is assumed
noise v(outp,outn) vsig lin 1 1k 1k
let vn_1k_nv = inoise_spectrum * 1e9
print vn_1k_nv
.endc
.end
