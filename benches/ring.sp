* ALCUB ringing of the amplifier output after a 10 mV step in buffer mode
.include cells/alcub.spice
.include benches/fixture.inc
.param vin=0.6

xdut vdd 0 vin vcm vout iref cal az phb deten t5 t4 t3 t2 t1 t0 dout range hold alcub
rphb phb low 1k

vvcm vcm_source 0 0.75
rvcm vcm_source vcm 1k

* 10 mV up at 0.1 us; the output has settled long before the window 20-40 us after it
vvin vin_source 0 pwl(0 {vin} 0.1u {vin} 0.11u {vin + 0.01})
rvin vin_source vin 1k

.nodeset v(vout)={vin} v(xdut.outa)={vin} v(xdut.inp)={vin} v(xdut.inn)={vin}

.control
save v(xdut.outa)
* A ring near 4 MHz needs about 50 points a period, so the step is held to 5 ns.
tran 5n 40.1u 0 5n
* from the vectors, because meas keeps only 7 digits, 0.1 uV at the output's level
let window = time ge 20.1u
let ring_top = vecmax(v(xdut.outa) - 10 * (1 - window))
let ring_bottom = vecmin(v(xdut.outa) + 10 * (1 - window))
let ring_mv = 1000 * (ring_top - ring_bottom)
print ring_mv
rusage time
.endc
.end
