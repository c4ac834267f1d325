* trim: offset at codes 0, 32 and 63, unity gain on VCM, buffer mode
.include cells/alcub.spice
.include benches/fixture.inc

xalcub vdd 0 vin vcm vout iref cal az phb deten t5 t4 t3 t2 t1 t0 dout range hold alcub
rphb phb low 1k

vvin vin_source 0 0.75
rvin vin_source vin 1k
vvcm vcm_source 0 0.75
rvcm vcm_source vcm 1k

* The ss_cold operating point fails without a hint and the transient fallback can leave
* the loop unsettled.
.nodeset v(vout)=0.75 v(xalcub.outa)=0.75 v(xalcub.inp)=0.75 v(xalcub.inn)=0.75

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

* offset at code 32 at both ends of the supply range, at the corner's process and temperature
* The ends are 1.08 and 1.32 V at every corner: at ss -40 C the buffer has no operating point
* at 0.96 V.
alterparam code=32
alterparam vdd=1.08
reset
op
let offset = v(vout) - 0.75
set offset_supply_low = "$&offset"
alterparam vdd=1.32
reset
op
let offset = v(vout) - 0.75
set offset_supply_high = "$&offset"

* figures
let up = abs($offset_high - $offset_middle)
let down = abs($offset_low - $offset_middle)
let range_mv = 1000 * (up * (up le down) + down * (up gt down))
let step_mv = 1000 * abs($offset_high - $offset_low) / 63
let supply_mv_per_v = 1000 * abs($offset_supply_high - $offset_supply_low) / 0.24
echo "offsets $offset_low $offset_middle $offset_high"
echo "offsets at code 32, supply 1.08 and 1.32 V: $offset_supply_low $offset_supply_high"
print range_mv step_mv supply_mv_per_v
.endc
.end
