* ALCUB input noise of the unity-gain buffer at VCM
.include cells/alcub.spice

xdut vdd 0 vin vcm vout iref cal az phb deten t5 t4 t3 t2 t1 t0 dout alcub
vdd vdd 0 {vdd}
cload vout 0 100p

* reference current, 100 Meg for its source's output resistance
iref vdd iref 0.5u
rref vdd iref 100meg

* buffer mode, code 100000
vlow low 0 0
rcal cal low 1k
raz az low 1k
rphb phb low 1k
rdeten deten low 1k
rt5 t5 vdd 1k
rt4 t4 low 1k
rt3 t3 low 1k
rt2 t2 low 1k
rt1 t1 low 1k
rt0 t0 low 1k

vvcm vcm_source 0 0.75
rvcm vcm_source vcm 1k
vvin vin_source 0 0.75 ac 1
rvin vin_source vin 1k

.control
noise v(vout) vvin dec 10 1k 100k
setplot noise1
let vn_nv = 1e9 * inoise_spectrum[10]
print frequency[10] vn_nv
.endc
.end
