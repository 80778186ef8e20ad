# Encoder constraints

current_design encoder

# Time the 55% high clock, whose low phase of 2.25 ns is the shortest window for the one-hot inputs.
create_clock -name clk -period 5.0 -waveform {0 2.75} [get_ports clk]
set_clock_uncertainty 0.05 [get_clocks clk]

# drive and load the ports
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_4 -pin Y [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [get_ports {onehot[*] rst_n}]
set_load 0.01 [get_ports {code[*]}]

# The correction cells evaluate after the falling edge of clk, so the one-hot word arrives
# from that edge. The delay is the cell's clock-to-output delay at slow_cold (ss, 1.7 V,
# -40 C) with the bank extracted from its layout and its encoder load: correction_delay_ps of
# 395.8 at 50% and 55% clock high time (signoff sim signoff/teaflash.toml bubble --corner slow_cold).
set correction_delay 0.396
set_input_delay -clock clk -clock_fall -max $correction_delay [get_ports {onehot[*]}]

# The cells hold their outputs through precharge, so the word never changes before the falling edge.
set_input_delay -clock clk -clock_fall -min 0.0 [get_ports {onehot[*]}]

# Leave 1 ns of the next cycle to the receiver, which captures code on the rising edge.
set_output_delay -clock clk -max 1.0 [get_ports {code[*]}]
set_output_delay -clock clk -min 0.0 [get_ports {code[*]}]

# Reset is asynchronous at the pin. Its arrival at every register is bounded to one period,
# and removal is left to whatever releases rst_n.
set_input_delay -clock clk 0.0 [get_ports rst_n]
set_max_delay 5.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# derate cells and nets 5% either way
set_timing_derate -early 0.95
set_timing_derate -late 1.05
