* ALCUB input switches and the hold switch
.subckt alcub_sw VDD VSS VIN VCM OUTA VOUT INP INN CAL PHB HOLD RANGE
xinp VDD VSS CAL VCM VIN INP alcub_sw_select
xinn VDD VSS PHB VCM OUTA INN alcub_sw_select
xhold VDD VSS HOLD RANGE OUTA VOUT alcub_sw_hold
.ends

* OUTA to VOUT while HOLD is low, with a wider gate beside it while RANGE is high
.subckt alcub_sw_hold VDD VSS HOLD RANGE A Y

* drive
xm_hold_inv_n hold_bar HOLD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ minimum logic
xm_hold_inv_p hold_bar HOLD VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u
xm_hold_buf_n hold_p hold_bar VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ the PMOS gates see a restored level
xm_hold_buf_p hold_p hold_bar VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u

* wide gate enable, NAND of HOLD low and RANGE high
xm_wide_nand_n1 wide_p hold_bar wide_mid VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u $ series pair, twice the width
xm_wide_nand_n2 wide_mid RANGE VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u
xm_wide_nand_p1 wide_p hold_bar VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u
xm_wide_nand_p2 wide_p RANGE VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u
xm_wide_inv_n wide_n wide_p VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
xm_wide_inv_p wide_n wide_p VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u

* range 0 gate
* At ss -40 C the NMOS has 3 MOhm um at 0.6 V, so the PMOS alone carries the range there:
* 76 kOhm um at 0.6 V, 9 kOhm with 8.5 um, R_on C_L 2 us at 220 pF.
xm_gate_p A hold_p Y VDD sg13_lv_pmos w=9u l=0.13u ng=2 ad=1.305p as=2.61p pd=10.6u ps=21.2u $ 8.4 kOhm at ss -40 C, 0.6 V
xm_gate_n A hold_bar Y VSS sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ lowers R_on near 0.6 V at tt and ff

* range 1 gate, 2 kOhm with the range 0 gate at ss -40 C, 0.6 V
xm_wide_p A wide_p Y VDD sg13_lv_pmos w=30u l=0.13u ng=6 ad=4.35p as=5.8p pd=33.2u ps=44.3u $ 2.5 kOhm alone
xm_wide_n A wide_n Y VSS sg13_lv_nmos w=6u l=0.13u ng=2 ad=0.87p as=1.74p pd=7.2u ps=14.4u

* wire estimates
cw_hold_bar hold_bar VSS 2f
cw_hold_p hold_p VSS 2f
cw_wide_p wide_p VSS 3f
cw_wide_n wide_n VSS 2f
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
