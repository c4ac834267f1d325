* ALCUB whole circuit: power-up, reset, self-trim in d_cosim with VOUT held, then 0.3 V steps into 100 pF
.include cells/alcub.spice

* supply and reference ramp up together
vsupply vdd 0 pwl(0 0 20u {vdd})
iref vdd iref pwl(0 0 20u 0.5u)
rshunt vdd iref 100meg

* common mode and input through their source resistance
* VIN sits at vin_start until 3300 us, after DONE and before HOLD falls, because the search
* must not depend on it.
.param vin_start=0.75
vvcm vcm_source 0 0.75
rvcm vcm_source vcm 1k
vvin vin_source 0 pwl(0 {vin_start} 3300u {vin_start} 3300.05u 0.75 3550u 0.75 3550.05u 0.6 3700u 0.6 3700.05u 0.9 3850u 0.9 3850.05u 0.6)
rvin vin_source vin 1k

* clock
* The reset and the synchroniser need no analog settling, so their four edges come every
* 10 us from 50 us, and the 2 kHz clock takes over at 150 us with the wait edge. The search
* itself runs at 2 kHz.
vclk_reset clk clk_slow pulse(0 {vdd} 50u 50n 50n 4.95u 10u 4)
vclk clk_slow 0 pulse(0 {vdd} 150u 50n 50n 249.95u 500u)

* reset low across the edges at 50 us and 60 us, released between them and the synchroniser's
* two edges; DONE comes at 3150 us, after the wait edge and six decisions, and HOLD falls at
* 3400 us
vrst rst_n 0 pwl(0 0 65u 0 65.05u {vdd})

* no background cycles and no stored code
vbgreq bgreq 0 0
vload load 0 0
vcode code 0 0

* calibration logic; inputs and outputs are one vector each, MSB first
.model logic_in adc_bridge(in_low={vdd/2} in_high={vdd/2})
.model logic_out dac_bridge(out_low=0 out_high={vdd} t_rise=20n t_fall=20n)
.model logic_out_late dac_bridge(out_low=0 out_high={vdd} t_rise=50n t_fall=20n)
.model alcub_cal d_cosim(simulation="$ROOT/build/alcub_cal_cosim.so")
abridge_in [clk rst_n dout bgreq load code code code code code code] [clk_d rst_n_d dout_d bgreq_d load_d c5_d c4_d c3_d c2_d c1_d c0_d] logic_in
acal [clk_d rst_n_d dout_d bgreq_d load_d c5_d c4_d c3_d c2_d c1_d c0_d] [cal_d az_d phb_d deten_d t5_d t4_d t3_d t2_d t1_d t0_d done_d hold_d] alcub_cal
abridge_out [cal_d az_d deten_d t5_d t4_d t3_d t2_d t1_d t0_d done_d hold_d] [cal_drive az_drive deten_drive t5_drive t4_drive t3_drive t2_drive t1_drive t0_drive done hold_drive] logic_out

* PHB rises more slowly than AZ falls, so the detector stops auto-zeroing first
abridge_phb [phb_d] [phb_drive] logic_out_late

rcal cal_drive cal 1k
raz az_drive az 1k
rphb phb_drive phb 1k
rdeten deten_drive deten 1k
rt5 t5_drive t5 1k
rt4 t4_drive t4 1k
rt3 t3_drive t3 1k
rt2 t2_drive t2 1k
rt1 t1_drive t1 1k
rt0 t0_drive t0 1k
rhold hold_drive hold 1k

xdut vdd 0 vin vcm vout iref cal az phb deten t5 t4 t3 t2 t1 t0 dout range hold alcub
cload vout 0 100p

* range 0, held by the host from power-up
rrange range 0 1k

.control
set wr_singlescale
set wr_vecnames
save vdd vin vout xdut.outa vcm clk rst_n cal done hold t5 t4 t3 t2 t1 t0
tran 0.1u 3950u 0 1u
let outa = v(xdut.outa)
wrdata top.dat vdd vin vout outa vcm clk rst_n cal done hold t5 t4 t3 t2 t1 t0
rusage time
.endc
.end
