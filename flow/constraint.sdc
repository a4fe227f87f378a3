# pll_ctrl timing: the 50 MHz reference domain and the fdiv count domain
source /opt/signoff/sdc.tcl

# clocks
create_clock -name clk_ref -period 20.0 [get_ports clk_ref]
create_clock -name fdiv -period 10.0 [get_ports fdiv]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.1 [all_clocks]

# 5 % on every cell and net delay, both sides
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port electricals
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# reference-domain ports
# Every data input and output belongs to the reference domain and gets 30 % of its period. The
# delays count from the tree's mean arrival once the tree is built (at_mean_arrival).
set outside [at_mean_arrival clk_ref]
set data_inputs [get_ports {rst_n phase_error psel penable pwrite paddr[*] pwdata[*]}]
set_input_delay {*}$outside -max 6.0 $data_inputs
set_input_delay {*}$outside -min 0.1 $data_inputs
set_output_delay {*}$outside -max 6.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# reset
# rst_n is released through the two-stage synchroniser, so its removal at those flops is not a
# real check. Recovery stays timed, to keep a bound on the port.
set_false_path -hold -from [get_ports rst_n]

# fdiv to clk_ref crossings
# The Gray count goes into its first synchroniser stage, and the reference-loss flag into its own
# synchroniser in the register block and into the sequence's reset synchroniser, which it clears
# at once. We time them as data paths of at most half an fdiv period, so the bits of one code land
# well inside one fdiv cycle of each other, and drop their hold and removal checks. No clock groups
# here: they would cut this bound too.
set_max_delay 5.0 -ignore_clock_latency -from [get_clocks fdiv] -to [get_clocks clk_ref]
set_false_path -hold -from [get_clocks fdiv] -to [get_clocks clk_ref]

# The detector's park reaches pfd_rst through one OR gate and holds the PFD's reset while the
# reference is stopped. We drop this path from the output budget, which is the reference's, since
# the park has no phase relation to the reference.
set_false_path -from [get_clocks fdiv] -to [get_ports pfd_rst]

# clk_ref to fdiv crossing
# The reference-loss detector's Gray count of reference cycles goes into a two-flop synchroniser
# clocked by fdiv, bounded like the count. pd reaches the detector's park flop unsynchronised,
# since it is held for the whole power-down while fdiv is stopped. rst_n also reaches the fdiv flops, at their asynchronous clear, and the count and
# the detector tolerate a release at any fdiv phase.
set_max_delay 5.0 -ignore_clock_latency -from [get_clocks clk_ref] -to [get_clocks fdiv]
set_false_path -hold -from [get_clocks clk_ref] -to [get_clocks fdiv]
set_false_path -from [get_ports rst_n] -to [get_clocks fdiv]
