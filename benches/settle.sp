* ALCUB settling of 0.3 V steps in buffer mode
.include cells/alcub.spice
.include benches/fixture.inc

xdut vdd 0 vin vcm vout iref cal az phb deten t5 t4 t3 t2 t1 t0 dout range hold alcub
rphb phb low 1k

* inputs
vvcm vcm_source 0 0.75
rvcm vcm_source vcm 1k
vvin vin_source 0 pwl(0 0.6 30u 0.6 30.1u 0.9 130u 0.9 130.1u 0.6 230u 0.6)
rvin vin_source vin 1k

* At ss_cold the operating point needs a start near the buffer's level
.nodeset v(vout)=0.6 v(xdut.outa)=0.6 v(xdut.inp)=0.6 v(xdut.inn)=0.6

.control
save v(vin) v(vout)
tran 0.1u 230u 0 0.2u
set wr_singlescale
set wr_vecnames
wrdata settle.dat v(vin) v(vout)
.endc
.end
