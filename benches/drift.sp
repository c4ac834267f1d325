* ALCUB drift bench: whole circuit from a stored code through LOAD, background cycles with VIN steady into 100 pF
.include cells/alcub.spice

* supply and reference ramp up together
vsupply vdd 0 pwl(0 0 20u {vdd})
iref vdd iref pwl(0 0 20u 0.5u)
rshunt vdd iref 100meg

vvcm vcm_source 0 0.75
rvcm vcm_source vcm 1k
vvin vin_source 0 0.75
rvin vin_source vin 1k

* clock and reset
* Reset, the synchroniser, LOAD's wait edge and the edge after it, at which no cycle may
* start, need no analog settling, so those six edges come every 10 us from 50 us. DONE rises at
* 90 us and HOLD falls at 95 us. The 2 kHz clock takes over at 350 us with the first cycle.
vclk_reset clk clk_slow pulse(0 {vdd} 50u 50n 50n 4.95u 10u 6)
vclk clk_slow 0 pulse(0 {vdd} 350u 50n 50n 249.95u 500u)
vrst rst_n 0 pwl(0 0 65u 0 65.05u {vdd})

* stored code through LOAD, background cycles asked for from the start
* With load_level and bgreq_level at 0 the bench runs the start-up search alone.
.param load_code=32
.param load_level=1
.param bgreq_level=1
vbgreq bgreq 0 {bgreq_level*vdd}
vload load 0 {load_level*vdd}
vcode5 c5 0 {vdd*(floor(load_code/32)%2)}
vcode4 c4 0 {vdd*(floor(load_code/16)%2)}
vcode3 c3 0 {vdd*(floor(load_code/8)%2)}
vcode2 c2 0 {vdd*(floor(load_code/4)%2)}
vcode1 c1 0 {vdd*(floor(load_code/2)%2)}
vcode0 c0 0 {vdd*(load_code%2)}

* calibration logic
.model logic_in adc_bridge(in_low={vdd/2} in_high={vdd/2})
.model logic_out dac_bridge(out_low=0 out_high={vdd} t_rise=20n t_fall=20n)
.model logic_out_late dac_bridge(out_low=0 out_high={vdd} t_rise=50n t_fall=20n)
.model alcub_cal d_cosim(simulation="$ROOT/build/alcub_cal_cosim.so")
abridge_in [clk rst_n dout bgreq load c5 c4 c3 c2 c1 c0] [clk_d rst_n_d dout_d bgreq_d load_d c5_d c4_d c3_d c2_d c1_d c0_d] logic_in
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
rrange range 0 1k
