* ALCUB overshoot on 10 mV steps about 0.6 and 0.9 V in buffer mode
.include cells/alcub.spice
.include benches/fixture.inc

xdut vdd 0 vin vcm vout iref cal az phb deten t5 t4 t3 t2 t1 t0 dout range hold alcub
rphb phb low 1k

vvcm vcm_source 0 0.75
rvcm vcm_source vcm 1k

* up and down about 0.6 V, a large step to 0.9 V, then up and down about 0.9 V
vvin vin_source 0 pwl(0 0.595 40u 0.595 40.1u 0.605 90u 0.605 90.1u 0.595
+ 140u 0.595 140.1u 0.895 200u 0.895 200.1u 0.905 250u 0.905 250.1u 0.895 300u 0.895)
rvin vin_source vin 1k

.nodeset v(vout)=0.595 v(xdut.outa)=0.595 v(xdut.inp)=0.595 v(xdut.inn)=0.595

.control
save v(vout)
tran 0.1u 300u 0 0.2u

* each window ends 49 us after its edge, where the output has long settled
meas tran top_low max v(vout) from=40u to=89u
meas tran end_low_up find v(vout) at=89u
meas tran bottom_low min v(vout) from=90u to=139u
meas tran end_low_down find v(vout) at=139u
meas tran top_high max v(vout) from=200u to=249u
meas tran end_high_up find v(vout) at=249u
meas tran bottom_high min v(vout) from=250u to=299u
meas tran end_high_down find v(vout) at=299u

* overshoot beyond the final value, as a share of the step the output made
let up_low = 100 * (top_low - end_low_up) / (end_low_up - end_low_down)
let down_low = 100 * (end_low_down - bottom_low) / (end_low_up - end_low_down)
let up_high = 100 * (top_high - end_high_up) / (end_high_up - end_high_down)
let down_high = 100 * (end_high_down - bottom_high) / (end_high_up - end_high_down)
let overshoot_pct = max(max(up_low, down_low), max(up_high, down_high))
print up_low down_low up_high down_high overshoot_pct
.endc
.end
