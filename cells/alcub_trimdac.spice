* ALCUB trim DAC: binary current steering into the first-stage load
.subckt alcub_trimdac VDD VSS VBT CAL T5 T4 T3 T2 T1 T0 TA TB

* tail and splitter
* One tail sets the total. The bit devices share its drain and the gate VBT and split
* the total by width, so a bit needs no gate bias of its own. At ff 85 C a bit device
* runs at Vgs below zero, which a diode mirror at 1 nA could not reach.
* The tail is 32 um long so that the splitter, 1000 times its W/L, lifts its drain
* 70 mV beyond saturation at ss -40 C, and its DIBL against the VBT diode stays below 5%.
xtail tail VBT VSS VSS sg13_lv_nmos w=1u l=32u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ copy of the VBT diode, 63.5 I_LSB
xsplit5 bit5 VBT tail VSS sg13_lv_nmos w=1u l=4u m=64 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ 4 um2 half unit, one device a bit for its own mismatch draw
xsplit4 bit4 VBT tail VSS sg13_lv_nmos w=1u l=4u m=32 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ 32 half units
xsplit3 bit3 VBT tail VSS sg13_lv_nmos w=1u l=4u m=16 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ 16 half units
xsplit2 bit2 VBT tail VSS sg13_lv_nmos w=1u l=4u m=8 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ 8 half units
xsplit1 bit1 VBT tail VSS sg13_lv_nmos w=1u l=4u m=4 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ 4 half units
xsplit0 bit0 VBT tail VSS sg13_lv_nmos w=1u l=4u m=2 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ 2 half units
xsplit_half half VBT tail VSS sg13_lv_nmos w=1u l=4u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ I_LSB/2

* steering pairs
* The off device sees its gate at VSS and its source near 0.6 V, so it leaks nothing
* against a 1 nA LSB even at ff 85 C.
xsteer5_a TA T5 bit5 VSS sg13_lv_nmos w=1u l=0.5u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ up to 42 nA in weak inversion, little drain cap on TA
xsteer5_b TB t5_bar bit5 VSS sg13_lv_nmos w=1u l=0.5u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ matches the TA side
xsteer4_a TA T4 bit4 VSS sg13_lv_nmos w=1u l=0.5u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xsteer4_b TB t4_bar bit4 VSS sg13_lv_nmos w=1u l=0.5u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xsteer3_a TA T3 bit3 VSS sg13_lv_nmos w=1u l=0.5u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xsteer3_b TB t3_bar bit3 VSS sg13_lv_nmos w=1u l=0.5u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xsteer2_a TA T2 bit2 VSS sg13_lv_nmos w=1u l=0.5u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xsteer2_b TB t2_bar bit2 VSS sg13_lv_nmos w=1u l=0.5u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xsteer1_a TA T1 bit1 VSS sg13_lv_nmos w=1u l=0.5u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xsteer1_b TB t1_bar bit1 VSS sg13_lv_nmos w=1u l=0.5u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xsteer0_a TA T0 bit0 VSS sg13_lv_nmos w=1u l=0.5u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xsteer0_b TB t0_bar bit0 VSS sg13_lv_nmos w=1u l=0.5u ad=0.29p as=0.29p pd=2.58u ps=2.58u
* The search rounds down, so the half cell sits on TB while CAL and moves to TA after,
* which adds half a code to the code found.
xsteer_half_a TA cal_bar half VSS sg13_lv_nmos w=1u l=0.5u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xsteer_half_b TB CAL half VSS sg13_lv_nmos w=1u l=0.5u ad=0.29p as=0.29p pd=2.58u ps=2.58u

* complements
xinv_t5_n t5_bar T5 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ minimum, switches only once per bit
xinv_t5_p t5_bar T5 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u $ twice the NMOS for mobility
xinv_t4_n t4_bar T4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
xinv_t4_p t4_bar T4 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u
xinv_t3_n t3_bar T3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
xinv_t3_p t3_bar T3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u
xinv_t2_n t2_bar T2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
xinv_t2_p t2_bar T2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u
xinv_t1_n t1_bar T1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
xinv_t1_p t1_bar T1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u
xinv_t0_n t0_bar T0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
xinv_t0_p t0_bar T0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u
xinv_cal_n cal_bar CAL VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
xinv_cal_p cal_bar CAL VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u

* wire estimates
cw_tail tail VSS 5f
cw_bit5 bit5 VSS 2f
cw_bit4 bit4 VSS 2f
cw_bit3 bit3 VSS 2f
cw_bit2 bit2 VSS 2f
cw_bit1 bit1 VSS 2f
cw_bit0 bit0 VSS 2f
cw_half half VSS 2f
cw_t5_bar t5_bar VSS 1f
cw_t4_bar t4_bar VSS 1f
cw_t3_bar t3_bar VSS 1f
cw_t2_bar t2_bar VSS 1f
cw_t1_bar t1_bar VSS 1f
cw_t0_bar t0_bar VSS 1f
cw_cal_bar cal_bar VSS 1f
.ends
