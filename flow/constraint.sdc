# ----------------------------------------------------------------------------
# constraint.sdc: timing constraints of the sequencer
# ----------------------------------------------------------------------------

current_design sequencer

# Clock

set period 100.0

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold  0.10 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

# Derates

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# Drive and load

set inputs  [list [get_ports en] [get_ports en09] [get_ports core_ok] [get_ports {trim_in[*]}]]
set outputs [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 $outputs

# Asynchronous inputs

# en, en09, core_ok and trim_in have no timing relation to clk. They reach
# the first synchroniser stages, the asynchronous resets (en, en09, core_ok)
# and, through the output gates, every output. The input delay only gives the
# paths a start point. A 10 ns bound then replaces the clock-based check, so
# that reset release and the first stages see a short, known skew, and hold
# is not checked because no edge of clk can be related to these inputs.
set_input_delay 0.0 -clock clk $inputs
set_max_delay 10.0 -ignore_clock_latency -from $inputs
set_false_path -hold -from $inputs

# Outputs

# bypass, bypass09 and trim drive level receivers into the analog domain,
# and ready and ready09 go to a consumer with its own clock. None is captured
# by clk, so each output must settle within 20 ns of the clock edge or of an
# input change.
set_output_delay 0.0 -clock clk $outputs
set_max_delay 20.0 -to $outputs
set_false_path -hold -to $outputs
