# Honsar SAR logic constraints

# Clock
# 3.2 MHz gives 16 cycles a conversion at 200 kS/s.
create_clock -name clk -period 312.5 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port groups
set dac_outputs [get_ports {sample track[*] pa[*] pb[*] na[*] nb[*]}]
set code_outputs [get_ports {data[*] eoc}]

# Drivers and loads
# Each DAC output drives one driver inverter of the analog macro, up to 8.8 um of gate at bit 8 (about 22 fF), and its wire.
# A track line drives the gain units' gates of both sides, given the same load.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk rst_n comp gain[*]}]
set_load 0.030 $dac_outputs
set_load 0.010 $code_outputs

# Comparator decision
# The comparator evaluates while clk is high and its SR latch holds the decision until the next evaluation,
# so comp changes no earlier than the rising edge and settles within the resolve time of the specification
# (150 ns). The logic samples it on the falling edge.
set_input_delay -clock clk -max 150.0 [get_ports comp]
set_input_delay -clock clk -min 0.0 [get_ports comp]

# Gain code
# gain is static, set before a conversion starts and held, so no path from it is timed. Its delay is
# given only to keep the ports constrained.
set_input_delay -clock clk 0.0 [get_ports {gain[*]}]
set_false_path -from [get_ports {gain[*]}]

# Reset
# rst_n comes from the chip's logic on the rising edge of clk; its recovery and removal are checked
# against the falling edge.
set_input_delay -clock clk -max 62.5 [get_ports rst_n]
set_input_delay -clock clk -min 0.0 [get_ports rst_n]

# DAC settling
# The DAC and the preamplifier settle in the low half cycle, ahead of the next rising edge. They are given
# 100 ns of it, over 7 time constants of the slowest driver.
set_output_delay -clock clk -max 100.0 $dac_outputs
set_output_delay -clock clk -min 0.0 $dac_outputs

# Code to the chip
# The chip's logic takes data and eoc on the rising edge of clk.
set_output_delay -clock clk -max 62.5 $code_outputs
set_output_delay -clock clk -min 0.0 $code_outputs
