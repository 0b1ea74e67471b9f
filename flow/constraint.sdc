# Ovaleye control logic constraints

current_design ovaleye_ctrl

# Define the word clock from rx_lane's divider
create_clock -name clk250 -period 4 [get_ports clk250]
set_clock_uncertainty 0.1 [get_clocks clk250]
set_input_transition 0.15 [get_ports clk250]

# Derate both corners
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Name the port groups
set lane_data [get_ports {d[*]}]
set host_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_write}]
set lane_codes [get_ports {p0_lo[*] p0_mid[*] p0_hi[*] p1_lo[*] p1_mid[*] p1_hi[*] cal}]
set host_outputs [get_ports {word[*] word_clk reg_rdata[*] trained fault}]

# Drive every input from a small buffer
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [concat $lane_data $host_inputs [get_ports rst]]

# Time lane data to the falling edge
# d leaves demux4's output register, which clk250 rises on in rx_lane. In the lane bench's
# waveforms (transistor lane with the extracted CTLE, d unloaded, build/lane-drawn-CORNER)
# d crosses half supply 60 ps (ff_cold) to 219 ps (ss_hot) after clk250 does. The budget
# adds wire and input load to both ends.
set_input_delay -max 0.30 -clock clk250 $lane_data
set_input_delay -min 0.05 -clock clk250 $lane_data

# Time the host's register port
set_input_delay -max 1.50 -clock clk250 $host_inputs
set_input_delay -min 0.20 -clock clk250 $host_inputs

# Time codes and cal to rx_lane
# The DACs and the cal gate take their inputs untimed, and the sequencer waits at least 32
# cycles before it counts, so half a period covers the wire and the skew between code bits.
# A code bit drives 1.7 um of gate in thr_dac, cal 4 um and calb 40 um in the CTLE's cal gate,
# each with about 20 fF of wire.
set_output_delay -max 2.00 -clock clk250 [concat $lane_codes [get_ports calb]]
set_output_delay -min 0.00 -clock clk250 [concat $lane_codes [get_ports calb]]
set_load 0.025 $lane_codes
set_load 0.070 [get_ports calb]

# Time outputs to the host
set_output_delay -max 1.50 -clock clk250 $host_outputs
set_output_delay -min 0.00 -clock clk250 $host_outputs
set_load 0.020 $host_outputs

# Bound the reset, asserted asynchronously and released through the synchronizer
# rst reaches only the two-stage synchronizer, and clkdiv4 holds clk250 still while rst is
# high, so its release meets no clock edge. A 4 ns bound keeps the assert path short, and the
# hold check is dropped because the release is retimed.
set_input_delay 0 -clock clk250 [get_ports rst]
set_max_delay 4.0 -ignore_clock_latency -from [get_ports rst]
set_false_path -hold -from [get_ports rst]
