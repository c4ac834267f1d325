* ALCUB bias: cascoded mirrors from IREF
.subckt alcub_bias VDD VSS IREF VBN VBNC VBP VBPC VBT VBD

* reference stack
* Both devices are diodes, so the reference needs no other bias and nothing loops back
* to it. IREF itself is the cascode gate of the NMOS copies below, which puts their
* drains at VBN, the diode's own Vds.
xmr_cascode IREF IREF VBN VSS sg13_lv_nmos w=1u l=1u m=10 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ cascode unit, 10 for 0.5 uA
xmr_mirror VBN VBN VSS VSS sg13_lv_nmos w=1u l=2u m=10 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ sink unit, 10 for 0.5 uA

* VBP leg, 100 nA
xm1_sink p_fold VBN VSS VSS sg13_lv_nmos w=1u l=2u m=2 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ two units, exact copy of IREF/10
xm1_sink_cascode VBP IREF p_fold VSS sg13_lv_nmos w=1u l=1u m=2 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ holds the copy at the reference's Vds
xm1_diode VBP VBP VDD VDD sg13_lv_pmos w=2u l=2u m=2 ad=0.58p as=0.58p pd=4.58u ps=4.58u $ source unit, Vsd = Vsg >= 0.22 V

* VBPC leg, 50 nA
* A cascode gate needs no precise current, so a plain copy feeds it and keeps the leg
* inside 1.08 V at ss.
xm2_sink VBPC VBN VSS VSS sg13_lv_nmos w=1u l=2u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ one unit
xm2_cascode VBPC VBPC pc_mid VDD sg13_lv_pmos w=2u l=1u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ replica of the PMOS cascode unit
xm2_bottom pc_mid pc_mid VDD VDD sg13_lv_pmos w=2u l=2u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ source unit, sets its drain near Vsg

* VBNC leg, 50 nA
* The lower diode is four times weaker than a unit so that the unit sink's drain stays
* above 0.15 V at ff 85 C, where VBN alone is only 0.1 V.
xm3_source VBNC VBP VDD VDD sg13_lv_pmos w=2u l=2u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ one unit, plain: VBNC is 0.63 V at ss
xm3_cascode VBNC VBNC nc_mid VSS sg13_lv_nmos w=1u l=1u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ replica of the NMOS cascode unit
xm3_bottom nc_mid nc_mid VSS VSS sg13_lv_nmos w=1u l=8u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ W/L a quarter of a unit, about +40 mV

* VBD leg, 50 nA
* Its own diode, so the detector's switching cannot kick VBN.
xm4_source d_top VBP VDD VDD sg13_lv_pmos w=2u l=2u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ one unit
xm4_source_cascode VBD VBPC d_top VDD sg13_lv_pmos w=2u l=1u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ PMOS cascode unit
xm4_diode VBD VBD VSS VSS sg13_lv_nmos w=1u l=2u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ sink unit

* VBT leg, 100 nA
* The DAC's tail copies this diode and splits its current among 127 half units. Its
* drain sits 70 mV lower than the diode's, so I_LSB = 0.9 x 100 nA / 63.5 = 1.42 nA,
* a 0.6 mV step on the amplifier's Gm1 of 4.6 uS.
* The width of xm5_source and xm5_source_cascode is the one ratio that sets the step.
xm5_source t_top VBP VDD VDD sg13_lv_pmos w=4u l=2u ad=1.16p as=1.16p pd=8.58u ps=8.58u $ 2 units
xm5_source_cascode VBT VBPC t_top VDD sg13_lv_pmos w=4u l=1u ad=1.16p as=1.16p pd=8.58u ps=8.58u $ cascode scaled with the source
xm5_diode VBT VBT VSS VSS sg13_lv_nmos w=1u l=2u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ replica of the DAC tail

* wire estimates
cw_p_fold p_fold VSS 1f
cw_pc_mid pc_mid VSS 1f
cw_nc_mid nc_mid VSS 1f
cw_d_top d_top VSS 1f
cw_t_top t_top VSS 1f
.ends
