* ALCUB bench fixture: supply, reference, load {cload} in range {load_range}, hold {hold}, calibration off, trim code {code}
.param code=32
.param bit5={floor(code/32)%2} bit4={floor(code/16)%2} bit3={floor(code/8)%2}
.param bit2={floor(code/4)%2} bit1={floor(code/2)%2} bit0={code%2}

* supply and reference
* 100 Meg stands for the reference source's own output resistance.
vdd vdd 0 {vdd}
iref vdd iref 0.5u
rref vdd iref 100meg

.param cload=100p
cload vout 0 {cload}

* load range, a static level set by the host
.param load_range=0
vrange range_source 0 {load_range*vdd}
rrange range_source range 1k

* output hold, a static level set by the logic
.param hold=0
vhold hold_source 0 {hold*vdd}
rhold hold_source hold 1k

* calibration off
vlow low 0 0
rcal cal low 1k
raz az low 1k
rdeten deten low 1k

* trim code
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
