# alcub_cal at the 2 kHz bench clock
current_design alcub_cal

set clk_period 500000.0
create_clock -name clk -period $clk_period [get_ports clk]

# 5% derate, early and late, on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# detector output
# The fastest move of DOUT after a clock edge comes when CAL drops at the edge that decides
# bit 0: DOUT falls 68 ps after DETEN at ff and 1.32 V, at -40 C as at 85 C (flow/det_response.sp,
# schematic detector). The logic's own clock-to-DETEN delay comes on top, so 60 ps is a lower bound.
# The det bench reads DOUT 1 us before AZ rises, so the decision is final by then.
set_input_delay -clock clk -min 0.06 [get_ports det]
set_input_delay -clock clk -max [expr $clk_period - 1000.0] [get_ports det]

# The reset is released through the synchroniser, so its input keeps a bound only.
set_max_delay -ignore_clock_latency -from [get_ports rst_n] $clk_period
set_false_path -hold -from [get_ports rst_n]

# host inputs
# BGREQ comes from the host's logic on this clock. LOAD and CODE hold still from the release
# of reset to DONE, but are timed as if they too moved right after an edge.
set host_inputs [get_ports {bg_req load code[*]}]
set_input_delay -clock clk -min 0.0 $host_inputs
set_input_delay -clock clk -max [expr 0.2 * $clk_period] $host_inputs

set_driving_cell -lib_cell sg13g2_buf_1 [get_ports {det rst_n bg_req load code[*]}]
set_output_delay -clock clk [expr 0.2 * $clk_period] [all_outputs]
set_load 0.02 [all_outputs]
