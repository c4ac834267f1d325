* ALCUB amplifier core alone: unity-gain loop into 100 pF, broken at INN
.include cells/alcub_ota.spice
.include cells/alcub_bias.spice
.include cells/alcub_trimdac.spice
.include benches/fixture.inc
.param vin=0.75

xbias vdd 0 iref vbn vbnc vbp vbpc vbt vbd alcub_bias
xota vdd 0 inp inn vout ta tb vbn vbnc vbp vbpc range alcub_ota
xdac vdd 0 vbt cal t5 t4 t3 t2 t1 t0 ta tb alcub_trimdac

* input through the source resistance of the driver
vvin vin_source 0 {vin}
rvin vin_source inp 1k

* loop break
* INN is a gate, so an ideal L/C break loads nothing: 1 GH closes the loop for DC and
* 1 F injects the test voltage.
lbreak vout inn 1g
cinject inject inn 1
vinject inject 0 0 ac 1

* Without a start near the buffer's level the operating point falls back to a
* transient one, which holds INN at 0 V on the 1 F capacitor.
.nodeset v(inn)={vin} v(vout)={vin}

.control
save v(vout) v(inn)
op
ac dec 200 0.1 100meg
let loop_gain = -v(vout) / v(inn)
let magnitude = db(loop_gain)
meas ac gain_db find magnitude at=0.1
meas ac ugf when magnitude=0 fall=1
let ugf_khz = ugf / 1e3
print ugf_khz

* complex loop gain, for the margins (alcub.measure loop)
let loop_real = real(loop_gain)
let loop_imag = imag(loop_gain)
set wr_singlescale
set wr_vecnames
wrdata loop.dat loop_real loop_imag
.endc
.end
