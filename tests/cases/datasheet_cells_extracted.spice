* The cells of bench settle
* alcub_ota, extracted by Magic
.subckt alcub_ota VDD VSS INP INN OUT
X0 OUT INN VSS VSS sg13_lv_nmos w=1u l=1u
.ends alcub_ota
* alcub_bias
.subckt alcub_bias VDD VSS IREF VBN
* wire estimates
xmr IREF IREF VBN VSS sg13_lv_nmos w=1u l=1u
.ends
* alcub_sw
.subckt alcub_sw_select VDD VSS SEL A B Y
xm1 A SEL Y VSS sg13_lv_nmos w=1u l=0.13u
.ends
.subckt alcub_sw VDD VSS SEL A B Y
x1 VDD VSS SEL A B Y alcub_sw_select
.ends
