###############################################################################
# Excerpt in the form of the final SDC that write_sdc gives, with both derates
###############################################################################
current_design ovaleye_ctrl
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name clk250 -period 4.0000 [get_ports {clk250}]
set_clock_uncertainty 0.1000 clk250
set_input_delay 0.0500 -clock [get_clocks {clk250}] -min -add_delay [get_ports {d[0]}]
set_input_delay 0.3000 -clock [get_clocks {clk250}] -max -add_delay [get_ports {d[0]}]
set_output_delay 0.0000 -clock [get_clocks {clk250}] -min -add_delay [get_ports {word[0]}]
set_output_delay 1.5000 -clock [get_clocks {clk250}] -max -add_delay [get_ports {word[0]}]
set_max_delay -ignore_clock_latency\
    -from [get_ports {rst}] 4.0000
set_false_path -hold\
    -from [get_ports {rst}]
###############################################################################
# Environment
###############################################################################
set_load -pin_load 0.0200 [get_ports {word[0]}]
set_input_transition 0.1500 [get_ports {clk250}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
###############################################################################
# Design Rules
###############################################################################
