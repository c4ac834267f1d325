* ALCUB drift bench, code search: calibration phase A at each trial code, by operating points
.include cells/alcub.spice
.include benches/fixture.inc

xdut vdd 0 vin vcm vout iref cal az phb deten t5 t4 t3 t2 t1 t0 dout range hold alcub
rphb phb 0 1k

vvin vin_source 0 0.75
rvin vin_source vin 1k
vvcm vcm_source 0 0.75
rvcm vcm_source vcm 1k

.nodeset v(vout)=0.75 v(xdut.outa)=0.75 v(xdut.inp)=0.75 v(xdut.inn)=0.75
