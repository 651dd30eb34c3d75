###############################################################################
# Created by write_sdc
###############################################################################
current_design ladder_ctrl
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name clk -period 7812.4995 [get_ports {clk}]
set_clock_uncertainty 0.1000 clk
set_propagated_clock [get_clocks {clk}]
set_input_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay -reference_pin [get_pins {sync[0]$_DFF_PN0_/CLK}] [get_ports {rst_n}]
set_input_delay 1953.1249 -clock [get_clocks {clk}] -max -add_delay -reference_pin [get_pins {sync[0]$_DFF_PN0_/CLK}] [get_ports {rst_n}]
set_input_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay -reference_pin [get_pins {sync[0]$_DFF_PN0_/CLK}] [get_ports {trim_in[0]}]
set_input_delay 1953.1249 -clock [get_clocks {clk}] -max -add_delay -reference_pin [get_pins {sync[0]$_DFF_PN0_/CLK}] [get_ports {trim_in[0]}]
set_input_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay -reference_pin [get_pins {sync[0]$_DFF_PN0_/CLK}] [get_ports {trim_in[1]}]
set_input_delay 1953.1249 -clock [get_clocks {clk}] -max -add_delay -reference_pin [get_pins {sync[0]$_DFF_PN0_/CLK}] [get_ports {trim_in[1]}]
set_input_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay -reference_pin [get_pins {sync[0]$_DFF_PN0_/CLK}] [get_ports {trim_in[2]}]
set_input_delay 1953.1249 -clock [get_clocks {clk}] -max -add_delay -reference_pin [get_pins {sync[0]$_DFF_PN0_/CLK}] [get_ports {trim_in[2]}]
set_input_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay -reference_pin [get_pins {sync[0]$_DFF_PN0_/CLK}] [get_ports {trim_in[3]}]
set_input_delay 1953.1249 -clock [get_clocks {clk}] -max -add_delay -reference_pin [get_pins {sync[0]$_DFF_PN0_/CLK}] [get_ports {trim_in[3]}]
set_input_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay -reference_pin [get_pins {sync[0]$_DFF_PN0_/CLK}] [get_ports {trim_in[4]}]
set_input_delay 1953.1249 -clock [get_clocks {clk}] -max -add_delay -reference_pin [get_pins {sync[0]$_DFF_PN0_/CLK}] [get_ports {trim_in[4]}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay -reference_pin [get_pins {sync[0]$_DFF_PN0_/CLK}] [get_ports {int_rst}]
set_output_delay 3906.2498 -clock [get_clocks {clk}] -max -add_delay -reference_pin [get_pins {sync[0]$_DFF_PN0_/CLK}] [get_ports {int_rst}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay -reference_pin [get_pins {sync[0]$_DFF_PN0_/CLK}] [get_ports {trim[0]}]
set_output_delay 3906.2498 -clock [get_clocks {clk}] -max -add_delay -reference_pin [get_pins {sync[0]$_DFF_PN0_/CLK}] [get_ports {trim[0]}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay -reference_pin [get_pins {sync[0]$_DFF_PN0_/CLK}] [get_ports {trim[1]}]
set_output_delay 3906.2498 -clock [get_clocks {clk}] -max -add_delay -reference_pin [get_pins {sync[0]$_DFF_PN0_/CLK}] [get_ports {trim[1]}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay -reference_pin [get_pins {sync[0]$_DFF_PN0_/CLK}] [get_ports {trim[2]}]
set_output_delay 3906.2498 -clock [get_clocks {clk}] -max -add_delay -reference_pin [get_pins {sync[0]$_DFF_PN0_/CLK}] [get_ports {trim[2]}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay -reference_pin [get_pins {sync[0]$_DFF_PN0_/CLK}] [get_ports {trim[3]}]
set_output_delay 3906.2498 -clock [get_clocks {clk}] -max -add_delay -reference_pin [get_pins {sync[0]$_DFF_PN0_/CLK}] [get_ports {trim[3]}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay -reference_pin [get_pins {sync[0]$_DFF_PN0_/CLK}] [get_ports {trim[4]}]
set_output_delay 3906.2498 -clock [get_clocks {clk}] -max -add_delay -reference_pin [get_pins {sync[0]$_DFF_PN0_/CLK}] [get_ports {trim[4]}]
set_false_path -hold\
    -from [get_ports {rst_n}]
###############################################################################
# Environment
###############################################################################
set_load -pin_load 0.0200 [get_ports {int_rst}]
set_load -pin_load 0.0200 [get_ports {trim[4]}]
set_load -pin_load 0.0200 [get_ports {trim[3]}]
set_load -pin_load 0.0200 [get_ports {trim[2]}]
set_load -pin_load 0.0200 [get_ports {trim[1]}]
set_load -pin_load 0.0200 [get_ports {trim[0]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {clk}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {rst_n}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {trim_in[4]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {trim_in[3]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {trim_in[2]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {trim_in[1]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {trim_in[0]}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
###############################################################################
# Design Rules
###############################################################################
set_max_transition 1.5000 [current_design]
set_max_fanout 10.0000 [current_design]
