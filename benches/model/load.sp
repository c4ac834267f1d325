* ALCUB model: compensation capacitors, the output load, and the loads that the DAC, switches and detector put on TB and OUT

* supply and reference
vdd vdd 0 {vdd}
iref vdd iref 0.5u
rshunt vdd iref 100meg
xbias vdd 0 iref vbn vbnc vbp vbpc vbt vbd alcub_bias

* trim DAC at code 100000, CAL low, its outputs held at the amplifier's levels at VCM
xdac vdd 0 vbt low t5 low low low low low ta tb alcub_trimdac
vlow low 0 0
vt5 t5 0 {vdd}
vta ta 0 {ta_level}
vtb tb 0 {tb_level} ac 1

* switches in buffer mode and the parked detector on OUT
* The hold switch's far side sits on the load's own source, at OUT's level and AC, so its
* channel carries nothing and each side's capacitance counts where it is.
xsw vdd 0 vin vcm out load inp inn low low low low ota_range alcub_sw
xdet vdd 0 out low low vbd dout alcub_det
vout out 0 {out_level} ac 1
vvin vin 0 {out_level}
vvcm vcm 0 0.75

* the output load {cload}, on a source of its own
cload load 0 {cload}
vload load 0 {out_level} ac 1

.control
ac lin 1 10k 10k
let omega = 2 * pi * 10e3
let c_cc1 = -imag(i(vcc1)) / omega
let c_cc2 = -imag(i(vcc2)) / omega
let c_tb_load = -imag(i(vtb)) / omega
let g_tb_load = -real(i(vtb))
let c_out_load = -imag(i(vout)) / omega
let g_out_load = -real(i(vout))
let c_load = -imag(i(vload)) / omega
print c_cc1 c_cc2 c_tb_load g_tb_load c_out_load g_out_load c_load
.endc
.end
