* The cells of bench det
* alcub_bias
.subckt alcub_bias VDD VSS IREF VBN
xmr IREF IREF VBN VSS sg13_lv_nmos w=1u l=1u
.ends
* alcub_det
.subckt alcub_det VDD VSS OUT DOUT
xm1 DOUT OUT VSS VSS sg13_lv_nmos w=1u l=1u
.ends
