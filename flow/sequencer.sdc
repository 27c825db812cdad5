# ---------------------------------------------------------------------------
# sequencer.sdc -- sequencer constraints at 40 MHz
# ---------------------------------------------------------------------------

current_design sequencer

# Clock
create_clock -name clk -period 25 [get_ports clk]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# Port environment (10 fF loads)
set_driving_cell -lib_cell sg13g2_buf_4 [all_inputs]
set_load 0.010 [all_outputs]

# Inputs
# enable has no fixed phase to clk and passes a two-stage synchroniser, so
# its budget only keeps the first stage's capture timed. rst_n asserts
# asynchronously, and its release is timed as if from a register on clk so
# that recovery and removal keep a bound.
set_input_delay  -max 5.0 -clock clk [get_ports {enable rst_n}]
set_input_delay  -min 0.0 -clock clk [get_ports {enable rst_n}]

# Outputs
# The enables drive level shifters and bias switches, which have no clock,
# and ready leaves for chip logic. A fifth of the period bounds each path.
set_output_delay -max 5.0 -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]

# Clock gate exceptions
# stay_awake, awake's OR gate and the clock gate form a loop through
# stay_awake's clock pin, which the timer cuts at the OR gate (see
# report_disabled_edges). The path from stay_awake into clock_stop/B and
# clock_gate/GATE is therefore left untimed. It has most of a period for
# setup, and hold is met because stay_awake's clock arrives after the
# gate's.

# enable reaches the clock stop and the clock gate unsynchronised. A rise
# near a clk edge can give a runt gated pulse, which only reaches registers
# that already hold their D value, so these paths are false.
set_false_path -from [get_ports enable] -through [get_pins clock_stop/B]
set_false_path -from [get_ports enable] -to [get_pins clock_gate/GATE]

# awake falls while clk is high, after every register has captured, and
# cuts that gated pulse short on purpose, so the AND gate's inferred gating
# hold check does not apply.
set_false_path -hold -through [get_pins clock_stop/B]
