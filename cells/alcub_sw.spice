* ALCUB input switches and the hold switch
.subckt alcub_sw VDD VSS VIN VCM OUTA VOUT INP INN CAL PHB HOLD RANGE OTA_RANGE
xinp VDD VSS CAL VCM VIN INP alcub_sw_select
xinn VDD VSS PHB VCM OUTA INN alcub_sw_select
xhold VDD VSS VIN HOLD RANGE OUTA VOUT OTA_RANGE alcub_sw_hold
.ends

* OUTA to VOUT while HOLD is low, with a wider gate beside it while RANGE is high
* The amplifier gets range 1 only while the load is connected (OTA_RANGE). With HOLD high it
* drives a few pF of its own, where the range 1 stage has an unstable inner loop.
.subckt alcub_sw_hold VDD VSS VIN HOLD RANGE A Y OTA_RANGE

* drive
xm_hold_inv_n hold_bar HOLD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ minimum logic
xm_hold_inv_p hold_bar HOLD VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u
xm_hold_buf_n hold_p hold_bar VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ the PMOS gates see a restored level
xm_hold_buf_p hold_p hold_bar VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u

* wide gate enable and the amplifier's range, HOLD low and RANGE high
xm_wide_nand_n1 wide_p hold_bar wide_mid VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u $ series pair, twice the width
xm_wide_nand_n2 wide_mid RANGE VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u
xm_wide_nand_p1 wide_p hold_bar VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u
xm_wide_nand_p2 wide_p RANGE VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u
xm_wide_inv_n OTA_RANGE wide_p VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
xm_wide_inv_p OTA_RANGE wide_p VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u

* gates
* The gate PMOS sit in an n-well of their own (well) that follows the higher of VIN and OUTA,
* so near the held level while VIN is steady. VOUT's drain then sees little reverse bias from
* the well, which cuts the PMOS leakage at ff 85 C to a third, and without body effect R_on at
* ss -40 C, 0.6 V falls from 76 to 23 kOhm um. The NMOS are off there and are sized to pull
* back what the PMOS push at ff 85 C (about 0.8 of the width), so the leakage into VOUT
* changes sign between 0.6 and 0.9 V.
* A well tied to VIN alone let OUTA's drains forward-bias it whenever OUTA ran above VIN: in
* phase B after a stored code a few steps off, and in the start-up search with VIN low, where
* the amplifier fed microamps into VIN and the search failed at ff 85 C.
* If VIN moves while VOUT is held, the well moves with it and VOUT drifts slowly towards the
* new input.

* range 0 gate
xm_gate_p A hold_p Y well sg13_lv_pmos w=3u l=0.13u ad=0.87p as=0.87p pd=6.58u ps=6.58u $ 7.2 kOhm at ss -40 C, 0.6 V: 1.6 us at 220 pF
xm_gate_n A hold_bar Y VSS sg13_lv_nmos w=2.4u l=0.13u ad=0.696p as=0.696p pd=5.38u ps=5.38u $ leakage balance, lower R_on at tt and ff

* range 1 gate
xm_wide_p A wide_p Y well sg13_lv_pmos w=9u l=0.13u ng=2 ad=1.305p as=2.61p pd=10.6u ps=21.2u $ 1.8 kOhm with the small gate: 1.8 us at 1 nF
xm_wide_n A OTA_RANGE Y VSS sg13_lv_nmos w=7.2u l=0.13u ng=2 ad=1.044p as=2.088p pd=8.6u ps=17.2u $ leakage balance

* well bias
* Each device conducts once the other side is a threshold lower, and in between the well
* floats within a junction drop of both. Minimum devices keep their leakage into VIN near 1 nA
* at ff 85 C.
xm_well_vin well A VIN well sg13_lv_pmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ well to VIN while OUTA is lower
xm_well_outa well VIN A well sg13_lv_pmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ well to OUTA while VIN is lower

* wire estimates
cw_well well VSS 3f
cw_hold_bar hold_bar VSS 2f
cw_hold_p hold_p VSS 2f
cw_wide_p wide_p VSS 3f
cw_ota_range OTA_RANGE VSS 2f
cw_wide_mid wide_mid VSS 1f
.ends

* Y follows A while SEL is high and B while it is low, break-before-make
.subckt alcub_sw_select VDD VSS SEL A B Y

* Cross-coupled NORs, each fed back through two inverters, open one gate before the
* other closes. The second inverter of each chain also gives the PMOS gate.
xm_inv_n sel_bar SEL VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ minimum logic
xm_inv_p sel_bar SEL VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u $ twice for the PMOS mobility

* side A
xm_nor_a_n1 on_a sel_bar VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
xm_nor_a_n2 on_a late_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
xm_nor_a_p1 nor_a_mid sel_bar VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u $ series pair, slow rise adds to the gap
xm_nor_a_p2 on_a late_b nor_a_mid VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u
xm_chain_a_n1 off_a on_a VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
xm_chain_a_p1 off_a on_a VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u
xm_chain_a_n2 late_a off_a VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
xm_chain_a_p2 late_a off_a VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u

* side B
xm_nor_b_n1 on_b SEL VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
xm_nor_b_n2 on_b late_a VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
xm_nor_b_p1 nor_b_mid SEL VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u
xm_nor_b_p2 on_b late_a nor_b_mid VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u
xm_chain_b_n1 off_b on_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
xm_chain_b_p1 off_b on_b VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u
xm_chain_b_n2 late_b off_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
xm_chain_b_p2 late_b off_b VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u

* transmission gates
* They drive only the OTA's input gates, so on-resistance hardly matters. Short devices
* are used because this kit leaks less at 0.13 um than at 1 um when off.
xm_gate_a_n A on_a Y VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ passes up to 0.6 V at 1.08 V
xm_gate_a_p A off_a Y VDD sg13_lv_pmos w=1.0u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ passes 0.9 V, wider for mobility
xm_gate_b_n B on_b Y VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
xm_gate_b_p B off_b Y VDD sg13_lv_pmos w=1.0u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u

* wire estimates
cw_sel_bar sel_bar VSS 1f
cw_on_a on_a VSS 1f
cw_off_a off_a VSS 1f
cw_late_a late_a VSS 1f
cw_nor_a_mid nor_a_mid VSS 1f
cw_on_b on_b VSS 1f
cw_off_b off_b VSS 1f
cw_late_b late_b VSS 1f
cw_nor_b_mid nor_b_mid VSS 1f
.ends
