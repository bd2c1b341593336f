#-------------------------------------------------------------------------------
# constraint.sdc       timing constraints of gain_ctl
#-------------------------------------------------------------------------------
current_design gain_ctl

# ---- clock -------------------------------------------------------------------
# The flow reads its synthesis target from the name clk_period.
set clk_period 10000.0
create_clock -name clk -period $clk_period [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ---- derates -----------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---- ports -------------------------------------------------------------------
set asynchronous [get_ports {RST_N ZC PRE20 G[*]}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $asynchronous
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports CLK]
set_load 0.01 [all_outputs]

# The request, crossing and reset pins are asynchronous and enter synchronisers.
# Their wires are bounded to a hundredth of the 1 us request skew, and they get
# no hold check.
set_input_delay -clock clk 0.0 $asynchronous
set_max_delay 10.0 -ignore_clock_latency -from $asynchronous
set_false_path -hold -from $asynchronous

# PRE20A and GA drive the decoder and the preamp, which are not clocked, so the
# outputs are given 1 us of the period.
set_output_delay -clock clk -max 1000.0 [all_outputs]
set_output_delay -clock clk -min 0.0    [all_outputs]
