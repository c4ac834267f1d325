* ALCUB model: error and sampled noise of the offset detector, detector alone

* supply and reference
vdd vdd 0 {vdd}
iref vdd iref 0.5u
rshunt vdd iref 100meg
xbias vdd 0 iref vbn vbnc vbp vbpc vbt vbd alcub_bias

* amplifier output held still at VCM
vdrive drive 0 0.75 ac 1
rsource drive out 1k
cload out 0 100p

* zeroing until 100 us, then one phase B of 250 us
vaz az_source 0 pwl(0 {vdd} 100u {vdd} 100.02u 0)
raz az_source az 1k
vdeten deten_source 0 {vdd}
rdeten deten_source deten 1k

xdet vdd 0 out az deten vbd dout alcub_det

.control
* noise frozen on the sense node when the zeroing gates open
op
noise v(xdet.stage1) vdrive dec 20 10 1g
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata model_detector_noise.dat onoise_spectrum

* sense node drift over phase B with the output still
* Once the stages resolve they swing the supply in about 0.1 us, so the step is held to 50 ns.
save v(xdet.sense)
tran 0.2u 350u 0 0.05u
meas tran sense_zeroed find v(xdet.sense) at=99u
meas tran sense_decided find v(xdet.sense) at=350u
let detector_error_v = sense_decided - sense_zeroed
print detector_error_v
.endc
.end
