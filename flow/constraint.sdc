# ladder_ctrl timing: one 128 kHz clock, inputs from the codec's DSP, outputs into ladder3
source /opt/signoff/sdc.tcl

set period 7812.5
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# derates, early and late
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# drivers and loads
# The outputs drive the gates of ladder3's transistor buffers and the trim DAC's switches, a few fF
# each, so 20 fF covers them with the wire.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]
set_max_transition 1.5 [current_design]
set_max_fanout 10 [current_design]

# inputs from the DSP
# The DSP launches rst_n and trim_in from its own flops on the same clock edge. We allow it a
# quarter of the period for its clock-to-output time and wiring, and take -min 0 so that hold is
# checked against a change right at the edge, since its fastest clock-to-output is not ours to know.
set inputs [list [get_ports rst_n] {*}[get_ports trim_in*]]
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max [expr {0.25 * $period}] $inputs
set_input_delay {*}$outside -min 0 $inputs

# outputs into the analog blocks
# int_rst and trim go to static analog controls that settle within the period, so half the period
# is left to the wires and buffers of ladder3.
set_output_delay {*}$outside -max [expr {0.5 * $period}] [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]

# rst_n clears the synchroniser asynchronously
# Its release is resynchronised in two stages wherever it lands in the period, so removal is not
# checked. Recovery stays checked as an ordinary bound.
set_false_path -hold -from [get_ports rst_n]
