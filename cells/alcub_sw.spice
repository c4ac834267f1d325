* ALCUB input switches
.subckt alcub_sw VDD VSS VIN VCM OUT INP INN CAL PHB

* INP select
* Cross-coupled NORs, each fed back through two inverters, open one gate before the
* other closes. The second inverter of each chain also gives the PMOS gate.
xmcal_inv_n cal_bar CAL VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ minimum logic
xmcal_inv_p cal_bar CAL VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u $ twice for the PMOS mobility
xmcal_nor_a_n1 cal_on_a cal_bar VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
xmcal_nor_a_n2 cal_on_a cal_late_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
xmcal_nor_a_p1 cal_nor_a_mid cal_bar VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u $ series pair, slow rise adds to the gap
xmcal_nor_a_p2 cal_on_a cal_late_b cal_nor_a_mid VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u
xmcal_chain_a_n1 cal_off_a cal_on_a VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
xmcal_chain_a_p1 cal_off_a cal_on_a VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u
xmcal_chain_a_n2 cal_late_a cal_off_a VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
xmcal_chain_a_p2 cal_late_a cal_off_a VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u
xmcal_nor_b_n1 cal_on_b CAL VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
xmcal_nor_b_n2 cal_on_b cal_late_a VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
xmcal_nor_b_p1 cal_nor_b_mid CAL VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u
xmcal_nor_b_p2 cal_on_b cal_late_a cal_nor_b_mid VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u
xmcal_chain_b_n1 cal_off_b cal_on_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
xmcal_chain_b_p1 cal_off_b cal_on_b VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u
xmcal_chain_b_n2 cal_late_b cal_off_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
xmcal_chain_b_p2 cal_late_b cal_off_b VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u

* INP gates
* The gates drive only the OTA's input gates, so on-resistance hardly matters. Short
* devices are used because this kit leaks less at 0.13 um than at 1 um when off.
xmcal_gate_a_n VCM cal_on_a INP VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ passes up to 0.6 V at 1.08 V
xmcal_gate_a_p VCM cal_off_a INP VDD sg13_lv_pmos w=1.0u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ passes 0.9 V, wider for mobility
xmcal_gate_b_n VIN cal_on_b INP VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
xmcal_gate_b_p VIN cal_off_b INP VDD sg13_lv_pmos w=1.0u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u

* INN select
xmphb_inv_n phb_bar PHB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
xmphb_inv_p phb_bar PHB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u
xmphb_nor_a_n1 phb_on_a phb_bar VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
xmphb_nor_a_n2 phb_on_a phb_late_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
xmphb_nor_a_p1 phb_nor_a_mid phb_bar VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u
xmphb_nor_a_p2 phb_on_a phb_late_b phb_nor_a_mid VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u
xmphb_chain_a_n1 phb_off_a phb_on_a VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
xmphb_chain_a_p1 phb_off_a phb_on_a VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u
xmphb_chain_a_n2 phb_late_a phb_off_a VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
xmphb_chain_a_p2 phb_late_a phb_off_a VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u
xmphb_nor_b_n1 phb_on_b PHB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
xmphb_nor_b_n2 phb_on_b phb_late_a VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
xmphb_nor_b_p1 phb_nor_b_mid PHB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u
xmphb_nor_b_p2 phb_on_b phb_late_a phb_nor_b_mid VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u
xmphb_chain_b_n1 phb_off_b phb_on_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
xmphb_chain_b_p1 phb_off_b phb_on_b VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u
xmphb_chain_b_n2 phb_late_b phb_off_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
xmphb_chain_b_p2 phb_late_b phb_off_b VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u

* INN gates
xmphb_gate_a_n VCM phb_on_a INN VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
xmphb_gate_a_p VCM phb_off_a INN VDD sg13_lv_pmos w=1.0u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xmphb_gate_b_n OUT phb_on_b INN VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
xmphb_gate_b_p OUT phb_off_b INN VDD sg13_lv_pmos w=1.0u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u

* wire estimates
cw_cal_bar cal_bar VSS 1f
cw_cal_on_a cal_on_a VSS 1f
cw_cal_off_a cal_off_a VSS 1f
cw_cal_late_a cal_late_a VSS 1f
cw_cal_nor_a_mid cal_nor_a_mid VSS 1f
cw_cal_on_b cal_on_b VSS 1f
cw_cal_off_b cal_off_b VSS 1f
cw_cal_late_b cal_late_b VSS 1f
cw_cal_nor_b_mid cal_nor_b_mid VSS 1f
cw_phb_bar phb_bar VSS 1f
cw_phb_on_a phb_on_a VSS 1f
cw_phb_off_a phb_off_a VSS 1f
cw_phb_late_a phb_late_a VSS 1f
cw_phb_nor_a_mid phb_nor_a_mid VSS 1f
cw_phb_on_b phb_on_b VSS 1f
cw_phb_off_b phb_off_b VSS 1f
cw_phb_late_b phb_late_b VSS 1f
cw_phb_nor_b_mid phb_nor_b_mid VSS 1f
.ends
