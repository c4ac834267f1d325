* ALCUB bias: cascoded mirrors from IREF
.subckt alcub_bias VDD VSS IREF VBN VBNC VBP VBPC VBT VBD

* reference stack
* Both devices are diodes, so the reference needs no other bias and nothing loops back
* to it. IREF itself is the cascode gate of the NMOS copies below, which puts their
* drains at VBN, the diode's own Vds.
* The NMOS unit is 1/48 um because this kit's NMOS keeps a large DIBL even at long
* lengths (a 1/2 um unit gains 60% of current from 0.2 to 0.9 V of drain). Its Vgs of
* 0.23 V at ff 85 C also leaves the cascoded copies 90 mV beyond saturation there.
xmr_cascode IREF IREF VBN VSS sg13_lv_nmos w=1u l=1u m=10 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ cascode unit, 10 for 0.5 uA
xmr_mirror VBN VBN VSS VSS sg13_lv_nmos w=1u l=48u m=10 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ sink unit, 10 for 0.5 uA

* VBP leg, 100 nA
xm1_sink p_fold VBN VSS VSS sg13_lv_nmos w=1u l=48u m=2 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ two units, exact copy of IREF/5
xm1_sink_cascode VBP IREF p_fold VSS sg13_lv_nmos w=1u l=1u m=2 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ holds the copy at the reference's Vds
xm1_diode VBP VBP VDD VDD sg13_lv_pmos w=2u l=2u m=2 ad=0.58p as=0.58p pd=4.58u ps=4.58u $ source unit, Vsd = Vsg >= 0.22 V

* VBPC leg, 50 nA
* At ss the PMOS stack leaves VBPC near 0.2 V, below the cascode's source level, so the
* cascode runs in triode there and the sink sees about 0.2 V, 3% low. At tt and ff it
* holds the sink at VBN against the 0.5-0.9 V that VBPC reaches.
xm2_sink pc_fold VBN VSS VSS sg13_lv_nmos w=1u l=48u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ one unit
xm2_sink_cascode VBPC IREF pc_fold VSS sg13_lv_nmos w=1u l=1u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ cascode unit
xm2_cascode VBPC VBPC pc_mid VDD sg13_lv_pmos w=2u l=1u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ replica of the PMOS cascode unit
xm2_bottom pc_mid pc_mid VDD VDD sg13_lv_pmos w=2u l=2u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ source unit, sets its drain near Vsg

* VBNC leg, 50 nA
* A replica of the reference stack: VBNC sits one cascode Vgs above VBN, so every NMOS
* cascode holds its unit's drain at VBN, the diode's own Vds.
xm3_source VBNC VBP VDD VDD sg13_lv_pmos w=2u l=2u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ one unit
xm3_cascode VBNC VBNC nc_mid VSS sg13_lv_nmos w=1u l=1u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ replica of the NMOS cascode unit
xm3_bottom nc_mid nc_mid VSS VSS sg13_lv_nmos w=1u l=48u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ replica of the sink unit

* VBD leg, 50 nA
* Its own diode, so the detector's switching cannot kick VBN.
xm4_source d_top VBP VDD VDD sg13_lv_pmos w=2u l=2u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ one unit
xm4_source_cascode VBD VBPC d_top VDD sg13_lv_pmos w=2u l=1u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ PMOS cascode unit
xm4_diode VBD VBD VSS VSS sg13_lv_nmos w=1u l=2u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ sink unit of the detector

* VBT leg, 90 nA
* The DAC's tail copies this diode within 4% over the corners and splits its current among
* 127 half units, so I_LSB = 90 nA / 63.5 = 1.42 nA, a 0.6 mV step on the amplifier's Gm1
* of 4.6 uS.
* The width of xm5_source and xm5_source_cascode is the one ratio that sets the step.
xm5_source t_top VBP VDD VDD sg13_lv_pmos w=1.8u l=2u m=2 ad=0.52p as=0.52p pd=4.18u ps=4.18u $ 0.9 of a unit a finger, two fingers as in the VBP diode
xm5_source_cascode VBT VBPC t_top VDD sg13_lv_pmos w=1.8u l=1u m=2 ad=0.52p as=0.52p pd=4.18u ps=4.18u $ cascode scaled with the source
xm5_diode VBT VBT VSS VSS sg13_lv_nmos w=1u l=32u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ replica of the DAC tail

* wire estimates
cw_p_fold p_fold VSS 1f
cw_pc_fold pc_fold VSS 1f
cw_pc_mid pc_mid VSS 1f
cw_nc_mid nc_mid VSS 1f
cw_d_top d_top VSS 1f
cw_t_top t_top VSS 1f
.ends
