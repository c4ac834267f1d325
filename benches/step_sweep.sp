* ALCUB overshoot and settling of 30, 100 and 200 mV steps about 0.6 and 0.9 V in buffer mode
.include cells/alcub.spice
.include benches/fixture.inc

xdut vdd 0 vin vcm vout iref cal az phb deten t5 t4 t3 t2 t1 t0 dout range hold alcub
rphb phb low 1k

vvcm vcm_source 0 0.75
rvcm vcm_source vcm 1k

* Pulses up from 0.6 V and back, the move to 0.9 V, then pulses down from 0.9 V and back,
* one edge every 82 us: each step's window is 81.95 us from the middle of its edge, more than
* twice the 40 us limit, so that a step settling late still shows with the 20 us dwell that
* alcub.measure asks after it.
vvin vin_source 0 pwl(0 0.6 20u 0.6 20.1u 0.63 102u 0.63 102.1u 0.6 184u 0.6 184.1u 0.7
+ 266u 0.7 266.1u 0.6 348u 0.6 348.1u 0.8 430u 0.8 430.1u 0.6 512u 0.6 512.1u 0.9 594u 0.9
+ 594.1u 0.87 676u 0.87 676.1u 0.9 758u 0.9 758.1u 0.8 840u 0.8 840.1u 0.9 922u 0.9 922.1u 0.7
+ 1004u 0.7 1004.1u 0.9 1086u 0.9)
rvin vin_source vin 1k

.nodeset v(vout)=0.6 v(xdut.outa)=0.6 v(xdut.inp)=0.6 v(xdut.inn)=0.6

.control
save v(vin) v(vout)
tran 0.1u 1086u 0 0.2u
* alcub.measure sweep finds the twelve steps on v(vin) and prints each step's overshoot
* (up30_low ... up200_high) and settling time (settle_up30_low_us ...), overshoot_pct and
* step_settle_us
set wr_singlescale
set wr_vecnames
wrdata step_sweep.dat v(vin) v(vout)
rusage time
.endc
.end
