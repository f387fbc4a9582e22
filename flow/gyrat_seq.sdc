current_design gyrat_seq

# CLOCK
create_clock -name clk -period 500 [get_ports clk]
set_clock_uncertainty -setup 1.0 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# MICROCONTROLLER INTERFACE
# The microcontroller launches its inputs and samples our outputs at the rising edge of the
# clock it sends, so a fifth of the period goes to its side. rst_n is released the same way,
# so recovery and removal are timed like any input.
set mcu_inputs [get_ports {rst_n enable skip_cal average* read site_p* site_q* offset_sel* offset_we offset_wdata*}]
set mcu_outputs [get_ports {offset_rdata* gradient* reading* busy cal_done valid overrange}]

set_input_delay -clock clk -max 100 $mcu_inputs
set_input_delay -clock clk -min 2 $mcu_inputs
set_output_delay -clock clk -max 100 $mcu_outputs
set_output_delay -clock clk -min 0 $mcu_outputs

# ANALOG INTERFACE
# The DAC code and both dither legs must reach the DAC and the comparator and settle before
# the latch fires at the falling edge: 50 ns for the up-shifter and 100 ns of settling.
set_output_delay -clock clk -clock_fall -max 150 [get_ports {dac* dither dither_quarter}]
set_output_delay -clock clk -clock_fall -min 0 [get_ports {dac* dither dither_quarter}]

# A site change settles over several cycles, so sel and en_a only need to arrive within the cycle.
set_output_delay -clock clk -max 100 [get_ports {sel* en_a}]
set_output_delay -clock clk -min 0 [get_ports {sel* en_a}]

# strobe fires the latch. Its enable from the trial register must settle ahead of the falling edge
# with 50 ns for the up-shifter.
set_output_delay -clock clk -clock_fall -max 50 [get_ports strobe]
set_output_delay -clock clk -clock_fall -min 0 [get_ports strobe]

# The latch decides after the falling edge, and the down-shifter passes its decision
# within 150 ns of that edge.
set_input_delay -clock clk -clock_fall -max 150 [get_ports decision]
set_input_delay -clock clk -clock_fall -min 0 [get_ports decision]

# DRIVE AND LOAD
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
