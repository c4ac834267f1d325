* ALCUB power in buffer mode, bias and reference included
.include cells/alcub.spice

vdd vdd 0 {vdd}

* reference current with its source's own leakage path
iref vdd iref 0.5u
rshunt vdd iref 100meg

* input and common mode at mid-range
vvin vin_src 0 0.75
rvin vin_src vin 1k
vvcm vcm_src 0 0.75
rvcm vcm_src vcm 1k

* logic after calibration: code 100000, detector off
rcal cal 0 1k
raz az 0 1k
rphb phb 0 1k
rdeten deten 0 1k
rt5 t5 vdd 1k
rt4 t4 0 1k
rt3 t3 0 1k
rt2 t2 0 1k
rt1 t1 0 1k
rt0 t0 0 1k

xdut vdd 0 vin vcm vout iref cal az phb deten t5 t4 t3 t2 t1 t0 dout alcub
cload vout 0 100p

.control
save vdd#branch vdd vout
tran 0.5u 300u
meas tran isupply avg i(vdd) from=200u to=300u
meas tran vsupply avg v(vdd) from=200u to=300u
let power_uw = -isupply * vsupply * 1e6
print power_uw
.endc
