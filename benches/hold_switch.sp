* ALCUB hold switch alone: on-resistance closed and leakage into VOUT open, 0.6-0.9 V
.include cells/alcub.spice
.param level=0.75 far=0.75 hold=0 load_range=0

vdd vdd 0 {vdd}
vvin vin 0 {level}
vvcm vcm 0 0.75

* OUTA and VOUT forced, VOUT 1 mV above OUTA for R_on
vouta outa 0 {far}
vvout vout 0 {level + 1m*(1 - hold)}

vhold hold 0 {hold*vdd}
vrange range 0 {load_range*vdd}
vlow low 0 0

* the selectors see their usual levels and loads
xsw vdd 0 vin vcm outa vout inp inn low low hold range ota_range alcub_sw
cinp inp 0 20f
cinn inn 0 20f
cota_range ota_range 0 20f

.control
let ron0 = vector(3)
let ron1 = vector(3)
let leak0 = vector(15)
let leak1 = vector(15)
let levels = vector(3)
compose levels values 0.6 0.75 0.9
let index = 0
while index < 3
  let level = levels[index]
  alterparam level=$&level
  alterparam far=$&level

  * closed
  alterparam hold=0
  alterparam load_range=0
  reset
  op
  set value = "$&i(vvout)"
  setplot const
  let ron0[$&index] = abs(1m / $value)
  alterparam load_range=1
  reset
  op
  set value = "$&i(vvout)"
  setplot const
  let ron1[$&index] = abs(1m / $value)

  * open, OUTA over its swing in a cycle; current into VOUT
  alterparam hold=1
  let side = 0
  foreach far 0.3 0.55 0.75 0.95 1.2
    alterparam far=$far
    alterparam load_range=0
    reset
    op
    set value = "$&i(vvout)"
    setplot const
    let slot = 5 * index + side
    let leak0[$&slot] = $value
    alterparam load_range=1
    reset
    op
    set value = "$&i(vvout)"
    setplot const
    let leak1[$&slot] = $value
    let side = side + 1
  end
  let index = index + 1
end

let ron0_each = ron0 / 1e3
let ron1_each = ron1 / 1e3
let leak0_each = leak0 * 1e12
let leak1_each = leak1 * 1e12
echo "kOhm at 0.6 0.75 0.9 V, range 0:" $&ron0_each
echo "kOhm at 0.6 0.75 0.9 V, range 1:" $&ron1_each
echo "pA into VOUT at 0.6 0.75 0.9 V, OUTA 0.3 0.55 0.75 0.95 1.2 V, range 0:" $&leak0_each
echo "pA into VOUT at 0.6 0.75 0.9 V, OUTA 0.3 0.55 0.75 0.95 1.2 V, range 1:" $&leak1_each
let ron0_kohm = vecmax(ron0) / 1e3
let ron1_kohm = vecmax(ron1) / 1e3
let leak0_pa = vecmax(abs(leak0)) * 1e12
let leak1_pa = vecmax(abs(leak1)) * 1e12
print ron0_kohm ron1_kohm leak0_pa leak1_pa
.endc
.end
