* alcub_ota, extracted by Magic (a reduced test netlist)
.subckt alcub_ota VDD VSS INP INN OUT TA TB VBN VBNC VBP VBPC
X0 TB INP tail VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=10u pre_layout=0
X1 tail INN TA VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=10u pre_layout=0
X2 OUT boost VDD VDD sg13_lv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.3u pre_layout=0
X3 VDD boost OUT VDD sg13_lv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.3u pre_layout=0
X4 boost boost VDD VDD sg13_lv_pmos ad=0.29p pd=2.58u as=0.29p ps=2.58u w=1u
+ l=0.3u pre_layout=0
X5 TB OUT cap_cmim l=58u w=58u
X6 TB v2 cap_cmim l=11.5u w=11.5u
Cw0 TB OUT 2.5f
Cw1 TB VSS 1.2e-14
.ends alcub_ota
