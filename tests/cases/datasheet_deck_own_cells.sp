* run at tt, 1.2 V, 27 C
.include cells.spice
.subckt alcub_bias VDD VSS IREF VBN
xmr IREF IREF VBN VSS sg13_lv_nmos w=1u l=1u
.ends
xbias vdd 0 iref vbn alcub_bias
.end
