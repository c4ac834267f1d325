* ALCUB model: input noise spectrum of the buffer at VCM
.include benches/fixture.inc

xdut vdd 0 vin vcm vout iref cal az phb deten t5 t4 t3 t2 t1 t0 dout range hold alcub
rphb phb low 1k

vvcm vcm_source 0 0.75
rvcm vcm_source vcm 1k
vvin vin_source 0 0.75 ac 1
rvin vin_source vin 1k

.nodeset v(vout)=0.75 v(xdut.outa)=0.75 v(xdut.inp)=0.75 v(xdut.inn)=0.75

.control
noise v(vout) vvin dec 20 10 10meg
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata model_noise.dat inoise_spectrum
.endc
.end
