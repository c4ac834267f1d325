* ALCUB power in buffer mode, bias and reference included
.include cells/alcub.spice
.include benches/fixture.inc

xdut vdd 0 vin vcm vout iref cal az phb deten t5 t4 t3 t2 t1 t0 dout range hold alcub
rphb phb low 1k

* input and common mode at mid-range
vvin vin_source 0 0.75
rvin vin_source vin 1k
vvcm vcm_source 0 0.75
rvcm vcm_source vcm 1k

.control
save vdd#branch vdd vout
tran 0.5u 300u
meas tran isupply avg i(vdd) from=200u to=300u
meas tran vsupply avg v(vdd) from=200u to=300u
let power_uw = -isupply * vsupply * 1e6
let supply_ua = -isupply * 1e6
print power_uw supply_ua
.endc
.end
