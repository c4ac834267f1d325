* det_response: delay from DETEN falling to DOUT falling, for the minimum input delay on det

* supply and reference
vdd vdd 0 {vdd}
iref vdd iref 0.5u
rshunt vdd iref 100meg
xbias vdd 0 iref vbn vbnc vbp vbpc vbt vbd alcub_bias

* amplifier output stand-in, one phase B ramp up as for a kept bit
vramp ramp 0 pwl(0 0.75 280u 0.75 530u 0.8003 600u 0.8003)
rsource ramp out 1k
cload out 0 100p

* logic
* DETEN falls with a 0.1 ns edge while DOUT is high, as CAL does at the edge that
* decides bit 0. AZ stays low there, because az_en was cleared half a clock before.
vaz az_source 0 pwl(0 {vdd} 270u {vdd} 270.05u 0)
raz az_source az 1k
vdeten deten_source 0 pwl(0 0 20u 0 20.05u {vdd} 540u {vdd} 540.0001u 0)
rdeten deten_source deten 1k

xdet vdd 0 out az deten vbd dout alcub_det

.control
save v(dout) v(deten) v(vdd)
tran 0.2u 560u 0 0.05u
meas tran supply find v(vdd) at=539u
meas tran dout_before find v(dout) at=539u
let half = supply / 2
meas tran response trig v(deten) val=$&half fall=1 td=539u targ v(dout) val=$&half fall=1 td=539u
let response_ps = response * 1e12
print dout_before response_ps
.endc
.end
