* ALCUB model: operating points of the buffer in buffer mode
.include benches/fixture.inc
.param vin=0.75

xdut vdd 0 vin vcm vout iref cal az phb deten t5 t4 t3 t2 t1 t0 dout range hold alcub
rphb phb low 1k

vvcm vcm_source 0 0.75
rvcm vcm_source vcm 1k
vvin vin_source 0 {vin}
rvin vin_source vin 1k

* start the operating point at the buffer's level
.nodeset v(vout)={vin} v(xdut.outa)={vin} v(xdut.inp)={vin} v(xdut.inn)={vin}
