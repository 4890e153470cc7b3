create_clock -name core_clock -period 2.0000 [get_ports {clk}]
set_input_delay 0.4000 -clock core_clock [get_ports {a}]
