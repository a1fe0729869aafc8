# harnix_ctrl constraints

# Interface timing, from the transistor timing at 800 MHz (T_REF, the worst
# case). sign and mon_sign change only between SIGN_AFTER_T reference periods
# after a clk edge and SIGN_BEFORE_T periods before the next one, at 500 and
# 800 MHz and every corner (measured by the lock bench, integration notes,
# section 23). The code register loads LOAD_T periods after the logic's edge
# (spice/harnix_codereg.sp); REG_SETUP_NS is the largest setup of its flops,
# tspc_dffr's rising data at ss (tspc_dff notes).
set PERIOD_NS     10.0
set T_REF_NS      1.25
set SIGN_AFTER_T  5.2
set SIGN_BEFORE_T 2.5
set LOAD_T        2.79
set REG_SETUP_NS  0.17
set BUS_SHARE     0.3

# Clock
create_clock -name clk -period $PERIOD_NS [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

# Derates of 5 %, cells and nets, data and clock
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
set non_clock_inputs [delete_from_list [all_inputs] [get_ports clk]]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $non_clock_inputs
set_load 0.02 [all_outputs]

# Decisions
set sign_inputs [get_ports {sign mon_sign}]
set_input_delay -clock clk -max [expr {$PERIOD_NS - $SIGN_BEFORE_T * $T_REF_NS}] $sign_inputs
set_input_delay -clock clk -min [expr {$SIGN_AFTER_T * $T_REF_NS}] $sign_inputs

# Bound alive's wire into its two-flop synchroniser, with no clock
# relation. It toggles on the line's output divided by 16
# (spice/harnix_path.sp), whose phase to clk moves with the codes, so no
# window holds at every code; a bound delay keeps the endpoint constrained.
set_input_delay -clock clk 0.0 [get_ports alive]
set_max_delay 2.0 -ignore_clock_latency -from [get_ports alive]
set_min_delay 0.0 -ignore_clock_latency -from [get_ports alive]

# Codes, strobe and detector controls into the code register and the DACs
set settle_ns [expr {$LOAD_T * $T_REF_NS - $REG_SETUP_NS}]
set register_outputs [get_ports {tap[*] fine[*] trim pol trim_code[*] mon_code[*]}]
set_output_delay -clock clk -max [expr {$PERIOD_NS - $settle_ns}] $register_outputs
set_output_delay -clock clk -min 0.0 $register_outputs

# Strobe is the clock itself. Time its rise from the rising edge and its fall
# from the falling edge, each with the codes' budget, because its fall at half
# the update is by design.
set strobe [get_ports strobe]
set_output_delay -clock clk -max [expr {$PERIOD_NS - $settle_ns}] -rise $strobe
set_output_delay -clock clk -min 0.0 -rise $strobe
set_output_delay -clock clk -clock_fall -max [expr {$PERIOD_NS - $settle_ns}] -fall -add_delay $strobe
set_output_delay -clock clk -clock_fall -min 0.0 -fall -add_delay $strobe

# Register bus, flags and reset
set bus_inputs [get_ports {rst_n wr_en wr_addr[*] wr_data[*] rd_addr[*]}]
set_input_delay -clock clk -max [expr {$BUS_SHARE * $PERIOD_NS}] $bus_inputs
set_input_delay -clock clk -min 0.0 $bus_inputs
set flag_outputs [get_ports {rd_data[*] lock lol wd_pre}]
set_output_delay -clock clk -max [expr {$BUS_SHARE * $PERIOD_NS}] $flag_outputs
set_output_delay -clock clk -min 0.0 $flag_outputs
