source /opt/signoff/sdc.tcl

# clock
create_clock -name clk -period 50 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# port drive and load
# The comparator drives cmp through a kit buf_2, and the other inputs are taken to be as strong.
# The heaviest output, code[4], drives 16 steering pfets of the bias DAC, about 0.15 pF with
# its wire, and every output is loaded with 0.2 pF.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_load 0.2 [all_outputs]

# derates
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# Once the tree is built, the port delays count from the mean clock arrival at the registers,
# and before it from the ideal clock.
set outside [at_mean_arrival clk]

# outputs
# The analog blocks take the controls without a register, and their timing assumes that each
# control has switched within 3 ns of its clock edge, which an output delay of 47 ns enforces.
# The code register runs on the falling edge, so the code counts from that edge.
set controls [get_ports {att_in att_tap sample_a sample_b latch det_en done code_at_limit}]
set_output_delay {*}$outside -max 47 $controls
set_output_delay {*}$outside -min 0 $controls
set_output_delay {*}$outside -clock_fall -max 47 [get_ports {code[*]}]
set_output_delay {*}$outside -clock_fall -min 0 [get_ports {code[*]}]

# cmp
# latch rises within 3 ns of the rising edge and the comparator answers on cmp within 20 ns of
# latch (comparator_in_time), so cmp is valid 23 ns after the edge and the code register takes
# it at the falling edge, 2 ns later. The comparator's output latch holds cmp until the next
# decision, which comes no sooner than 2 ns after latch rises.
set_input_delay {*}$outside -max 23 [get_ports cmp]
set_input_delay {*}$outside -min 2 [get_ports cmp]

# rst_n
# The reset is asynchronous to clk and only its release is synchronised, so recovery and removal
# against clk mean nothing for it. A bound keeps its route to the synchroniser short.
set_input_delay 0 -clock clk [get_ports rst_n]
set_max_delay 5 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
