* ALCUB top: wiring of the five leaf cells
.subckt alcub VDD VSS VIN VCM VOUT IREF CAL AZ PHB DETEN T5 T4 T3 T2 T1 T0 DOUT RANGE HOLD
xbias VDD VSS IREF vbn vbnc vbp vbpc vbt vbd alcub_bias
xsw VDD VSS VIN VCM outa VOUT inp inn CAL PHB HOLD RANGE ota_range alcub_sw
xota VDD VSS inp inn outa ta tb vbn vbnc vbp vbpc ota_range alcub_ota
xdac VDD VSS vbt CAL T5 T4 T3 T2 T1 T0 ta tb alcub_trimdac
xdet VDD VSS outa AZ DETEN vbd DOUT alcub_det

* wire estimates
cw_inp inp VSS 5f
cw_inn inn VSS 5f
cw_outa outa VSS 10f
cw_ota_range ota_range VSS 5f
cw_ta ta VSS 3f
cw_tb tb VSS 3f
cw_bias1 vbn VSS 5f
cw_bias2 vbnc VSS 5f
cw_bias3 vbp VSS 5f
cw_bias4 vbpc VSS 5f
cw_bias5 vbt VSS 3f
cw_bias6 vbd VSS 3f
.ends
