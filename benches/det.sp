* det: offset detector alone, both signs of a 0.2 mV offset ramp

* supply and reference
vdd vdd 0 {vdd}
iref vdd iref 0.5u
rshunt vdd iref 100meg
xbias vdd 0 iref vbn vbnc vbp vbpc vbt vbd alcub_bias

* amplifier output stand-in
* Phase B integrates 0.2 mV at 2 pi x 160 kHz for 250 us, so the ramp is
* 0.2 mV x 2 pi x 160e3 x 250e-6 = 50.3 mV. Up in the first cycle, down in the second.
vramp ramp 0 pwl(0 0.75 280u 0.75 530u 0.8003 540u 0.75 790u 0.75 1040u 0.6997 1100u 0.6997)
rsource ramp out 1k
cload out 0 100p

* logic
* AZ falls 10 us before each ramp starts, as PHB follows AZ in the calibration.
vaz az_source 0 pwl(0 {vdd} 270u {vdd} 270.05u 0 530u 0 530.05u {vdd} 780u {vdd} 780.05u 0)
raz az_source az 1k
vdeten deten_source 0 pwl(0 0 20u 0 20.05u {vdd} 1060u {vdd} 1060.05u 0)
rdeten deten_source deten 1k

xdet vdd 0 out az deten vbd dout alcub_det

.control
save v(dout) v(vdd)
* The stages resolve about 1 us after AZ falls, and stage3 and DOUT then swing the supply in
* about 0.1 us. With the default largest step (0.2 us) one step spanned that edge, and at ss
* -40 C ngspice could then converge at no step size. The step is held to half the edge.
tran 0.2u 1100u 0 0.05u
meas tran dout_up find v(dout) at=529u
meas tran dout_down find v(dout) at=1039u
meas tran dout_off find v(dout) at=1099u
meas tran supply find v(vdd) at=1039u
let sign_ok = (dout_up gt supply/2) and (dout_down lt supply/2) and (dout_off lt supply/2)
print sign_ok
.endc
.end
