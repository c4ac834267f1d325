* ALCUB overshoot of 30, 100 and 200 mV steps from 0.6 and 0.9 V in buffer mode
.include cells/alcub.spice
.include benches/fixture.inc

xdut vdd 0 vin vcm vout iref cal az phb deten t5 t4 t3 t2 t1 t0 dout range alcub
rphb phb low 1k

vvcm vcm_source 0 0.75
rvcm vcm_source vcm 1k

* pulses up from 0.6 V, the move to 0.9 V, then pulses down from 0.9 V, one edge every 30 us
vvin vin_source 0 pwl(0 0.6 20u 0.6 20.1u 0.63 50u 0.63 50.1u 0.6
+ 80u 0.6 80.1u 0.7 110u 0.7 110.1u 0.6 140u 0.6 140.1u 0.8 170u 0.8 170.1u 0.6
+ 200u 0.6 200.1u 0.9 230u 0.9 230.1u 0.87 260u 0.87 260.1u 0.9
+ 290u 0.9 290.1u 0.8 320u 0.8 320.1u 0.9 350u 0.9 350.1u 0.7 380u 0.7 380.1u 0.9 410u 0.9)
rvin vin_source vin 1k

.nodeset v(vout)=0.6 v(xdut.inp)=0.6 v(xdut.inn)=0.6

.control
save v(vout)
tran 0.1u 410u 0 0.2u

* final values, 29.9 us after each edge
meas tran rest_low find v(vout) at=19.9u
meas tran end_up30_low find v(vout) at=49.9u
meas tran end_down30_low find v(vout) at=79.9u
meas tran end_up100_low find v(vout) at=109.9u
meas tran end_down100_low find v(vout) at=139.9u
meas tran end_up200_low find v(vout) at=169.9u
meas tran end_down200_low find v(vout) at=199.9u
meas tran rest_high find v(vout) at=229.9u
meas tran end_down30_high find v(vout) at=259.9u
meas tran end_up30_high find v(vout) at=289.9u
meas tran end_down100_high find v(vout) at=319.9u
meas tran end_up100_high find v(vout) at=349.9u
meas tran end_down200_high find v(vout) at=379.9u
meas tran end_up200_high find v(vout) at=409.9u

* extremes after each edge
meas tran peak_up30_low max v(vout) from=20u to=49.9u
meas tran peak_down30_low min v(vout) from=50u to=79.9u
meas tran peak_up100_low max v(vout) from=80u to=109.9u
meas tran peak_down100_low min v(vout) from=110u to=139.9u
meas tran peak_up200_low max v(vout) from=140u to=169.9u
meas tran peak_down200_low min v(vout) from=170u to=199.9u
meas tran peak_down30_high min v(vout) from=230u to=259.9u
meas tran peak_up30_high max v(vout) from=260u to=289.9u
meas tran peak_down100_high min v(vout) from=290u to=319.9u
meas tran peak_up100_high max v(vout) from=320u to=349.9u
meas tran peak_down200_high min v(vout) from=350u to=379.9u
meas tran peak_up200_high max v(vout) from=380u to=409.9u

* overshoot beyond the final value, as a share of the step the output made
let up30_low = 100 * (peak_up30_low - end_up30_low) / (end_up30_low - rest_low)
let down30_low = 100 * (end_down30_low - peak_down30_low) / (end_up30_low - end_down30_low)
let up100_low = 100 * (peak_up100_low - end_up100_low) / (end_up100_low - end_down30_low)
let down100_low = 100 * (end_down100_low - peak_down100_low) / (end_up100_low - end_down100_low)
let up200_low = 100 * (peak_up200_low - end_up200_low) / (end_up200_low - end_down100_low)
let down200_low = 100 * (end_down200_low - peak_down200_low) / (end_up200_low - end_down200_low)
let down30_high = 100 * (end_down30_high - peak_down30_high) / (rest_high - end_down30_high)
let up30_high = 100 * (peak_up30_high - end_up30_high) / (end_up30_high - end_down30_high)
let down100_high = 100 * (end_down100_high - peak_down100_high) / (end_up30_high - end_down100_high)
let up100_high = 100 * (peak_up100_high - end_up100_high) / (end_up100_high - end_down100_high)
let down200_high = 100 * (end_down200_high - peak_down200_high) / (end_up100_high - end_down200_high)
let up200_high = 100 * (peak_up200_high - end_up200_high) / (end_up200_high - end_down200_high)

let worst_low = max(max(max(up30_low, down30_low), max(up100_low, down100_low)), max(up200_low, down200_low))
let worst_high = max(max(max(up30_high, down30_high), max(up100_high, down100_high)), max(up200_high, down200_high))
let overshoot_pct = max(worst_low, worst_high)
print up30_low down30_low up100_low down100_low up200_low down200_low
print down30_high up30_high down100_high up100_high down200_high up200_high
print overshoot_pct
set wr_singlescale
set wr_vecnames
wrdata step_sweep.dat v(vout)
.endc
.end
