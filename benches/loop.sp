* ALCUB unity-gain loop, broken at the amplifier's inverting input
.include cells/alcub.spice
.include benches/fixture.inc
.param vin=0.75

xdut vdd 0 vin vcm vout iref cal az phb deten t5 t4 t3 t2 t1 t0 dout range hold alcub
rphb phb vdd 1k

* loop break
* The top has no pin between the feedback switch and the OTA's INN gate, so PHB = 1
* routes VCM through its own transmission gate to INN instead, and VCM becomes the break:
* 1 GH closes the loop for DC, 1 F injects the test voltage. The far side is a gate, so
* an ideal L/C break loads nothing, and the TG stays in the loop as in buffer mode.
* The feedback is taken from OUTA, ahead of the hold switch. A controlled-source copy of
* OUTA in place of the inductor's direct tap left the AC solution at 2-40 kHz in numerical
* noise.
lbreak xdut.outa vcm 1g
cinject inject vcm 1
vinject inject 0 0 ac 1

* The operating point fails without a start at the buffer's level on both amplifier
* inputs and the output, and the transient fallback then holds VCM at 0 V on the 1 F
* capacitor.
.nodeset v(vcm)={vin} v(vout)={vin} v(xdut.outa)={vin} v(xdut.inp)={vin} v(xdut.inn)={vin}

vvin vin_source 0 {vin}
rvin vin_source vin 1k

.control
save v(vout) v(xdut.outa) v(vcm) v(xdut.ta) v(xdut.tb) v(xdut.xota.tail)
op
let vds_in_mv = 1000 * min(v(xdut.ta) - v(xdut.xota.tail), v(xdut.tb) - v(xdut.xota.tail))
print vds_in_mv

ac dec 200 0.1 100meg
let loop_gain = -v(xdut.outa) / v(vcm)
let magnitude = db(loop_gain)
meas ac gain_db find magnitude at=0.1
meas ac ugf when magnitude=0 fall=1
let ugf_khz = ugf / 1e3
print ugf_khz

* complex loop gain, for the margins (alcub.measure loop) and the datasheet's Bode plot
let loop_real = real(loop_gain)
let loop_imag = imag(loop_gain)
set wr_singlescale
set wr_vecnames
wrdata loop.dat loop_real loop_imag
rusage time
.endc
.end
