* The cells of bench ota_loop
* alcub_ota, extracted by Magic
.subckt alcub_ota VDD VSS INP INN OUT
X0 OUT INN VSS VSS sg13_lv_nmos w=1u l=1u
.ends alcub_ota
