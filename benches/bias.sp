* ALCUB bias headroom and bias currents in buffer mode
.include cells/alcub.spice
.include benches/fixture.inc
.param vin=0.75

xdut vdd 0 vin vcm vout iref cal az phb deten t5 t4 t3 t2 t1 t0 dout range hold alcub
rphb phb low 1k

vvcm vcm_source 0 0.75
rvcm vcm_source vcm 1k
vvin vin_source 0 {vin}
rvin vin_source vin 1k

.nodeset v(vout)={vin} v(xdut.outa)={vin} v(xdut.inp)={vin} v(xdut.inn)={vin}

* thermal voltage from the deck's temperature
bthermal thermal 0 v={8.617333e-5 * (temper + 273.15)}

* replicas
* Each copy device is repeated here with its gate, source and drain forced to the
* voltages measured in the circuit, so its current is read from a bench source. This
* works on an extracted core too, where device probes are gone.
egate_n gate_n 0 xdut.vbn 0 1
egate_p gate_p 0 xdut.vbp 0 1
egate_t gate_t 0 xdut.vbt 0 1
edrain_tail drain_tail 0 xdut.xota.tail 0 1
edrain_sink2 drain_sink2 0 xdut.xota.sink2 0 1
edrain_boost drain_boost 0 xdut.xota.boostc 0 1
edrain_clamp drain_clamp 0 xdut.xota.clamp 0 1
edrain_fold drain_fold 0 xdut.xbias.p_fold 0 1
edrain_vbpc drain_vbpc 0 xdut.xbias.pc_fold 0 1
edrain_vbnc drain_vbnc 0 xdut.vbnc 0 1
edrain_vbd drain_vbd 0 xdut.xbias.d_top 0 1
edrain_vbt drain_vbt 0 xdut.xbias.t_top 0 1
edrain_dac drain_dac 0 xdut.xdac.tail 0 1

xrep_tail drain_tail gate_n 0 0 sg13_lv_nmos w=1u l=48u ad=0.29p as=0.29p pd=2.58u ps=2.58u m=8
xrep_sink2 drain_sink2 gate_n 0 0 sg13_lv_nmos w=1u l=48u ad=0.29p as=0.29p pd=2.58u ps=2.58u m=60
xrep_boost drain_boost gate_n 0 0 sg13_lv_nmos w=1u l=48u ad=0.29p as=0.29p pd=2.58u ps=2.58u m=2
xrep_clamp drain_clamp gate_n 0 0 sg13_lv_nmos w=1u l=48u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xrep_fold drain_fold gate_n 0 0 sg13_lv_nmos w=1u l=48u ad=0.29p as=0.29p pd=2.58u ps=2.58u m=2
xrep_vbpc drain_vbpc gate_n 0 0 sg13_lv_nmos w=1u l=48u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xrep_vbnc drain_vbnc gate_p vdd vdd sg13_lv_pmos w=2u l=2u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xrep_vbd drain_vbd gate_p vdd vdd sg13_lv_pmos w=2u l=2u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xrep_vbt drain_vbt gate_p vdd vdd sg13_lv_pmos w=1.8u l=2u ad=0.52p as=0.52p pd=4.18u ps=4.18u m=2
xrep_dac drain_dac gate_t 0 0 sg13_lv_nmos w=1u l=32u ad=0.29p as=0.29p pd=2.58u ps=2.58u

.control
op

* reference current, the fixture's source plus its 100 Meg shunt
let iref_a = 0.5e-6 + (v(vdd) - v(iref)) / 100e6

* headroom of the amplifier's sources and cascodes
let vdss = 4.4 * v(thermal)
let vds_load = v(vdd) - v(xdut.tb)
let vds_tail = v(xdut.xota.tail)
let vds_sink2 = v(xdut.xota.sink2)
let vds_sink2_cascode = v(xdut.xota.v2) - v(xdut.xota.sink2)
let vds_boost = v(xdut.xota.boostc)
let vds_boost_cascode = v(xdut.xota.boost) - v(xdut.xota.boostc)
let vds_clamp = v(xdut.xota.clamp)
let lowest = min(min(min(vds_load, vds_tail), min(vds_sink2, vds_sink2_cascode)), min(min(vds_boost, vds_boost_cascode), vds_clamp))
let headroom_mv = 1000 * (lowest - vdss)
print vdss vds_load vds_tail vds_sink2 vds_sink2_cascode vds_boost vds_boost_cascode vds_clamp

* headroom of the bias copies and the trim DAC's tail, reported
let vds_reference = v(xdut.vbn)
let vds_vbp_sink = v(xdut.xbias.p_fold)
let vds_vbp_cascode = v(xdut.vbp) - v(xdut.xbias.p_fold)
let vds_vbpc_sink = v(xdut.xbias.pc_fold)
let vds_vbpc_cascode = v(xdut.vbpc) - v(xdut.xbias.pc_fold)
let vds_vbnc_source = v(vdd) - v(xdut.vbnc)
let vds_vbd_source = v(vdd) - v(xdut.xbias.d_top)
let vds_vbd_cascode = v(xdut.xbias.d_top) - v(xdut.vbd)
let vds_vbt_source = v(vdd) - v(xdut.xbias.t_top)
let vds_vbt_cascode = v(xdut.xbias.t_top) - v(xdut.vbt)
let vds_dac_tail = v(xdut.xdac.tail)
print vds_reference vds_vbp_sink vds_vbp_cascode vds_vbpc_sink vds_vbpc_cascode vds_vbnc_source
print vds_vbd_source vds_vbd_cascode vds_vbt_source vds_vbt_cascode vds_dac_tail

* bias currents against their ratios of IREF
let err_tail = 100 * (-i(edrain_tail) / (0.8 * iref_a) - 1)
let err_sink2 = 100 * (-i(edrain_sink2) / (6 * iref_a) - 1)
let err_boost = 100 * (-i(edrain_boost) / (0.2 * iref_a) - 1)
let err_clamp = 100 * (-i(edrain_clamp) / (0.1 * iref_a) - 1)
let err_fold = 100 * (-i(edrain_fold) / (0.2 * iref_a) - 1)
let err_vbpc = 100 * (-i(edrain_vbpc) / (0.1 * iref_a) - 1)
let err_vbnc = 100 * (i(edrain_vbnc) / (0.1 * iref_a) - 1)
let err_vbd = 100 * (i(edrain_vbd) / (0.1 * iref_a) - 1)
let err_vbt = 100 * (i(edrain_vbt) / (0.18 * iref_a) - 1)
let err_dac = 100 * (-i(edrain_dac) / (0.18 * iref_a) - 1)
print err_tail err_sink2 err_boost err_clamp err_fold err_vbpc err_vbnc err_vbd err_vbt err_dac
let ota_err = max(max(abs(err_tail), abs(err_sink2)), max(abs(err_boost), abs(err_clamp)))
let leg_err = max(max(max(abs(err_fold), abs(err_vbpc)), max(abs(err_vbnc), abs(err_vbd))), abs(err_vbt))
let bias_err_pct = max(max(ota_err, leg_err), abs(err_dac))
print headroom_mv bias_err_pct
.endc
.end
