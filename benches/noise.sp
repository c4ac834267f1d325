* ALCUB input noise of the unity-gain buffer at VCM
.include cells/alcub.spice
.include benches/fixture.inc

xdut vdd 0 vin vcm vout iref cal az phb deten t5 t4 t3 t2 t1 t0 dout range hold alcub
rphb phb low 1k

vvcm vcm_source 0 0.75
rvcm vcm_source vcm 1k
vvin vin_source 0 0.75 ac 1
rvin vin_source vin 1k

* start the operating point at the buffer's level
.nodeset v(vout)=0.75 v(xdut.outa)=0.75 v(xdut.inp)=0.75 v(xdut.inn)=0.75

.control
noise v(vout) vvin dec 10 1k 100k
setplot noise1
let vn_nv = 1e9 * inoise_spectrum[10]
print frequency[10] vn_nv
.endc
.end
