# ------------------------------------------------------------------------------
# lomar_seq.sdc -- sequencer constraints at 16 MHz
# ------------------------------------------------------------------------------

source /opt/signoff/sdc.tcl

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------

create_clock -name clk -period 62.5 [get_ports clk]
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold  0.1 [get_clocks clk]

# ------------------------------------------------------------------------------
# Drive, load and derate
# ------------------------------------------------------------------------------

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.1 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Port budgets
# ------------------------------------------------------------------------------
# Once the tree is built, port delays count from the mean clock arrival at the
# registers rather than from the clock pin.
# gain_sel, tm_az_bypass and tm_step are quasi-static. They are set while the
# sequencer idles and read at frame start, at least two cycles after wake, so
# half a cycle in is generous.
# The outputs drive the amplifier's switches, and led_en and valid go to the
# timing engine on its own clock, so no register here captures them. Each
# output must settle within 10 ns of its clock edge, which keeps the 62.5 ns
# phases of a frame to within a sixth of a cycle. The 0.1 pF load covers the
# switch gates and the route to the amplifier.

set outside [at_mean_arrival clk]
set static  [get_ports {gain_sel[*] tm_az_bypass tm_step}]

set_input_delay  {*}$outside -max 31.25 $static
set_input_delay  {*}$outside -min 0     $static
set_output_delay {*}$outside -max 52.5  [all_outputs]
set_output_delay {*}$outside -min 0     [all_outputs]

# ------------------------------------------------------------------------------
# Asynchronous inputs
# ------------------------------------------------------------------------------
# wake, tm_hold and rst_n change apart from clk. Each is given a clock here only
# so that every input has one, and the 5 ns bound from the pin replaces its
# setup or recovery check. None has a hold or removal check.
# wake and tm_hold enter two-flop synchronisers.
# The release of rst_n is not timed against the clock. On the first edge
# after it both synchronisers still hold 0, so every register but a first
# synchroniser stage loads its reset value again, whether it saw the release
# or not. The bound has every register released long before the second edge.

set asynchronous [get_ports {wake tm_hold rst_n}]

set_input_delay 0 -clock clk $asynchronous
set_max_delay 5 -ignore_clock_latency -from $asynchronous
set_false_path -hold -from $asynchronous
