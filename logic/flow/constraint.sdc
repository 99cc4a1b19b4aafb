current_design bucor_ctrl

# ADC CLOCK
create_clock -name adc_clock -period 50 [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks adc_clock]

# PORTS
# burst_req is asynchronous to the ADC clock and enters the two-stage synchroniser.
set_false_path -from [get_ports burst_req]
# rst_n is released on the ADC clock, so its release is timed (recovery and removal).
set_input_delay 10 -clock adc_clock [get_ports rst_n]
set_output_delay 10 -clock adc_clock [get_ports {fast ready}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {rst_n burst_req}]
set_load 0.01 [get_ports {fast ready}]
