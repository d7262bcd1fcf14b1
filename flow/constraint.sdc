# ledcds_seq: constraints of the wake-up sequencer for the stock OpenROAD flow (flow/config.mk).
# Units: ns and pF (the sg13g2_stdcell Liberty).
current_design ledcds_seq

# ---- Clock: 50 MHz from the macro's clock input ----
set clk_period 20.0
create_clock -name clk -period $clk_period [get_ports clk]
# Jitter and the tree's spread beyond what the flow extracts.
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# ---- 5 % on-chip variation on every cell and net delay, early and late ----
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# ---- Drive and load at the macro's edge ----
# Inputs come from a buf_4 of the neighbouring logic; outputs drive the bias switches' gates and
# the clamp inside the macro, 10 fF each with their wiring.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# ---- Synchronous ports: 20 % of the period for the logic outside, at least 1 ns held ----
# hold[3:0] comes from the macro's configuration register on the same clock.
set_input_delay -max [expr {0.20 * $clk_period}] -clock clk [get_ports {hold[*]}]
set_input_delay -min 1.0 -clock clk [get_ports {hold[*]}]
set_output_delay -max [expr {0.20 * $clk_period}] -clock clk [get_ports {bias_en clamp ready}]
set_output_delay -min 0.0 -clock clk [get_ports {bias_en clamp ready}]

# ---- en: asynchronous enable, its own exception (design review R9) ----
# en comes from the duty-cycle controller with no timing relation to clk, so it has no input
# delay. It reaches nothing but the asynchronous clear of every flop (clr_n = rst_n & en). Its
# fall clears synchroniser, state and counter at once, with no clock in the path. Its rise (the
# clear's release) is resolved by the two-flop synchroniser: sync1's D is tied high, and while
# sync2 is low every other flop's D equals its cleared value, so no flop can take a wrong value
# whichever edge the release falls near. Recovery and removal against clk are therefore no real
# checks; what matters is that the clear reaches every flop soon after en falls (clamp within
# 5 ns of en, row seq_pd_clamp_time). So: a bound of 2 ns from the port to every clear pin,
# without the clock tree's latency, and no removal (hold) check.
set_max_delay 2.0 -ignore_clock_latency -from [get_ports en]
set_false_path -hold -from [get_ports en]

# ---- rst_n: asynchronous reset, the same exception as en for the same reason ----
# rst_n shares the clear with en (clr_n = rst_n & en) and is released into the same synchroniser.
set_max_delay 2.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
