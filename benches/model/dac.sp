* ALCUB model: input-referred weights of the trim bits and of the half cell
.include benches/fixture.inc

xdut vdd 0 vin vcm vout iref cal az phb deten t5 t4 t3 t2 t1 t0 dout range hold alcub
rphb phb 0 1k

vvin vin_source 0 0.75
rvin vin_source vin 1k
vvcm vcm_source 0 0.75
rvcm vcm_source vcm 1k

.nodeset v(vout)=0.75 v(xdut.outa)=0.75 v(xdut.inp)=0.75 v(xdut.inn)=0.75

* Phase A of the calibration: CAL, AZ and DETEN are raised by lifting the fixture's low
* node to the supply after each reset, which drops alter's change. PHB stays low.
.control
op
set supply = "$&v(vdd)"
let offset = v(vout) - 0.75
set buffer_32 = "$&offset"
alter vlow dc = $supply
op
let offset = v(vout) - 0.75
set cal_32 = "$&offset"

alterparam code=0
reset
alter vlow dc = $supply
op
let offset = v(vout) - 0.75
set cal_0 = "$&offset"

alterparam code=48
reset
alter vlow dc = $supply
op
let offset = v(vout) - 0.75
set cal_48 = "$&offset"

alterparam code=40
reset
alter vlow dc = $supply
op
let offset = v(vout) - 0.75
set cal_40 = "$&offset"

alterparam code=36
reset
alter vlow dc = $supply
op
let offset = v(vout) - 0.75
set cal_36 = "$&offset"

alterparam code=34
reset
alter vlow dc = $supply
op
let offset = v(vout) - 0.75
set cal_34 = "$&offset"

alterparam code=33
reset
alter vlow dc = $supply
op
let offset = v(vout) - 0.75
set cal_33 = "$&offset"

echo "buffer_32 = $buffer_32"
echo "cal_0 = $cal_0"
echo "cal_32 = $cal_32"
echo "cal_48 = $cal_48"
echo "cal_40 = $cal_40"
echo "cal_36 = $cal_36"
echo "cal_34 = $cal_34"
echo "cal_33 = $cal_33"
.endc
.end
