* ALCUB whole circuit: stored code, background cycles in service with VOUT held on {cload}
.include cells/alcub.spice
.param cload=100p

* supply and reference ramp up together
vsupply vdd 0 pwl(0 0 20u {vdd})
iref vdd iref pwl(0 0 20u 0.5u)
rshunt vdd iref 100meg

* common mode and input through their source resistance
* VIN sits at 0.6 V through the first hold and at 0.9 V through the second, then falls to
* 0.6 V in the middle of the third, before CAL falls.
vvcm vcm_source 0 0.75
rvcm vcm_source vcm 1k
vvin vin_source 0 pwl(0 0.6 2100u 0.6 2100.05u 0.9 4950u 0.9 4950.05u 0.6)
rvin vin_source vin 1k

* clock and reset
* Reset, the synchroniser, LOAD's wait edge and the edge after it, at which no cycle may
* start, need no analog settling, so those six edges come every 10 us from 50 us. DONE rises at
* 90 us and HOLD falls at 95 us. The 2 kHz clock takes over at 350 us.
vclk_reset clk clk_slow pulse(0 {vdd} 50u 50n 50n 4.95u 10u 6)
vclk clk_slow 0 pulse(0 {vdd} 350u 50n 50n 249.95u 500u)
vrst rst_n 0 pwl(0 0 65u 0 65.05u {vdd})

* stored code 32 on LOAD, then BGREQ high from 200 to 4400 us
* Cycles start at 350, 2350 and 4350 us and hold VOUT for 1250 us each. Code 32 is within a
* step of the right code at every corner without mismatch, so the code stays put in the
* steady cycles that measure the step at reconnection.
.param code=32
vload load 0 {vdd}
vcode5 code5 0 {vdd*(floor(code/32)%2)}
vcode4 code4 0 {vdd*(floor(code/16)%2)}
vcode3 code3 0 {vdd*(floor(code/8)%2)}
vcode2 code2 0 {vdd*(floor(code/4)%2)}
vcode1 code1 0 {vdd*(floor(code/2)%2)}
vcode0 code0 0 {vdd*(code%2)}
vbgreq bgreq 0 pwl(0 0 200u 0 200.05u {vdd} 4400u {vdd} 4400.05u 0)

* calibration logic; inputs and outputs are one vector each, MSB first
.model logic_in adc_bridge(in_low={vdd/2} in_high={vdd/2})
.model logic_out dac_bridge(out_low=0 out_high={vdd} t_rise=20n t_fall=20n)
.model logic_out_late dac_bridge(out_low=0 out_high={vdd} t_rise=50n t_fall=20n)
.model alcub_cal d_cosim(simulation="$ROOT/build/alcub_cal_cosim.so")
abridge_in [clk rst_n dout bgreq load code5 code4 code3 code2 code1 code0] [clk_d rst_n_d dout_d bgreq_d load_d c5_d c4_d c3_d c2_d c1_d c0_d] logic_in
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
cload vout 0 {cload}

* range 0, held by the host from power-up
rrange range 0 1k

.control
set wr_singlescale
set wr_vecnames
save vdd vin vout xdut.outa clk rst_n cal done hold t5 t4 t3 t2 t1 t0
tran 0.1u 5850u 0 1u
let outa = v(xdut.outa)
wrdata hold.dat vdd vin vout outa clk rst_n cal done hold t5 t4 t3 t2 t1 t0
rusage time
.endc
.end
