# Demonstrator tile: configuration clock CCLK (100 MHz) and user clock UCLK (200 MHz).
# Every value here is spec/block.toml's (tests/test_block_constraints.py compares them).
current_design $::env(DESIGN_NAME)

create_clock -name cclk -period 10.0 [get_ports CCLK]
create_clock -name uclk -period 5.0 [get_ports UCLK]
set_clock_groups -asynchronous -group cclk -group uclk

set_input_delay 1.0 -clock cclk [get_ports {CSE CSI CLOAD}]
set_output_delay 1.0 -clock cclk [get_ports CSO]
set_input_delay 1.0 -clock uclk [get_ports IN*]
set_output_delay 1.0 -clock uclk [get_ports {OUT THRU}]
