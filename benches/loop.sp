* ALCUB unity-gain loop, broken at the amplifier's inverting input
.include cells/alcub.spice
.include benches/fixture.inc
.param vin=0.75

xdut vdd 0 vin vcm vout iref cal az phb deten t5 t4 t3 t2 t1 t0 dout range alcub
rphb phb vdd 1k

* loop break
* The top has no pin between the feedback switch and the OTA's INN gate, so PHB = 1
* routes VCM through its own transmission gate to INN instead, and VCM becomes the break:
* 1 GH closes the loop for DC, 1 F injects the test voltage. The far side is a gate, so
* an ideal L/C break loads nothing, and the TG stays in the loop as in buffer mode.
lbreak vout vcm 1g
cinject inject vcm 1
vinject inject 0 0 ac 1

* The operating point fails without a start at the buffer's level on both amplifier
* inputs and the output, and the transient fallback then holds VCM at 0 V on the 1 F
* capacitor.
.nodeset v(vcm)={vin} v(vout)={vin} v(xdut.inp)={vin} v(xdut.inn)={vin}

vvin vin_source 0 {vin}
rvin vin_source vin 1k

.control
save v(vout) v(vcm) v(xdut.ta) v(xdut.tb) v(xdut.xota.tail)
op
let vds_in_mv = 1000 * min(v(xdut.ta) - v(xdut.xota.tail), v(xdut.tb) - v(xdut.xota.tail))
print vds_in_mv

ac dec 20 0.1 100meg
let loop_gain = -v(vout) / v(vcm)
let magnitude = db(loop_gain)
let phase = 180 / pi * cph(loop_gain)
meas ac gain_db find magnitude at=0.1
meas ac ugf when magnitude=0 fall=1
meas ac phase_ugf find phase when magnitude=0 fall=1
let pm_deg = 180 + phase_ugf
let ugf_khz = ugf / 1e3
print pm_deg ugf_khz

* Bode data
set wr_singlescale
set wr_vecnames
wrdata loop.dat magnitude phase

* gain margin
* Where the phase never reaches -180 deg, the gain at the top of the sweep stands in.
let beyond = phase le -180
let candidates = magnitude * beyond - 1000 * (1 - beyond)
let gm_db = -max(vecmax(candidates), magnitude[length(magnitude) - 1])
print gm_db
.endc
.end
