* trim: offset at codes 0, 32 and 63, unity gain on VCM, buffer mode
.include cells/alcub.spice

.param code=32
.param bit5={floor(code/32)%2} bit4={floor(code/16)%2} bit3={floor(code/8)%2}
.param bit2={floor(code/4)%2} bit1={floor(code/2)%2} bit0={code%2}

* supply, reference and inputs
vdd vdd 0 {vdd}
iref vdd iref 0.5u
rshunt vdd iref 100meg
vvin vin_source 0 0.75
rvin vin_source vin 1k
vvcm vcm_source 0 0.75
rvcm vcm_source vcm 1k
cload vout 0 100p

* The ss_cold operating point fails without a hint and the transient fallback can leave
* the loop unsettled.
.nodeset v(vout)=0.75

* logic, after calibration
vlow low_source 0 0
rlow low_source low 1k
vt5 t5_source 0 {bit5*vdd}
vt4 t4_source 0 {bit4*vdd}
vt3 t3_source 0 {bit3*vdd}
vt2 t2_source 0 {bit2*vdd}
vt1 t1_source 0 {bit1*vdd}
vt0 t0_source 0 {bit0*vdd}
rt5 t5_source t5 1k
rt4 t4_source t4 1k
rt3 t3_source t3 1k
rt2 t2_source t2 1k
rt1 t1_source t1 1k
rt0 t0_source t0 1k

xalcub vdd 0 vin vcm vout iref low low low low t5 t4 t3 t2 t1 t0 dout alcub

.control
save v(vout)
alterparam code=0
reset
op
let offset = v(vout) - 0.75
set offset_low = "$&offset"
alterparam code=32
reset
op
let offset = v(vout) - 0.75
set offset_middle = "$&offset"
alterparam code=63
reset
op
let offset = v(vout) - 0.75
set offset_high = "$&offset"

* figures
let up = abs($offset_high - $offset_middle)
let down = abs($offset_low - $offset_middle)
let range_mv = 1000 * (up * (up le down) + down * (up gt down))
let step_mv = 1000 * abs($offset_high - $offset_low) / 63
echo "offsets $offset_low $offset_middle $offset_high"
print range_mv step_mv
.endc
.end
