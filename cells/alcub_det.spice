* ALCUB offset detector
.subckt alcub_det VDD VSS OUT AZ DETEN VBD DOUT

* coupling
xcouple sense OUT cap_cmim w=26u l=26u $ 1.0 pF, bottom plate on the driven side

* first stage
* The PMOS is the gain device and the NMOS side is a 50 nA sink with the input NMOS as
* its cascode, so the trip point sits one Vsg below VDD.
xm1_enable s1_top det_bar VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ switch, small drop
xm1_input_p stage1 sense s1_top VDD sg13_lv_pmos w=2u l=1u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ gain device, few fF on the sense node
xm1_input_n stage1 sense s1_fold VSS sg13_lv_nmos w=1u l=0.5u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ cascode of the sink
xm1_sink s1_fold VBD s1_foot VSS sg13_lv_nmos w=1u l=2u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ unit, 50 nA
xm1_sink_enable s1_foot DETEN VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ switch, small drop
xm1_park stage1 det_bar VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ pulls the parked output low

* trip replica
* A copy of the first stage with its input on its output. While the zeroing gates are
* open it holds their middle node at the trip point, so the gate on the sense node sees
* almost no drain-source voltage and its gates sit well past off.
xm2_enable r_top det_bar VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ as xm1_enable
xm2_input_p trip trip r_top VDD sg13_lv_pmos w=2u l=1u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ as xm1_input_p
xm2_input_n trip trip r_fold VSS sg13_lv_nmos w=1u l=0.5u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ as xm1_input_n
xm2_sink r_fold VBD r_foot VSS sg13_lv_nmos w=1u l=2u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ unit, 50 nA
xm2_sink_enable r_foot DETEN VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ as xm1_sink_enable

* zeroing gates
* Minimum devices: they carry no current, and the charge they inject on opening is
* about 0.05 fC, 50 uV on 1 pF against a 50 mV ramp.
xm3_sense_n sense zero middle VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ minimum, least charge and leakage
xm3_sense_p sense zero_bar middle VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ minimum, least charge and leakage
xm3_output_n middle zero stage1 VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ minimum
xm3_output_p middle zero_bar stage1 VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ minimum
xm3_guard_n middle zero_bar trip VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ minimum
xm3_guard_p middle zero trip VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ minimum

* second and third stages
* No enables: when parked, the low first-stage output turns off the NMOS side here, and
* the high second-stage output the PMOS side of the third.
xm4_input_p stage2 stage1 VDD VDD sg13_lv_pmos w=2u l=1u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ as the first stage
xm4_input_n stage2 stage1 s2_fold VSS sg13_lv_nmos w=1u l=0.5u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ as the first stage
xm4_sink s2_fold VBD VSS VSS sg13_lv_nmos w=1u l=2u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ unit, 50 nA
xm5_input_p stage3 stage2 VDD VDD sg13_lv_pmos w=2u l=1u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ as the first stage
xm5_input_n stage3 stage2 s3_fold VSS sg13_lv_nmos w=1u l=0.5u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ as the first stage
xm5_sink s3_fold VBD VSS VSS sg13_lv_nmos w=1u l=2u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ unit, 50 nA

* output, low unless enabled
* DOUT = NOR(stage3, det_bar). Long devices limit the through current while stage3 still
* sits near its trip point during zeroing.
xm6_n1 DOUT stage3 VSS VSS sg13_lv_nmos w=0.3u l=1u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ long, limits through current
xm6_n2 DOUT det_bar VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ minimum
xm6_p1 out_mid stage3 VDD VDD sg13_lv_pmos w=0.3u l=1u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ long, limits through current
xm6_p2 DOUT det_bar out_mid VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u $ minimum logic

* control
* zero = AZ or not DETEN, so disabling closes the zeroing gates and parks the sense
* node at VSS through the first-stage output.
xm7_det_n det_bar DETEN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
xm7_det_p det_bar DETEN VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u
xm7_az_n az_bar AZ VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
xm7_az_p az_bar AZ VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u
xm7_nand_n1 zero az_bar nand_mid VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
xm7_nand_n2 nand_mid DETEN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
xm7_nand_p1 zero az_bar VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u
xm7_nand_p2 zero DETEN VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u
xm7_zero_n zero_bar zero VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
xm7_zero_p zero_bar zero VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u

* wire estimates
cw_sense sense VSS 2f
cw_middle middle VSS 1f
cw_trip trip VSS 1f
cw_stage1 stage1 VSS 2f
cw_stage2 stage2 VSS 2f
cw_stage3 stage3 VSS 2f
cw_s1_top s1_top VSS 1f
cw_s1_fold s1_fold VSS 1f
cw_s1_foot s1_foot VSS 1f
cw_r_top r_top VSS 1f
cw_r_fold r_fold VSS 1f
cw_r_foot r_foot VSS 1f
cw_s2_fold s2_fold VSS 1f
cw_s3_fold s3_fold VSS 1f
cw_out_mid out_mid VSS 1f
cw_det_bar det_bar VSS 1f
cw_az_bar az_bar VSS 1f
cw_nand_mid nand_mid VSS 1f
cw_zero zero VSS 1f
cw_zero_bar zero_bar VSS 1f
.ends
